import numpy as np
import pytest

from measure import conditions, ideal, model, spectrum

STEP = 1.0 / conditions.LO_FREQUENCY / (2 * spectrum.POINTS_PER_LO_PERIOD)
WEIGHTS = {"8": 8, "4": 4, "2": 2, "1": 1}
DIP_POINTS = 39
PER_SAMPLE = conditions.LO_PER_SAMPLE * spectrum.POINTS_PER_LO_PERIOD


def ideal_terms(**changes):
    """A cell set with no error: exact weights, hard switching, no capacitance, no output conductance."""
    terms = {"vddo": 2.5, "r_load": 25.0, "c_out": 0.0, "v_out_ref": 2.375, "ut": 0.02569,
             "lo_amp": 3.0, "lo_edge": 0.0, "vlo_cm": 1.35, "vcas": 2.05,
             "t_switch_8": 0.0, "t_switch_1": 0.0, "t_steer_8": 0.0, "t_steer_1": 0.0,
             "t_switch_load": 0.0, "c_bias": 20e-12, "g_bias": 3e-3, "src_gm": 0.0}
    terms |= {f"dip_{name}_{point}": 0.0 for name in ("8", "1") for point in range(1, DIP_POINTS + 1)}
    for name, weight in WEIGHTS.items():
        terms |= {f"i_cell_{name}": weight * conditions.LSB_AMPS, f"lambda_{name}": 0.0,
                  f"i_bleed_{name}": weight * conditions.LSB_AMPS / 8, f"c_cs_{name}": 0.0,
                  f"ekv_is_{name}": weight * 1.0e-5, f"ekv_vt_{name}": 0.45, f"ekv_n_{name}": 1.3,
                  f"c_x_{name}": 0.0, f"cas_is_{name}": weight * 4.0e-5, f"cas_vt_{name}": 0.75, f"cas_n_{name}": 1.4,
                  f"c_kick_{name}": 0.0}
    terms |= changes
    return terms


def write(path, terms):
    path.write_text("".join(f"{name} {value:.12g}\n" for name, value in terms.items()))
    return path


def run(tmp_path, terms, codes, name="record"):
    return model.run(write(tmp_path / f"{name}.terms", terms), codes, tmp_path, name)


def zero_order_hold(codes, lambda_=0.0, binary_delay=0, terms=None, delays=None):
    """The same equations in numpy: each side's current held per sample, switched by a square LO.

    The binary cells switch binary_delay points late, and every cell delays[n] points late in sample n.
    """
    terms = terms or ideal_terms()
    per_lo, per_sample = spectrum.POINTS_PER_LO_PERIOD, PER_SAMPLE
    point = np.arange(len(codes) * per_sample)
    lo_high = point % per_lo < per_lo // 2
    late = np.zeros(len(point), dtype=int) if delays is None else np.asarray(delays)[point // per_sample]
    sample = np.where(point % per_sample < late, point // per_sample - 1, point // per_sample)
    thermometer = np.asarray(codes)[sample % len(codes)]
    binary = np.asarray(codes)[np.where(point % per_sample < late, sample, (point - binary_delay) // per_sample) % len(codes)]
    steered = (thermometer >> 3) * 8 + (binary & 7)
    lsb, bleed = conditions.LSB_AMPS, 63 * conditions.LSB_AMPS / 8
    side_p = np.where(lo_high, steered, 63 - steered) * lsb + bleed
    side_n = np.where(lo_high, 63 - steered, steered) * lsb + bleed
    gain, load = 1 + lambda_ * (terms["vddo"] - terms["v_out_ref"]), lambda_ * terms["r_load"]
    current_p, current_n = side_p * gain / (1 + load * side_p), side_n * gain / (1 + load * side_n)
    return -terms["r_load"] * (current_p - current_n)


# ideal cell set

def test_ideal_cells_give_the_ideal_quantizer_two_tone_imd3(tmp_path):
    values = run(tmp_path, ideal_terms(), conditions.TWO_TONE.codes())
    assert abs(model.imd3_dbc(values) - ideal.two_tone_imd3_dbc()) < 0.1




def test_ideal_cells_match_the_zero_order_hold_point_by_point(tmp_path):
    codes = conditions.TONE.codes()
    values = run(tmp_path, ideal_terms(), codes)
    assert np.max(np.abs(values - zero_order_hold(codes))) < 1e-6
    found, expected = spectrum.sidebands(values, conditions.TONE), ideal.levels(conditions.TONE)
    assert abs(found["sb1_dbm"] - expected["sb1_dbm"]) < 0.05
    assert abs(found["sb3_dbc"] - expected["sb3_dbc"]) < 0.1


# each term alone

def test_output_conductance_moves_imd3_as_its_equation_says(tmp_path):
    codes = conditions.TWO_TONE.codes()
    found = {}
    for lambda_ in (1.0, 2.0):
        terms = ideal_terms(**{f"lambda_{name}": lambda_ for name in WEIGHTS})
        values = run(tmp_path, terms, codes, f"lambda_{lambda_}")
        expected = model.imd3_dbc(zero_order_hold(codes, lambda_=lambda_))
        found[lambda_] = model.imd3_dbc(values)
        assert abs(found[lambda_] - expected) < 0.3
    assert ideal.two_tone_imd3_dbc() + 6 < found[1.0] < found[2.0] - 6


def test_binary_cells_late_move_imd3_as_the_held_waveform_says(tmp_path):
    codes = conditions.TWO_TONE.codes()
    # 16 points, a quarter LO period; the switch time sits half a step ahead of the point
    terms = ideal_terms(t_switch_1=(2 * 16 - 0.5) * STEP)
    values = run(tmp_path, terms, codes, "late")
    expected = zero_order_hold(codes, binary_delay=16)
    assert np.max(np.abs(values - expected)) < 1e-6
    assert model.imd3_dbc(values) > ideal.two_tone_imd3_dbc() + 1


def edge_delay(tmp_path, terms, name, codes, edge, capacitance, points=3 * conditions.LO_PER_SAMPLE * spectrum.POINTS_PER_LO_PERIOD):
    """Delay of the differential output behind the held waveform (capacitance set to 0) over one edge at point
    edge: the area between them, by the trapezoid rule from the edge, over the step. The charge that is still
    settling when the LO flips reaches the other output, so the difference is taken with the LO's sign."""
    values = run(tmp_path, terms, codes, name)
    held = run(tmp_path, terms | {f"{capacitance}_{weight}": 0.0 for weight in WEIGHTS}, codes, f"{name}_held")
    per_lo = spectrum.POINTS_PER_LO_PERIOD
    window = np.arange(edge, edge + points)
    sign = np.where(window % per_lo < per_lo // 2, 1.0, -1.0)
    difference = (values[window] - held[window]) * sign
    step = held[edge] - held[edge - 1]
    return -(np.sum(difference) - difference[0] / 2) * 2 * STEP / step


def transition_delay(tmp_path, terms, name):
    """The same over a full-scale data step a quarter LO period into a sample."""
    edge = 4 * conditions.LO_PER_SAMPLE * spectrum.POINTS_PER_LO_PERIOD + spectrum.POINTS_PER_LO_PERIOD // 4
    return edge_delay(tmp_path, terms, name, [0, 0, 0, 0, 63, 63, 63, 63], edge, "c_cs")


def moved_charge(terms, prefix, capacitance):
    """Charge that the nodes move when every cell's current comes or goes, c (vgs(cell + bleed) - vgs(bleed)),
    over the cell current."""
    def gate_drive(name, current):
        root = np.sqrt(current / terms[f"{prefix}_is_{name}"])
        return terms[f"{prefix}_vt_{name}"] + 2 * terms[f"{prefix}_n_{name}"] * terms["ut"] * np.log(np.expm1(root))

    count = {"8": 7, "4": 1, "2": 1, "1": 1}
    charge = sum(count[name] * terms[f"{capacitance}_{name}"] * (gate_drive(name, terms[f"i_cell_{name}"] + terms[f"i_bleed_{name}"])
                                                                 - gate_drive(name, terms[f"i_bleed_{name}"])) for name in WEIGHTS)
    return charge / sum(count[name] * terms[f"i_cell_{name}"] for name in WEIGHTS)


def expected_delay(terms):
    return moved_charge(terms, "ekv", "c_cs")


def ccs_terms(scale=1.0, bleed=1.0):
    # a square LO of 0.3 V per side, the data edge in the middle of its high half; 22 fF per LSB keeps the
    # settling several points long, so that the area is read well from the points
    terms = ideal_terms(lo_amp=0.3, t_switch_8=31.5 * STEP, t_switch_1=31.5 * STEP)
    for name, weight in WEIGHTS.items():
        terms[f"c_cs_{name}"] = scale * 22e-15 * weight
        terms[f"i_bleed_{name}"] *= bleed
    return terms


def test_common_source_charge_delays_the_output_by_its_equation(tmp_path):
    terms = ccs_terms()
    delay = transition_delay(tmp_path, terms, "ccs")
    assert delay == pytest.approx(expected_delay(terms), rel=0.07)
    assert transition_delay(tmp_path, ccs_terms(scale=2.0), "ccs2") == pytest.approx(2 * delay, rel=0.05)


def test_a_tenth_of_the_bleed_leaves_more_charge(tmp_path):
    terms = ccs_terms(bleed=0.1)
    delay = transition_delay(tmp_path, terms, "bleed")
    assert delay == pytest.approx(expected_delay(terms), rel=0.07)
    assert delay > 1.2 * expected_delay(ccs_terms())


def test_cascode_source_charge_delays_every_lo_edge_by_its_equation(tmp_path):
    # All cells steered to half a: each cascode source node carries cell and bleed current or the bleed alone,
    # and changes over at every LO edge. Slow cascodes and a large bleed keep both settlings several points long
    # and within the LO half period.
    terms = ideal_terms(lo_amp=0.3)
    for name, weight in WEIGHTS.items():
        terms |= {f"c_x_{name}": 30e-15 * weight, f"cas_is_{name}": 1e-5 * weight, f"i_bleed_{name}": terms[f"i_cell_{name}"] / 2}
    edge = 4 * conditions.LO_PER_SAMPLE * spectrum.POINTS_PER_LO_PERIOD
    delay = edge_delay(tmp_path, terms, "cascode", [63] * 8, edge, "c_x", points=spectrum.POINTS_PER_LO_PERIOD // 2)
    assert delay == pytest.approx(moved_charge(terms, "cas", "c_x"), rel=0.07)


def test_output_pole_lowers_the_sideband_by_its_response(tmp_path):
    codes = conditions.TONE.codes()
    capacitance = 1.0e-12
    plain = spectrum.sidebands(run(tmp_path, ideal_terms(), codes, "plain"), conditions.TONE)
    loaded = spectrum.sidebands(run(tmp_path, ideal_terms(c_out=capacitance), codes, "loaded"), conditions.TONE)
    frequency = conditions.LO_FREQUENCY + conditions.TONE.input_bin * conditions.SAMPLE_RATE / conditions.TONE.length
    response = -10 * np.log10(1 + (2 * np.pi * frequency * 25.0 * capacitance) ** 2)
    assert loaded["sb1_dbm"] - plain["sb1_dbm"] == pytest.approx(response, abs=0.05)


def dip_terms(g_bias=0.0):
    """A flat common-source dip of 0.1 V from 1.25 LO periods before each switch crossing to 0.75 after it,
    with ramps of three table points; 10 fF of kick per LSB into 10 pF, sources at 5 per volt."""
    terms = ideal_terms(src_gm=5.0, c_bias=10e-12, g_bias=g_bias)
    table = np.interp(np.arange(1, DIP_POINTS + 1), [0, 4, 36, 40], [0.0, -0.1, -0.1, 0.0])
    for name, weight in WEIGHTS.items():
        terms[f"c_kick_{name}"] = weight * 10e-15
    terms |= {f"dip_{name}_{point}": value for name in ("8", "1") for point, value in enumerate(table, start=1)}
    return terms


def test_source_gate_kick_moves_every_current_by_its_equation(tmp_path):
    codes = [0, 0, 0, 0, 63, 63, 63, 63]
    values = run(tmp_path, dip_terms(), codes, "kick")
    held = run(tmp_path, ideal_terms(), codes, "held")
    # every cell switches: vbsrc falls by 63 x 10 fF x 0.1 V / 10 pF, and each source's current by 5 / V of that
    expected = 1 - 5.0 * 63 * 10e-15 * 0.1 / 10e-12
    per_lo = spectrum.POINTS_PER_LO_PERIOD
    after, before = 4 * PER_SAMPLE + per_lo // 2, 4 * PER_SAMPLE - per_lo
    assert values[after] / held[after] == pytest.approx(expected, abs=1e-6)
    assert values[before] / held[before] == pytest.approx(expected, abs=1e-6)
    # with no driver the kick leaves nothing once the dip is over
    assert values[4 * PER_SAMPLE + 2 * per_lo] / held[4 * PER_SAMPLE + 2 * per_lo] == pytest.approx(1.0, abs=1e-9)


def test_source_gate_recovers_through_its_driver(tmp_path):
    codes = [0, 0, 0, 0, 63, 63, 63, 63]
    tau = 1e-9
    values = run(tmp_path, dip_terms(g_bias=10e-12 / tau), codes, "recover")
    held = run(tmp_path, ideal_terms(), codes, "held")
    # The node recovers during the dip, so that it overshoots by the part recovered once the dip is over, and the
    # sources run high; the dip lasts 2 LO periods and its ramps' centres 3/16 more.
    period = 1 / conditions.LO_FREQUENCY
    kick = 63 * 10e-15 * 0.1 / 10e-12
    point = 4 * PER_SAMPLE + 2 * spectrum.POINTS_PER_LO_PERIOD
    overshoot = kick * (1 - np.exp(-(2 + 3 / 16) * period / tau)) * np.exp(-(2 - 0.84) * period / tau)
    assert values[point] / held[point] - 1 == pytest.approx(5.0 * overshoot, rel=0.05)
    # then it decays with the node's time constant, 18 LO periods later in the middle of sample 6
    later = point + 18 * spectrum.POINTS_PER_LO_PERIOD
    assert values[later] / held[later] - 1 == pytest.approx(5.0 * overshoot * np.exp(-18 * period / tau), rel=0.05)


def test_switching_retimers_delay_every_crossing_by_their_count(tmp_path):
    # 0 -> 7 switches the three binary cells, 7 -> 63 and 56 -> 0 the seven thermometer cells, 63 -> 56 three
    codes = [0, 7, 63, 56]
    switching = [7, 3, 7, 3]
    # 4 steps (2 points) a switching retimer; the crossing sits half a step ahead of the point
    terms = ideal_terms(t_switch_load=4 * STEP, t_switch_8=-0.5 * STEP, t_switch_1=-0.5 * STEP)
    values = run(tmp_path, terms, codes, "load")
    expected = zero_order_hold(codes, delays=[2 * count for count in switching])
    assert np.max(np.abs(values - expected)) < 1e-6
    assert np.max(np.abs(values - zero_order_hold(codes))) > 0.01


# bad inputs

def test_a_missing_term_fails(tmp_path):
    terms = ideal_terms()
    del terms["c_cs_4"]
    with pytest.raises(model.ModelError):
        run(tmp_path, terms, [32] * 8)


def test_a_code_out_of_range_fails(tmp_path):
    with pytest.raises(model.ModelError):
        run(tmp_path, ideal_terms(), [32] * 7 + [64])


def test_a_garbled_terms_file_fails(tmp_path):
    path = tmp_path / "garbled.terms"
    path.write_text("vddo two point five\n")
    with pytest.raises(model.ModelError):
        model.run(path, [32] * 8, tmp_path, "garbled")
