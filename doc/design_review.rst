Design review
=============

The plan was reviewed before design by reviewers who had no part in it. They worked concrete
cases through the plan by hand and reported only faults they could show. The table keeps every
finding with its failing case, its severity, the fix and the test or run that covers it. A
second reading of the plan added the cases C1 to C5 below it. A third reading added the
findings R16 to R49, from the netlists and block runs of the first cut and from the second
revision of the plan.

Figures come from the CI run (``.ci/run`` on a clean clone of the second revision, 5485 s on 8
cores) at tt, ss_cold and ff_hot, and at the temperature ends where a bench runs them. A row
that names the last CI run means the run of commit 29d073a (3262 s on 8 cores, nine stops in
three decks; it failed because the channel bench at tt stopped on its start check). The CI run of 463d0b3 after it changed only documents and passed, with one tt
channel deck killed for memory (R40). A row names its source where a figure is from the first cut, the design notes, the crossed corners or
a bench that the CI run stopped before it judged the figure. Each figure names its bench. One
marked (schematic) is from schematic cells alone, and one marked (extracted bank) is from
schematic cells with the extracted fine_bank.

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
     - ``fine_bank`` and the ``channel`` bench's block run print ``window_offset_c``.
       The CI run of 56e6a29 and ``signoff sim`` runs outside CI gave 0.576, 0.203 and 0.678 at tt,
       ss_cold and ff_hot (extracted bank). ``tests/logic/tb_decode.sv`` (run by
       ``tests/test_logic.py``) checks stops at 0.1 to 0.9 tau and at 5 ps either side of every
       coarse crossing with the coarse bits forced both ways, for c of 0.15, 0.5 and 0.85. The
       ``channel`` boundary stop is placed from delays measured at its own corner (see C5).
   * - R2
     - The loop locks rising edges only, so a stage rise-fall difference makes a sawtooth of
       fold crossings, and clk_rx duty error leaves both fold outputs at one rail.
     - Serious
     - Both inverters of every stage starved, VCP mirrored from VCN, equal loads on every line
       node, clk_rx an even chain of equal inverters. Bound: 2 ps.
     - ``dll_lock`` prints ``fall_error_ps``. ``fold`` prints the 16 crossing errors and the
       crossing levels at every corner. Every stop of the ``channel`` bench gave its word at every
       corner in the CI run.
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
     - ``dll_lock`` prints ``delay_reset_periods`` and ``vcn_lock_v`` (0.64 T at ss_cold in the
       first cut, over the bound). The charge-pump sweep of up and down current against VCN and the
       run with the reset delay forced to 1.02 T are not built yet.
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
     - Gray counters, the counter chosen by interval, the falling count corrected. The counters
       have a clock gate and clkbuf_8 of their own, and HIT reaches the capture flops through a
       replica of the two.
     - ``word_timing`` (rows ``word_faults`` and ``word_faults_earliest``) runs the shipped logic
       on each corner's block-run delays, each count at its latest change plus setup and at its
       earliest change less hold, and at both ends of the tolerated range. The gate-level run
       with slow and fast SDF needs the flow, not built.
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
     - Not met against 25 minutes. The nine stops run as three decks side by side. In the last CI
       run each ``channel`` run took 41 to 43 minutes beside the other benches, its decks 30 to 35
       minutes each on one thread, and the whole run took 3262 s (54 minutes) on 8 cores.
   * - R12
     - The fold runs 138 periods and ungated logic costs 0.3 to 0.4 mW; the front end had no
       line.
     - Minor
     - Logic clock gated outside a shot, fold counted over 138 periods, total budget 1.45 mW.
     - ``power`` prints the parts and ``total_mw``. The logic clock is gated (R37). Missed at tt
       in the last CI run: 2.34 mW, of which the locked line and receiver draw 1.71 mW idle and a
       shot 0.56 mW at 250 kHz (extracted bank, logic on kit cells). Pending as
       ``cunal:spec:power``.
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
   * - R16
     - REF reached the detector from clk_rx with a 39 ps edge and P16 from a starved stage with a
       159 ps edge (ss_cold), so they arrived at its inner node 70 and 107 ps after their
       crossings. That gave about 35 ps of the 65 ps static phase error at ss_cold.
     - Serious
     - A stage 0 after REF's filter (``ref_filter``) drives P0, and the detector compares P0
       with P16 on equal loads (``spice/dll.spice``).
     - ``pfd`` prints both input delays on equal edges and loads for the row
       ``detector_input_skew`` (2 ps), met at 0.15 to 0.18 ps in the CI run (schematic).
       ``dll_lock`` prints ``phase_error_ps`` for the row ``lock_phase_error`` (15 ps), met at
       every corner and both temperature ends at 0.26 to 7.7 ps, the worst at ff_hot -20 C
       (schematic).
   * - R17
     - The node between each pump switch and its source floated and decayed over the period, so
       the charge balanced at -29.7 ps at ss_cold and +10.9 ps at tt 85 C, although up and down
       currents agreed within 1.6%.
     - Serious
     - A current-steering pump (``cp``) whose two-stage replica amplifier holds the idle branch at
       VCN, so no source node floats. The sources are self-biased cascode mirrors on low-threshold
       devices, and each switch gate has its own inverter, with the idle switch's driver taken from
       an earlier node, so both sides hand over current in the same sequence.
     - ``cp`` holds VCN at each corner's lock value and prints ``net_charge_ps`` for the row
       ``pump_net_charge`` (4 ps) and ``mismatch_pct`` for ``pump_current_match`` (2%). Both are
       met in the CI run (schematic): net charge 0.26, 1.65 and 1.79 ps and mismatch 0.83%, 0.75%
       and 1.30% at tt, ss_cold and ff_hot. The rows run at the three corners only. The design
       row ``pump_net_charge_ends`` holds the net charge at both temperature and supply ends of
       every corner and is missed in the CI run of 0247dba at 4.79 to 7.07 ps in five of its twelve
       points (pending as ``cunal:spec:pump_net_charge_ends``); the crossed corners add 11.7 ps at
       ss_rc_low (pending as ``crossings:pump_net_charge:ss_rc_low``). The amplifier's step response (``amp_overshoot_pct``,
       ``amp_settle_ns``) is printed and judged by no row.
   * - R18
     - Stage 1 was driven by REF's sharp edge and took 229 ps against 258 ps for stages 2 to 16
       at ss_cold, so P1 to P15 sat 2 to 4 LSB off an even division. No row saw it.
     - Serious
     - Stage 0, as for R16. Stage 1 now sees a tap's edge like every other stage.
     - ``dll_lock`` prints every stage's delay and ``stage_spread_ps`` for the row
       ``stage_spacing`` (2 ps, stage 1 included) at both temperature ends. The last CI run gave
       2.12 and 2.39 ps at tt, 1.44 and 1.36 ps at ss_cold and 3.10 and 3.58 ps at ff_hot
       (schematic), with stages 1 and 16 off the mean. Open, pending as
       ``cunal:spec:stage_spacing``.
   * - R19
     - At lock the starving n device had 0.09 to 0.16 V of overdrive, the line moved 22 to
       41 ps per mV of VCN, and a mismatch run of 24 stages gave 8.7 and 5.9 ps a stage (two
       seeds) against 3 ps.
     - Serious
     - Starving devices of 8/0.5 um (n) and 26/0.5 um (p, low threshold), and vtoi between VCN
       and the line to set the gain (R42).
     - Not covered in full. ``dll_lock`` prints ``vcn_lock_v`` but neither the line gain nor the
       overdrive. The row ``stage_sigma`` (``mismatch``, 8 samples at tt and ss_cold, 2 ps) is
       missed in the last CI run at 1.6 to 3.2 ps at tt and 1.3 to 3.2 ps at ss_cold (extracted
       bank). Open, pending as ``cunal:spec:stage_sigma``.
   * - R20
     - ``dll_step`` started every corner from the tt lock voltage, which at ss_cold gives no
       P16 edge within 2 T, and took the 10 periods before the step as its baseline without
       checking them.
     - Serious
     - The bench searches its own corner's open-loop VCN, closes the loop from there for 60
       periods before the step, prints ``delay_periods``, and fails unless the 10 periods before
       the step lie within 1 ps of their mean (``measure/dll.py``).
     - ``dll_step`` row ``stability`` (10%) at tt, ss_cold and ff_hot, met in the CI run of 0247dba
       at 6.8%, 0% and 5.9% (schematic) once vtoi's VBN and VBP branches ran at twice the current,
       and at 0% to 3.6% at the crossed corners. ``tests/test_dll.py``
       (``test_step_from_unsettled_baseline_fails``) checks the baseline and
       ``test_step_figures_known_answers`` the figures of a synthetic locked line.
   * - R21
     - Two measures never returned and fell back to 0, and the 95% crossings fell before the
       ramp ended, so ``settle_ns`` was 0 at every corner. IB_FE was 1.36 uA at ss_cold and
       nothing judged it.
     - Serious
     - ``startup`` times settling from the supply's 95% point on a 20 ns and a 100 us ramp and
       lists no measure that may fail. The front-end mirror output is a unit wide with a longer L
       (2/3.5 um). The pump's bias input is a low-threshold 24/2 um device with its cascode and a
       kit resistor in series, so the bias cell's output leaves triode early in the ramp.
     - ``startup`` rows ``startup`` (500 ns), ``bias_pump_current`` (8 to 16 uA) and
       ``bias_front_end_current`` (1.6 to 2.8 uA) at tt, ss_cold and ff_hot, all met in the CI run
       (schematic). The bias settles in 70, 75 and 67 ns, IB_CP is 9.7 to 14.2 uA and IB_FE 1.73 to
       2.61 uA. At the crossed corner ss_rc_low the slow ramp settled in 1314 ns, because the front
       end's mirror diode left the bias output in triode; with that mirror four times as wide it
       settles in 73 ns (crossed corners, outside CI).
   * - R22
     - The dual-rail AOI22 levels had 115 to 186 ps rising edges at ss_cold, so the fold
       stopped toggling there and 12 of its 16 crossings were both rails touching 0 V. At tt
       the rails crossed at 0.14 to 1.38 V.
     - Serious
     - The product-term fold, FOLD_P the OR of P(k)·P(k+9) over even k and FOLD_N over odd k,
       in custom cells with balanced stages and an even stage count from each tap to a rail
       (``spice/fold.spice``).
     - ``fold`` prints each level's worst edge and the 16 crossing levels and times for the rows
       ``fold_crossings`` (16 between 0.7 and 1.1 V), ``fold_crossing_low`` and
       ``fold_crossing_high``. All three are met in the CI run on ideal taps (schematic), with 16
       crossings at every corner, at 0.90 V at tt, 0.80 to 0.82 V at ss_cold and 1.03 V at ff_hot.
       No row judges the 60 ps edge bound. The ``jitter`` bench's own clock-side run leaves its
       line off lock at tt 85 C and at ff_hot, and there the crossings fall from 0.94 V to 0.08 V
       across a period (extracted bank). That is pending as ``cunal:spec:jitter``.
   * - R23
     - The StrongARM decided wrongly at 0.45 V common mode with ±10 mV and never resolved at
       0.15 V, and the first cut's fold crossed at 0.14 to 0.49 V four times a period at tt.
     - Serious
     - Fold crossings held between 0.7 and 1.1 V (R22). The arbiter is now a double-tail latch
       whose latch runs on its own clocked tail.
     - ``arbiter`` takes inputs of ±1 mV at 0.5, 0.7, 0.9 and 1.2 V common mode. No row uses it, so
       it runs only through ``signoff sim``. It decided correctly at 0.7 and 0.9 V at the locked
       corners and at every crossed corner, and 0.5 V, below the input range, fails at the locked
       corners (schematic). No row judges the decisions. The fold's crossings are in range on ideal
       taps (R22).
   * - R24
     - The clock driver's minimum first n device (5.4 ps) and the 4.5/0.15 um starving n device
       (3.3 ps) gave about 6.5 ps of random delay an element against 3 ps.
     - Serious
     - The arbiter clock driver's first stage is 2/0.5 um (``ck_driver``), and the starving
       devices are long (R19).
     - The row ``element_sigma`` (``mismatch``, 8 samples at tt and ss_cold, 2 ps) is missed in the
       CI run at 4.5 to 6.5 ps at tt and 4.2 to 6.3 ps at ss_cold (extracted bank). The design
       notes trace it to the current error of the starving device over an element's 400 ps first
       node and record the sizings tried. In the last two CI runs the bench's fold slew read from
       2.5e-6 to 40 V/ns across samples, which broke three samples' figures. Open, pending as
       ``cunal:spec:element_sigma``.
   * - R25
     - The fold drew 2.44 mW and its sixteen replicas 0.99 mW at tt while a window was open,
       0.49 mW averaged over a shot against 0.3 mW for fold, replica and counters together.
     - Serious
     - One ``hit_replica``, a copy of one term's path through the fold, between HIT and the
       fine elements. The coarse arbiters take buffered taps.
     - ``fold`` prints ``fold_power_mw``, which no row judges. ``power`` prints the parts for the
       row ``power`` (2.0 mW). In the last CI run the analog side drew 2.90 mW more while a
       window is open than idle, and ``total_mw`` was 2.34 mW at tt (extracted bank). Open,
       pending as ``cunal:spec:power``.
   * - R26
     - A unit of one 0.42 um n gate and one 0.42 um p gate gave 8.49 ps against
       T/512 = 8.14 ps, and 0.42 um is the kit's narrowest device.
     - Serious
     - A fixed base load (0.42/0.15 um n and p gates) on both nodes of every line stage and
       bank element, trimmed so that a unit, two 0.42/0.15 um n gates on the first node, is a
       sixteenth of the loaded node.
     - ``fine_bank`` fires all 33 elements from vtoi and prints ``step_error_pct`` for the row
       ``bank_step`` (within 1%). The CI run missed it at every corner, +10.5% at tt, -19.4% at
       ss_cold and +20.0% at ff_hot (extracted bank). Open, pending as ``cunal:spec:bank_step``.
       The design notes record three attempts at the unit load. The fallback, a replica span loop
       on the bank's current, is not built.
   * - R27
     - Sixteen three-level replicas were 576 devices, 22% of the channel and 17% of its run
       time, where the coarse decision needs tracking within about 90 ps only.
     - Minor
     - Fixed with R25.
     - The structure of ``spice/cunal.spice`` and ``spice/fold.spice``. No bench prints the
       channel's device count.
   * - R28
     - Element i's units made with ``m`` share one mismatch draw, so its error grows as i
       instead of the square root of i.
     - Minor
     - Each element's units are one kit device with ``mult`` (``spice/fine_bank.spice``). The
       merged extraction of the drawn bank writes ``mult=N m=N`` on every merged line
       (``layout/netlist.py``).
     - ``tests/test_caps.py`` (``test_merged_lines_draw_mismatch_as_separate_devices``) checks the
       rewrite. ``element_sigma`` is missed (R24).
   * - R29
     - 32 fired arbiters moved the fold crossing by 1.2 ps, and the StrongARM's effective
       sampling instant lay about 70 ps after its clock edge.
     - Minor
     - Each arbiter input carries a dummy MOS capacitor switched by the clock the other way
       (R44). The channel bench places the wrap stop from the coarse arbiter's aperture, found
       by bisection.
     - ``fold_load`` row ``fold_kickback`` (within 0.5 ps), met at -0.01 to 0.03 ps in the CI run
       (schematic). ``arbiter`` prints ``arbiter_aperture_ps``. ``window_offset_c`` is still taken
       between the arbiters' clock edges, with no aperture term.
   * - R30
     - The fold bench counted rail touches as crossings and printed 103 ps of edge error at
       ss_cold, and the channel's c = 0.58 at ss_cold came from the first such touch.
     - Minor
     - ``measure/fold.py`` counts a stretch where both rails sit at one level once and counts
       only crossings between 0.7 and 1.1 V. The bank run takes P0's own fold crossing, the
       positive-going one nearest P0 plus the replica's delay (``measure/blocks.py``).
     - ``tests/test_fold.py`` (``test_rail_touch_is_not_counted``): a touch at either rail
       leaves 15 crossings in range and moves the lowest or highest level to that rail.
   * - R31
     - The first P16 edge came 5 ps before the second REF edge, the detector pumped for a whole
       period, VCN fell 19 mV and the fold was dead for the first stops. This was the 17 LSB
       first stop at tt.
     - Serious
     - The channel starts from every node of a closed-loop settle run of the reference, line,
       fold and coarse arbiters at the same corner (the arbiters' inputs load the coarse buffers
       as in the channel), taken as a clock edge starts, so the edges in flight are there from
       the first step. DLL_RST is held low. The settle run, and a start run of the whole channel
       that ends two periods after its window opens, run at a charge tolerance of 1e-15 C; the settle run goes on from its own end in
       legs of eleven periods while its phase error drifts by more than 0.5 ps, three at most.
       The bench judges the eight periods before the window opens and fails unless their phase
       error lies within 2 ps of the settle run's static error and drifts less than 1 ps.
     - ``channel`` prints ``start_phase_offset_ps``, ``start_drift_ps``, ``settle_legs`` and
       ``settle_drift_ps``. In the CI run of 56e6a29 (extracted bank) tt started -0.07 ps off
       with 0.008 ps of drift, ss_cold 0.11 ps off with -0.09 ps and ff_hot 0.14 ps off with
       -0.04 ps, after 0, 2 and 2 further settle legs. Before the
       arbiters and the tolerance, CI runs of the same sources read -1.004, -0.670 and -0.298 ps
       of drift at tt and about -4.2 ps at ff_hot (design notes). ``tests/test_channel.py``
       (``test_start_figures_flat_and_drifting``) checks the two figures and
       ``tests/test_spice.py`` the settle deck, the arbiters' wiring and ports, and the run
       reader's error lines.
   * - R32
     - A deck with XSPICE devices runs at trtol = 1, and the same channel deck at trtol = 7
       moved HIT by 14.6 ps and CCK by 13.4 ps, while the analog-only timing decks ran at 7.
     - Serious
     - Every plain deck in ``benches/``, the transient decks of ``jitter`` and the block
       decks in ``measure/blocks.py`` set trtol = 1, and the ``channel`` deck runs at 1
       through its XSPICE devices. The decks of ``power`` keep the default.
     - Not covered. No run at half the tolerance is recorded for any timing figure, and no row
       in ``signoff/pending`` holds them.
   * - R33
     - ``ibias ib_fe 0 2u`` stood in for the bias cell, so the recharge row never saw the
       corner's bias current (1.36 uA at ss_cold).
     - Serious
     - The bias cell feeds the front end in ``recharge``, as in the channel.
     - ``recharge`` row ``recharge`` (20 ns) at every corner and both temperature ends, met in the
       CI run at 4.65 to 9.27 ns, the worst at ss_cold -20 C (schematic).
   * - R34
     - The 33 bank elements put about 0.37 pF on VCN, about 17% of the loop's capacitance,
       which ``dll_step`` had and ``dll_lock`` lacked.
     - Serious
     - VCN now drives vtoi alone, and the bank hangs on VBN_B and VBP_B. ``dll_lock`` and
       ``dll_step`` both carry the bank's bias branch there: the gates of the 33 idle
       elements' starving devices and a stand-in for the bank's decoupling.
     - ``dll_lock`` rows ``lock_time`` (1000 ns), ``lock_phase_error`` (15 ps) and
       ``lock_harmonic`` (0.98 to 1.02 T), all met in the CI run at every corner and both
       temperature ends (schematic). Lock takes 272 to 426 ns, the longest at ss_cold -20 C, the
       static phase error is at most 7.7 ps and the line delay 0.999 to 1.002 T.
   * - R35
     - A ghost or duplicate word outside a stop's slot left words = 9, so function and timing
       passed, and nothing bounded ``window_offset_c``.
     - Serious
     - Rows of the project's own configuration, ``stray_words`` (at most 0) and
       ``window_offset`` (0.15 to 0.85), on the ``channel`` bench. ``measure/channel.py``
       gives each word to a stop's 45 ns slot or counts it as stray.
     - ``channel`` at every corner. The CI run of 56e6a29 and ``signoff sim`` runs outside CI gave no
       stray word at any corner and ``window_offset_c`` of 0.576, 0.203 and 0.678 at tt, ss_cold
       and ff_hot (extracted bank). ``tests/test_channel.py`` checks
       ``assign`` with stray words and a word before its stop.
   * - R36
     - ``cosim_check`` printed its word and LASER edge without comparing them, and the README
       quoted figures of benches that no row runs as current.
     - Minor
     - The rows ``cosim_word`` (2437), ``cosim_laser_edge`` (8), ``cosim_laser_count`` and
       ``cosim_valid_count`` (1 each) judge ``cosim_check`` at tt.
     - Those four rows, met in the CI run. The README gives the CI run's figures for the second
       revision.
   * - R37
     - ``total_mw`` was printed before the lock check that voids the run, and the ungated
       logic clock was 0.9 mW of 2.15 mW.
     - Minor
     - ``power`` checks that FOLD_P crosses 16 times in every window period before it prints
       anything. The logic's clock passes the kit's integrated clock gate
       (``sky130_fd_sc_hd__dlclkp_1``).
     - ``tests/test_logic.py`` (``test_synthesis_gates_every_clock_flop``,
       ``test_ungated_clock_fails``) and ``tests/test_power.py``
       (``test_locked_window_on_a_fold_that_stops``). In the last CI run the gated logic drew
       0.07 mW idle and 0.91 mW more while a shot runs at tt (``logic_idle_mw``,
       ``logic_window_mw``; extracted bank, logic on kit cells). The row ``power`` is pending (``cunal:spec:power``).
   * - R38
     - ``tests/logic/tb_decode.sv`` held SWAP_ARBF and WRONG_EXPECT ifdefs, planted bugs inside
       a product bench.
     - Minor
     - The planted bugs are patches in ``tests/cases``, each marked as a deliberate test bug
       and applied to a copy of ``rtl/`` and ``tests/logic/``.
     - ``tests/test_logic.py``: a test for each patch expects failures,
       ``test_every_case_is_used`` checks that every patch has one, and
       ``test_patch_that_does_not_apply_fails`` rejects a stale or unmarked patch.
   * - R39
     - The synthesis test checked only for more than 100 flops, the cosim wrapper test only
       compiled, and nothing tested the wrap formula, the deck builders or the simulation
       runner's failure detection.
     - Minor
     - Known-answer tests.
     - ``tests/test_logic.py`` (``test_synthesis_counts``: every flop type and the clock gate
       counted, ``test_cosim_wrapper_word``: word 2437). ``tests/test_spice.py`` checks the
       deck pieces and that ``spice.run`` fails on a missing, garbled or infinite figure, an
       ngspice error and a failed measure. ``tests/test_channel.py``
       (``test_wrap_distance_known``) checks the distance that the row ``wrap_stop`` judges.
       The placement formula in ``benches/channel.py`` has no test of its own.
   * - R40
     - About 2,700 MOS devices at about 6.5 us an iteration gave 75 minutes a channel corner,
       five of six ``dll_lock`` runs did not finish within 40 minutes, and CI took 110 of its
       120 minutes.
     - Minor
     - Budgets of 60 minutes a channel corner, 10 minutes a ``dll_lock`` run and 90 minutes
       for CI on 8 cores. One replica replaces sixteen (R27), ``dll_lock`` runs
       ``.tran 20p 540n`` and ``dll_step`` closes its loop from the open-loop VCN.
     - Met in the last CI run for CI and the channel: it took 3262 s (54 minutes) on 8 cores,
       each ``channel`` run 41 to 43 minutes with its three decks 30 to 35 minutes each on one
       thread, beside the other benches. The ``dll_lock`` runs took 6 to 11 minutes, two of them
       past 10. The ``jitter`` run at tt -20 C passed its 40 minutes. No row in
       ``signoff/pending`` holds these times. The CI run of 56e6a29, with the coarse arbiters in
       the settle runs and the first deck's fine start (R31), took 3495 s, each ``channel`` run 45
       to 50 minutes. Memory is not met: a channel deck holds 2.0 GB; in the CI run of 463d0b3
       the kernel killed one tt deck with 23.5 GB of 24 GB in use, and in that of 56e6a29 the
       runs reached 22 GB with no kill. The CI run of d76e149, with a start run of its own and
       no more than two whole-channel runs at once at a corner, took 3528 s, each ``channel``
       run 53 to 58 minutes, with memory at most 21.7 GB (sampled every 30 s); the run of
       62a4f92 before it, with three at once, lost an ff_hot deck to the out-of-memory killer.
   * - R41
     - When HIT_F fires all 33 elements, their long starving devices give up about 200 fC,
       about 45 mV on a tri-stated VCN, so step 0 comes out about 28% short and the span about
       4 LSB short.
     - Serious
     - vtoi gives the bank its own VBN_B and VBP_B, decoupled in the bank by 80 n and 160 p MOS
       capacitors of 10/4 um (``spice/fine_bank.spice``, drawn in the core).
     - ``fine_bank`` fires all 33 elements from the real bias network and prints the kicks, the
       steps of elements 0, 15 and 30, and ``span_error_lsb`` for the row ``bank_span`` (within 0.5
       LSB). The design notes give kicks of 4 and 6 mV and steps of 9.41, 9.49 and 9.46 ps at tt
       (schematic). ``span_error_lsb`` is 32 times the fitted step's error, so ``bank_span`` misses
       with ``bank_step`` (R26), at +3.4, -6.2 and +6.4 LSB at tt, ss_cold and ff_hot in the CI run
       (extracted bank). Open, pending as ``cunal:spec:bank_span``.
   * - R42
     - With the delay going as Vov to the power of about -2, long starving devices alone still
       give about 26 ps per mV, and 15 ps per mV would need 0.55 V of overdrive with VCN near 1.1 V
       at ss_cold.
     - Serious
     - ``vtoi``: a 40/1 um low-threshold n device degenerated by a 7.6 kohm res_high_po
       resistor (0.28 V at lock) on VCN, mirrored to the line's VBN and VBP and to the bank's
       VBN_B and VBP_B.
     - As R19. The ``channel`` bench's settle run found VCN locked at 0.82 V at tt, 1.09 V at
       ss_cold and 0.71 V at ff_hot in the CI run (schematic), but no bench prints the line gain,
       and ``stage_sigma`` is missed (R19).
   * - R43
     - With about 100 starving gates (4.2 pF) on VCN and 10 uA the loop gain was 0.036 to 0.062
       a cycle, and acquisition from minimum delay takes about 9.4/g cycles, up to 1.3 us.
     - Serious
     - Only vtoi's gate on VCN, and the control capacitor in ``cp`` sized for a loop gain of
       0.15 a cycle at tt.
     - ``dll_step`` prints ``loop_gain`` from the first period after the step, 0.04 to 0.11 a
       cycle. The design notes (crossed corners) show that the response peaks some periods later,
       so the loop moves about 0.3 of an error a cycle near lock at tt_rc_low; the gain is not
       retuned. ``dll_lock`` row ``lock_time`` is met in the CI run of 0247dba at 226 to 442 ns
       (schematic), and with the reset released at 0.05, 0.55 and 0.8 of a period the loop locks in
       251 to 255 ns at tt.
   * - R44
     - A fired fine arbiter keeps its input pair on until CLEAR, so a crossing at sample 30
       drove 15 to 30 fF more than one at sample 1 and arrived 5 to 10 ps later at ss_cold.
     - Serious
     - Each arbiter input carries a 0.42 um dummy MOS capacitor that has a channel while CK is
       low and none while it is high, so the input loads the fold the same before and after a
       decision.
     - ``fold_load`` fires all 32 arbiters in sequence across a crossing for the row
       ``fold_crossing_shift`` (within 2 ps), met in the CI run at -0.20 to -0.29 ps (schematic
       fold and arbiters on ideal taps).
   * - R45
     - P16 within 5 ps of P0 would fail a corner built to the plan's own 6 ps of pump and
       detector error, and 2% of 10 uA over 200 ps is 0.04 fC (4 ps), not 0.03 fC.
     - Minor
     - The channel bench checks the phase error before the fire edge against the static error
       of its own closed-loop settle run at that corner (within 2 ps, drift under 1 ps),
       rather than against the ``dll_lock`` figure. The pump row allows 4 ps.
     - ``channel``, which passed the start check at the three corners in the CI run of
       56e6a29 (R31), and ``cp`` row ``pump_net_charge``, met at the three corners in the last
       CI run (R17).
   * - R46
     - P0 and P16 drove the detector and P1 to P15 did not, which made stage 16 8 to 15 ps
       slow, and every tap drives two fold inputs.
     - Minor
     - P1 to P15 carry a dummy detector input and P16 its fold and coarse dummies, a stage 17
       loads P16, and every inner node carries four tap buffer inputs (``spice/dll.spice``).
     - ``dll_lock`` prints every stage's delay for the row ``stage_spacing``, which is missed at tt
       and ff_hot (R18).
   * - R47
     - A hit in period 127.9 needs the clock to about period 132, past a gate closed two
       periods after the window, and the channel would never restart.
     - Minor
     - The clock gate is enabled by SHOT, a running shot or a conversion not yet back in
       READY, and a shot ends only when no hit is left in the synchroniser
       (``rtl/cunal_logic.sv``).
     - ``tests/logic/tb_shot.sv`` (run by ``tests/test_logic.py``) places a hit at period
       127.9, checks the last gated clock edge and runs a second shot after it.
       ``test_shot_end_with_hit_pending_fails`` and ``test_ungated_clock_fails`` show that the
       bench fails when the gate closes early or never closes.
   * - R48
     - If the first P16 edge only enabled the detector, the first comparison would ask for INC
       with VCN at the rail, and the line would stay at its minimum delay.
     - Minor
     - The detector's P16 side is live from the release of DLL_RST, its P0 side is held until
       the first P16 edge arms it, and that edge sets DEC (``pfd``).
     - ``dll_lock`` at tt with DLL_RST released at 0.05, 0.55 and 0.8 of a period, row
       ``lock_release_phase`` (1000 ns), met in the CI run of 0247dba at 251, 251 and 255 ns
       (schematic). Before vtoi's bias branches were doubled the release at 0.55 ended in a false
       lock at 0.57 of a period with 1.8 ns of phase error; the detector's arming itself was not
       changed. At the crossed corner ss_hot the release at 0.8 is still off lock at 450 ns
       (listed as ``crossings:lock_release_phase:ss_hot``).
   * - R49
     - A unit is 1.5 to 2 fF and narrow first metal about 0.1 fF per um, so one extra micron on
       one element's net is 5 to 7% of a step, and four point-symmetric groups cannot be formed
       for odd counts.
     - Minor
     - The drawn core (``layout/fine_bank.tcl``) builds each unit from two half devices as
       comb fingers placed point-symmetrically about the array centre, pads every first-node
       track to the same weighted wire and shields the lanes with VSS lines. The extraction
       merges parallel devices (``layout/netlist.py``).
     - ``bank_caps`` (``signoff/fine_bank.toml``) prints every element's extracted first-node
       capacitance for the rows ``bank_wire_spread`` (0.75 units) and ``bank_devices`` (1,400), and
       the fault ``tests/faults/long_first_node.patch`` must fail ``bank_wire_spread``. In the CI
       run both are met, with a spread of 0.42 to 0.46 units and 1,299 devices, and FOLD_P and
       FOLD_N carry 116.9 and 116.8 fF with 1.1 fF between them. The design notes give a step
       residual of 3.3 ps about the fitted line at tt on the extracted bank, which follows that
       wire spread and is not fixed.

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
     - Built. The core is drawn, ``signoff/fine_bank.toml`` passes DRC and LVS, and the
       ``channel``, ``jitter``, ``power`` and ``mismatch`` benches simulate its merged extraction.
       The rows ``jitter`` and ``bank_jitter`` are pending (``cunal:spec:jitter``,
       ``fine_bank:spec:bank_jitter``).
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
     - Built. The bench prints how far the ninth stop lands from the wrap for the row ``wrap_stop``
       (5 ps). In the CI run of 56e6a29 it missed by -14.7 ps at tt
       and -52.4 ps at ss_cold and met it with 2.2 ps at ff_hot (extracted bank), because the stop is placed
       from the bank run's delays and the arbiter's aperture on ideal taps. Open, pending as
       ``cunal:spec:wrap_stop``.
