dayexcite function bench
.include $ROOT/benches/wired.spice
.include $ROOT/benches/fixture.spice

* supplies, the reference on its own so it stays out of the supply current
vdd vdd 0 {vdd}
vsupply_ref supply_ref 0 {vdd}
venable enable 0 1
xreference supply_ref enable iref 0 reference

* pins through 1 kOhm with 5 ns edges, pd high for the power-down operating point
vpd pd_drive 0 {vdd}
rpd pd_drive pd 1k
vrange range_drive 0 pwl(0 0 2u 0 2.005u {vdd})
rrange range_drive range 1k

* trim pins at code 0, the untrimmed source
vtrim trim_drive 0 0
rtrim5 trim_drive trim5 1k
rtrim4 trim_drive trim4 1k
rtrim3 trim_drive trim3 1k
rtrim2 trim_drive trim2 1k
rtrim1 trim_drive trim1 1k
rtrim0 trim_drive trim0 1k

* Set B is off and outb open, as a board wired for one output leaves them, unless pair is 1,
* when set B is on and outb goes into 10 kOhm.
.param pair=0
venb enb_drive 0 {vdd*pair}
renb enb_drive enb 1k
vswap swap_drive 0 0
rswap swap_drive swap 1k

xdut vdd 0 iref out range pd trim5 trim4 trim3 trim2 trim1 trim0 outb enb swap dayexcite

* The non-overlap latch starts as the pins set it (pass switch off, pull-up on). From zero the
* operating point can fail through the latch at fs and -40 C and fall back to a transient one.
.nodeset v(xdut.xcontrol.pass_gate)={vdd} v(xdut.xcontrol.pullup_gate)=0
* set B as enb leaves it, its cascodes straight
.nodeset v(xdut.xcontrol.pgb_pass_gate)={vdd*(1 - pair)} v(xdut.xcontrol.pgb_pullup_gate)={vdd*pair}
.nodeset v(xdut.xcontrol.pghb_pass_gate)={vdd*(1 - 0)} v(xdut.xcontrol.pghb_pullup_gate)={vdd*0}
.nodeset v(xdut.xcontrol.vcs_pass_gate)=0 v(xdut.xcontrol.vcs_pullup_gate)={vdd} v(xdut.xcontrol.vcx_pass_gate)={vdd} v(xdut.xcontrol.vcx_pullup_gate)=0
* The live units' inner nets and the steering nets, near where they settle. Without them
* every operating point fell to gmin stepping with every block extracted.
.nodeset v(iref)=0.84 v(xdut.vcn)=1.23 v(xdut.pg)={vdd - 0.9} v(xdut.vcp)={vdd - 1.26} v(xdut.feed)={vdd - 1.26}
.nodeset v(xdut.pgh)={vdd}
.nodeset v(xdut.xpcore.s_d1)={vdd - 0.25} v(xdut.xpcore.s_d2)={vdd - 0.25} v(xdut.xpcore.s_la1)={vdd - 0.25} v(xdut.xpcore.s_la2)={vdd - 0.25}
.nodeset v(xdut.xpcore.s_lb1)={vdd - 0.65 + 0.4*pair} v(xdut.xpcore.s_lb2)={vdd - 0.65 + 0.4*pair}
.nodeset v(xdut.vcq)={vdd - 1.26} v(xdut.vcs)={vdd - 1.26} v(xdut.vcx)={vdd} v(xdut.pgb)={vdd - 0.9*pair}

* 10 kOhm sensor
vsense out sensor 0
rload sensor 0 10k
vsenseb outb sensor_b 0
rloadb sensor_b 0 {pair > 0.5 ? 10k : 1e13}

btemperature temperature 0 v=temper

.save i(vsense) i(vsenseb) i(vdd) v(temperature) v(vdd)

.control
set num_threads=1

* power-down operating point
option abstol=1e-15
op
let iout_off_na = abs(i(vsense))*1e9
echo "temperature_c = $&v(temperature)"
echo "supply_v = $&v(vdd)"
echo "iout_off_na = $&iout_off_na"

* low from its operating point, high from 2 us
* The bench releases no power-down. Released at -40 C, the trim ladder's inner nodes fall from
* the levels that power-down leaves them at by up to 0.7 V in 0.1 us while ng comes up, and with
* every block extracted the time step ran out there at four crossings (failures notes, "Function
* bench stopping with every block extracted"). The release and startup benches judge the
* release. Into 10 kOhm the output settles within 0.1% at most 3.7 us after a change to the high
* range at every corner (make range), so we average from 8 us after the change, and a current that
* still moves by 0.1% over its average voids the run.
alter vpd dc = 0
option abstol=1e-12 method=gear
tran 20n 12u
meas tran iout_low avg i(vsense) from=1u to=2u
meas tran iout_low_top max i(vsense) from=1u to=2u
meas tran iout_low_bottom min i(vsense) from=1u to=2u
meas tran supply_low avg i(vdd) from=1u to=2u
meas tran ioutb_low avg i(vsenseb) from=1u to=2u
meas tran iout_high avg i(vsense) from=10u to=12u
meas tran iout_high_top max i(vsense) from=10u to=12u
meas tran iout_high_bottom min i(vsense) from=10u to=12u
meas tran supply_high avg i(vdd) from=10u to=12u
meas tran ioutb_high avg i(vsenseb) from=10u to=12u

* An average over a window beyond the run's end reads zero without an error.
let stop = time[length(time) - 1]
if stop < 12u
  echo "Error: the transient stopped at $&stop s, before the high range average"
end
if iout_low_top - iout_low_bottom > 1e-3*iout_low
  echo "Error: the low range output still moves over its average"
end
if iout_high_top - iout_high_bottom > 1e-3*iout_high
  echo "Error: the high range output still moves over its average"
end

let iout_low_ua = iout_low*1e6
let iout_high_ua = iout_high*1e6
* less both outputs, outb carrying nothing while set B is off
let overhead_low_ua = (-supply_low - iout_low - ioutb_low)*1e6
let overhead_high_ua = (-supply_high - iout_high - ioutb_high)*1e6
echo "iout_low_ua = $&iout_low_ua"
echo "iout_high_ua = $&iout_high_ua"
echo "overhead_low_ua = $&overhead_low_ua"
echo "overhead_high_ua = $&overhead_high_ua"
.endc
.end
