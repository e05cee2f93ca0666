"""Whether a record was taken in steady state: the LO amplitude at the quad gates at its start and its end."""

import numpy as np

from . import conditions, waveform


def lo_amplitude(time, lo, start):
    """Mean peak-to-peak of the differential LO over the eight LO periods of one sample period from start."""
    period = conditions.SAMPLE_PERIOD / conditions.LO_PER_SAMPLE
    swings = []
    for k in range(conditions.LO_PER_SAMPLE):
        inside = (time >= start + k * period) & (time < start + (k + 1) * period)
        if np.count_nonzero(inside) < 4:
            raise waveform.WaveformError(f"fewer than four points in the LO period at {(start + k * period) * 1e9:.3f} ns")
        swings.append(np.max(lo[inside]) - np.min(lo[inside]))
    swing = float(np.mean(swings))
    if swing <= 0:
        raise waveform.WaveformError(f"no LO at the quad gates at {start * 1e9:.3f} ns")
    return swing


def lo_drift_pct(time, lo, start, stop):
    """Change of the LO amplitude from the record's first sample period to its last, in percent, unsigned."""
    if stop - start < 2 * conditions.SAMPLE_PERIOD * (1 - 1e-9) or time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise waveform.WaveformError(f"the LO is not recorded from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    first = lo_amplitude(time, lo, start)
    last = lo_amplitude(time, lo, stop - conditions.SAMPLE_PERIOD)
    return 100.0 * abs(last / first - 1.0)
