dayexcite match bench
.include $ROOT/benches/wired.spice
.include $ROOT/benches/fixture.spice

vdd vdd 0 {vdd}
vsupply_ref supply_ref 0 {vdd}
venable enable 0 1
xreference supply_ref enable iref 0 reference

vpd pd_drive 0 0
rpd pd_drive pd 1k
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
* switch off, pull-up on). From zero the operating point fails through the latch at fs and
* -40 C, and its transient fallback leaves the low range output outside its window.
.param high_range=0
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
* The release detector starts live and the trim logic at code 0. Before the trim ladder lost its
* leg cascodes, the operating point of some samples fell back to ngspice's transient without
* these hints, or failed, and they cost nothing now.
.nodeset v(xdut.xcontrol.vcn_low)=0 v(xdut.xcontrol.pg_release)={vdd}
.nodeset v(xdut.dump5)={vdd} v(xdut.dump4)={vdd} v(xdut.dump3)={vdd} v(xdut.dump2)={vdd} v(xdut.dump1)={vdd} v(xdut.dump0)={vdd}
.nodeset v(xdut.steer5)=0 v(xdut.steer4)=0 v(xdut.steer3)=0 v(xdut.steer2)=0 v(xdut.steer1)=0 v(xdut.steer0)=0

vout out 0 1.0

btemperature temperature 0 v=temper

.control
set num_threads=1
option reltol=1e-6 abstol=1e-14

* Each reading is the second point of a short sweep of the output, which Newton reaches from the
* first even where the first ended in ngspice's transient fallback.
let iout = 0
let reading = 0
dc vout 0.999 1.0 0.001
let reading = v(temperature)[1]
echo "temperature_c = $&reading"
let reading = v(vdd)[1]
echo "supply_v = $&reading"

* Only a dead or runaway state voids a sample, so mismatch tails stay in the sigma.
let iout = i(vout)[1]
if (iout < live_low_min) | (iout > live_low_max)
  echo "Error: output $&iout A at 1.0 V, the source is dead or running away"
end
let iout_low_ua = iout*1e6
echo "iout_low_ua = $&iout_low_ua"

* high range of the same sample
* We step the range by parameter and reload, so the latch's nodeset follows the range pin. The
* reload keeps the sample's mismatch and drops the options set above, so we set them again.
alterparam high_range=1
reset
option reltol=1e-6 abstol=1e-14
dc vout 0.999 1.0 0.001
let iout_high = i(vout)[1]
if (iout_high < live_high_min) | (iout_high > live_high_max)
  echo "Error: high range output $&iout_high A at 1.0 V, the source is dead or running away"
end
let iout_high_ua = iout_high*1e6
let ratio = iout_high/iout
echo "iout_high_ua = $&iout_high_ua"
echo "ratio = $&ratio"
.endc
.end
