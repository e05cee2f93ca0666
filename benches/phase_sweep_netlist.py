"""voutmixdac with lo_divider clocked from two pins of its own (ckp, ckn), for the phase sweep.

    python3 benches/phase_sweep_netlist.py spice/voutmixdac.spice OUT

The product's lo_buffer keeps the divider's load on cp and cn through a second, running lo_divider whose outputs
go nowhere.
"""

import re
import sys
from pathlib import Path

CHANGES = [
    (r"^\.include mixing_array\.spice$", ".include $ROOT/spice/mixing_array.spice"),
    (r"^\.subckt voutmixdac (.*)$", r".subckt voutmixdac_swept \1 ckp ckn"),
    (r"^xdiv cp cn (.*)$", "xdiv ckp ckn \\1\nxdiv_load cp cn run ck2p_load ck2n_load lo8_load vblo vdd vss lo_divider"),
    (r"^\.ends voutmixdac$", ".ends voutmixdac_swept"),
]


def swept(text):
    for pattern, replacement in CHANGES:
        text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
        if count != 1:
            raise SystemExit(f"phase_sweep_netlist: {pattern} matches {count} lines of the product netlist, not one")
    return text


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 benches/phase_sweep_netlist.py spice/voutmixdac.spice OUT")
    out = Path(sys.argv[2])
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* {out.name}: written from {sys.argv[1]} by benches/phase_sweep_netlist.py\n" + swept(Path(sys.argv[1]).read_text()))
