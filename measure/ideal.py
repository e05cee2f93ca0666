"""The ideal 6-bit mixing DAC: zero-order-hold codes times a square LO, through the same spectrum."""

import numpy as np

from . import conditions, spectrum


def waveform(stimulus, points_per_lo_period=128, data_delay=0.0):
    """v(outp) - v(outn) over one record. Codes change data_delay LO periods after an LO crossing.

    The stated ideal levels (-8.43 dBm, -53.9 dBc) take the codes changing on an LO crossing. A quarter
    LO period later, where the circuit switches, the same waveform gives -8.15 dBm and -53.3 dBc.
    """
    points = stimulus.lo_bin * points_per_lo_period
    phase = np.arange(points) / points_per_lo_period  # in LO periods from the record's start
    lo = np.where(np.mod(phase, 1.0) < 0.5, 1.0, -1.0)
    sample = np.floor((phase - data_delay) / conditions.LO_PER_SAMPLE).astype(int) % stimulus.length
    current = (2 * stimulus.codes()[sample] - conditions.FULL_SCALE) * conditions.LSB_AMPS
    return -conditions.LOAD_OHMS * current * lo


def levels(stimulus):
    return spectrum.sidebands(waveform(stimulus), stimulus)


def two_tone_imd3_dbc(stimulus=conditions.TWO_TONE):
    """The larger upper-sideband IMD3 product relative to the weaker tone."""
    line = spectrum.amplitudes(waveform(stimulus))
    lo = stimulus.lo_bin
    (_, f1, _), (_, f2, _) = stimulus.tones
    weaker = min(line[lo + f1], line[lo + f2])
    return spectrum.db(max(line[lo + 2 * f1 - f2], line[lo + 2 * f2 - f1]) / weaker)


if __name__ == "__main__":
    for stimulus in (conditions.TONE, conditions.SHORT_TONE):
        print(stimulus.name, {name: round(value, 2) for name, value in levels(stimulus).items()})
    print("two_tone imd3_dbc", round(two_tone_imd3_dbc(), 2))
