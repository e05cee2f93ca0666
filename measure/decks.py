"""Run decks of the command benches: the corner's header, signoff's cells and the bench text, one ngspice run each.

Command benches get SIGNOFF_HEADER (the corner) and SIGNOFF_NETLIST (the listed cells) from signoff.
"""

import os
import re
import subprocess
from pathlib import Path

COSIM = re.compile(r'(sim_args\s*=\s*\[\s*")\$ROOT/([^"]+)')
INCLUDE = re.compile(r"(?im)^\.include\s+(\S+)\s*$")
SUBCKT = re.compile(r"(?im)^\.subckt\s+(\S+)")
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", re.I)


def inline(path):
    """The deck's text with the project's own .include files read in, as signoff reads a deck."""
    def read(match):
        name = match[1].replace("$ROOT", str(Path.cwd()))
        other = path.parent / name if (path.parent / name).exists() else Path(name)
        return inline(other) if other.exists() else match[0]

    return INCLUDE.sub(read, path.read_text())


def without(text, cells):
    """text without its own definitions of the subcircuits in cells, which signoff's netlist supplies."""
    for name in cells:
        text = re.sub(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*\n?", "", text)
    return text


def body(text, folder):
    """A bench's text, its title dropped, for the corner: cells that the netlist defines are removed and the
    cosimulated controller is linked into the folder, one level above each run."""

    def link(match):
        place = folder / Path(match[2]).name.lower()
        place.unlink(missing_ok=True)
        place.symlink_to(Path.cwd() / match[2])
        return f"{match[1]}../{place.name}"

    lines = text.split("\n")[1:]
    cells = SUBCKT.findall(Path(os.environ["SIGNOFF_NETLIST"]).read_text(errors="replace"))
    return without(COSIM.sub(link, "\n".join(lines)), cells).replace("$ROOT", str(Path.cwd()))


def header():
    return f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"


def start(folder, name, text):
    """One ngspice run in a folder of its own, so that runs' waveform files do not collide."""
    place = folder / name
    place.mkdir(parents=True, exist_ok=True)
    (place / "run.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        return name, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT)


def finish(folder, name, process):
    """Waits for a run and returns its log; an error line or a non-zero exit raises."""
    code = process.wait()
    text = (folder / f"{name}.log").read_text(errors="replace")
    bad = [line for line in text.split("\n") if FAILURE.search(line)]
    if code or bad:
        raise RuntimeError(f"ngspice failed in the {name} run: {bad[0] if bad else 'exit ' + str(code)}")
    return text


def run(folder, name, text):
    return finish(folder, *start(folder, name, text))
