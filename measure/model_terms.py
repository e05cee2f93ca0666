"""The real-number model's terms at one corner, from the cell and timing benches run at that corner.

Called by the model, agreement and high_tone benches, which signoff runs with SIGNOFF_HEADER and SIGNOFF_NETLIST
set. The decks are benches/model_cell.sp, benches/model_timing.sp and benches/model_source.sp.
"""

import os
import re
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import conditions, waveform
from .decks import SUBCKT, start, without

BENCHES = (Path("benches/model_cell.sp"), Path("benches/model_timing.sp"), Path("benches/model_source.sp"))
WEIGHTS = (8, 4, 2, 1)
# The model gives the weight-4 and weight-2 cells the switch timing of weight 1, because every retimer drives
# the same gate load (dummy gates on the binary cells).
TIMED_WEIGHTS = (8, 1)
LO_PERIOD = 1.0 / conditions.LO_FREQUENCY
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

# c_out scales the output capacitance of the four cells of model_cell.sp (15 LSB) by 63 / 15 to the whole array,
# since every cell's cascodes scale with its weight, and adds the schematic's 150 fF estimate for the output bus
ARRAY_SCALE = conditions.FULL_SCALE / sum(WEIGHTS)
OUTPUT_BUS = 150e-15

LO_SETTLED = 0.9e-9
EKV_FLOOR = 1e-6
EKV_LIMIT = 0.10
# the cascode fit spans the currents that the cascode sees in the cell, from a tenth of the bleed to the cell
# current plus bleed, and 0.15 V of vgs beyond
CASCODE_BLEED_SHARE = 0.1
CASCODE_ABOVE_ON = 0.15
# the deck hands operating-point voltages to its sweeps with six significant digits, so sweep ends are judged to 1 mV
SWEEP_SLACK = 1e-3

CELL_PRINTS = ["vout_ref", "vlo_cm", "vcas", "c_cells",
               *(f"{name}_{weight}" for weight in WEIGHTS for name in ("vcs", "vdrain", "vgs", "ccs", "cx"))]
CELL_CURRENTS = [f"{name}{weight}" for weight in WEIGHTS for name in ("ip", "in", "ivss")]
QUAD_COLUMNS = [f"{name}{weight}" for weight in WEIGHTS for name in ("vgsq", "idq")]
CASCODE_COLUMNS = [f"{name}{weight}" for weight in WEIGHTS for name in ("vgsc", "idc")]
TIMING_COLUMNS = ["lod", "lop", "lon", "ckd", "sw8", "sw1", "sp8", "sn8", "sp1", "sn1", "d8", "d1",
                  "ia8", "ib8", "ia1", "ib1", "src8", "src1"]
LOAD_COLUMNS = ["lop", "lon", "sw8", "sw1"]
# retimers that switch in model_timing's first run (weights 8 and 1) and in its second (all ten)
SWITCHING_ALONE, SWITCHING_ALL = 2, 10
SOURCE_PRINTS = ["i_cells", "g_bias", "gm_cells", "c_bias", *(f"ccs_{weight}" for weight in WEIGHTS)]
SOURCE_COLUMNS = ["pin", *(f"src{weight}" for weight in WEIGHTS)]
# model_source pulls each weight's common source down by 0.4 V, weight 8 first, one nanosecond apart
FORCE_START, FORCE_SPACING, FORCE_DEPTH = 0.2e-9, 1.0e-9, 0.4
# The common-source dip is tabulated every sixteenth of an LO period from 1.5 LO periods before the switch crossing
# to one after it. Its reference is the same LO phase three periods later, which takes out the LO ripple.
DIP_STEPS_PER_LO = 16
DIP_BEFORE, DIP_AFTER, DIP_REFERENCE = 1.5, 1.0, 3.0
DIP_LEAST = 1e-3
DIP_POINTS = int(round((DIP_BEFORE + DIP_AFTER) * DIP_STEPS_PER_LO)) - 1

TERMS = ["temp_c", "ut", "vddo", "r_load", "v_out_ref", "c_out", "lo_amp", "lo_edge", "vlo_cm",
         *(f"{name}_{weight}" for weight in TIMED_WEIGHTS
           for name in ("t_switch", "t_switch_rise", "t_switch_fall", "t_steer")),
         *(f"{name}_{weight}" for weight in WEIGHTS
           for name in ("i_cell", "lambda", "i_bleed", "c_cs", "vcs", "ekv_is", "ekv_vt", "ekv_n", "ekv_fit_err")),
         "vcas",
         *(f"{name}_{weight}" for weight in WEIGHTS
           for name in ("c_x", "vx", "cas_is", "cas_vt", "cas_n", "cas_fit_err")),
         "t_switch_load", "c_bias", "g_bias", "src_gm", *(f"c_kick_{weight}" for weight in WEIGHTS),
         *(f"c_cs_cell_{weight}" for weight in WEIGHTS),
         *(f"dip_depth_{weight}" for weight in TIMED_WEIGHTS),
         *(f"dip_{weight}_{point}" for weight in TIMED_WEIGHTS for point in range(1, DIP_POINTS + 1))]

BAD_LINE = re.compile(r"^\s*(error|fatal)\b|\berror:|timestep too small|simulation\(s\) aborted|\bfailed\b|"
                      r"no such (vector|variable)|not available or has zero length|\binvalid\b|singular matrix|"
                      r"transient op", re.IGNORECASE)
# A singular first Newton step hands over to gmin stepping, and failed gmin stepping to source stepping. Only a
# failure of that, or the transient operating point that would follow, is an error.
BENIGN_LINE = re.compile(r"^\s*warning: singular matrix:|gmin stepping failed", re.IGNORECASE)
PRINTED = re.compile(r"^(\w+) = (\S+)\s*$")


class TermError(RuntimeError):
    pass


# corner and netlist

def corner(header):
    """Temperature (C) and output rail (V) of the corner, from its header's .temp and .param vddo."""
    temperature = re.search(r"(?im)^\.temp\s+(\S+)\s*$", header)
    rail = re.search(r"(?im)^\.param\s+vddo\s*=\s*(\S+)\s*$", header)
    if not temperature or not rail:
        raise TermError("the corner's header has no .temp or no .param vddo")
    return float(temperature[1]), float(rail[1])


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


def sizes(netlist, cell, devices):
    """w, l and ng shared by the named devices of a cell, as written in its netlist."""
    text = re.sub(r"\n\+", " ", netlist)
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b", text)
    if not body:
        raise TermError(f"the netlist has no subcircuit {cell}")
    found = []
    for device in devices:
        line = re.search(rf"(?im)^{re.escape(device)}\s+(.*)$", body[0])
        if not line:
            raise TermError(f"{cell} has no device {device}")
        values = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[1])}
        if any(key not in values for key in ("w", "l", "ng")) or values.get("m", "1") != "1":
            raise TermError(f"{cell}.{device}: no w, l and ng, or m is not 1: {line[1]}")
        found.append((values["w"], values["l"], values["ng"]))
    if len(set(found)) != 1:
        raise TermError(f"{cell}: {', '.join(devices)} differ in size")
    return dict(zip(("w", "l", "ng"), found[0]))


def parameters(netlist):
    """The .param line that gives the decks the quad, cascode, switch and dummy sizes of the cells."""
    groups = {f"quad{weight}": (f"mixing_cell_w{weight}", ("XMqap", "XMqan", "XMqbp", "XMqbn")) for weight in WEIGHTS}
    groups |= {f"cascode{weight}": (f"mixing_cell_w{weight}", ("XMcasp", "XMcasn")) for weight in WEIGHTS}
    groups |= {f"switch{weight}": (f"mixing_cell_w{weight}", ("XMswa", "XMswb")) for weight in WEIGHTS}
    groups |= {f"dummy{weight}": (f"mixing_cell_w{weight}", ("XMdump", "XMdumn")) for weight in WEIGHTS[1:]}
    words = []
    for group, (cell, devices) in groups.items():
        words += [f"{group}_{key}={value}" for key, value in sizes(netlist, cell, devices).items()]
    return ".param " + " ".join(words)


def deck(bench, header_path, netlist_path, netlist, extra):
    """The run deck: the corner's header, the cells, the sizes and the bench without its title and cells."""
    body = without(bench.read_text().split("\n", 1)[1], SUBCKT.findall(netlist))
    return f"* {bench.stem}, run by measure.model_terms\n.include {header_path}\n.include {netlist_path}\n{extra}\n{body}"


# logs

def checked(name, log, code):
    """The log of a finished run, or an error naming its first bad line or its exit code."""
    bad = [line.strip() for line in log.split("\n") if BAD_LINE.search(line) and not BENIGN_LINE.search(line)]
    if code or bad:
        raise TermError(f"ngspice failed in the {name} run: {bad[0] if bad else 'exit ' + str(code)}")
    return log


def printed(log, names):
    """The values printed as 'name = value' in a log, each exactly once."""
    values = {}
    for line in log.split("\n"):
        match = PRINTED.match(line.strip())
        if match and match[1] in names:
            if match[1] in values:
                raise TermError(f"{match[1]} is printed twice")
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                raise TermError(f"{match[1]} is not a number: {match[2]}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise TermError(f"not printed: {', '.join(missing)}")
    if not all(np.isfinite(list(values.values()))):
        raise TermError("a printed value is not finite")
    return values


def cell_currents(step, side, other, ground):
    """Steered current, output conductance per ampere and bleed per half of one cell, from the output steps.

    side carries the cell current, other the opposite output, ground the cell's ground pin (both bleeds); each is
    sampled at the output steps step, which must hold a zero step.
    """
    step = np.asarray(step)
    middle = np.nonzero(np.abs(step) < 1e-9)[0]
    if len(middle) != 1 or len(step) < 3:
        raise TermError("the output steps hold no single zero step and two others")
    here = middle[0]
    bleed = ground[here] / 2
    current = side[here] + other[here] - ground[here]
    slope = np.polyfit(step, side, 1)[0]
    if current <= 0 or bleed <= 0 or side[here] <= other[here]:
        raise TermError(f"the cell current ({current:.4g} A) or a bleed ({bleed:.4g} A) is not positive, "
                        "or the current flows on the wrong side")
    return current, slope / side[here], bleed


def ekv_current(vgs, specific, threshold, slope, ut):
    return specific * np.logaddexp(0.0, (vgs - threshold) / (2 * slope * ut)) ** 2


def log_ekv_current(values, vgs, ut):
    """Log of ekv_current for values (log is, vt, n), without overflow far below threshold."""
    x = (vgs - values[1]) / (2 * values[2] * ut)
    soft = np.log(np.logaddexp(0.0, np.maximum(x, -30.0)))
    return values[0] + 2 * np.where(x < -30.0, x, soft)


def ekv_fit(vgs, current, ut):
    """is, vt and n of the EKV interpolation fitted on log current, and its worst relative error above 1 uA.

    Raises when that error passes EKV_LIMIT.
    """
    vgs, current = np.asarray(vgs, dtype=float), np.asarray(current, dtype=float)
    if len(vgs) < 5 or np.any(current <= 0):
        raise TermError("the sweep has too few points or a current that is not positive")
    log_current = np.log(current)
    top = vgs >= vgs.max() - 0.3 * (vgs.max() - vgs.min())
    gain, offset = np.polyfit(vgs[top], np.sqrt(current[top]), 1)
    threshold = -offset / gain if gain > 0 else float(np.median(vgs))
    best = None
    # three starting slopes, because the fit has a shallow valley between is, vt and n
    for slope in (1.0, 1.5, 2.5):
        log_specific = np.log(current[-1]) - 2 * np.log(np.logaddexp(0.0, (vgs[-1] - threshold) / (2 * slope * ut)))
        result = least_squares(lambda values: log_ekv_current(values, vgs, ut) - log_current,
                               [log_specific, threshold, slope],
                               bounds=([-80.0, -1.0, 0.5], [5.0, 2.0, 5.0]), x_scale=[1.0, 0.1, 0.1])
        if best is None or result.cost < best.cost:
            best = result
    specific, threshold, slope = np.exp(best.x[0]), best.x[1], best.x[2]
    judged = current > EKV_FLOOR
    if not np.any(judged):
        raise TermError("no point of the sweep carries more than 1 uA")
    error = float(np.max(np.abs(ekv_current(vgs[judged], specific, threshold, slope, ut) / current[judged] - 1)))
    if error > EKV_LIMIT:
        raise TermError(f"the EKV fit is {error * 100:.1f} % off, more than {EKV_LIMIT * 100:.0f} %")
    return specific, threshold, slope, error


def cascode_window(vgs, current, bleed, on_vgs):
    """The points of a cascode sweep from the last one below a tenth of the bleed to 0.15 V above the on vgs."""
    vgs, current = np.asarray(vgs, dtype=float), np.asarray(current, dtype=float)
    below = np.nonzero(current < CASCODE_BLEED_SHARE * bleed)[0]
    top = on_vgs + CASCODE_ABOVE_ON
    if not len(below) or vgs[-1] < top - SWEEP_SLACK or vgs[below[-1]] >= on_vgs:
        raise TermError(f"the sweep ({vgs[0]:.3f} to {vgs[-1]:.3f} V) does not reach from a tenth of the bleed "
                        f"to {top:.3f} V")
    inside = (np.arange(len(vgs)) >= below[-1]) & (vgs <= top + SWEEP_SLACK)
    return vgs[inside], current[inside]


def cell_terms(folder, log, ut):
    values = printed(log, CELL_PRINTS)
    steps = waveform.read(folder / "model_cell_dc", CELL_CURRENTS, scale="v-sweep")
    quad = waveform.read(folder / "model_cell_quad", QUAD_COLUMNS, scale="v-sweep")
    cascode = waveform.read(folder / "model_cell_cascode", CASCODE_COLUMNS, scale="v-sweep")
    terms = {"v_out_ref": values["vout_ref"], "c_out": values["c_cells"] * ARRAY_SCALE + OUTPUT_BUS,
             "vcas": values["vcas"]}
    for weight in WEIGHTS:
        current, conductance, bleed = cell_currents(steps["v-sweep"], steps[f"ip{weight}"], steps[f"in{weight}"],
                                                    steps[f"ivss{weight}"])
        try:
            specific, threshold, slope, error = ekv_fit(quad[f"vgsq{weight}"], quad[f"idq{weight}"], ut)
        except TermError as error:
            raise TermError(f"weight-{weight} quad device: {error}") from None
        terms.update({f"i_cell_{weight}": current, f"lambda_{weight}": conductance, f"i_bleed_{weight}": bleed,
                      f"c_cs_cell_{weight}": values[f"ccs_{weight}"], f"vcs_{weight}": values[f"vcs_{weight}"],
                      f"ekv_is_{weight}": specific, f"ekv_vt_{weight}": threshold, f"ekv_n_{weight}": slope,
                      f"ekv_fit_err_{weight}": error})
        drain = values[f"vdrain_{weight}"]
        try:
            window = cascode_window(cascode[f"vgsc{weight}"], cascode[f"idc{weight}"], bleed, values["vcas"] - drain)
            specific, threshold, slope, error = ekv_fit(*window, ut)
        except TermError as error:
            raise TermError(f"weight-{weight} cascode: {error}") from None
        terms.update({f"c_x_{weight}": values[f"cx_{weight}"], f"vx_{weight}": drain, f"cas_is_{weight}": specific,
                      f"cas_vt_{weight}": threshold, f"cas_n_{weight}": slope, f"cas_fit_err_{weight}": error})
    return terms


# timing

def mean_between(time, value, start, stop):
    """Time average of value from start to stop, steps of any length."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.trapezoid(values, points) / (stop - start))


def circular_mean(times, period):
    """Mean of times modulo period, taken on the circle so that 5 ps and period - 5 ps average to 0."""
    angle = np.angle(np.mean(np.exp(2j * np.pi * np.asarray(times) / period)))
    return float((angle / (2 * np.pi) * period) % period)


def lo_terms(time, plus, minus, start, period=LO_PERIOD):
    """Amplitude per side, 20 to 80 % edge of the difference, common level and rising-crossing phase of the LO.

    Everything is taken over the whole periods between the first and the last rising crossing after start.
    """
    difference = plus - minus
    rises = waveform.crossings(time, difference, 0.0, rising=True)
    rises = rises[rises >= start]
    if len(rises) < 3:
        raise waveform.WaveformError("fewer than two whole LO periods after the buffer has settled")
    spans = np.diff(rises)
    if np.any(np.abs(spans - period) > 0.1 * period):
        raise waveform.WaveformError(f"an LO period is {np.max(np.abs(spans - period)) * 1e12:.0f} ps off "
                                     f"{period * 1e12:.1f} ps")
    first, last = rises[0], rises[-1]
    amplitudes = []
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = (time >= begin) & (time <= end)
        amplitudes.append((np.max(plus[inside]) - np.min(plus[inside])) / 2)
    inside = (time >= first) & (time <= last)
    edges = edge_times(time[inside], difference[inside])
    return {"lo_amp": float(np.mean(amplitudes)), "lo_edge": float(np.mean(edges)),
            "vlo_cm": mean_between(time, (plus + minus) / 2, first, last),
            "phase": circular_mean(rises, period)}


def edge_times(time, value):
    """20 to 80 % times of every whole edge of value between its lowest and highest level."""
    low, high = np.min(value), np.max(value)
    middle, lower, upper = (low + high) / 2, low + 0.2 * (high - low), low + 0.8 * (high - low)
    edges = []
    for rising in (True, False):
        centres = waveform.crossings(time, value, middle, rising=rising)
        opposite = waveform.crossings(time, value, middle, rising=not rising)
        begins = waveform.crossings(time, value, lower if rising else upper, rising=rising)
        ends = waveform.crossings(time, value, upper if rising else lower, rising=rising)
        for centre in centres:
            before, after = begins[begins < centre], ends[ends > centre]
            if not len(before) or not len(after):
                continue
            begin, end = before[-1], after[0]
            if np.any((opposite > begin) & (opposite < end)):
                raise waveform.WaveformError(f"the edge at {centre * 1e9:.3f} ns turns back before it reaches 80 %")
            edges.append(end - begin)
    if not edges:
        raise waveform.WaveformError("no whole LO edge in the record")
    return np.array(edges)


def switch_delays(time, switch, phase, start, period=LO_PERIOD):
    """Delays of the rising and the falling crossings of a switch pair's gates after the LO's rising crossing."""
    delays = []
    for rising in (True, False):
        crossings = waveform.crossings(time, switch, 0.0, rising=rising)
        crossings = crossings[crossings >= start]
        if not len(crossings):
            raise waveform.WaveformError(f"no {'rising' if rising else 'falling'} switch crossing after "
                                         f"{start * 1e9:.2f} ns")
        delays.append(circular_mean((crossings - phase) % period, period))
    return delays[0], delays[1]


def steer_times(time, switch, side_a, side_b, start):
    """10 to 90 % times of the current steering side_a / (side_a + side_b) at each crossing of the gates."""
    total = side_a + side_b
    if np.any(total <= 0):
        raise waveform.WaveformError("the switch pair carries no current at some point: both switches off")
    share = side_a / total
    times = []
    for rising in (True, False):
        for crossing in waveform.crossings(time, switch, 0.0, rising=rising):
            if crossing < start:
                continue
            same = waveform.crossings(time, share, 0.5, rising=rising)
            other = waveform.crossings(time, share, 0.5, rising=not rising)
            centre = same[np.argmin(np.abs(same - crossing))] if len(same) else np.inf
            wrong = len(other) and np.min(np.abs(other - crossing)) < abs(centre - crossing)
            if wrong or abs(centre - crossing) > LO_PERIOD / 2:
                raise waveform.WaveformError(f"the current does not follow the gates at {crossing * 1e9:.3f} ns: "
                                             "a swapped side or sign")
            begins = waveform.crossings(time, share, 0.1 if rising else 0.9, rising=rising)
            ends = waveform.crossings(time, share, 0.9 if rising else 0.1, rising=rising)
            before, after = begins[begins < centre], ends[ends > centre]
            if not len(before) or not len(after):
                raise waveform.WaveformError(f"the steering at {centre * 1e9:.3f} ns is cut by the record")
            times.append(after[0] - before[-1])
    if not times:
        raise waveform.WaveformError(f"no switch crossing after {start * 1e9:.2f} ns")
    return np.array(times)


def dip_table(time, source, crossings, start, period=LO_PERIOD):
    """The common source below its level, averaged over the switch crossings after start, at DIP_POINTS points.

    The points run every 1/DIP_STEPS_PER_LO LO period from DIP_BEFORE periods before each crossing to DIP_AFTER
    after it, ends excluded. The level at each point is the source at the same LO phase DIP_REFERENCE periods
    later, and the ends are brought to zero by a straight line.
    """
    offsets = (np.arange(DIP_POINTS + 2) / DIP_STEPS_PER_LO - DIP_BEFORE) * period
    rows = []
    for crossing in crossings:
        grid = crossing + offsets
        if grid[0] < start or grid[-1] + DIP_REFERENCE * period > time[-1]:
            continue
        row = np.interp(grid, time, source) - np.interp(grid + DIP_REFERENCE * period, time, source)
        rows.append(row - np.linspace(row[0], row[-1], len(row)))
    if not rows:
        raise waveform.WaveformError("no switch crossing with a settled common source before and after it")
    table = np.mean(rows, axis=0)[1:-1]
    # a pair never hands its current over without both switches partly off, so a flat node is the wrong one
    if np.min(table) > -DIP_LEAST:
        raise waveform.WaveformError("the common source does not dip at the switch crossing")
    return table


def load_delay(first, second, switching=(SWITCHING_ALONE, SWITCHING_ALL)):
    """Switch crossing delay per retimer that switches on the same ck2 edge, from the two runs' switch times."""
    return float(np.mean([(second[name] - first[name]) for name in first]) / (switching[1] - switching[0]))


def switch_times(record):
    time = record["time"]
    lo = lo_terms(time, record["lop"], record["lon"], LO_SETTLED)
    found = {}
    for weight in TIMED_WEIGHTS:
        rise, fall = switch_delays(time, record[f"sw{weight}"], lo["phase"], LO_SETTLED)
        found[weight] = (rise, fall, circular_mean([rise, fall], LO_PERIOD))
    return lo, found


def timing_terms(folder):
    record = waveform.read(folder / "model_timing", TIMING_COLUMNS)
    loaded = waveform.read(folder / "model_timing_load", LOAD_COLUMNS)
    time = record["time"]
    lo, switched = switch_times(record)
    terms = {name: lo[name] for name in ("lo_amp", "lo_edge", "vlo_cm")}
    for weight in TIMED_WEIGHTS:
        switch = record[f"sw{weight}"]
        rise, fall, mean = switched[weight]
        steer = steer_times(time, switch, record[f"ia{weight}"], record[f"ib{weight}"], LO_SETTLED)
        terms.update({f"t_switch_{weight}": mean, f"t_switch_rise_{weight}": rise,
                      f"t_switch_fall_{weight}": fall, f"t_steer_{weight}": float(np.mean(steer))})
        crossings = waveform.crossings(time, switch, 0.0)
        table = dip_table(time, record[f"src{weight}"], crossings, LO_SETTLED)
        terms[f"dip_depth_{weight}"] = float(-np.min(table))
        terms.update({f"dip_{weight}_{point}": float(value) for point, value in enumerate(table, start=1)})
    _, switched_all = switch_times(loaded)
    terms["t_switch_load"] = load_delay({weight: switched[weight][2] for weight in TIMED_WEIGHTS},
                                        {weight: switched_all[weight][2] for weight in TIMED_WEIGHTS})
    return terms


# sources and vbsrc

def coupled_charge(time, current, level, start, depth):
    """Charge into the pinned vbsrc while one common source is pulled from its level at start to depth below it.

    current is the pin's ammeter, which reads the charge leaving vbsrc as positive.
    """
    before = np.nonzero(time <= start)[0]
    if not len(before):
        raise waveform.WaveformError(f"no point before the pull at {start * 1e9:.2f} ns")
    first = before[-1]
    target = level[first] - depth
    below = np.nonzero((np.arange(len(time)) > first) & (level <= target))[0]
    if not len(below):
        raise waveform.WaveformError(f"the common source is not pulled {depth:.3f} V down after {start * 1e9:.2f} ns")
    end = below[0]
    steps = np.diff(time[first:end + 1]) * (current[first + 1:end + 1] + current[first:end]) / 2
    charge = -np.concatenate(([0.0], np.cumsum(steps)))
    # the charge where the level passes depth, between the last two points
    share = (level[end - 1] - target) / (level[end - 1] - level[end])
    return float(charge[-2] + share * (charge[-1] - charge[-2]))


def source_terms(folder, log, depths):
    """vbsrc's node, the sources' transconductance per ampere, each weight's coupling over its dip depth and
    each weight's quad common-source capacitance, all on the array as built."""
    values = printed(log, SOURCE_PRINTS)
    record = waveform.read(folder / "model_source", SOURCE_COLUMNS)
    if values["i_cells"] <= 0 or values["c_bias"] <= 0 or values["g_bias"] <= 0:
        raise TermError("the sources carry no current, or vbsrc has no capacitance or no driver")
    if min(values[f"ccs_{weight}"] for weight in WEIGHTS) <= 0:
        raise TermError("a quad common-source node reads no capacitance")
    terms = {"c_bias": values["c_bias"], "g_bias": values["g_bias"], "src_gm": values["gm_cells"] / values["i_cells"]}
    terms |= {f"c_cs_{weight}": values[f"ccs_{weight}"] for weight in WEIGHTS}
    for index, weight in enumerate(WEIGHTS):
        depth = depths[weight]
        if not 0 < depth < FORCE_DEPTH:
            raise TermError(f"a weight-{weight} dip of {depth:.3f} V lies outside the 0 to {FORCE_DEPTH} V that "
                            "model_source pulls")
        start = FORCE_START + index * FORCE_SPACING
        charge = coupled_charge(record["time"], record["pin"], record[f"src{weight}"], start, depth)
        terms[f"c_kick_{weight}"] = charge / depth
    return terms


# terms

def run(folder, header_path, netlist_path):
    """The decks in folder, one after the other so that the bench takes one core as signoff assumes; their
    checked logs by name."""
    netlist = Path(netlist_path).read_text(errors="replace")
    extra = parameters(netlist)
    logs = {}
    for bench in BENCHES:
        name, process = start(folder, bench.stem, deck(bench, header_path, netlist_path, netlist, extra))
        code = process.wait()
        logs[name] = checked(name, (folder / f"{name}.log").read_text(errors="replace"), code)
    return logs


def terms(folder):
    """The model's terms at the corner of $SIGNOFF_HEADER, from both decks run in folder."""
    folder = Path(folder)
    header_path, netlist_path = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    temp_c, vddo = corner(Path(header_path).read_text(errors="replace"))
    ut = thermal_voltage(temp_c)
    logs = run(folder, header_path, netlist_path)
    found = {"temp_c": temp_c, "ut": ut, "vddo": vddo, "r_load": conditions.LOAD_OHMS}
    found.update(cell_terms(folder / "model_cell", logs["model_cell"], ut))
    found.update(timing_terms(folder / "model_timing"))
    # the binary cells take the weight-1 cell's dip, as they take its timing
    depths = {weight: found[f"dip_depth_{8 if weight == 8 else 1}"] for weight in WEIGHTS}
    found.update(source_terms(folder / "model_source", logs["model_source"], depths))
    return found


def write(path, found):
    """One 'name value' line a term, in TERMS order."""
    lines = []
    for name in TERMS:
        value = float(found[name])
        if not np.isfinite(value):
            raise TermError(f"{name} is not finite")
        lines.append(f"{name} {value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")
