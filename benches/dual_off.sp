dayexcite dual_off bench
.include $ROOT/benches/wired.spice
.include $ROOT/benches/fixture.spice

vdd vdd 0 {vdd}
vsupply_ref supply_ref 0 {vdd}
venable enable 0 1
xreference supply_ref enable iref 0 reference

* pins through 1 kOhm, set B off, range and swap stepped by parameter
.param high_range=0 swapped=0
vpd pd_drive 0 0
rpd pd_drive pd 1k
vrange range_drive 0 {vdd*high_range}
rrange range_drive range 1k
venb enb_drive 0 0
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
* swap is ignored while enb is low
.nodeset v(xdut.xcontrol.pgb_pass_gate)={vdd} v(xdut.xcontrol.pgb_pullup_gate)=0 v(xdut.xcontrol.pghb_pass_gate)={vdd} v(xdut.xcontrol.pghb_pullup_gate)=0
.nodeset v(xdut.xcontrol.vcs_pass_gate)=0 v(xdut.xcontrol.vcs_pullup_gate)={vdd} v(xdut.xcontrol.vcx_pass_gate)={vdd} v(xdut.xcontrol.vcx_pullup_gate)=0
* The live units' inner nets and the steering nets, near where they settle. Without them
* every operating point fell to gmin stepping with every block extracted.
.nodeset v(iref)=0.84 v(xdut.vcn)=1.23 v(xdut.pg)={vdd - 0.9} v(xdut.vcp)={vdd - 1.26} v(xdut.feed)={vdd - 1.26}
.nodeset v(xdut.pgh)={vdd - 0.9*high_range}
.nodeset v(xdut.xpcore.s_d1)={vdd - 0.25} v(xdut.xpcore.s_d2)={vdd - 0.25} v(xdut.xpcore.s_la1)={vdd - 0.25} v(xdut.xpcore.s_la2)={vdd - 0.25}
.nodeset v(xdut.vcq)={vdd - 1.26} v(xdut.vcs)={vdd - 1.26} v(xdut.vcx)={vdd} v(xdut.pgb)={vdd} v(xdut.pghb)={vdd}
.nodeset v(xdut.xcontrol.vcn_low)=0 v(xdut.xcontrol.pg_release)={vdd}
.nodeset v(xdut.dump5)={vdd} v(xdut.dump4)={vdd} v(xdut.dump3)={vdd} v(xdut.dump2)={vdd} v(xdut.dump1)={vdd} v(xdut.dump0)={vdd}
.nodeset v(xdut.steer5)=0 v(xdut.steer4)=0 v(xdut.steer3)=0 v(xdut.steer2)=0 v(xdut.steer1)=0 v(xdut.steer0)=0

* out at 1.0 V, outb into 10 kOhm
* While enb is low the shunt in control holds outb at vss, so a source at 1.0 V on outb would
* read the shunt. We read what outb sources into a sensor instead.
vout out 0 1.0
vsenseb outb sensor_b 0
rloadb sensor_b 0 10k

btemperature temperature 0 v=temper

.save i(vout) i(vsenseb) v(temperature) v(vdd)

.control
set num_threads=1
* Both rows are coarse against the default tolerance. abstol reaches the femtoamperes that outb
* can source.
option abstol=1e-15

* Vectors made before the first analysis live in the constant plot, where every later plot
* still sees them.
let out_pin = vector(4)
let outb_pin = vector(4)
let state = 0
let reading = 0

* Each state is reloaded with the latch node sets of its range. Each reading is the second
* point of a short sweep, which Newton reaches from the first.
foreach range 0 1
  foreach swap 0 1
    alterparam high_range = $range
    alterparam swapped = $swap
    reset
    option abstol=1e-15
    dc vout 0.999 1.0 0.001
    let reading = i(vout)[1]
    let out_pin[state] = reading
    let reading = i(vsenseb)[1]
    let outb_pin[state] = reading
    let reading = v(temperature)[1]
    echo "temperature_c = $&reading"
    let reading = v(vdd)[1]
    echo "supply_v = $&reading"
    destroy all
    let state = state + 1
  end
end

* out in the function window in every state
let state = 0
while state lt 4
  let window_min = low_min
  let window_max = low_max
  if state ge 2
    let window_min = high_min
    let window_max = high_max
  end
  if (out_pin[state] < window_min) | (out_pin[state] > window_max)
    echo "Error: out at 1.0 V in state $&state lies outside the function window"
  end
  let state = state + 1
end

* states 0 to 3: low straight, low swapped, high straight, high swapped
let iout_low_ua = out_pin[0]*1e6
let iout_low_swap_ua = out_pin[1]*1e6
let iout_high_ua = out_pin[2]*1e6
let iout_high_swap_ua = out_pin[3]*1e6
echo "iout_low_ua = $&iout_low_ua"
echo "iout_low_swap_ua = $&iout_low_swap_ua"
echo "iout_high_ua = $&iout_high_ua"
echo "iout_high_swap_ua = $&iout_high_swap_ua"

* The larger of what outb sources in the four states, which can be femtoamperes.
let iout_b_off_na = max(abs(outb_pin[0]), max(abs(outb_pin[1]), max(abs(outb_pin[2]), abs(outb_pin[3]))))*1e9
echo "iout_b_off_na = $&iout_b_off_na"
.endc
.end
