"""Figures of the LO feedthrough bench: the LO line against the wanted sideband of the short tone.

    python3 -m measure.feedthrough [FOLDER]
"""

import os
import sys
from pathlib import Path

from . import conditions, settled, spectrum, stimulus, waveform


def figures(path):
    data = waveform.read(path, ["outd", "lod"])
    start, stop = stimulus.record_window(conditions.SHORT_TONE)
    if data["time"][-1] < stop * (1 - 1e-9):
        raise waveform.WaveformError(f"{path}: the run ends at {data['time'][-1] * 1e9:.2f} ns, before the record's end: truncated")
    found = spectrum.sidebands(spectrum.record(data["time"], data["outd"], start, conditions.SHORT_TONE), conditions.SHORT_TONE)
    found["lo_drift_pct"] = settled.lo_drift_pct(data["time"], data["lod"], start, stop)
    return {name: found[name] for name in ("loft_dbc", "sb1_dbm", "lo_drift_pct")}


def main(folder):
    for name, value in figures(Path(folder) / "feedthrough.txt").items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
