import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import phase_sweep_netlist  # noqa: E402
from measure import phase_sweep  # noqa: E402


def figures(line, third, sb1=-8.95, margin=90.0):
    return {"sb1_dbm": sb1, "sb3_dbc": third, "loft_dbc": line, "switch_margin_ps": margin}


# swept netlist

def test_product_netlist_gets_divider_pins_and_its_load():
    text = phase_sweep_netlist.swept((ROOT / "spice" / "voutmixdac.spice").read_text())
    lines = text.split("\n")
    assert any(line.startswith(".subckt voutmixdac_swept ") and line.endswith(" outp outn ckp ckn") for line in lines)
    assert "xdiv ckp ckn run ck2p ck2n lo8 vblo vdd vss lo_divider" in lines
    assert any(line.startswith("xdiv_load cp cn run ") for line in lines)
    assert ".ends voutmixdac_swept" in lines


def test_netlist_without_the_divider_line_is_refused():
    text = (ROOT / "spice" / "voutmixdac.spice").read_text().replace("xdiv cp cn ", "xdivider cp cn ")
    with pytest.raises(SystemExit):
        phase_sweep_netlist.swept(text)


# page

def test_steps_read_from_the_post_logs(tmp_path):
    for step in range(phase_sweep.STEPS):
        folder = tmp_path / "spec" / "phase_sweep" / f"tt_phase_{float(step)}"
        folder.mkdir(parents=True)
        if step != 5:
            (folder / "post.log").write_text(f"sb1_dbm = -8.9\nsb3_dbc = -54\nloft_dbc = {-40 - step}\nswitch_margin_ps = 80\n")
    found = phase_sweep.steps(tmp_path)
    assert sorted(found) == [0, 1, 2, 3, 4, 6, 7]
    assert found[3]["loft_dbc"] == -43


def test_findings_name_the_best_steps_against_step_0():
    found = {step: figures(-47.0, -54.0) for step in range(phase_sweep.STEPS)}
    found[6] = figures(-60.0, -55.5)
    text = phase_sweep.findings(found)
    assert "The LO line lies between -60.0 and -47.0 dBc over the period (13.0 dB), lowest at step 6 (307 ps)" in text
    assert "where step 0 reads 13.0 dB higher, 2 steps away." in text
    assert "tone_lo_line row's -45 dBc at every step." in text
    assert "The switch margin is widest at step 0 (90.0 ps)" in text


def test_page_marks_a_failed_step():
    found = {step: figures(-47.0 - step, -54.0) for step in range(phase_sweep.STEPS) if step != 2}
    text = phase_sweep.page(found, "commit 0000000")
    assert "| 2 | 102.5 | failed | | | |" in text
    assert "| 0 | 0.0 | -8.950 | -54.00 | -47.00 | 90.0 |" in text


def test_tree_names_its_commit_and_any_change(tmp_path):
    (tmp_path / "clean.txt").write_text("2a2a10f\n")
    (tmp_path / "changed.txt").write_text("2a2a10f\n M benches/phase_sweep.sp\n")
    assert phase_sweep.tree(tmp_path / "clean.txt") == "commit 2a2a10f"
    assert phase_sweep.tree(tmp_path / "changed.txt") == "commit 2a2a10f with uncommitted changes"
