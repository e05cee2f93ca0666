import numpy as np
import pytest

from measure import conditions, envelope, feedthrough, ideal, spectrum, stimulus, timing, tone, waveform

TONE = conditions.TONE
SHORT = conditions.SHORT_TONE
F_IN = TONE.input_bin / (TONE.length * conditions.SAMPLE_PERIOD)


def amplitude_of(dbm):
    return np.sqrt(2 * conditions.DIFFERENTIAL_LOAD_OHMS * 1e-3 * 10 ** (dbm / 10))


def time_axis(stop, step=2e-12):
    return np.arange(0, stop + step, step)


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows) + "\n")


def sine(time, frequency, amplitude, phase=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * time + phase)


# spectrum

def test_known_tone_reads_its_level():
    time = time_axis(stimulus.record_window(TONE)[1])
    wave = sine(time, conditions.LO_FREQUENCY + F_IN, amplitude_of(-8.43), 0.3)
    wave += sine(time, conditions.LO_FREQUENCY + 3 * F_IN, amplitude_of(-8.43) * 10 ** (-45 / 20))
    wave += sine(time, conditions.LO_FREQUENCY, amplitude_of(-8.43) * 10 ** (-30 / 20), 1.0)
    found = spectrum.sidebands(spectrum.record(time, wave, stimulus.record_window(TONE)[0], TONE), TONE)
    assert found["sb1_dbm"] == pytest.approx(-8.43, abs=0.02)
    assert found["sb3_dbc"] == pytest.approx(-45.0, abs=0.05)
    assert found["loft_dbc"] == pytest.approx(-30.0, abs=0.05)


def test_twice_the_amplitude_is_six_db_more():
    time = time_axis(stimulus.record_window(TONE)[1])
    start = stimulus.record_window(TONE)[0]
    one = spectrum.sidebands(spectrum.record(time, sine(time, conditions.LO_FREQUENCY + F_IN, 0.1), start, TONE), TONE)
    two = spectrum.sidebands(spectrum.record(time, sine(time, conditions.LO_FREQUENCY + F_IN, 0.2), start, TONE), TONE)
    assert two["sb1_dbm"] - one["sb1_dbm"] == pytest.approx(6.02, abs=0.01)
    assert one["sb1_dbm"] == pytest.approx(10 * np.log10(0.1 ** 2 / 100 / 1e-3), abs=0.02)


def test_lower_sideband_is_not_the_wanted_one():
    time = time_axis(stimulus.record_window(TONE)[1])
    start = stimulus.record_window(TONE)[0]
    wave = sine(time, conditions.LO_FREQUENCY - F_IN, 0.1) + sine(time, conditions.LO_FREQUENCY + F_IN, 0.001)
    found = spectrum.sidebands(spectrum.record(time, wave, start, TONE), TONE)
    assert found["sb1_dbm"] == pytest.approx(10 * np.log10(0.001 ** 2 / 100 / 1e-3), abs=0.05)
    assert found["image_dbc"] == pytest.approx(40.0, abs=0.05)


def test_truncated_record_fails():
    start, stop = stimulus.record_window(TONE)
    time = time_axis(stop - 1e-9)
    with pytest.raises(waveform.WaveformError, match="truncated"):
        spectrum.record(time, sine(time, conditions.LO_FREQUENCY, 0.1), start, TONE)


def test_ideal_levels_are_the_stated_ones():
    assert ideal.levels(TONE)["sb1_dbm"] == pytest.approx(-8.43, abs=0.01)
    assert ideal.levels(TONE)["sb3_dbc"] == pytest.approx(-53.9, abs=0.05)
    assert ideal.levels(SHORT)["loft_dbc"] < -200
    assert ideal.two_tone_imd3_dbc() == pytest.approx(-65.9, abs=0.05)


def test_short_tone_codes_cancel_at_the_lo():
    assert np.sum(2 * SHORT.codes() - conditions.FULL_SCALE) == 0
    assert list(SHORT.codes()) == [33, 54, 63, 53, 30, 9, 0, 10]


# waveform files

def test_missing_file_fails(tmp_path):
    with pytest.raises(waveform.WaveformError, match="no such"):
        waveform.read(tmp_path / "tone.txt", ["outd"])


@pytest.mark.parametrize("text, complaint", [
    ("time outd\n0 1\n1e-12 x\n", "not a row of numbers"),
    ("time outd\n0 1\n1e-12 2 3\n", "3 values"),
    ("0 1\n1e-12 2\n", "header"),
    ("time lod\n0 1\n1e-12 2\n", "no column outd"),
])
def test_garbled_file_fails(tmp_path, text, complaint):
    path = tmp_path / "tone.txt"
    path.write_text(text)
    with pytest.raises(waveform.WaveformError, match=complaint):
        waveform.read(path, ["outd"])


def test_time_running_backwards_fails(tmp_path):
    path = tmp_path / "tone.txt"
    path.write_text("time outd\n0 1\n2e-12 2\n1e-12 3\n")
    with pytest.raises(waveform.WaveformError, match="backwards"):
        waveform.read(path, ["outd"])


# switch timing

def square(time, period, delay, edge=20e-12):
    """A differential square wave crossing zero at delay + k period / 2."""
    return np.sin(2 * np.pi * (time - delay) / period) / np.maximum(np.abs(np.sin(2 * np.pi * (time - delay) / period)), edge / period)


def test_switch_margin_takes_the_worst_crossing_in_both_orders():
    time = np.arange(0, 20e-9, 1e-12)
    lo = square(time, 1 / conditions.LO_FREQUENCY, 0.0)  # crossings every 204.9 ps from 0
    half = 0.5 / conditions.LO_FREQUENCY
    for first, second in ((40e-12, 20e-12), (20e-12, 40e-12)):
        crossing_one = 24 * half + first  # near 4.92 ns
        crossing_two = 60 * half + second  # near 12.3 ns
        switch = np.where(time < crossing_one, 1.0, np.where(time < crossing_two, -1.0, 1.0))
        assert timing.switch_margin(time, lo, switch) * 1e12 == pytest.approx(20.0, abs=1.5)


def test_switch_margin_fails_without_crossings():
    time = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(waveform.WaveformError):
        timing.switch_margin(time, np.sin(2 * np.pi * 2.44e9 * time), np.ones_like(time))


def test_source_dip_is_taken_from_the_level_before_an_early_step():
    time = np.arange(0, 6e-9, 1e-12)
    cycle = 2 / conditions.LO_FREQUENCY
    launch, step, crossing = 3.0e-9, 3.4e-9, 3.9e-9
    source = 0.40 + 0.01 * np.sin(2 * np.pi * time / cycle)
    source = np.where(time > step, source - 0.04, source)
    source = source - 0.06 * np.exp(-(((time - crossing - 50e-12) / 60e-12) ** 2))
    low = np.min(source[time > step])
    assert timing.source_dip(time, source, launch, crossing, cycle) == pytest.approx(0.40 - low, abs=1e-3)
    assert timing.source_dip(time, source, launch, crossing, cycle) == pytest.approx(0.10, abs=0.012)


def test_source_dip_fails_without_a_settled_level():
    time = np.arange(1e-9, 3e-9, 1e-12)
    with pytest.raises(waveform.WaveformError):
        timing.source_dip(time, np.ones_like(time), 0.5e-9, 2e-9, 0.82e-9)


# the tone bench's figures

def growing_lo(time, start, stop, growth):
    """A 1.2 V peak-to-peak LO at the quad gates whose amplitude changes by `growth` (a fraction) from start to stop."""
    scale = 1 + growth * np.clip((time - start) / (stop - start), 0, 1)
    return 0.6 * scale * np.sin(2 * np.pi * conditions.LO_FREQUENCY * time)


def drift_of(growth):
    """The drift that lo_drift_pct reads on growing_lo: its first and last sample periods sit at their midpoints."""
    length = TONE.length
    return 100 * abs((1 + growth * (length - 0.5) / length) / (1 + growth * 0.5 / length) - 1)


def tone_file(path, drains, lo_growth=0.0):
    start, stop = stimulus.record_window(TONE)
    time = time_axis(stop + 1e-9, 5e-12)
    half = 0.5 / conditions.LO_FREQUENCY
    columns = {"time": time, "outd": sine(time, conditions.LO_FREQUENCY + F_IN, amplitude_of(-8.43)),
               "lod": growing_lo(time, start, stop, lo_growth),
               "lo8": np.where(np.mod(time, conditions.SAMPLE_PERIOD) < conditions.SAMPLE_PERIOD / 2, 1.2, 0.0)}
    for name in tone.SWITCH_PAIRS:
        columns[name] = np.where(np.mod(time - half / 2 - 4 * half, 2 * conditions.SAMPLE_PERIOD) < conditions.SAMPLE_PERIOD, 1.0, -1.0)
    for index, name in enumerate(tone.QUAD_DRAINS):
        columns[name] = np.full_like(time, drains[index])
    columns["idd"] = np.full_like(time, -10e-3)
    columns["iddo"] = np.where(time < start, 0.0, -12e-3)
    write(path, columns)


def test_tone_figures(tmp_path):
    drains = [1.1] * 20
    drains[3] = 1.25
    tone_file(tmp_path / "tone.txt", drains)
    found = tone.figures(tmp_path / "tone.txt", 1.2, 2.5)
    assert found["sb1_dbm"] == pytest.approx(-8.43, abs=0.05)
    assert found["power_mw"] == pytest.approx(10 * 1.2 + 12 * 2.5, rel=1e-3)
    assert found["switch_margin_ps"] == pytest.approx(0.25 / conditions.LO_FREQUENCY * 1e12, abs=6)
    assert found["quad_drain_max_v"] == pytest.approx(1.25)
    assert found["lo_drift_pct"] < 0.05
    drains.reverse()
    tone_file(tmp_path / "tone.txt", drains)
    assert tone.figures(tmp_path / "tone.txt", 1.2, 2.5)["quad_drain_max_v"] == pytest.approx(1.25)


def ideal_run(stimulus, lead_in, data_phase, image_dbc, stop):
    """The ideal DAC switched data_phase LO periods after each LO crossing, with an image third-order line of
    image_dbc, on a time axis whose points fall on the record's grid; the LO crosses zero at time 0."""
    step = 1 / conditions.LO_FREQUENCY / spectrum.POINTS_PER_LO_PERIOD
    time = np.arange(0, stop, step / 2)
    values = ideal.waveform(stimulus, spectrum.POINTS_PER_LO_PERIOD, data_phase)
    wanted = abs(np.fft.rfft(values)[stimulus.lo_bin + stimulus.input_bin]) * 2 / len(values)
    image = stimulus.lo_bin + stimulus.length - (3 * stimulus.input_bin) % stimulus.length
    point = np.arange(len(values))
    values = values + wanted * 10 ** (image_dbc / 20) * np.cos(2 * np.pi * image * point / len(values) + 0.4)
    start = lead_in * conditions.LO_PER_SAMPLE * spectrum.POINTS_PER_LO_PERIOD
    return time, values[(np.rint(time / step).astype(int) - start) % len(values)]


def own_tone_file(path, switch_phase, data_phase=0.25, image_dbc=-66.0):
    """The tone file of an ideal run with a known own product, its switch pairs crossing at switch_phase."""
    time, outd = ideal_run(TONE, stimulus.LEAD_IN_SAMPLES, data_phase, image_dbc, stimulus.record_window(TONE)[1] + 1e-9)
    lo_period = 1 / conditions.LO_FREQUENCY
    columns = {"time": time, "outd": outd, "lod": np.sin(2 * np.pi * time / lo_period), "lo8": clock(time)}
    for name, every in zip(tone.SWITCH_PAIRS, (1, 2)):
        columns[name] = np.where(np.floor((time - switch_phase * lo_period) / (every * conditions.SAMPLE_PERIOD)) % 2, 1.0, -1.0)
    columns |= {name: np.full_like(time, 1.1) for name in tone.QUAD_DRAINS}
    columns |= {"idd": np.full_like(time, -10e-3), "iddo": np.full_like(time, -12e-3)}
    write(path, columns)


def test_tone_own_product_is_taken_at_the_switch_phase(tmp_path):
    own_tone_file(tmp_path / "tone.txt", 0.25)
    found = tone.figures(tmp_path / "tone.txt", 1.2, 2.5)
    assert found["own_sb3_dbc"] == pytest.approx(-66.0, abs=0.3)
    assert found["own_sb3_image_dbc"] == found["own_sb3_dbc"]
    assert found["own_sb3_upper_dbc"] < -100
    # switches read a quarter period off the run's data phase leave the ideal's own floor on the upper line
    own_tone_file(tmp_path / "tone.txt", 0.0, image_dbc=-200.0)
    found = tone.figures(tmp_path / "tone.txt", 1.2, 2.5)
    assert found["own_sb3_dbc"] == pytest.approx(-74.2, abs=0.3)


@pytest.mark.parametrize("growth", [0.03, -0.03])
def test_tone_reads_the_lo_drift_over_its_record(tmp_path, growth):
    tone_file(tmp_path / "tone.txt", [1.1] * 20, lo_growth=growth)
    assert tone.figures(tmp_path / "tone.txt", 1.2, 2.5)["lo_drift_pct"] == pytest.approx(drift_of(growth), rel=0.02)


def test_tone_run_cut_short_fails(tmp_path):
    path = tmp_path / "tone.txt"
    time = time_axis(100e-9, 10e-12)
    write(path, {"time": time, **{name: np.zeros_like(time) for name in ["outd", "lod", "lo8", *tone.SWITCH_PAIRS, *tone.QUAD_DRAINS, "idd", "iddo"]}})
    with pytest.raises(waveform.WaveformError, match="truncated"):
        tone.figures(path, 1.2, 2.5)


def feedthrough_file(path, lo_growth=0.0):
    start, stop = stimulus.record_window(SHORT)
    time = time_axis(stop + 1e-9, 5e-12)
    f_in = 1 / (SHORT.length * conditions.SAMPLE_PERIOD)
    wave = sine(time, conditions.LO_FREQUENCY + f_in, 0.12) + sine(time, conditions.LO_FREQUENCY, 0.12 * 10 ** (-37 / 20))
    write(path, {"time": time, "outd": wave, "lod": growing_lo(time, start, stop, lo_growth)})


def test_feedthrough_reads_the_lo_line(tmp_path):
    feedthrough_file(tmp_path / "feedthrough.txt")
    found = feedthrough.figures(tmp_path / "feedthrough.txt")
    assert found["loft_dbc"] == pytest.approx(-37.0, abs=0.05)
    assert found["lo_drift_pct"] < 0.05


@pytest.mark.parametrize("growth", [0.02, -0.02])
def test_feedthrough_reads_the_lo_drift_over_its_record(tmp_path, growth):
    feedthrough_file(tmp_path / "feedthrough.txt", lo_growth=growth)
    # the short tone's record is 8 samples, so its end periods sit at 1/16 and 15/16 of it
    expected = 100 * abs((1 + growth * 15 / 16) / (1 + growth / 16) - 1)
    assert feedthrough.figures(tmp_path / "feedthrough.txt")["lo_drift_pct"] == pytest.approx(expected, rel=0.02)


def test_feedthrough_without_the_lo_column_fails(tmp_path):
    start, stop = stimulus.record_window(SHORT)
    time = time_axis(stop + 1e-9, 5e-12)
    write(tmp_path / "feedthrough.txt", {"time": time, "outd": sine(time, conditions.LO_FREQUENCY, 0.1)})
    with pytest.raises(waveform.WaveformError, match="no column lod"):
        feedthrough.figures(tmp_path / "feedthrough.txt")


# wake-up envelope

def test_wake_time_uses_the_settled_level_not_the_record_end():
    """A sideband growing as 1 - 0.5 exp(-t / 150 ns) reaches -0.5 dB of 1.0 at 2.19 tau, not earlier."""
    tau, release = 150e-9, 20e-9
    time = np.arange(0, release + 320e-9, 4e-12)
    f_in = 1 / (SHORT.length * conditions.SAMPLE_PERIOD)
    grow = np.where(time > release, 1 - 0.5 * np.exp(-(time - release) / tau), 0.0)
    wave = grow * sine(time, conditions.LO_FREQUENCY + f_in, 0.1)
    ends, amplitudes = envelope.windows(time, wave, release, SHORT)
    with pytest.raises(waveform.WaveformError, match="unsettled"):
        envelope.wake_time(ends, amplitudes, 0.1, release)
    longer = np.arange(0, release + 600e-9, 4e-12)
    grow = np.where(longer > release, 1 - 0.5 * np.exp(-(longer - release) / tau), 0.0)
    ends, amplitudes = envelope.windows(longer, grow * sine(longer, conditions.LO_FREQUENCY + f_in, 0.1), release, SHORT)
    wake = envelope.wake_time(ends, amplitudes, 0.1, release)
    # each window averages the envelope over 26.2 ns, so it crosses about 13 ns after the point value does
    assert wake * 1e9 == pytest.approx(2.19 * 150 + 13, abs=5)


def test_wake_time_is_the_last_excursion_in_both_orders():
    ends = np.arange(10) * 1e-9
    settled = 1.0
    early = np.array([0.5, 1, 1, 1, 0.9, 1, 1, 1, 1, 1])
    late = np.array([0.5, 1, 1, 1, 1, 1, 0.9, 1, 1, 1])
    assert envelope.wake_time(ends, early, settled, 0) == pytest.approx(5e-9)
    assert envelope.wake_time(ends, late, settled, 0) == pytest.approx(7e-9)


# stimulus files

def test_committed_code_records_are_the_generated_ones():
    from pathlib import Path
    folder = Path(__file__).parent / "cases"
    for name, text in stimulus.records().items():
        assert (folder / name).read_text() == text


def test_burst_end_record_repeats_the_tone_after_full_scale():
    prefix = stimulus.burst_end_prefix(SHORT)
    text = stimulus.bit_source(0, list(SHORT.codes()), prefix)
    words = text.split("pwl(")[1].split(")")[0].split()
    times = [float(word.rstrip("n")) for word in words[0::2]]
    repeat = float(text.split("r=")[1].rstrip("n"))
    assert repeat == pytest.approx(stimulus.BURST_END_SAMPLES * conditions.SAMPLE_PERIOD * 1e9, abs=1e-5)
    assert repeat in times
    assert words[1::2][times.index(repeat)] == words[1::2][-1]
    assert prefix[0] == 63 and len(prefix) == stimulus.BURST_END_SAMPLES
    with pytest.raises(ValueError):
        stimulus.bit_source(0, [1, 2, 3], [63, 63])


def test_bit_source_holds_each_code_for_one_sample():
    text = stimulus.bit_source(5, [63, 0, 32])
    levels = text.split("pwl(")[1].rstrip(") r=0").split()
    assert levels[1::2] == ["{vdd}", "{vdd}", "{vdd}", "{vdd}", "0", "0", "{vdd}", "{vdd}"]


def clock(time):
    return np.where(np.mod(time, conditions.SAMPLE_PERIOD) < conditions.SAMPLE_PERIOD / 2, 1.2, 0.0)


RELEASE = 20.05e-9
PD_RISE = 13.0e-9


def first_code_time(hold_cycles):
    """The controller's outputs leave mid code 0.3 ns after the edge that ends a hold of hold_cycles."""
    edges = np.arange(1, 200) * conditions.SAMPLE_PERIOD
    return edges[edges > RELEASE][2 + hold_cycles - 1] + 0.3e-9


def wake_files(folder, tau, hold_cycles=16, lo_bursts=(), steady_lo_growth=0.0):
    """A release at RELEASE, mid code for hold_cycles, then the short tone growing with tau.

    lo_bursts lists (sample period after the release, dBm) of LO-frequency bursts in the hold.
    """
    f_in = 1 / (SHORT.length * conditions.SAMPLE_PERIOD)
    start, stop = stimulus.record_window(SHORT)
    steady = time_axis(stop + 0.2e-9, 5e-12)
    write(folder / "steady.txt", {"time": steady, "outd": sine(steady, conditions.LO_FREQUENCY + f_in, 0.1),
                                  "lod": growing_lo(steady, start, stop, steady_lo_growth)})
    time = time_axis(321e-9, 5e-12)
    change = first_code_time(hold_cycles)
    grow = np.where(time > change, 1 - np.exp(-(time - change) / tau), 0.0)
    outd = grow * sine(time, conditions.LO_FREQUENCY + f_in, 0.1)
    outd += np.where((time > RELEASE) & (time < change), amplitude_of(-38), 0.0) * sine(time, conditions.LO_FREQUENCY, 1.0)
    for period, level in lo_bursts:
        start = RELEASE + period * conditions.SAMPLE_PERIOD
        inside = (time >= start) & (time < start + conditions.SAMPLE_PERIOD)
        outd += np.where(inside, amplitude_of(level), 0.0) * sine(time, conditions.LO_FREQUENCY, 1.0)
    columns = {"time": time, "outd": outd, "pd": np.where((time > PD_RISE) & (time < RELEASE), 1.2, 0.0), "clk_g": clock(time)}
    mid = wakeup_module().MID_CODE
    columns |= {name: np.where(time < change, 1.2 * level, 1.2 * (1 - level)) for name, level in mid.items()}
    columns |= {f"qd{index}": np.full_like(time, 1.0 + 0.01 * index) for index in range(20)}
    # a drain peak in power-down counts, one before pd rises does not
    columns["qd4"] = np.where((time > 15e-9) & (time < 16e-9), 1.35, np.where(time < 5e-9, 1.5, columns["qd4"]))
    write(folder / "release.txt", columns)


def wakeup_module():
    from measure import wakeup
    return wakeup


def test_run_deck_drops_its_own_copies_of_listed_cells():
    from measure import decks
    text = ".subckt top a b\nxarr a b mixing_array\n.ends top\n.subckt mixing_array a b\nr1 a b 1\n.ENDS\n* after\n"
    kept = decks.without(text, ["mixing_array", "other"])
    assert ".subckt top a b" in kept and "xarr a b mixing_array" in kept and "* after" in kept
    assert "r1 a b 1" not in kept and "subckt mixing_array" not in kept


def test_wakeup_figures(tmp_path):
    wake_files(tmp_path, 20e-9)
    found = wakeup_module().figures(tmp_path)
    # a window from a to a + L averages 1 - (tau / L) exp(-a / tau) (1 - exp(-L / tau)); it is within 0.5 dB
    # of 1 from a = 46.0 ns after the tone starts, and the slide rounds up by one sample at most
    tau, length = 20e-9, SHORT.length * conditions.SAMPLE_PERIOD
    start = -tau * np.log((1 - 10 ** (-0.5 / 20)) * length / tau / (1 - np.exp(-length / tau)))
    settle = first_code_time(16) - RELEASE + start + length
    assert settle <= found["wake_ns"] * 1e-9 <= settle + conditions.SAMPLE_PERIOD
    assert found["release_ns"] == pytest.approx(20.05, abs=0.01)
    assert found["hold_cycles"] == 16
    assert found["hold_lo_dbm"] == pytest.approx(-38.0, abs=0.1)
    assert found["quad_drain_max_v"] == pytest.approx(1.35)
    assert found["lo_drift_pct"] < 0.05


def test_wakeup_reads_the_lo_drift_of_its_steady_run(tmp_path):
    wake_files(tmp_path, 20e-9, steady_lo_growth=-0.02)
    expected = 100 * abs((1 - 0.02 * 15 / 16) / (1 - 0.02 / 16) - 1)
    assert wakeup_module().figures(tmp_path)["lo_drift_pct"] == pytest.approx(expected, rel=0.02)


def test_hold_length_counts_edges_after_the_synchroniser(tmp_path):
    for cycles in (5, 12):
        wake_files(tmp_path, 20e-9, hold_cycles=cycles)
        assert wakeup_module().figures(tmp_path)["hold_cycles"] == cycles


def test_hold_lo_level_is_the_worst_period_in_both_orders(tmp_path):
    for bursts in (((2, -30.0), (9, -25.0)), ((2, -25.0), (9, -30.0))):
        wake_files(tmp_path, 20e-9, lo_bursts=bursts)
        level = wakeup_module().figures(tmp_path)["hold_lo_dbm"]
        # the -38 dBm hold line and the burst add in phase
        assert level == pytest.approx(20 * np.log10(amplitude_of(-25.0) + amplitude_of(-38.0)) - 20 * np.log10(amplitude_of(0.0)), abs=0.1)


def test_hold_that_never_ends_fails(tmp_path):
    wake_files(tmp_path, 20e-9, hold_cycles=120)
    with pytest.raises(waveform.WaveformError, match="holds mid code"):
        wakeup_module().figures(tmp_path)


def test_wakeup_without_steady_run_fails(tmp_path):
    wake_files(tmp_path, 20e-9)
    (tmp_path / "steady.txt").unlink()
    with pytest.raises(waveform.WaveformError, match="no such"):
        wakeup_module().figures(tmp_path)


def test_runtimes_reads_every_run_folder(tmp_path):
    import os
    from measure import runtimes
    for bench, point, seconds in (("tone", "tt", 900.5), ("tone", "ff_hot", 700.25)):
        folder = tmp_path / "voutmixdac" / "spec" / bench / point
        folder.mkdir(parents=True)
        (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
        (folder / "run.log").write_text(f"Total analysis time (seconds) = {seconds - 1}\n")
        os.utime(folder / "run.log.cmd", (1000.0, 1000.0))
        os.utime(folder / "run.log", (1000.0 + seconds, 1000.0 + seconds))
    (tmp_path / "voutmixdac" / "spec" / "tone" / "tt" / "post.log").write_text("sb1_dbm = -9\n")
    rows = runtimes.runs(tmp_path)
    assert [(row[2], row[3], row[4]) for row in rows] == [("ff_hot", 699.25, 700.25), ("tt", 899.5, 900.5)]
    assert "| all | | 2 runs | 1599 | 1601 |" in runtimes.table(rows)
    assert "| all | | 2 runs | 2500 | 1601 |" in runtimes.table(rows, 1800, 2500)


def test_runtimes_count_a_block_bench_by_its_wall_time(tmp_path):
    import os
    from measure import runtimes
    folder = tmp_path / "voutmixdac" / "spec" / "lo_buffer" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
    (folder / "run.log").write_text("lo_edge_ps = 35\n")
    os.utime(folder / "run.log.cmd", (1000.0, 1000.0))
    os.utime(folder / "run.log", (1012.0, 1012.0))
    assert "| voutmixdac | lo_buffer | tt | 12 | 12 |" in runtimes.table(runtimes.runs(tmp_path))


def test_results_take_the_worst_sample_against_the_limit(tmp_path):
    from measure import results
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "loft"\nmax = -35.0\nunit = "dBc"\n'
                                          '[[spec]]\nname = "margin"\nmin = 30\nunit = "ps"\n')
    (tmp_path / "project.toml").write_text('include = "' + str(tmp_path / "limits.toml") + '"\n')
    for order in ((-50.0, -40.0), (-40.0, -50.0)):
        rows = ["row,where,value,unit,netlist"] + [f"loft,tt sample {n + 1},{v},dBc,schematic" for n, v in enumerate(order)]
        rows += [f"margin,ss_cold sample {n + 1},{v + 90},ps,schematic" for n, v in enumerate(order)]
        (tmp_path / "values.csv").write_text("\n".join(rows) + "\n")
        text = results.table(tmp_path / "values.csv", tmp_path / "project.toml")
        assert "| loft | at most -35 dBc | -40 |" in text
        assert "| margin | at least 30 ps |  | 40 |" in text


def test_results_name_each_row_by_what_its_bench_simulates(tmp_path):
    from measure import results
    (tmp_path / "project.toml").write_text('[[spec]]\nname = "imd3"\nfigure = "model.imd3_dbc"\nmax = -62.9\n'
                                           '[[spec]]\nname = "sideband"\nfigure = "tone.sb1_dbm"\nmin = -10.5\n'
                                           '[[spec]]\nname = "edge"\nfigure = "lo_buffer.lo_edge_ps"\nmax = 40\n')
    rows = ["row,where,value,unit,netlist", "imd3,tt,-68,dBc,schematic", "sideband,tt,-8.9,dBm,schematic",
            "edge,tt,35,ps,schematic"]
    (tmp_path / "values.csv").write_text("\n".join(rows) + "\n")
    text = results.table(tmp_path / "values.csv", tmp_path / "project.toml")
    assert "| imd3 | at most -62.9 | -68 |  |  |  | model |" in text
    assert "| sideband | at least -10.5 | -8.9 |  |  |  | extracted array |" in text
    assert "| edge | at most 40 | 35 |  |  |  | schematic |" in text


def test_results_put_the_own_products_under_the_third_sideband(tmp_path):
    from measure import results
    (tmp_path / "project.toml").write_text('[[spec]]\nname = "third_sideband"\nfigure = "tone.sb3_dbc"\nmax = -42\n')
    rows = ["row,where,value,unit,netlist", "own_sb3_high_tone,tt,-55,dBc,schematic", "third_sideband,tt,-54,dBc,schematic",
            "switch_margin,tt,90,ps,schematic", "own_sb3_tone,tt,-60,dBc,schematic"]
    (tmp_path / "values.csv").write_text("\n".join(rows) + "\n")
    names = [line.split("|")[1].strip() for line in results.table(tmp_path / "values.csv", tmp_path / "project.toml").split("\n")[2:]]
    assert names == ["third_sideband", "own_sb3_tone", "own_sb3_high_tone", "switch_margin"]
