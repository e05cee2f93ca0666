"""The real-number model: codes in, the differential output out, and the two-tone IMD3.

The model itself is model/voutmixdac_model.sv, built by `make model` under Verilator. The command bench
`model` extracts the terms at its corner from the block benches (measure/model_terms.py), runs the
two-tone record and prints imd3_dbc.

    python3 -m measure.model
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import conditions, spectrum

BINARY = Path(__file__).resolve().parents[1] / "build" / "model" / "voutmixdac_model"
# Samples from the record's end ahead of it. vbsrc recovers from each kick with a time constant of a few
# samples (7.6 ns at tt), far slower than the output pole and the common-source nodes, and 32 samples leave
# less than 0.1 % of it.
LEAD_IN_SAMPLES = 32


class ModelError(RuntimeError):
    pass


def write_codes(path, codes):
    Path(path).write_text(f"{len(codes)}\n" + "\n".join(str(int(code)) for code in codes) + "\n")


def run(terms_path, codes, folder, name="record", binary=BINARY):
    """v(outp) - v(outn) over one record of codes, 64 points an LO period, from the record's first sample."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not Path(binary).exists():
        raise ModelError(f"no model binary at {binary}: run `make model`")
    codes_path, out_path = folder / f"{name}.codes", folder / f"{name}.out"
    write_codes(codes_path, codes)
    out_path.unlink(missing_ok=True)
    done = subprocess.run([str(binary), f"+terms={terms_path}", f"+codes={codes_path}", f"+out={out_path}",
                           f"+lead_in={LEAD_IN_SAMPLES}"], capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "%Fatal" in done.stdout + done.stderr or not out_path.exists():
        raise ModelError(f"the model failed on {name}: {(done.stdout + done.stderr).strip().splitlines()[-3:]}")
    values = np.loadtxt(out_path)
    points = len(codes) * conditions.LO_PER_SAMPLE * spectrum.POINTS_PER_LO_PERIOD
    if values.shape != (points,) or not np.all(np.isfinite(values)):
        raise ModelError(f"the model wrote {values.size} values for {name}, not {points} finite ones")
    return values


def imd3_dbc(values, stimulus=conditions.TWO_TONE):
    """The larger upper-sideband IMD3 product, fLO + 2 f1 - f2 or fLO + 2 f2 - f1, against the weaker tone."""
    line = spectrum.amplitudes(values)
    lo = stimulus.lo_bin
    (_, f1, _), (_, f2, _) = stimulus.tones
    weaker = min(line[lo + f1], line[lo + f2])
    if weaker <= 0:
        raise ModelError("no tone in the two-tone record")
    return spectrum.db(max(line[lo + 2 * f1 - f2], line[lo + 2 * f2 - f1]) / weaker)


def two_tone(terms_path, folder):
    values = run(terms_path, conditions.TWO_TONE.codes(), folder, "two_tone")
    line = spectrum.amplitudes(values)
    lo = conditions.TWO_TONE.lo_bin
    (_, f1, _), (_, f2, _) = conditions.TWO_TONE.tones
    return {"imd3_dbc": imd3_dbc(values), "tone1_dbm": spectrum.dbm(line[lo + f1]), "tone2_dbm": spectrum.dbm(line[lo + f2])}


def main(folder):
    from . import model_terms

    folder = Path(folder)
    terms = model_terms.terms(folder / "terms")
    model_terms.write(folder / "terms.txt", terms)
    for name, value in two_tone(folder / "terms.txt", folder / "model").items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
