"""The run time of every ngspice run in a signoff output folder, as a Markdown table.

    python3 -m measure.runtimes build/signoff
"""

import re
import sys
from pathlib import Path

ANALYSIS = re.compile(r"Total analysis time \(seconds\) = ([\d.eE+-]+)")
ELAPSED = re.compile(r"Total elapsed time \(seconds\) = ([\d.eE+-]+)")


def runs(folder):
    """(configuration, bench, point, analysis seconds, elapsed seconds) of every ngspice log below folder."""
    found = []
    for log in sorted(Path(folder).glob("*/spec/*/*/*.log")):
        text = log.read_text(errors="replace")
        elapsed = ELAPSED.findall(text)
        if not elapsed:
            continue
        configuration, _, bench, point = log.parts[-5:-1]
        name = bench if log.stem in ("run", "command") else f"{bench} ({log.stem})"
        found.append((configuration, name, point, sum(map(float, ANALYSIS.findall(text))), sum(map(float, elapsed))))
    return found


def table(rows):
    lines = ["| configuration | bench | corner or sample | analysis s | elapsed s |", "|---|---|---|---:|---:|"]
    lines += [f"| {c} | {b} | {p} | {a:.0f} | {e:.0f} |" for c, b, p, a, e in rows]
    lines.append(f"| all | | {len(rows)} runs | {sum(r[3] for r in rows):.0f} | {sum(r[4] for r in rows):.0f} |")
    return "\n".join(lines)


if __name__ == "__main__":
    rows = runs(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
    if not rows:
        sys.exit("no ngspice run logs found")
    print(table(rows))
