dayexcite datasheet
===================

dayexcite is a two-range excitation current source for RTDs and resistive bridges in IHP SG13G2, built from the kit's sg13_hv MOS devices only. It sources 20 uA (range low) or 200 uA (range high) from a 10 uA reference that is sunk into the iref pin. Every mirror is a high-swing cascode, so the current holds within 0.2% from 0.1 V above ground to 0.8 V below the supply. The output array pcore is drawn, and every figure of the whole source below is simulated with pcore extracted from its layout unless it says otherwise.

Design
------

An NMOS high-swing cascode mirror copies the reference into four sinks. Two feed the PMOS diode stack, one the PMOS cascode bias diode and one the feed of the NMOS cascode bias. The PMOS array mirrors the diode stack into 2 L units for the low range, and 18 H units more for the high range. A start-up follower leaves the self-biased loop's dead state, and the control block switches the H gates and powers the source down.

.. code-block:: text

     vdd ----+-----------------+----------------------+-------------------+
             |                 |                      |                   |
           [MPB]         [diode stack]        [2 L + 18 H units]      [feed pair]
           vcp diode      2 units, pgd=pg      pg, pgh (range) --> out  nbias
             |                 |                      |                   |
             +-- vcp --------- | ---------------------+                   v vcn diode
             |                 |                                          |  + start-up
     iref -->[reference]   [2 sinks]     [1 sink]     [1 sink]            |
     10 uA    nmirror: NMOS high-swing cascode mirror, cascodes on vcn    |
             |                 |            |            |                |
     vss ----+-----------------+------------+------------+----------------+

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
   * - out, iref, range, pd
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
   * - Output voltage (compliance window)
     - 0.1
     -
     - vdd - 0.8
     - V

Electrical characteristics
--------------------------

Min and max span the five corners of the sign-off run (tt at 3.3 V and 27 C, slow_cold at 3.0 V and -40 C, slow_hot at 3.0 V and 125 C, fast_cold at 3.6 V and -40 C, fast_hot at 3.6 V and 125 C), and typ is tt. The sources are these runs.

.. list-table:: Runs
   :header-rows: 1

   * - Name
     - Run
     - Netlist
   * - sign-off
     - `signoff run signoff/dayexcite.toml` as `make check` and CI make it
     - pcore extracted, nmirror, nbias and control schematic
   * - compliance
     - `make compliance`, results/compliance.txt
     - pcore extracted, the others schematic
   * - release
     - `make release`, results/release.txt
     - pcore extracted, the others schematic
   * - match
     - `make match`, 200 samples at tt, results/match.txt
     - schematic
   * - model
     - `make model`, results/model.txt
     - model fitted to block simulations with pcore extracted
   * - array
     - `signoff run signoff/pcore.toml`
     - extracted layout of pcore alone

.. list-table::
   :header-rows: 1
   :widths: 30 26 8 8 8 10 10

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Run
   * - Output current, low range
     - out at 1.0 V into 10 kOhm
     - 19.98
     - 19.99
     - 20.01
     - uA
     - sign-off
   * - Output current, high range
     - out at 1.0 V into 10 kOhm
     - 199.8
     - 199.9
     - 199.9
     - uA
     - sign-off
   * - Range ratio
     - out at 1.0 V
     - 9.995
     - 10.00
     - 10.00
     -
     - sign-off
   * - Flatness, low range
     - out from 0.1 V to vdd - 0.8 V, spread in % of 20 uA
     - 0.0089
     - 0.0196
     - 0.0706
     - %
     - sign-off
   * - Flatness, high range
     - as above, in % of 200 uA
     - 0.0089
     - 0.0196
     - 0.0705
     - %
     - sign-off
   * - Headroom of the output stack
     - vdd less the highest output voltage within 0.1% of the 1.0 V value
     - 0.336
     - 0.394
     - 0.488
     - V
     - compliance
   * - Output resistance, low range
     - out at 1.0 V
     -
     - 2.07
     -
     - GOhm
     - sign-off
   * - Off current
     - pd high
     - 0.0001
     - 0.038
     - 11.0
     - nA
     - sign-off
   * - Supply current beyond the output
     - both ranges
     -
     - 50.0
     -
     - uA
     - sign-off
   * - Output current noise, low range
     - 1 kHz
     -
     - 12.1
     -
     - pA/rtHz
     - sign-off
   * - Output current noise, low range
     - 0.1 Hz to 10 Hz, rms
     - 1.07
     - 1.10
     - 1.11
     - nA
     - model
   * - Output current noise, high range
     - 0.1 Hz to 10 Hz, rms
     - 8.63
     - 8.99
     - 9.08
     - nA
     - model
   * - Range change settling, low to high
     - into 10 kOhm parallel to 50 pF, to 0.1%
     - 3.70
     - 3.72
     - 3.73
     - us
     - sign-off
   * - Range change settling, high to low
     - as above
     - 4.60
     - 4.64
     - 4.64
     - us
     - sign-off
   * - Start-up time
     - supply ramp, late reference or power-down release, slowest of the three
     - 11.1
     - 11.2
     - 11.3
     - us
     - sign-off
   * - Phase margin of the diode loops
     - both loops, both ranges
     - 67.9
     - 68.6
     - 69.5
     - deg
     - sign-off
   * - Supply sensitivity
     - out at 1.0 V, vdd from 3.5 V to 3.6 V
     - 205
     - 205
     - 240
     - ppm/V
     - sign-off
   * - Supply sensitivity
     - out at 1.0 V, vdd from 3.0 V to 3.1 V
     - 270
     - 285
     - 350
     - ppm/V
     - sign-off
   * - Supply sensitivity
     - out at 0.2 V, vdd from 3.5 V to 3.6 V
     - 1055
     - 1411
     - 1726
     - ppm/V
     - sign-off
   * - Output current sigma, low range
     - 30 fixed-seed samples at tt
     -
     - 0.117
     -
     - uA
     - sign-off
   * - Output current sigma, low range
     - 200 fixed-seed samples at tt
     -
     - 0.120
     -
     - uA
     - match
   * - Output current sigma, high range
     - 200 fixed-seed samples at tt
     -
     - 1.01
     -
     - uA
     - match
   * - Range ratio sigma
     - 200 fixed-seed samples at tt
     -
     - 0.0236
     -
     -
     - match
   * - Pin current overshoot at power-down release
     - high range into 10 kOhm parallel to 50 pF
     - 122
     - 177
     - 198
     - %
     - release
   * - Pin current settling after release
     - as above, to 0.1%
     - 1.48
     - 1.58
     - 1.80
     - us
     - release
   * - Load voltage overshoot at power-down release
     - as above
     - 0
     - 3.98
     - 3.98
     - %
     - release
   * - Load voltage settling after release
     - as above, to 0.1%
     - 3.13
     - 3.34
     - 3.43
     - us
     - release
   * - Model against transistors, low range
     - largest difference over the window, in % of 20 uA
     - 0.0004
     - 0.0032
     - 0.0162
     - %
     - model
   * - Model against transistors, high range
     - as above, in % of 200 uA
     - 0.0005
     - 0.0032
     - 0.0162
     - %
     - model
   * - Area of the drawn array pcore
     - with its dummy ring, the cascode bias diode and the substrate tie ring
     -
     - 17193
     -
     - um2
     - array

The supply sensitivity with the output at 0.2 V rises near 3.6 V because the L units' output cascodes then carry 3.1 V and their avalanche current grows. The flatness rows bound it. The pin current's overshoot at power-down release is large because the bias nets come up in the wrong order, ng first and vcn after it, and the array briefly sources up to 554 uA at tt. The 50 pF load takes most of that charge, so the load voltage overshoots at most 4%. This is an open finding of our design review, with no fix yet. The blocks other than pcore are not drawn, so the area of the whole source is not known yet.

Typical curves
--------------

.. figure:: compliance.png

   Output current against output voltage at every corner, both ranges, pcore extracted (`make compliance`).

.. figure:: range.png

   Range change into 10 kOhm parallel to 50 pF at tt, pcore extracted (`make range`).

.. figure:: noise.png

   Output current noise of both ranges at tt, the .noise run of the model bench with its white plus 1/f fit (`make model`).

.. figure:: match.png

   Low range output current, high range output current and their ratio over the 200 mismatch samples of `make match` at tt, schematic.

.. figure:: layout.png

   The drawn array pcore, with D and L as a cross-coupled quad at the centre, H point-symmetric around it, a ring of dummies and the substrate tie ring outside it all (`make picture`).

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
     - -99.5 mK
     - -99.5 mK
     - 11.5 / 75.9 mK
     - 14.1 / 93.1 mK
   * - slow_cold
     - -33.3 mK
     - -33.3 mK
     - 11.4 / 75.1 mK
     - 14.0 / 92.6 mK
   * - slow_hot
     - -30.0 mK
     - -65.3 mK
     - 11.6 / 76.7 mK
     - 14.2 / 93.9 mK
   * - fast_cold
     - -468 mK
     - -469 mK
     - 11.0 / 72.9 mK
     - 13.6 / 89.9 mK
   * - fast_hot
     - -283 mK
     - -350 mK
     - 11.3 / 74.4 mK
     - 13.8 / 91.0 mK

The error grows with temperature because the current falls by up to 0.04% (fast_cold) as the sensor's voltage rises from 0.16 V to 0.78 V, most of it near the bottom of the window where the output cascodes carry the most voltage, and a calibration at 0 C leaves that slope in. A second calibration point at the top of the range would remove most of it. The noise is the mirrors' flicker noise, about 55 ppm rms of the range current in that band, far above the sensor's own 0.016 mK rms (Pt1000) at 0 C. A ratiometric reading, in which the same current also drives a reference resistor, cancels both the slope's gain part and this noise. Peak-to-peak is 6.6 times rms.

.. figure:: application_error.png

   Temperature error of both sensors at every corner, after a gain calibration at 0 C (`make predict`, model).

.. figure:: application_noise.png

   Noise of both sensors from 0.1 Hz to 10 Hz, from the output current and from the sensor itself (`make predict`, model from .noise).
