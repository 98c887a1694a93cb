dayexcite release bench
.include $ROOT/benches/wired.spice
.include $ROOT/benches/fixture.spice

vdd vdd 0 {vdd}
vsupply_ref supply_ref 0 {vdd}
venable enable 0 1
xreference supply_ref enable iref 0 reference

* power-down released in the high range at 1 us, asserted again at 21 us and released in the
* low range at 31 us
vpd pd_drive 0 pwl(0 {vdd} 1u {vdd} 1.005u 0 21u 0 21.005u {vdd} 31u {vdd} 31.005u 0)
rpd pd_drive pd 1k
vrange range_drive 0 pwl(0 {vdd} 26u {vdd} 26.005u 0)
rrange range_drive range 1k

* trim pins at code 0, the untrimmed source
vtrim trim_drive 0 0
rtrim5 trim_drive trim5 1k
rtrim4 trim_drive trim4 1k
rtrim3 trim_drive trim3 1k
rtrim2 trim_drive trim2 1k
rtrim1 trim_drive trim1 1k
rtrim0 trim_drive trim0 1k

* second output off and left open, as a board wired for one output leaves it
vsecond second_drive 0 0
renb second_drive enb 1k
rswap second_drive swap 1k

xdut vdd 0 iref out range pd trim5 trim4 trim3 trim2 trim1 trim0 outb enb swap dayexcite

* The non-overlap latch starts as the pins set it (pass switch off, pull-up on). From zero the
* operating point can fail through the latch at fs and -40 C and fall back to a transient one.
.nodeset v(xdut.xcontrol.pass_gate)={vdd} v(xdut.xcontrol.pullup_gate)=0
* set B off and its cascodes straight, as enb and swap low leave them
.nodeset v(xdut.xcontrol.pgb_pass_gate)={vdd} v(xdut.xcontrol.pgb_pullup_gate)=0 v(xdut.xcontrol.pghb_pass_gate)={vdd} v(xdut.xcontrol.pghb_pullup_gate)=0
.nodeset v(xdut.xcontrol.vcs_pass_gate)=0 v(xdut.xcontrol.vcs_pullup_gate)={vdd} v(xdut.xcontrol.vcx_pass_gate)={vdd} v(xdut.xcontrol.vcx_pullup_gate)=0
* The live units' inner nets and the steering nets, near where they settle. Without them
* every operating point fell to gmin stepping with every block extracted.
.nodeset v(iref)=0.84 v(xdut.vcn)=1.23 v(xdut.pg)={vdd - 0.9} v(xdut.vcp)={vdd - 1.26} v(xdut.feed)={vdd - 1.26}
.nodeset v(xdut.pgh)={vdd}
.nodeset v(xdut.xpcore.s_d1)={vdd - 0.25} v(xdut.xpcore.s_d2)={vdd - 0.25} v(xdut.xpcore.s_la1)={vdd - 0.25} v(xdut.xpcore.s_la2)={vdd - 0.25}
.nodeset v(xdut.vcq)={vdd - 1.26} v(xdut.vcs)={vdd - 1.26} v(xdut.vcx)={vdd} v(xdut.pgb)={vdd} v(xdut.pghb)={vdd}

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

* The 0.2 uA band sits near the default tolerance, so we tighten it and bound the step. A bound
* of 50 ns keeps a run under a minute, and reads every settle time within 0.01 us of 20 ns.
option reltol=1e-5 abstol=1e-13 method=gear
tran 10n 51u 0 50n
let temperature_c = v(temperature)[0]
echo "temperature_c = $&temperature_c"
let supply_v = v(vdd)[0]
echo "supply_v = $&supply_v"
let iout = i(vsense)
let vout = v(out)
wrdata release.dat iout vout
* the pin current, and the load voltage that the sensor sees
* Each segment runs 20 us, and its last fifth, which gives the final value, starts 16 us after
* the release, well past the slowest settling of 8.8 us (vout at slow_hot, make release, pcore
* extracted).
echo "segment high iout 1.005e-6 21e-6 200e-6" > release.meta
echo "segment high vout 1.005e-6 21e-6 2.0" >> release.meta
echo "segment low iout 31.005e-6 51e-6 20e-6" >> release.meta
echo "segment low vout 31.005e-6 51e-6 0.2" >> release.meta
echo "band 1e-3" >> release.meta
echo "window 0.02" >> release.meta

* vcn live, and where the detector in control let go at each release
meas tran vcn_live find v(xdut.vcn) at=20u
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
