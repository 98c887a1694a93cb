dayexcite swap bench
.include $ROOT/benches/wired.spice
.include $ROOT/benches/fixture.spice

vdd vdd 0 {vdd}
vsupply_ref supply_ref 0 {vdd}
venable enable 0 1
xreference supply_ref enable iref 0 reference

* pins through 1 kOhm with 5 ns edges, set B on, swap up at 2 us and down at 27 us, the range
* stepped by parameter
.param high_range=0 swapped=0
vpd pd_drive 0 0
rpd pd_drive pd 1k
vrange range_drive 0 {vdd*high_range}
rrange range_drive range 1k
venb enb_drive 0 {vdd}
renb enb_drive enb 1k
vswap swap_drive 0 pwl(0 0 2u 0 2.005u {vdd} 27u {vdd} 27.005u 0)
rswap swap_drive swap 1k

* trim pins at code 0, the untrimmed source
vtrim trim_drive 0 0
rtrim5 trim_drive trim5 1k
rtrim4 trim_drive trim4 1k
rtrim3 trim_drive trim3 1k
rtrim2 trim_drive trim2 1k
rtrim1 trim_drive trim1 1k
rtrim0 trim_drive trim0 1k

xdut vdd 0 iref out range pd trim5 trim4 trim3 trim2 trim1 trim0 outb enb swap dayexcite

* every latch in the state that the pins force
.nodeset v(xdut.xcontrol.pass_gate)={vdd*(1 - high_range)} v(xdut.xcontrol.pullup_gate)={vdd*high_range}
.nodeset v(xdut.xcontrol.pgb_pass_gate)=0 v(xdut.xcontrol.pgb_pullup_gate)={vdd}
.nodeset v(xdut.xcontrol.pghb_pass_gate)={vdd*(1 - high_range)} v(xdut.xcontrol.pghb_pullup_gate)={vdd*high_range}
.nodeset v(xdut.xcontrol.vcs_pass_gate)={vdd*swapped} v(xdut.xcontrol.vcs_pullup_gate)={vdd*(1 - swapped)}
.nodeset v(xdut.xcontrol.vcx_pass_gate)={vdd*(1 - swapped)} v(xdut.xcontrol.vcx_pullup_gate)={vdd*swapped}
* The live units' inner nets and the steering nets, near where they settle. Without them
* every operating point fell to gmin stepping with every block extracted.
.nodeset v(iref)=0.84 v(xdut.vcn)=1.23 v(xdut.pg)={vdd - 0.9} v(xdut.vcp)={vdd - 1.26} v(xdut.feed)={vdd - 1.26}
.nodeset v(xdut.pgh)={vdd - 0.9*high_range}
.nodeset v(xdut.xpcore.s_d1)={vdd - 0.25} v(xdut.xpcore.s_d2)={vdd - 0.25} v(xdut.xpcore.s_la1)={vdd - 0.25} v(xdut.xpcore.s_la2)={vdd - 0.25}
.nodeset v(xdut.xpcore.s_lb1)={vdd - 0.25} v(xdut.xpcore.s_lb2)={vdd - 0.25}
.nodeset v(xdut.vcq)={vdd - 1.26} v(xdut.vcs)={vdd - 1.26*(1 - swapped)} v(xdut.vcx)={vdd - 1.26*swapped}
.nodeset v(xdut.pgb)={vdd - 0.9} v(xdut.pghb)={vdd - 0.9*high_range}
.nodeset v(xdut.xcontrol.vcn_low)=0 v(xdut.xcontrol.pg_release)={vdd}
.nodeset v(xdut.dump5)={vdd} v(xdut.dump4)={vdd} v(xdut.dump3)={vdd} v(xdut.dump2)={vdd} v(xdut.dump1)={vdd} v(xdut.dump0)={vdd}
.nodeset v(xdut.steer5)=0 v(xdut.steer4)=0 v(xdut.steer3)=0 v(xdut.steer2)=0 v(xdut.steer1)=0 v(xdut.steer0)=0

* each pin into 10 kOhm parallel to 50 pF, its current sensed at the pin
vsense out load 0
rload load 0 10k
cload load 0 50p
vsenseb outb load_b 0
rloadb load_b 0 10k
cloadb load_b 0 50p

btemperature temperature 0 v=temper

.save v(out) v(outb) i(vsense) i(vsenseb) v(temperature) v(vdd) v(xdut.vcp) v(xdut.vcq) v(xdut.pg)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* The 0.2 mV band of the low range sits at the default tolerance, so we tighten it and bound
* the step, as in the settle bench. Node damping scales down any Newton step over 10 V in the
* operating point.
option reltol=1e-5 abstol=1e-13 method=gear nodedamping
tran 10n 52u 0 20n
let temperature_c = v(temperature)[0]
echo "temperature_c = $&temperature_c"
let supply_v = v(vdd)[0]
echo "supply_v = $&supply_v"
let vout = v(out)
let voutb = v(outb)
let iout = i(vsense)
let ioutb = i(vsenseb)
wrdata swap_low.dat vout voutb iout ioutb

* how far the bias nets move, from their level before the first edge
meas tran vcp_start_low find v(xdut.vcp) at=1.9u
meas tran vcp_top_low max v(xdut.vcp) from=2u to=52u
meas tran vcp_bottom_low min v(xdut.vcp) from=2u to=52u
meas tran vcq_start_low find v(xdut.vcq) at=1.9u
meas tran vcq_top_low max v(xdut.vcq) from=2u to=52u
meas tran vcq_bottom_low min v(xdut.vcq) from=2u to=52u
meas tran pg_start_low find v(xdut.pg) at=1.9u
meas tran pg_top_low max v(xdut.pg) from=2u to=52u
meas tran pg_bottom_low min v(xdut.pg) from=2u to=52u
let vcp_move_low_mv = max(vcp_top_low - vcp_start_low, vcp_start_low - vcp_bottom_low)*1e3
let vcq_move_low_mv = max(vcq_top_low - vcq_start_low, vcq_start_low - vcq_bottom_low)*1e3
let pg_move_low_mv = max(pg_top_low - pg_start_low, pg_start_low - pg_bottom_low)*1e3
echo "vcp_move_low_mv = $&vcp_move_low_mv"
echo "vcq_move_low_mv = $&vcq_move_low_mv"
echo "pg_move_low_mv = $&pg_move_low_mv"

* We step the range by parameter and reload, so the latches' node sets follow the range pin.
* The reload drops the options set above, so we set them again.
alterparam high_range=1
reset
option numdgt=8
option reltol=1e-5 abstol=1e-13 method=gear nodedamping
tran 10n 52u 0 20n
let vout = v(out)
let voutb = v(outb)
let iout = i(vsense)
let ioutb = i(vsenseb)
wrdata swap_high.dat vout voutb iout ioutb
meas tran vcp_start_high find v(xdut.vcp) at=1.9u
meas tran vcp_top_high max v(xdut.vcp) from=2u to=52u
meas tran vcp_bottom_high min v(xdut.vcp) from=2u to=52u
meas tran vcq_start_high find v(xdut.vcq) at=1.9u
meas tran vcq_top_high max v(xdut.vcq) from=2u to=52u
meas tran vcq_bottom_high min v(xdut.vcq) from=2u to=52u
meas tran pg_start_high find v(xdut.pg) at=1.9u
meas tran pg_top_high max v(xdut.pg) from=2u to=52u
meas tran pg_bottom_high min v(xdut.pg) from=2u to=52u
let vcp_move_high_mv = max(vcp_top_high - vcp_start_high, vcp_start_high - vcp_bottom_high)*1e3
let vcq_move_high_mv = max(vcq_top_high - vcq_start_high, vcq_start_high - vcq_bottom_high)*1e3
let pg_move_high_mv = max(pg_top_high - pg_start_high, pg_start_high - pg_bottom_high)*1e3
echo "vcp_move_high_mv = $&vcp_move_high_mv"
echo "vcq_move_high_mv = $&vcq_move_high_mv"
echo "pg_move_high_mv = $&pg_move_high_mv"

* Each segment outlasts the 20 us limit, so a pin that never settles reads as failing.
echo "segment low up 2.005e-6 27e-6 0.2 20e-6" > swap.meta
echo "segment low down 27.005e-6 52e-6 0.2 20e-6" >> swap.meta
echo "segment high up 2.005e-6 27e-6 2.0 200e-6" >> swap.meta
echo "segment high down 27.005e-6 52e-6 2.0 200e-6" >> swap.meta
echo "band 1e-3" >> swap.meta
echo "window 0.02" >> swap.meta
.endc
.end
