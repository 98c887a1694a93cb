dayexcite window bench
.include $ROOT/benches/wired.spice
.include $ROOT/benches/fixture.spice

vdd vdd 0 {vdd}
vsupply_ref supply_ref 0 {vdd}
venable enable 0 1
xreference supply_ref enable iref 0 reference

* pins through 1 kOhm, set B on, swap low, the range stepped by parameter
.param high_range=0 swapped=0
vpd pd_drive 0 0
rpd pd_drive pd 1k
vrange range_drive 0 {vdd*high_range}
rrange range_drive range 1k
venb enb_drive 0 {vdd}
renb enb_drive enb 1k
vswap swap_drive 0 {vdd*swapped}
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

* both pins at 1.0 V until swept
vout out 0 1.0
voutb outb 0 1.0

btemperature temperature 0 v=temper

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
option reltol=1e-6 abstol=1e-14

op
echo "temperature_c = $&v(temperature)"
echo "supply_v = $&v(vdd)"
let window_top = v(vdd) - 0.8
set window_top = $&window_top
let sweep_top = v(vdd) - 0.795
set sweep_top = $&sweep_top

* Each pin is swept with the other held at 1.0 V, and each sweep starts one step below the
* window, whose readings never use that point. The guard reads each sweep at 1.0 V.
dc vout 0.095 $sweep_top 0.005
meas dc out_low_reference find i(vout) at=1.0
meas dc outb_low_held find i(voutb) at=1.0
if (out_low_reference < low_min) | (out_low_reference > low_max) | (outb_low_held < low_min) | (outb_low_held > low_max)
  echo "Error: a low range pin at 1.0 V lies outside the function window"
end
let swept = i(vout)
let held = i(voutb)
wrdata window_a_low.dat swept held
dc voutb 0.095 $sweep_top 0.005
let swept = i(voutb)
let held = i(vout)
wrdata window_b_low.dat swept held

* We step the range by parameter and reload, so the latches' node sets follow the range pin.
* The reload drops the options set above, so we set them again.
alterparam high_range=1
reset
option numdgt=8
option reltol=1e-6 abstol=1e-14
dc vout 0.095 $sweep_top 0.005
meas dc out_high_reference find i(vout) at=1.0
meas dc outb_high_held find i(voutb) at=1.0
if (out_high_reference < high_min) | (out_high_reference > high_max) | (outb_high_held < high_min) | (outb_high_held > high_max)
  echo "Error: a high range pin at 1.0 V lies outside the function window"
end
let swept = i(vout)
let held = i(voutb)
wrdata window_a_high.dat swept held
dc voutb 0.095 $sweep_top 0.005
let swept = i(voutb)
let held = i(vout)
wrdata window_b_high.dat swept held

echo "nominal_low 20e-6" > window.meta
echo "nominal_high 200e-6" >> window.meta
echo "window_low 0.1" >> window.meta
echo "window_top $window_top" >> window.meta
.endc
.end
