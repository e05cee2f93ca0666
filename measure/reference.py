"""The reference page: the tone of CI against the tone_reference bench at each corner, from `make reference`.

    python3 -m measure.reference RUN_FOLDER TREE MARKDOWN

TREE holds the commit that the runs simulated, then any file that differed from it (git status --porcelain).
The page is written whatever the runs gave; the command fails when a run printed no figures.
"""

import re
import sys
import textwrap
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
# figure, label, unit, largest difference allowed
FIGURES = (("sb1_dbm", "sb1", "dBm", 0.1), ("sb3_dbc", "sb3", "dBc", 1.0), ("loft_dbc", "LO line", "dBc", 1.0))
DRIFT = "lo_drift_pct"
COMMAND = ("signoff sim signoff/long/voutmixdac_long.toml tone_reference tone --corner tt,ss_cold,ss_hot,ff_hot "
           "--out build/reference")


def printed(path):
    """The 'name = number' lines of a log, as {name: number}; empty if the file is missing."""
    path = Path(path)
    if not path.is_file():
        return {}
    return {name: float(number) for name, number in re.findall(r"(?m)^(\w+) = (\S+)$", path.read_text(errors="replace"))}


def runs(folder):
    """{(bench, corner): figures} for every run that printed all the compared figures and the drift."""
    found = {}
    for bench in ("tone", "tone_reference"):
        for corner in CORNERS:
            values = printed(Path(folder) / "spec" / bench / corner / "post.log")
            if all(name in values for name, *_ in FIGURES) and DRIFT in values:
                found[bench, corner] = values
    return found


def compare(found, corner):
    """[(label, unit, tone, reference, difference, allowed, within)] at one corner, or None without both runs."""
    if ("tone", corner) not in found or ("tone_reference", corner) not in found:
        return None
    short, long = found["tone", corner], found["tone_reference", corner]
    return [(label, unit, short[name], long[name], short[name] - long[name], allowed, abs(short[name] - long[name]) <= allowed)
            for name, label, unit, allowed in FIGURES]


def verdict(found):
    """One sentence each on the corners that pass, fail and have no comparison."""
    passed, failed, missing = [], [], []
    for corner in CORNERS:
        rows = compare(found, corner)
        if rows is None:
            missing.append(corner)
        elif all(row[-1] for row in rows):
            passed.append(corner)
        else:
            outside = ", ".join(f"{label} by {abs(difference):.2f} dB" for label, _, _, _, difference, _, within in rows if not within)
            failed.append(f"{corner} ({outside})")
    sentences = []
    if passed:
        sentences.append(f"The shorter run holds the reference within the allowed differences at {join(passed)}.")
    if failed:
        sentences.append(f"It does not at {join(failed)}.")
    if missing:
        sentences.append(f"No comparison at {join(missing)}, where a run gave no figures, so these corners fail.")
    return " ".join(sentences)


def join(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def tree(path):
    """The tree that the runs simulated, from the file that make wrote before them."""
    commit, *changed = Path(path).read_text().split("\n")
    return f"commit {commit.strip()}" + " with uncommitted changes" * any(line.strip() for line in changed)


def wrap(text):
    return textwrap.fill(text, 115, break_long_words=False, break_on_hyphens=False)


def page(found, source):
    rows = ["| Corner | Figure | Tone | Reference | Difference | Allowed | Result |", "|---|---|---:|---:|---:|---:|---|"]
    for corner in CORNERS:
        compared = compare(found, corner)
        if compared is None:
            rows.append(f"| {corner} | no figures | | | | | fails |")
            continue
        for label, unit, short, long, difference, allowed, within in compared:
            rows.append(f"| {corner} | {label} ({unit}) | {short:.3f} | {long:.3f} | {difference:+.3f} | {allowed:.1f} | "
                        f"{'within' if within else 'outside'} |")
    drifts = ["| Corner | Tone (%) | Reference (%) |", "|---|---:|---:|"]
    for corner in CORNERS:
        cells = [f"{found[bench, corner][DRIFT]:.3f}" if (bench, corner) in found else "no run" for bench in ("tone", "tone_reference")]
        drifts.append(f"| {corner} | {cells[0]} | {cells[1]} |")
    intro = ("The tone of CI takes its record after a 5-sample lead-in with a 15 ps step limit. The tone_reference bench "
             "runs the same circuit and codes with the first cut's 18-sample lead-in and a 5 ps step limit. At every corner "
             "the shorter run must read sb1 within 0.1 dB of the reference, and sb3 and the LO line within 1 dB.")
    results = (f"Written by `make reference`, which ran `{COMMAND}` on the tree of {source}. The whole circuit runs "
               "with its blocks from their schematics and mixing_array from its extracted layout (capacitance only), "
               f"as in CI. {verdict(found)}")
    drift = ("The LO amplitude at the quad gates, the last sample period of each record against its first "
             "(lo_drift_pct, at most 0.5 % in every whole-circuit bench):")
    return "\n\n".join(["# Reference tone", wrap(intro), "## Results", wrap(results), "\n".join(rows), wrap(drift),
                        "\n".join(drifts)]) + "\n"


def main(folder, tree_path, markdown):
    found = runs(folder)
    Path(markdown).write_text(page(found, tree(tree_path)))
    absent = [f"{bench} at {corner}" for bench in ("tone", "tone_reference") for corner in CORNERS if (bench, corner) not in found]
    if absent:
        sys.exit(f"reference: no figures from {', '.join(absent)}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python3 -m measure.reference RUN_FOLDER TREE MARKDOWN")
    main(*sys.argv[1:])
