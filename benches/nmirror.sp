dayexcite nmirror bench
.include $ROOT/spice/nmirror.spice
.include $ROOT/spice/nbias.spice
.include $ROOT/spice/pcore.spice
.include $ROOT/spice/control.spice
.include $ROOT/benches/fixture.spice

vdd vdd 0 {vdd}
vsupply_ref supply_ref 0 {vdd}
venable enable 0 1
xreference supply_ref enable iref 0 reference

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

* the top level of benches/wired.spice, with a zero-volt source at each of nmirror's sink ports
viref iref iref_sink 0
vpgd pg pgd_sink 0
vvcp vcp vcp_sink 0
vfeed feed feed_sink 0
vvcq vcq vcq_sink 0
xnmirror iref_sink iref vcn pgd_sink vcp_sink feed_sink 0 vdd steer5 dump5 steer4 dump4 steer3 dump3
+ steer2 dump2 steer1 dump1 steer0 dump0 vcq_sink nmirror
xnbias vcn feed iref vdd 0 nbias
xpcore vdd pg pg pgh vcp out 0 pgb pghb vcq vcs vcx outb pcore
xcontrol range pd vdd 0 iref vcn pg pgh vcp trim5 trim4 trim3 trim2 trim1 trim0 steer5 dump5 steer4 dump4
+ steer3 dump3 steer2 dump2 steer1 dump1 steer0 dump0 enb swap pgb pghb vcq vcs vcx outb control

* The non-overlap latch starts as the pins set it in the low range (pass switch off, pull-up on),
* the release detector live and the trim logic at code 0, as in the match bench.
.nodeset v(xcontrol.pass_gate)={vdd} v(xcontrol.pullup_gate)=0
* set B off and its cascodes straight, as enb and swap low leave them
.nodeset v(xcontrol.pgb_pass_gate)={vdd} v(xcontrol.pgb_pullup_gate)=0 v(xcontrol.pghb_pass_gate)={vdd} v(xcontrol.pghb_pullup_gate)=0
.nodeset v(xcontrol.vcs_pass_gate)=0 v(xcontrol.vcs_pullup_gate)={vdd} v(xcontrol.vcx_pass_gate)={vdd} v(xcontrol.vcx_pullup_gate)=0
* The live units' inner nets and the steering nets, near where they settle. Without them
* every operating point fell to gmin stepping with every block extracted.
.nodeset v(pgh)={vdd}
.nodeset v(xpcore.s_d1)={vdd - 0.25} v(xpcore.s_d2)={vdd - 0.25} v(xpcore.s_la1)={vdd - 0.25} v(xpcore.s_la2)={vdd - 0.25}
.nodeset v(vcq)={vdd - 1.26} v(vcs)={vdd - 1.26} v(vcx)={vdd} v(pgb)={vdd} v(pghb)={vdd}
.nodeset v(xcontrol.vcn_low)=0 v(xcontrol.pg_release)={vdd}
.nodeset v(dump5)={vdd} v(dump4)={vdd} v(dump3)={vdd} v(dump2)={vdd} v(dump1)={vdd} v(dump0)={vdd}
.nodeset v(steer5)=0 v(steer4)=0 v(steer3)=0 v(steer2)=0 v(steer1)=0 v(steer0)=0
* The bias nets start near their typical values and one node of each ladder leg at vss, as in the
* trim bench. With the latch's node sets alone, the extracted nmirror's operating point ended in
* ngspice's transient fallback at slow_cold.
.nodeset v(xnmirror.l5e)=0 v(xnmirror.l4e)=0 v(xnmirror.l3e)=0 v(xnmirror.l2e)=0
.nodeset v(xnmirror.l1e)=0 v(xnmirror.l0e)=0 v(xnmirror.lte)=0
.nodeset v(iref)=0.84 v(vcn)=1.23 v(pg)={vdd - 0.9} v(vcp)={vdd - 1.26} v(vcq)={vdd - 1.26} v(feed)={vdd - 1.26}

vout out 0 1.0

btemperature temperature 0 v=temper

.save i(viref) i(vpgd) i(vvcp) i(vfeed) i(vvcq) i(vout) v(temperature) v(vdd)

.control
set num_threads=1
option reltol=1e-6 abstol=1e-14

* Each reading is the second point of a short sweep of the output, which Newton reaches from the
* first even where the first ended in ngspice's transient fallback, as in the match bench.
dc vout 0.999 1.0 0.001
let reading = v(temperature)[1]
echo "temperature_c = $&reading"
let reading = v(vdd)[1]
echo "supply_v = $&reading"
let iout = i(vout)[1]
if (iout < low_min) | (iout > low_max)
  echo "Error: low range output $&iout A at 1.0 V lies outside the function window"
end
let iout_low_ua = iout*1e6
echo "iout_low_ua = $&iout_low_ua"

* sink errors against the current into iref, in %
let reference = i(viref)[1]
let diode_error_pct = (i(vpgd)[1]/(2*reference) - 1)*100
let mpb_error_pct = (i(vvcp)[1]/reference - 1)*100
let feed_error_pct = (i(vfeed)[1]/reference - 1)*100
let vcq_error_pct = (i(vvcq)[1]/reference - 1)*100
let bias_error_pct = max(abs(mpb_error_pct), max(abs(feed_error_pct), abs(vcq_error_pct)))
let sink_error_pct = max(abs(diode_error_pct), bias_error_pct)
let reference_ua = reference*1e6
echo "reference_ua = $&reference_ua"
echo "diode_error_pct = $&diode_error_pct"
echo "mpb_error_pct = $&mpb_error_pct"
echo "feed_error_pct = $&feed_error_pct"
echo "vcq_error_pct = $&vcq_error_pct"
echo "sink_error_pct = $&sink_error_pct"
.endc
.end
