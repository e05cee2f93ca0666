"""Where the data switches turn over against the LO at the quad gates."""

import numpy as np

from . import waveform


def switch_margin(time, lo, switch):
    """The smallest distance from a crossing of the switch pair to the nearest LO crossing.

    lo and switch are differential (v(gp) - v(gn), v(dp) - v(dn)). Raises if either never crosses.
    """
    lo_times, switch_times = waveform.crossings(time, lo), waveform.crossings(time, switch)
    if len(lo_times) < 2 or len(switch_times) == 0:
        raise waveform.WaveformError("the LO or the data switches never cross in the record")
    place = np.clip(np.searchsorted(lo_times, switch_times), 1, len(lo_times) - 1)
    distance = np.minimum(np.abs(switch_times - lo_times[place - 1]), np.abs(switch_times - lo_times[place]))
    return float(np.min(distance))
