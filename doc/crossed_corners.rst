Crossed corners
===============

The locked corners are tt, ss_cold and ff_hot. The specification's ranges also allow crossings of
them, and each block's shortest bench was run once at seven of these, outside CI, by ``make
crossings`` (configuration ``signoff/crossings/cunal_crossings.toml``, schematic cells with the
drawn and extracted delay bank):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_hot
     - ss
     - 1.62 V
     - 85 C
     - high
   * - ff_hot_low
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ff_cold_high
     - ff
     - 1.98 V
     - -20 C
     - low
   * - tt_rc_high, tt_rc_low
     - tt
     - 1.8 V
     - 27 C
     - high, low
   * - ss_rc_low
     - ss
     - 1.62 V
     - -20 C
     - low
   * - ff_rc_high
     - ff
     - 1.98 V
     - 85 C
     - high

The benches other than ``cp`` and ``startup`` ran on the sources after the coarse clock element
was given 18 units. ``cp`` and ``startup`` ran again after the pump was reworked, and their
figures below are from that second run. Three runs did not finish within their 30 minutes,
because CI ran beside them, and are marked "not finished". The line's own lock bench
(``dll_lock``, 21 runs of about ten minutes at these crossings) was not run.

.. list-table::
   :header-rows: 1
   :widths: 12 58 30

   * - Bench
     - Result
     - Rows missed
   * - ``pfd``
     - Reset pulse 95 to 182 ps (ss_hot worst), input skew at most 0.19 ps.
     - none
   * - ``cp``
     - Net charge 0.3 to 1.5 ps and match 0.7 to 2.0% at ss_hot and the tt and ff resistor
       crossings; see the next column for the rest.
     - pump_net_charge 7.07 ps at ff_cold_high and 5.01 ps at ff_hot_low (the low VCN of a fast
       corner, as at ff_hot -20 C); pump_current_match 2.40% at ff_rc_high
   * - ``startup``
     - Bias settles in 61 to 79 ns, IB_CP 9.6 to 14.5 uA, IB_FE 1.75 to 2.60 uA.
     - startup 1314 ns at ss_rc_low on the slow ramp
   * - ``fold``
     - 16 crossings a period at every crossing run, levels 0.75 V (ss_hot) to 1.05 V
       (ff_cold_high).
     - none; ss_rc_low not finished
   * - ``fold_load``
     - Crossing shift -0.20 to -0.32 ps, kickback at most 0.04 ps.
     - none; tt_rc_high and tt_rc_low not finished
   * - ``fine_bank``
     - One fine and two coarse transitions wherever it finished.
     - bank_step and bank_span at every crossing that finished: -13.2% (ss_hot) to +24.1%
       (ff_cold_high), as at the locked corners; tt_rc_low and ss_rc_low not finished
   * - ``arbiter``
     - Correct decisions at 0.7 and 0.9 V common mode at every crossing.
     - none (0.5 V lies below the input range and fails at the locked corners too)
   * - ``recharge``
     - 4.4 to 9.5 ns at both temperature ends.
     - none
   * - ``hit_cases``
     - Every case of review finding R5 as required (no early or ghost hit, one hit for each
       pair, the long pulse held).
     - none

The failing cases are open. The pump's net charge at the low VCN of the fast corners is the
same fault as at ff_hot -20 C and is described in the design notes. The cause of the slow
start-up at ss_rc_low is not found yet. The pump's new input branch carries a kit resistor, which
is at its low end there.
The bank step is the open row bank_step. No case was added as a row of the configuration yet,
and ``cp`` and ``startup`` at these crossings are listed here instead.
