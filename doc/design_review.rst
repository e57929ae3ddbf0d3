Design review
=============

The plan was reviewed before design by reviewers who had no part in it. They worked concrete
cases through the plan by hand and reported only faults they could show. The table keeps every
finding with its failing case, its severity, the fix and the test or run that covers it. A
second reading of the plan added the cases C1 to C5 below it. Figures quoted here come from
the schematic; the run that made each is named in the datasheet in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The fine window meets the wrong fold edge because the fold delay is plain logic, and a
       stop just before a period boundary needs a borrow that the plan lacked (64 to 512 LSB
       wrong).
     - Serious
     - Coarse arbiters sample the taps through a replica of the fold path, clocked by a
       mid-window coarse_clock element, so k is m or m+1. Signed fine time with carry and
       borrow.
     - ``fine_bank`` and the ``channel`` bench's block run print ``window_offset_c``: 0.50 at
       tt, 0.58 at ss_cold, 0.50 at ff_hot (temperature ends not run yet).
       ``tests/logic/tb_decode.sv`` (run by ``tests/test_logic.py``) checks stops at 0.1 to 0.9
       tau and at 5 ps either side of every coarse crossing with the coarse bits forced both
       ways, for c of 0.15, 0.5 and 0.85. The ``channel`` boundary stop is placed from delays
       measured at tt, not yet at each corner (see C5).
   * - R2
     - The loop locks rising edges only, so a stage rise-fall difference makes a sawtooth of
       fold crossings, and clk_rx duty error leaves both fold outputs at one rail.
     - Serious
     - Both inverters of every stage starved, VCP mirrored from VCN, equal loads on every line
       node, clk_rx an even chain of equal inverters. Bound: 2 ps.
     - ``dll_lock`` prints ``fall_error_ps``. ``fold`` prints the 16 crossing errors, their
       worst (``fold_edge_error_ps``) and the crossing levels at every corner. The channel
       stops in slots 7 and 8 at ss_cold and ff_hot are not placed yet.
   * - R3
     - A restoring inverter in the bank element makes the step track tau minus an untracked
       delay, -13% to -31% at ss_cold.
     - Serious
     - The bank element is the line's own fully starved pair with unit loads on its first
       node.
     - ``fine_bank`` prints ``step_error_pct`` and ``step_residual_ps`` at every corner.
       ``missing_codes`` needs the linearity bench, which is not built yet.
   * - R4
     - A reset delay window of 0.5 T to 0.8 T is infeasible over the corners, and its slow end
       starves the charge pump.
     - Serious
     - No floor. Minimum delay at most 0.6 T at ss, maximum above 1.25 T at ff, VCN at lock
       0.5 V from either rail.
     - ``dll_lock`` prints ``delay_reset_periods`` and ``vcn_lock_v`` (0.64 T at ss_cold, over
       the bound). The charge-pump sweep of
       up and down current against VCN and the run with the reset delay forced to 1.02 T are
       not built yet.
   * - R5
     - A hit latch set by the DET level gives words for photons before ARM, ghosts and
       duplicates.
     - Serious
     - Flop clocked by DET's rising edge with ARM as data and CLEAR as asynchronous clear; DET
       held low while the front end holds the SPAD.
     - ``hit_cases``: a trigger 3 ns before ARM, two triggers 22 ns and 25 ns apart, and a
       hold-off stretched past 14 ns, at every corner and both temperature ends.
   * - R6
     - Photons after the window are reported at range zero, and the first nanosecond of the
       window is blind.
     - Serious
     - Overflow captured with the counters, words outside 128 periods dropped, ARM one period
       early and one late, FOLD_EN two periods past the window.
     - ``tests/logic/tb_decode.sv`` and ``tb_shot.sv``: HIT at E128 + 0.1 to 1.5 ns, E127 +
       4.1 ns, E0 + 0.2 ns. Transistor stops near the window end are not run yet.
   * - R7
     - At ss a counter captured mid-change, and a falling count one high, give words up to
       40 m wrong. Neither d_cosim nor STA sees it.
     - Serious
     - Gray counters, the counter chosen by interval, the falling count corrected, tree delays
       bounded by the flow.
     - Not covered yet. The gate-level run of the routed logic with slow and fast SDF needs
       the flow, which is not built.
   * - R8
     - A detector built like the kit's flops has a 300 to 400 ps reset path at ss_cold, giving
       over 15 ps of static phase error.
     - Serious
     - Custom detector with a reset pulse of at most 200 ps at ss_cold, up and down currents
       within 4%.
     - ``pfd`` prints ``reset_ps`` at every corner. ``dll_lock`` prints ``phase_error_ps``.
   * - R9
     - Matched bank starving devices on the loop's VCP put a slow pole inside the loop.
     - Serious
     - The bank has its own VCP_B mirror.
     - ``dll_step`` with 33 bank elements on VCN and their own VCP_B mirror prints
       ``overshoot_pct``.
   * - R10
     - A single starved inverter in the bank inverts, so the arbiters would evaluate on CLEAR.
     - Minor
     - Non-inverting starved pair.
     - ``fine_bank`` reads every arbiter output settled 2.5 ns after HIT and prints
       ``fine_transitions`` (one edge in the window).
   * - R11
     - The whole-channel run needs 20 to 30 minutes on one thread.
     - Minor
     - Channel runs start first; the budget is 25 minutes.
     - Not met. The nine-stop ``channel`` run took about 75 minutes a corner on one thread
       in the sign-off run, and the whole sign-off run 80 minutes on 8 cores.
   * - R12
     - The fold runs 138 periods and ungated logic costs 0.3 to 0.4 mW; the front end had no
       line.
     - Minor
     - Logic clock gated outside a shot, fold counted over 138 periods, total budget 1.45 mW.
     - ``power`` prints the parts and ``total_mw``. The logic clock is not gated yet.
   * - R13
     - At 2 ps per element, 8 seeds have a 39% chance of a missing code.
     - Minor
     - Element bound 1.5 ps for the stretch row.
     - Not covered yet. The linearity bench is not built.
   * - R14
     - The kit's xor2 has 410 to 440 ps edges at ss, longer than the 260 ps pulses.
     - Minor
     - Custom fold cells.
     - ``fold`` at ss_cold prints the crossing errors and levels.
   * - R15
     - Eight stops at multiples of T/8 share one fine phase.
     - Minor
     - Stops at eight different fine phases.
     - ``channel`` stop list (phases 0.55, 0.93, 0.31, 0.69, 0.07, 0.45, 0.83 and 0.21 of a
       period).

Cases from a second reading
---------------------------

The plan and the specification were read once more for cases that every row could pass while
the channel is wrong. Nothing was simulated in that reading. Each case below held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 32 33

   * - Case
     - Failing case
     - Fix
     - Covered by, or state
   * - C1
     - A dark count 3.5 ns before the fire edge is decoded with a counter that still holds its
       start value, passes the range check and reads as a target at 0.1 m. A borrow from count 0
       modulo 128 reads 80 m.
     - Both counters are 8-bit Gray counts that run from before ARM rises, with period 0 at
       the fire edge. Carry and borrow stay in 8 bits, and words outside periods 0 to 127 are
       dropped.
     - Fixed. ``tests/logic/tb_decode.sv`` checks the hit 3.5 ns before the fire edge (no
       VALID) and the borrow out of period 0.
   * - C2
     - The fold and replica start at each shot, three of each tap's loads change from static
       to switching, and the line has not settled eight periods later, so near targets miss
       the 4 LSB limit against later ones.
     - The fold and replica are stopped after their tap buffers (``fold_gate``), so every tap
       carries the same load in and out of a shot. The channel bench starts from the idle
       lock and places its first stop in period 0.
     - Fixed in the structure. The ``channel`` bench's first stop lies 0.55 of a period
       after the fire edge.
   * - C3
     - The jitter bench runs on the schematic bank and the bank_jitter row judges the extracted
       bank alone, so both rows pass while the total with the extracted bank is 6.6 ps.
     - The jitter bench must take the bank element and arbiters from the extracted fine_bank
       netlist once the core is drawn.
     - Not built yet, because the core is not drawn. Listed in ``signoff/pending``.
   * - C4
     - The linearity bench leaves the fold out, although each tap reaches the fine arbiters
       through its own path in the fold, so 15 ps of fold mismatch goes unseen.
     - The linearity bench must simulate the fold at each seed, pass its delay for every tap
       and edge to the model, and take the bank's delays from the extracted netlist.
     - Not built yet. Listed in ``signoff/pending``.
   * - C5
     - The boundary stop sits beside a clock edge, while the decoder's wrap from m = 15 to 0 is
       displaced by the front-end, hit tree and bank delays, so m = 15 and its falling-count
       correction may never be exercised.
     - The ``channel`` bench measures trigger to HIT, HIT to the coarse clock, the replica
       delay and clock to REF at its own corner, and places the ninth stop where the coarse
       interval wraps.
     - Fixed. How close the stop lands to the wrap is not measured yet; the bench prints the
       arbiter decisions of every stop.
