dayexcite datasheet
===================

dayexcite is a two-range excitation current source for RTDs and resistive bridges in IHP SG13G2, built from the kit's sg13_hv MOS devices only. It sources 20 uA (range low) or 200 uA (range high) from a 10 uA reference that is sunk into the iref pin. Every mirror is a high-swing cascode, so the current holds within 0.2% from 0.1 V above ground to 0.8 V below the supply. All four blocks are drawn and assembled, and every figure of the whole source below is simulated with every block extracted from its layout and the wiring between the blocks taken from the assembly's extraction, unless it says otherwise.

Design
------

An NMOS high-swing cascode mirror copies the reference into five sinks. Two feed the PMOS diode stack, one the PMOS cascode bias diode MPB, one the steering bias diode MPQ and one the feed of the NMOS cascode bias. The PMOS array mirrors the diode stack into two sets of units, A and B, each of 2 L units for the low range and 18 H units more for the high range. Every unit has two cascodes, one to out and one to outb, on the steering nets vcs and vcx, and control joins one of them to MPQ's bias and pulls the other to vdd. Set A reaches out and set B outb, or the other way round while swap is high, and set B is off while enb is low. A start-up follower leaves the self-biased loop's dead state, and the control block switches the H gates, set B's gates and the steering nets, and powers the source down. A current-divider ladder in nmirror, fed from ng like a unit, steers a fraction of a unit into the diode stack or takes it off the reference, which trims both ranges together by one static code.

.. code-block:: text

     vdd ----+------------+-----------------+--------------------+--------------------+-------------+
             |            |                 |                    |                    |             |
           [MPB]        [MPQ]         [diode stack]    [set A: 2 L + 18 H]  [set B: 2 L + 18 H]  [feed pair]
           vcp diode    vcq diode      2 units, pgd=pg   pg, pgh              pgb, pghb           nbias
             |            |                 |             straight and crossed cascodes on      |
             |            +-- vcq --> control: vcs, vcx   vcs and vcx, to out and outb          v vcn diode
             |            |                 |                    |                    |         |  + start-up
     iref -->[reference]  [1 sink]    [2 sinks]    [1 sink]    [1 sink]                         |
     10 uA    nmirror: NMOS high-swing cascode mirror, cascodes on vcn                          |
             |            |                 |            |        |                             |
     vss ----+------------+-----------------+------------+--------+-----------------------------+

.. list-table:: Pins
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 3.0 V to 3.6 V
   * - iref
     - input
     - 10 uA reference current sunk into the chip
   * - out
     - output
     - 20 uA or 200 uA sourced, compliance 0.1 V to vdd - 0.8 V
   * - range
     - input
     - 3.3 V CMOS, high selects 200 uA
   * - pd
     - input
     - 3.3 V CMOS, high turns the source off
   * - trim5 to trim0
     - input
     - 3.3 V CMOS, static, a two's complement trim code with trim5 its sign, all low for the untrimmed source
   * - outb
     - output
     - the second output, the same current and window as out while enb is high, held at vss by a shunt while enb is low
   * - enb
     - input
     - 3.3 V CMOS, high turns set B on
   * - swap
     - input
     - 3.3 V CMOS, while enb is high, high sends set A to outb and set B to out, ignored while enb is low

With enb and swap low and outb open, dayexcite is the single-output source, and the specification's rows are judged that way.

Absolute maximum ratings
------------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Limit
     - Note
   * - vdd to vss
     - 3.6 V
     - At 3.6 V with the output at 0.1 V the output cascode carries 3.3 V from source to drain, above the 3.0 V VDS_MAX of the kit's model card, which gives no warning there. The kit rates its sg13_hv devices for 3.3 V operation. We hold the source to the top of its supply range and no higher.
   * - out, outb, iref, range, pd, enb, swap
     - vss to vdd
     - There is no protection on any pin. The level above adds it.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 3.0
     - 3.3
     - 3.6
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - Reference current into iref, source impedance 100 MOhm parallel to 2 pF
     -
     - 10
     -
     - uA
   * - Output voltage (compliance window), out and outb
     - 0.1
     -
     - vdd - 0.8
     - V

Electrical characteristics
--------------------------

Min and max span the five corners of the sign-off run (tt at 3.3 V and 27 C, slow_cold at 3.0 V and -40 C, slow_hot at 3.0 V and 125 C, fast_cold at 3.6 V and -40 C, fast_hot at 3.6 V and 125 C), and typ is tt, unless the conditions name mismatch samples, whose least and greatest value stand as min and max. Every line is at trim code 0 unless it says otherwise. The table and the runs it names are written by `make datasheet` from the sign-off run and the records in results/.

.. include:: electrical.rst

The supply sensitivity with the output at 0.2 V rises near 3.6 V because the L units' output cascodes then carry 3.1 V and their avalanche current grows. The flatness rows bound it.

Trim
----

The six trim pins carry a code from -32 to 31 in two's complement, with trim5 as the sign. The code scales the current into the PMOS diode stack, so it moves both ranges by the same fraction, about 0.1% a code. A ladder in nmirror divides the current of one unit after Bult and Geelen. Every device in it is the same 5 um by 8 um finger with its gate on ng, at the unit's length and overdrive, so its fractions hold over temperature and supply. Bits 4 to 0 steer legs of 16, 8, 4, 2 and 1 steps into pgd, and the sign bit steers a leg of 16 steps into iref, where it takes them off the reference unit. A leg that is not steered goes to vdd through its own switch. Either switch holds the leg's drain well above what its top finger needs, so the division stays exact, and no switch sits in a unit mirror's current. The steps below code 0 come out about 3% smaller than those above it, because the reference unit then carries the sign leg as well. The ladder adds about 1 uA to the supply current at every code.

We trim once, at 27 C and 3.3 V, to the code that brings the low range at 1.0 V nearest 20 uA. The trim bench (benches/trim.sp) climbs every code at the run's own corner, finds that code for each mismatch sample, and moves the trimmed part to -40 C and 125 C at 3.0 V and at 3.6 V. Its figures from the sign-off run stand in the electrical table above, from the step and the range of the trim to the drift that it adds.

A trimmed part still drifts, because the error that the trim takes out is mostly threshold mismatch, whose effect on the current changes with temperature, and a fixed ratio cannot follow it. The trim itself adds almost nothing to that drift.

Power-down and release
----------------------

A high level on pd turns the source off. control pulls ng and vcn to vss and pg, vcp, set B's gates and both steering nets to vdd, and each output then sources only the off current in the table above.

On release the bias nets must come up in order. vcn can rise only through the feed sink and the start-up follower, so control holds the pg pull-up on until a detector on vcn sees the NMOS side up, and then lets pg come down over a few microseconds, by which time ng is back at its working value. Released into 10 kOhm parallel to 50 pF, the pin current overshoots its final value by at most 0.0037% in the high range and 0.015% in the low range, and settles to 0.1% within 4.8 us to 7.9 us of the release, and the load voltage within 6.9 us to 9.5 us, over the five corners. vcn then sits 0.38 V to 0.63 V above the level at which the detector let go. These figures are from `make release` (results/release.txt), with every block extracted, enb and swap low and outb open, and the wiring between them from the assembly's extraction. The start-up time in the table includes a release.

Short pulses on pd
------------------

pd is a static pin. Even a short pulse on it powers the source down, and control then runs the whole release order again before the current comes back. We drove pd through 1 kOhm with a pulse 50 ns wide at half supply and 5 ns edges, while the source sat settled in either range into 10 kOhm parallel to 50 pF. The pin current falls under 1% of its value within 54 ns of the pulse's start and stays there for 3.4 us to 5.3 us. It is back within 0.1% of its settled value 4.8 us to 7.8 us after the pulse starts, about as long as `make release` reads after a long power-down. Its least value in that time is negative, because the steps of the bias nets at the pulse's edges and at the release couple briefly into the pin. The figures at each corner are from `make pulse` (results/pulse.txt), with every block extracted, enb and swap low and outb open, and the wiring between them from the assembly's extraction. The row pulse_back of the sign-off run holds the longer of both ranges to 20 us.

.. list-table:: A 50 ns pulse on pd, into 10 kOhm parallel to 50 pF
   :header-rows: 1

   * - Corner
     - Low range, back within 0.1%
     - Low range, least pin current
     - High range, back within 0.1%
     - High range, least pin current
   * - tt
     - 5.77 us
     - -3.15 uA
     - 6.07 us
     - -3 uA
   * - slow_cold
     - 5.09 us
     - -2.75 uA
     - 5.49 us
     - -2.54 uA
   * - slow_hot
     - 7.61 us
     - -1.76 uA
     - 7.78 us
     - -1.55 uA
   * - fast_cold
     - 4.78 us
     - -5.24 uA
     - 5.17 us
     - -4.37 uA
   * - fast_hot
     - 7.17 us
     - -2.16 uA
     - 7.30 us
     - -1.48 uA

Supply current by block
-----------------------

At tt with the output at 1.0 V the source draws 82.83 uA in the low range and 262.71 uA in the high range, with enb and swap low and outb open. The output current aside, it draws 62.84 uA in either range. The table gives each block's share, read at an operating point in each range from a zero-volt source in each block's vdd port. The figures are from `make share` (results/share.txt), with every block extracted and the wiring between them from the assembly's extraction. pcore carries the output current besides its diode stack and its two bias diodes, MPB and MPQ, 10 uA each. nmirror's share is the trim ladder's legs that go to vdd at code 0, and control's is the vcn detector's load. Those two add 2.86 uA. With enb high, set B's current leaves through outb, and the supply current less both outputs is the same (the electrical table).

.. list-table:: Supply current by block at tt, output at 1.0 V
   :header-rows: 1

   * - Block
     - Low range
     - High range
     - What draws it
   * - nmirror
     - 1.04 uA
     - 1.04 uA
     - trim ladder legs to vdd
   * - nbias
     - 20.01 uA
     - 20.01 uA
     - feed diode and its copy into the vcn diode
   * - pcore
     - 59.96 uA
     - 239.84 uA
     - output, diode stack, vcp and vcq diodes
   * - control
     - 1.82 uA
     - 1.82 uA
     - vcn detector load
   * - Supply
     - 82.83 uA
     - 262.71 uA
     -
   * - Output
     - 19.99 uA
     - 199.87 uA
     -
   * - Supply less output
     - 62.84 uA
     - 62.84 uA
     -

Typical curves
--------------

.. figure:: compliance.png

   Output current against output voltage at every corner, both ranges, every block extracted (`make compliance`).

.. figure:: range.png

   Range change into 10 kOhm parallel to 50 pF at tt, every block extracted (`make range`).

.. figure:: noise.png

   Output current noise of both ranges at tt, the .noise run of the model bench with its white plus 1/f fit (`make model`).

.. figure:: match.png

   Low range output current, high range output current and their ratio over the 200 mismatch samples of `make match` at tt, schematic.

Layout
------

The IP is drawn in the kit's metal stack up to TopMetal1 and delivered as one block, its assembled layout with the LEF abstract lef/dayexcite.lef as a view for the chip above. The outline is 598.0 um by 306.0 um, 183040 um2 by signoff's count, and a ring of substrate ties on vss runs inside it. Every pin sits on metal at the outline's edge, with out and outb side by side on the right edge, far from the logic pins along the bottom. pcore's units stack their three devices, so the array is twice as tall as it is wide, and the area above nmirror is empty.

.. list-table:: Pins at the outline, in um from its lower left corner
   :header-rows: 1

   * - Pin
     - Layer
     - Edge
     - Position
   * - vdd
     - TopMetal1
     - bottom
     - x 529.66 to 535.66
   * - vss
     - TopMetal1
     - bottom
     - x 173.04 to 179.04
   * - iref
     - Metal3
     - top
     - x 343.34 to 344.34
   * - out
     - Metal4
     - right
     - y 54.68 to 55.48
   * - outb
     - Metal4
     - right
     - y 55.88 to 56.68
   * - range
     - Metal3
     - bottom
     - x 229.4 to 229.8
   * - pd
     - Metal3
     - bottom
     - x 230.4 to 230.8
   * - trim5 to trim0
     - Metal3
     - bottom
     - x 231.4 to 236.8, 0.4 um wide at a 1 um pitch
   * - enb, swap
     - Metal3
     - bottom
     - x 237.4 to 237.8, 238.4 to 238.8

.. list-table:: Drawn area of each block, from signoff's count in the sign-off runs of each block's configuration
   :header-rows: 1

   * - Block
     - Area (um2)
   * - pcore
     - 36539
   * - nmirror
     - 26310
   * - nbias
     - 405
   * - control
     - 4981
   * - dayexcite, assembled
     - 183040

.. figure:: layout_dayexcite.png

   The assembled IP, with pcore at the right, control against its left side, nbias beside control, nmirror above them, and the channel of wires between them (`make picture`).

.. figure:: layout_pcore.png

   The drawn array pcore, 8 by 9 units of three stacked devices, with D, LA and LB around the centre, HA and HB alternating in point-symmetric pairs around them, a ring of dummies and the substrate tie ring outside it all (`make picture`).

.. figure:: layout_nmirror.png

   nmirror, with its six unit stacks in one row between dummy units, the reference between the two diode sinks, and the trim ladder in two rows of alike fingers below them with its switches along the bottom edge (`make picture`).

.. figure:: layout_nbias.png

   nbias, with its feed pair interdigitated between two dummy fingers, the bias diode and the start-up follower beside it (`make picture`).

.. figure:: layout_control.png

   control, with one PMOS row above one NMOS row, the trim drivers at the left, the range and power-down switches and the release capacitor in the middle, and the second output's logic, latches and switches at the right (`make picture`).

Application
-----------

We put a platinum sensor to IEC 60751 straight from out to ground, a Pt1000 on the high range and a Pt10000 on the low range, from -50 C to 850 C, so the output moves from 0.16 V to 0.78 V. The reading takes the sensor's resistance as its voltage over the current measured once at 0 C. The current's own change over that voltage range then gives the temperature errors below, and the output current noise from 0.1 Hz to 10 Hz gives the noise. Both are model figures of `make predict` (results/predictions.txt), from the model that `make model` fitted at each corner, and the noise figures come from its .noise fit.

.. list-table:: Model figures at 850 C, the worst point, and at 0 C
   :header-rows: 1

   * - Corner
     - Pt1000 error at 850 C
     - Pt10000 error at 850 C
     - Pt1000 noise at 0 C, rms / peak-to-peak
     - Pt10000 noise at 0 C, rms / peak-to-peak
   * - tt
     - -99.9 mK
     - -103 mK
     - 11.5 / 76.0 mK
     - 14.1 / 93.2 mK
   * - slow_cold
     - -33.3 mK
     - -33.3 mK
     - 11.4 / 75.2 mK
     - 14.0 / 92.7 mK
   * - slow_hot
     - -34.3 mK
     - -107 mK
     - 11.6 / 76.9 mK
     - 14.2 / 94.0 mK
   * - fast_cold
     - -472 mK
     - -509 mK
     - 11.1 / 73.0 mK
     - 13.6 / 90.0 mK
   * - fast_hot
     - -333 mK
     - -848 mK
     - 11.3 / 74.6 mK
     - 13.8 / 91.1 mK

The error grows with temperature because the current falls by up to 0.07% (the Pt10000 at fast_hot) as the sensor's voltage rises from 0.16 V to 0.78 V, most of it near the bottom of the window, where the output cascodes carry the most voltage and the crossed cascodes of set B, their gates at vdd, leak the most, and a calibration at 0 C leaves that slope in. A second calibration point at the top of the range would remove most of it. The noise is the mirrors' flicker noise, about 55 ppm rms of the range current in that band, far above the sensor's own 0.016 mK rms (Pt1000) at 0 C. A ratiometric reading, in which the same current also drives a reference resistor, cancels both the slope's gain part and this noise. Peak-to-peak is 6.6 times rms.

.. figure:: application_error.png

   Temperature error of both sensors at every corner, after a gain calibration at 0 C (`make predict`, model).

.. figure:: application_noise.png

   Noise of both sensors from 0.1 Hz to 10 Hz, from the output current and from the sensor itself (`make predict`, model from .noise).
