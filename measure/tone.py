"""Figures of the tone bench, from the waveforms that its deck writes in its run folder.

    python3 -m measure.tone [--lead-in SAMPLES] [FOLDER]
"""

import argparse
import os
from pathlib import Path

import numpy as np

from . import conditions, own, settled, spectrum, stimulus, timing, waveform

SWITCH_PAIRS = ("sw0", "sw9")
QUAD_DRAINS = [f"qd{index}" for index in range(20)]


def average(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def figures(path, vdd, vddo, lead_in=stimulus.LEAD_IN_SAMPLES):
    """vdd and vddo are the corner's supplies, for the power drawn from each rail over the record."""
    columns = ["outd", "lod", "lo8", *SWITCH_PAIRS, *QUAD_DRAINS, "idd", "iddo"]
    data = waveform.read(path, columns)
    start, stop = stimulus.record_window(conditions.TONE, lead_in)
    time = data["time"]
    if time[-1] < stop * (1 - 1e-9):
        raise waveform.WaveformError(f"{path}: the run ends at {time[-1] * 1e9:.2f} ns, before the record's end: truncated")
    found = spectrum.sidebands(spectrum.record(time, data["outd"], start, conditions.TONE), conditions.TONE)
    inside = (time >= start) & (time <= stop)
    found["switch_margin_ps"] = min(timing.switch_margin(time[inside], data["lod"][inside], data[pair][inside]) for pair in SWITCH_PAIRS) * 1e12
    found["quad_drain_max_v"] = max(float(np.max(data[name][inside])) for name in QUAD_DRAINS)
    phase = own.data_phase(time[inside], data["lod"][inside], *(data[pair][inside] for pair in SWITCH_PAIRS))
    found |= own.third_order(spectrum.record(time, data["outd"], start, conditions.TONE), conditions.TONE, phase)
    found["lo_drift_pct"] = settled.lo_drift_pct(time, data["lod"], start, stop)
    # ngspice's branch currents run into the source's positive node, so a supply that delivers reads negative
    found["power_mw"] = -(average(time, data["idd"], start, stop) * vdd + average(time, data["iddo"], start, stop) * vddo) * 1e3
    return found


def main():
    parser = argparse.ArgumentParser(prog="python3 -m measure.tone")
    parser.add_argument("--lead-in", type=int, default=stimulus.LEAD_IN_SAMPLES)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args()
    supplies = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDO"])
    for name, value in figures(Path(options.folder) / "tone.txt", *supplies, options.lead_in).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
