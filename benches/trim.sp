dayexcite trim bench
.include $ROOT/spice/dayexcite.spice
.include $ROOT/benches/fixture.spice

vdd vdd 0 {vdd}
* the reference shares the supply, so one source moves both
venable enable 0 1
xreference vdd enable iref 0 reference

vpd pd_drive 0 0
rpd pd_drive pd 1k
vrange range_drive 0 {vdd*high_range}
rrange range_drive range 1k

* trim code from -32 to 31, each pin through 1 kOhm from its own source at the supply's level
* The half in each floor keeps a code that lands a hair below its integer on its own pattern.
vcode code 0 0
btrim5 trim5_drive 0 v = v(vdd)*(floor((v(code) + 64.5)/32) - 2*floor((v(code) + 64.5)/64))
btrim4 trim4_drive 0 v = v(vdd)*(floor((v(code) + 64.5)/16) - 2*floor((v(code) + 64.5)/32))
btrim3 trim3_drive 0 v = v(vdd)*(floor((v(code) + 64.5)/8) - 2*floor((v(code) + 64.5)/16))
btrim2 trim2_drive 0 v = v(vdd)*(floor((v(code) + 64.5)/4) - 2*floor((v(code) + 64.5)/8))
btrim1 trim1_drive 0 v = v(vdd)*(floor((v(code) + 64.5)/2) - 2*floor((v(code) + 64.5)/4))
btrim0 trim0_drive 0 v = v(vdd)*(floor(v(code) + 64.5) - 2*floor((v(code) + 64.5)/2))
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

* Vectors made before the first analysis live in the constant plot, where every later analysis
* still sees them.
let currents = vector(64)
let index = 0
let code_best = 0
let code_low = 0
let code_high = 0
let bit = 0
let current_low = 0
let current_high = 0
let current_trimmed = 0
let current_zero = 0
let temperature_c = 0
let supply_v = 0
let same_conditions = 0
let trimmed_sweep = vector(8)
let zero_sweep = vector(8)
let drift_trimmed = vector(4)
let drift_zero = vector(4)
let temperature_hot_c = 0
let temperature_cold_c = 0

* Each reading is the second point of a short sweep of the output. A change of code flips the
* trim logic, which Newton can't follow, so the first point takes gmin stepping, and at -40 C
* that can end in source stepping 1% off. The second point starts from the first and lands on
* the true solution.

* every code at the run's own temperature and supply
* A dead or runaway source voids the run. The end codes lie outside the function window, so the
* guard is the live window.
while index lt 64
  alter vcode dc = index - 32
  dc vout 0.999 1.0 0.001
  let iout = i(vout)[1]
  if (iout lt live_low_min) | (iout gt live_low_max)
    echo "Error: low range output $&iout A at 1.0 V with code index $&index, the source is dead or running away"
  end
  let currents[index] = iout
  let index = index + 1
end
let temperature_c = v(temperature)[1]
let supply_v = v(vdd)[1]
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
* A run at 27 C and 3.3 V searches the codes it has just stepped. Any other run searches by
* successive approximation, which finds the highest code at or below 20 uA, and then takes the
* nearer of that code and the next.
let same_conditions = (abs(temperature_c - 27) lt 1e-3) & (abs(supply_v - 3.3) lt 1e-6)
if same_conditions
  let distance = abs(currents - 20e-6)
  let nearest = vecmin(distance)
  let index = 0
  while index lt 64
    if distance[index] eq nearest
      let code_best = index - 32
    end
    let index = index + 1
  end
  let current_trimmed = currents[code_best + 32]
  let current_zero = currents[32]
  let temperature_trim_c = temperature_c
else
  option temp=27
  alter vdd dc = 3.3
  let code_low = -32
  let bit = 32
  while bit ge 1
    alter vcode dc = code_low + bit
    dc vout 0.999 1.0 0.001
    let iout = i(vout)[1]
    if (iout lt live_low_min) | (iout gt live_low_max)
      echo "Error: low range output $&iout A at 1.0 V and 27 C in the code search, the source is dead or running away"
    end
    if iout le 20e-6
      let code_low = code_low + bit
    end
    let bit = bit/2
  end
  let code_high = code_low + (code_low lt 31)
  alter vcode dc = code_low
  dc vout 0.999 1.0 0.001
  let current_low = i(vout)[1]
  alter vcode dc = code_high
  dc vout 0.999 1.0 0.001
  let current_high = i(vout)[1]
  alter vcode dc = 0
  dc vout 0.999 1.0 0.001
  let current_zero = i(vout)[1]
  let temperature_trim_c = v(temperature)[1]
  if (current_zero lt live_low_min) | (current_zero gt live_low_max)
    echo "Error: low range output $&current_zero A at 1.0 V and 27 C with code 0, the source is dead or running away"
  end
  let code_best = code_low
  let current_trimmed = current_low
  if abs(current_high - 20e-6) lt abs(current_low - 20e-6)
    let code_best = code_high
    let current_trimmed = current_high
  end
end
let residual_pct = abs(current_trimmed - 20e-6)/20e-6*100
echo "temperature_trim_c = $&temperature_trim_c"
echo "trim_code = $&code_best"
echo "residual_pct = $&residual_pct"

* the trimmed part and the same part at code 0, at both temperature ends and both supply ends
* Each sweep steps down from 125 C to -40 C at 3.0 V and then at 3.6 V, so every point but the
* first at each supply follows on from the one before.
alter vcode dc = code_best
dc temp 125 -40 -55 vdd 3.0 3.6 0.6
let trimmed_sweep = i(vout)
let temperature_hot_c = v(temperature)[0]
let temperature_cold_c = v(temperature)[3]
alter vcode dc = 0
dc temp 125 -40 -55 vdd 3.0 3.6 0.6
let zero_sweep = i(vout)
if (length(trimmed_sweep) ne 8) | (length(zero_sweep) ne 8)
  echo "Error: a drift sweep stopped early"
end
if (vecmin(trimmed_sweep) lt live_low_min) | (vecmax(trimmed_sweep) gt live_low_max) | (vecmin(zero_sweep) lt live_low_min) | (vecmax(zero_sweep) gt live_low_max)
  echo "Error: low range output leaves the live window at a temperature or supply end"
end
echo "temperature_hot_c = $&temperature_hot_c"
echo "temperature_cold_c = $&temperature_cold_c"

* drift of each code from its value at 27 C and 3.3 V, at 125 C and -40 C with 3.0 V, then with 3.6 V
let drift_trimmed[0] = trimmed_sweep[0]/current_trimmed - 1
let drift_trimmed[1] = trimmed_sweep[3]/current_trimmed - 1
let drift_trimmed[2] = trimmed_sweep[4]/current_trimmed - 1
let drift_trimmed[3] = trimmed_sweep[7]/current_trimmed - 1
let drift_zero[0] = zero_sweep[0]/current_zero - 1
let drift_zero[1] = zero_sweep[3]/current_zero - 1
let drift_zero[2] = zero_sweep[4]/current_zero - 1
let drift_zero[3] = zero_sweep[7]/current_zero - 1
let drift_pct = vecmax(abs(drift_trimmed))*100
let added_drift_pct = vecmax(abs(drift_trimmed - drift_zero))*100
echo "drift_pct = $&drift_pct"
echo "added_drift_pct = $&added_drift_pct"

* the high range with the same code, for the datasheet
* We step the range by parameter and reload, so the latch's nodeset follows the range pin. The
* reload drops the options and the temperature set above, so we set them again.
alterparam high_range=1
reset
option reltol=1e-6 abstol=1e-14
option temp=27
alter vdd dc = 3.3
alter vrange dc = 3.3
alter vcode dc = code_best
dc vout 0.999 1.0 0.001
let iout_high = i(vout)[1]
if (iout_high lt live_high_min) | (iout_high gt live_high_max)
  echo "Error: high range output $&iout_high A at 1.0 V, the source is dead or running away"
end
let residual_high_pct = abs(iout_high - 200e-6)/200e-6*100
let temperature_high_range_c = v(temperature)[1]
echo "temperature_high_range_c = $&temperature_high_range_c"
echo "residual_high_pct = $&residual_high_pct"
.endc
.end
