dayexcite supply share bench
.include $ROOT/benches/wired.spice
.include $ROOT/benches/fixture.spice

* top level of benches/wired.spice with each block's vdd port brought out on its own
.subckt dayexcite_shared vdd vdd_nmirror vdd_nbias vdd_pcore vdd_control vss iref out range pd
+ trim5 trim4 trim3 trim2 trim1 trim0 outb enb swap

* blocks, with both diode joins made here
xnmirror iref iref vcn pg vcp feed vss vdd_nmirror steer5 dump5 steer4 dump4 steer3 dump3 steer2 dump2 steer1 dump1 steer0 dump0 vcq nmirror
xnbias   vcn feed iref vdd_nbias vss nbias
xpcore   vdd_pcore pg pg pgh vcp out vss pgb pghb vcq vcs vcx outb pcore
xcontrol range pd vdd_control vss iref vcn pg pgh vcp trim5 trim4 trim3 trim2 trim1 trim0 steer5 dump5 steer4 dump4 steer3 dump3 steer2 dump2 steer1 dump1 steer0 dump0 enb swap pgb pghb vcq vcs vcx outb control

* wire loads of benches/wired.spice
xloads vdd vss iref vcn pg pgh vcp feed out steer5 dump5 steer4 dump4 steer3 dump3 steer2 dump2 steer1 dump1 steer0 dump0 pgb pghb vcq vcs vcx outb wire_loads
.ends dayexcite_shared

* supplies, one zero-volt source for each block, the reference on its own
vdd vdd 0 {vdd}
vnmirror vdd vdd_nmirror 0
vnbias vdd vdd_nbias 0
vpcore vdd vdd_pcore 0
vcontrol vdd vdd_control 0
vsupply_ref supply_ref 0 {vdd}
venable enable 0 1
xreference supply_ref enable iref 0 reference

vpd pd_drive 0 0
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

xdut vdd vdd_nmirror vdd_nbias vdd_pcore vdd_control 0 iref out range pd trim5 trim4 trim3 trim2 trim1 trim0 outb enb swap dayexcite_shared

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

vout out 0 1.0

btemperature temperature 0 v=temper

.control
set num_threads=1
option reltol=1e-7 abstol=1e-15

* low range
op
echo "temperature_c = $&v(temperature)"
echo "supply_v = $&v(vdd)"
let iout = i(vout)
if (iout < low_min) | (iout > low_max)
  echo "Error: low range output $&iout A at 1.0 V lies outside the function window"
end
let nmirror_low_ua = i(vnmirror)*1e6
let nbias_low_ua = i(vnbias)*1e6
let pcore_low_ua = i(vpcore)*1e6
let control_low_ua = i(vcontrol)*1e6
let iout_low_ua = iout*1e6
let supply_low_ua = -i(vdd)*1e6
let overhead_low_ua = supply_low_ua - iout_low_ua
* The wire loads carry no current at an operating point, so the blocks add up to the supply.
if abs(nmirror_low_ua + nbias_low_ua + pcore_low_ua + control_low_ua - supply_low_ua) > 1e-3
  echo "Error: the low range blocks' currents do not add up to the supply current"
end
echo "nmirror_low_ua = $&nmirror_low_ua"
echo "nbias_low_ua = $&nbias_low_ua"
echo "pcore_low_ua = $&pcore_low_ua"
echo "control_low_ua = $&control_low_ua"
echo "iout_low_ua = $&iout_low_ua"
echo "supply_low_ua = $&supply_low_ua"
echo "overhead_low_ua = $&overhead_low_ua"

* high range adds the H units
* We step the range by parameter and reload, so the latch's nodeset follows the range pin. The
* reload drops the options set above, so we set them again.
alterparam high_range=1
reset
option reltol=1e-7 abstol=1e-15
op
let iout = i(vout)
if (iout < high_min) | (iout > high_max)
  echo "Error: high range output $&iout A at 1.0 V lies outside the function window"
end
let nmirror_high_ua = i(vnmirror)*1e6
let nbias_high_ua = i(vnbias)*1e6
let pcore_high_ua = i(vpcore)*1e6
let control_high_ua = i(vcontrol)*1e6
let iout_high_ua = iout*1e6
let supply_high_ua = -i(vdd)*1e6
let overhead_high_ua = supply_high_ua - iout_high_ua
if abs(nmirror_high_ua + nbias_high_ua + pcore_high_ua + control_high_ua - supply_high_ua) > 1e-3
  echo "Error: the high range blocks' currents do not add up to the supply current"
end
echo "nmirror_high_ua = $&nmirror_high_ua"
echo "nbias_high_ua = $&nbias_high_ua"
echo "pcore_high_ua = $&pcore_high_ua"
echo "control_high_ua = $&control_high_ua"
echo "iout_high_ua = $&iout_high_ua"
echo "supply_high_ua = $&supply_high_ua"
echo "overhead_high_ua = $&overhead_high_ua"
.endc
.end
