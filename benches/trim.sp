dayexcite trim bench
.include $ROOT/spice/dayexcite.spice
.include $ROOT/benches/fixture.spice

vdd vdd 0 {vdd}
* the reference from the same supply, with the fixture's shunt but not its compliance clamp
* The clamp's diode stalls the code stairs' transient at some corners and samples, and it never
* conducts here, where the source stays live.
ireference vdd iref 10u
rshunt iref 0 100meg noisy=0
cshunt iref 0 2p

vpd pd_drive 0 0
rpd pd_drive pd 1k
vrange range_drive 0 {vdd*high_range}
rrange range_drive range 1k

* trim code from -32 to 31, each pin through 1 kOhm from its own source at the supply's level
* A change of code flips the trim logic, which Newton can't follow in a DC sweep, so the code
* steps in a transient, one code every 6 us with a 200 ns ramp. In the DC analyses stairs_on is
* 0 and vcode alone sets the code. Between two whole codes the bits that change ramp over the
* middle half, so every whole code sees clean rails.
vstairs_on stairs_on 0 1
bstair stair 0 v = v(stairs_on)*max(-32, floor(time/6u) - 33 + min((time - 6u*floor(time/6u))/200n, 1))
vcode code stair 0
* A breakpoint at each end of every ramp, so the timestep can't stride across one
vtick tick 0 pulse(0 1 6u 200n 200n 1u 6u)
rtick tick 0 1meg
.func bit(n, d) {floor((n + 64)/d) - 2*floor((n + 64)/(2*d))}
.func level(u, d) {bit(floor(u), d) + (bit(floor(u) + 1, d) - bit(floor(u), d))*min(max(2*(u - floor(u)) - 0.5, 0), 1)}
btrim5 trim5_drive 0 v = v(vdd)*level(v(code), 32)
btrim4 trim4_drive 0 v = v(vdd)*level(v(code), 16)
btrim3 trim3_drive 0 v = v(vdd)*level(v(code), 8)
btrim2 trim2_drive 0 v = v(vdd)*level(v(code), 4)
btrim1 trim1_drive 0 v = v(vdd)*level(v(code), 2)
btrim0 trim0_drive 0 v = v(vdd)*level(v(code), 1)
rtrim5 trim5_drive trim5 1k
rtrim4 trim4_drive trim4 1k
rtrim3 trim3_drive trim3 1k
rtrim2 trim2_drive trim2 1k
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k

xdut vdd 0 iref out range pd trim5 trim4 trim3 trim2 trim1 trim0 dayexcite

* The non-overlap latch starts in the state that the pins force in each range (range low: pass
* switch off, pull-up on). From zero the operating point fails through the latch at fs and
* -40 C, and its transient fallback leaves the low range output outside its window.
.param high_range=0
.nodeset v(xdut.xcontrol.pass_gate)={vdd*(1 - high_range)} v(xdut.xcontrol.pullup_gate)={vdd*high_range}

vout out 0 1.0

btemperature temperature 0 v=temper

.control
set num_threads=1
option reltol=1e-6 abstol=1e-14

* The stairs hold the time step to 20 ns, a tenth of a ramp. With a step that could span a whole
* ramp, ngspice's step control gave up at the start of some code changes, at fast_cold and in
* some samples.
* The stairs run with gear and a loose reltol. A held code settles to the DC solution to within
* 1e-8 of 20 uA either way, and the trapezoidal rule rings on the flat parts at a tight reltol.
* Vectors made before the first analysis live in the constant plot, where every later plot
* still sees them.
let stair_points = 0
let currents = vector(64)
let settled = vector(64)
let index = 0
let code_best = 0
let nearest = 1
let current_trimmed = 0
let current_zero = 0
let temperature_c = 0
let supply_v = 0
let temperature_trim_c = 0
let trimmed_sweep = vector(4)
let zero_sweep = vector(4)
let sweep_temperature = vector(4)
let sweep_points = 0
let point = 0
let drift_trimmed = vector(4)
let drift_zero = vector(4)
* points of the drift sweeps at 125 C and -40 C with 3.0 V, then with 3.6 V
let ends = vector(4)
let ends[0] = 1
let ends[1] = 34
let ends[2] = 36
let ends[3] = 69

* every code at the run's own temperature and supply
option method=gear reltol=1e-3
tran 0.3u 384u 0 0.02u
let temperature_c = v(temperature)[0]
let supply_v = v(vdd)[0]
linearize i(vout) v(code)
let stair_points = length(i(vout))
if stair_points ne 1281
  echo "Error: the code stairs stopped early"
end
* Each code is read 0.3 us before the next one, and again 0.9 us earlier to show it has settled.
* The change from -1 to 0 flips every bit and settles last, with a time constant near 1.5 us.
let index = 0
while index lt 64
  if abs(v(code)[20*index + 19] - index + 32) gt 1e-9
    echo "Error: stair $&index is not a whole code"
  end
  let currents[index] = i(vout)[20*index + 19]
  let settled[index] = abs(i(vout)[20*index + 19] - i(vout)[20*index + 16])
  let index = index + 1
end
* A dead or runaway source voids the run. The end codes lie outside the function window, so the
* guard is the live window.
if (vecmin(currents) lt live_low_min) | (vecmax(currents) gt live_low_max)
  echo "Error: low range output leaves the live window on the code stairs, the source is dead or running away"
end
let unsettled_pct = vecmax(settled)/20e-6*100
if unsettled_pct gt 1e-3
  echo "Error: a code moved by $&unsettled_pct % of 20 uA in its last 0.9 us, the stairs are too short"
end
echo "temperature_c = $&temperature_c"
echo "supply_v = $&supply_v"

* step in % of 20 uA, range below and above code 0 in % of the code-0 current
let steps = (currents[1,63] - currents[0,62])/20e-6*100
let step_min_pct = vecmin(steps)
let step_max_pct = vecmax(steps)
let range_down_pct = (currents[32] - currents[0])/currents[32]*100
let range_up_pct = (currents[63] - currents[32])/currents[32]*100
echo "step_min_pct = $&step_min_pct"
echo "step_max_pct = $&step_max_pct"
echo "range_down_pct = $&range_down_pct"
echo "range_up_pct = $&range_up_pct"

* trim at 27 C and 3.3 V, the code nearest 20 uA
* A run at any other temperature or supply climbs the stairs again at 27 C and 3.3 V.
let temperature_trim_c = temperature_c
if (abs(temperature_c - 27) gt 1e-3) | (abs(supply_v - 3.3) gt 1e-6)
  option temp=27
  alter vdd dc = 3.3
  tran 0.3u 384u 0 0.02u
  let temperature_trim_c = v(temperature)[0]
  linearize i(vout)
  if length(i(vout)) ne 1281
    echo "Error: the code stairs at 27 C stopped early"
  end
  let index = 0
  while index lt 64
    let currents[index] = i(vout)[20*index + 19]
    let index = index + 1
  end
  if (vecmin(currents) lt live_low_min) | (vecmax(currents) gt live_low_max)
    echo "Error: low range output leaves the live window on the code stairs at 27 C, the source is dead or running away"
  end
end
let index = 0
while index lt 64
  if abs(currents[index] - 20e-6) lt nearest
    let nearest = abs(currents[index] - 20e-6)
    let code_best = index - 32
  end
  let index = index + 1
end
let current_trimmed = currents[code_best + 32]
let current_zero = currents[32]
let residual_pct = abs(current_trimmed - 20e-6)/20e-6*100
echo "temperature_trim_c = $&temperature_trim_c"
echo "trim_code = $&code_best"
echo "residual_pct = $&residual_pct"

* the trimmed part and the same part at code 0, at both temperature ends and both supply ends
* After a change of code the operating point can fail over to ngspice's transient fallback,
* which ends up to 0.1% off. So each sweep starts one step early, from 130 C, and steps down in
* 5 C to -40 C, first at 3.0 V and then at 3.6 V. Newton then lands every point we read on the
* true solution from the one before.
option reltol=1e-6
alter vstairs_on dc = 0
alter vcode dc = $&code_best
dc temp 130 -40 -5 vdd 3.0 3.6 0.6
let sweep_points = length(i(vout))
if sweep_points ne 70
  echo "Error: the drift sweep of the trimmed part stopped early"
end
let index = 0
while index lt 4
  let point = ends[index]
  let trimmed_sweep[index] = i(vout)[point]
  let sweep_temperature[index] = v(temperature)[point]
  let index = index + 1
end
alter vcode dc = 0
dc temp 130 -40 -5 vdd 3.0 3.6 0.6
let sweep_points = length(i(vout))
if sweep_points ne 70
  echo "Error: the drift sweep at code 0 stopped early"
end
let index = 0
while index lt 4
  let point = ends[index]
  let zero_sweep[index] = i(vout)[point]
  let index = index + 1
end
if (vecmin(trimmed_sweep) lt live_low_min) | (vecmax(trimmed_sweep) gt live_low_max) | (vecmin(zero_sweep) lt live_low_min) | (vecmax(zero_sweep) gt live_low_max)
  echo "Error: low range output leaves the live window at a temperature or supply end"
end
let temperature_hot_c = sweep_temperature[0]
let temperature_cold_c = sweep_temperature[1]
echo "temperature_hot_c = $&temperature_hot_c"
echo "temperature_cold_c = $&temperature_cold_c"

* drift from the value at 27 C and 3.3 V, at 125 C and -40 C with 3.0 V, then with 3.6 V
let index = 0
while index lt 4
  let drift_trimmed[index] = trimmed_sweep[index]/current_trimmed - 1
  let drift_zero[index] = zero_sweep[index]/current_zero - 1
  let index = index + 1
end
let drift_pct = vecmax(abs(drift_trimmed))*100
let added_drift_pct = vecmax(abs(drift_trimmed - drift_zero))*100
echo "drift_pct = $&drift_pct"
echo "added_drift_pct = $&added_drift_pct"

* the high range with the same code, for the datasheet
* We step the range by parameter and reload, so the latch's nodeset follows the range pin. The
* reload keeps the sample's mismatch and drops the options, the temperature and the altered
* sources, so we set them again. Each reading is the second point of a short sweep, for the
* reason given at the drift sweeps.
alterparam high_range=1
reset
option reltol=1e-6 abstol=1e-14
option temp=27
alter vdd dc = 3.3
alter vrange dc = 3.3
alter vstairs_on dc = 0
alter vcode dc = $&code_best
dc vout 0.999 1.0 0.001
let iout_high = i(vout)[1]
if (iout_high lt live_high_min) | (iout_high gt live_high_max)
  echo "Error: high range output $&iout_high A at 1.0 V, the source is dead or running away"
end
let residual_high_pct = abs(iout_high - 200e-6)/200e-6*100
let temperature_high_range_c = v(temperature)[1]
echo "temperature_high_range_c = $&temperature_high_range_c"
echo "residual_high_pct = $&residual_high_pct"

* The low range at code 0 once more, after two reloads. A new mismatch draw would move it by
* tenths of a percent, so a shift beyond solver noise voids the run.
alterparam high_range=0
reset
option reltol=1e-6 abstol=1e-14
option temp=27
alter vdd dc = 3.3
alter vstairs_on dc = 0
dc vout 0.999 1.0 0.001
let reload_shift_pct = (i(vout)[1]/current_zero - 1)*100
let temperature_reload_c = v(temperature)[1]
echo "temperature_reload_c = $&temperature_reload_c"
echo "reload_shift_pct = $&reload_shift_pct"
if abs(reload_shift_pct) gt 0.001
  echo "Error: the low range at code 0 moved by $&reload_shift_pct % across the reloads, the mismatch did not hold"
end
.endc
.end
