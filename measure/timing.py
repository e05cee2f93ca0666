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


def source_dip(time, source, launch, crossing, cycle):
    """How far a switch pair's common source falls in one transition.

    The reference is the mean of source over the `cycle` before `launch` (the latch output change that starts the
    transition), where the gates are still settled. Any early step of the gates after launch then counts as part of
    the fall, which runs to 0.2 ns after the switch crossing.
    """
    settled = (time > launch - cycle) & (time <= launch)
    during = (time >= launch) & (time < crossing + 0.2e-9)
    if not np.any(settled) or not np.any(during):
        raise waveform.WaveformError(f"no settled level of the common source before {launch * 1e9:.3f} ns")
    return float(np.mean(source[settled]) - np.min(source[during]))
