"""The circuit's own products: a run's spectrum less that of the ideal 6-bit mixing DAC on the same codes.

The ideal's codes change at the LO phase of the run's switch transition. A complex gain and a delay are fitted on
two strong lines (the wanted and image sidebands of a tone, or the two tones of a two-tone). Two lines fix the
delay only modulo 1 / (their spacing), so the whole samples of the delay are the circular shift of the ideal that
leaves the least residual in the first LO zone.
"""

import numpy as np

from . import conditions, ideal, spectrum, waveform


def lines(values):
    """Complex peak amplitude of every bin of a record of whole periods."""
    return 2.0 * np.fft.rfft(values) / len(values)


def data_phase(time, lo, *switches):
    """Where the switch pairs cross, in LO periods after the preceding LO crossing (0 to 0.5).

    lo and every switch pair are differential. The ideal square LO changes sign at every crossing, so the phase
    only matters modulo half a period, and each pair's mean is taken on that circle. Several pairs count alike.
    """
    period = conditions.SAMPLE_PERIOD / conditions.LO_PER_SAMPLE
    lo_times = waveform.crossings(time, lo)
    phases = []
    for switch in switches:
        switch_times = waveform.crossings(time, switch)
        switch_times = switch_times[(switch_times > lo_times[0]) if len(lo_times) else []]
        if len(lo_times) < 2 or len(switch_times) == 0:
            raise waveform.WaveformError("the LO or the data switches never cross in the record")
        before = lo_times[np.searchsorted(lo_times, switch_times) - 1]
        phases.append(mean_phase((switch_times - before) / period))
    if not phases:
        raise waveform.WaveformError("no switch pair to take the data phase from")
    return mean_phase(phases)


def mean_phase(phases):
    """Mean of phases in LO periods on the circle of half a period, from 0 to 0.5."""
    turn = np.mean(np.exp(4j * np.pi * np.asarray(phases, dtype=float)))
    return float(np.mod(np.angle(turn) / (2 * np.pi), 1.0) / 2)


def fit_bins(stimulus):
    lo = stimulus.lo_bin
    if len(stimulus.tones) == 1:
        return lo - stimulus.input_bin, lo + stimulus.input_bin
    (_, f1, _), (_, f2, _) = stimulus.tones
    return lo + f1, lo + f2


def third_order_bins(stimulus):
    """fLO + 3 fin and its image fLO + fs - 3 fin, each folded into the first Nyquist zone of the codes."""
    third = (3 * stimulus.input_bin) % stimulus.length
    return stimulus.lo_bin + third, stimulus.lo_bin + stimulus.length - third


def residual(values, stimulus, phase):
    """The run's lines less the fitted ideal's, the run's lines, and the whole-sample shift that was chosen."""
    points = stimulus.lo_bin * spectrum.POINTS_PER_LO_PERIOD
    values = np.asarray(values, dtype=float)
    if values.shape != (points,):
        raise waveform.WaveformError(f"{values.size} points where one {stimulus.name} record has {points}")
    if not np.all(np.isfinite(values)):
        raise waveform.WaveformError("a value of the record is not finite")
    run = lines(values)
    perfect = lines(ideal.waveform(stimulus, spectrum.POINTS_PER_LO_PERIOD, phase))
    first, second = fit_bins(stimulus)
    if abs(run[first]) == 0 or abs(run[second]) == 0:
        raise waveform.WaveformError("the run has no signal on the lines that the fit takes")
    bins = np.arange(len(run))
    band = (bins > stimulus.lo_bin // 2) & (bins < 3 * stimulus.lo_bin // 2)
    best = None
    for shift in range(stimulus.length):
        shifted = perfect * np.exp(-2j * np.pi * bins * shift / stimulus.length)
        # delay in records, the branch nearest zero, from the phase step between the two lines
        step = np.angle((run[second] / shifted[second]) / (run[first] / shifted[first]))
        delay = -step / (2 * np.pi * (second - first))
        model = shifted * np.exp(-2j * np.pi * bins * delay)
        gain = (np.conj(model[[first, second]]) @ run[[first, second]]) / np.sum(np.abs(model[[first, second]]) ** 2)
        left = run - gain * model
        energy = float(np.sum(np.abs(left[band]) ** 2))
        if best is None or energy < best[0]:
            best = (energy, left, shift)
    return best[1], run, best[2]


def third_order(values, stimulus, phase):
    """own_sb3_dbc, the larger own product at fLO + 3 fin or fLO + fs - 3 fin against the wanted line, and both."""
    left, run, _ = residual(values, stimulus, phase)
    wanted = abs(run[stimulus.lo_bin + stimulus.input_bin])
    upper, image = third_order_bins(stimulus)
    found = {"own_sb3_upper_dbc": spectrum.db(max(abs(left[upper]), 1e-300) / wanted),
             "own_sb3_image_dbc": spectrum.db(max(abs(left[image]), 1e-300) / wanted)}
    found["own_sb3_dbc"] = max(found.values())
    return found
