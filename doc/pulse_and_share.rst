Short pulses on pd
------------------

pd is a static pin. Even a short pulse on it powers the source down, and control then runs the whole release order again before the current comes back. We drove pd through 1 kOhm with a pulse 50 ns wide at half supply and 5 ns edges, while the source sat settled in either range into 10 kOhm parallel to 50 pF. The pin current falls under 1% of its value within 54 ns of the pulse's start and stays there for 3.2 us to 5.2 us. It is back within 0.1% of its settled value 3.8 us to 7.4 us after the pulse starts, about as long as `make release` reads after a long power-down. Its least value in that time is negative, because the steps of the bias nets at the pulse's edges and at the release couple briefly into the pin. The figures at each corner are from `make pulse` (results/pulse.txt), with every block extracted. The row pulse_back of the sign-off run holds the longer of both ranges to 20 us.

.. list-table:: A 50 ns pulse on pd, into 10 kOhm parallel to 50 pF
   :header-rows: 1

   * - Corner
     - Low range, back within 0.1%
     - Low range, least pin current
     - High range, back within 0.1%
     - High range, least pin current
   * - tt
     - 5.04 us
     - -3.28 uA
     - 5.71 us
     - -10.1 uA
   * - slow_cold
     - 4.17 us
     - -4.29 uA
     - 5.09 us
     - -10.1 uA
   * - slow_hot
     - 7.13 us
     - -1.96 uA
     - 7.44 us
     - -7.73 uA
   * - fast_cold
     - 3.84 us
     - -4.49 uA
     - 4.79 us
     - -14.7 uA
   * - fast_hot
     - 6.66 us
     - -1.72 uA
     - 6.99 us
     - -9.71 uA

Supply current by block
-----------------------

At tt with the output at 1.0 V the source draws 72.83 uA in the low range and 252.72 uA in the high range. The output current aside, it draws 52.85 uA in either range. The table gives each block's share, read at an operating point in each range from a zero-volt source in each block's vdd port. The figures are from `make share` (results/share.txt), with every block extracted. pcore carries the output current besides its diode stack and its vcp diode. nmirror's share is the trim ladder's legs that go to vdd at code 0, and control's is the vcn detector's load. Those two add 2.86 uA.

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
     - 49.97 uA
     - 229.85 uA
     - output, diode stack and vcp diode
   * - control
     - 1.82 uA
     - 1.82 uA
     - vcn detector load
   * - Supply
     - 72.83 uA
     - 252.72 uA
     -
   * - Output
     - 19.99 uA
     - 199.87 uA
     -
   * - Supply less output
     - 52.85 uA
     - 52.85 uA
     -
