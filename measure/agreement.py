"""The agreement bench: the model's wanted sideband against the whole circuit's on the short tone.

Run by signoff as a command bench. The whole circuit (extracted mixing_array) runs benches/lo_feedthrough.sp
at the corner with no mismatch, the block benches give the model's terms at the same corner, and the model
runs the same codes.

    python3 -m measure.agreement
"""

import os
import sys
from pathlib import Path

from . import conditions, decks, feedthrough, model, model_terms, spectrum, waveform

DECK = Path("benches/lo_feedthrough.sp")


def run_circuit(folder):
    text = f"* agreement, whole circuit on the short tone\n{decks.header()}{decks.body(decks.inline(DECK), folder)}\n.end\n"
    decks.run(folder, "circuit", text)
    return feedthrough.figures(folder / "circuit" / "feedthrough.txt")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    # one run after the other, so that the bench takes one core as signoff assumes
    circuit = run_circuit(folder)
    circuit_dbm = circuit["sb1_dbm"]
    terms = model_terms.terms(folder / "terms")
    model_terms.write(folder / "terms.txt", terms)
    values = model.run(folder / "terms.txt", conditions.SHORT_TONE.codes(), folder / "model", "short_tone")
    model_dbm = spectrum.sidebands(values, conditions.SHORT_TONE)["sb1_dbm"]
    for name, value in (("sb1_model_dbm", model_dbm), ("sb1_circuit_dbm", circuit_dbm),
                        ("sb1_error_db", model_dbm - circuit_dbm), ("lo_drift_pct", circuit["lo_drift_pct"])):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, waveform.WaveformError, model.ModelError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        sys.exit(1)
