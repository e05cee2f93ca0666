"""The phase sweep's page and curve, from the run folder of `make phase_sweep`.

    python3 -m measure.phase_sweep RUN_FOLDER TREE MARKDOWN PNG

TREE holds the commit that the runs simulated, then any file that differed from it (git status --porcelain).
"""

import re
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import conditions  # noqa: E402

STEPS = 8
STEP_SECONDS = conditions.SAMPLE_PERIOD / conditions.LO_PER_SAMPLE / STEPS
FIGURES = ("sb1_dbm", "sb3_dbc", "loft_dbc", "switch_margin_ps")
COMMAND = ("signoff sim signoff/long/voutmixdac_long.toml phase_sweep --corner tt --at phase=0,1,2,3,4,5,6,7 -j 2 "
           "--out build/phase_sweep")
LO_LINE_LIMIT = -45.0
THIRD_SIDEBAND_LIMIT = -42.0

METHOD = """\
# Data-to-LO phase sweep

Every data switch pair turns over on a ck2 edge, through its retimer, so the switch transition sits at one
phase of the LO at the quad gates. The sweep moves that phase over one LO period in eight steps of an eighth
of the period ({step_ps:.1f} ps) and runs the full-scale tone of CI at each step, with its lead-in, step limit
and LO source. Step 0 is the product as built.

## Swept netlist

ck2 comes from lo_divider inside voutmixdac, so the sweep clocks the divider from a second LO path.
`benches/phase_sweep_netlist.py` writes `build/spice/voutmixdac_swept.spice` from `spice/voutmixdac.spice`
with the divider's clock on two pins of its own (ckp, ckn), and with a second lo_divider, running but
unconnected at its outputs, on cp and cn as their load. The bench `benches/phase_sweep.sp` drives ckp and ckn
from a second lo_buffer on a master_bias of its own, fed by a copy of the bench's LO that runs
`phase` eighths of a period later, and loads that buffer's gp and gn with 176.4 um of quad gate and
100 fF each. Every block of the product thus runs as built, each lo_buffer carries the loads that it has in
the product, and the delay is exact. A delay cell in the product's ck2 path would have changed the blocks
under test, and an ideal delay between lo_buffer and lo_divider would have driven the divider with an edge
that no block of the product makes. The later divider also moves the capture of the latches on lo8, whose
slack (608 to 771 ps at the four corners, lo_divider bench in the sign-off run of commit c443aac) covers the 359 ps of the last step. The retimers
move with the latches, so their slack does not change.
"""


def printed(path):
    """The 'name = number' lines of a log, as {name: number}; empty if the file is missing."""
    path = Path(path)
    if not path.is_file():
        return {}
    return {name: float(number) for name, number in re.findall(r"(?m)^(\w+) = (\S+)$", path.read_text(errors="replace"))}


def steps(folder):
    """{step: figures} for each step whose tone printed every figure."""
    found = {}
    for step in range(STEPS):
        values = printed(Path(folder) / "spec" / "phase_sweep" / f"tt_phase_{float(step)}" / "post.log")
        if all(name in values for name in FIGURES):
            found[step] = values
    return found


def distance(step):
    """Steps from step 0 around the period."""
    return min(step, STEPS - step)


def findings(found):
    """Sentences on the spread of each figure over the period, its best step, and step 0 against it."""
    if 0 not in found:
        return "Step 0 gave no figures, so the product's phase can't be placed against the others."
    zero, lines = found[0], []
    for name, label, limit, row in (("loft_dbc", "LO line", LO_LINE_LIMIT, "tone_lo_line"),
                                    ("sb3_dbc", "third sideband", THIRD_SIDEBAND_LIMIT, "third_sideband")):
        values = {step: found[step][name] for step in found}
        best, worst = min(values, key=values.get), max(values, key=values.get)
        text = (f"The {label} lies between {values[best]:.1f} and {values[worst]:.1f} dBc over the period "
                f"({values[worst] - values[best]:.1f} dB), lowest at ")
        if best == 0:
            text += "step 0 itself."
        else:
            away = distance(best)
            text += (f"step {best} ({best * STEP_SECONDS * 1e12:.0f} ps), where step 0 reads {zero[name] - values[best]:.1f} dB "
                     f"higher, {away} step{'s' * (away > 1)} away.")
        missed = [str(step) for step in sorted(values) if values[step] > limit]
        text += f" It meets the {row} row's {limit:.0f} dBc at " + (f"every step but {', '.join(missed)}." if missed else "every step.")
        lines.append(text)
    margins = {step: found[step]["switch_margin_ps"] for step in found}
    widest = max(margins, key=margins.get)
    lines.append(f"The switch margin is widest at step {widest} ({margins[widest]:.1f} ps), and step 0 has {margins[0]:.1f} ps.")
    spread = max(values["sb1_dbm"] for values in found.values()) - min(values["sb1_dbm"] for values in found.values())
    lines.append(f"sb1 moves by {spread:.2f} dB over the period.")
    return " ".join(lines)


def tree(path):
    """The tree that the runs simulated, from the file that make wrote before them."""
    commit, *changed = Path(path).read_text().split("\n")
    return f"commit {commit.strip()}" + " with uncommitted changes" * any(line.strip() for line in changed)


def wrap(text):
    return textwrap.fill(text, 115, break_long_words=False, break_on_hyphens=False)


def page(found, source):
    rows = ["| Step | Delay (ps) | sb1 (dBm) | sb3 (dBc) | LO line (dBc) | Switch margin (ps) |", "|---:|---:|---:|---:|---:|---:|"]
    for step in range(STEPS):
        delay = f"{step * STEP_SECONDS * 1e12:.1f}"
        if step in found:
            values = found[step]
            rows.append(f"| {step} | {delay} | {values['sb1_dbm']:.3f} | {values['sb3_dbc']:.2f} | {values['loft_dbc']:.2f} "
                        f"| {values['switch_margin_ps']:.1f} |")
        else:
            rows.append(f"| {step} | {delay} | failed | | | |")
    run = (f"Written by `make phase_sweep`, which ran `{COMMAND}` at tt on the tree of {source}. The "
           "whole circuit runs with its blocks from their schematics and mixing_array from its extracted layout "
           "(`build/layout/mixing_array.merged.spice`, capacitance only), as the CI tone does. The delay is that of "
           "the divider's LO against the quad gates' LO. The switch margin is the distance from a switch pair's "
           "crossing to the nearest LO crossing at the quad gates (cells 0 and 9). The ideal 6-bit mixing DAC gives "
           "-8.43 dBm and -53.9 dBc on the same spectrum, and no LO line.")
    return "\n".join([METHOD.format(step_ps=STEP_SECONDS * 1e12), "## Results", "", wrap(run), "", *rows, "", wrap(findings(found)), "",
                      "![LO line and third sideband against the delay](phase_sweep.png)", ""])


def curve(found, png):
    delays = [step * STEP_SECONDS * 1e12 for step in sorted(found)]
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    axes.plot(delays, [found[step]["loft_dbc"] for step in sorted(found)], "o-", color="tab:blue", label="LO line")
    axes.plot(delays, [found[step]["sb3_dbc"] for step in sorted(found)], "s-", color="tab:red", label="sb3")
    axes.set_xlim(-20, STEPS * STEP_SECONDS * 1e12)
    axes.set_xlabel("divider delay against the quad LO (ps)")
    axes.set_ylabel("level against sb1 (dBc)")
    axes.set_title("phase sweep at tt: schematic blocks, extracted mixing_array", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(loc="best", fontsize=8)
    figure.tight_layout()
    figure.savefig(png)


def main():
    if len(sys.argv) != 5:
        raise SystemExit("usage: python3 -m measure.phase_sweep RUN_FOLDER TREE MARKDOWN PNG")
    folder, source, markdown, png = sys.argv[1:]
    found = steps(folder)
    if not found:
        raise SystemExit(f"{folder}: no step of the phase sweep printed its figures")
    Path(markdown).write_text(page(found, tree(source)))
    curve(found, png)
    if len(found) < STEPS:
        raise SystemExit(f"{folder}: {STEPS - len(found)} of {STEPS} steps printed no figures; see their run.log")


if __name__ == "__main__":
    main()
