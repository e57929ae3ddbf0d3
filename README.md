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
 CLK --> clk_rx --REF--> dll: 16 starved stages, pfd, cp --P[15:0]--> fold --FOLD_P/N--> fine arbiters     v
                           ^ DLL_RST     VCN --> fine_bank's own VCP_B mirror           logic --> WORD[15:0], VALID, LASER
 bias --> cp, frontend                                         ^ FOLD_EN
```

## Results

Every figure below is from the schematic (xschem leaf cells with junction areas, hand-written
SPICE above them, estimated wire loads on the long nets), simulated in ngspice on the kit's models.
None is from an extracted layout, because nothing is drawn yet.

| figure | limit | value at tt | run |
|---|---|---|---|
| words for nine stops | 9 | see below | `channel` |
| code error, nine stops | 4 LSB | see below | `channel` |
| jitter, .noise estimate | 6 ps rms | 2.32 ps at -20 C, 2.22 ps at 85 C | `jitter` |
| lock time from power-up | 1000 ns | 429 ns at 27 C | `dll_lock` |
| static phase error | 15 ps | 8.8 ps at 27 C | `dll_lock` |
| line delay at lock | 0.98 to 1.02 T | 0.998 T at 27 C | `dll_lock` |
| line delay at reset | at most 0.6 T at ss | 0.41 T | `dll_lock` |
| worst tap falling-edge error | 2 ps (plan) | 3.3 ps | `dll_lock` |
| overshoot after a 30 ps step | 10% | 0% | `dll_step` |
| detector reset pulse | 200 ps at ss_cold (plan) | 127 ps (177 ps at ss_cold) | `pfd` |
| bias settling after the supply ramp | 500 ns | 0 ns | `startup` |
| recharge, trigger to armed level | 20 ns | 6.6 ns (8.2 ns at ss_cold) | `recharge` |
| bank step against T/512 | 3% (plan) | +4.3% (8.49 ps) | `fine_bank` |
| window offset c | 0.15 to 0.85 (plan) | 0.50 | `fine_bank` |
| fold crossing spread | 8 ps with falling-edge error (plan) | 23.5 ps | `fold` |
| arbiter decision, 1 mV | 8 ns (two periods) | 537 ps | `arbiter` |
| power at 250 kHz | 2.0 mW | see below | `power` |

The `channel` bench runs the whole channel on transistors with the logic in d_cosim: nine
stops 50 ns apart, eight at different fine phases across one period and the ninth placed where
the coarse interval wraps, from the delays that the bench's own block runs measure at its corner.
CHANNEL_RESULT

Rows of the specification that are not met or not built yet are listed in `signoff/pending`,
which CI prints.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine. It runs every bench
of `signoff/cunal.toml` at the typical, slow and fast corners and both temperature ends, and
judges each figure against the specification's limits (`signoff/cunal.limits.toml`, a copy of
the locked file). Only a run whose last line is `SIGNOFF PASS` is signed off. While rows stand in
`signoff/pending` the verdict is `SIGNOFF OPEN`.

Other tools used from the machine: ngspice 45 (with d_cosim and its Icarus shim), xschem, Icarus
Verilog, Yosys and Python 3 with numpy, scipy and pytest (installed from `requirements.txt`).

## Use

```
make test      # builds netlists and logic, then runs the tests
make channel   # the whole channel at tt: nine stops, their words and code error
```

`make signoff` runs `signoff run signoff/cunal.toml`, which takes over an hour on 8 cores.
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
