dayexcite trim bench
.include $ROOT/benches/wired.spice
.include $ROOT/benches/fixture.spice

* the reference on the swept supply, so its compliance follows the supply ends
vdd vdd 0 {vdd}
venable enable 0 1
xreference vdd enable iref 0 reference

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

* second output off and left open, as a board wired for one output leaves it
vsecond second_drive 0 0
renb second_drive enb 1k
rswap second_drive swap 1k

xdut vdd 0 iref out range pd trim5 trim4 trim3 trim2 trim1 trim0 outb enb swap dayexcite

* node sets, from which every code's operating point converges by Newton's method
* Every dc and op starts from the devices' initial values, whatever the last analysis found, and
* from there Newton's method cannot reach the live state. Dynamic gmin stepping then took 700 to
* 1100 iterations at every code. The bias nets start from the run's own solution at code 0,
* learned by a first operating point, those on the PMOS side as their drop from vdd so that they
* follow a change of supply. The logic starts in the state that the pins force, and one node of
* each ladder leg is held at vss until the rest has converged.
.param high_range=0
.param start_iref=0.84 start_vcn=1.23 start_pg_drop=0.9 start_vcp_drop=1.26 start_feed_drop=1.26
.param start_inner_drop=0.22 start_vcq_drop=1.26
.nodeset v(iref)={start_iref} v(xdut.vcn)={start_vcn} v(xdut.pg)={vdd - start_pg_drop}
.nodeset v(xdut.vcp)={vdd - start_vcp_drop} v(xdut.feed)={vdd - start_feed_drop}
.nodeset v(xdut.pgh)={vdd - start_pg_drop*high_range}
* The live units' inner nets and the steering bias, which the blocks label for these node sets.
* Without them every operating point fell to gmin stepping, 2 to 11 s each with every block
* extracted.
.nodeset v(xdut.xpcore.s_d1)={vdd - start_inner_drop} v(xdut.xpcore.s_d2)={vdd - start_inner_drop}
.nodeset v(xdut.xpcore.s_la1)={vdd - start_inner_drop} v(xdut.xpcore.s_la2)={vdd - start_inner_drop}
.nodeset v(xdut.vcq)={vdd - start_vcq_drop} v(xdut.vcs)={vdd - start_vcq_drop}
.nodeset v(xdut.vcx)={vdd} v(xdut.pgb)={vdd} v(xdut.pghb)={vdd} v(outb)=0
.nodeset v(xdut.xcontrol.enable)={vdd} v(xdut.xcontrol.disable)=0
.nodeset v(xdut.xcontrol.vcn_low)=0 v(xdut.xcontrol.pg_release)={vdd}
.nodeset v(xdut.xcontrol.range_inverted)={vdd*(1 - high_range)} v(xdut.xcontrol.high_stack)={vdd}
.nodeset v(xdut.xcontrol.high)={vdd*high_range} v(xdut.xcontrol.low)={vdd*(1 - high_range)}
.nodeset v(xdut.xcontrol.pass_gate)={vdd*(1 - high_range)} v(xdut.xcontrol.pullup_gate)={vdd*high_range}
* set B off and its cascodes straight, as enb and swap low leave them
.nodeset v(xdut.xcontrol.pgb_pass_gate)={vdd} v(xdut.xcontrol.pgb_pullup_gate)=0 v(xdut.xcontrol.pghb_pass_gate)={vdd} v(xdut.xcontrol.pghb_pullup_gate)=0
.nodeset v(xdut.xcontrol.vcs_pass_gate)=0 v(xdut.xcontrol.vcs_pullup_gate)={vdd} v(xdut.xcontrol.vcx_pass_gate)={vdd} v(xdut.xcontrol.vcx_pullup_gate)=0
.nodeset v(xdut.xcontrol.pass_sensed)={vdd*high_range} v(xdut.xcontrol.pullup_sensed)={vdd*(1 - high_range)}
.nodeset v(xdut.xcontrol.pass_delayed)={vdd*(1 - high_range)} v(xdut.xcontrol.pullup_delayed)={vdd*high_range}
.nodeset v(xdut.xcontrol.pass_stack)=0 v(xdut.xcontrol.pullup_stack)=0
.nodeset v(xdut.xnmirror.l5e)=0 v(xdut.xnmirror.l4e)=0 v(xdut.xnmirror.l3e)=0 v(xdut.xnmirror.l2e)=0
.nodeset v(xdut.xnmirror.l1e)=0 v(xdut.xnmirror.l0e)=0 v(xdut.xnmirror.lte)=0

* KLU factors this matrix in about half the time of the default solver. No noise analysis here.
.options klu
.save i(vout) v(temperature) v(vdd) v(iref) v(xdut.vcn) v(xdut.pg) v(xdut.vcp) v(xdut.feed) v(xdut.xpcore.s_d1) v(xdut.vcq)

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
let codes_solved = 0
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
let trimmed_ends = vector(4)
let zero_ends = vector(4)
let ends_seen_temperature = vector(4)
let ends_seen_supply = vector(4)
let drift_trimmed = vector(4)
let drift_zero = vector(4)

* node sets learned at code 0
* Node damping, which scales down any Newton step of more than 10 V, helped some samples before
* the second output. With it every code now falls to gmin stepping from the learned node sets,
* so we leave it out.
op
let start = i(vout)
if (start lt live_low_min) | (start gt live_low_max)
  echo "Error: low range output $&start A at code 0, the node sets would be learned from a dead or runaway source"
end
let start = v(iref)
alterparam start_iref = $&start
let start = v(xdut.vcn)
alterparam start_vcn = $&start
let start = v(vdd) - v(xdut.pg)
alterparam start_pg_drop = $&start
let start = v(vdd) - v(xdut.vcp)
alterparam start_vcp_drop = $&start
let start = v(vdd) - v(xdut.feed)
alterparam start_feed_drop = $&start
let start = v(vdd) - v(xdut.xpcore.s_d1)
alterparam start_inner_drop = $&start
let start = v(vdd) - v(xdut.vcq)
alterparam start_vcq_drop = $&start
destroy all
reset
option reltol=1e-6 abstol=1e-14

* every code at the run's own temperature and supply
* Each code is an operating point of its own from the node sets, so no code depends on the one
* before. A sweep of the code from one code to the next fell to gmin stepping at a third of its
* points. A reading from ngspice's transient fallback can be 0.1% off, and make check fails a
* trim run that used it.
while index lt 64
  let code_now = index - 32
  alter vcode dc = $&code_now
  op
  let current_now = i(vout)
  let currents[index] = current_now
  if (current_now ge live_low_min) & (current_now le live_low_max)
    let codes_solved = codes_solved + 1
  end
  let temperature_c = v(temperature)
  let supply_v = v(vdd)
  destroy all
  let index = index + 1
end
echo "codes_solved = $&codes_solved"
* A dead or runaway source voids the run. The end codes lie outside the function window, so the
* guard is the live window.
if codes_solved ne 64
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
* A run at any other temperature or supply reloads at 3.3 V, so that the node sets follow the
* supply, and walks from code 0 at 27 C one code at a time towards 20 uA, until the current
* crosses it or the code reaches an end. The codes it passed replace the stairs' currents, so
* the nearest is taken from them alone.
let temperature_trim_c = temperature_c
if (abs(temperature_c - 27) gt 1e-3) | (abs(supply_v - 3.3) gt 1e-6)
  let currents = vector(64)*0 + 1
  let code_now = 0
  alterparam vdd = 3.3
  reset
  option reltol=1e-6 abstol=1e-14
  option temp=27
  while searching
    alter vcode dc = $&code_now
    * cleared first, so an operating point that fails reads as a dead source and not as the last code
    let current_now = 0
    op
    let current_now = i(vout)
    let temperature_trim_c = v(temperature)
    let supply_v = v(vdd)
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
let sweep_points = 0
let point = 0
let ends = vector(4)
let ends[0] = 1
let ends[1] = 34
let ends[2] = 36
let ends[3] = 69
alter vcode dc = $&code_best
dc temp 130 -40 -5 vdd 3.0 3.6 0.6
let sweep_points = length(i(vout))
if sweep_points ne 70
  echo "Error: the drift sweep of the trimmed part stopped early"
end
let index = 0
while index lt 4
  let point = ends[index]
  let trimmed_ends[index] = i(vout)[point]
  let ends_seen_temperature[index] = v(temperature)[point]
  let ends_seen_supply[index] = v(vdd)[point]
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
  let zero_ends[index] = i(vout)[point]
  let index = index + 1
end
destroy all
if (vecmin(trimmed_ends) lt live_low_min) | (vecmax(trimmed_ends) gt live_low_max) | (vecmin(zero_ends) lt live_low_min) | (vecmax(zero_ends) gt live_low_max)
  echo "Error: low range output leaves the live window at a temperature or supply end"
end
let temperature_hot_c = ends_seen_temperature[0]
let temperature_cold_c = ends_seen_temperature[1]
let supply_low_v = ends_seen_supply[0]
let supply_high_v = ends_seen_supply[2]
echo "temperature_hot_c = $&temperature_hot_c"
echo "temperature_cold_c = $&temperature_cold_c"
echo "supply_low_v = $&supply_low_v"
echo "supply_high_v = $&supply_high_v"

* drift from the value at 27 C and 3.3 V, at 125 C and -40 C with 3.0 V, then with 3.6 V
let index = 0
while index lt 4
  let drift_trimmed[index] = trimmed_ends[index]/current_trimmed - 1
  let drift_zero[index] = zero_ends[index]/current_zero - 1
  let index = index + 1
end
let drift_pct = vecmax(abs(drift_trimmed))*100
let added_drift_pct = vecmax(abs(drift_trimmed - drift_zero))*100
echo "drift_pct = $&drift_pct"
echo "added_drift_pct = $&added_drift_pct"

* the high range with the same code, for the datasheet
* The range steps by parameter and reload, so the node sets follow the range pin. The reload
* keeps the sample's mismatch and drops the options, the temperature and the altered sources,
* so we set them again.
alterparam vdd = 3.3
alterparam high_range = 1
reset
option reltol=1e-6 abstol=1e-14
option temp=27
alter vcode dc = $&code_best
op
let iout_high = i(vout)
if (iout_high lt live_high_min) | (iout_high gt live_high_max)
  echo "Error: high range output $&iout_high A at 1.0 V, the source is dead or running away"
end
let residual_high_pct = abs(iout_high - 200e-6)/200e-6*100
let temperature_high_range_c = v(temperature)
echo "temperature_high_range_c = $&temperature_high_range_c"
echo "residual_high_pct = $&residual_high_pct"
destroy all

* The low range at code 0 once more, after all the reloads. A new mismatch draw would move it by
* tenths of a percent, so a shift beyond solver noise voids the run.
alterparam high_range = 0
reset
option reltol=1e-6 abstol=1e-14
option temp=27
op
let reload_shift_pct = (i(vout)/current_zero - 1)*100
let temperature_reload_c = v(temperature)
echo "temperature_reload_c = $&temperature_reload_c"
echo "reload_shift_pct = $&reload_shift_pct"
if abs(reload_shift_pct) gt 0.001
  echo "Error: the low range at code 0 moved by $&reload_shift_pct % across the reloads, the mismatch did not hold"
end
.endc
.end
