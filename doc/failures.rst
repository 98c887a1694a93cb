Design failures
===============

Each failure we met on the way, with its cause and its fix. Figures are from the schematic, in our own runs of the bench named, at tt unless a corner is named.

Reference stack wired as a diode to nothing
-------------------------------------------

The first operating point of the whole source had iref at 3.3 V and 6.8 mA from the supply. The reference mirror device had its gate and source exchanged in nmirror, so ng drove nothing and the reference ran into its compliance. We fixed the instance to the kit's drain, gate, source and bulk order and now check every new block's operating point before its benches.

Too little margin on the NMOS mirror devices
--------------------------------------------

With the vcn bias diode at a fifth of the cascodes' W/L, the NMOS mirror devices sat only 12 mV to 15 mV above their saturation voltage in our first operating-point run, because the cascodes' body effect eats into the bias diode's extra overdrive. Narrowing the diode to 2.1 um by 4 um (a sixth of the cascodes' W/L) gives 46 mV to 57 mV at tt, and 41 mV to 79 mV over the five corners, in the margin bench of the sign-off run.

Noise run aborted with an iteration error
-----------------------------------------

The noise bench stopped with "Too many iterations without convergence" although the operating point and an AC run of the same deck converged. ngspice needs an AC value on the noise input source, and the reference supply we named had none. We gave it `ac 1`, which changes nothing in the output noise.

Bench vectors lost between analyses
-----------------------------------

The margin and compliance benches lost their running extremes and the supply value after a second analysis, because each analysis opens a new plot and vectors of the old one are out of scope. The margin bench returns to the first plot before it updates the extremes, and the compliance bench keeps the supply and sweep top in control variables.

A dead start read as a missing figure
-------------------------------------

With the start-up follower left out, the startup bench's measurement stopped with an error for a dead source, which the sign-off treats as a run with no value rather than as a failed row, so the planted fault was not counted as caught. A segment that never settles to its nominal now reads as its whole length, a lower bound on the settling time. Every segment of the settle and startup benches outlasts its row's limit, so such a source fails the row.

Operating points that ended in a transient
------------------------------------------

The first full runs converged most operating points only after ngspice gave up on gmin and source stepping and fell back to a transient from power-up. That transient can end before the slow nodes settle, and at slow_cold it left the high range at 194 uA and 204 uA, which the benches' guard caught. The cause was the reference's compliance, written as a min and max limit on the source current, whose kink at the edge stalls Newton's method while the loop is still near its dead state. A sharp diode clamp to 0.3 V below the reference supply models the same compliance with a smooth characteristic, and every operating point of the sign-off run now converges by Newton's method with gmin or source stepping.

The first clamp diode used the default temperature scaling. With its small emission coefficient, its saturation current grew by many decades at 125 C and it pushed milliamperes into iref. The clamp model now keeps one saturation current over temperature.

Compliance guard on the wrong solution
--------------------------------------

The compliance bench first checked the output current at a separate operating point and then ran its sweeps, which solve their own first point at 0.1 V. A sweep that found another state would have passed the guard it never met. The guard now reads the current at 1.0 V from each sweep itself.

Supply sensitivity rising near 3.6 V
------------------------------------

With the output at 1.0 V the low range moved 270 ppm/V near a 3.0 V supply but 1830 ppm/V near 3.6 V at tt, and 2530 ppm/V near 3.6 V at fast_cold, in the supply bench (benches/supply.sp) run at those corners on the design before the fix. The cause was impact ionization in the two NMOS sink cascodes that feed the PMOS diode. Their drains sit on pg, about 0.9 V below the supply, so they carried 2.4 V at 3.6 V, and each passed 4.1 nA of avalanche current to the substrate against 67 pA at 3.0 V. That current adds to the diode current and so to every output unit.

We put a diode-connected NMOS shield above each of the two cascodes. Its source sits well above its grounded bulk, so body effect makes it take about 1.15 V. That drops the avalanche current below 0.1 pA at 3.6 V while the cascode keeps at least 340 mV of margin at every corner. A shield with its gate on vcp came first, but it left the cascode 7 mV short of saturation at slow_hot. With the diode shield, `signoff sim signoff/dayexcite.toml supply` gives 205 ppm/V near 3.6 V at tt and 230 ppm/V at fast_cold on the extracted core, and our own row supply_top now holds that figure under 500 ppm/V at every corner. With the output at 0.2 V it still rises from 370 ppm/V to 1410 ppm/V at tt, because the L units' output cascodes then carry 3.1 V and their own avalanche current grows from 0.1 nA to 3.2 nA each. That is the impact-ionization term of the flatness budget, and the flatness rows bound it. The split output cascode is still held in reserve for it.

Output units counted twice in the extraction
--------------------------------------------

The first drawing of pcore joined each unit's mirror drain to its cascode source on one diffusion strip only, so Magic extracted every live unit as two units with an inner node each. The centroid check found twice the expected records in every group and failed. The layout script now ties both inner strips of a unit to one Metal4 line, and the check finds 2 D, 2 L and 18 H units of four fingers each.

Noise fit with a negative white term
------------------------------------

The first fit of the output current noise as white plus 1/f, in the model bench at tt, gave a white term of -2.9e-24 A2/Hz. The kit's flicker noise falls about as 1/f^1.1, so a pure 1/f term fitted at low frequency overshoots at high frequency and the white term goes negative to make up. The fit now takes the exponent too, on the logarithm of the density so that every decade counts alike, with both terms kept positive. At tt it follows the .noise run from 0.1 Hz to 100 kHz within 2.4% in amplitude, with an exponent of 1.10 on the low range and 1.08 on the high range (`make model`).

Model bench guard hid the planted fault
---------------------------------------

We first voided a model bench run whenever the transistor sweep at 1.0 V lay outside the function window, as the operating-point benches do. With one H unit's gate on vdd the high range gives 190 uA, so the run was voided instead of missing model_high, and the faults check of CI failed because no row went from pass to fail. The model bench exists to see such a unit, so it now voids a run only when the source is dead or running away, in the live window of the bench fixture (10 uA to 30 uA and 100 uA to 300 uA), which the match bench already used. On the patched copy model_high then reads 5.0% at tt.

Pin current overshoot at power-down release
-------------------------------------------

After power-down was released in the high range into 10 kOhm parallel to 50 pF, the pin current overshot by 122% to 198% over the five corners (`make release`, pcore extracted and the other blocks schematic). The release let go of every bias net at once. vcn can rise only through the start-up follower and the feed sink, so for almost a microsecond the reference cascode could not take the reference current, and the reference charged iref, and with it ng, to about 1.66 V against its final 0.84 V. When vcn came up, the diode sinks pulled pg down to 1.87 V against its final 2.40 V, and the array sourced up to 554 uA for about 0.3 us at tt. The small-signal loop was not at fault, with 68 degrees of phase margin.

A clamp on ng would have starved the follower, whose gate is iref, so we left the start-up as it was and put the order into control instead. A detector on vcn keeps the pg pull-up on while vcn is low, and once vcn passes it the pull-up's gate is charged by a weak current, so pg comes down from the supply 1.7 us to 3.6 us later. The NMOS side settles within 0.35 us of vcn passing the detector at every corner, so by then ng is back at its working value. The detector acts on the PMOS side only, which the bias loop of nmirror and nbias never sees, so it cannot hold that loop in its dead state. Without the follower the loop stays dead and the detector keeps the output off, and the planted fault that leaves the follower out still fails the startup row.

The release bench now releases both ranges. Run on the design before the fix, it gives 122% to 198% in the high range and 233% to 460% in the low range. With the fix the pin current no longer rises above its final value in the high range, and overshoots by at most 0.007% in the low range, at every corner. It settles to 0.1% within 6.7 us of the release, and the load voltage within 8.4 us. vcn stays 0.39 V (fast_cold) to 0.65 V (slow_hot) above the level at which the detector let go. These figures are from `signoff sim signoff/dayexcite.toml release` at the five corners, with pcore extracted and the other blocks schematic. At the crossings of the specification's ranges (ss at 3.6 V and -40 C, ff at 3.0 V and 125 C, sf and fs at both supplies and both temperature ends) the same bench gives at most 0.006% and a margin of 0.41 V or more. The detector's load adds 1.8 uA to the supply current at tt, and the startup row reads 10.8 us to 14.6 us at the five corners and at most 14.8 us at the crossings.

Trim codes that Newton could not follow
---------------------------------------

The first trim bench stepped the code with `alter` and read each code from a short DC sweep of the output. A change of code flips the trim logic in control from one rail to the other, and Newton's method could not follow it from the previous solution, so every code fell back to gmin and source stepping and often to ngspice's transient. A sweep of the code itself, with the changing bits ramped between whole codes, failed in the same way at every flip. Half the codes took 5 minutes at tt, far too long for 30 samples.

We then climbed the codes in one transient, 6 us a code, with gear integration and a loose reltol. A held code settled to the DC solution within 1e-8 of 20 uA. But the stairs stopped with the time step too small in the middle of some code changes, at fast_cold and in 5 of the 30 samples at tt, with ngspice naming iref or a node inside the ladder (Operating points that ended in a transient, again). Where they stopped moved with the ramp and the step limit, and a short transient over the same code change from two codes earlier went through, so we found nothing in the circuit behind it.

We then reloaded the circuit for every code with `alterparam` and `reset`, which keeps the sample's mismatch, with node sets that put the trim logic in the state of that code. Every code converged by gmin stepping, but at about 4 s a code `make check` on a clean clone took 39 minutes. A reload costs almost a second, and ngspice first tries Newton's method from the node sets for 100 iterations, which fails at every code.

The bench then changed the code with `alter` on a source and skipped that first attempt (`option noopiter`), so every code went straight to gmin stepping. Newton's method fails from the last code's solution as well, even with the trim logic first forced to its new state, so that solution buys nothing, and gmin stepping takes about 700 iterations a code. A code's reading was the second point of a short sweep, which Newton reaches from the first. The readings agreed with those of the reloaded codes to ten digits, and the 64 codes took about 3 minutes at tt. A run at another temperature or supply no longer climbs the codes a second time at 27 C and 3.3 V, but walks from code 0 one code at a time until the current crosses 20 uA. The cause was found later (Trim codes from a cold start).

Trim readings from the transient fallback
-----------------------------------------

After a change of code an operating point can end in ngspice's transient fallback, which reports success but can land up to 0.1% off. In the trim bench with the trim-bits fault planted it made the low range at code 0 read 0.08% low after the two reloads, and at tt without the fault it gave a high range residual of 0.011% where the true one is 0.043%. Every DC reading of the trim bench is now the second point of a short sweep, which Newton reaches from the first, as the model bench already did.

Operating points that ended in a transient, again
-------------------------------------------------

With the release detector and the trim ladder in place, many operating points of the DC benches again ended in ngspice's transient fallback, and some failed outright. In 10 of the 200 samples of `make match` the operating point failed, and the first CI run of the trimmed design lost the function and trim rows at fast_cold (time step too small at a series node of the ladder), the margin rows at tt and the stability row at slow_cold (the fallback left the low range at 20.44 uA and 22.3 uA). The fallback's transient stops before the release delay has run out, so even where it succeeded a reading could be off. In the compliance bench at tt the low range's first point at 0.1 V read 0.05% high and its span rose from 0.020% to 0.069% of 20 uA, and in the model bench the transistor sweep of the high range started 0.046% low.

We took single failing runs apart. Tying the trim logic's outputs to the rails, or shorting the ladder legs' cascodes, made every one of them converge by gmin stepping again. The cascodes on vcn sat between the logic-driven switches and the series stacks, and they were not needed, because each switch already holds its leg's drain over 0.5 V above what the leg's top finger needs. We removed them. The trim bench's code stairs at fast_cold and in some samples then still stopped with the time step too small on the reference's compliance clamp, a diode far sharper than the source needs. The trim bench's source stays live, so the clamp never conducts there, and the bench now feeds iref from a plain 10 uA source with the fixture's shunt. Even then the stairs stopped at the start of some code changes, at fast_cold and in 6 of the 30 samples at tt, with ngspice naming iref or a node inside the ladder. A step could span a whole 20 ns ramp, so every bit flipped within one Newton solve. Holding the step to 20 ns still left one of the 30 samples stopping, and with a 200 ns ramp and the step held to 20 ns five other samples stopped in the middle of a ramp, again at iref. The trim bench now solves every code as an operating point of its own (Trim codes that Newton could not follow).

Node sets for the live state of the detector and of the trim logic helped the match samples before the cascodes went, but sent the model bench's NMOS stage into the fallback, so only the match bench keeps them. The match bench, the trim bench and the model bench's NMOS stage read the second point of a short sweep, which Newton reaches from the first, and the compliance sweeps and the model bench's transistor sweeps start one step below the window, whose readings never use that point. The compliance bench at tt reads a span of 0.020% of 20 uA again.

Function bench stopping at one crossing
---------------------------------------

`make crossings` on the design with the trim ran every bench at the ten crossings, and the function bench at fs, 3.6 V and -40 C stopped with the time step too small at the reference's compliance clamp, 0.15 us after the change to the high range. With gear integration it stops at the change itself. The same deck with its time step held to 5 ns goes through and reads 19.9958 uA and 199.872 uA, which are inside the function window, but it takes 6.5 minutes instead of 30 s. The run before the trim went through at every crossing. The cause was the fixture's clamp (Reference clamp stopping the time step).

Reference clamp stopping the time step
--------------------------------------

The function bench's stop at fs, 3.6 V and -40 C came from the reference fixture's compliance clamp. We ran that crossing's deck from `signoff sim crossings/dayexcite.toml function --corner fast_slow_cold --at vdd=3.6` by hand. ngspice gave up at 30.15 us with a time step of 2.5e-20 s and named the clamp diode, although iref stayed below 1.58 V for the whole run, 1.7 V under the clamp's 3.3 V. With an emission coefficient of 0.05 the clamp's voltage scale is about 1 mV at -40 C. We did not trace the iterations, but a Newton iterate that overshoots past so steep a junction comes back in steps of that size, and ngspice keeps cutting the time step.

The fixture now ends its compliance softly, as a bench source does. The source current falls along a quintic smooth step from 10 uA at 0.5 V below the supply to zero at 0.3 V below. Its value, slope and curvature are continuous, and nothing in it changes with temperature. The same deck with only the fixture changed ran through in 128 s, and signoff's own run of the crossing took 120 s. Both read 19.9958 uA and 199.872 uA, the values of the earlier run with the time step held to 5 ns. At tt the function bench takes 11697 time points and about 78 s with either fixture.

`make crossings` with the soft fixture and the shorter function bench (Verification cost in the design review) stopped again at fs and -40 C, now at both supplies. At 3.0 V the time step ran out 1.66 us into the run, just after the release of power-down, with ngspice naming iref, and at 3.6 V at 18.0 us, the range change, naming a series node of the trim ladder. We reran both decks by hand. With gear integration, which the settle, release and startup benches already use, both went through in 29 s and read 19.9851 uA and 199.839 uA at 3.0 V and 19.9958 uA and 199.872 uA at 3.6 V, the same as with trapezoidal integration and the step held to 10 ns (44 s). The function bench now integrates with gear, and `make crossings` meets every row at the ten crossings. The pins bench, which carries the faults at the pins, stopped the same way in the first `make check` with the soft fixture, at fast_cold 1.5 us after the release of power-down, naming iref, and it integrates with gear too. Its recovered currents at the five corners agree with those of trapezoidal integration and the clamp within 0.005%.

The change moves the DC operating points by a few picoamperes. The table gives the low range at 1.0 V from the match bench with reltol 1e-6 and no mismatch (`signoff sim signoff/dayexcite.toml match --samples 0`), once with the clamp and once with the soft compliance. We repeated each run's deck by hand with a line added to print ten digits, and it gave the same six digits as the run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Clamp (uA)
     - Soft compliance (uA)
     - Change (pA)
     - Change (% of 20 uA)
   * - tt
     - 19.9868263
     - 19.9868220
     - -4.3
     - -0.00002
   * - slow_cold
     - 19.9815429
     - 19.9815393
     - -3.6
     - -0.00002
   * - slow_hot
     - 19.9913803
     - 19.9913766
     - -3.7
     - -0.00002
   * - fast_cold
     - 19.9891594
     - 19.9891544
     - -5.0
     - -0.00002
   * - fast_hot
     - 20.0017154
     - 20.0017102
     - -5.2
     - -0.00003

The clamp read higher by twice the current that ngspice's gmin of 1e-12 S drew through the clamp diode at its 1.8 V to 2.6 V of reverse bias. The startup bench at slow_cold reads 12.49 us against 12.19 us with the clamp, because during the supply ramp the clamp let iref rise to 0.28 V below the reference's supply, while the soft compliance holds it 0.30 V below. All these runs have pcore extracted and nmirror, nbias and control schematic.

Trim codes from a cold start
----------------------------

The trim bench of 46aa10e took 3 to 7 minutes a run, almost all of it in dynamic gmin stepping at every code. We cut its deck down at tt and found that the code change was not the cost. Every `dc` and `op` starts from the devices' initial values, whatever the last analysis found, and the same code solved twice in a row took the same 1123 iterations of gmin stepping both times. A sweep point that Newton's method fails from the last point restarts from those initial values too, so a code that jumps inside a sweep costs as much.

Newton's method could not reach the live state from the initial values because of the trim ladder in nmirror. We took the blocks apart at tt, with vcn, pg, vcp and feed from ideal sources at their working values and the 10 uA reference into iref:

- control alone found its first operating point in 65 iterations and followed a jump of a trim pin within one sweep in about 10,
- nmirror with its switch gates from ideal sources failed both, and failed the jump even with 2000 iterations allowed,
- one ladder leg with its two switches followed the jump in 30 to 50 iterations,
- the whole ladder with ng, pgd and iref from ideal sources failed both.

Each ladder node sits 20 mV to 250 mV above vss between devices in weak inversion. With node sets on the six bias nets and one node of each leg held at vss, an operating point from the initial values converged in 62 to 91 iterations at every corner, for each of the codes we tried (0, 1, -31 and 21). Holding the legs anywhere from 0 V to 0.1 V worked, at 0.2 V or 0.3 V some corners fell back to gmin stepping, and without the leg holds every code did. The unit stacks of nmirror and the nets of pcore needed no node sets.

Fixed node sets were not enough in every sample. In sample 3 at tt every odd code still fell back to gmin stepping, and node sets on bit 0's logic in the right state fixed only the codes of that state. Operating points with `option nodedamping`, which scales down any Newton step of more than 10 V, solved sample 3 but lost the negative codes at fast_hot, where iref sits near 0.73 V and not at the 0.84 V of the node set. The bench now learns its node sets from a first operating point at code 0 of its own corner and sample, reloads with them, and solves every code as an operating point with node damping. Over the five corners and the 30 samples at tt, no code fell back to the transient, and the worst run, sample 24, used gmin stepping four times. The readings agree with those of the sign-off run on 46aa10e within 0.00003% of 20 uA, the shift of the new reference fixture (Reference clamp stopping the time step).

We also tried to make the ladder converge from a jump in the circuit, with PMOS switches that hold each leg's drain at pgd or vdd in triode. With weak ones (0.5 um by 10 um) a jump of the whole source at tt that steers a leg into pgd converged in 9 iterations, but one that sends it back to vdd did not. With PMOS switches of the NMOS switches' size and fixed node sets, the trim bench still fell back to gmin stepping in 4 of the 30 samples at tt, 32 to 66 times each, where the NMOS switches lost only sample 3, and the smallest step over the samples fell from 0.0496% to 0.0480%. We kept the NMOS switches.

Settle bench operating point in the transient fallback
------------------------------------------------------

In the first `make check` with the soft fixture, the operating point that starts the settle bench's transient at tt failed dynamic gmin stepping, true gmin stepping and source stepping, and ended in ngspice's transient fallback. Its run still read up_us = 3.7145 us, against 3.7154 us from a converged operating point, so the row was not at risk, but a fallback can leave a node unsettled. The settle bench now sets `nodedamping`, which scales down any Newton step over 10 V in an operating point, as the trim bench does. Its operating point then converges by dynamic gmin stepping at all five corners (`signoff sim signoff/dayexcite.toml settle`), and the other figures are unchanged.

Drawing the blocks against the kit's rules
------------------------------------------

The first drawings of nmirror, nbias and control failed DRC in the same few places. With the generator's vias at 90% of a strip's length, the strips' Metal2 came within 0.15 um of the gate rows on short devices (M2.b), and on the 1 um switches and the 1 um start-up follower at lower coverage the strips' Metal2 fell under the minimum area (M2.d). nmirror and nbias now draw their switches and the follower at 50% and 70% coverage and widen those strips' Metal2 to 0.3 um. In control the gate contacts' Metal2 sat 0.105 um from the strips' (M2.b), so the gate contacts now sit 0.33 um past the channel, and the 0.15 um wide PMOS loads get 0.43 um with small metal patches for the minimum areas. Taking one gate contact away (`topc 0`) broke the pSD rules around the guard ring, so every device keeps both. Metal3 stubs that ended flush with their last Via3 broke its end cap rule (V3.c1), so every stub now runs 0.1 um past its last via.

Sink error read from the transient fallback
-------------------------------------------

The first nmirror bench read its sinks at one operating point. With nmirror extracted at slow_cold that operating point ended in ngspice's transient fallback and read a sink error of 1.9%, while the output stayed inside the function window, so the guard let it through. The same sinks read 0.02% from a converged point. The bench now gives node sets on the bias nets and the ladder legs, as the trim bench does, and reads the second point of a 1 mV sweep of the output, which Newton's method reaches from the first, as the match bench does. slow_cold still needs gmin stepping for its first point, and no corner falls back.

Capacitive current read as conduction
-------------------------------------

The first control bench read the overlap of the two range switches from the terminal currents of their replicas, and found 2.2 uA. The switch gates swing 3 V in under a nanosecond, and the replicas' gate and drain capacitance carried that current. The bench now reads each replica's channel current, which is 0.22 pA at tt and at most 402 pA at fast_hot, where it is the off switch's leakage. The settle bench's replica of the start-up follower read 69 pA at a range edge the same way at first, against the 0.6 fA channel current that the device itself showed, and it now reads the channel current too.

Supply bench operating point with control extracted
---------------------------------------------------

The supply bench was the one operating-point bench without node sets on control's latch. With control extracted its first operating point at tt failed dynamic gmin stepping, true gmin stepping and source stepping, and ended in the transient fallback, which still found the live state. With the latch's two node sets, as every other bench has, it converges by dynamic gmin stepping, and supply_top reads 210.1 ppm/V either way.

Function bench stopping with every block extracted
--------------------------------------------------

The first `make crossings` with every block extracted stopped the function bench once more at fs, -40 C and 3.0 V, 0.93 us after the release of power-down, with the time step at 2.5e-20 s and ngspice naming iref. We reran that crossing's deck by hand. It stopped at the same instant, 1.927 us, with the step bounded to 20 ns and with 50 Newton iterations allowed a time point in place of 10. With a 50 ns bound, or with reltol of 1e-4, or with any one of the four blocks simulated from its schematic, it went through and read 19.9851 uA and 199.839 uA, the values of the last record there. We first took the 50 ns bound, and the next `make crossings` stopped the bench at three other cold crossings instead (sf at 3.0 V and 3.6 V, fs at 3.6 V), each 0.8 us to 1.5 us after the release, naming iref.

So we looked at what moves there. We saved every node of the fs, -40 C, 3.6 V run up to its stop. The fastest nodes over its last 0.1 us were all inside the trim ladder of nmirror. l3d fell from 1.44 V to 0.70 V, the leg drains ld5 and ld4 from 2.96 V to 2.45 V, and l3c, l2a and s1a by 0.3 V to 0.4 V, while ng rose from 0.91 V to 0.99 V. In power-down ng is at vss, every ladder finger is off, and the dump switches hold the leg drains near vdd, so the inner nodes drift up through the fingers' leakage. When ng comes up after the release, those nodes fall back to their working levels of tens to hundreds of millivolts, through fingers in weak inversion and with only the diffusion capacitance that the drawn ladder has between its fingers. At -40 C that fall is steep and exponential in ng, and Newton's method lost it at the time points that happened to land on it.

The function bench judges the output in power-down, in the low range and in the high range, and not the release, which the release and startup benches judge. It now reads the off current at a power-down operating point as before, then starts its transient from a live operating point with pd low, and changes the range 2 us later, so it releases nothing. It went through at the four cold crossings that had stopped, in 20 s to 30 s a run, read 19.985 uA and 199.84 uA at fs, -40 C and 3.0 V, and `make crossings` was run again with it. The release itself still passes through this state in the release bench at the five corners and in the startup bench at every crossing.

A track drawn before its taps
-----------------------------

The first LVS of the assembled top found control's vdd port unconnected. The assembly script drew its Metal4 tracks from the spans of the taps drawn so far, and the vdd and vss via stacks came after the tracks, so both tracks stopped short of them. The vss track was short too. We wrote then that LVS could not see that, because Magic joins every substrate tie into one node. That was wrong. The sign-off's LVS names a device whose net reaches the rest of that net only through the well or substrate, so leaving control's vss riser out of layout/dayexcite.tcl fails `signoff run signoff/dayexcite_top.toml --only lvs`. On the assembly with the second output it failed with "the device at (384.84, 14.81) reaches the rest of its net only through the well or substrate: join them with metal", which is in control. A second planted fault of the assembly now leaves control's vss riser out, and LVS catches it. The script now draws the tracks last. We then traced the metal alone with KLayout, outside the project's checks, and found every block's port label on its intended net, with vss one metal net. control's first risers to its top edge also landed 0.44 um apart, too close to widen to 0.4 um in the channel, where the kit asks 0.24 um between wide lines, so they now keep 0.7 um apart.

Options lost at a reset
-----------------------

The first pulse bench switched the range by `alterparam` and `reset`, and its high range transient then ran without gear integration, rang by 2.5% from step to step and settled to a false 202.3 uA. `reset` puts back the options of the netlist and drops those set in the control section before it, so the bench sets its options again after each reset, as the compliance, match and stability benches do. Its low range operating point at tt also failed every stepping method and ended in the transient fallback, and `nodedamping`, as in the settle bench, made it converge by dynamic gmin stepping.

MPB left off vcp in the redrawn array
-------------------------------------

The first LVS of pcore drawn with the second output found 56 nets in the layout against 55 in the schematic, with port vcp lacking one gate and one source or drain (`signoff run signoff/pcore.toml --only drc,lvs`). MPB had moved below the left collectors, and its Metal4 line ran onto the vcp collector without a Via3, because the script taps the collectors only where the unit rows' lines cross them. A Via3 where the diode's line meets its collector joined MPB's drain and gate to vcp, and LVS then matched.

Sink bench operating point lost to a new source
-----------------------------------------------

With the sink of the steering bias diode drawn in nmirror, we gave its vcq port a zero-volt source in the nmirror bench like the other sinks. In the first sign-off run of the redrawn block the operating point at slow_cold then failed every stepping method and the transient fallback too, and the row had no value. The same layout with vcq wired straight through converged by true gmin stepping, as that corner always had, so the extra branch had tipped a marginal start over. vcq had no node set, although it is a bias diode of the MPB's kind. The bench now starts it at vdd - 1.26 V like vcp, and slow_cold converges by true gmin stepping again, with every sink within 0.02% of the reference (`signoff sim signoff/nmirror.toml nmirror --corner slow_cold`).

Steering pull-ups still on when their pass switches closed
----------------------------------------------------------

The first cut of the second output's logic gave the pull-ups of vcs and vcx the vcp pull-up's size, 8 um by 1 um in two fingers. In our runs of control's unit test deck for the handover of the four new switch pairs, both vcx switches carried 111 nA at once on a swap edge at fast_hot, and both vcs switches 72 nA, against the tests' 1 nA conduction limit. At tt the same overlap was 0.32 nA. The latch lets the pass switch close once the pull-up's gate has passed half supply and two inverters. The range pull-up's 2 um gate gets from there to vdd within those two inverter delays, but the 8 um gate, driven by the same small NAND, was still about 0.35 V below vdd when the pass switch began to pull the net down, and the pull-up conducted in weak inversion. The steering pull-ups then took the range pull-up's size (and later a weaker one, in Swap overshoot from the steering pull-ups). The worst overlap of the four new pairs over the five corners is then 0.42 nA, the off pass switch's leakage at fast_hot. A pull-up brings 14 pF to vdd in about 130 ns at ss 125 C, well inside the 1.8 us that vcq takes to come down at a swap.

Handover deck with four copies of control
-----------------------------------------

The unit test deck for the new switches holds four copies of control, one for each edge of enb and swap. At fast_cold its first operating point failed every stepping method and the transient fallback, and ngspice stopped. The truth table deck, with one copy, ended in the transient fallback at both cold corners. Both decks now set node sets on the latches in the state that their pins start in, as the benches do, and converge by dynamic gmin stepping at all five corners.

Tracks above the outline
------------------------

The first drawing of the second output put all its gates ahead of the four latches. Their outputs then ran the length of the new rows, and the script's log showed 19 Metal4 tracks, the top ones above the tie ring and outside the outline. Moving the release's two 10 um PMOS loads to the end of the PMOS row, to keep the rows in line under the switches, made it 25, because the NMOS row's 42 um release capacitor then put the new NMOS devices 34 um right of their PMOS partners. With the loads where they were, each gate placed just before the latch that it drives and the tracks assigned from the left, the rows stay within 15 um of each other and the nets fit on 15 tracks under today's top edge.

Swap overshoot from the steering pull-ups
-----------------------------------------

The first swap bench, on the schematic at tt, read a pin current overshoot of 59% in the low range with the steering pull-ups at 8 um by 1 um, and 14% at 2 um by 1 um, against the 10% row, while both pins settled within 4.1 us. The current peaked within 5 ns of the swap edge. The pull-up raised vcs by 1.26 V in about 30 ns to 130 ns, and the gates of the 40 cascodes on it coupled that edge into both pins, while vcx on the other side came down only as fast as the vcq sink's 10 uA allows, so nothing cancelled it. The charge is the same in both ranges, so the low range shows it tenfold. A pull-up of W/L 0.2 (1 um by 5 um) raises vcs over about half a microsecond, about as fast as vcx falls, and the overshoot is 1.2% to 1.8% over tt, slow_cold, fast_cold and fast_hot, with both pins settled within 4.05 us (`signoff sim signoff/dayexcite.toml swap --schematic`). A pull-up of W/L 0.03 took it to 0.1%, but left vcs 0.4 V to 0.8 V short of vdd 5 us after power-down at slow_cold in control's own test. At slow_hot the W/L 0.2 pull-up holds the net 31 mV below vdd against the off pass switch's leakage, which still leaves the off cascodes 0.2 V beyond their sources, and control's test now judges a steering net at vdd by that.

Operating points without a conductance floor
--------------------------------------------

With the second output in place, the whole source's first operating point failed every stepping method and fell back to a transient in several new benches at tt on the schematic: the dual_off bench in the low range, the swap bench after a change of the steering pull-ups' size, and the function bench with set B on. Node sets on every unit's inner node did not help. A resistor of 1 TOhm from each of pcore's 42 inner nodes to ground did, and so did `option rshunt`, while `option gmin=1e-10` changed nothing. ngspice adds its gmin across the junctions of its own devices, but the kit's MOS models are compiled (OSDI) and get none, so a node that touches only channels that are off has no conductance floor. Each off unit's inner node is such a node, held between an off mirror device and its cascodes only by subthreshold current, and with thirty-eight of them in the low range the last step of gmin stepping, which removes the added conductance, failed. Every configuration now sets `rshunt=1e13` for every simulation, 10 TOhm from every node to ground, ten times less than ngspice's own gmin. The first CI run with it in the main configuration alone lost the margin bench of nbias's own configuration at tt, whose operating point fell back to a transient that stopped at 20.54 uA. It moved the function bench's readings at tt by at most 0.5 nA in the supply current and left both output currents unchanged to six digits.

Flatness at fast_hot with the crossed cascodes
----------------------------------------------

With the second output, the low range's flatness at fast_hot rose from 0.071% of 20 uA to 0.150% on the schematic, still under the 0.2% row (`signoff sim signoff/dayexcite.toml compliance --corner fast_hot --schematic`). The current at 0.1 V is 30 nA above that at the top of the window. We read each device's currents at 0.1 V and 2.8 V on the output. Each of set B's 20 crossed cascodes has its drain on out and its gate on vcx at vdd, and its gate-induced drain leakage is 0.56 nA at 0.1 V and 0.04 pA at 2.8 V, 11 nA over the window in all, with about 4 nA more of their drain junctions. The straight cascodes, whose gates sit on vcq, add 0.13 nA each as the H cascodes on vcp always did. This is the term that the H cascodes were kept off vdd for in the first design. An off level below vdd for the steering nets would lower it, at the cost of a bias net of its own, and we have not taken it. The model takes it from its block simulation of pcore, which holds vcx at vdd, and meets its row at fast_hot (0.011% of 20 uA on the schematic).

Trim bench at the cold corners with every block extracted
---------------------------------------------------------

In CI on 75baba9 the trim bench took 222 s at slow_cold and 152 s at fast_cold, against under 40 s a run before the blocks were drawn, with 54 and 33 of its operating points in dynamic gmin stepping. We cut its deck at slow_cold to the learning point and eight codes. On the extracted blocks it took 33.9 s with all nine points in gmin stepping, and on the schematic 12.1 s, also in gmin stepping. On the schematic, node sets on the inner nets of the four live units (s_d1, s_d2, s_l1, s_l2) took it to 1.8 s with none, and Newton's method then reached every code from the learned node sets. In the extraction those nets had no labels, so Magic named them by position (net_61_86_19_95) and ngspice dropped their node sets with a warning. pcore now labels every unit's inner net with the schematic's name. The same cut deck on the extraction with `rshunt` (Operating points without a conductance floor) took 6.4 s with no gmin stepping, so the missing conductance floor was the other half of the cause.

With the second output in place the run at slow_cold took 12.6 minutes, with all 71 points in gmin stepping, because vcq, vcs, vcx, pgb and pghb had no node sets and started from 0 V. With node sets on them and on the labelled inner nets, learned from the first point where they move with the corner, every code converged by Newton's method. Node damping, which had helped some samples before, now sent every code back to gmin stepping (4,882 iterations for five points against 328 without it), so the bench leaves it out. That took the run to 136 s at slow_cold with one point (the learning one) in gmin stepping. The rest of the time went into 40 ms a Newton iteration on 1186 extracted instances. We tried three ways to fewer iterations, each on the cut deck: node sets on every named net of nmirror and the ladder at their learned values (no gain), one DC sweep over all 64 codes from one code to the next (23 of the 64 points in gmin stepping, 343 s), and a reload for every code with node sets on the trim logic of that code (82 iterations for five points, but 4 s a point after each reload). The merged netlists of the blocks (Layout in the README) then took a point to about 0.3 s, and the whole deck to 25 s at slow_cold and 23 s at tt on one thread.

The same node sets (the bias nets, the live units' inner nets, the pair's nets and pgh) in every other bench of the whole source took the match bench at tt from 46 s with both points in gmin stepping to 4.4 s with none, once with the merged netlists. KLU in the DC benches saved little more with the merged netlists, and in the share bench at tt it met a singular matrix at a gate node of one of pcore's devices and fell back to a transient, where the default solver converged by gmin stepping, so only the trim bench keeps it.

Supply sensitivity at fast_hot with the crossed cascodes
--------------------------------------------------------

The first CI run with the second output missed our own row supply_top at fast_hot, 554.8 ppm/V against 500, where the single output had 240 ppm/V at its worst corner. The low range at 1.0 V gains 1.1 nA from 3.5 V to 3.6 V there. We read each device group's currents at both supplies on the schematic (`signoff sim signoff/dayexcite.toml supply --corner fast_hot --schematic`, with the currents printed in a copy of its deck). Set B's 20 crossed cascodes, whose drains are on out and gates on vcx at vdd, carry 6.1 nA to 6.7 nA from drain to bulk, 0.6 nA more, of which 0.5 nA is gate-induced drain leakage. Set A's straight cascodes add 0.2 nA of the same kind, and the output current itself 0.3 nA. In a copy of the extracted deck, the gates of 12 of the 20 moved to 0.2 V below vdd gave 475 ppm/V, and 0.3 V below gave 515 ppm/V, because the cascodes begin to conduct. An off level for the steering nets below vdd would need a bias of its own. The leakage scales with the crossed cascodes' width, so we also shrank every live unit's crossed cascode on the schematic, keeping the unit's W/L as the design review asks. At a quarter of the width and length (8.5 um by 0.75 um) the row read 330 ppm/V at fast_hot and the low range's flatness there fell from 0.150% to 0.095%, but the smaller cascodes mismatch more against the straight ones, and pair_rotated_low read 0.0121% in its worst of 30 samples against 0.01%. At half the width and length (17 um by 1.5 um in two fingers) the row read 405 ppm/V and pair_rotated_low 0.0091% (`signoff sim signoff/dayexcite.toml supply --corner fast_hot` and `dual --samples 30`, both `--schematic`, on a copy of spice/pcore.spice). That is the fix we would take, with little room on the rotated row, but pcore's crossed cascode row would need a device geometry and strip positions of its own. It is not drawn, and supply_top stands in signoff/pending with its figure.
