"""Writes the code records of the test conditions as ngspice sources, for the benches to include.

    python3 -m measure.stimulus tests/cases
"""

import sys
from pathlib import Path

from . import conditions

EDGE = 50e-12
# Code edges sit a quarter LO period after the clk fall. A code edge on a clk edge puts two source
# breakpoints a rounding error apart, and ngspice then stops with a time step too small.
CODE_DELAY = 0.25 / conditions.LO_FREQUENCY
# two samples in reset, then three in run, which the pipeline from the code pins to the switches takes
LEAD_IN_SAMPLES = 5
# the first cut's lead-in, kept for the reference tone that every shortening is compared with
REFERENCE_LEAD_IN_SAMPLES = 18
# the wakeup release run starts from a burst's last code, full scale, before the short tone
BURST_END_SAMPLES = 8


def record_window(stimulus, lead_in=LEAD_IN_SAMPLES):
    """Start and stop of the measured record, in seconds from the start of the run."""
    start = lead_in * conditions.SAMPLE_PERIOD
    return start, start + stimulus.length * conditions.SAMPLE_PERIOD


def bit_source(bit, codes, prefix=()):
    """One code bit, changing half a sample and CODE_DELAY after each clk rise; codes repeat after the prefix.

    The value at the rise of sample n is bit of codes[n - 1]: a whole-sample shift, which no spectrum sees.
    A prefix must end on codes[-1], so that the repeat joins without a step.
    """
    if prefix and prefix[-1] != codes[-1]:
        raise ValueError("the prefix must end on the record's last code")
    period, sequence = conditions.SAMPLE_PERIOD, list(prefix) + list(codes)
    levels = [(code >> bit) & 1 for code in sequence]
    points = [(0.0, levels[0] if prefix else levels[-1])]
    for n in range(len(sequence)):
        if prefix and n == len(prefix):
            points.append((n * period, points[-1][1]))  # the repeat starts on a point of its own
        middle = n * period + period / 2 + CODE_DELAY
        points += [(middle, points[-1][1]), (middle + EDGE, levels[n])]
    points.append((len(sequence) * period, levels[-1]))
    text = " ".join(f"{time * 1e9:.6f}n {'{vdd}' if level else '0'}" for time, level in points)
    repeat = f"{len(prefix) * period * 1e9:.6f}n" if prefix else "0"
    return f"vcode{bit} code_src{bit} 0 pwl({text}) r={repeat}"


def deck_text(stimulus, lead_in=LEAD_IN_SAMPLES, name=None, prefix=()):
    start, stop = record_window(stimulus, lead_in)
    lines = [f"* {name or stimulus.name} codes, written by measure/stimulus.py; do not edit",
             f".param tsample={conditions.SAMPLE_PERIOD:.12g}",
             f".param trecord_start={start:.12g}",
             f".param trecord_stop={stop:.12g}"]
    lines += [bit_source(bit, list(stimulus.codes()), prefix) for bit in range(6)]
    return "\n".join(lines) + "\n"


def burst_end_prefix(stimulus):
    """Full scale, then the record's last code, so that the burst's end joins the repeating record."""
    return [conditions.FULL_SCALE] * (BURST_END_SAMPLES - 1) + [int(stimulus.codes()[-1])]


def records():
    """File name and text of every code record that the benches include."""
    tone, short = conditions.TONE, conditions.SHORT_TONE
    return {
        "tone_codes.sp": deck_text(tone),
        "short_tone_codes.sp": deck_text(short),
        "high_tone_codes.sp": deck_text(conditions.HIGH_TONE),
        "tone_reference_codes.sp": deck_text(tone, REFERENCE_LEAD_IN_SAMPLES, "tone reference"),
        "wakeup_codes.sp": deck_text(short, BURST_END_SAMPLES + LEAD_IN_SAMPLES, "wakeup", burst_end_prefix(short)),
    }


def write(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in records().items():
        (folder / name).write_text(text)


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else "tests/cases")
