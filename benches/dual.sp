dayexcite dual bench
.include $ROOT/benches/wired.spice
.include $ROOT/benches/fixture.spice

vdd vdd 0 {vdd}
vsupply_ref supply_ref 0 {vdd}
venable enable 0 1
xreference supply_ref enable iref 0 reference

* pins through 1 kOhm, set B on, range and swap stepped by parameter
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

* both pins at 1.0 V
vout out 0 1.0
voutb outb 0 1.0

btemperature temperature 0 v=temper

.save i(vout) i(voutb) v(temperature) v(vdd)

.control
set num_threads=1
option reltol=1e-6 abstol=1e-14

* Vectors made before the first analysis live in the constant plot, where every later plot
* still sees them.
let out_pin = vector(4)
let outb_pin = vector(4)
let state = 0
let reading = 0

* Each state is reloaded with its own latch node sets, and the reload keeps the sample's
* mismatch. Each reading is the second point of a short sweep, which Newton reaches from the
* first even where the first ended in ngspice's transient fallback.
foreach range 0 1
  foreach swap 0 1
    alterparam high_range = $range
    alterparam swapped = $swap
    reset
    option reltol=1e-6 abstol=1e-14
    dc vout 0.999 1.0 0.001
    let reading = i(vout)[1]
    let out_pin[state] = reading
    let reading = i(voutb)[1]
    let outb_pin[state] = reading
    let reading = v(temperature)[1]
    echo "temperature_c = $&reading"
    let reading = v(vdd)[1]
    echo "supply_v = $&reading"
    destroy all
    let state = state + 1
  end
end

* Only a dead or runaway state voids a run, so mismatch tails stay in the sigma. The guard reads
* both pins together, because a miswired unit can move a unit's current from one pin to the other,
* and the difference rows must see that.
let state = 0
while state lt 4
  let live_min = 2*live_low_min
  let live_max = 2*live_low_max
  if state ge 2
    let live_min = 2*live_high_min
    let live_max = 2*live_high_max
  end
  if (out_pin[state] + outb_pin[state] < live_min) | (out_pin[state] + outb_pin[state] > live_max)
    echo "Error: both pins' current at 1.0 V in state $&state lies outside twice the live window, the source is dead or running away"
  end
  let state = state + 1
end

* states 0 to 3: low straight, low swapped, high straight, high swapped
let iout_a_low_ua = out_pin[0]*1e6
let iout_b_low_ua = outb_pin[0]*1e6
let iout_a_high_ua = out_pin[2]*1e6
let iout_b_high_ua = outb_pin[2]*1e6
echo "iout_a_low_ua = $&iout_a_low_ua"
echo "iout_b_low_ua = $&iout_b_low_ua"
echo "iout_a_high_ua = $&iout_a_high_ua"
echo "iout_b_high_ua = $&iout_b_high_ua"

* out less outb in each state
let difference = out_pin - outb_pin
let difference_low_ua = difference[0]*1e6
let difference_high_ua = difference[2]*1e6
echo "difference_low_ua = $&difference_low_ua"
echo "difference_high_ua = $&difference_high_ua"
let difference_low_pct = max(abs(difference[0]), abs(difference[1]))/20e-6*100
let difference_high_pct = max(abs(difference[2]), abs(difference[3]))/200e-6*100
echo "difference_low_pct = $&difference_low_pct"
echo "difference_high_pct = $&difference_high_pct"

* what rotation leaves
* Straight, out less outb is set A less set B, and swapped it is set B less set A, so the mean
* of the two readings is what the mismatch of the sets leaves after rotation.
let rotated_low_pct = abs(difference[0] + difference[1])/2/20e-6*100
let rotated_high_pct = abs(difference[2] + difference[3])/2/200e-6*100
echo "rotated_low_pct = $&rotated_low_pct"
echo "rotated_high_pct = $&rotated_high_pct"
.endc
.end
