import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402

SCHEMATIC = """\
.subckt pair d g out vss
xc0 d g out vss half
xc1 d g out vss half
.ends pair
"""

EXTRACTED = """\
* pair, extracted by Magic
.subckt pair d g out vss
X0 xc0_xp g vss vss sg13_lv_nmos ad=0.266p pd=1.78u as=0.476p ps=3.48u w=1.4u l=0.13u pre_layout=0
X1 vss g xc0_xp vss sg13_lv_nmos ad=0.266p pd=1.78u as=0.266p ps=1.78u w=1.4u l=0.13u pre_layout=0
X2 xc0_xp g vss vss sg13_lv_nmos ad=0.266p pd=1.78u
+ as=0.266p ps=1.78u w=1.4u l=0.13u pre_layout=0
X3 out d xc0_xp vss sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=0.85p pd=5.68u as=0 ps=0 w=2.5u l=2u pre_layout=0
X5 xc1_xp g vss vss sg13_lv_nmos ad=0.266p pd=1.78u as=0.266p ps=1.78u w=1.4u l=0.13u pre_layout=0
C0 xc0_xp vss 1.5f
Cw1 xc0_xp xc1_xp 2.5e-16
.ends pair
"""


def run(tmp_path, extracted=EXTRACTED):
    (tmp_path / "extracted.spice").write_text(extracted)
    (tmp_path / "schematic.spice").write_text(SCHEMATIC)
    out = tmp_path / "merged.spice"
    merge_fingers.main(tmp_path / "extracted.spice", tmp_path / "schematic.spice", "pair", out)
    return out.read_text().splitlines()


def test_fingers_merge_into_one_device_each(tmp_path):
    lines = run(tmp_path)
    devices = [line.split() for line in lines if line.startswith("X")]
    assert [device[1:6] for device in devices] == [
        ["xc0.xp", "g", "vss", "vss", "sg13_lv_nmos"],
        ["out", "d", "xc0.xp", "vss", "sg13_hv_nmos"],
        ["xc1.xp", "g", "vss", "vss", "sg13_lv_nmos"],
    ]
    quad = dict(word.split("=") for word in devices[0][6:])
    assert quad["m"] == "3"
    assert quad["w"] == "1.4u"
    assert quad["l"] == "0.13u"
    assert quad["pre_layout"] == "0"
    assert float(quad["ad"]) == pytest.approx((0.266 + 0.266 + 0.266) * 1e-12 / 3)
    assert float(quad["as"]) == pytest.approx((0.476 + 0.266 + 0.266) * 1e-12 / 3)
    assert float(quad["ps"]) == pytest.approx((3.48 + 1.78 + 1.78) * 1e-6 / 3)


def test_capacitors_kept_and_nets_renamed(tmp_path):
    lines = run(tmp_path)
    assert "C0 xc0.xp vss 1.5f" in lines
    assert "Cw1 xc0.xp xc1.xp 2.5e-16" in lines
    assert not any("_xp" in line for line in lines)
    assert lines[1].split()[:2] == [".subckt", "pair"]
    assert lines[-1] == ".ends pair"


def test_garbled_netlist_fails(tmp_path):
    with pytest.raises(merge_fingers.NetlistError):
        run(tmp_path, EXTRACTED.replace("w=10u", "w=ten"))
    with pytest.raises(merge_fingers.NetlistError):
        run(tmp_path, EXTRACTED.replace(".ends pair\n", ""))
    with pytest.raises(merge_fingers.NetlistError):
        run(tmp_path, EXTRACTED.replace("C0 xc0_xp vss 1.5f", "L0 xc0_xp vss 1n"))


def test_missing_input_fails(tmp_path):
    out = tmp_path / "merged.spice"
    result = subprocess.run(
        [sys.executable, str(ROOT / "layout" / "merge_fingers.py"), str(tmp_path / "absent.spice"),
         str(ROOT / "spice" / "mixing_array.spice"), "mixing_array", str(out)],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert "merge_fingers" in result.stderr
    assert not out.exists()
