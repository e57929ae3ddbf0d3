# Cunal

Cunal is a single-photon timing channel for a SPAD direct time-of-flight sensor on SKY130. One
channel quenches and re-arms a SPAD and returns a 16-bit arrival word counted from the laser fire
edge: 7 coarse bits of 4.167 ns clock periods (533 ns, 80 m) and 9 fine bits of 8.14 ps. The fine
bits come from two levels of interpolation. A 16-stage current-starved delay-locked line (DLL)
splits the 240 MHz period into 16 intervals of 260 ps, and a bank of 32 delay elements, each one
load step slower than the last and biased from the DLL's control voltage, splits one interval
into 32 steps. StrongARM arbiters clocked by the delayed hit sample the DLL's phases.

```
 ANODE --> frontend --DET--> hit_latch --HIT--> fine_bank: 32 elements --> 32 fine arbiters --ARBF[31:0]--+
  (VDD_FE)   ^ HOLD             ^ ARM, CLEAR     coarse_clock element --> 16 coarse arbiters --ARBC[15:0]--+
                                                                      ^ taps through fold_replica          |
 CLK --> clk_rx --REF--> dll: stage 0, 16 starved stages, pfd, cp --P[15:0]--> fold --FOLD_P/N--> fine arbiters v
                           ^ DLL_RST     VCN --> vtoi --> VBN_B, VBP_B to fine_bank     logic --> WORD[15:0], VALID, LASER
 bias --> cp, frontend                                         ^ FOLD_EN
```

## Results

Figures come from the CI run of 29d073a (`.ci/run` on a clean clone, 3262 s on 8 cores), unless
another run is named. The rows of the `channel` bench come from the CI run of 56e6a29 (3495 s),
which gave the figures of `signoff sim` runs outside CI of the same sources, in which the channel
starts from a settle run that carries the coarse arbiters' load and the bank's extraction lists
its capacitors in a fixed order (design notes): two builds gave the same netlist, and one deck run
twice on one machine the same tables. A channel deck holds 2.0 GB: in the CI run of 463d0b3 the
kernel killed one for memory with 23.5 GB of the 24 GB in use, and in that of 56e6a29 the nine
decks ran with 22 GB in use and no kill. `signoff/pending` holds the rows as these runs left them.
Leaf cells and the levels above are simulated from their schematics and hand-written netlists,
with estimated wire loads on the long nets. The delay bank (`fine_bank`, with its 33 elements, 32
fine arbiters and decoupling) is drawn and every bench that uses it simulates its merged
extraction. Where a row runs at both temperature ends, the two values are given for -20 C and
85 C.

### Rows of the specification

| row | limit | tt | ss_cold | ff_hot | bench and netlist (CI run) |
|---|---|---|---|---|---|
| words for nine stops | 9 | 9 | 9 | 9 | `channel`, extracted bank, CI run of d76e149 |
| code error, nine stops | 4 LSB | 4.12 LSB | 3.17 LSB | 2.73 LSB | `channel`, extracted bank, CI run of d76e149 |
| jitter, .noise estimate | 6 ps rms | none, stopped off lock | none (phase 0 off its switching point), 1.40 ps | none, stopped off lock | `jitter`, extracted bank, CI run of 0247dba |
| lock time from power-up | 1000 ns | 263 ns, 242 ns | 442 ns, 384 ns | 226 ns, 230 ns | `dll_lock`, schematic, CI run of 0247dba |
| static phase error | 15 ps | 2.0 ps, 2.3 ps | 5.7 ps, 1.4 ps | 7.9 ps, 0.1 ps | `dll_lock`, schematic, CI run of 0247dba |
| line delay at lock | 0.98 to 1.02 T | 0.999 T, 1.001 T | 0.999 T, 1.000 T | 1.002 T, 1.000 T | `dll_lock`, schematic, CI run of 0247dba |
| overshoot after a 30 ps step | 10% | 6.8% | 0% | 5.9% | `dll_step`, schematic, CI run of 0247dba |
| bias settling after the supply ramp | 500 ns | 73 ns | 91 ns | 67 ns | `startup`, schematic, CI run of 0247dba |
| recharge, trigger to armed level | 20 ns | 5.2 ns, 4.8 ns | 7.8 ns, 6.6 ns | 3.7 ns, 3.4 ns | `recharge`, schematic, CI run of 0247dba |
| power at 250 kHz | 2.0 mW | 2.54 mW | | | `power`, extracted bank, logic on kit cells, CI run of 0247dba |

The channel starts locked at every corner: in a start run of its own at the settle run's charge
tolerance, the phase error over the periods before the window opens sits 0.05, 0.00 and 0.10 ps
off the settle run's figure and drifts -0.07, 0.08 and 0.03 ps at tt, ss_cold and ff_hot (CI run
of d76e149, extracted bank), against 2 ps and 1 ps allowed. That CI run took 3528 s on a clean clone with an
empty HOME, with each corner's `channel` run taking 53 to 58 minutes and no more than two
whole-channel runs of 2.0 GB at once at a corner; memory reached 21.7 GB of 24 GB (`free`, read every 30 s beside the run). The first
ff_hot deck of earlier runs ended at its pause and resume, which no deck uses now (design
notes). At tt the words sit 14.9 LSB above the photon times on
average, and the stops at 0.21 and 0.45 of a period lie +4.1 and -3.8 LSB from that mean. 
The bank step is 19% short at ss_cold, so the last fifth of an interval has no fine code of its
own. The jitter bench stopped at tt and ff_hot at both temperature ends because its clock-side
run left the line off lock, so FOLD_P and FOLD_N met near a rail, and at ss_cold -20 C because
its bank noise run found phase 0 off its switching point. The step run overshoots by at most
6.8% (tt); vtoi's VBN and VBP branches run at twice the current so that the line's bias follows
VCN within the loop's response (design notes, crossed corners).

The power row fails at tt, at 2.54 mW, 0.2 mW of it from vtoi's doubled bias branches. In the CI
run of 29d073a the locked line and clock receiver drew 1.71 mW idle and the gated logic 0.07 mW.
While a window is open the fold and replica add 2.90 mW and the running logic 0.91 mW; over the
138 periods of a shot, with the conversion and the shot's edges, that is 2.24 nJ, or 0.56 mW at
250 kHz, for 2.34 mW in all then. The logic's power run is a transistor-level
run of the synthesized netlist on the kit's cells, with one clkbuf_16 in front of its clock pin.

### Rows of our own

| row | limit | tt | ss_cold | ff_hot | bench and netlist (CI run) |
|---|---|---|---|---|---|
| bank step against T/512 | 1% | +10.5% | -19.3% | +19.5% | `fine_bank`, extracted bank, CI run of 0247dba |
| bank span against tau | 0.5 LSB | +3.3 LSB | -6.2 LSB | +6.2 LSB | `fine_bank`, extracted bank, CI run of 0247dba |
| window offset c | 0.15 to 0.85 | 0.58 | 0.20 | 0.68 | `channel`, extracted bank, CI run of d76e149 |
| wrap stop against the wrap | 5 ps | -13.8 ps | -52.0 ps | 2.7 ps | `channel`, extracted bank, CI run of d76e149 |
| stray words | 0 | 0 | 0 | 0 | `channel`, extracted bank, CI run of d76e149 |
| words off, early or missing in the photon sweep, latest change plus setup and range ends | 0 | 0 | 0 | 0 | `word_timing`, extracted bank, logic in Icarus |
| the same, earliest change less hold | 0 | 0 | 0 | 0 | `word_timing`, extracted bank, logic in Icarus |
| word offset at the latest count change | -4 to 4 LSB at tt | +2.0 LSB | +41.0 LSB, printed only | -18.0 LSB, printed only | `word_timing`, extracted bank, logic in Icarus |
| fold crossings a period | 16 | 16 | 16 | 16 | `fold`, schematic |
| fold crossing levels | 0.7 to 1.1 V | 0.90 V | 0.80 to 0.82 V | 1.03 V | `fold`, schematic |
| fold crossing shift, all arbiters fired | 2 ps | -0.21 ps | -0.20 ps | -0.29 ps | `fold_load`, schematic |
| fold kickback of one arbiter | 0.5 ps | 0.01 ps | -0.01 ps | 0.03 ps | `fold_load`, schematic |
| worst stage against the mean | 2 ps | 2.1 ps, 2.3 ps | 1.4 ps, 1.3 ps | 3.0 ps, 3.5 ps | `dll_lock`, schematic, CI run of 0247dba |
| detector reset pulse | 200 ps | 123 ps | 173 ps | 99 ps | `pfd`, schematic |
| detector input skew | 2 ps | 0.17 ps | 0.18 ps | 0.15 ps | `pfd`, schematic |
| pump net charge at lock | 4 ps | 0.26 ps | 1.65 ps | 1.79 ps | `cp`, schematic, CI run of 0247dba |
| the same at both temperature and supply ends | 4 ps | 0.27 to 5.87 ps | 0.69 to 4.79 ps | 0.60 to 7.07 ps | `cp`, schematic, CI run of 0247dba |
| pump up against down | 2% | 0.83% | 0.75% | 1.30% | `cp`, schematic |
| IB_CP after start-up | 8 to 16 uA | 11.5 uA | 9.7 uA | 14.2 uA | `startup`, schematic, CI run of 0247dba |
| IB_FE after start-up | 1.6 to 2.8 uA | 2.10 uA | 1.74 uA | 2.62 uA | `startup`, schematic, CI run of 0247dba |
| stage sigma, 8 samples | 2 ps | 1.6 to 3.1 ps | 1.3 to 3.1 ps | | `mismatch`, extracted bank, CI run of 0247dba |
| element sigma, 8 samples | 2 ps | 5.2 to 15.2 ps in seven, one broken (below) | 4.2 to 18.6 ps in seven, one broken | | `mismatch`, extracted bank, CI run of 0247dba |

The mismatch bench turns each fine arbiter's offset into time through the fold slew at its
crossings, which has read from 2.5e-6 to 40 V/ns across samples in earlier runs, so its element
sigma does not measure the elements yet (2.4e5 ps in one tt sample and 8347 ps in one ss_cold
sample of the CI run of 0247dba).

The lock after a DLL_RST release at 0.05, 0.55 and 0.8 of a period takes 251, 251 and 255 ns at
tt (CI run of 0247dba). `fine_bank.toml` holds the drawn core's own rows: zero DRC
errors, LVS match, 1,299 merged devices, first-node wire spread of 0.46 units, FOLD_P and FOLD_N
at 116.9 and 116.8 fF with 1.1 fF between them, and bank jitter of 0.36 to 0.77 ps where its
bench finished (extracted). The crossed corners are in `doc/crossed_corners.rst`, the design
failures met on the way in `doc/design_notes.rst`, and the review findings with what covers each
in `doc/design_review.rst`. Every row that is not met or not built is listed in
`signoff/pending`, which CI prints.

## Logic

The conversion logic (`rtl/`) counts periods on both clock edges with two Gray counters, captures
both on HIT and decodes the word from the arbiter codes once they have settled. Words count the
photon's arrival at the SPAD from the fire edge, the CLK_BUF rising edge that launches LASER.
Two build parameters in `mk/logic.mk` tie the decode to the channel's own delays.

| parameter | value | set from |
|---|---|---|
| `LOGIC_X_RISE` | 5 | fold interval in which the captured rising count changes, centred between the earliest change at ff_hot and the latest at ss_cold |
| `LOGIC_FINE_OFFSET` | 108 | LSB from the photon to the fine window's start in P0's frame at tt |

The decode reads the rising count in intervals 9 to 0 and the falling count in intervals 1 to 8,
so, seen from the coarse sampling instant, the captured rising count must change between the
starts of intervals 1 and 9 and the falling count eight intervals later, each less 26 ps for the
coarse arbiters' error.

The counters run from a clock branch of their own, a second dlclkp_1 on the main gate's enable and
one clkbuf_8 for their 16 flops, and HIT reaches the 16 capture flops through a replica of those
two cells with its gate held open. The two paths cancel, so the count delay, from the CLK_BUF edge
that clocks a count (rising edge for the rising count, falling edge for the falling count) to the
changed count at the capture flops less HIT's delay to them, is the count flops' own
clock-to-output time against the capture's setup and hold. A captured count can first differ at
the earliest change less the capture's hold, and has surely changed at the latest change plus
its setup. The routed logic must keep the first above the low end of this range and the second
below its high end; it is the bound that the logic's flow must meet, with the four clock cells
kept as the RTL places them.

| corner | tolerated count delay | earliest change less hold, rising and falling | latest change plus setup, rising and falling | margin |
|---|---|---|---|---|
| tt | -0.28 to 1.75 ns | 0.53, 0.37 ns | 0.61, 0.45 ns | 680 ps |
| ss_cold | -0.35 to 1.68 ns | 1.08, 0.82 ns | 1.34, 1.08 ns | 363 ps |
| ff_hot | -0.22 to 1.82 ns | 0.35, 0.24 ns | 0.41, 0.30 ns | 482 ps |

The count delays come from the kit's Liberty at tt_025C_1v80, ss_n40C_1v60 and ff_100C_1v95:
the gate and clkbuf_8 of the count branch less the same two cells on HIT's branch, and the count
flop (dfrtp_1 under the rising count's fanout of 8, dfrtn_1 under the falling count's 1) with its
faster output edge less the capture's hold, or its slower edge plus the capture's setup. The
margin is the smaller of the earliest change's distance above the low end and the latest
change's below the high end, with no allowance for the coarse error. The range comes from the
`word_timing` bench in the CI run of 29d073a (schematic cells with the extracted bank, logic in
Icarus). The kit's ff_n40C_1v95 and ss_100C_1v60 move these count delays by at most 13 ps and
133 ps, less than the margins; the blocks were not run at those temperatures for it. The main
tree's flops, which read the rising count for the shot sequence, take their edge about one
clkbuf_16 after the count branch (0.13 ns at ff_100C_1v95, 0.36 ns at ss_n40C_1v60, from the
kit's Liberty with the tree
bound of one clkbuf_16 driving eight clkbuf_8), and the count flops' fastest output, 0.32 and
0.94 ns there, clears it with the hold.
The `word_timing` bench runs the shipped logic in Icarus on each corner's block-run delays with
each count at its earliest and at its latest change and at both ends of the range, and the
`channel` bench clocks its logic through the latest change.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine. It runs every bench
of `signoff/cunal.toml` at the typical, slow and fast corners and both temperature ends, and
judges each figure against the specification's limits (`signoff/cunal.limits.toml`, a copy of
the locked file). Only a run whose last line is `SIGNOFF PASS` is signed off. While rows stand in
`signoff/pending` the verdict is `SIGNOFF OPEN`.

Other tools used from the machine: ngspice 45 (with d_cosim and its Icarus shim), xschem, Magic
(the drawn delay bank and its extraction), Icarus Verilog, Yosys and Python 3 with numpy, scipy and
pytest (installed from `requirements.txt`). signoff runs Magic and netgen for the bank's DRC and LVS.

## Use

```
make test      # builds netlists and logic, then runs the tests
make channel   # the whole channel at tt: nine stops, their words and code error
```

`make signoff` runs `signoff run signoff/cunal.toml`. The three `channel` runs are the long pole.
In the last CI run each took 41 to 43 minutes beside the other benches, about 6 minutes of block
runs and then its three decks side by side, 30 to 35 minutes each on one thread (about 0.13 s a
time point), and the whole run took 3262 s (54 minutes) on 8 cores. Memory is the tighter
bound: each channel deck holds 2.0 GB, about 0.78 MB for each transistor under the kit's
continuous models, and in the next CI run the kernel killed one for memory. Benches that no row uses
(`arbiter`, `hit_cases`) run only through
`signoff sim`, and `make crossings` runs the block benches at the crossed corners.
`.ci/run` installs what it needs, runs `make test`, then `signoff run` on every configuration in
`signoff/`, and prints `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells (xschem schematics) |
| `spice/` | levels above the leaf cells: `dll`, `fold` and `fold_replica`, `fine_bank`, `cunal` |
| `rtl/` | conversion logic (SystemVerilog) and its d_cosim wrapper |
| `benches/` | ngspice testbenches and command benches, and the SPAD bench model |
| `measure/` | measurements and simulation helpers used by the benches (Python) |
| `tests/` | pytest tests and the logic's self-checking testbenches |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | design notes and the design review table |
