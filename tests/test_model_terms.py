import numpy as np
import pytest

from measure import model_terms, waveform

PERIOD = model_terms.LO_PERIOD
UT = model_terms.thermal_voltage(27.0)


def trapezoid(time, phase, ramp, period=PERIOD):
    """+-1 square with linear ramps of length ramp, rising through zero at phase."""
    place = (time - phase + ramp / 2) % period
    rising = np.clip(place / ramp, 0, 1)
    falling = np.clip((place - period / 2) / ramp, 0, 1)
    return 2 * (rising - falling) - 1


def uneven_time(stop, step=1e-12, seed=3):
    steps = step * (0.5 + np.random.default_rng(seed).random(int(stop / step) + 10))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def logistic(time, centre, width):
    return 1 / (1 + np.exp(-(time - centre) / width))


# corner and netlist

def test_corner_from_header():
    header = "* tt\n.lib models.lib mos_tt\n.option seed=1\n.temp 85\n.param vdd=1.08\n.param vddo=2.25\n"
    assert model_terms.corner(header) == (85.0, 2.25)
    assert model_terms.thermal_voltage(27.0) == pytest.approx(0.025865, rel=1e-4)


def test_header_without_temperature_fails():
    with pytest.raises(model_terms.TermError):
        model_terms.corner(".param vddo=2.5\n")


def cell_netlist(weight, quad="w=11.2u l=0.13u ng=8", other=None, dummies=True):
    lines = [f".subckt mixing_cell_w{weight} dp dn lop lon src vbbleed vcas outp outn vss",
             f"XMqap xp lop csa vss sg13_lv_nmos {quad} m=1",
             f"XMqan xn lon csa vss sg13_lv_nmos {quad} m=1",
             f"XMqbp xn lop csb vss sg13_lv_nmos {quad} m=1",
             f"XMqbn xp lon csb vss sg13_lv_nmos {other or quad} m=1",
             "XMswa csa dp src vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1",
             "XMswb csb dn src vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1"]
    if dummies:
        lines += ["XMdump vss dp vss vss sg13_lv_nmos w=14u l=0.13u ng=7 m=1",
                  "XMdumn vss dn vss vss sg13_lv_nmos w=14u l=0.13u ng=7 m=1"]
    return "\n".join(lines + [".ends", ""])


def test_sizes_come_from_the_netlist():
    netlist = "".join(cell_netlist(weight) for weight in (8, 4, 2, 1))
    line = model_terms.parameters(netlist)
    assert line.startswith(".param ")
    assert "quad8_w=11.2u quad8_l=0.13u quad8_ng=8" in line
    assert "switch1_w=2u switch1_l=0.13u switch1_ng=1" in line
    assert "dummy1_w=14u dummy1_l=0.13u dummy1_ng=7" in line


def test_unequal_quad_devices_fail():
    netlist = cell_netlist(8, other="w=5.6u l=0.13u ng=4") + "".join(cell_netlist(weight) for weight in (4, 2, 1))
    with pytest.raises(model_terms.TermError, match="differ"):
        model_terms.parameters(netlist)


def test_missing_cell_or_device_fails():
    with pytest.raises(model_terms.TermError, match="mixing_cell_w1"):
        model_terms.parameters("".join(cell_netlist(weight) for weight in (8, 4, 2)))
    netlist = "".join(cell_netlist(weight, dummies=weight != 1) for weight in (8, 4, 2, 1))
    with pytest.raises(model_terms.TermError, match="XMdump"):
        model_terms.parameters(netlist)


def test_deck_drops_the_cells_that_the_netlist_supplies(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("title line\n.subckt source_array a b\nr1 a b 1\n.ends\n.subckt own a\nr1 a 0 1\n.ends\n.end\n")
    text = model_terms.deck(bench, "/h.spice", "/n.spice", ".subckt source_array a b\n.ends\n", ".param x=1")
    assert text.split("\n")[:4] == ["* bench, run by measure.model_terms", ".include /h.spice", ".include /n.spice",
                                    ".param x=1"]
    assert "title line" not in text and ".subckt source_array" not in text
    assert ".subckt own a" in text


# logs

def test_clean_log_passes_and_gives_its_prints():
    log = "Circuit: * model_cell\nvcs_8 = 6.2250154569e-01\nc_cells = 9.66e-14\nTotal analysis time (seconds) = 0.9\n"
    assert model_terms.checked("model_cell", log, 0) == log
    assert model_terms.printed(log, ["vcs_8", "c_cells"]) == {"vcs_8": 0.62250154569, "c_cells": 9.66e-14}


@pytest.mark.parametrize("line", ["Error: no such vector v(x)", " meas tran t1 when v(a)=1 failed!",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-9", "fatal error in model",
                                  "Warning from checkvalid: vector x is not available or has zero length."])
def test_bad_line_fails(line):
    with pytest.raises(model_terms.TermError):
        model_terms.checked("model_timing", f"Circuit: x\n{line}\nTotal analysis time (seconds) = 1\n", 0)


def test_operating_point_that_hands_over_passes_and_one_that_falls_back_to_a_transient_does_not():
    log = ("Warning: singular matrix:  check node n.xbias.xm60.nsg13_hv_nmos#SI\nNote: Starting dynamic gmin stepping\n"
           "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n")
    assert model_terms.checked("model_cell", log, 0) == log
    with pytest.raises(model_terms.TermError, match="source stepping"):
        model_terms.checked("model_cell", log + "Warning: source stepping failed\n", 0)
    with pytest.raises(model_terms.TermError, match="Transient op"):
        model_terms.checked("model_cell", log + "Note: Transient op started\n", 0)


def test_nonzero_exit_fails():
    with pytest.raises(model_terms.TermError, match="exit 1"):
        model_terms.checked("model_cell", "Circuit: x\n", 1)


@pytest.mark.parametrize("log", ["vcs_8 = 0.62\n", "vcs_8 = 0.62\nc_cells = 1.2.3\n", "vcs_8 = 0.6\nc_cells = nan\n",
                                 "vcs_8 = 0.62\nvcs_8 = 0.63\nc_cells = 1e-13\n", ""])
def test_missing_garbled_or_repeated_print_fails(log):
    with pytest.raises(model_terms.TermError):
        model_terms.printed(log, ["vcs_8", "c_cells"])


def test_sweep_table_is_read_by_its_scale(tmp_path):
    path = tmp_path / "table"
    path.write_text(" v-sweep  ip8  in8\n-1e-01 1.0e-3 1e-4\n0.0e+00 1.1e-3 1e-4\n1e-01 1.2e-3 1e-4\n")
    table = waveform.read(path, ["ip8", "in8"], scale="v-sweep")
    assert list(table["v-sweep"]) == [-0.1, 0.0, 0.1]
    with pytest.raises(waveform.WaveformError):
        waveform.read(path, ["ip8"])


# cells

def test_cell_current_conductance_and_bleed():
    step = np.array([-0.1, 0.0, 0.1])
    bleed, current, conductance, leak = 133e-6, 1.0e-3, 2e-4, 3e-6
    side = (current + bleed) * (1 + conductance * step)
    other = np.full(3, bleed + leak)
    ground = np.full(3, 2 * bleed)
    found = model_terms.cell_currents(step, side, other, ground)
    assert found[0] == pytest.approx(current + leak, rel=1e-12)
    assert found[1] == pytest.approx(conductance, rel=1e-9)
    assert found[2] == pytest.approx(bleed, rel=1e-12)


def test_cell_current_on_the_wrong_side_fails():
    step = np.array([-0.1, 0.0, 0.1])
    with pytest.raises(model_terms.TermError):
        model_terms.cell_currents(step, np.full(3, 1e-4), np.full(3, 1e-3), np.full(3, 2e-4))


def test_ekv_table_is_fitted_back():
    vgs = np.arange(0.2, 1.1001, 0.01)
    current = model_terms.ekv_current(vgs, 28e-6, 0.49, 1.29, UT)
    specific, threshold, slope, error = model_terms.ekv_fit(vgs, current, UT)
    assert specific == pytest.approx(28e-6, rel=0.01)
    assert threshold == pytest.approx(0.49, rel=0.01)
    assert slope == pytest.approx(1.29, rel=0.01)
    assert error < 1e-3


def test_ekv_fit_judges_only_currents_above_1_ua():
    vgs = np.arange(0.2, 1.1001, 0.01)
    current = model_terms.ekv_current(vgs, 28e-6, 0.49, 1.29, UT)
    current[current < 1e-9] *= 1.3
    assert model_terms.ekv_fit(vgs, current, UT)[3] < 0.01


def test_curve_that_the_ekv_form_cannot_follow_fails():
    vgs = np.arange(0.2, 1.1001, 0.01)
    current = np.minimum(model_terms.ekv_current(vgs, 28e-6, 0.49, 1.29, UT), 3e-4)
    with pytest.raises(model_terms.TermError, match="EKV"):
        model_terms.ekv_fit(vgs, current, UT)


# timing

def test_trapezoid_gives_back_amplitude_edge_level_and_phase():
    time = uneven_time(5e-9)
    shape = trapezoid(time, 123e-12, 50e-12)
    found = model_terms.lo_terms(time, 1.23 + 0.32 * shape, 1.23 - 0.32 * shape, 0.5e-9)
    assert found["lo_amp"] == pytest.approx(0.32, rel=1e-3)
    assert found["lo_edge"] == pytest.approx(0.6 * 50e-12, rel=0.01)
    assert found["vlo_cm"] == pytest.approx(1.23, abs=1e-6)
    assert found["phase"] == pytest.approx(123e-12, abs=0.1e-12)


def test_edge_that_turns_back_is_caught():
    time = np.arange(0, 200e-12, 1e-12)
    edge = np.interp(time, [0, 50e-12, 60e-12, 80e-12, 90e-12, 140e-12, 200e-12], [-1, -1, 0.2, -0.1, 0.2, 1, 1])
    with pytest.raises(waveform.WaveformError, match="turns back"):
        model_terms.edge_times(time, edge)
    time = uneven_time(3e-9)
    shape = trapezoid(time, 100e-12, 50e-12)
    place = (time - 100e-12) % PERIOD
    shape[(time > 1.3e-9) & (place > 3e-12) & (place < 8e-12)] = -0.2
    with pytest.raises(waveform.WaveformError):
        model_terms.lo_terms(time, 1.2 + 0.3 * shape, 1.2 - 0.3 * shape, 0.2e-9)


def test_lo_at_the_wrong_frequency_fails():
    time = uneven_time(3e-9)
    shape = trapezoid(time, 0.0, 40e-12, period=1.2 * PERIOD)
    with pytest.raises(waveform.WaveformError, match="period"):
        model_terms.lo_terms(time, 1.2 + 0.3 * shape, 1.2 - 0.3 * shape, 0.2e-9)


def test_switch_delays_after_the_lo_rising_crossing():
    time = uneven_time(6e-9)
    phase = 37e-12
    rise, fall = 3 * PERIOD + phase + 300e-12, 11 * PERIOD + phase + 310e-12
    switch = 0.7 * (2 * logistic(time, rise, 15e-12) - 1) * (time < 3e-9) + 0.7 * (1 - 2 * logistic(time, fall, 15e-12)) * (time >= 3e-9)
    found = model_terms.switch_delays(time, switch, phase, 0.5e-9)
    assert found[0] == pytest.approx(300e-12, abs=0.05e-12)
    assert found[1] == pytest.approx(310e-12, abs=0.05e-12)
    assert model_terms.circular_mean(found, PERIOD) == pytest.approx(305e-12, abs=0.05e-12)


def test_delays_either_side_of_the_crossing_average_to_it():
    middle = model_terms.circular_mean([5e-12, PERIOD - 5e-12], PERIOD)
    assert min(middle, PERIOD - middle) < 1e-15


def steering(time, crossings, ramp):
    """Switch gates and side currents for alternating transitions at crossings, side a on after the first."""
    share = np.zeros_like(time)
    for number, crossing in enumerate(crossings):
        step = np.clip((time - crossing) / ramp + 0.5, 0, 1)
        share = share + step if number % 2 == 0 else share - step
    return 2 * share - 1, 1e-3 * share, 1e-3 * (1 - share)


def test_steering_time_in_both_directions():
    time = uneven_time(6e-9)
    switch, side_a, side_b = steering(time, [2e-9, 5.3e-9], 80e-12)
    found = model_terms.steer_times(time, switch, side_a, side_b, 0.5e-9)
    assert len(found) == 2
    assert found == pytest.approx([0.8 * 80e-12] * 2, rel=0.01)


def test_steering_against_the_gates_is_caught():
    time = uneven_time(6e-9)
    switch, side_a, side_b = steering(time, [2e-9, 5.3e-9], 80e-12)
    with pytest.raises(waveform.WaveformError, match="swapped"):
        model_terms.steer_times(time, switch, side_b, side_a, 0.5e-9)
    with pytest.raises(waveform.WaveformError, match="swapped"):
        model_terms.steer_times(time, -switch, side_a, side_b, 0.5e-9)


def test_steering_cut_by_the_record_fails():
    time = uneven_time(5.31e-9)
    switch, side_a, side_b = steering(time, [2e-9, 5.3e-9], 80e-12)
    with pytest.raises(waveform.WaveformError, match="cut"):
        model_terms.steer_times(time, switch, side_a, side_b, 0.5e-9)


# terms file

def test_written_terms_keep_their_order_and_read_back(tmp_path):
    terms = {name: float(number + 1) * 1.5e-3 for number, name in enumerate(model_terms.TERMS)}
    shuffled = dict(reversed(list(terms.items())))
    model_terms.write(tmp_path / "terms.txt", shuffled)
    lines = (tmp_path / "terms.txt").read_text().split("\n")
    assert lines[-1] == ""
    names = [line.split()[0] for line in lines[:-1]]
    assert names == model_terms.TERMS
    for line in lines[:-1]:
        name, value = line.split(" ")
        assert float(value) == pytest.approx(terms[name], rel=1e-8)


def test_term_that_is_not_finite_is_not_written(tmp_path):
    terms = dict.fromkeys(model_terms.TERMS, 1.0)
    terms["lo_edge"] = float("nan")
    with pytest.raises(model_terms.TermError, match="lo_edge"):
        model_terms.write(tmp_path / "terms.txt", terms)
