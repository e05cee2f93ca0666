import numpy as np
import pytest

from measure import model_terms, waveform

PERIOD = model_terms.LO_PERIOD
UT = model_terms.thermal_voltage(27.0)
CASCODE = "XMcasp outp vcas xp vss sg13_hv_nmos w=120u l=0.45u ng=12 m=1"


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


def cell_netlist(weight, quad="w=11.2u l=0.13u ng=8", other=None, dummies=True, cascode=CASCODE):
    lines = [f".subckt mixing_cell_w{weight} dp dn lop lon src vbbleed vcas outp outn vss",
             *([cascode] if cascode else []),
             "XMcasn outn vcas xn vss sg13_hv_nmos w=120u l=0.45u ng=12 m=1",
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
    assert "cascode8_w=120u cascode8_l=0.45u cascode8_ng=12" in line


def test_cascode_size_comes_from_its_own_line_with_continuation():
    cascode = "XMcasp outp vcas xp vss sg13_hv_nmos\n+ w=120u l=0.45u\n+ ng=12 m=1"
    netlist = cell_netlist(8) + cell_netlist(4, cascode=cascode) + cell_netlist(2) + cell_netlist(1)
    assert "cascode4_w=120u cascode4_l=0.45u cascode4_ng=12" in model_terms.parameters(netlist)


def test_missing_or_unequal_cascode_fails():
    netlist = "".join(cell_netlist(weight, cascode=None if weight == 2 else CASCODE) for weight in (8, 4, 2, 1))
    with pytest.raises(model_terms.TermError, match="mixing_cell_w2 has no device XMcasp"):
        model_terms.parameters(netlist)
    smaller = CASCODE.replace("w=120u", "w=60u")
    netlist = "".join(cell_netlist(weight, cascode=smaller if weight == 8 else CASCODE) for weight in (8, 4, 2, 1))
    with pytest.raises(model_terms.TermError, match="differ"):
        model_terms.parameters(netlist)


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


def test_cascode_window_runs_from_a_tenth_of_the_bleed_to_above_the_on_vgs():
    vgs = 1.06 + np.arange(-0.6, 0.2001, 0.01)
    current = model_terms.ekv_current(vgs, 55e-6, 0.79, 1.14, UT)
    bleed = 133e-6
    window, inside = model_terms.cascode_window(vgs, current, bleed, 1.06)
    assert inside[0] < bleed / 10 <= inside[1]
    assert window[-1] == pytest.approx(1.21, abs=1e-9)
    assert np.all(np.diff(window) > 0)
    short = model_terms.cascode_window(vgs - 2e-6, current, bleed, 1.06)[0]
    assert len(short) == len(window)


def test_cascode_sweep_that_misses_either_end_fails():
    vgs = 1.06 + np.arange(-0.6, 0.2001, 0.01)
    current = model_terms.ekv_current(vgs, 55e-6, 0.79, 1.14, UT)
    with pytest.raises(model_terms.TermError, match="tenth of the bleed"):
        model_terms.cascode_window(vgs[40:], current[40:], 133e-6, 1.06)
    with pytest.raises(model_terms.TermError, match="tenth of the bleed"):
        model_terms.cascode_window(vgs[:70], current[:70], 133e-6, 1.06)


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in rows))


def cell_record(folder, vcas=2.12, vdrain=1.06):
    """A model_cell run folder and its log: ideal mid-scale cells and EKV quad and cascode devices."""
    folder.mkdir(parents=True, exist_ok=True)
    step = np.array([-0.1, 0.0, 0.1])
    sweep, cascode_sweep = np.arange(-0.6, 0.2001, 0.01), np.arange(-0.6, 0.1501, 0.01)
    steps, quad, cascode = {"v-sweep": step}, {"v-sweep": sweep}, {"v-sweep": cascode_sweep}
    lines = ["vout_ref = 2.375", "vlo_cm = 1.23", f"vcas = {vcas}", "c_cells = 9.66e-14"]
    for weight in model_terms.WEIGHTS:
        cell, bleed = weight * 127e-6, weight * 127e-6 / 8
        steps |= {f"ip{weight}": (cell + bleed) * (1 + 1e-4 * step), f"in{weight}": np.full(3, bleed),
                  f"ivss{weight}": np.full(3, 2 * bleed)}
        quad |= {f"vgsq{weight}": 0.908 + sweep,
                 f"idq{weight}": model_terms.ekv_current(0.908 + sweep, weight * 3.4e-6, 0.49, 1.27, UT)}
        vgs = vcas - vdrain + cascode_sweep
        cascode |= {f"vgsc{weight}": vgs, f"idc{weight}": model_terms.ekv_current(vgs, weight * 6.8e-6, 0.79, 1.14, UT)}
        lines += [f"vcs_{weight} = 0.6225", f"vdrain_{weight} = {vdrain}", f"vgs_{weight} = 0.908",
                  f"ccs_{weight} = {weight * 5e-15}", f"cx_{weight} = {weight * 11e-15}"]
    write_table(folder / "model_cell_dc", steps)
    write_table(folder / "model_cell_quad", quad)
    write_table(folder / "model_cell_cascode", cascode)
    return "\n".join(lines) + "\n"


def test_cell_record_gives_the_cascode_terms(tmp_path):
    log = cell_record(tmp_path)
    terms = model_terms.cell_terms(tmp_path, log, UT)
    assert terms["vcas"] == 2.12
    for weight in model_terms.WEIGHTS:
        assert terms[f"c_x_{weight}"] == pytest.approx(weight * 11e-15, rel=1e-12)
        assert terms[f"vx_{weight}"] == 1.06
        assert terms[f"cas_is_{weight}"] == pytest.approx(weight * 6.8e-6, rel=0.01)
        assert terms[f"cas_vt_{weight}"] == pytest.approx(0.79, abs=0.005)
        assert terms[f"cas_n_{weight}"] == pytest.approx(1.14, rel=0.01)
        assert terms[f"cas_fit_err_{weight}"] < 1e-3
        assert terms[f"ekv_vt_{weight}"] == pytest.approx(0.49, abs=0.005)


def renamed_column(lines):
    lines[0] = lines[0].replace(" idc1", " idc")


def garbled_value(lines):
    words = lines[5].split()
    lines[5] = " ".join(words[:-1] + [words[-1].replace("e", ".5e")])


@pytest.mark.parametrize("change", [renamed_column, garbled_value])
def test_missing_or_garbled_cascode_column_fails(tmp_path, change):
    log = cell_record(tmp_path)
    path = tmp_path / "model_cell_cascode"
    lines = path.read_text().split("\n")
    change(lines)
    path.write_text("\n".join(lines))
    with pytest.raises(waveform.WaveformError, match="model_cell_cascode.*(no column idc1|not a row of numbers)"):
        model_terms.cell_terms(tmp_path, log, UT)


@pytest.mark.parametrize("name", ["cx_1", "vcas"])
def test_missing_or_garbled_cascode_print_fails(tmp_path, name):
    log = cell_record(tmp_path)
    with pytest.raises(model_terms.TermError, match=name):
        model_terms.cell_terms(tmp_path, log.replace(f"{name} = ", f"{name}x = "), UT)
    with pytest.raises(model_terms.TermError, match=name):
        model_terms.cell_terms(tmp_path, log.replace(f"{name} = ", f"{name} = 1.0.0"), UT)


def test_cascode_file_that_is_missing_fails(tmp_path):
    log = cell_record(tmp_path)
    (tmp_path / "model_cell_cascode").unlink()
    with pytest.raises(waveform.WaveformError, match="no such waveform file"):
        model_terms.cell_terms(tmp_path, log, UT)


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


# common-source dip, ck2 load and vbsrc

def dip_record(depth=0.15, ripple=0.02, crossings=(2.0e-9, 5.27e-9), stop=7.0e-9):
    """A common source at 0.39 V with an LO ripple at twice the LO, dipping in a triangle of depth and 100 ps
    half-width centred 40 ps after each crossing."""
    time = np.arange(0, stop, 1e-12)
    level = 0.39 + ripple * np.sin(4 * np.pi * time / PERIOD)
    for crossing in crossings:
        level -= depth * np.clip(1 - np.abs(time - crossing - 40e-12) / 100e-12, 0, None)
    return time, level


def test_dip_table_gives_back_the_dip_without_the_ripple():
    time, level = dip_record()
    crossings = np.array([2.0e-9, 5.27e-9])
    table = model_terms.dip_table(time, level, crossings, 0.9e-9)
    offsets = (np.arange(1, model_terms.DIP_POINTS + 1) / model_terms.DIP_STEPS_PER_LO - model_terms.DIP_BEFORE) * PERIOD
    expected = -0.15 * np.clip(1 - np.abs(offsets - 40e-12) / 100e-12, 0, None)
    assert np.max(np.abs(table - expected)) < 1e-3


def test_dip_table_skips_a_crossing_without_its_reference():
    # the second crossing's reference three LO periods later lies past the run's end
    time, level = dip_record(crossings=(2.0e-9, 5.27e-9), stop=6.0e-9)
    one = model_terms.dip_table(time, level, np.array([2.0e-9, 5.27e-9]), 0.9e-9)
    assert np.allclose(one, model_terms.dip_table(time, level, np.array([2.0e-9]), 0.9e-9))
    with pytest.raises(waveform.WaveformError, match="settled"):
        model_terms.dip_table(time, level, np.array([5.27e-9]), 0.9e-9)


def test_common_source_that_does_not_dip_fails():
    time, level = dip_record(depth=0.0)
    with pytest.raises(waveform.WaveformError, match="does not dip"):
        model_terms.dip_table(time, level, np.array([2.0e-9]), 0.9e-9)


def test_load_delay_is_the_change_per_added_retimer_in_either_order():
    alone, loaded = {8: 320e-12, 1: 331e-12}, {8: 323.2e-12, 1: 334.4e-12}
    assert model_terms.load_delay(alone, loaded) == pytest.approx(0.4e-12, rel=1e-9)
    assert model_terms.load_delay(loaded, alone) == pytest.approx(-0.4e-12, rel=1e-9)


def pull_record(capacitance=150e-15, knee=None):
    """The source bench's pull: each weight's common source from 0.386 V down 0.4 V and back, one after the other,
    coupled into the pinned vbsrc by weight/8 of capacitance; the pin's ammeter reads c dv/dt."""
    time = np.arange(0, 4.2e-9, 5e-12)
    record = {"time": time}
    pin = np.zeros_like(time)
    for index, weight in enumerate(model_terms.WEIGHTS):
        start = model_terms.FORCE_START + index * model_terms.FORCE_SPACING
        level = 0.386 - np.interp(time, [start, start + 0.4e-9, start + 0.6e-9, start + 0.8e-9], [0, 0.4, 0.4, 0],
                                  left=0, right=0)
        record[f"src{weight}"] = level
        pin += capacitance * weight / 8 * np.gradient(level, time)
    record["pin"] = pin
    return record


def source_log(**changes):
    values = {"i_cells": 7.87e-3, "g_bias": 2.83e-3, "gm_cells": 53.9e-3, "c_bias": 21.6e-12,
              "ccs_8": 49.4e-15, "ccs_4": 25.0e-15, "ccs_2": 13.1e-15, "ccs_1": 8.7e-15} | changes
    return "".join(f"{name} = {value:.6e}\n" for name, value in values.items() if value is not None)


def test_source_terms_read_the_coupled_charge_and_the_node(tmp_path):
    write_table(tmp_path / "model_source", pull_record())
    depths = {8: 0.15, 4: 0.14, 2: 0.14, 1: 0.14}
    terms = model_terms.source_terms(tmp_path, source_log(), depths)
    for weight in model_terms.WEIGHTS:
        assert terms[f"c_kick_{weight}"] == pytest.approx(150e-15 * weight / 8, rel=0.02)
    assert terms["src_gm"] == pytest.approx(53.9e-3 / 7.87e-3, rel=1e-6)
    assert terms["c_bias"] == pytest.approx(21.6e-12) and terms["g_bias"] == pytest.approx(2.83e-3)
    assert terms["c_cs_1"] == pytest.approx(8.7e-15)


def test_coupled_charge_follows_a_capacitance_that_grows_below_its_level():
    time = np.arange(0, 1.2e-9, 1e-12)
    level = 0.386 - np.interp(time, [0.2e-9, 0.6e-9], [0, 0.4], left=0, right=0.4)
    # 100 fF, and 300 fF more once the level is 0.1 V down: 0.2 V down holds 20 + 30 fC
    capacitance = 100e-15 + 300e-15 * (0.386 - level > 0.1)
    pin = capacitance * np.gradient(level, time)
    assert model_terms.coupled_charge(time, pin, level, 0.2e-9, 0.2) == pytest.approx(50e-15, rel=0.02)
    assert model_terms.coupled_charge(time, pin, level, 0.2e-9, 0.05) == pytest.approx(5e-15, rel=0.02)


def test_dip_deeper_than_the_pull_fails(tmp_path):
    write_table(tmp_path / "model_source", pull_record())
    with pytest.raises(model_terms.TermError, match="outside"):
        model_terms.source_terms(tmp_path, source_log(), {8: 0.45, 4: 0.14, 2: 0.14, 1: 0.14})


@pytest.mark.parametrize("changes", [{"c_bias": None}, {"c_bias": 0.0}, {"ccs_4": -1e-15}])
def test_missing_or_impossible_source_print_fails(tmp_path, changes):
    write_table(tmp_path / "model_source", pull_record())
    with pytest.raises(model_terms.TermError):
        model_terms.source_terms(tmp_path, source_log(**changes), {8: 0.15, 4: 0.14, 2: 0.14, 1: 0.14})


def test_source_record_without_a_pull_fails(tmp_path):
    record = pull_record()
    record["src2"] = np.full_like(record["time"], 0.386)
    write_table(tmp_path / "model_source", record)
    with pytest.raises(waveform.WaveformError, match="not pulled"):
        model_terms.source_terms(tmp_path, source_log(), {8: 0.15, 4: 0.14, 2: 0.14, 1: 0.14})
