dayexcite supply bench
.include $ROOT/benches/wired.spice
.include $ROOT/benches/fixture.spice

* the reference shares the swept supply
vdd vdd 0 {vdd}
venable enable 0 1
xreference vdd enable iref 0 reference

vpd pd_drive 0 0
rpd pd_drive pd 1k
vrange range_drive 0 0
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
* operating point with control extracted failed gmin and source stepping at tt and ended in the
* transient fallback.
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
vout out 0 1.0

btemperature temperature 0 v=temper

.control
set num_threads=1
option reltol=1e-7 abstol=1e-15
op
echo "temperature_c = $&v(temperature)"
echo "supply_v = $&v(vdd)"
let iout = i(vout)
if (iout < low_min) | (iout > low_max)
  echo "Error: low range output $&iout A at 1.0 V lies outside the function window"
end

* low range output change per volt of supply over the lowest and highest 0.1 V
* The sweep runs 5 mV past both ends, because a measure at the last point can find nothing.
alter vout dc = 1.0
dc vdd 2.995 3.605 0.005
meas dc iout_1v0_3v0 find i(vout) at=3.0
meas dc iout_1v0_3v1 find i(vout) at=3.1
meas dc iout_1v0_3v5 find i(vout) at=3.5
meas dc iout_1v0_3v6 find i(vout) at=3.6
let out_1v0_bottom_ppm = (iout_1v0_3v1 - iout_1v0_3v0)/(0.1*iout_1v0_3v0)*1e6
let out_1v0_top_ppm = (iout_1v0_3v6 - iout_1v0_3v5)/(0.1*iout_1v0_3v5)*1e6
echo "supply_out_1v0_bottom_ppm = $&out_1v0_bottom_ppm"
echo "supply_out_1v0_top_ppm = $&out_1v0_top_ppm"

alter vout dc = 0.2
dc vdd 2.995 3.605 0.005
meas dc iout_0v2_3v0 find i(vout) at=3.0
meas dc iout_0v2_3v1 find i(vout) at=3.1
meas dc iout_0v2_3v5 find i(vout) at=3.5
meas dc iout_0v2_3v6 find i(vout) at=3.6
let out_0v2_bottom_ppm = (iout_0v2_3v1 - iout_0v2_3v0)/(0.1*iout_0v2_3v0)*1e6
let out_0v2_top_ppm = (iout_0v2_3v6 - iout_0v2_3v5)/(0.1*iout_0v2_3v5)*1e6
echo "supply_out_0v2_bottom_ppm = $&out_0v2_bottom_ppm"
echo "supply_out_0v2_top_ppm = $&out_0v2_top_ppm"
.endc
.end
