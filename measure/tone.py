"""Figures of the tone bench, from the waveforms that its deck writes in its run folder.

    python3 -m measure.tone [FOLDER]
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import conditions, spectrum, stimulus, timing, waveform

SWITCH_PAIRS = ("sw0", "sw9")
QUAD_DRAINS = [f"qd{index}" for index in range(20)]


def figures(path):
    columns = ["outd", "lod", "lo8", *SWITCH_PAIRS, *QUAD_DRAINS]
    data = waveform.read(path, columns)
    start, stop = stimulus.record_window(conditions.TONE)
    time = data["time"]
    if time[-1] < stop * (1 - 1e-9):
        raise waveform.WaveformError(f"{path}: the run ends at {time[-1] * 1e9:.2f} ns, before the record's end: truncated")
    found = spectrum.sidebands(spectrum.record(time, data["outd"], start, conditions.TONE), conditions.TONE)
    inside = (time >= start) & (time <= stop)
    found["switch_margin_ps"] = min(timing.switch_margin(time[inside], data["lod"][inside], data[pair][inside]) for pair in SWITCH_PAIRS) * 1e12
    found["switch_delay_ps"] = max(timing.switch_delay(time[inside], data["lo8"][inside], data[pair][inside]) for pair in SWITCH_PAIRS) * 1e12
    found["quad_drain_max_v"] = max(float(np.max(data[name][inside])) for name in QUAD_DRAINS)
    return found


def main(folder):
    for name, value in figures(Path(folder) / "tone.txt").items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
