"""Capture, retiming and switch timing of the lo_divider bench, over its four start cases."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import timing, waveform  # noqa: E402

LO_PERIOD = 409.8e-12
SAMPLE = 8 * LO_PERIOD
HALF = LO_PERIOD / 2

# tt places the switch transition 205 to 410 ps after the quad-gate LO crossing that launches its ck2 edge
WINDOW = (HALF, 2 * HALF)

CASES = ("00", "01", "10", "11")
NAMES = ["lod", "cpd", "mad", "ckd", "ld0", "ld9", "mq0", "mq9", "sw0", "sw9", "lo8", "run", "d0", "d9",
         "mb0", "ckb0", "mb9", "ckb9", "sp0", "src0", "idd"]


def last_before(times, t):
    earlier = times[times < t]
    return earlier[-1] if len(earlier) else None


def first_after(times, t):
    later = times[times > t]
    return later[0] if len(later) else None


def latch_slack(w, vdd, cell, t_captures):
    """Setup from the master node's last change to the lo8 fall, hold from the inverted clock's rise to the next d change."""
    t = w["time"]
    master = waveform.crossings(t, w[f"mb{cell}"], vdd / 2)
    clock_b = waveform.crossings(t, w[f"ckb{cell}"], vdd / 2, rising=True)
    data = waveform.crossings(t, w[f"d{cell}"], vdd / 2)
    setup, hold = [], []
    for capture in t_captures:
        settled = last_before(master, capture)
        if settled is not None:
            setup.append(capture - settled)
        closed = first_after(clock_b, capture)
        change = first_after(data, capture)
        if closed is not None and change is not None:
            hold.append(change - closed)
    return setup, hold


def retiming_slack(w, cell, t_first_capture):
    """Setup from the master's output crossing to the next falling ck2 edge, hold from the edge before to the latch output change."""
    t = w["time"]
    edges = waveform.crossings(t, w["ckd"], 0.0, rising=False)
    changes = waveform.crossings(t, w[f"ld{cell}"])
    master = waveform.crossings(t, w[f"mq{cell}"])
    setup, hold = [], []
    for change in changes[changes > t_first_capture]:
        settled = first_after(master, change)
        closing = first_after(edges, settled) if settled is not None else None
        previous = last_before(edges, change)
        if closing is not None:
            setup.append(closing - settled)
        if previous is not None:
            hold.append(change - previous)
    return setup, hold


def switch_timing(w, cell, t_first_capture):
    """Distance of each switch crossing from the nearest LO crossing, and its delay from the launching LO crossing."""
    t = w["time"]
    lo = waveform.crossings(t, w["lod"])
    cp = waveform.crossings(t, w["cpd"])
    ma = waveform.crossings(t, w["mad"])
    edges = waveform.crossings(t, w["ckd"], 0.0, rising=False)
    margins, delays = [], []
    for switch in waveform.crossings(t, w[f"sw{cell}"]):
        if switch < t_first_capture:
            continue
        place = np.searchsorted(lo, switch)
        if place == 0 or place == len(lo):
            raise waveform.WaveformError(f"no LO crossing on both sides of the switch crossing at {switch * 1e9:.3f} ns")
        margins.append(min(switch - lo[place - 1], lo[place] - switch))
        edge = last_before(edges, switch)
        toggle = last_before(ma, edge)
        launch = last_before(cp, toggle)
        delays.append(switch - first_after(lo, launch))
    return margins, delays


def lo8_check(w, vdd):
    t, lo8 = w["time"], w["lo8"]
    run = waveform.crossings(t, w["run"], vdd / 2, rising=True)[0]
    rises = waveform.crossings(t, lo8, vdd / 2, rising=True)
    falls = waveform.crossings(t, lo8, vdd / 2, rising=False)
    ok = len(rises) >= 1 and len(falls) >= 1 and rises[0] > run and falls[0] > rises[0]
    if ok:
        ok = abs(falls[0] - rises[0] - SAMPLE / 2) < 0.1 * SAMPLE
        ok = ok and np.max(lo8[t > rises[0]]) > 0.9 * vdd and np.min(lo8[t > falls[0]]) < 0.1 * vdd
        ok = ok and np.max(lo8[t < run]) < 0.1 * vdd
        if len(rises) > 1:
            ok = ok and abs(rises[1] - rises[0] - SAMPLE) < 30e-12
    return ok, (rises[0] if len(rises) else np.nan), run


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    capture, retime, margins, delays, idd = [], [], [], [], []
    setup_latch, hold_latch, setup_retimer, hold_retimer = [], [], [], []
    lo8_ok, preset_ok, starts, swing, cross_level, src_low, src_dip = True, True, {}, [], [], [], []
    for case in CASES:
        w = waveform.read(folder / f"lo_divider_{case}", NAMES)
        t = w["time"]
        ok, start, run = lo8_check(w, vdd)
        lo8_ok = lo8_ok and ok
        starts[case] = start - run
        captures = waveform.crossings(t, w["lo8"], vdd / 2, rising=False)
        if len(captures) == 0:
            raise waveform.WaveformError(f"case {case}: lo8 never falls")
        first = captures[0]

        # preset to code 32 holds from the pd release to the first capture, latches and retimers
        hold_span = (t > 0.6e-9) & (t < first)
        preset_ok = preset_ok and np.min(w["ld0"][hold_span]) > 0.5 * vdd and np.max(w["ld9"][hold_span]) < -0.5 * vdd
        settled = (t > 1.0e-9) & (t < first)
        preset_ok = preset_ok and np.min(w["sw0"][settled]) > 0.3 and np.max(w["sw9"][settled]) < -0.3

        for cell in (0, 9):
            s, h = latch_slack(w, vdd, cell, captures)
            setup_latch += s
            hold_latch += h
            s, h = retiming_slack(w, cell, first)
            setup_retimer += s
            hold_retimer += h
            m, d = switch_timing(w, cell, first)
            margins += m
            delays += d

        # switch gate swing of cell 0 after its transition, the level at which the pair crosses, and how far
        # the pair's common source falls while both switches are partly off. The fall is taken from the settled
        # level before the latch output changes, since the gates can already move in the half-period before the
        # transition and a level taken there understates the fall.
        launches = waveform.crossings(t, w["ld0"])
        for switch in waveform.crossings(t, w["sw0"]):
            if switch > first:
                cross_level.append(np.interp(switch, t, w["sp0"]))
                after = (t > switch + 0.25e-9) & (t < switch + 0.4e-9)
                swing.append(abs(np.mean(w["sw0"][after])))
                near = (t > switch - 0.1e-9) & (t < switch + 0.2e-9)
                src_low.append(np.min(w["src0"][near]))
                launch = last_before(launches, switch)
                if launch is None:
                    raise waveform.WaveformError(f"case {case}: no latch output change before the switch crossing at {switch * 1e9:.3f} ns")
                src_dip.append(timing.source_dip(t, w["src0"], launch, switch, 2 * LO_PERIOD))
        last = t > t[-1] - SAMPLE
        idd.append(np.mean(w["idd"][last]))

    for state in ("0", "1"):
        step = starts[state + "1"] + 2 * LO_PERIOD - starts[state + "0"]
        if abs(step - 2 * LO_PERIOD) > 30e-12:
            lo8_ok = False

    if not (setup_latch and hold_latch and setup_retimer and hold_retimer and margins):
        raise waveform.WaveformError("a capture, retiming or switch crossing is missing from the record")
    capture_slack = min(min(setup_latch), min(hold_latch))
    retimer_slack = min(min(setup_retimer), min(hold_retimer))
    window = min(min(d - WINDOW[0] for d in delays), min(WINDOW[1] - d for d in delays))
    figures = {
        "capture_slack_ps": capture_slack * 1e12,
        "capture_setup_ps": min(setup_latch) * 1e12,
        "capture_hold_ps": min(hold_latch) * 1e12,
        "retimer_slack_ps": retimer_slack * 1e12,
        "retimer_setup_ps": min(setup_retimer) * 1e12,
        "retimer_hold_ps": min(hold_retimer) * 1e12,
        "switch_margin_ps": min(margins) * 1e12,
        "switch_window_ps": window * 1e12,
        "switch_delay_min_ps": min(delays) * 1e12,
        "switch_delay_max_ps": max(delays) * 1e12,
        "switch_swing_v": min(swing),
        "switch_cross_v": min(cross_level),
        "switch_source_min_v": min(src_low),
        "switch_source_dip_v": max(src_dip),
        "lo8_start_cycles": min(starts.values()) / (2 * LO_PERIOD),
        "lo8_ok": int(lo8_ok),
        "preset_ok": int(preset_ok),
        "idd_ma": np.mean(idd) * 1e3,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
