import numpy as np
import pytest

from measure import conditions, settled, waveform

PERIOD = conditions.SAMPLE_PERIOD
F_LO = conditions.LO_FREQUENCY


def lo_record(samples, growth, step=2e-12):
    """An LO of 0.6 V peak-to-peak whose amplitude grows linearly by `growth` (a fraction) over the run."""
    time = np.arange(0, samples * PERIOD + step, step)
    amplitude = 0.3 * (1 + growth * time / time[-1])
    return time, amplitude * np.sin(2 * np.pi * F_LO * time + 0.4)


def test_steady_lo_reads_no_drift():
    time, lo = lo_record(10, 0.0)
    assert settled.lo_drift_pct(time, lo, 2 * PERIOD, 10 * PERIOD) < 0.01


@pytest.mark.parametrize("growth", [0.04, -0.04])
def test_growing_or_falling_lo_reads_its_change(growth):
    time, lo = lo_record(10, growth)
    # the first and last sample periods of 2..10 sit 2.5 and 9.5 periods into the 10-period run
    expected = 100 * abs((1 + growth * 0.95) / (1 + growth * 0.25) - 1)
    assert settled.lo_drift_pct(time, lo, 2 * PERIOD, 10 * PERIOD) == pytest.approx(expected, rel=0.03)


def test_amplitude_is_peak_to_peak():
    time, lo = lo_record(3, 0.0)
    assert settled.lo_amplitude(time, lo, PERIOD) == pytest.approx(0.6, rel=0.002)


def test_record_past_the_run_fails():
    time, lo = lo_record(6, 0.0)
    with pytest.raises(waveform.WaveformError):
        settled.lo_drift_pct(time, lo, 2 * PERIOD, 8 * PERIOD)


def test_no_lo_fails():
    time, _ = lo_record(6, 0.0)
    with pytest.raises(waveform.WaveformError):
        settled.lo_drift_pct(time, np.zeros_like(time), 2 * PERIOD, 6 * PERIOD)
