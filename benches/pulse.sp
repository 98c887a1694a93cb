dayexcite pulse bench
.include $ROOT/benches/wired.spice
.include $ROOT/benches/fixture.spice

vdd vdd 0 {vdd}
vsupply_ref supply_ref 0 {vdd}
venable enable 0 1
xreference supply_ref enable iref 0 reference

* pd pulse at 2 us, 5 ns edges, 50 ns wide at half supply
vpd pd_drive 0 pwl(0 0 2u 0 2.005u {vdd} 2.05u {vdd} 2.055u 0)
rpd pd_drive pd 1k
.param high_range=0
vrange range_drive 0 {vdd*high_range}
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

* The non-overlap latch starts in the state that the pins force in each range (range low: pass
* switch off, pull-up on). From zero the operating point can fail through the latch at fs and
* -40 C and fall back to a transient one.
.nodeset v(xdut.xcontrol.pass_gate)={vdd*(1 - high_range)} v(xdut.xcontrol.pullup_gate)={vdd*high_range}
* set B off and its cascodes straight, as enb and swap low leave them
.nodeset v(xdut.xcontrol.pgb_pass_gate)={vdd} v(xdut.xcontrol.pgb_pullup_gate)=0 v(xdut.xcontrol.pghb_pass_gate)={vdd} v(xdut.xcontrol.pghb_pullup_gate)=0
.nodeset v(xdut.xcontrol.vcs_pass_gate)=0 v(xdut.xcontrol.vcs_pullup_gate)={vdd} v(xdut.xcontrol.vcx_pass_gate)={vdd} v(xdut.xcontrol.vcx_pullup_gate)=0
* The live units' inner nets and the steering nets, near where they settle. Without them
* every operating point fell to gmin stepping with every block extracted.
.nodeset v(iref)=0.84 v(xdut.vcn)=1.23 v(xdut.pg)={vdd - 0.9} v(xdut.vcp)={vdd - 1.26} v(xdut.feed)={vdd - 1.26}
.nodeset v(xdut.pgh)={vdd - 0.9*high_range}
.nodeset v(xdut.xpcore.s_d1)={vdd - 0.25} v(xdut.xpcore.s_d2)={vdd - 0.25} v(xdut.xpcore.s_la1)={vdd - 0.25} v(xdut.xpcore.s_la2)={vdd - 0.25}
.nodeset v(xdut.vcq)={vdd - 1.26} v(xdut.vcs)={vdd - 1.26} v(xdut.vcx)={vdd} v(xdut.pgb)={vdd} v(xdut.pghb)={vdd}

* 10 kOhm sensor with 50 pF, the output current sensed at the pin
vsense out load 0
rload load 0 10k
cload load 0 50p

btemperature temperature 0 v=temper

.save i(vsense) v(pd_drive) v(temperature) v(vdd)

.control
set num_threads=1
option numdgt=8

* The 0.02 uA band of the low range sits near the default tolerance, so we tighten it and bound
* the step as the release bench does. Node damping scales down any Newton step over 10 V in the
* operating point, which otherwise ended in ngspice's transient fallback at tt.
option reltol=1e-5 abstol=1e-13 method=gear nodedamping

* low range, settled from its operating point before the pulse
* The run ends 22 us after the pulse, so a return as late as the row's 20 us still reads, and an
* output still moving over the last 2 us voids the run.
tran 10n 24u 0 50n
let temperature_c = v(temperature)[0]
echo "temperature_c = $&temperature_c"
let supply_v = v(vdd)[0]
echo "supply_v = $&supply_v"
let half = supply_v/2
meas tran pulse_start when v(pd_drive)=half rise=1
meas tran settled_low avg i(vsense) from=1u to=2u
meas tran settled_low_top max i(vsense) from=1u to=2u
meas tran settled_low_bottom min i(vsense) from=1u to=2u
meas tran final_low avg i(vsense) from=22u to=24u
meas tran final_low_top max i(vsense) from=22u to=24u
meas tran final_low_bottom min i(vsense) from=22u to=24u
let stop = time[length(time) - 1]
if stop < 24u
  echo "Error: the low range transient stopped at $&stop s"
end
if (settled_low < low_min) | (settled_low > low_max)
  echo "Error: low range output $&settled_low A before the pulse lies outside the function window"
end
if settled_low_top - settled_low_bottom > 1e-4*settled_low
  echo "Error: the low range output still moves before the pulse"
end
if (final_low_top - final_low_bottom > 1e-4*settled_low) | (abs(final_low - settled_low) > 2.5e-4*settled_low)
  echo "Error: the low range output is not back at its settled value by the end of the run"
end

* last exit from the 0.1% band, and the least pin current until then
let deviation = abs(i(vsense)/settled_low - 1)
meas tran back_low when deviation=1e-3 fall=last
meas tran least_low min i(vsense) from=$&pulse_start to=$&back_low
let iout_settle_low_us = (back_low - pulse_start)*1e6
let iout_least_low_ua = least_low*1e6
echo "iout_settle_low_us = $&iout_settle_low_us"
echo "iout_least_low_ua = $&iout_least_low_ua"

* time off, from the first fall below 1% of the settled value to the last rise above it
let off_level = 1e-2*settled_low
meas tran off_low_start when i(vsense)=off_level fall=1
meas tran off_low_end when i(vsense)=off_level rise=last
let iout_off_low_us = (off_low_end - off_low_start)*1e6
echo "iout_off_low_us = $&iout_off_low_us"

* Each analysis starts a plot of its own, so the low range figures carry over as variables.
set low_temperature = "$&temperature_c"
set low_settle = "$&iout_settle_low_us"

* high range, the same from its own operating point
* We step the range by parameter and reload, so the latch's nodeset follows the range pin. The
* reload drops the options set above, so we set them again. Without gear after it the high range
* rang from step to step by 2.5% of the pin current.
alterparam high_range=1
reset
option reltol=1e-5 abstol=1e-13 method=gear nodedamping
tran 10n 24u 0 50n
if v(temperature)[0] <> $low_temperature
  echo "Error: the high range run saw another temperature"
end
let half = v(vdd)[0]/2
meas tran pulse_start when v(pd_drive)=half rise=1
meas tran settled_high avg i(vsense) from=1u to=2u
meas tran settled_high_top max i(vsense) from=1u to=2u
meas tran settled_high_bottom min i(vsense) from=1u to=2u
meas tran final_high avg i(vsense) from=22u to=24u
meas tran final_high_top max i(vsense) from=22u to=24u
meas tran final_high_bottom min i(vsense) from=22u to=24u
let stop = time[length(time) - 1]
if stop < 24u
  echo "Error: the high range transient stopped at $&stop s"
end
if (settled_high < high_min) | (settled_high > high_max)
  echo "Error: high range output $&settled_high A before the pulse lies outside the function window"
end
if settled_high_top - settled_high_bottom > 1e-4*settled_high
  echo "Error: the high range output still moves before the pulse"
end
if (final_high_top - final_high_bottom > 1e-4*settled_high) | (abs(final_high - settled_high) > 2.5e-4*settled_high)
  echo "Error: the high range output is not back at its settled value by the end of the run"
end
let deviation = abs(i(vsense)/settled_high - 1)
meas tran back_high when deviation=1e-3 fall=last
meas tran least_high min i(vsense) from=$&pulse_start to=$&back_high
let iout_settle_high_us = (back_high - pulse_start)*1e6
let iout_least_high_ua = least_high*1e6
echo "iout_settle_high_us = $&iout_settle_high_us"
echo "iout_least_high_ua = $&iout_least_high_ua"

* time off, from the first fall below 1% of the settled value to the last rise above it
let off_level = 1e-2*settled_high
meas tran off_high_start when i(vsense)=off_level fall=1
meas tran off_high_end when i(vsense)=off_level rise=last
let iout_off_high_us = (off_high_end - off_high_start)*1e6
echo "iout_off_high_us = $&iout_off_high_us"

let iout_settle_us = max($low_settle, iout_settle_high_us)
echo "iout_settle_us = $&iout_settle_us"
.endc
.end
