"""Plots for the datasheet: the tone's spectrum beside the ideal 6-bit mixing DAC, the model's two-tone
spectrum, and the wake-up envelope.

    python3 -m measure.plot RUN_FOLDER PNG [TITLE]
    python3 -m measure.plot --two-tone MODEL_FOLDER PNG TITLE
    python3 -m measure.plot --wakeup WAKEUP_FOLDER PNG TITLE
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import conditions, envelope, ideal, model, spectrum, stimulus, waveform  # noqa: E402


def finish_spectrum(figure, axes, png, title):
    axes.set_ylim(-110, 0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("power in 50 ohm (dBm)")
    axes.set_title(title, fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(png)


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
    finish_spectrum(figure, axes, png, title)


def two_tone_plot(folder, png, title):
    stimulus_ = conditions.TWO_TONE
    values = np.loadtxt(Path(folder) / "two_tone.out")
    line = spectrum.dbm(np.maximum(spectrum.amplitudes(values), 1e-9))
    reference = spectrum.dbm(np.maximum(spectrum.amplitudes(ideal.waveform(stimulus_)), 1e-9))
    (_, f1, _), (_, f2, _) = stimulus_.tones
    bins = np.arange(stimulus_.lo_bin + 2 * f1 - f2 - 60, stimulus_.lo_bin + 2 * f2 - f1 + 61)
    frequency = bins / (stimulus_.length * conditions.SAMPLE_PERIOD) / 1e9
    figure, axes = plt.subplots(figsize=(7, 3.6), dpi=100)
    axes.plot(frequency, reference[bins], color="tab:red", linewidth=0.6, label="ideal 6-bit")
    axes.plot(frequency, line[bins], color="tab:blue", linewidth=0.8, label="model")
    products = stimulus_.lo_bin + np.array([2 * f1 - f2, 2 * f2 - f1])
    axes.plot(products / (stimulus_.length * conditions.SAMPLE_PERIOD) / 1e9, line[products], "o", color="tab:blue",
              markersize=4, fillstyle="none", label=f"IMD3 {model.imd3_dbc(values):.1f} dBc")
    finish_spectrum(figure, axes, png, title)


def wakeup_plot(folder, png, title):
    short = conditions.SHORT_TONE
    steady = waveform.read(Path(folder) / "steady.txt", ["outd"])
    settled = envelope.window_amplitude(steady["time"], steady["outd"], stimulus.record_window(short)[0], short)
    wake = waveform.read(Path(folder) / "release.txt", ["outd", "pd"])
    middle = (np.max(wake["pd"]) + np.min(wake["pd"])) / 2
    release = waveform.crossings(wake["time"], wake["pd"], middle, rising=False)[0]
    ends, amplitudes = envelope.windows(wake["time"], wake["outd"], release, short)
    figure, axes = plt.subplots(2, 1, figsize=(7, 4.6), dpi=100, sharex=True, height_ratios=[2, 1])
    axes[0].plot((wake["time"] - release) * 1e9, wake["outd"] * 1e3, color="tab:blue", linewidth=0.3)
    axes[0].set_ylabel("v(outp) - v(outn) (mV)")
    axes[0].set_title(title, fontsize=10)
    level = spectrum.dbm(np.maximum(amplitudes, 1e-9)) - spectrum.dbm(settled)
    axes[1].plot((ends - release) * 1e9, level, ".-", color="tab:blue", markersize=3)
    axes[1].axhspan(-0.5, 0.5, color="tab:green", alpha=0.2, label="within 0.5 dB")
    axes[1].set_ylim(-3, 1)
    axes[1].set_ylabel("sideband (dB)")
    axes[1].set_xlabel("time from the pd release (ns); lower plot at each window's end")
    axes[1].legend(loc="lower right", fontsize=8)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    if sys.argv[1] == "--two-tone":
        two_tone_plot(*sys.argv[2:5])
    elif sys.argv[1] == "--wakeup":
        wakeup_plot(*sys.argv[2:5])
    else:
        spectrum_plot(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) > 3 else "tone spectrum")
