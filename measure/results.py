"""The figures of a signoff run as one Markdown table, a row each and a column for each corner.

    python3 -m measure.results build/signoff/voutmixdac/spec/values.csv signoff/voutmixdac.toml
"""

import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
# what each bench simulates; the block benches run on schematics
SOURCES = {
    "tone": "extracted array",
    "lo_feedthrough": "extracted array",
    "wakeup": "extracted array",
    "power_down": "extracted array",
    "agreement": "model against extracted array",
    "high_tone": "extracted array, and model",
    "model": "model",
    "controller": "RTL",
    "flow": "routed netlist",
    "array_ccs": "extracted array",
}
# rows printed right under another: the circuit's own products under the third sideband
BENEATH = {"own_sb3_tone": "third_sideband", "own_sb3_high_tone": "own_sb3_tone"}


def limits(configuration):
    """{row: (about, limit text, worst of several, source)} from a configuration and the files that it includes."""
    path = Path(configuration)
    data = tomllib.loads(path.read_text())
    rows = list(data.get("spec", []))
    for name in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        rows += tomllib.loads(Path(name).read_text()).get("spec", [])
    found = {}
    for row in rows:
        bound = " to ".join(f"{row[key]:g}" for key in ("min", "max") if key in row)
        side = "at least " if "min" in row and "max" not in row else "at most " if "max" in row and "min" not in row else ""
        text = f"{side}{bound} {row.get('unit', '')}".strip() + " (stretch)" * bool(row.get("stretch"))
        source = SOURCES.get(row.get("figure", "").split(".")[0], "schematic")
        found[row["name"]] = (row.get("about", ""), text, max if "max" in row and "min" not in row else min, source)
    return found


def table(values, configuration):
    """Each corner's figure; of several mismatch samples at a corner, the worst against the row's limit."""
    bounds = limits(configuration)
    rows, kinds = {}, {}
    with open(values, newline="") as stream:
        for entry in csv.DictReader(stream):
            column = entry["where"].split()[0]
            if column not in CORNERS:
                raise ValueError(f"{values}: {entry['row']} at an unknown corner {entry['where']!r}")
            rows.setdefault(entry["row"], {}).setdefault(column, []).append(float(entry["value"]))
            kinds.setdefault(entry["row"], set()).add(entry["netlist"])
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Source |", "|---|---|" + "---:|" * len(CORNERS) + "---|"]
    order = [name for name in rows if name not in BENEATH]
    for name, above in BENEATH.items():
        if name in rows:
            order.insert(order.index(above) + 1 if above in order else len(order), name)
    for name in order:
        cell = rows[name]
        about, limit, worst, source = bounds.get(name, ("", "", max, "schematic"))
        if "extracted" in kinds[name]:
            source = "extracted array"
        figures = " | ".join(f"{worst(cell[c]):.4g}" if c in cell else "" for c in CORNERS)
        lines.append(f"| {name} | {limit} | {figures} | {source} |")
    return "\n".join(lines)


if __name__ == "__main__":
    print(table(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else "signoff/voutmixdac.toml"))
