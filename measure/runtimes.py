"""The run time of every ngspice run in a signoff output folder, as a Markdown table.

    python3 -m measure.runtimes build/signoff [CI_SECONDS CI_CPU_SECONDS]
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


def table(rows, total=None, cpu=None):
    """cpu is the CPU time of the whole CI run (every child process), which the 'all' row gives when known."""
    lines = ["Written by `python3 -m measure.runtimes` from the ngspice logs of one `signoff run`. Every run is one",
             "ngspice thread; signoff runs them side by side on the machine's cores. A run's CPU time is ngspice's",
             "analysis time where its log gives one, and its wall time otherwise (the block benches).", ""]
    if total is not None:
        lines += [f"The whole of `.ci/run` took {total / 60:.0f} minutes of wall time"
                  + (f" and {cpu:.0f} CPU-s, which the 'all' row gives." if cpu is not None else "."), ""]
    lines += ["| configuration | bench | corner or sample | CPU s | wall s |", "|---|---|---|---:|---:|"]
    lines += [f"| {c} | {b} | {p} | {e if a is None else a:.0f} | {e:.0f} |" for c, b, p, a, e in rows]
    summed = sum(e if a is None else a for _, _, _, a, e in rows)
    lines.append(f"| all | | {len(rows)} runs | {summed if cpu is None else cpu:.0f} | {sum(r[4] for r in rows):.0f} |")
    return "\n".join(lines)


if __name__ == "__main__":
    rows = runs(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
    if not rows:
        sys.exit("no ngspice run logs found")
    print(table(rows, *(float(value) for value in sys.argv[2:4])))
