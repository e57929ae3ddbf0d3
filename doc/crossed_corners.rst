Crossed corners
===============

The locked corners are tt, ss_cold and ff_hot. The specification's ranges also allow crossings of
them, and each block's shortest bench runs once at each of seven crossings, outside CI, through
``make crossings`` (configuration ``signoff/crossings/cunal_crossings.toml``, schematic cells with
the drawn and extracted delay bank):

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

Each bench runs at the crossing's own temperature, so the rows that sweep the temperature at the
locked corners (``stage_spacing``) are judged once there. The table that ``measure/crossings.py``
leaves in ``build/crossings/table.md`` holds signoff's verdict on every row at every crossing. A
row that the configuration holds at fewer corners (``word_zero``, ``lock_release_phase`` at tt) is
counted only at the crossings of its own process.

Results
-------

The benches ran on the sources of 27a9116 first. Two crossings failed in a way that could be
mended (below), and ``dll_step``, ``dll_lock``, ``cp``, ``startup``, ``recharge``, ``hit_cases``
and ``pfd`` ran again on the mended sources of 0247dba. The figures of those benches are from the
second run. ``fine_bank``, ``fold``, ``fold_load``, ``word_timing`` and ``arbiter`` hold none of
the mended cells and are from the first run.

.. list-table::
   :header-rows: 1
   :widths: 12 58 30

   * - Bench
     - Result
     - Rows missed
   * - ``dll_lock``
     - Lock from power-up in 222 to 384 ns, static phase error 0.15 to 11.4 ps (ss_rc_low), line delay 0.997 to 1.002 T. With DLL_RST released at 0.05, 0.55 and 0.8 of a period the line locks within 318 ns at every crossing but ss_hot, where the release at 0.8 leaves it off lock at the end of the 450 ns run (the row is held at tt alone, as the locked corners run one phase). Worst stage against the mean 1.33 to 3.45 ps.
     - stage_spacing at ff_hot_low (2.10 ps), ff_cold_high (3.02 ps), tt_rc_low (2.15 ps) and ff_rc_high (3.45 ps), as at the locked corners
   * - ``dll_step``
     - Overshoot after the 30 ps step 0% (ss_hot, tt_rc_high) to 3.6% (tt_rc_low).
     - none
   * - ``pfd``
     - Reset pulse 91 to 176 ps (ss_hot worst), input skew at most 0.19 ps.
     - none
   * - ``cp``
     - Current match 0.73 to 1.61%. Net charge at the crossing's own supply 0.36 ps (tt_rc_high) to 11.7 ps (ss_rc_low); the row ``pump_net_charge_ends`` adds both supply ends at the crossing's temperature.
     - pump_net_charge at ff_hot_low (5.01 ps), ff_cold_high (7.07 ps) and ss_rc_low (11.7 ps); pump_net_charge_ends also at ss_hot (4.79 ps at 1.98 V), tt_rc_high (7.59 ps at 1.98 V) and tt_rc_low (4.57 ps)
   * - ``startup``
     - Bias settles in 65 to 81 ns from the supply's 95% point, IB_CP 9.6 to 14.5 uA, IB_FE 1.76 to 2.62 uA.
     - none
   * - ``fold``
     - 16 crossings a period at every crossing, levels 0.75 V (ss_hot) to 1.05 V (ff_cold_high).
     - none
   * - ``fold_load``
     - Crossing shift -0.20 to -0.32 ps, kickback at most 0.04 ps.
     - none
   * - ``fine_bank``
     - Bank step -19.2% (ss_rc_low) to +24.2% (ff_cold_high) against T/512, span -6.1 to
       +7.7 LSB.
     - bank_step and bank_span at every crossing, as at the locked corners
   * - ``arbiter``
     - Correct decisions at 0.7 and 0.9 V common mode at every crossing. At 0.5 V, below the
       input range, only ff_hot_low and ff_rc_high decide correctly, as at the locked corners.
     - none (no row)
   * - ``word_timing``
     - No word off, early or missing at any crossing, judged at the latest count change plus
       setup and at the earliest less hold; count-delay margin 338 ps (ss_rc_low) to 691 ps
       (tt_rc_low). The word offset at the latest change is -1 and +2 LSB at tt_rc_high and
       tt_rc_low, and is printed only elsewhere (+36 to +42 LSB at ss, -23 to +4 LSB at ff).
     - none
   * - ``recharge``
     - 3.4 to 7.2 ns.
     - none
   * - ``hit_cases``
     - Every case of review finding R5 as required at every crossing (no early or ghost hit, one hit for each pair, the long pulse held).
     - none (no row)

Mended
------

- At tt_rc_low the first run's ``dll_step`` stopped because the loop still rang before the step,
  and at ff_hot the locked row ``stability`` was missed at 10.17%. vtoi's VBN and VBP branches now
  run at twice the current (design notes, crossed corners), and the step run overshoots by 3.6%
  at tt_rc_low and by 6.8% and 5.9% at tt and ff_hot (CI run of 0247dba).
- At ss_rc_low the front-end bias current settled 1314 ns after the slow supply ramp's 95% point.
  The front end's IB_FE mirror is now four times as wide (design notes, crossed corners), and the
  bias settles in 73 ns there.

Neither case can be a row of the configuration, because signoff's ``at`` sets the supply and the
temperature but not the resistors and capacitors, so both stay in this table.

Open
----

- The pump's net charge is missed at the fast corner's low VCN, at -20 C and at 1.62 V. The new
  row ``pump_net_charge_ends`` holds it at both temperature ends and both supply ends of every
  corner, and is pending as ``cunal:spec:pump_net_charge_ends``. At ss_rc_low, which no row can
  reach, it is listed in ``signoff/pending`` as ``crossings:pump_net_charge:ss_rc_low``.
- The stage spacing and the bank step fail as at the locked corners and are listed in
  ``signoff/pending`` under ``crossings:``, next to their own rows.
- The release at 0.8 of a period does not lock within 450 ns at ss_hot. The row is held at tt
  alone, where the CI run of 0247dba locks at all three phases in 251 to 255 ns, so this case is
  listed as ``crossings:lock_release_phase:ss_hot``. In the first run, before vtoi's bias branches
  were doubled, the release at 0.55 failed at tt_rc_low, as it had at tt in earlier CI runs.
