dayexcite trim bench
.include $ROOT/spice/dayexcite.spice
.include $ROOT/benches/fixture.spice

vdd vdd 0 {vdd}
* the reference from the same supply, with the fixture's shunt but not its compliance clamp
* The source stays live here, so the clamp would never conduct, and we leave its sharp diode out of
* the 64 operating points.
ireference vdd iref 10u
rshunt iref 0 100meg noisy=0
cshunt iref 0 2p

vpd pd_drive 0 0
rpd pd_drive pd 1k
vrange range_drive 0 {vdd*high_range}
rrange range_drive range 1k

* trim code, each pin through 1 kOhm from its own source at the supply's level
* The half in bit() keeps a code set by vcode from landing on the edge of a floor.
vcode code 0 0
.func bit(n, d) {floor((n + 64.5)/d) - 2*floor((n + 64.5)/(2*d))}
btrim5 trim5_drive 0 v = v(vdd)*bit(v(code), 32)
btrim4 trim4_drive 0 v = v(vdd)*bit(v(code), 16)
btrim3 trim3_drive 0 v = v(vdd)*bit(v(code), 8)
btrim2 trim2_drive 0 v = v(vdd)*bit(v(code), 4)
btrim1 trim1_drive 0 v = v(vdd)*bit(v(code), 2)
btrim0 trim0_drive 0 v = v(vdd)*bit(v(code), 1)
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
* Vectors made before the first analysis live in the constant plot, where every later plot
* still sees them.
let currents = vector(64)
let index = 0
let code_now = 0
let temperature_c = 0
let supply_v = 0
let current_now = 0
let searched = 0
let direction = 0
let searching = 1
let code_best = 0
let nearest = 1
let current_trimmed = 0
let current_zero = 0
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
* A change of code flips the trim logic from rail to rail, which Newton's method can't follow from
* the last code's solution. So after a first operating point at code 0 from the node sets, noopiter
* skips that attempt and every code goes straight to gmin stepping. Each reading is the second point
* of a short sweep, which Newton reaches from the first.
dc vout 0.999 1.0 0.001
destroy all
option noopiter
while index lt 64
  let code_now = index - 32
  alter vcode dc = $&code_now
  dc vout 0.999 1.0 0.001
  let currents[index] = i(vout)[1]
  let temperature_c = v(temperature)[1]
  let supply_v = v(vdd)[1]
  destroy all
  let index = index + 1
end
* A dead or runaway source voids the run. The end codes lie outside the function window, so the
* guard is the live window.
if (vecmin(currents) lt live_low_min) | (vecmax(currents) gt live_low_max)
  echo "Error: low range output leaves the live window on the code stairs, the source is dead or running away"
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
* A run at any other temperature or supply walks from code 0 at 27 C and 3.3 V, one code at a time
* towards 20 uA, until the current crosses it or the code reaches an end. The codes it passed
* replace the stairs' currents, so the nearest is taken from them alone.
let temperature_trim_c = temperature_c
if (abs(temperature_c - 27) gt 1e-3) | (abs(supply_v - 3.3) gt 1e-6)
  let currents = vector(64)*0 + 1
  let code_now = 0
  option temp=27
  alter vdd dc = 3.3
  while searching
    alter vcode dc = $&code_now
    * cleared first, so a sweep that fails reads as a dead source and not as the last code
    let current_now = 0
    dc vout 0.999 1.0 0.001
    let current_now = i(vout)[1]
    let temperature_trim_c = v(temperature)[1]
    let supply_v = v(vdd)[1]
    destroy all
    let currents[code_now + 32] = current_now
    let searched = searched + 1
    if (current_now lt live_low_min) | (current_now gt live_low_max)
      echo "Error: low range output leaves the live window at code $&code_now at 27 C, the source is dead or running away"
      let searching = 0
    end
    if direction eq 0
      let direction = 1
      if current_now gt 20e-6
        let direction = -1
      end
    else
      if direction*(current_now - 20e-6) ge 0
        let searching = 0
      end
    end
    let code_now = code_now + direction
    if (code_now lt -32) | (code_now gt 31)
      let searching = 0
    end
  end
  if abs(supply_v - 3.3) gt 1e-6
    echo "Error: the supply of the code search is $&supply_v V, not 3.3 V"
  end
  echo "searched_codes = $&searched"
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
* Each sweep starts one step early, from 130 C, and steps down in 5 C to -40 C, first at 3.0 V
* and then at 3.6 V, so Newton lands every point we read from the one before.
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
destroy all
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
destroy all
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
* The range steps by parameter and reload, so the latch's node set follows the range pin. The
* reload keeps the sample's mismatch and drops the options, the temperature and the altered
* sources, so we set them again.
alterparam high_range = 1
reset
option reltol=1e-6 abstol=1e-14
option temp=27
alter vdd dc = 3.3
alter vrange dc = 3.3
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
destroy all

* The low range at code 0 once more, after all the reloads. A new mismatch draw would move it by
* tenths of a percent, so a shift beyond solver noise voids the run.
alterparam high_range = 0
reset
option reltol=1e-6 abstol=1e-14
option temp=27
alter vdd dc = 3.3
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
