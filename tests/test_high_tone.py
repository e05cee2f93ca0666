import numpy as np
import pytest

from measure import conditions, high_tone, ideal, model_terms, spectrum, stimulus, waveform

HIGH = conditions.HIGH_TONE
LO_PERIOD = 1 / conditions.LO_FREQUENCY
STEP = LO_PERIOD / spectrum.POINTS_PER_LO_PERIOD


def with_image_line(values, image_dbc):
    wanted = abs(np.fft.rfft(values)[HIGH.lo_bin + HIGH.input_bin]) * 2 / len(values)
    image = HIGH.lo_bin + HIGH.length - (3 * HIGH.input_bin) % HIGH.length
    point = np.arange(len(values))
    return values + wanted * 10 ** (image_dbc / 20) * np.cos(2 * np.pi * image * point / len(values) + 0.4)


def circuit_file(path, image_dbc=-58.0, phase=0.3, lo_growth=0.0, columns=("outd", "lod", "sw0", "sw9"), stop=None):
    """The high tone's ideal run switched at phase, with an image third-order line and an LO whose amplitude grows
    by lo_growth over the record; the record's grid points lie on the time axis."""
    start, end = stimulus.record_window(HIGH)
    time = np.arange(0, stop or end + 1e-9, STEP / 2)
    values = with_image_line(ideal.waveform(HIGH, spectrum.POINTS_PER_LO_PERIOD, phase), image_dbc)
    offset = stimulus.LEAD_IN_SAMPLES * conditions.LO_PER_SAMPLE * spectrum.POINTS_PER_LO_PERIOD
    amplitude = 0.6 * (1 + lo_growth * np.clip((time - start) / (end - start), 0, 1))
    data = {"time": time, "outd": values[(np.rint(time / STEP).astype(int) - offset) % len(values)],
            "lod": amplitude * np.sin(2 * np.pi * time / LO_PERIOD)}
    for name, every in (("sw0", 1), ("sw9", 3)):
        data[name] = np.where(np.floor((time - phase * LO_PERIOD) / (every * conditions.SAMPLE_PERIOD)) % 2, 0.5, -0.5)
    names = ["time", *columns]
    rows = np.column_stack([data[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows) + "\n")
    return path


# circuit

def test_circuit_figures_read_the_known_run(tmp_path):
    found = high_tone.circuit_figures(circuit_file(tmp_path / "tone.txt"))
    assert found["own_sb3_dbc"] == pytest.approx(-58.0, abs=0.3)
    assert found["own_sb3_image_dbc"] == found["own_sb3_dbc"]
    assert found["own_sb3_upper_dbc"] < -100
    assert found["data_phase"] == pytest.approx(0.3, abs=0.005)
    assert found["lo_drift_pct"] < 0.01
    ideal_levels = ideal.levels(HIGH)
    assert found["loft_dbc"] < -200
    # the ideal at a third of an LO period has its own sb1 and sb3; only the added image line differs
    plain = spectrum.sidebands(ideal.waveform(HIGH, spectrum.POINTS_PER_LO_PERIOD, 0.3), HIGH)
    assert found["sb1_dbm"] == pytest.approx(plain["sb1_dbm"], abs=0.01)
    assert found["sb3_dbc"] == pytest.approx(plain["sb3_dbc"], abs=0.05)
    assert ideal_levels["sb1_dbm"] == pytest.approx(-9.36, abs=0.01)


def test_circuit_figures_read_the_lo_drift(tmp_path):
    found = high_tone.circuit_figures(circuit_file(tmp_path / "tone.txt", lo_growth=0.02))
    # the first and last sample periods average 1/64 and 63/64 of the growth
    assert found["lo_drift_pct"] == pytest.approx(2.0 * 62 / 64 / (1 + 0.02 / 64), rel=0.05)


def test_circuit_run_without_switch_pairs_fails(tmp_path):
    with pytest.raises(waveform.WaveformError, match="no column"):
        high_tone.circuit_figures(circuit_file(tmp_path / "tone.txt", columns=("outd", "lod", "sw0")))


def test_circuit_run_cut_short_fails(tmp_path):
    stop = stimulus.record_window(HIGH)[1] - 2e-9
    with pytest.raises(waveform.WaveformError, match="truncated"):
        high_tone.circuit_figures(circuit_file(tmp_path / "tone.txt", stop=stop))


def test_garbled_circuit_run_fails(tmp_path):
    path = circuit_file(tmp_path / "tone.txt")
    lines = path.read_text().split("\n")
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(waveform.WaveformError, match="not a row of numbers"):
        high_tone.circuit_figures(path)


# model

def test_model_phase_comes_from_its_switch_times():
    # 0.70 and 0.74 LO periods after the rising crossing are 0.20 and 0.24 after the falling one
    terms = {"t_switch_8": 0.70 * LO_PERIOD, "t_switch_1": 0.74 * LO_PERIOD}
    assert high_tone.model_phase(terms) == pytest.approx(0.22, abs=1e-6)
    # 0.49 and 0.03 average to 0.01 across the wrap of the half-period circle, not to 0.26
    terms = {"t_switch_8": 0.49 * LO_PERIOD, "t_switch_1": 0.53 * LO_PERIOD}
    assert high_tone.model_phase(terms) == pytest.approx(0.01, abs=1e-6)


def test_model_without_a_switch_time_fails():
    with pytest.raises(model_terms.TermError):
        high_tone.model_phase({"t_switch_8": 100e-12})
    with pytest.raises(model_terms.TermError):
        high_tone.model_phase({"t_switch_8": 100e-12, "t_switch_1": float("nan")})


def test_model_figures_judge_the_model_at_its_own_phase():
    terms = {"t_switch_8": 0.73 * LO_PERIOD, "t_switch_1": 0.77 * LO_PERIOD}
    values = with_image_line(ideal.waveform(HIGH, spectrum.POINTS_PER_LO_PERIOD, 0.25), -64.0)
    found = high_tone.model_figures(values, terms)
    assert found["own_sb3_model_dbc"] == pytest.approx(-64.0, abs=0.3)
    assert found["own_sb3_model_image_dbc"] == found["own_sb3_model_dbc"]
    # a perfect model judged against an ideal switched on the LO crossing reads about the stated floor
    terms = {"t_switch_8": 0.5 * LO_PERIOD, "t_switch_1": 0.5 * LO_PERIOD}
    clean = ideal.waveform(HIGH, spectrum.POINTS_PER_LO_PERIOD, 0.25)
    assert high_tone.model_figures(clean, terms)["own_sb3_model_dbc"] == pytest.approx(-76.9, abs=0.3)


# gap

@pytest.mark.parametrize("circuit, model, gap", [(-55.0, -60.0, 5.0), (-60.0, -55.0, -5.0), (-55.0, -85.0, 18.0),
                                                 (-80.0, -90.0, -7.0), (-55.0, -73.0, 18.0)])
def test_gap_takes_the_model_at_the_floor_where_it_reads_lower(circuit, model, gap):
    assert high_tone.gap_db(circuit, model) == pytest.approx(gap)


def test_gap_of_a_missing_figure_fails():
    with pytest.raises(ValueError):
        high_tone.gap_db(float("nan"), -60.0)
    with pytest.raises(ValueError):
        high_tone.gap_db(-55.0, float("-inf"))
