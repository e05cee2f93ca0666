"""The wanted sideband's envelope after a power-down release, from DFT windows sliding by one sample."""

import numpy as np

from . import conditions, spectrum, waveform

SETTLED_DB = 0.5


def window_amplitude(time, value, start, stimulus):
    """Amplitude at fLO + fin over one short-tone record starting at start."""
    values = spectrum.record(time, value, start, stimulus)
    phase = np.arange(len(values)) * (stimulus.lo_bin + stimulus.input_bin) / len(values)
    return 2.0 * abs(np.sum(values * np.exp(-2j * np.pi * phase))) / len(values)


def windows(time, value, release, stimulus):
    """(end time, amplitude) of every whole window from the release on, sliding by one sample period."""
    length = stimulus.length * conditions.SAMPLE_PERIOD
    count = int(np.floor((time[-1] - release - length) / conditions.SAMPLE_PERIOD + 1e-6)) + 1
    if count < 2:
        raise waveform.WaveformError("the record after the release holds fewer than two windows: truncated")
    starts = release + conditions.SAMPLE_PERIOD * np.arange(count)
    return starts + length, np.array([window_amplitude(time, value, start, stimulus) for start in starts])


def wake_time(ends, amplitudes, settled, release):
    """Release to the end of the first window from which every window stays within 0.5 dB of settled."""
    error = np.abs(spectrum.db(np.maximum(amplitudes, 1e-30) / settled))
    if error[-1] > SETTLED_DB:
        raise waveform.WaveformError(f"the last window is {error[-1]:.2f} dB from the settled level: the record ends unsettled")
    outside = np.nonzero(error > SETTLED_DB)[0]
    first = outside[-1] + 1 if len(outside) else 0
    return ends[first] - release
