"""Arrival words of the logic against photon times, and the logic's count delays from the kit's Liberty."""

import os
import re
from pathlib import Path

from measure import liberty, power

PERIOD = 1.0 / 240e6
TAU = PERIOD / 16
LSB = PERIOD / 512
WORDS = 1 << 16
EDGE = 4                  # LSB either side of a window end where a word may or may not come

PHOTON = re.compile(r"^photon (\S+) ([01]) (\d+) (-?\d+)$")
FIGURE = re.compile(r"^(\w+) = (-?\d+)$")


class WordError(ValueError):
    pass


# SWEEP OUTPUT

def read_sweep(text):
    """Build figures and photon records (time from the fire edge in s, armed, VALID count, first word)
    printed by the word_timing bench; any error line, unread line or a missing count fails."""
    figures, photons = {}, []
    for line in text.splitlines():
        if not line.strip() or line.startswith("#") or "$finish called" in line:
            continue
        match = PHOTON.match(line)
        if match:
            photons.append((float(match[1]) * 1e-9, match[2] == "1", int(match[3]), int(match[4])))
            continue
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = int(match[2])
            continue
        raise WordError(f"unread line: {line}")
    if "photons" not in figures or figures["photons"] != len(photons) or not photons:
        raise WordError(f"{len(photons)} photon lines against photons = {figures.get('photons')}")
    return figures, photons


def judge(photons, offset):
    """Faults of the words against each photon's ideal word, its time from the fire edge in LSB plus
    offset (the channel's latency at this corner less the fine offset): early words (a word for a photon
    more than EDGE LSB before the window), missing words (an armed photon more than EDGE LSB inside
    the window with no word) and wrong words (a word more than EDGE LSB from the ideal one, a second
    word, or a word of a photon that did not raise HIT)."""
    faults = {"early_words": 0, "missing_words": 0, "wrong_words": 0}
    for time, armed, valids, word in photons:
        ideal = time / LSB + offset
        inside = EDGE <= ideal < WORDS - EDGE
        outside = ideal < -EDGE or ideal >= WORDS + EDGE
        if valids and not armed or valids > 1:
            faults["wrong_words"] += 1
        elif valids and outside:
            faults["early_words" if ideal < 0 else "wrong_words"] += 1
        elif valids and abs(word - ideal) > EDGE:
            faults["wrong_words"] += 1
        elif armed and not valids and inside:
            faults["missing_words"] += 1
    return faults


def mean_offset(photons):
    """Mean of word less the photon's time in LSB over the photons with one word."""
    errors = [word - time / LSB for time, _, valids, word in photons if valids == 1]
    if not errors:
        raise WordError("no photon has a word")
    return sum(errors) / len(errors)


# DECODE WINDOW

def count_delay_range(x_rise, sample_delay, clock_to_p0, margin=0.1):
    """Count delays (s) for which the decode reads each count at least margin intervals away from its
    change. The decode takes the rising count in intervals x_rise + 4 to x_rise + 11 and the falling
    count in the others, and the rising count changes at the count delay plus sample_delay less
    clock_to_p0 in P0's frame, so that change must lie within four intervals of x_rise."""
    centre = x_rise * TAU - (sample_delay - clock_to_p0)
    return centre - (4 - margin) * TAU, centre + (4 - margin) * TAU


# COUNT DELAYS FROM THE LIBERTY

KIT = "sky130_fd_sc_hd__"
LIBERTY = {"tt": "tt_025C_1v80", "ss": "ss_n40C_1v60", "ff": "ff_100C_1v95"}   # by process
GATE, ROOT, LEAF, INVERTER = KIT + "dlclkp_1", KIT + "clkbuf_16", KIT + "clkbuf_8", KIT + "clkinv_1"
RESET_FLOP, SET_FLOP, FALLING_FLOP = KIT + "dfrtp_1", KIT + "dfstp_1", KIT + "dfrtn_1"
CELLS = [GATE, ROOT, LEAF, INVERTER, RESET_FLOP, SET_FLOP, FALLING_FLOP]
CLOCK_SLEW = 100e-12      # CLK_BUF and HIT edges into the logic
LEAVES = 8                # clock tree bound: the gate drives one clkbuf_16, which drives 8 clkbuf_8
SINKS = 17                # of 17 clock pins each, 136 in all against the logic's 131
RISE_FANOUT = 8           # most loads on a rising count bit: capture, incrementer, compares
FALL_FANOUT = 1           # a falling count bit drives its capture flop alone
CAPTURES = 16             # flops clocked by HIT, behind one clkbuf_8 of HIT's own tree


def _stage(library, cell, pin, related, kind, edge, slew, load):
    arc = library.timing(cell, pin, related, kind)
    return (library.lookup(arc, f"cell_{edge}", input_net_transition=slew, total_output_net_capacitance=load),
            library.lookup(arc, f"{edge}_transition", input_net_transition=slew, total_output_net_capacitance=load))


def _load(library, cell, pin, fanout):
    return fanout * library.capacitance(cell, pin) + power.wire_capacitance(fanout)


def _clock(library, edge):
    """Delay and slew of one CLK_BUF edge through the clock gate and the tree bound to the flops."""
    delay, slew = _stage(library, GATE, "GCLK", "CLK", "combinational", edge, CLOCK_SLEW,
                         _load(library, ROOT, "A", 1))
    for cell, load in ((ROOT, _load(library, LEAF, "A", LEAVES)), (LEAF, _load(library, RESET_FLOP, "CLK", SINKS))):
        step, slew = _stage(library, cell, "X", "A", "combinational", edge, slew, load)
        delay += step
    return delay, slew


def _launch(library, flop, pin, kind, slew, fanout):
    """Slowest change of a count bit after its flop's clock edge, with the capture flop's setup."""
    load = _load(library, RESET_FLOP, "D", fanout)
    setup = library.timing(RESET_FLOP, "D", "CLK", "setup_rising")
    worst = 0.0
    for change in ("rise", "fall"):
        delay, data_slew = _stage(library, flop, "Q", pin, kind, change, slew, load)
        delay += library.lookup(setup, f"{change}_constraint", related_pin_transition=CLOCK_SLEW,
                                constrained_pin_transition=data_slew)
        worst = max(worst, delay)
    return worst


def count_delays(library):
    """Delay from a CLK_BUF edge to a changed count at the capture flops, their setup included, less HIT's
    delay to those flops, for the rising count (rising edge) and the falling count (falling edge). Both
    counts hold reset and set flops, and the falling count's set flops sit behind a clock inverter."""
    rise_clock, rise_slew = _clock(library, "rise")
    fall_clock, fall_slew = _clock(library, "fall")
    inverter, inverted_slew = _stage(library, INVERTER, "Y", "A", "combinational", "rise", fall_slew,
                                     _load(library, SET_FLOP, "CLK", 1))
    rise = max(_launch(library, flop, "CLK", "rising_edge", rise_slew, RISE_FANOUT) for flop in (RESET_FLOP, SET_FLOP))
    fall = max(_launch(library, FALLING_FLOP, "CLK_N", "falling_edge", fall_slew, FALL_FANOUT),
               inverter + _launch(library, SET_FLOP, "CLK", "rising_edge", inverted_slew, FALL_FANOUT))
    hit, _ = _stage(library, LEAF, "X", "A", "combinational", "rise", CLOCK_SLEW,
                    _load(library, RESET_FLOP, "CLK", CAPTURES))
    return {"rise": rise_clock + rise - hit, "fall": fall_clock + fall - hit}


def corner_count_delays(process):
    """count_delays from the kit's Liberty for a process corner: the nearest one that the kit has, or the
    slower one where it has two."""
    if process not in LIBERTY:
        raise liberty.LibertyError(f"no Liberty for process {process}")
    if "PDK_ROOT" not in os.environ:
        raise liberty.LibertyError("PDK_ROOT is not set")
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    return count_delays(liberty.Library.read(folder / f"{KIT}{LIBERTY[process]}.lib", CELLS))
