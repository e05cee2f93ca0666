"""The run time of every ngspice run in a signoff output folder, as a Markdown table.

    python3 -m measure.runtimes build/signoff [CI_SECONDS]
"""

import re
import sys
from pathlib import Path

ANALYSIS = re.compile(r"Total analysis time \(seconds\) = ([\d.eE+-]+)")


def runs(folder):
    """(configuration, bench, point, analysis seconds, wall seconds) of every bench run below folder.

    Analysis time is ngspice's own count, summed over the runs of a command bench. Wall time runs from the
    command line that signoff writes when it starts a run to the last change of the run's log.
    """
    found = []
    for place in sorted(Path(folder).glob("*/spec/*/*/")):
        started = next((place / name for name in ("run.log.cmd", "command.log.cmd") if (place / name).exists()), None)
        log = started.with_suffix("") if started else None
        if log is None or not log.exists():
            continue
        analysis = [float(value) for other in place.rglob("*.log") for value in ANALYSIS.findall(other.read_text(errors="replace"))]
        configuration, _, bench, point = place.parts[-4:]
        found.append((configuration, bench, point, sum(analysis) if analysis else None, log.stat().st_mtime - started.stat().st_mtime))
    return found


def table(rows, total=None):
    lines = ["Written by `python3 -m measure.runtimes` from the ngspice logs of one `signoff run`. Every run is one",
             "ngspice thread; signoff runs them side by side on the machine's cores.", ""]
    if total is not None:
        lines += [f"The whole of `.ci/run` took {total / 60:.0f} minutes of wall time.", ""]
    lines += ["| configuration | bench | corner or sample | analysis s | wall s |", "|---|---|---|---:|---:|"]
    lines += [f"| {c} | {b} | {p} | {'-' if a is None else f'{a:.0f}'} | {e:.0f} |" for c, b, p, a, e in rows]
    lines.append(f"| all | | {len(rows)} runs | {sum(r[3] or 0 for r in rows):.0f} | {sum(r[4] for r in rows):.0f} |")
    if any(row[3] is None for row in rows):
        lines += ["", "A dash marks a deck that prints no analysis time (the block benches)."]
    return "\n".join(lines)


if __name__ == "__main__":
    rows = runs(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
    if not rows:
        sys.exit("no ngspice run logs found")
    print(table(rows, float(sys.argv[2]) if len(sys.argv) > 2 else None))
