"""Writes the code records of the test conditions as ngspice sources, for the benches to include.

    python3 -m measure.stimulus tests/cases
"""

import sys
from pathlib import Path

from . import conditions

EDGE = 50e-12
# Code edges sit a quarter LO period after the clk fall. A code edge on an LO edge puts two source
# breakpoints a rounding error apart, and ngspice then stops with a time step too small.
CODE_DELAY = 0.25 / conditions.LO_FREQUENCY
LEAD_IN_SAMPLES = 18  # two in reset, then 16 in run


def record_window(stimulus):
    """Start and stop of the measured record, in seconds from the start of the run."""
    start = LEAD_IN_SAMPLES * conditions.SAMPLE_PERIOD
    return start, start + stimulus.length * conditions.SAMPLE_PERIOD


def bit_source(bit, codes):
    """One code bit, changing half a sample and CODE_DELAY after each clk rise, repeating every record.

    The value at the rise of sample n is bit of codes[n - 1]: a whole-sample shift, which no spectrum sees.
    """
    period, count = conditions.SAMPLE_PERIOD, len(codes)
    levels = [(code >> bit) & 1 for code in codes]
    points = [(0.0, levels[-1])]
    for n in range(count):
        middle = n * period + period / 2 + CODE_DELAY
        points += [(middle, levels[n - 1]), (middle + EDGE, levels[n])]
    points.append((count * period, levels[-1]))
    text = " ".join(f"{time * 1e9:.6f}n {'{vdd}' if level else '0'}" for time, level in points)
    return f"vcode{bit} code_src{bit} 0 pwl({text}) r=0"


def deck_text(stimulus):
    start, stop = record_window(stimulus)
    lines = [f"* {stimulus.name} codes, written by measure/stimulus.py; do not edit",
             f".param tsample={conditions.SAMPLE_PERIOD:.12g}",
             f".param trecord_start={start:.12g}",
             f".param trecord_stop={stop:.12g}"]
    lines += [bit_source(bit, list(stimulus.codes())) for bit in range(6)]
    return "\n".join(lines) + "\n"


def write(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stimulus in (conditions.TONE, conditions.SHORT_TONE):
        (folder / f"{stimulus.name}_codes.sp").write_text(deck_text(stimulus))


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else "tests/cases")
