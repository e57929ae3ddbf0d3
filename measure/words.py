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


def count_delay_margin(count, low, high):
    """Smallest distance (s) of the count delays from the tolerated range: each count's earliest change
    less hold above low, and its latest change plus setup below high; negative outside the range."""
    try:
        early, late = count["early"].values(), count["late"].values()
    except (KeyError, AttributeError, TypeError):
        raise WordError("count delays need early and late values") from None
    if not early or not late:
        raise WordError("count delays need early and late values")
    return min(min(early) - low, high - max(late))


# COUNT DELAYS FROM THE LIBERTY

KIT = "sky130_fd_sc_hd__"
LIBERTY = {"tt": "tt_025C_1v80", "ss": "ss_n40C_1v60", "ff": "ff_100C_1v95"}   # by process
GATE, BUFFER = KIT + "dlclkp_1", KIT + "clkbuf_8"
RISING_FLOP, FALLING_FLOP = KIT + "dfrtp_1", KIT + "dfrtn_1"
CELLS = [GATE, BUFFER, RISING_FLOP, FALLING_FLOP]
CLOCK_SLEW = 100e-12      # CLK_BUF and HIT edges into the logic
COUNT_SINKS = 16          # count branch: the 16 count flops
CAPTURES = 16             # capture branch: the flops clocked by HIT
RISE_FANOUT = 8           # most loads on a rising count bit: capture, incrementer, compares
FALL_FANOUT = 1           # a falling count bit drives its capture flop alone


def _stage(library, cell, pin, related, kind, edge, slew, load):
    arc = library.timing(cell, pin, related, kind)
    return (library.lookup(arc, f"cell_{edge}", input_net_transition=slew, total_output_net_capacitance=load),
            library.lookup(arc, f"{edge}_transition", input_net_transition=slew, total_output_net_capacitance=load))


def _load(library, cell, pin, fanout):
    return fanout * library.capacitance(cell, pin) + power.wire_capacitance(fanout)


def _branch(library, edge, sinks):
    """Delay and slew of one edge through a clock gate and the clkbuf_8 that drives a branch of sinks."""
    delay, slew = _stage(library, GATE, "GCLK", "CLK", "combinational", edge, CLOCK_SLEW,
                         _load(library, BUFFER, "A", 1))
    step, slew = _stage(library, BUFFER, "X", "A", "combinational", edge, slew,
                        _load(library, RISING_FLOP, "CLK", sinks))
    return delay + step, slew


def _launch(library, flop, pin, kind, slew, fanout, capture_slew):
    """Earliest and latest change of a count bit after its flop's clock edge, as its capture flop sees
    it: the faster output edge less the capture's hold, and the slower one with the capture's setup."""
    load = _load(library, RISING_FLOP, "D", fanout)
    checks = {"early": library.timing(RISING_FLOP, "D", "CLK", "hold_rising"),
              "late": library.timing(RISING_FLOP, "D", "CLK", "setup_rising")}
    found = {"early": [], "late": []}
    for change in ("rise", "fall"):
        delay, data_slew = _stage(library, flop, "Q", pin, kind, change, slew, load)
        for end, check in checks.items():
            constraint = library.lookup(check, f"{change}_constraint", related_pin_transition=capture_slew,
                                        constrained_pin_transition=data_slew)
            found[end].append(delay - constraint if end == "early" else delay + constraint)
    return {"early": min(found["early"]), "late": max(found["late"])}


def count_delays(library):
    """Delay from a CLK_BUF edge to a changed count at the capture flops, less HIT's delay to those flops,
    for the rising count (rising edge) and the falling count (falling edge): "early" where the captured
    count can first differ (the fastest bit's change less the capture's hold) and "late" where it has
    surely changed (the slowest bit's change with the capture's setup). The counters hang on a clock
    gate and clkbuf_8 of their own, and HIT reaches the capture flops through a replica of the two, so
    the branches differ only in their loads. Each count is one kind of reset flop, rising-edge for the
    rising count and falling-edge for the falling count."""
    hit, capture_slew = _branch(library, "rise", CAPTURES)
    found = {"early": {}, "late": {}}
    for edge, flop, pin, kind, fanout in (("rise", RISING_FLOP, "CLK", "rising_edge", RISE_FANOUT),
                                          ("fall", FALLING_FLOP, "CLK_N", "falling_edge", FALL_FANOUT)):
        clock, slew = _branch(library, edge, COUNT_SINKS)
        for end, delay in _launch(library, flop, pin, kind, slew, fanout, capture_slew).items():
            found[end][edge] = clock + delay - hit
    return found


def corner_count_delays(process):
    """count_delays from the kit's Liberty for a process corner: the nearest one that the kit has, or the
    slower one where it has two."""
    if process not in LIBERTY:
        raise liberty.LibertyError(f"no Liberty for process {process}")
    if "PDK_ROOT" not in os.environ:
        raise liberty.LibertyError("PDK_ROOT is not set")
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    return count_delays(liberty.Library.read(folder / f"{KIT}{LIBERTY[process]}.lib", CELLS))
