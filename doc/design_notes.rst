Design notes
============

Each design failure met on the way is kept here with its cause and fix. Figures are from the
schematic at tt unless a corner is named.

Delay-locked line and bias
--------------------------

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
- **Detector reset pulse of 212 ps.** Minimum devices on the dynamic nodes and a 2 um series
  pull-up on the reset NOR made the reset path slow. Wider restore and reset devices bring the
  coincident pulse to 122 ps at tt and 161 ps at ss_cold.

Fold and delay bank
-------------------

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
- **Bank bench never saw HIT rise.** The hit latch can power up set, and nothing cleared it.
  The benches now hold CLEAR for the first 0.5 ns, as the logic does from reset.

Front end, hit latch and arbiter
--------------------------------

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
-----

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
----------------------

- **Line-delay search diverged.** A secant search on the delay itself overshot to a VCN with
  no delayed edge in the run, because delay goes as the inverse of the starving current. The
  search runs on 1/delay and converges in four steps.
- **Control vectors lost between runs.** Vectors made with ``let`` belong to the plot of the
  last run. Values that outlive a run are kept in the ``const`` plot.
- **REF pulse width that stalls the time step.** A pulse width of 2.053 ns stopped one bench
  with "timestep too small" at a 2 ps step limit. 2.0533 ns runs.
- **CPU time.** A sky130 MOS costs about 6.5 us an iteration whether it switches or not, so
  the 48 idle arbiters cost as much as the running fold. The whole channel holds about 2,600
  devices.
