dayexcite release bench
.include $ROOT/spice/dayexcite.spice
.include $ROOT/benches/fixture.spice

vdd vdd 0 {vdd}
vsupply_ref supply_ref 0 {vdd}
venable enable 0 1
xreference supply_ref enable iref 0 reference

* power-down released in the high range at 5 us, asserted again at 45 us and released in the
* low range at 55 us
vpd pd_drive 0 pwl(0 {vdd} 5u {vdd} 5.005u 0 45u 0 45.005u {vdd} 55u {vdd} 55.005u 0)
rpd pd_drive pd 1k
vrange range_drive 0 pwl(0 {vdd} 50u {vdd} 50.005u 0)
rrange range_drive range 1k

* trim pins at code 0, the untrimmed source
vtrim trim_drive 0 0
rtrim5 trim_drive trim5 1k
rtrim4 trim_drive trim4 1k
rtrim3 trim_drive trim3 1k
rtrim2 trim_drive trim2 1k
rtrim1 trim_drive trim1 1k
rtrim0 trim_drive trim0 1k

xdut vdd 0 iref out range pd trim5 trim4 trim3 trim2 trim1 trim0 dayexcite

* The non-overlap latch starts as the pins set it (pass switch off, pull-up on). From zero the
* operating point can fail through the latch at fs and -40 C and fall back to a transient one.
.nodeset v(xdut.xcontrol.pass_gate)={vdd} v(xdut.xcontrol.pullup_gate)=0

* 10 kOhm sensor with 50 pF, the output current sensed at the pin
vsense out load 0
rload load 0 10k
cload load 0 50p

btemperature temperature 0 v=temper

.save v(out) i(vsense) v(temperature) v(vdd) v(xdut.vcn) v(xdut.xcontrol.vcn_low)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* The 0.2 uA band sits near the default tolerance, so we tighten it and bound the step.
option reltol=1e-5 abstol=1e-13 method=gear
tran 10n 100u 0 20n
let temperature_c = v(temperature)[0]
echo "temperature_c = $&temperature_c"
let supply_v = v(vdd)[0]
echo "supply_v = $&supply_v"
let iout = i(vsense)
let vout = v(out)
wrdata release.dat iout vout
* the pin current, and the load voltage that the sensor sees
echo "segment high iout 5.005e-6 45e-6 200e-6" > release.meta
echo "segment high vout 5.005e-6 45e-6 2.0" >> release.meta
echo "segment low iout 55.005e-6 100e-6 20e-6" >> release.meta
echo "segment low vout 55.005e-6 100e-6 0.2" >> release.meta
echo "band 1e-3" >> release.meta
echo "window 0.02" >> release.meta

* vcn live, and where the detector in control let go at each release
meas tran vcn_live find v(xdut.vcn) at=44u
let half = supply_v/2
meas tran vcn_trip_high find v(xdut.vcn) when v(xdut.xcontrol.vcn_low)=half fall=1
meas tran vcn_trip_low find v(xdut.vcn) when v(xdut.xcontrol.vcn_low)=half fall=2
let vcn_trip_v = vcn_trip_high
if vcn_trip_low > vcn_trip_high
  let vcn_trip_v = vcn_trip_low
end
let vcn_v = vcn_live
echo "vcn_v = $&vcn_v"
echo "vcn_trip_v = $&vcn_trip_v"
let vcn_margin_v = vcn_v - vcn_trip_v
echo "vcn_margin_v = $&vcn_margin_v"
.endc
.end
