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


def switch_delay(time, clock, switch, rising=False):
    """The longest time from a capturing lo8 edge (falling, in the latches as built) to the switch crossing.

    A switch pair crosses only when its bit changes, so each crossing is matched with the lo8 edge before it.
    """
    middle = (np.max(clock) + np.min(clock)) / 2
    edges, switch_times = waveform.crossings(time, clock, middle, rising=rising), waveform.crossings(time, switch)
    switch_times = switch_times[switch_times > edges[0]] if len(edges) else switch_times
    if len(edges) == 0 or len(switch_times) == 0:
        raise waveform.WaveformError("lo8 or the data switches never cross in the record")
    before = edges[np.searchsorted(edges, switch_times) - 1]
    return float(np.max(switch_times - before))
