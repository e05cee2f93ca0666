"""Coherent spectra of the differential output: the wanted and third sidebands and the LO line."""

import numpy as np

from . import conditions, waveform

POINTS_PER_LO_PERIOD = 64


def amplitudes(values):
    """Peak amplitude of every bin of a record that holds a whole number of periods, with no window."""
    return 2.0 * np.abs(np.fft.rfft(values)) / len(values)


def record(time, value, start, stimulus):
    """The differential output over exactly one stimulus record (N sample periods) from start."""
    stop = start + stimulus.length * conditions.SAMPLE_PERIOD
    points = stimulus.lo_bin * POINTS_PER_LO_PERIOD
    return waveform.resample(time, value, start, stop, points)


def dbm(amplitude):
    """Power of a sine of this peak voltage in the differential load."""
    return 10.0 * np.log10(amplitude ** 2 / (2.0 * conditions.DIFFERENTIAL_LOAD_OHMS) / 1e-3)


def db(ratio):
    return 20.0 * np.log10(ratio)


def sidebands(values, stimulus):
    """sb1_dbm, sb3_dbc and loft_dbc of one record (values over exactly N sample periods)."""
    line = amplitudes(values)
    lo, fin = stimulus.lo_bin, stimulus.input_bin
    if len(line) <= lo + 3 * fin:
        raise waveform.WaveformError(f"{len(values)} points cannot resolve bin {lo + 3 * fin}")
    wanted = line[lo + fin]
    if wanted <= 0:
        raise waveform.WaveformError("no wanted sideband at all")
    return {
        "sb1_dbm": dbm(wanted),
        "sb3_dbc": db(line[lo + 3 * fin] / wanted),
        "loft_dbc": db(max(line[lo], 1e-30) / wanted),
        "image_dbc": db(line[lo - fin] / wanted),
    }
