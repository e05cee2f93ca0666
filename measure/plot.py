"""The tone's output spectrum around the LO, from a tone run's waveform, beside the ideal 6-bit mixing DAC.

    python3 -m measure.plot RUN_FOLDER PNG [TITLE]
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import conditions, ideal, spectrum, stimulus, waveform  # noqa: E402


def spectrum_plot(folder, png, title):
    tone = conditions.TONE
    data = waveform.read(Path(folder) / "tone.txt", ["outd"])
    values = spectrum.record(data["time"], data["outd"], stimulus.record_window(tone)[0], tone)
    line = spectrum.dbm(np.maximum(spectrum.amplitudes(values), 1e-9))
    reference = spectrum.dbm(np.maximum(spectrum.amplitudes(ideal.waveform(tone)), 1e-9))
    bins = np.arange(tone.lo_bin - 40, tone.lo_bin + 41)
    frequency = bins / (tone.length * conditions.SAMPLE_PERIOD) / 1e9
    figure, axes = plt.subplots(figsize=(7, 3.6), dpi=100)
    axes.vlines(frequency, -120, line[bins], color="tab:blue", label="circuit")
    axes.plot(frequency, reference[bins], "x", color="tab:red", markersize=4, label="ideal 6-bit")
    axes.set_ylim(-110, 0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("power in 50 ohm (dBm)")
    axes.set_title(title, fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    spectrum_plot(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) > 3 else "tone spectrum")
