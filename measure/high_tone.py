"""The high_tone bench: the whole circuit on the high tone, then the model on the same codes at the same corner.

Run by signoff as a command bench, with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set. The circuit runs
benches/high_tone.sp (the tone deck with the high tone's codes), the block benches give the model's terms, and
the model runs the same record.

    python3 -m measure.high_tone
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import conditions, decks, model, model_terms, own, settled, spectrum, stimulus, waveform
from .tone import SWITCH_PAIRS

DECK = Path("benches/high_tone.sp")
HIGH = conditions.HIGH_TONE
# An ideal whose codes change a quarter LO period from the circuit's reads -77 dBc on this record, so below
# -73 dBc the model's own product says more about the ideal's data phase than about the model.
MODEL_FLOOR_DBC = -73.0
# the model's switch timing terms that stand for the circuit's switch pairs sw0 (weight 8) and sw9 (weight 1)
MODEL_SWITCHES = ("t_switch_8", "t_switch_1")


def circuit_figures(path, lead_in=stimulus.LEAD_IN_SAMPLES):
    data = waveform.read(path, ["outd", "lod", *SWITCH_PAIRS])
    start, stop = stimulus.record_window(HIGH, lead_in)
    time = data["time"]
    if time[-1] < stop * (1 - 1e-9):
        raise waveform.WaveformError(f"{path}: the run ends at {time[-1] * 1e9:.2f} ns, before the record's end: truncated")
    values = spectrum.record(time, data["outd"], start, HIGH)
    levels = spectrum.sidebands(values, HIGH)
    found = {name: levels[name] for name in ("sb1_dbm", "sb3_dbc", "loft_dbc")}
    inside = (time >= start) & (time <= stop)
    phase = own.data_phase(time[inside], data["lod"][inside], *(data[pair][inside] for pair in SWITCH_PAIRS))
    found |= own.third_order(values, HIGH, phase)
    found["data_phase"] = phase
    found["lo_drift_pct"] = settled.lo_drift_pct(time, data["lod"], start, stop)
    return found


def model_phase(terms):
    """The model's data phase: where its switch timing terms put the transitions after its LO's rising crossing."""
    missing = [name for name in MODEL_SWITCHES if name not in terms]
    if missing:
        raise model_terms.TermError(f"no term {', '.join(missing)}")
    times = np.array([terms[name] for name in MODEL_SWITCHES], dtype=float)
    if not np.all(np.isfinite(times)):
        raise model_terms.TermError("a switch time of the model is not finite")
    return own.mean_phase(times / model_terms.LO_PERIOD)


def model_figures(values, terms):
    phase = model_phase(terms)
    found = own.third_order(values, HIGH, phase)
    return {"own_sb3_model_dbc": found["own_sb3_dbc"], "own_sb3_model_upper_dbc": found["own_sb3_upper_dbc"],
            "own_sb3_model_image_dbc": found["own_sb3_image_dbc"], "model_data_phase": phase}


def gap_db(circuit_dbc, model_dbc):
    """The circuit's own product above the model's, the model's taken at the floor where it reads lower."""
    if not (np.isfinite(circuit_dbc) and np.isfinite(model_dbc)):
        raise ValueError("an own product is not finite")
    return circuit_dbc - max(model_dbc, MODEL_FLOOR_DBC)


def run_circuit(folder):
    text = f"* high_tone, whole circuit\n{decks.header()}{decks.body(decks.inline(DECK), folder)}\n.end\n"
    decks.run(folder, "circuit", text)
    return circuit_figures(folder / "circuit" / "tone.txt")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    # one run after the other, so that the bench takes one core as signoff assumes
    found = run_circuit(folder)
    terms = model_terms.terms(folder / "terms")
    model_terms.write(folder / "terms.txt", terms)
    values = model.run(folder / "terms.txt", HIGH.codes(), folder / "model", HIGH.name)
    found |= model_figures(values, terms)
    found["own_sb3_gap_db"] = gap_db(found["own_sb3_dbc"], found["own_sb3_model_dbc"])
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, waveform.WaveformError, model.ModelError) as error:
        print(f"high_tone: {error}", file=sys.stderr)
        sys.exit(1)
