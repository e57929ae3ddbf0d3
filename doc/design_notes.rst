Design notes
============

Each design failure met on the way is kept here with its cause and fix. Figures are from the
schematic at tt unless a corner or the extracted bank is named. The notes of the first cut come
first; the second revision, which follows the second revision of the plan, is at the end.

First cut
=========

Delay-locked line and bias
~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Starved stage too slow at reset.** With switches of 1.5/3 um and starving devices of the
  same width, the pair took 157 ps at ss_cold with VCN at VDD, so the line at reset sat at
  0.60 T with no margin. The stage is switch-limited when fully on, so the starving devices
  were made three times the switch width (4.5 and 9 um), which gives 140 ps a pair (0.54 T) at
  ss at both temperature ends.
- **Charge-pump bias with a zero-current state.** The PMOS cascode bias came from a branch fed
  through a cascode biased by that same voltage, so the pump stayed off at power-up and VCN
  never moved. The PMOS cascode bias now comes from a copy of the NMOS cascode diode, which
  needs only IB_CP.
- **Up and down currents 3.5% and then 11% apart.** The uncascoded copy into the NMOS
  reference saw a longer Vds than the PMOS reference. With the cascode bias fixed the copy got
  its own cascode, and the currents agree within 3% over 0.5 V to VDD - 0.5 V at every corner
  (5% at ff with VCN at 0.5 V).
- **Static phase error of -285 ps in the first lock.** After each pulse the floating source
  node of each pump current source recharges from VCN, and the PMOS tail carried about twice
  the charge of the NMOS tail, so the loop settled with INC 270 ps longer than DEC. Smaller
  mirror devices and a 1/0.6 um gate capacitor on the NMOS source node even the tails. The
  net charge offset left is still worth -13 ps at tt and -57 ps at ss_cold, so the
  replica-amplifier pump of the plan's fallback is the fix still to come.
- **Detector charge sharing after reset.** In the whole channel the detector raised DEC about
  0.5 ns after each reset while REF and FB were both high, and VCN ran away by 0.3 V in 120 ns.
  The precharge stacks had the clocked device at the supply end, so when the reset ended the
  inner stack nodes dumped their charge into the floating output node. The clocked device now
  sits next to the output node in both stacks, and VCN holds its lock in the channel.
- **Start of the loop from a locked VCN.** Released from the operating point, the detector saw
  REF before its first FB edge and pumped DEC for a whole period, a kick of 13 to 25 mV that
  took 20 periods to recover at 32 ps of line delay per mV. Benches that start from a locked
  state now also start the detector waiting for its first FB edge, and the logic's reset lasts a
  few ps, because an 80 ps DLL_RST pulse alone moved VCN by 10 mV.
- **Line delay at reset above 0.6 T at ss_cold.** The lock bench finds 0.64 T at -20 C and
  0.61 T at 85 C, against 0.54 T for the stage taken alone, because the tap loads and the first
  edge after reset both slow the line. Not fixed yet.
- **Line gain of about 30 ps per mV near lock.** The starving devices sit close to their
  threshold at lock, so 1 mV on VCN moves the line by 30 ps, and the control nodes are the
  largest jitter term. Narrower starving devices would raise VCN at lock but lengthen the
  delay at reset at ss, so the two bounds have to be traded in the next pass.
- **Detector reset pulse of 212 ps.** Minimum devices on the dynamic nodes and a 2 um series
  pull-up on the reset NOR made the reset path slow. Wider restore and reset devices bring the
  coincident pulse to 122 ps at tt and 161 ps at ss_cold.

Fold and delay bank
~~~~~~~~~~~~~~~~~~~

- **Fold crossings far from mid-supply.** The dual-rail fold takes tap k and tap k+8 as the
  two rails of one input, and each AOI22 level passes a short spacer state when the rails
  arrive apart. FOLD_P and FOLD_N then cross between 0.18 V and 1.33 V, and the crossing
  times spread by up to 23 ps about their mean (``fold``, ideal taps). The rail skew comes
  from the unequal rise and fall of the tap buffer and the gate. Not fixed yet.
- **Coarse sampling at the end of the window.** With 16 units the coarse_clock element gave a
  window offset c of 0.94, because its driver carries sixteen arbiter clocks and the long
  coarse clock net and is about 115 ps slower than an element's own clock driver. Three units
  bring c back to the middle of the window.
- **Step 4% long.** The unit load of a 0.42 um n gate and a 0.42 um p gate gives 8.48 ps
  against T/512 = 8.14 ps. A 0.40 um unit has no model bin in the kit (the smallest width is
  0.42 um), so the step stays 4% long until the line nodes carry their wire estimate.
- **Unit loads drawn with m.** Element i carries one unit_load instance with m = i, so its i
  units share one mismatch draw. That is enough at typical, but the linearity runs need the
  units as separate devices, and the drawn core will have them so.
- **Bank bench never saw HIT rise.** The hit latch can power up set, and nothing cleared it.
  The benches now hold CLEAR for the first 0.5 ns, as the logic does from reset.

Front end, hit latch and arbiter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Detector too slow.** A thick n device of 1 um on the anode with a 4 uA pull-up fired
  only when the anode reached about 2 V (265 ps from trigger to DET), because its drain is
  kicked up through Cgd while the anode ramps at 15 to 20 V/ns. A 4 um device with DET taken
  from a NOR on its drain gives 154 ps.
- **Clamp-style level shift rejected.** A thick n device with its gate at VDD passing the
  anode to a thin-oxide detector reached only 0.89 V at tt and would stop near 0.6 V at
  ss_cold. The anode therefore drives the gate of a thick device, and only its drain reaches
  the 1.8 V devices.
- **Recharge switch too weak.** At 4 um the thick recharge device took 1.5 ns to pull the anode
  down from 3 V. At 12 um it takes about 0.6 ns.
- **Recharge held on by the slow sense node.** The 4 uA pull-up needed 3 ns to return the sense
  node, which kept the recharge on with the SPAD already armed. A 16 uA pull-up that is on only
  during the recharge cuts this to about 1 ns at no static cost.
- **DET glitch at the release of HOLD.** The mask falls as soon as the anode is recharged. The
  mask is now cleared through a high-threshold inverter and the NOR's sense input has a low
  trip, so DET stays below 11 mV at the release and below 75 mV when HOLD returns.
- **Hit latch slow.** Two inverters at a fanout of 6 to 10 gave 450 ps from DET to HIT and a
  150 ps HIT edge into the 250 fF bank. The slave now stores the true level and ends in a NAND
  with clear, and a three-inverter tree at a fanout of 3.5 gives 340 ps and a 106 ps edge.
- **Arbiter memory larger than 1 mV.** A NAND SR latch on the StrongARM outputs loaded them
  unequally, since a NAND input's capacitance depends on the stored state, and Q stayed at 1
  for -1 mV. Equal inverters between the outputs and a NOR SR latch removed it.

Logic
~~~~~

- **Counter start value not Gray.** The idle value was loaded as a binary word into the Gray
  registers, so LASER and ARM never rose. The start value is now converted.
- **Falling counter under a later clock gate.** A free-running falling counter that reloads
  while idle would need a falling edge after the shot to reload. It now takes the rising count
  plus one at each falling edge.
- **Icarus ports wider than 32 bits.** ngspice's Icarus shim keeps each port in one 32-bit
  word, so bit 39 of a 53-bit input landed on bit 7. The wrapper input is split into two
  ports with the same bit numbers.
- **d_cosim output delay.** The outputs of d_cosim appear 1 ns late by default. The decks set
  ``delay=1p``.
- **Fine offset range.** The first assembly allowed one carry or borrow only, which cannot
  express the tt offset of the window start. The fine sum is now 14-bit signed.

Benches and simulation
~~~~~~~~~~~~~~~~~~~~~~

- **Line-delay search diverged.** A secant search on the delay itself overshot to a VCN with
  no delayed edge in the run, because delay goes as the inverse of the starving current. A
  secant on 1/delay then still left its range at ss_cold, where a trial line longer than 1.3 T
  was read against the wrong REF edge. The search now times one REF edge through the line and
  runs a regula falsi on 1/delay from a bracket of 0.3 V to VDD, where a trial with no edge at
  P16 reads as 40 ns.
- **Fold outputs stuck at ss_cold.** With the line locked at ss_cold, FOLD_P and FOLD_N meet at
  a rail, so the jitter estimate has no figure there. The AOI22 levels are too slow for the
  260 ps pulses at that corner. Not fixed yet.
- **Jitter estimate too slow as one deck.** All stage copies in one run took 420 s, most of it
  in 48 bisection operating points. Each copy now runs as its own small deck (55 s in all).
- **Arbiter noise read 5 to 10 ps.** Biased at its static evaluating point the StrongARM's input
  pair sits in triode. The estimate now holds the outputs at the supply, the integration phase
  where the pair is saturated, which gives 0.03 ps.
- **Loop mirror noise counted below the loop bandwidth.** The loop removes what VCP does below
  its bandwidth (5.6 MHz at tt), so the line mirror's noise is high-passed there. It is still the
  largest term, 1.9 ps, because the mirror's devices are at L = 0.15 um.
- **Logic idle power far over its line.** The ungated clock into 150 flops draws 0.90 mW at tt
  against 0.15 mW for gated logic. An integrated clock gate enabled from SHOT until the
  conversion ends is the fix still to come.
- **Control vectors lost between runs.** Vectors made with ``let`` belong to the plot of the
  last run. Values that outlive a run are kept in the ``const`` plot.
- **REF pulse width that stalls the time step.** A pulse width of 2.053 ns stopped one bench
  with "timestep too small" at a 2 ps step limit. 2.0533 ns runs.
- **CPU time.** A sky130 MOS costs about 6.5 us an iteration whether it switches or not, so
  the 48 idle arbiters cost as much as the running fold. The whole channel holds about 2,600
  devices. With the default solver 125 ns of the channel took 40 minutes; KLU factors these
  netlists three to four times faster and brought it to 17 minutes. The nine-stop run still
  took about 75 minutes a corner in the sign-off run, three times the plan's 25.
- **First stop off at tt.** The channel starts from the VCN that the open-loop search finds,
  and the closed loop settles some 5 mV away over the first few hundred ns. The first stop, 6 ns
  after the fire edge, read 17 LSB from the others. A start from the closed-loop lock, found by
  a short run of the line alone, is the fix still to come.
- **Fold stuck at ss_cold in the channel.** At ss_cold the fine arbiters read all 0 or all 1
  for most stops, so the nine words carry the coarse interval only and the code error is
  19.8 LSB.

Second revision
===============

Fold, hit replica and arbiter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **StrongARM stuck at 0.7 V common mode at ss_cold.** Its regeneration waited on the input
  pair's current of a few uA, so the outputs hung near 1.05 V for 9 ns even with 1 um inputs.
  The arbiter is now a double-tail latch whose latch runs on its own clocked tail (same ports
  and clocking), and 0.7 V decides in 6.4 ns.
- **Double-tail latch deciding on its own asymmetry at 1.2 V.** The first-stage drains fell
  within 100 ps, before the latch tail was on. A narrow first-stage tail (0.42 um) and a faster
  clock inverter fixed it.
- **Low-threshold input pair rejected.** The kit's low-Vt n device at L = 0.15 um is weaker than
  the regular one at a 0.7 V gate (2.4 against 7.7 uA/um at ss_cold).
- **Internal fold net shorted to a tap.** An internal net named ``p8`` joined port ``P8``,
  because SPICE names ignore case. Internal nets are now named ``p_or2_*`` and so on.
- **Fold crossings near the rails.** A first sizing left 130 ps between the rising-rail and
  falling-rail paths, so crossings sat at 0.06 V and 1.46 V. Every stage is balanced, the stage
  count from a tap to a rail is even (eight), and the output driver's p/n ratio is the last trim.
- **Plain NAND stacks.** The top and bottom inputs differed by about 6 ps and 0.15 V in crossing
  level. The fold's NANDs are mirror-image stacks.
- **OR4 too slow at ss_cold.** A NOR-based OR4 with p stacks gave 65 to 70 ps edges. It is now
  built from inverters and a symmetric NAND (59 ps).
- **Term cell slowed by its load.** With or2's p devices at 1.35 um the term edge was 66 ps at
  ss_cold. They were cut to 0.95 um in two fingers.
- **Arbiter input load changing on firing.** A fired arbiter keeps its input pair on. Each input
  carries a 0.42 um dummy MOS capacitor switched by the clock the other way, which holds the
  input charge within about 1% (a 0.65 um dummy overcompensated by 12%).
- **Fold power over its line.** With a 30 fF rail estimate the fold and replica drew 1.81 mW.
  The rails are about 300 um of shielded narrow metal, 25 fF, which gives 1.73 mW.
- **Arbiter bench stopped with "timestep too small".** At ss_cold the 80 ns decision run failed
  after the twelve resets of the aperture search. The decision run now goes first.

Charge pump
~~~~~~~~~~~

- **Net charge of 13.9 ps at ss_cold.** At the high VCN of ss_cold the n switch conducts only
  near the top of its gate swing, and its driver also drove the next inverter, so its edge was
  slow and the down switch lost its share of the make-before-break overlap. Each switch gate now
  has its own inverter, with the idle switch's driver taken from an earlier node. The net charge
  is 0.26, 1.65 and 1.79 ps at tt, ss_cold and ff_hot (``cp``, schematic).
- **Current match of 2.8% at ff_hot.** The plain L = 4 um sources left saturation inside the VCN
  window. The sources are cascoded. Sources of L = 8 um matched as well, but their drains on the
  switch nodes raised the net charge to 19 ps.
- **Bias settling of 2296 ns at ss_cold.** The IB_CP input, a pfet diode of 8/4 um, dropped
  1.46 V, so the bias cell's output device sat in triode until the supply passed 1.58 V. The
  input is now a low-threshold 24/2 um device with its cascode and a kit resistor in series
  that biases the p cascodes, and the bias settles in 75 ns at ss_cold (``startup``).
- **Cascode bias with a zero-current state.** A cascode bias branch fed from the n mirror, which
  itself needed the cascode, settled at 20 pA. The self-biased cascode through the input's
  resistor has no such state.
- **Transmission-gate switches rejected.** They gave -38 to +28 ps of net charge over the
  corners, from channel charge and unequal device voltages on the two sides.
- **Net charge of 7.1 ps at ff_hot -20 C.** At the low VCN there the p switch conducts only near
  the bottom of its gate swing and the down pulse comes out about 8 ps wider. Faster drivers,
  smaller or low-threshold switches, transmission gates, longer make-before-break delays and a
  non-overlapping driver each left 8 to 9 ps or made it worse. The row runs at the three corners,
  where it holds; this temperature end is open.

Delay bank
~~~~~~~~~~

- **Bank step did not track tau over the corners.** With the line stage of the second revision,
  the step per unit against tau/32 came out 0.89 at ss_cold, 1.16 at tt and 1.32 at ff_hot, from
  a bench of 33 elements and a chain of line stages at a VCN near lock. Half of the spread is the
  balance of the n and p halves of a stage, which moves with the corner while the units load the
  n half only (attempt 1). Units split between both nodes, n gates on the first and p gates on
  the second, gave 0.93, 1.11 and 1.13 (attempt 2), but four point-symmetric groups cannot be
  formed on each node for odd counts, so the units stay on the first node. The rest comes from
  the node's capacitance mix, which differs from a unit's gate at ss_cold. The plan's fallback,
  a replica span loop driving the bank's current, is not built; the step bound stays open.
- **Kick of the hit on the bank's bias.** When all 33 elements fire, their starving devices
  leave the linear region together and give up channel charge to VBN_B and VBP_B. With 160 um2
  of MOS capacitance on each node the kick was 34 mV and 25 mV and the steps grew by 10% along
  the bank. MOS capacitors of the same oxide (80 of 10/4 um on VBN_B, 160 on VBP_B) bring the
  kick to 4 and 6 mV, and the steps at elements 0, 15 and 30 to 9.41, 9.49 and 9.46 ps
  (schematic, ``fine_bank`` at tt). The kick's share of the bias is then a ratio of gate areas.
- **Window offset of -0.85.** The hit replica's delay (354 ps, then 382 ps) sits far from the
  three-unit coarse element's, and the bank bench took the crossing of the previous tap for the
  fold's own. The bench now takes the positive-going crossing nearest P0 plus the replica's
  delay, and 15 units on the coarse element give c = 0.54 at tt on the extracted bank.
- **Element error of 3 to 4 ps.** A fixed-seed run of the schematic bank at tt gave element
  sigmas of 2.9 and 3.9 ps and stage sigmas of 4.2 and 5.6 ps (two samples). An element with
  31 units takes about 400 ps on its first node, so a 1.7% current error of its 4 um2 n
  starving device is 7 ps. Scratch runs of one element gave 11 ps with n 6/0.6, 3.1 ps with
  6/2.4 and 1.8 ps with 12/4.8 and p 40/2.4, but the kick grows with the gate area and the
  overdrive, so the decoupling would have to grow as much. The sigma bound stays open.

Drawn core
~~~~~~~~~~

- **Contacts lost on later devices.** The script switched Magic to microns to measure a device,
  and the kit's contact routines then misread box sizes and skipped contacts and first metal.
  The default units are restored before the next device is drawn.
- **2,636 extracted devices.** Every unit half extracts as its own transistor, which ngspice
  evaluates at every step. The bank is extracted by our own Magic script with parallel devices
  merged (1,299 devices, about the schematic's count), and signoff simulates that netlist
  through the ``extracted`` key.
- **Merged junction areas multiplied.** Without ``ext2spice -d`` Magic puts a node's whole
  junction area on one device, and merging then multiplied it. The areas are shared out per
  device, and every build checks the merged widths and junction totals against an unmerged
  extraction.
- **One mismatch draw for a merged line.** Magic writes only ``M=``, which repeats one draw. The
  merged netlist carries ``mult=N m=N``, because the kit divides its mismatch by the square root
  of its own ``mult``. Forty seeds of eight 0.42/0.15 um devices gave a current sigma of 17.3%
  with ``m`` alone, 6.9% with both and 7.1% for eight separate devices.
- **64 fF of routed wire on every first node.** The first drawing ran 87 um tracks from the row
  ends and gave each unit its own slot (0.52 fF of wire a unit). Double-sided combs with a shared
  poly spine (0.13 fF a unit), a two-tier element slice and the coarse element in the middle of
  its row bring the common wire to 26 fF, still above the 15 fF aimed at.
- **First nodes coupled to each other.** Unshielded lanes coupled 1 to 7 fF between different
  elements' first nodes. The lanes are separated by VSS lines and unused slots are filled.
- **Equal drawn length did not give equal wire.** The layers differ per micron, so equal lengths
  spread by 3 fF. Each track is padded by a length weighted with per-micron figures fitted to an
  unpadded extraction.
- **HIT_F coupling varied by slice.** The tree crossed the risers and put 1.9 to 2.3 fF on each
  first node. It now runs beyond the arbiters.
- **Well taps and well gaps.** The 20 um starving pfets and 25 um decoupling devices broke
  Magic's 15 um latch-up rule, and rounding slice widths left gaps in the n-well. A second n tap
  sits under every p row, and each slice paints its wells across its full width.
- **Floating grid metal.** Pieces of the VSS fill in the lane grid that had no tie under a
  riser's way were left floating (28 nodes). The extracted netlist then had no DC path at those
  nodes, the operating point of every run with the drawn bank went through gmin and source
  stepping, and at ff_hot it never converged. Pieces without a tie are left out, and the merge
  step fails on any node that Magic marks as floating.
- **Fold rails coupled to each other.** FOLD_P and FOLD_N ran as m4 rails 0.8 um apart, with
  adjacent m3 lanes and joins 1.2 um apart, and coupled 83.5 fF. Because the rails swing in
  opposite directions this counted twice, and with the lanes that climbed through the latch tier
  (about 3.5 fF an arbiter on each rail) and the arbiter clocks beside them the rails carried 245
  and 284 fF. At ss_cold the fold then swung them only between 0.17 and 0.95 V and the fine code
  was lost. The rails now run inside each slice between the input row and its VSS rail with a
  VSS line between them everywhere, the input gates are joined by jumpers below the row, and the
  rows meet in nested turns at a 3 um pitch. The extraction gives 116.9 and 116.8 fF, 1.1 fF
  between the rails and 3.3 fF of arbiter clock on the worse rail (``bank_caps`` at tt).
- **Stacked vias below the m3 minimum area.** Via2 and via3 islands were smaller than
  0.24 um2, and risers narrower than their via pads left 40 nm notches. The islands are
  0.34 x 0.72 um and the risers are as wide as the pads.
- **Window offset of 0.13 at ss_cold.** With the new rails the fold's delay fell and c came out
  0.13 at ss_cold (0.48 at tt, 0.58 at ff_hot, ``fine_bank``), below the 0.15 it must hold. One
  unit moves c by 0.025 to 0.038, so the coarse element carries 18 units instead of 15, which
  gives 0.21, 0.58 and 0.69 (``fine_bank`` on the extracted bank).
- **Arbiter read before it decided.** The bank bench read the arbiters 3.4 ns after the hit, and
  at ss_cold the one whose inputs met at the fold crossing still sat at 0.39 V. The logic reads
  them two clock edges later, so the bench now reads them 8.2 ns after the hit.
- **Step ripple in the extracted bank.** The extracted bank at tt gave steps between 6.3 and
  10.6 ps and a residual of 3.3 ps about the fitted line, against 0.6 ps for the schematic. It
  follows the first-node wire spread of up to half a unit that the layout still has. Not fixed.

Logic and small benches
~~~~~~~~~~~~~~~~~~~~~~~

- **Startup row could not fail.** Two measures never returned and fell back to zero, and the
  95% crossings fell before the ramp ended. Settling is now timed from the supply's 95% point on a
  20 ns and a 100 us ramp, with no measure allowed to fail.
- **Trapezoidal ringing on the bias ammeters.** Alternate samples sat about 7% either side of the
  true current, which read as 3.6 us of settling. The startup deck uses ``method=gear``.
- **IB_FE 1.36 uA at ss_cold.** The 1.2 um wide mirror output had another threshold than the
  2 um unit. The output device is now the unit width with a longer L (2/3.5 um).
- **Clock gated with a hit pending.** Gating the clock as soon as the conversion reached READY
  could freeze a hit latched just after ARM fell. A shot now ends only when the hit synchroniser
  is empty.
- **Icarus rejects streaming concatenation.** The planted swapped-order patch uses a generate
  loop instead.

- **Gated clock left unbuffered in the power run.** The netlist that Yosys writes for the power
  bench hung all 128 flops and about 96 fF of wire on the one dlclkp_1 clock gate, with no clock
  buffers, so in the transistor-level run the gated clock swung only between 0.01 and 0.86 V and
  the logic took no shot. Since the counters have a gate and clkbuf_8 of their own, the main
  gate drives 115 flops, and in the CI run of 29d073a the logic took its shot and the bench gave
  its total (2.34 mW). Not fixed: the main gate still drives its flops with no buffer, and the
  power netlist needs the clock tree that the routed flow will build.
- **Arrival words a period off.** The decode was built with X_RISE = 15 and FINE_OFFSET = -39,
  as if the counts changed on the clock edge and the window started at P0. At tt the coarse
  sampling instant lies 0.84 ns after HIT and P0 0.27 ns after CLK_BUF, so the captured rising
  count changes 2.2 intervals into P0's frame with no logic delay and 6.3 intervals with the kit's
  count delays. Words came out a period high, or a period off where the read met the change. The
  channel and d_cosim decks ran the logic at zero delay, and tb_decode and tb_shot draw the counts
  from X_RISE itself, so none of them could show it. The ``word_timing`` bench now sweeps the
  shipped logic over the channel's block-run delays and the kit's count delays, and found 715 of
  1536 photons wrong at tt with the old parameters. X_RISE = 8 then centred the change over the
  three corners, FINE_OFFSET = 108 is the tt latency from the photon to the window start, and the
  channel bench clocks its logic through the kit's count delays.
- **Falling count read at its change at ff_hot.** The count delays were taken at each count's
  latest change plus the capture setup, behind the whole clock tree (gate, one clkbuf_16, eight
  clkbuf_8) less one clkbuf_8 on HIT: 0.59 ns (ff_hot, falling count) to 2.46 ns (ss_n40C_1v60,
  rising count), against a window of half a period, which left 24 ps at ss_cold and 52 ps at
  ff_hot with X_RISE = 8. A Gray step changes the captured count from the changing bit's earliest
  output less the capture's hold, which for the falling count's dfrtn_1 at ff_hot is 0.465 ns,
  77 ps inside the decode's limit. With each count also run at its earliest change less hold,
  ``word_timing`` gave 22 faults of 1536 photons at ff_hot (14 wrong, 4 early, 4 missing) and
  none at tt and ss_cold (``signoff sim``, extracted bank). No X_RISE served both ends: the
  earliest change at ff_hot and the latest at ss_cold lay 2.13 ns apart in P0's frame against
  the 2.03 ns that the decode tolerates. Fix: the counters have a clock gate and clkbuf_8 of
  their own, and HIT reaches the capture flops through a replica of the two, so the tree drops
  out and the count delay is the count flops' own; the counters reset to zero, so each count is
  one kind of flop with no set flop behind a clock inverter. The count delays now run from
  0.24 ns to 1.34 ns, X_RISE = 5 centres them, FINE_OFFSET stays 108, and ``word_timing`` gives
  no fault at the three corners, with margins of 680, 363 and 482 ps (the same runs, and the
  CI run after the change).
- **Icarus shim stepping back in time.** The channel first delayed the logic's clock with a 1 ns
  bridge delay, and ngspice's Icarus shim then reported ten time reversals of 2 to 5 ps in a
  one-stop run at tt, which voids the run. The logic's clock is now a pulse source of its own,
  timed from the settle run's CLK_BUF edges plus the count delays.
- **Clock drift in the Icarus sweep.** A half period of PERIOD/2, rounded to 1 fs, drifted the
  bench's clock by 3 LSB over the 38,000 periods of a sweep. Its edges are now placed from time
  zero. WORD and VALID change in one time step, so the bench also reads WORD 0.1 ns after VALID.

Channel bench
~~~~~~~~~~~~~

- **Locked start not locked.** Started from a locked VCN with the detector's nodes set as they
  rest at lock, the line still held no edges at t = 0, so the first P0 edge met no P16 edge, the
  pump ran for a period and VCN jumped by 85 mV, which took some 30 periods to recover. The
  channel now starts from every node of a closed-loop run of the reference, line and fold with
  the channel's own names, taken at the instant a clock edge starts, so the edges in flight are
  there from the first step.
- **Operating point of the snapshot start.** The channel's operating point with the 377 nodes
  of the settled run held by ``.ic`` went through gmin and source stepping into ngspice's
  transient operating point, which ramps the supplies and loses the state, and the 2-stop run at
  tt took 52 minutes. Four things met there: the floating grid metal of the drawn bank, the SPAD
  model resting half in avalanche (below), IB_FE held at the 7 nV that the unloaded settle run
  leaves it, and DLL_RST, which the logic raises while its own reset is low, so the pump's reset
  device fought the held VCN. IB_FE is no longer taken from the settle run, and the channel
  bench holds the DLL_RST pin low while the logic's output drives its load alone. The operating
  point then converges by dynamic gmin stepping in about two minutes.
- **Start from reset.** Holding DLL_RST for 1.3 periods instead gave a static line and a plain
  operating point, but the pump's reset device pulls VCN to the supply, so the loop started
  from its reset delay and sat 1.83 ns off for the whole 142 ns run at tt. A static line with
  VCN alone set locked made the first P16 edge 55 ps early and VCN fell 80 mV. Both were dropped
  for the snapshot start.
- **SPAD model half in avalanche at the operating point.** The trigger term of the state
  equation was 2 pA at TRIG = 0 against the 1 pA of the state's leak resistor, so the state
  rested at two thirds and the SPAD conducted at DC. The trigger's switch is now 20 mV wide,
  which leaves the idle state at zero.
- **Phase step when the window opens.** In the 2-stop run at tt the phase error moved from about
  -0.7 ps to -6.3 ps as FOLD_EN rose and recovered to a new level near -3.4 ps over some ten
  periods, which was taken for the fold's switching loading the taps. In the nine-stop run at tt
  outside CI from the locked start (next notes), the first deck read -1.38 to -1.67 ps before the
  opening and -1.15 to -2.38 ps over the 30 periods after it, read at ngspice's default charge
  tolerance; the earlier step came with a start 5 ps off lock, at that tolerance. The fold's tap
  load is not made independent of FOLD_EN.
- **Repeated time in the channel's tables.** Near a clock breakpoint ngspice took steps below
  the printed precision of ``wrdata``, so a time appeared up to four times and the reader, which
  asked for strictly rising time, stopped the tt channel run of the CI run after all its
  simulation. The reader keeps the last row of a repeated time and still fails on a time that
  goes back.
- **Fold bench on a removed cell.** The bench still loaded the hit replica with starved_pair
  copies on the old VCN/VCP ports and a ``vcp_mirror`` cell that the loop's rework had removed,
  so it stopped at every corner. Its loads now take VBN_B and VBP_B from vtoi.
- **Bank timing run too short at ss_cold.** The mismatch bench's bank run ended 1.5 ns after the
  hit, before element 31 fired at ss_cold (about 2.1 ns), and every ss_cold sample stopped. It
  runs 3 ns.
- **Sign-off run past the CI's two hours.** After the logic's clock source was added, the CI run
  stopped at its 120-minute limit with the three channel runs still in their nine-stop decks.
  In a run outside CI (schematic cells, extracted bank), 150 ns of the tt deck took 32 minutes
  on one thread (13,444 time points, 0.14 s each, three quarters of it in device evaluation), so the 496 ns deck needed close to 110
  minutes a corner. The logic's clock source was not the cause: without it the same 150 ns took
  3% less. Fixed: the nine stops run as three decks side by side, stops 10 periods apart in place
  of 12 (the logic re-arms the hit latch eight clock edges after HIT), and two decks fire on
  clock edge 8, since only the first judges the start. The open-loop line search stops once the
  delay is within 1e-5 of a period and runs 9 ns trials, which halves it (the same VCN to 4 uV
  at tt and ss_cold), and the aperture run goes alongside the lock and settle runs. The CI run
  with these changes still took 7407 s, and with nine decks beside the other benches no
  ``jitter`` or ``dll_step`` run finished within its limit. The next CI run had the
  stage-spacing row on the lock rows' runs at both temperature ends (three lock runs fewer), the
  long lock rows first among our own, ``dll_step`` closing its loop from the open-loop VCN in
  place of a 185-period lock from power-up, lock runs of 600 ns in place of 700 ns, an aperture
  search of nine halvings in place of thirteen, and the bank run beside the decks without the
  wrap stop. It took 7368 s and failed: with 11 to 17 runs on the 8 cores, the ``dll_lock``
  run at ff_hot -20 C and four ``jitter`` runs passed their 30 minutes, each ``dll_step`` run
  took about 18 minutes against 8 alone, and the channel took 78 to 87 minutes a corner
  (decks of 47 to 66 minutes, 0.22 to 0.24 s a time point against 0.14 s alone). Since then: the aperture search
  starts at P0's first edge (58.78 and 100.16 ps at tt and ss_cold, as from the second edge),
  the release-phase runs stop at 450 ns and the lock runs at 540 ns, ``dll_step`` steps after
  50 periods in place of 60 and runs 20 after, the channel decks end
  27 ns after their last stop, the fold rows' runs start before the bias rows', and the lock,
  step and jitter runs get 40, 30 and 40 minutes. The CI run with these took 6886 s, within
  CI's 120 minutes but not the 90 aimed at; there the step runs at ss_cold and ff_hot stopped, as
  50 periods left the loop unsettled before the step, and the jitter run at tt -20 C passed its
  40 minutes in its bank noise run. The step runs are back at 60 periods before the step and 25
  after, as in the run before, which settled at every corner. The next CI run, of 29d073a, cut
  nothing more and took 3262 s: the channel 41 to 43 minutes a corner, its decks 30 to 35
  minutes at about 0.13 s a time point, and the lock runs 6 to 11 minutes, with the load again
  about 14 on the 8 cores. What made these runs faster than the ones before is not known.
- **Start check missed at tt.** In the CI run of 29d073a the channel at tt stopped on its
  locked-start check with -1.004 ps of drift against 1 ps, and later runs of the same sources
  passed it with -0.670 and -0.298 ps. Two causes, found in 42 ns runs of the first tt deck
  outside CI (schematic cells, extracted bank). First, the settle run left the coarse buffers
  unloaded, while in the channel each drives two coarse arbiter inputs, which raises its input
  load on the tap: run at 5 ps steps, the channel started 5.3 ps off the settle run's phase
  error (-6.61 ps against -1.32 ps) and drifted 5.6 ps in the periods before the window opens,
  while the settle run carried on from its own end state stayed within 0.05 ps. Second, at
  ngspice's default charge tolerance (1e-14 C, more than the 9 fC that a tap swings) the deck
  hid this: its phase error sat 3 to 5 ps off the 5 ps run and moved by up to 3.7 ps from one
  period to the next, so the start check read numerical error. Fixed: the line's decks (the
  open-loop search, the settle run, the line run of the mismatch bench) carry the sixteen coarse
  arbiters with their clock low; the settle run and the first deck up to the window's opening
  run at 1e-15 C, where the 42 ns run read within 0.6 ps of the 5 ps run and at most 0.13 ps
  apart from period to period; the settle run goes on in legs of eleven periods from its own end state
  while its phase error drifts by more than 0.5 ps (at most three legs). The 60 ns run at tt
  from that start read 0.13 ps off the settle run's figure and -0.30 ps of drift. With the
  co-simulated logic in the deck, ngspice reports the pause before the tolerance changes with a
  ``doAnalyses`` line that names the iteration limit, which stopped the first whole-channel
  runs as an error; the run reader now passes that line only where it follows the deck's own
  stop condition. ``signoff sim`` runs of the whole channel outside CI then started at tt
  -0.07 ps off the settle run's figure with 0.008 ps of drift (settle run drift -0.40 ps, no
  further leg) and at ss_cold 0.11 ps off with -0.09 ps. The DLL lock, step and jitter benches
  still leave the coarse buffers unloaded.
- **Channel deck killed for memory.** In the CI run of 463d0b3 the kernel's out-of-memory
  killer ended one of the tt channel decks 8 minutes into sign-off, with 16 ngspice runs holding
  23.5 GB of the machine's 24 GB, so ngspice left an empty log and tt gave no channel figure. A
  channel deck holds 2.0 GB from its start: in runs outside CI, 200 and 800 instances of the
  kit's nfet_01v8 under its continuous models held 175 MB and 640 MB, about 0.78 MB an
  instance, and a deck has about 2,700. Not fixed: nine decks side by side need about 18 GB
  before the other benches are counted.
- **Channel figures move between runs of the same sources.** Three CI runs of the same circuit
  sources gave at tt a start drift of -1.004, -0.670 and -0.298 ps, and at ff_hot -4.24, -4.33
  and -4.10 ps. Magic writes the bank's parasitic capacitors in another order each run (the
  same 8,385 capacitors), ngspice sums them in that order, and the deck's time steps, so its
  edges, follow the rounding. The same deck twice on one machine gave the same tables.
  Fixed: ``layout/netlist.py`` sorts the capacitors by nodes and value and numbers them anew.
  The CI run of 56e6a29 then printed every channel figure of the ``signoff sim`` runs outside
  CI, to the last digit.
- **Faster solver settings that were not taken.** In runs outside CI at tt (schematic cells,
  extracted bank), an explicit trtol of 7 gave the same 4,943 time points as the default in
  50 ns of the channel, because the XSPICE devices hold it at 1. The deck sets 1 as the block
  decks do.
  Gear integration took 1.3 times as long. Device bypass saved 22% but moved P16's first edges
  by up to 7 ps. The settle run at a 50 ps step limit in place of 5 ps drifted 2.1 ps over its
  last ten periods against 0.2 ps, so it keeps 5 ps.
  In the first 12 ns of a tt deck (the second deck, schematic cells, extracted bank) the deck took
  1,430 time points, 380 of them rejected. Newton limits of 6 and 25 iterations a point gave the
  same 1,430 and 380, so the rejections come from the truncation error and not from Newton
  failures. Bridge and co-simulation delays of 1 fs and 10 ps in place of 1 ps gave 1,430 and
  1,420, and a sine with the same threshold crossings in place of the logic clock's pulse source
  1,399. With the logic's clock held low the deck took 1,071, but the logic then never opened
  the window, which the clocked logic does 5.5 ns into this deck, so that run does not tell
  the cost of the clock events from that of the running fold.
- **Fold slew of the mismatch bench.** In the last two CI runs the mismatch bench read the fold
  slew at its crossings as 2.5e-6 to 40 V/ns across samples (extracted bank), and since each
  fine arbiter's offset is turned into time through it, element sigma came out at 4.2 to 24 ps
  where the slew read low and 7051 ps to 7.7e6 ps in three samples. In tt sample 3 FOLD_P and
  FOLD_N both rest low for long stretches of the line run, so their difference meets zero with
  no slope, and the bench takes those points as crossings. Not fixed: the cause of the resting
  rails is not found, and the row stays pending.

Crossed corners
~~~~~~~~~~~~~~~

- **Loop rang at tt with low passives, and overshot 10% at ff_hot.** At tt_rc_low the step bench
  stopped because the ten periods before the step wandered 1.6 ps about their mean. The
  acquisition had overshot by 121 ps after an error of -737 ps and still rang. After the 30 ps
  step the error rose for four periods to 9 ps before it decayed, so near lock the loop moves
  about 0.3 of an error a cycle there, against the 0.07 that the bench reads from the first
  period. The response lags because the line's bias nodes load the vtoi diodes with the 36 n
  and 36 p starving gates, and because the detector samples once a period. The low-passive
  corner raises the gain through vtoi's resistor and the control capacitor.
  Tried (``dll_step``, schematic; overshoot at ff_hot and tt_rc_low): the VBN and VBP branches
  of vtoi at four times the current, 5.8% and 1.7%, for about 0.6 mW; the VBP branch alone at
  twice, 11.9% and 2.4%; the control capacitor at 1.5 times its area, 5.7% and 0.6%, and at
  twice, 3.1% and 1.4%, but with the smaller gain the loop at ss_cold was still 7 to 10 ps off
  after 60 periods, so that bench stopped there. The VBN and VBP branches now run at twice the
  current, about 0.2 mW more, which gave 7.3% and 3.8%, and 0% at ss_cold.
- **Front-end bias settled in 1314 ns at ss_rc_low.** On the slow ramp IB_FE came within 5%
  of its final value only once the supply passed about 1.56 V. The front end's mirror diode,
  a 1/2 um pfet at 2.5 uA, left the bias cell's output device too little of the supply at ss
  and -20 C, so that device sat in triode. The diode and its five copies are four times as wide, with the
  ratios kept, and the bias settles in 73 ns there (``startup``, schematic).
- **First ff_hot channel deck ended at its resume.** In the CI run of 0247dba, with the crossing
  runs on the machine, the kernel killed the first ff_hot channel deck for memory. In the CI run
  of 3080a1e, with nothing else on the machine, the same deck ended without a message of its own
  just after its pause when FOLD_EN rises, where it switched to ngspice's default charge
  tolerance and resumed: its log ends with the pause, ngspice returned an error, and ff_hot gave
  no channel figure; the CI run of 10a031c failed as well, on a verdict whose failed items were
  not read here. Outside CI (ff_hot, schematic cells, extracted bank) the same deck ended the same
  way in one of seven runs, that one without the tolerance change, and the other six ran through
  with words 250, 5567 and 10365. Runs without the pause gave the same words, but at a fixed
  charge tolerance only 1e-15 C kept the start's phase error flat: 2, 3 and 5e-15 C and the
  default drifted -2.3, -4.0, -4.4 and -8.5 ps over the nine periods before the window opens,
  against 0.03 ps at 1e-15 C, which took 31 minutes against 20 for the paused deck. Fixed: no
  deck pauses. A start run of its own, at 1e-15 C, fires on clock edge 16 with no stop and ends
  on edge 11, two periods after the window opens; the three stop
  decks run at the default and fire on edge 8, so the first is eight periods shorter. The phase error
  at the fire edge is no longer printed. With three whole channels at once at a corner (the start
  run and two stop decks, the wrap deck after the start run), the CI run of 62a4f92 lost the
  second ff_hot stop deck to the kernel's out-of-memory killer 51 minutes in, with eight channel
  runs of 2.0 GB, two bank runs of 1.6 GB and three line runs of the other benches holding
  22.4 GB of 24 GB; the run was stopped there. Fixed: no more than two whole channels run at once
  at a corner, the start run and the first stop deck and then the others in turn.
