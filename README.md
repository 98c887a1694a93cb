# dayexcite

dayexcite is a two-range excitation current source for RTDs and resistive bridges, in IHP SG13G2 with the kit's sg13_hv MOS only. It sources 20 uA (range low) or 200 uA (range high) from a 10 uA reference that is sunk into the iref pin, and holds that current within 0.2% from 0.1 V above ground to 0.8 V below the supply. It runs from 3.0 V to 3.6 V and from -40 C to 125 C. A second output, outb, gives a matched copy for a 3-wire RTD while enb is high, and the swap pin exchanges the two outputs' units so that the chip above can rotate them between conversions.

Every mirror is a high-swing cascode. The cascode gates come from bias diodes sized below a quarter of the unit W/L, so each mirror device sits a few tens of millivolts above its saturation voltage and the output stack fits in about 0.35 V of headroom at the slow, cold corner.

```
  vdd ----+------------+-----------------+--------------------------------+-------------+
          |            |                 |                                |             |
        [MPB]        [MPQ]         [diode stack]     [set A: 2 L + 18 H] [set B: 2 L + 18 H]   [feed pair]
        vcp diode    vcq diode      2 units           pg, pgh             pgb, pghb            nbias
          |            |            pgd=pg              |  each unit: mirror, straight and      |
          |            |                 |              |  crossed cascode on vcs and vcx       v vcn diode
          |            +-- vcq --> control: vcs, vcx -> | -- straight --> out (A), outb (B)     |  + start-up
          |            |                 |              | -- crossed ---> outb (A), out (B)     |
  iref -->[reference]  [1 sink]    [2 sinks]    [1 sink]   [1 sink]                             |
  10 uA    nmirror: NMOS high-swing cascode mirror, cascodes on vcn                             |
          |            |                 |            |        |                                |
  vss ----+------------+-----------------+------------+--------+--------------------------------+
```

| block | file | contents |
|---|---|---|
| nmirror | spice/nmirror.spice | NMOS reference stack, five sink stacks (two to the PMOS diode, one each to MPB, MPQ and the nbias feed) and the trim ladder |
| nbias | spice/nbias.spice | NMOS cascode bias diode, its own PMOS feed pair, and the start-up follower |
| pcore | spice/pcore.spice | PMOS array (diode stack, sets A and B of L and H units with two steering cascodes each, dummies), the cascode bias diode MPB and the steering bias diode MPQ, written by spice/pcore.py from the floor plan spice/pcore.plan |
| control | spice/control.spice | HV CMOS logic and the gate switches for range, power-down, enb and swap, the release detector on vcn, the trim bit drivers, and the shunt that holds outb at vss while enb is low |
| dayexcite | spice/dayexcite.spice | the IP's top level, the four blocks with both diode joins (iref to ng, pgd to pg) and nothing that cannot be drawn |
| dayexcite | benches/wired.spice | the same top level with the wire loads between the blocks, which the benches of the whole source include, written by `make wired` |

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 3.0 V to 3.6 V |
| iref | input | 10 uA sunk into the chip |
| out | output | 20 uA or 200 uA sourced, compliance 0.1 V to vdd - 0.8 V |
| range | input | 3.3 V CMOS, high selects 200 uA |
| pd | input | 3.3 V CMOS, high turns the source off |
| trim5 to trim0 | input | 3.3 V CMOS, static, a two's complement trim code with trim5 its sign, all low for the untrimmed source |
| outb | output | the second output, the same current and window as out while enb is high, held at vss while enb is low |
| enb | input | 3.3 V CMOS, high turns set B on |
| swap | input | 3.3 V CMOS, while enb is high, high sends set A to outb and set B to out, ignored while enb is low |

With enb and swap low and outb left open, dayexcite is the single-output source, and every row of the specification is judged that way.

## Second output

pcore holds two sets of output units, A and B, each of 2 L and 18 H units, beside the diode stack. Every live unit has one mirror device and two cascodes of the unit's own size on its inner node. The straight cascode drives the unit's own pin (A to out, B to outb) and the crossed cascode the other pin. The straight cascodes' gates are on vcs and the crossed ones on vcx. control joins one of them to vcq and pulls the other to vdd, so the unit's current leaves through exactly one cascode and no switch sits in series with an output. vcq is a bias net of its own, from MPQ, a copy of MPB on its own 10 uA sink in nmirror, because each steering net carries about 14 pF of cascode gates and joined to vcp it would pull the diode stack's cascode off at every swap. Set B's mirror gates follow pg and pgh through switches that break before they make, as the range switch's do.

| enb | swap | pd | set B | vcs | vcx | out | outb |
|---|---|---|---|---|---|---|---|
| low | any | low | off | vcq | vdd | set A | held at vss by the shunt |
| high | low | low | on | vcq | vdd | set A | set B |
| high | high | low | on | vdd | vcq | set B | set A |
| any | any | high | off | vdd | vdd | off | off |

A 3-wire RTD takes out through its first lead into the RTD and outb through its second lead into the reference resistor or the ADC's other input, both in the same range. The two lead drops then cancel in the ADC's differential reading, as far as the currents match and the leads are equal. Without rotation the reading carries the pair's mismatch, whose sigma the rows pair_sigma_low and pair_sigma_high give below. With rotation the chip above takes two conversions, one with swap low and one with swap high, and averages them, which cancels the sets' mismatch to first order. What remains is the mismatch between each unit's two cascodes, and the pair_rotated rows hold it under 0.01% of the range value in every mismatch sample. A swap settles within about 4 us into 10 kOhm parallel to 50 pF, so the chip above waits 20 us after each swap edge before it converts. A board wired for one output leaves outb open and enb low, and the shunt keeps set B's leakage out of out.

## Trim

The six trim pins carry a code from -32 to 31 in two's complement, with trim5 as the sign. The code scales the current into the PMOS diode stack, so it moves both ranges by the same fraction, about 0.1% a code. A ladder in nmirror divides the current of one unit after Bult and Geelen. Every device in it is the same 5 um by 8 um finger with its gate on ng, at the unit's length and overdrive, so its fractions hold over temperature and supply. Bits 4 to 0 steer legs of 16, 8, 4, 2 and 1 steps into pgd, and the sign bit steers a leg of 16 steps into iref, where it takes them off the reference unit. A leg that is not steered goes to vdd through its own switch. Either switch holds the leg's drain well above what its top finger needs, so the division stays exact, and no switch sits in a unit mirror's current. The ladder adds about 1 uA to the supply current at every code.

We trim once, at 27 C and 3.3 V, to the code that brings the low range at 1.0 V nearest 20 uA. The trim bench (benches/trim.sp) climbs every code at the run's own corner, finds that code for each mismatch sample, and moves the trimmed part to -40 C and 125 C at 3.0 V and at 3.6 V. Its figures from the sign-off run, with every block extracted, stand in the datasheet's electrical table (step, range, trim code, trimmed error in both ranges, drift and the drift that the trim adds). The rows trim_step_least, trim_step_most, trim_range_down and trim_range_up judge the step and range at every corner, and trim_monotonic, trim_residual and trim_added_drift the 30 samples at tt. Each code is an operating point of its own, started from node sets that the run learns at code 0, and trim_codes and trim_codes_sampled hold every run to all 64 codes. A run at slow_cold takes 25 s alone on one thread, and in CI, with eight runs at a time, the trim bench's runs took 28 s on average and 45 s at the most.

A trimmed part still drifts, because the error that the trim takes out is mostly threshold mismatch, whose effect on the current changes with temperature, and a fixed ratio cannot follow it. So the absolute drift has no row, and the datasheet states it.

## Results

The figures below come from the sign-off run `signoff run signoff/dayexcite.toml` that `make check` makes, as `.ci/run` made it on a clean clone of 4a79b14 with an empty HOME. In that run every bench simulates all four blocks extracted from their drawn layouts, with their capacitance, and the wires between the blocks as the loads that benches/wired.spice takes from the assembly's extraction. signoff labels that netlist "configured" in its Netlist column. The table is printed by `python3 -m dayexcite.results build/signoff/dayexcite/spec/values.csv` after that run. The rows from margin_mirror_least on are our own, the others are the specification's, and the rows from pair_b_low on judge the second output. Every row of the specification is judged with enb and swap low and outb open. A row read at "tt pair=1" ran its bench with set B on and outb loaded, through the bench's pair parameter.

| Row | Limit | Unit | At tt | Worst | Corners | Netlist |
|---|---|---|---|---|---|---|
| flatness_low | at most 0.2 | % of 20 uA | 0.02006 | 0.1499 (fast_hot) | tt, slow_cold, slow_hot, fast_cold, fast_hot | configured |
| flatness_high | at most 0.2 | % of 200 uA | 0.01963 | 0.07103 (fast_cold) | tt, slow_cold, slow_hot, fast_cold, fast_hot | configured |
| headroom_low | at most 0.6 | V | not run | 0.3431 (slow_cold) | slow_cold | configured |
| headroom_high | at most 0.6 | V | not run | 0.3431 (slow_cold) | slow_cold | configured |
| ratio | at least 9.9, at most 10.1 |  | 10 | 9.991 (fast_hot) | tt, slow_cold, slow_hot, fast_cold, fast_hot | configured |
| sigma_low | at most 0.2 | uA | 0.1026 | 0.1026 (tt) | tt | configured |
| settle_up | at most 20 | us | 3.788 | 3.822 (slow_cold) | tt, slow_cold, slow_hot, fast_cold, fast_hot | configured |
| settle_down | at most 20 | us | 4.778 | 4.795 (slow_hot) | tt, slow_cold, slow_hot, fast_cold, fast_hot | configured |
| noise | at most 30 | pA/rtHz | 12.07 | 12.07 (tt) | tt | configured |
| overhead_low | at most 70 | uA | 62.84 | 62.84 (tt) | tt | configured |
| overhead_high | at most 70 | uA | 62.84 | 62.84 (tt) | tt | configured |
| model_low | at most 0.05 | % of 20 uA | 0.003634 | 0.01638 (fast_cold) | tt, slow_cold, slow_hot, fast_cold, fast_hot | configured |
| model_high | at most 0.05 | % of 200 uA | 0.003621 | 0.01613 (fast_cold) | tt, slow_cold, slow_hot, fast_cold, fast_hot | configured |
| function_low_tt | at least 19.8, at most 20.2 | uA | 19.99 | 19.99 (tt) | tt | configured |
| function_high_tt | at least 198, at most 202 | uA | 199.9 | 199.9 (tt) | tt | configured |
| function_low | at least 19.6, at most 20.4 | uA | 19.99 | 20.02 (fast_hot) | tt, slow_cold, slow_hot, fast_cold, fast_hot | configured |
| function_high | at least 196, at most 204 | uA | 199.9 | 199.8 (slow_cold) | tt, slow_cold, slow_hot, fast_cold, fast_hot | configured |
| function_off | at most 200 | nA | 0.2402 | 38.61 (fast_hot) | tt, slow_cold, slow_hot, fast_cold, fast_hot | configured |
| startup | at most 50 | us | 13.24 | 15 (slow_hot) | tt, slow_cold, slow_hot, fast_cold, fast_hot | configured |
| stability | at least 45 | deg | 72.99 | 72.3 (fast_cold) | tt, slow_cold, slow_hot, fast_cold, fast_hot | configured |
| rout_low (stretch) | at least 1 | GOhm | 2.005 | 2.005 (tt) | tt | configured |
| margin_mirror_least | at least 30 | mV | 45.71 | 40.83 (fast_cold) | tt, slow_cold, slow_hot, fast_cold, fast_hot | configured |
| margin_mirror_most | at most 80 | mV | 56.36 | 77.95 (slow_hot) | tt, slow_cold, slow_hot, fast_cold, fast_hot | configured |
| margin_cascode | at least 30 | mV | 302.2 | 100.9 (fast_hot) | tt, slow_cold, slow_hot, fast_cold, fast_hot | configured |
| startup_quiet | at most 10 | nA | 5.696e-16 | 5.698e-11 (fast_hot) | tt, slow_cold, slow_hot, fast_cold, fast_hot | configured |
| release_high | at most 10 | % | 0.0003032 | 0.00369 (fast_cold) | tt, slow_cold, slow_hot, fast_cold, fast_hot | configured |
| release_low | at most 10 | % | 0.009994 | 0.01507 (fast_cold) | tt, slow_cold, slow_hot, fast_cold, fast_hot | configured |
| release_detector | at least 0.2 | V | 0.4676 | 0.3761 (fast_cold) | tt, slow_cold, slow_hot, fast_cold, fast_hot | configured |
| pulse_back | at most 20 | us | 6.073 | 7.776 (slow_hot) | tt, slow_cold, slow_hot, fast_cold, fast_hot | configured |
| supply_top | at most 500 | ppm/V | 210.1 | 554.8 (fast_hot) | tt, slow_cold, slow_hot, fast_cold, fast_hot | configured |
| match_live | at least 10, at most 30 | uA | 19.83 to 20.21 (30 samples) | 20.21 (tt) | tt | configured |
| pins_missing | at most 0.2 | uA | 0.001282 | 0.03334 (fast_hot) | tt, slow_cold, slow_hot, fast_cold, fast_hot | configured |
| pins_reference_back | at least 19.6, at most 20.4 | uA | 19.99 | 20.03 (fast_hot) | tt, slow_cold, slow_hot, fast_cold, fast_hot | configured |
| pins_open_back | at least 19.6, at most 20.4 | uA | 19.99 | 20.02 (fast_hot) | tt, slow_cold, slow_hot, fast_cold, fast_hot | configured |
| pins_short_back | at least 19.6, at most 20.4 | uA | 19.99 | 20.02 (fast_hot) | tt, slow_cold, slow_hot, fast_cold, fast_hot | configured |
| trim_step_least | at least 0.05 | % | 0.09259 | 0.0884 (fast_cold) | tt, slow_cold, slow_hot, fast_cold, fast_hot | configured |
| trim_step_most | at most 0.12 | % | 0.1091 | 0.1113 (fast_cold) | tt, slow_cold, slow_hot, fast_cold, fast_hot | configured |
| trim_range_down | at least 3 | % | 3.33 | 3.299 (fast_hot) | tt, slow_cold, slow_hot, fast_cold, fast_hot | configured |
| trim_range_up | at least 3 | % | 3.349 | 3.315 (slow_hot) | tt, slow_cold, slow_hot, fast_cold, fast_hot | configured |
| trim_codes | at least 64 | codes | 64 | 64 (tt) | tt, slow_cold, slow_hot, fast_cold, fast_hot | configured |
| trim_codes_sampled | at least 64 | codes | 64 to 64 (30 samples) | 64 (tt) | tt | configured |
| trim_monotonic | at least 0 | % | 0.06669 to 0.1038 (30 samples) | 0.06669 (tt) | tt | configured |
| trim_residual | at most 0.06 | % | 0.001234 to 0.05092 (30 samples) | 0.05092 (tt) | tt | configured |
| trim_added_drift | at most 0.05 | % | 0 to 0.01379 (30 samples) | 0.01379 (tt) | tt | configured |
| pair_b_low | at least 19.6, at most 20.4 | uA | 19.99 | 20.01 (fast_hot) | tt, slow_cold, slow_hot, fast_cold, fast_hot | configured |
| pair_b_high | at least 196, at most 204 | uA | 199.9 | 199.8 (slow_cold) | tt, slow_cold, slow_hot, fast_cold, fast_hot | configured |
| pair_a_low | at least 19.6, at most 20.4 | uA | 19.99 | 20.01 (fast_hot) | tt, slow_cold, slow_hot, fast_cold, fast_hot | configured |
| pair_a_high | at least 196, at most 204 | uA | 199.9 | 199.8 (slow_cold) | tt, slow_cold, slow_hot, fast_cold, fast_hot | configured |
| pair_difference_low | at most 0.05 | % of 20 uA | 2.571e-06 | 0.0002158 (fast_hot) | tt, slow_cold, slow_hot, fast_cold, fast_hot | configured |
| pair_difference_high | at most 0.05 | % of 200 uA | 2.57e-07 | 2.158e-05 (fast_hot) | tt, slow_cold, slow_hot, fast_cold, fast_hot | configured |
| pair_sigma_low | at most 0.1 | uA | 0.06441 | 0.06441 (tt) | tt | configured |
| pair_sigma_high | at most 0.4 | uA | 0.2371 | 0.2371 (tt) | tt | configured |
| pair_rotated_low | at most 0.01 | % of 20 uA | 9.33e-06 to 0.004997 (30 samples) | 0.004997 (tt) | tt | configured |
| pair_rotated_high | at most 0.01 | % of 200 uA | 2.139e-05 to 0.002466 (30 samples) | 0.002466 (tt) | tt | configured |
| pair_off_b | at most 200 | nA | 0.04957 | 15.93 (fast_hot) | tt, slow_cold, slow_hot, fast_cold, fast_hot | configured |
| pair_off_a_low | at least 19.6, at most 20.4 | uA | 19.99 | 20.01 (fast_hot) | tt, slow_cold, slow_hot, fast_cold, fast_hot | configured |
| pair_off_a_low_swap | at least 19.6, at most 20.4 | uA | 19.99 | 20.01 (fast_hot) | tt, slow_cold, slow_hot, fast_cold, fast_hot | configured |
| pair_off_a_high | at least 196, at most 204 | uA | 199.9 | 199.8 (slow_cold) | tt, slow_cold, slow_hot, fast_cold, fast_hot | configured |
| pair_off_a_high_swap | at least 196, at most 204 | uA | 199.9 | 199.8 (slow_cold) | tt, slow_cold, slow_hot, fast_cold, fast_hot | configured |
| pair_flatness_a_low | at most 0.2 | % of 20 uA | 0.02006 | 0.1499 (fast_hot) | tt, slow_cold, slow_hot, fast_cold, fast_hot | configured |
| pair_flatness_a_high | at most 0.2 | % of 200 uA | 0.01963 | 0.07103 (fast_cold) | tt, slow_cold, slow_hot, fast_cold, fast_hot | configured |
| pair_flatness_b_low | at most 0.2 | % of 20 uA | 0.02006 | 0.1499 (fast_hot) | tt, slow_cold, slow_hot, fast_cold, fast_hot | configured |
| pair_flatness_b_high | at most 0.2 | % of 200 uA | 0.01963 | 0.07103 (fast_cold) | tt, slow_cold, slow_hot, fast_cold, fast_hot | configured |
| pair_crosstalk | at most 0.01 | % of the range value | 0 | 0 (tt) | tt, slow_cold, slow_hot, fast_cold, fast_hot | configured |
| pair_swap | at most 20 | us | 4.414 | 4.496 (slow_cold) | tt, slow_cold, slow_hot, fast_cold, fast_hot | configured |
| pair_swap_overshoot | at most 10 | % | 0.476 | 3.691 (slow_hot) | tt, slow_cold, slow_hot, fast_cold, fast_hot | configured |
| pair_overhead_low | at most 70 | uA | 62.84 | 62.84 (tt) | tt | configured |
| pair_overhead_high | at most 70 | uA | 62.84 | 62.84 (tt) | tt | configured |
| pair_noise_b | at most 30 | pA/rtHz | 12.14 | 12.14 (tt) | tt | configured |
| pair_stability | at least 45 | deg | 81.77 | 80.61 (fast_cold) | tt, slow_cold, slow_hot, fast_cold, fast_hot | configured |
| pair_pins_lead_back | at least 19.6, at most 20.4 | uA | 19.99 | 20.02 (fast_hot) | tt, slow_cold, slow_hot, fast_cold, fast_hot | configured |

Every row is met but our own supply_top, 554.8 ppm/V at fast_hot against 500, which stands in signoff/pending with its cause and three attempts (failures notes, Supply sensitivity at fast_hot with the crossed cascodes). The run therefore ends in SIGNOFF OPEN. The model rows come from the model bench in the same run, where the model is fitted to block simulations with every block extracted and compared with a transistor sweep of the whole source. signoff/pending lists what is not met yet, with its reason, and CI prints it at the end of every run. The datasheet, doc/datasheet.rst, gives every figure with its minimum, typical and maximum over the corners and the run that made it.

The margin rows show the high-swing bias at work. The margin bench prints, for every mirror and cascode device in both ranges, its drain-source voltage less its saturation voltage at the output's 1.0 V point. With the blocks extracted, a replica of each unit stack of pcore and nmirror, driven to the extracted blocks' port voltages, stands in for the device. In the sign-off run the mirror devices sit 46 mV to 56 mV above saturation at tt, and 41 mV to 78 mV over the five corners.

The second output's rows show the pair at work. Without mismatch the two outputs differ by at most 0.0002% of 20 uA. Over 30 samples their difference has a sigma of 0.064 uA on the low range and 0.24 uA on the high range, and rotation leaves at most 0.005% of 20 uA of it. A swap settles both pins within 4.5 us into 10 kOhm parallel to 50 pF, and the pin current rises at most 3.7% beyond its final value. With enb low, outb sources at most 16 nA into 10 kOhm, at fast_hot. With outb's lead broken and enb high, out gains 0.2 nA to 7.4 nA from set B, and outb returns to its current when its lead closes (pair_pins_lead_back).

Each drawn block is signed off on its own by `signoff run signoff/BLOCK.toml` in the same CI run, with zero DRC errors, an LVS match and its row on the block extracted, the other blocks as schematics around it. The assembled IP is signed off by `signoff run signoff/dayexcite_top.toml`, with zero DRC errors, an LVS match, the lef and rebuilt checks, its two planted faults caught, and the function rows on the whole IP extracted. The Layout section below says which row judges which block and why.

| Block | Row | Limit | At tt | Worst | Area (um2) |
|---|---|---|---|---|---|
| pcore | flatness | at most 0.2 % of 20 uA | 0.02003 | 0.1498 (fast_hot) | 36539 |
| nmirror | sink_error | at most 0.1 % | 0.02888 | 0.04982 (fast_cold) | 26310 |
| nbias | mirror_margin | at least 30 mV | 53.54 | 40.83 (fast_cold) | 405.24 |
| control | pgh_join | at most 1 us | 0.302 | 0.3582 (slow_hot) | 4981.3 |
| control | switch_overlap | at most 1000 pA | 0.2247 | 402 (fast_hot) | |
| dayexcite, assembled | function_low | 19.6 uA to 20.4 uA | 19.99 | 20.02 (fast_hot) | 183042 |
| dayexcite, assembled | function_high | 196 uA to 204 uA | 199.9 | 199.8 (slow_cold) | |

The records that are too long for CI were made once by their make targets and are committed in results/. All ran on the design with the second output, enb and swap low and outb open, at code 0, with the reference fixture's soft compliance. make compliance, make range, make release, make model, make pulse, make share and make crossings ran with every block extracted from its merged netlist and the wires between the blocks as the loads from the assembly's extraction, and every row is met at the ten crossings. make predict then read the model that make model fitted. The 200-sample mismatch set of `make match` ran on the schematic at tt, as the specification asks. It gives a sigma of 0.110 uA on the low range, 0.992 uA on the high range and 0.022 on their ratio.

## Continuous integration

.ci/run installs the system packages that it needs and runs `make check`. Its last run, on a clean clone of 4a79b14 with an empty HOME on 8 cores, took 23 min 19 s. It ended in SIGNOFF PASS for the four blocks' configurations and the assembled top's, and in SIGNOFF OPEN for dayexcite, whose one failing item, supply_top, stands in signoff/pending. pytest took 2 min 30 s, the 70 rows of dayexcite 10 min 28 s and its four planted faults 3 min 12 s. `make check` prints how long each bench's runs took, summed over corners and samples, from their run folders, with eight runs at a time on the eight cores. In that run the costliest were the trim bench (966 s over 35 runs, the slowest 45 s), the dual bench (654 s over 35), the pins bench (434 s over 5, the slowest 95 s), stability (415 s over 10), match (300 s over 30), swap (270 s), settle (264 s), the model bench (238 s) and the pulse bench (232 s), 5346 s in all with the faults' 623 s. The pins bench is the one bench past 60 s a run, because its transient grew from 156 us to 226 us for outb's broken lead. No operating point needed source stepping or ended in ngspice's transient fallback.

## Model

dayexcite/model.py composes the output current from block simulations at one corner, and reads like its equations.

| quantity | equation | block simulation |
|---|---|---|
| current of each diode-stack unit | I_D = A_n I_in (1 + s c) at trim code c | NMOS stage with its real loads, I_in measured at the iref pin, s from its diode current at codes 0 and 16 |
| live unit | I_on(V) = m(V) I_D, m(V) = m0 (1 + g1 x + g2 x^2 + g3 x^3), x = V - 1 V | pcore with the H gates at vdd and set B off, its pin at vss, fed the NMOS stage's currents into both bias diodes |
| off unit | I_off(V) = k0 + k1 x + k2 x^2 + k3 x^3 | pcore with every mirror gate at vdd |
| low range | I_low = 2 I_on + 18 I_off | |
| high range | I_high = 20 I_on | |
| output current noise | S_i(f) = S_white + S_flicker / f^alpha | .noise of the whole source |

The unit counts are constants of the code. The live unit's current comes from set A's L pair and the off unit's from the whole array with every mirror gate at vdd, so a lost H unit shows as a disagreement and is not fitted away. The command bench dayexcite/model_bench.py runs the block simulations through signoff's header and netlist, with every block extracted, fits the model, and compares it with a compliance sweep of the whole source at the same corner. It prints agree_low_pct and agree_high_pct for the model rows.

## Layout

Every block is drawn by a short Magic script of its own in layout/, from the kit's sg13_hv generators, with fixed coordinates, straight wires and the kit's vias. `make layout` flattens each into its top cell, labels its ports on metal in the order of its subcircuit, and writes build/layout/BLOCK.gds, the extraction BLOCK.ext and the extracted netlist BLOCK.spice. layout/common.tcl holds the few drawing procedures that the scripts share. Magic extracts each finger of a generated device as a device of its own, which gave the whole source 1186 instances, 360 of them pcore's dummy fingers, and made every bench about four times slower than the schematic. The scripts therefore write their netlists with ext2spice's merging, so each device's fingers become one instance with m, as the schematic's ng has them, and the blocks' configurations and the main one name that netlist as the block's extraction. signoff checks that it matches the schematic and carries Magic's capacitance. The assembled top is simulated from signoff's own extraction, because Magic's netlist of a flattened assembly names the blocks' inner nets x1.n, where the benches' node sets reach signoff's x1_n. Each block has a ring of substrate ties on its own vss port and is signed off on its own by signoff/BLOCK.toml, of kind analog, with zero DRC errors, an LVS match and one row on the figure by which its job is judged. Those four configurations take the five corners from signoff/corners.toml, a file of our own. The main configuration simulates all four blocks extracted in every bench, with their capacitance. layout/dayexcite.tcl assembles the four into the whole IP, and the wires between the blocks reach the benches as loads taken from the assembly's extraction (benches/wired.spice).

| block | area (um2) | row of its own configuration | limit | why that limit |
|---|---|---|---|---|
| pcore | 36539 | flatness, low range output span over the compliance window, the array alone with set B off | at most 0.2% of 20 uA | the specification's flatness row |
| nmirror | 26310 | sink_error, worst error of the diode, MPB, MPQ and feed sinks against the current into iref | at most 0.1% | a tenth of the sigma_low row's 0.2 uA, 1% of 20 uA |
| nbias | 405 | mirror_margin, least margin of the NMOS mirror devices that vcn sets, both ranges | at least 30 mV | the specification's margin bar for every mirror device |
| control | 4981 | pgh_join, range pin at half supply to pgh within 1 mV of pg | at most 1 us | 1 mV of gate is about 1% of the H units' current |
| control | | switch_overlap, largest current that the pass switch and the pull-up carry at once | at most 1 nA | the bar of the control unit tests |
| dayexcite, assembled | 183040 | function_low and function_high, each range's output at 1.0 V on the whole IP extracted | 19.6 uA to 20.4 uA, 196 uA to 204 uA | the specification's function window |

Each block's row is simulated with that block extracted and the other blocks as schematics around it, at every corner. The benches of the whole source name only ports and labelled nets of the drawn blocks. The latch, logic and detector nets of control, the ladder nodes of nmirror and the inner nets of pcore's live units, which the benches give node sets or probe, carry labels in their blocks' top cells. The margin and settle benches read nmirror's stacks and nbias's start-up follower from replicas driven at the blocks' nets, as they read pcore's units.

### pcore

pcore is drawn by layout/pcore.tcl with the kit's sg13_hv_pmos generator, unit by unit from spice/pcore.plan, the floor plan that spice/pcore.py also reads: 8 columns by 9 rows, with a ring of dummy units around 6 by 7 live ones. D fills the two middle units of the middle row, LA and LB sit diagonally above and below it, so D, LA and LB share one centroid at the array's centre, and HA and HB alternate around them in point-symmetric pairs, so they share it too. `make centroid` reads the five groups from the extraction and holds each within 0.1 um of the array centre.

![pcore layout](doc/layout_pcore.png)

Each unit stacks its mirror device, its straight cascode and its crossed cascode, each in a ring of nwell ties that it shares with its neighbours, and every unit is drawn alike. Metal4 lines run along each unit row, the gate lines (pg, pgh, pgb, pghb) and vdd under the mirror devices, vcp, vcs, vdd, out, outb and pgd under the straight cascodes and vcx, vdd, out, outb and pgd under the crossed ones, so out and outb each have a line of their own past every cascode. A unit's kind only sets which lines its gate and drain stubs tap. The lines meet Metal3 collectors beside the array, and the bottom unit row's lines run on to the block's edges as the ports. The mirror sources reach vdd through TopMetal1 straps, one over each unit column, joined by a bar below the array. The drop between live units, worked out by hand in the script for both outputs on the high range, is at most 26.8 uV fed at the bar's middle and 72.0 uV fed at its worse end, against the 100 uV that we allow. MPB and MPQ sit below the left collectors in one ring.

A ring of substrate ties, the kit's thin-oxide guard ring of p+ diffusion, contacts and Metal1, runs around the array, the collectors and the diodes 1 um outside their nwells, and carries the vss port, which no device uses.

| port | layer | edge | y (um, from the block's origin) |
|---|---|---|---|
| vdd | TopMetal1 | bottom, the bar's middle | -7.95 to -1.95 |
| pg, pgh, pgb, pghb | Metal4 | left | 1.2 to 2.0, 2.4 to 3.2, 3.6 to 4.4, 4.8 to 5.6 |
| vcq | Metal4 | left | -2.0 to -1.2 |
| vcp, vcs | Metal4 | left | 10.88 to 11.68, 12.08 to 12.88 |
| outb | Metal4 | left, for control's shunt, and right | 16.08 to 16.88 |
| pgd | Metal4 | left | 17.28 to 18.08 |
| vcx | Metal4 | left | 20.56 to 21.36 |
| out | Metal4 | right | 14.88 to 15.68 |
| vss | Metal1 | substrate tie ring | |

### nmirror

![nmirror layout](doc/layout_nmirror.png)

The six unit stacks stand in one row, X F D R D B Q X, with the reference between the two diode sinks, so the three share a centroid, and a dummy unit at each end. A unit is a column with its mirror device (four 6.25 um by 8 um fingers) below and its cascode and shield (two fingers each) above. R, B, F and Q draw a dummy where D has its shield, so every stack is drawn alike. `make centroid` reads the extraction and holds R and D within 0.1 um of each other. The trim ladder lies in two rows of the same 5 um by 8 um finger below the units, on the row's axis, with the legs in the lower row next to their switches and a dummy finger at each end of each row. The switch gates end on Metal3 pins along the bottom edge, and vcn, vcp, feed and vcq leave the right edge on Metal4. The vss rail runs on Metal4, Metal5 and TopMetal1 under the unit row. Its drop between the reference and a sink, worked out by hand in the script, is at most 7.9 uV, against the 10 uV that we allow (0.009% of a sink's current).

### nbias

![nbias layout](doc/layout_nbias.png)

The feed pair is one row of six 4 um fingers in one nwell, dummy A B B A dummy, so both devices share a centroid, and the dummies have every terminal on feed. The bias diode and the start-up follower stand beside it, each in a ring of substrate ties strapped to the block's ring. Four Metal4 lines (iref, vcn, vdd and feed) run over the devices and carry the port labels at the left edge.

### control

![control layout](doc/layout_control.png)

All devices stand in one PMOS row above one NMOS row, each in a ring of well ties that it shares with its neighbours. Both rows start with the trim drivers, go on with the logic, the vcn detector and the pg release, the range and power-down switches and the release capacitor, and end with the second output's logic, each gate placed just before the latch that it drives, its four latches with their switches, and the outb shunt. Nets run on 15 Metal4 tracks between the rows, and nets that do not overlap along the row share a track. Every port rises on Metal5 to the top edge, 0.7 um or more from the next.

### The assembled IP

![dayexcite layout](doc/layout_dayexcite.png)

layout/dayexcite.tcl places the four blocks as `make layout` builds them, under the instance names of spice/dayexcite.spice, and joins them with straight wires on fixed coordinates. pcore stands at the right with its gate and bias ports to the left, and control sits against that side. nmirror lies above control with its switch pins facing down, and nbias beside control below it. Between them a channel of 37 Metal4 tracks carries the twelve trim lines, the ten logic inputs and the nets that join the blocks. pcore stands high enough that its port lines lie in the channel, and the tracks of pcore's nets run straight into them, while the other tracks fill the gaps between them and end short of pcore. vdd enters pcore's TopMetal1 bar at its middle from the pin below it, and a separate TopMetal1 branch feeds the other blocks, so their current never flows in the bar. The drop from the pin to the bar, worked out in the script at the kit's high sheet resistance, is 54 uV at 440 uA, common to every unit. vss is a 6 um TopMetal1 trunk from its pin into nmirror's rail, and a ring of substrate ties on vss closes the IP. The outline is 598.0 um by 306.0 um, and signoff gives 183040 um2 as its area. pcore's units stack their three devices, so the array is twice as tall as it is wide, and the IP's height follows it. The area above nmirror is empty.

| pin | layer | edge | position (um) |
|---|---|---|---|
| vdd | TopMetal1 | bottom | x 529.66 to 535.66 |
| vss | TopMetal1 | bottom | x 173.04 to 179.04 |
| iref | Metal3 | top | x 343.34 to 344.34 |
| out | Metal4 | right | y 54.68 to 55.48 |
| outb | Metal4 | right | y 55.88 to 56.68 |
| range | Metal3 | bottom | x 229.4 to 229.8 |
| pd | Metal3 | bottom | x 230.4 to 230.8 |
| trim5 to trim0 | Metal3 | bottom | x 231.4 to 236.8, 0.4 um wide at a 1 um pitch |
| enb, swap | Metal3 | bottom | x 237.4 to 237.8, 238.4 to 238.8 |

out and outb sit side by side on the right edge, and iref on the top edge, 290 um or more from the logic pins. `make layout` also writes the LEF abstract build/lef/dayexcite.lef with Magic, whose first line names its generator, and `make lef` copies it into lef/dayexcite.lef, which is committed. The abstract keeps each pin on its own metal at the outline and covers every layer from GatPoly to TopMetal1 with one obstruction around the pins. signoff/dayexcite_top.toml signs the assembly off as one analog block: zero DRC errors, an LVS match against spice/dayexcite.spice with the four leaf netlists, the lef check, a rebuilt check that holds the committed LEF equal to the built one, and the function rows on the whole IP extracted at every corner. Its two planted faults leave the ng join open and control's vss riser out of the assembly script, and LVS catches both without a simulation.

## Commands

| command | what it does |
|---|---|
| `make sim` | runs every bench once at tt without mismatch samples, four at a time, and prints the table above for that corner. The rows over mismatch samples read "not run" there, and `make match` and `make check` run them |
| `make check` | runs the tests: pytest, `make layout`, `make centroid`, then `signoff run` whole on the four blocks' configurations and on signoff/dayexcite_top.toml, `make wired`, `signoff run` on signoff/dayexcite.toml, then counts how the operating points of those runs converged (`python3 -m dayexcite.convergence`, which fails when a run of the trim bench used ngspice's transient fallback), writes the datasheet's electrical table from that run into build/electrical.rst and prints signoff/pending |
| `make datasheet` | writes the datasheet's electrical table, doc/electrical.rst, from the sign-off runs that `make check` left in build/signoff and the records in results/ |
| `make compliance` | the compliance sweep at every corner with every block extracted, recorded in results/compliance.txt |
| `make range` | the range pin stepped into 10 kOhm parallel to 50 pF at every corner, recorded in results/range.txt |
| `make match` | 200 fixed-seed mismatch samples at tt on the schematic, recorded in results/match.txt with the sigma of both ranges and of their ratio |
| `make crossings` | each block's shortest bench where the specification's ranges cross (ss at 3.6 V and -40 C, ff at 3.0 V and 125 C, sf and fs at both temperature ends and both supplies), recorded in results/crossings.txt |
| `make release` | power-down released in the high range and then in the low range into 10 kOhm parallel to 50 pF at every corner, with the overshoot and settling of the pin current and of the load voltage in each range and the detector's margin on vcn, recorded in results/release.txt |
| `make model` | the model bench at every corner with every block extracted, recorded in results/model.txt with each corner's fitted parameters and its agreement with the transistors |
| `make predict` | a Pt1000 on the high range and a Pt10000 on the low range from -50 C to 850 C, as the model that `make model` fitted predicts them at every corner, recorded in results/predictions.txt with the temperature error after a gain calibration at 0 C and the noise from 0.1 Hz to 10 Hz, and drawn in doc/application_error.png and doc/application_noise.png |
| `make layout` | draws every block into build/layout/BLOCK.gds and extracts each flattened cell into build/layout/BLOCK.ext and the netlist build/layout/BLOCK.spice, then the assembly into build/layout/dayexcite.gds with its LEF in build/lef/, and fails on any Magic warning that the block's script does not account for (`make layout-BLOCK` draws one) |
| `make picture` | draws every block and the assembly and renders doc/layout_BLOCK.png for each, doc/layout_dayexcite.png for the whole IP |
| `make lef` | draws the assembly and copies its LEF abstract from build/lef/ into lef/dayexcite.lef, which is committed |
| `make wired` | writes build/wired/wired.spice, the benches' top level with the load of every net between blocks, from the extracted netlists that the sign-off runs of the blocks and the assembly leave in build/signoff; `make check` runs it after those runs, and the main configuration holds benches/wired.spice equal to it |
| `make wires` | runs the extraction of every block and the assembly through their configurations, then `make wired`, and copies the result into benches/wired.spice |
| `make pulse` | a 50 ns pulse on pd in each range at every corner, recorded in results/pulse.txt |
| `make share` | each block's share of the supply current at tt in both ranges, recorded in results/share.txt |
| `make plots` | draws the typical curves into doc/ (compliance.png, range.png, noise.png, match.png) from the run folders that the last `make compliance`, `make range` and `make match` and the model bench at tt left in build/signoff, and runs `make picture` |
| `make centroid` | checks that the centroids of groups D, LA, LB, HA and HB in the drawn array lie on the array centre, from build/layout/pcore.ext, and that nmirror's reference and diode sinks share a centroid, from build/layout/nmirror.ext |

Each target sets up its Python environment (.venv, from requirements.txt) first. The record targets compliance, range, crossings, release and model draw every block first and fail when a run simulated a block as a schematic or a row is unmet or unmeasured, because signoff sim itself exits 0 when a run fails. The match target runs on the schematic, as the specification asks. The predict target reads the model.json of each corner that `make model` left in build/signoff/dayexcite.sim.model/spec/model, and fails when one is missing or garbled. The test command is `make check`, and .ci/run calls it after installing the system packages it needs.

## Tools

We need ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with venv, and `signoff`, the sign-off command installed on our machines. The layout needs Magic 8.3, and its picture the klayout module of the Python at `$PYTHON_EXE`. `signoff run` ends with its verdict on the last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item stands in signoff/pending.

## Where things are

| folder | contents |
|---|---|
| spice/ | one block a file, hand-written except pcore.spice, which spice/pcore.py writes from pcore.plan |
| layout/ | the layout script of each block, their shared drawing procedures, and the script that renders a block's picture |
| lef/ | the LEF abstract of the assembled IP, copied there by `make lef` |
| benches/ | the ngspice testbenches, one a figure group, and benches/fixture.spice with the reference source |
| dayexcite/ | the measurements that .meas can't make (span, headroom, settling, phase margin), the model and its command bench, the sensor predictions, the results table, the tally of how a sign-off run's operating points converged, and the centroid check of the drawn array |
| signoff/ | the locked limits, our configurations (the whole source, each drawn block, and the corners that the blocks' configurations share) and the pending list |
| tests/ | pytest tests, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the datasheet with its plots, the design review table and the failures met on the way |
