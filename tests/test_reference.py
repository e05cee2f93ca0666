import pytest

from measure import reference


def post(folder, bench, corner, sb1, sb3, line, drift=0.01):
    path = folder / "spec" / bench / corner
    path.mkdir(parents=True)
    (path / "post.log").write_text(f"sb1_dbm = {sb1}\nsb3_dbc = {sb3}\nloft_dbc = {line}\nlo_drift_pct = {drift}\nswitch_margin_ps = 80\n")


def both(folder, corner, tone, long):
    post(folder, "tone", corner, *tone)
    post(folder, "tone_reference", corner, *long)


def test_differences_are_the_tone_less_the_reference(tmp_path):
    both(tmp_path, "ss_cold", (-9.95, -58.84, -45.56), (-10.03, -59.09, -46.78))
    rows = reference.compare(reference.runs(tmp_path), "ss_cold")
    sb1, sb3, line = rows
    assert sb1[4] == pytest.approx(0.08) and sb3[4] == pytest.approx(0.25) and line[4] == pytest.approx(1.22)
    assert [row[-1] for row in rows] == [True, True, False]


@pytest.mark.parametrize("tone, long", [((-9.80, -58.0, -46.0), (-10.0, -58.0, -46.0)),
                                        ((-10.0, -58.0, -46.0), (-9.80, -58.0, -46.0))])
def test_sb1_outside_its_tenth_of_a_db_in_either_direction(tmp_path, tone, long):
    both(tmp_path, "tt", tone, long)
    rows = reference.compare(reference.runs(tmp_path), "tt")
    assert abs(rows[0][4]) == pytest.approx(0.2) and not rows[0][-1]
    assert rows[1][-1] and rows[2][-1]


def test_verdict_names_passing_failing_and_missing_corners(tmp_path):
    both(tmp_path, "tt", (-8.92, -54.4, -47.2), (-8.97, -54.5, -47.5))
    both(tmp_path, "ss_cold", (-9.95, -58.84, -45.56), (-10.03, -59.09, -46.78))
    both(tmp_path, "ff_hot", (-8.27, -53.1, -48.1), (-8.30, -53.3, -48.0))
    post(tmp_path, "tone", "ss_hot", -10.28, -57.67, -46.51)
    text = reference.verdict(reference.runs(tmp_path))
    assert "within the allowed differences at tt and ff_hot." in text
    assert "It does not at ss_cold (LO line by 1.22 dB)." in text
    assert "No comparison at ss_hot" in text


def test_missing_or_garbled_log_is_no_run(tmp_path):
    post(tmp_path, "tone", "tt", -8.92, -54.4, -47.2)
    garbled = tmp_path / "spec" / "tone_reference" / "tt"
    garbled.mkdir(parents=True)
    (garbled / "post.log").write_text("sb1_dbm = -8.97\nsb3_dbc -54.5\nloft_dbc = -47.5\nlo_drift_pct = 0.01\n")
    found = reference.runs(tmp_path)
    assert ("tone", "tt") in found and ("tone_reference", "tt") not in found
    assert reference.compare(found, "tt") is None


def test_page_is_written_and_the_command_fails_without_every_run(tmp_path):
    for corner in reference.CORNERS:
        both(tmp_path, corner, (-8.92, -54.4, -47.2), (-8.97, -54.5, -47.5))
    (tmp_path / "spec" / "tone_reference" / "ff_hot" / "post.log").unlink()
    (tmp_path / "tree.txt").write_text("434cfb8\n")
    with pytest.raises(SystemExit, match="tone_reference at ff_hot"):
        reference.main(tmp_path, tmp_path / "tree.txt", tmp_path / "reference.md")
    text = (tmp_path / "reference.md").read_text()
    assert "on the tree of commit 434cfb8." in text
    assert "| ff_hot | no figures | | | | | fails |" in text
    assert "| tt | sb1 (dBm) | -8.920 | -8.970 | +0.050 | 0.1 | within |" in text


def test_tree_names_its_commit_and_any_change(tmp_path):
    (tmp_path / "clean.txt").write_text("434cfb8\n")
    (tmp_path / "changed.txt").write_text("434cfb8\n M cells/lo_buffer.sch\n")
    assert reference.tree(tmp_path / "clean.txt") == "commit 434cfb8"
    assert reference.tree(tmp_path / "changed.txt") == "commit 434cfb8 with uncommitted changes"
