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

Every figure below is from the schematic (xschem leaf cells with junction areas, hand-written
SPICE above them, estimated wire loads on the long nets), simulated in ngspice on the kit's models.
None is from an extracted layout, because nothing is drawn yet.

### Rows of the specification

From `signoff run signoff/cunal.toml` on the first whole configuration, schematic. Where a row
runs at both temperature ends, the two values are given for -20 C and 85 C.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| words for nine stops | 9 | 9 | 9 | 9 | `channel` |
| code error, nine stops | 4 LSB | 17.3 LSB | 19.8 LSB | 6.0 LSB | `channel` |
| jitter, .noise estimate | 6 ps rms | 2.31 ps, none | none, none | 2.78 ps, 2.26 ps | `jitter` |
| lock time from power-up | 1000 ns | 421 ns, no lock | no lock, no lock | 325 ns, 325 ns | `dll_lock` |
| static phase error | 15 ps | 1.6 ps, 18.6 ps | 65 ps, 97 ps | 8.4 ps, 5.5 ps | `dll_lock` |
| line delay at lock | 0.98 to 1.02 T | 1.000 T, 0.996 T | 0.984 T, 0.976 T | 1.002 T, 0.999 T | `dll_lock` |
| overshoot after a 30 ps step | 10% | 8.2% | 1.4% | 0% | `dll_step` |
| bias settling after the supply ramp | 500 ns | 0 ns | 0 ns | 0 ns | `startup` |
| recharge, trigger to armed level | 20 ns | 6.5 ns, 6.8 ns | 8.2 ns, 8.0 ns | 5.5 ns, 5.9 ns | `recharge` |
| power at 250 kHz | 2.0 mW | not valid (below) | | | `power` |

"No lock" means the phase error never settles within 15 ps in the run, so the bench prints no
lock time. At ss_cold and at tt 85 C the fold outputs meet near a rail, so the jitter bench
stops without a figure. The power bench printed 2.15 mW and then stopped, because its line was
not locked through the window run; the logic clock is not gated yet and is 0.91 mW of that.

The `channel` bench runs the whole channel on transistors with the logic in d_cosim: nine
stops 50 ns apart, eight at different fine phases across one period and the ninth placed where
the coarse interval wraps, from delays that the bench's own block runs measure at its corner.
At tt the first stop read 17 LSB from the others, which lie within 5 LSB, because the line was
still settling from its start (VCN 4.6 mV below its later value).

### Block figures

From `signoff sim signoff/cunal.toml BENCH --corner tt`, schematic, 27 C.

| figure | plan's bound | value | bench |
|---|---|---|---|
| bank step against T/512 | 3% | +4.3% (8.49 ps) | `fine_bank` |
| window offset c | 0.15 to 0.85 | 0.50 (0.58 at ss_cold, 0.50 at ff_hot, from the channel's block run) | `fine_bank` |
| trigger to HIT | | 502 ps | `fine_bank` |
| fold crossing spread about the mean | 8 ps with the falling-edge error | 23.5 ps | `fold` |
| fold crossing levels | near mid-supply | 0.15 V to 1.38 V | `fold` |
| detector reset pulse | 200 ps at ss_cold | 119 ps (168 ps at ss_cold, 96 ps at ff_hot) | `pfd` |
| worst tap falling-edge error | 2 ps | 4.6 ps, 2.8 ps (9.1 ps at ss_cold 85 C) | `dll_lock` in the sign-off run |
| line delay at reset | at most 0.6 T at ss | 0.40 T, 0.42 T (0.64 T, 0.61 T at ss_cold) | `dll_lock` in the sign-off run |
| arbiter decision at 1 mV | 8 ns | 537 ps | `arbiter` |
| hit latch cases of review finding R5 | | all as required at every corner | `hit_cases` |

Rows of the specification that are not met or not built yet are listed in `signoff/pending`,
which CI prints.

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

`make signoff` runs `signoff run signoff/cunal.toml`, which took 80 minutes on 8 cores, most of
it in the three `channel` runs (about 75 minutes each on one thread, against the plan's 25).
Benches that no row uses (`fold`, `fine_bank`, `pfd`, `arbiter`, `hit_cases`, `cosim_check`)
run only through `signoff sim`.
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
