Design review
=============

The plan was reviewed against the specification before any circuit was drawn, by reviewers who had no part in it and who worked concrete cases through it by hand. A second set of cases came from a later reading of the plan and the specification, a third (F) from a review of the first landing on the schematic and of the drawn core, a fourth (T) from a review of the plan for the trim, the power-down release and the drawing of the other blocks, a fifth (V) from a review of the plan for the cost of verification and the assembled top level, and a sixth (D) from a review of the plan for the second output with rotation. This table carries every finding forward with the part of the project that now covers it. Severity is the reviewers' own.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A range change moved pg and vcp while they also fed the nbias bias unit, which cut the unit off and let the self-biased loop die on every range change.
     - serious
     - nbias has its own PMOS feed pair on its own gate nets, sunk by one more NMOS unit. The H cascodes stay on vcp in both ranges and only pgh is switched, with break before make in control.
     - settle rows and the startup_quiet row (start-up follower peak current through both range edges) at every corner. The control test checks that the pass switch and the pull-up never conduct together, and the switch_overlap row of control's own configuration holds it on the extracted block at every corner.
   * - R2
     - An operating point in the dead state reads as a perfect circuit, since every figure of a dead source is flat, quiet and matched.
     - serious
     - Every operating-point bench (compliance, noise, rout, margin, stability) voids its run when the output at 1.0 V lies outside the function window. settle and startup judge the final value against the nominal output.
     - The planted fault that leaves the start-up follower out, caught by the startup row. The guards in each deck.
   * - R3
     - Both diode connections closed inside a block, so no bench could open a loop to measure its phase margin.
     - serious
     - nmirror and pcore bring out both sides of each diode join (iref and ng, pgd and pg), and dayexcite.spice joins them. The stability bench rebuilds the top level from the leaf cells with a probe in each join.
     - stability row, both loops and both ranges, at every corner.
   * - R4
     - At fast_cold with the output at 0.1 V the output cascode carries about 3.3 V and impact ionization adds current at the bottom of the window only.
     - serious
     - Flatness budget re-done with an impact-ionization line. The split output cascode is held in reserve.
     - flatness rows at every corner. The worst figure of the sign-off run with pcore extracted is 0.071% of 0.2% (fast_cold, low range). The datasheet lists the stress above the model card's VDS_MAX under its absolute maximum ratings.
   * - R5
     - At fast_hot the 18 off H units leak tens of nA into the low range, and with their cascode gates at vdd they add gate-induced drain leakage.
     - serious
     - The H cascodes stay on vcp in both ranges. The model takes an off unit's leakage from a block simulation of the array with every gate at vdd, and adds 18 of them on the low range.
     - function_low and flatness_low at fast_hot, and model_low at every corner. The model fits 0.54 nA an off unit at fast_hot and 0.33 nA at slow_hot, and agrees with the transistors within 0.011% and 0.0005% there (`make model`, pcore extracted).
   * - R6
     - The power-down current is femtoamperes, below the default abstol, and a bare value could be read as missing its unit prefix.
     - serious
     - The function bench takes it at a power-down operating point with abstol of 1e-15 and prints its magnitude, and lists it in as_printed.
     - function_off row at every corner.
   * - R7
     - At fast_hot with 0.4 V of NMOS overdrive the reference cascode fell out of saturation.
     - minor
     - NMOS units at 25 um by 8 um for about 0.28 V of overdrive, with 200 um2 of gate for matching.
     - margin_cascode row at every corner, which includes the reference cascode (worst 101 mV at fast_hot in the sign-off run, schematic).
   * - R8
     - The H gates are about 9 pF, the low range needs 9.1 load time constants, and the PMOS sigma was under-counted.
     - minor
     - Budgets corrected.
     - settle rows and sigma_low.
   * - R9
     - The reference's 100 MOhm shunt takes 10 nA to 14 nA from iref, which lowers the output by about 0.1%.
     - minor
     - The benches model the shunt at iref, and the model takes the current that actually enters iref, measured at the pin in its NMOS block simulation (9.991 uA to 9.993 uA over the corners).
     - function rows, and model_low and model_high at every corner.
   * - R10
     - The 0.2 mV settling band of the low range equals ngspice's default transient tolerance.
     - minor
     - The settle bench runs with reltol of 1e-5 and a 20 ns bound on the time step.
     - pytest known-answer case of an ideal current step into 10 kOhm parallel to 50 pF, and the settle rows.
   * - S1
     - The operating-point guard, applied to mismatch samples, drops the tails of the distribution the sigma row measures. A sample 1.5% off would be voided at the typical window, so the sigma would read low.
     - serious
     - The match bench voids a sample only for a dead or runaway source (outside 10 uA to 30 uA), so all 30 samples count.
     - match_live row, which holds every sample to the live window.
   * - F1
     - The first floor plan of pcore had only two corner dummies, so every H unit touched the array's edge and saw other neighbours than the units inside.
     - serious
     - A 6 by 8 plan with a closed ring of 26 dummies, every terminal on vdd. D and L stay a cross-coupled quad at the centre and H stays point-symmetric. One plan file, spice/pcore.plan, drives both the netlist generator and the layout script, and every unit is drawn alike.
     - The centroid check of the drawn array (`make centroid`, on Magic's extraction) and its planted layout fault, LVS in `signoff run signoff/pcore.toml`, and the array row there (flatness at every corner on the extracted array).
   * - F2
     - At gm/Id near 9/V a millivolt of drop on the source rail moves a unit's current by about 0.9%, and the extraction is capacitance only, so no bench would see it.
     - serious
     - TopMetal1 straps, one over each unit column, joined by a bar below the array. The drop between live units, worked by hand from the kit's high sheet resistance, is 7 uV fed at the bar's centre and 31 uV fed at either end, against the 100 uV we allow.
     - The hand calculation beside the straps in layout/pcore.tcl. No simulation covers it.
   * - F3
     - The margin rows read pcore's devices by name, which extraction renumbers, so the rows would fail or read nothing on the extracted core.
     - serious
     - The margin bench copies one unit of each group (mirror device and cascode) and drives the copy at the array's port voltages. Extraction adds capacitance only, so the copy settles at the drawn unit's inner voltage.
     - margin rows at every corner on the extracted core.
   * - F4
     - At tt the low range moved about 240 ppm/V near 3.0 V but about 2200 ppm/V near 3.6 V, and more with the output at 0.2 V.
     - minor
     - Impact ionization in the NMOS sink cascodes under pg, fixed with a diode-connected shield above each (Design failures, "Supply sensitivity rising near 3.6 V"). What remains at 0.2 V is the output cascodes' own avalanche current, which the flatness budget holds.
     - supply bench, and our own row supply_top at every corner. The flatness rows bound the rise at the bottom of the window.
   * - F5
     - The specification asks for the kit's LU.b and wide-metal spacing rules to be measured by a script of our own as well.
     - minor
     - The kit's KLayout deck that signoff's drc runs holds both, so we keep no second copy of them. Its log shows LU.b, M1.e, M1.f, M2.e to M5.e, M2.f to M5.f, TM1.b, TM2.b and TM2.bR run on pcore.
     - drc in `signoff run signoff/pcore.toml` and `signoff run signoff/dayexcite.toml`, zero errors.
   * - F6
     - pcore has no substrate port, so about 37 fF from pg, pgd, pgh and vcp to the substrate goes to a floating node in the extracted netlist. The out line also runs beside pgd in every row, with 74 fF between them.
     - note
     - Both are small against the 9 pF of the H gates and the 50 pF sensor load. pcore now has a ring of substrate ties around the array and MPB on its own port vss, which the top level ties to vss. A later drawing can put the vdd line between out and pgd.
     - LVS of pcore with vss in its ports, and its extracted netlist, where the 37 fF ends on vss. Nothing yet for out beside pgd. The stability bench with the sensor load in place of the ideal source moved the phase margin by 0.03 degrees in a run outside the project's records.
   * - F7
     - On power-down release in the high range the output overshoots before it settles. The review put it near 7%.
     - open
     - At release the reference charges iref, and with it ng, to about 1.66 V against its final 0.84 V, because vcn is still rising and the reference cascode can't yet take the current. When vcn comes up the sinks pull pg down to 1.87 V against its final 2.40 V, and the array sources up to 554 uA for about 0.3 us at tt. This is the order in which the two bias nets come up, not the small-signal loop, which has 68 degrees of phase margin there. Into 10 kOhm parallel to 50 pF the pin current overshoots 122% to 198% and settles to 0.1% within 1.8 us, and the load voltage overshoots at most 4% and settles within 3.5 us, over the five corners. A clamp on ng alone would starve the start-up follower, whose gate is iref. control now holds the pg pull-up on until a detector on vcn sees the NMOS side up, and lets pg come down 1.7 us to 3.6 us later, when ng is back at its working value. The start-up is unchanged, and the detector acts only on the PMOS side, which the NMOS bias loop never sees, so it cannot hold that loop dead (Design failures, "Pin current overshoot at power-down release").
     - Our own rows release_high and release_low (pin current overshoot at most 10% in each range) and release_detector (vcn at least 0.2 V above the detector's trip) at every corner, the startup row, and the control test of the hold. results/release.txt (`make release`, extracted core) records both ranges.
   * - F8
     - A model that counts units must see a unit that the transistors lose, and not refit it away.
     - note
     - The model's unit counts (2 L units, 18 H units more) are constants of its code. It takes one live unit's current from the L pair and one off unit's current from the whole array with every gate at vdd, so a lost H unit changes neither.
     - The planted fault that puts one H unit's gate on vdd in the schematic generator and the layout script alike. LVS still matches, and the faults check of the sign-off run shows model_high failing. In a run of the model bench at tt on a patched copy, outside the project's records, model_high read 5.0% against its 0.05% limit.
   * - T1
     - A sample about 1% off, trimmed at 27 C and read at -40 C. Its error is mostly threshold mismatch, which moves the current by gm/Id times the offset, and gm/Id changes with temperature. Any fixed current ratio leaves about a quarter of the trimmed-out error at each temperature end, so a limit on the absolute drift of a trimmed part fails the samples far out in the spread.
     - serious
     - The trim is judged by the drift that it adds, the trimmed part's drift less the same sample's drift at code 0. The absolute drift of a trimmed part is measured and stated in the datasheet with no row.
     - Our own row trim_added_drift (at most 0.05% over 30 samples at tt) in the sign-off run. The trim bench prints drift_pct for each sample, and the datasheet's electrical table lists its spread.
   * - T2
     - Power-down release at slow_cold with a clamp on ng. vcn rises only through the feed sink and the start-up follower, whose gate is iref, so a clamp holding ng near its working value starves the follower and the loop takes far longer than the startup row allows.
     - serious
     - Keep the start-up as it is and bring the bias nets up in order. control holds the pg pull-up on until a detector on vcn sees the NMOS side up (F7).
     - Our own rows release_high, release_low and release_detector, and the startup row, at every corner in the sign-off run.
   * - T3
     - Drawing nmirror and nbias. The margin and settle benches read NMOS devices by name, which extraction renumbers, a drawn top level closes both diode joins in metal, and a trim fault patched in the schematic only would not reach an extracted nmirror.
     - serious
     - Replicas at the port voltages, or nets of their own, before the layout keys go in. The main configuration keeps the top level as a netlist over the leaf blocks. A fault in a drawn block is patched in its netlist and its layout script alike.
     - All four blocks are drawn and every bench of the sign-off run simulates them extracted. The margin bench reads nmirror's stacks and the settle bench reads the start-up follower through replicas at the blocks' nets, and the nets that benches give node sets or probe carry labels in control's and nmirror's top cells. The trim-bits fault exchanges the switches' gates in nmirror's netlist and layout script alike, and the start-up fault leaves the follower out of nbias's netlist and layout script alike, so LVS still matches under both, and the faults check of the sign-off run shows trim_step_least and startup failing. The stability bench still rebuilds the top level from the leaf cells.
   * - T4
     - Six bits in two's complement give 31 steps up, so a range of +3.1% needs a step of at least 0.1%. Fractional sinks built from series unit devices need 512 units for the smallest step and load ng with nearly 1 nF.
     - serious
     - A step between 0.05% and 0.12% and a range of at least 3.0% each way, from a current-divider ladder fed by one unit.
     - The ladder in nmirror is a MOS current divider after Bult and Geelen with legs of 1/30 of a unit, all on ng and the unit's length. Our own rows trim_step_least, trim_step_most, trim_range_down and trim_range_up at every corner, and trim_monotonic over 30 samples at tt. The trim-bits fault fails trim_step_least.
   * - T5
     - The trim bench's end codes lie outside the function window, so the operating-point guard would void the run, and steps measured only at 27 C would print under slow_cold without ever seeing -40 C.
     - minor
     - The trim bench guards with the live window and steps the codes at the run's own temperature and supply before the trim at 27 C.
     - The trim bench, which prints the temperature that each of its analyses saw (temperature_c, temperature_trim_c, temperature_hot_c, temperature_cold_c, temperature_high_range_c).
   * - V1
     - LVS of the assembled top against spice/dayexcite.spice. That file held the six estimated wire loads, which are ideal capacitors that no layout can match, so LVS would fail on the clean design and a layout fault meant for LVS could never count as caught.
     - serious
     - spice/dayexcite.spice is the IP's netlist, the four blocks and both joins with nothing that cannot be drawn. The wire loads live in benches/wired.spice, a second top level of the same name that the whole source's benches include, and signoff drops it where the assembled top is the listed cell.
     - LVS in `signoff run signoff/dayexcite_top.toml` against spice/dayexcite.spice and the four leaf netlists, the test that holds the two top levels equal apart from the loads, and the planted assembly fault that leaves the ng join open, which LVS catches.
   * - V2
     - A rebuilt entry for a LEF that the build writes over the committed file compares the file with itself, so a stale LEF is never caught.
     - serious
     - `make layout` writes the LEF into build/lef/ with its generator named on its first line, `make lef` copies it into lef/, and the rebuilt entry compares the two.
     - The rebuilt check and the lef check in `signoff run signoff/dayexcite_top.toml`.
   * - V3
     - The cost of CI. In the sign-off run of 46aa10e the benches took about 12,600 CPU seconds, of which the trim bench took 9396 (35 runs, the longest 402 s), the function bench 780, release 517 and startup 473, and its trim-bits fault ran the trim bench at every corner again. CI took 25 to 42 minutes, and every block drawn later adds to it.
     - serious
     - The trim bench's cost had a cause, Newton's method starting every code from the devices' initial values (Trim codes from a cold start, in the failures notes). Each code is now an operating point from node sets that the run learns at code 0, with node damping. The function bench keeps only what its rows read, and the faults at the pins moved to a pins bench of their own. Release and startup run shorter windows with a bounded time step.
     - The CPU seconds of each bench, from the run folders of make check, in the README's section on CI, and the wall time of CI on a clean clone. Our own rows trim_codes and trim_codes_sampled hold every run of the trim bench to all 64 codes, and make check fails when a trim run used the transient fallback.
   * - V4
     - The capacitance of a net in the flat assembled extraction includes the wiring inside each block on that net, which the extracted blocks already carry, so a load taken from it would count that wiring twice. pgh and the twelve trim lines had no load at all.
     - minor
     - Each load in benches/wired.spice is the net's capacitance in the assembled extraction less what the blocks' own extractions carry on the ports joined to it, on every net between blocks, pgh and the trim lines included. A capacitor between two ports that the top level joins counts for neither. `make wires` writes the file and names the extraction run on every load.
     - The tests of dayexcite/wires.py on made-up extractions, and the test of the two top levels.
   * - V5
     - The function bench sets node sets on two inner nets of control, which extraction names only where they are labelled, so under a layout fault they would be dropped.
     - minor
     - Benches shared by the whole source and the assembled top name only ports and nets labelled in a block's top cell. control labels all of its inner nets, and nmirror the ladder nodes that the trim bench holds. The assembly fault is judged by LVS and reruns no simulation.
     - The function rows of `signoff run signoff/dayexcite_top.toml` at every corner, on the assembled top extracted.
   * - V6
     - The trim bench fed iref from an ideal 10 uA source with a 100 MOhm shunt, so a Newton iterate in which the reference cascode stops conducting could put iref at hundreds of volts.
     - minor
     - Every bench, the trim bench included, takes the reference from the bench fixture, with its soft compliance (V7).
     - The trim bench at every corner and in every mismatch sample, with the rows trim_codes and trim_codes_sampled.
   * - V7
     - A junction clamp at 0.3 V below the supply with its saturation current held over temperature takes the whole 10 uA only 0.42 V to 0.71 V above its ceiling, up to 0.41 V above the supply, which gives the start-up follower more drive than a real source and makes the startup row optimistic.
     - minor
     - The fixture's current falls along a smooth step to zero at 0.3 V below its supply, at every temperature, with no junction (Reference clamp stopping the time step, in the failures notes).
     - The startup row at every corner, and the comparison of both fixtures at a DC point with reltol 1e-6 at every corner, within 0.00003% of 20 uA, in the failures notes.
   * - D1
     - With enb low and swap high, steering that followed swap alone sent set A's 20 uA to outb through its crossed cascodes while set B was off, so outb carried 20 uA and out only leakage.
     - serious
     - control steers only while enb and swap are both high (cross_on is b_on and swap, b_on being enb and not pd), so swap is ignored while enb is low.
     - The dual_off bench at every corner: pair_off_b holds what outb sources into 10 kOhm under 200 nA, and pair_off_a_low, pair_off_a_low_swap, pair_off_a_high and pair_off_a_high_swap hold out in the function window, in both ranges and both swap states. control's own test walks all sixteen states of pd, range, enb and swap at every corner.
   * - D2
     - Switching the steering nets between vcp and vdd put about 14 pF of cascode gates on a net that carries 0.8 pF, so a swap lifted vcp by 0.8 V to 1.2 V, cut off the diode stack's cascode and let the diode sink pull pg down, and both pins lost their current and then overshot.
     - serious
     - The steering nets switch between vdd and vcq, a bias net of its own from MPQ, a diode of MPB's kind on its own 10 uA sink in nmirror. vcp, MPB and the diode stack's cascode are never switched. We took a branch of its own over halving the MPB branch, so every sink and both bias diodes stay at the unit's size and current. The steering pull-ups are weak (W/L 0.2), so that vcs rises about as fast as vcx falls and their coupling into the pins cancels.
     - The swap bench at every corner, with the rows pair_swap (settling of both pins within 20 us) and pair_swap_overshoot (pin current at most 10% beyond its final value), and its printed moves of vcp, vcq and pg.
   * - D3
     - Steering cascodes narrowed at the unit's length to cut their charge would need twice the saturation voltage at a quarter width, which takes the slow_cold headroom from 0.34 V to about 0.54 V and the slow_hot window top past the flatness row.
     - serious
     - Both steering cascodes keep the unit's size, 34 um by 3 um.
     - The locked headroom and flatness rows, the stretch output resistance row, and pair_flatness_a_low, pair_flatness_a_high, pair_flatness_b_low and pair_flatness_b_high of the window bench with enb high.
   * - D4
     - With enb low and outb left open, set B's off mirror devices pull outb and set B's inner nodes near vdd, and set B's crossed cascodes pass up to 58 nA of set B's leakage into out at fast_hot, which the model does not predict within its 0.05% row.
     - serious
     - A small NMOS shunt in control (1 um by 2 um, its gate on enb inverted) holds outb at vss while enb is low.
     - Every locked row, whose benches leave outb open with enb and swap low. control's own test holds outb within 10 mV of vss against a 100 nA stand-in for set B's leakage. The pins bench breaks outb's lead with enb high and holds its return to the function window in pair_pins_lead_back.
   * - D5
     - CI time. A dual bench with five points in each of 35 runs, the swap transient, a planted fault rerunning a 30-sample row, stability with enb high, and a larger pcore came to about 9,700 CPU seconds, or 35 minutes.
     - serious
     - The dual bench reads four points a run, with enb high. Its thirty samples at tt feed pair_sigma_low, pair_sigma_high, pair_rotated_low and pair_rotated_high. The enb low points are a bench of their own (dual_off) at the five corners without mismatch, and the window sweeps another (window). The planted fault (an LA unit's crossed cascode on vcs) is caught by pair_difference_low, one run a corner without mismatch. Stability, noise and supply current with enb high run the existing benches through their pair parameter.
     - The CPU seconds of each bench, from the run folders of make check, in the README's section on CI, and the wall time of CI on a clean clone.
