import numpy as np
import pytest

from measure import conditions, ideal, own, spectrum, waveform

TONE, HIGH = conditions.TONE, conditions.HIGH_TONE
POINTS_PER_SAMPLE = conditions.LO_PER_SAMPLE * spectrum.POINTS_PER_LO_PERIOD


def wanted_amplitude(values, stimulus):
    return abs(own.lines(values)[stimulus.lo_bin + stimulus.input_bin])


def line_at(stimulus, bin_, amplitude, phase=0.3):
    points = stimulus.lo_bin * spectrum.POINTS_PER_LO_PERIOD
    return amplitude * np.cos(2 * np.pi * bin_ * np.arange(points) / points + phase)


def held_cubic(stimulus, phase, scale):
    """An error current held for a whole sample, cubic in the code's level, times the square LO."""
    points = stimulus.lo_bin * spectrum.POINTS_PER_LO_PERIOD
    lo_phase = np.arange(points) / spectrum.POINTS_PER_LO_PERIOD
    lo = np.where(np.mod(lo_phase, 1.0) < 0.5, 1.0, -1.0)
    sample = np.floor((lo_phase - phase) / conditions.LO_PER_SAMPLE).astype(int) % stimulus.length
    return scale * (stimulus.levels() - 31.5)[sample] ** 3 * lo


@pytest.mark.parametrize("stimulus", [TONE, HIGH])
@pytest.mark.parametrize("shift", [0, 3, 17])
def test_whole_sample_shift_of_the_ideal_leaves_nothing(stimulus, shift):
    perfect = ideal.waveform(stimulus, spectrum.POINTS_PER_LO_PERIOD, 0.25)
    found = own.third_order(np.roll(perfect, shift * POINTS_PER_SAMPLE), stimulus, 0.25)
    assert found["own_sb3_dbc"] < -200


@pytest.mark.parametrize("stimulus, which", [(TONE, "upper"), (HIGH, "upper"), (TONE, "image"), (HIGH, "image")])
def test_known_third_order_line_is_found_at_its_place(stimulus, which):
    perfect = ideal.waveform(stimulus, spectrum.POINTS_PER_LO_PERIOD, 0.25)
    upper, image = own.third_order_bins(stimulus)
    # gain 0.8 and a delay of 5 samples and 13 points, which the fit must take out
    run = 0.8 * np.roll(perfect, 5 * POINTS_PER_SAMPLE + 13)
    run += line_at(stimulus, upper if which == "upper" else image, wanted_amplitude(run, stimulus) * 10 ** (-66 / 20))
    found = own.third_order(run, stimulus, 0.25)
    assert found["own_sb3_dbc"] == pytest.approx(-66.0, abs=0.5)
    assert found[f"own_sb3_{which}_dbc"] == found["own_sb3_dbc"]
    assert max(found["own_sb3_upper_dbc"], found["own_sb3_image_dbc"]) - min(found["own_sb3_upper_dbc"], found["own_sb3_image_dbc"]) > 100


def test_twice_the_term_reads_six_db_more():
    perfect = ideal.waveform(TONE, spectrum.POINTS_PER_LO_PERIOD, 0.25)
    upper, _ = own.third_order_bins(TONE)
    one = own.third_order(perfect + line_at(TONE, upper, 1e-4), TONE, 0.25)["own_sb3_dbc"]
    two = own.third_order(perfect + line_at(TONE, upper, 2e-4), TONE, 0.25)["own_sb3_dbc"]
    assert two - one == pytest.approx(6.02, abs=0.05)


def test_term_held_for_a_whole_sample_lands_on_the_image_line():
    perfect = ideal.waveform(HIGH, spectrum.POINTS_PER_LO_PERIOD, 0.25)
    found = own.third_order(perfect + held_cubic(HIGH, 0.25, 1e-7), HIGH, 0.25)
    # zero-order-hold weights 0.96 at fs - 3 fin and 0.18 at 3 fin, 14.6 dB apart
    assert found["own_sb3_dbc"] == found["own_sb3_image_dbc"]
    assert found["own_sb3_image_dbc"] - found["own_sb3_upper_dbc"] == pytest.approx(14.6, abs=1.0)


def test_ideal_a_quarter_period_away_leaves_the_stated_floor():
    found = own.third_order(ideal.waveform(TONE, spectrum.POINTS_PER_LO_PERIOD, 0.0), TONE, 0.25)
    assert found["own_sb3_dbc"] == pytest.approx(-74.2, abs=0.3)
    found = own.third_order(ideal.waveform(HIGH, spectrum.POINTS_PER_LO_PERIOD, 0.0), HIGH, 0.25)
    assert found["own_sb3_dbc"] == pytest.approx(-77.2, abs=0.3)


def test_truncated_record_fails():
    perfect = ideal.waveform(TONE, spectrum.POINTS_PER_LO_PERIOD, 0.25)
    with pytest.raises(waveform.WaveformError):
        own.third_order(perfect[:-64], TONE, 0.25)


def test_garbled_record_fails():
    perfect = ideal.waveform(TONE, spectrum.POINTS_PER_LO_PERIOD, 0.25)
    perfect[100] = np.nan
    with pytest.raises(waveform.WaveformError):
        own.third_order(perfect, TONE, 0.25)


def test_silent_record_fails():
    with pytest.raises(waveform.WaveformError):
        own.third_order(np.zeros(TONE.lo_bin * spectrum.POINTS_PER_LO_PERIOD), TONE, 0.25)


@pytest.mark.parametrize("phase", [0.1, 0.3, 0.48, 0.02])
def test_data_phase_reads_the_switch_crossing(phase):
    period = conditions.SAMPLE_PERIOD / conditions.LO_PER_SAMPLE
    time = np.arange(0, 20 * period, 0.5e-12)
    lo = np.sin(2 * np.pi * time / period)
    # the switch pair crosses `phase` LO periods after an LO crossing, once every four periods, both ways
    switch = np.sign(np.sin(np.pi * (time - phase * period) / (4 * period)) + 1e-12)
    assert own.data_phase(time, lo, switch) == pytest.approx(phase % 0.5, abs=0.005)


def test_data_phase_fails_without_switching():
    period = conditions.SAMPLE_PERIOD / conditions.LO_PER_SAMPLE
    time = np.arange(0, 8 * period, 1e-12)
    with pytest.raises(waveform.WaveformError):
        own.data_phase(time, np.sin(2 * np.pi * time / period), np.ones_like(time))
