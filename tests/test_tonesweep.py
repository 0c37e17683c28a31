"""Test-mode tone sweep and its usable range."""

import re
import subprocess

import pytest

from aalsig import datasheet, tonesweep

def make_run(folder, name, tone, predicted):
    run = folder / "spec" / "testmode" / name
    run.mkdir(parents=True)
    (run / "testmode.txt").write_text(f"tone_dbm = {tone}\ns21_db = 15.0\nvdet_off_v = 0.5\n"
                                      f"vdet_on_v = 0.52\n")
    (run / "post.log").write_text(f"aalsig.post: reading testmode.txt\ndvdet_mv = 20\n"
                                  f"gain_pred_db = {predicted}\ngain_error_db = {abs(predicted - 15)}\n")


def test_collect_sorts_by_tone(tmp_path):
    make_run(tmp_path, "tt_tone_-15.0", -15, 14.0)
    make_run(tmp_path, "tt_tone_-25.0", -25, 15.0)
    rows = tonesweep.collect(tmp_path, [-25.0, -15.0])
    assert [row["tone_dbm"] for row in rows] == [-25.0, -15.0]
    assert rows[1]["gain_pred_db"] == 14.0


def test_collect_fails_on_a_missing_tone(tmp_path):
    make_run(tmp_path, "tt_tone_-25.0", -25, 15.0)
    with pytest.raises(ValueError, match="no run for tone.*-15"):
        tonesweep.collect(tmp_path, [-25.0, -15.0])


def test_collect_fails_on_a_missing_figure(tmp_path):
    make_run(tmp_path, "tt_tone_-25.0", -25, 15.0)
    post = tmp_path / "spec/testmode/tt_tone_-25.0/post.log"
    post.write_text(post.read_text().replace("gain_pred_db", "other"))
    with pytest.raises(ValueError, match="missing gain_pred_db"):
        tonesweep.collect(tmp_path, [-25.0])


def test_collect_fails_on_another_corner(tmp_path):
    make_run(tmp_path, "ss_cold_tone_-25.0", -25, 15.0)
    with pytest.raises(ValueError, match="not a run at tt"):
        tonesweep.collect(tmp_path, [-25.0])


def git(root, *args):
    result = subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@localhost", *args],
                            cwd=root, check=True, capture_output=True, text=True)
    return result.stdout.strip()


def sweep_file(root, changes):
    """Commit a circuit, then a sweep that names that commit."""
    (root / "spice").mkdir()
    (root / "spice/aalsig.spice").write_text("* Aalsig\n")
    git(root, "init", "-q")
    git(root, "add", "-A")
    git(root, "commit", "-q", "-m", "circuit")
    rows = [{"tone_dbm": tone, "vdet_off_v": 0.5, "vdet_on_v": 0.52, "dvdet_mv": 20.0, "s21_db": 15.0,
             "gain_pred_db": 15.0 + change, "gain_error_db": abs(change)} for tone, change in changes]
    path = root / datasheet.TONE_SWEEP
    path.parent.mkdir(parents=True)
    commit = git(root, "rev-parse", "HEAD")
    tonesweep.write(path, rows, commit)
    git(root, "add", "-A")
    git(root, "commit", "-q", "-m", "sweep")
    return commit


@pytest.mark.parametrize("changes, low, high", [
    ([(-35, -0.6), (-30, -0.4), (-25, 0.0), (-20, 0.3), (-15, 0.6)], -30, -20),
    ([(-35, -0.6), (-30, -0.4), (-25, 0.0), (-20, 0.3), (-15, -0.7), (-10, 0.1)], -30, -20),
    ([(-30, 0.1), (-25, 0.0), (-20, 0.5)], -30, -20),
])
def test_usable_range_is_the_run_of_tones_around_the_reference(tmp_path, changes, low, high):
    commit = sweep_file(tmp_path, changes)
    sweep = datasheet.read_tone_sweep(tmp_path)
    print(f"usable from {sweep['low']:g} to {sweep['high']:g} dBm")
    assert (sweep["low"], sweep["high"]) == (low, high)
    assert sweep["commit"] == commit


def test_sweep_without_the_reference_tone_is_refused(tmp_path):
    sweep_file(tmp_path, [(-30, 0.1), (-20, 0.5)])
    with pytest.raises(datasheet.Refused, match="-25 dBm"):
        datasheet.read_tone_sweep(tmp_path)


def test_sweep_of_another_circuit_is_refused(tmp_path):
    sweep_file(tmp_path, [(-30, 0.1), (-25, 0.0), (-20, 0.5)])
    (tmp_path / "spice/aalsig.spice").write_text("* Aalsig, changed\n")
    git(tmp_path, "commit", "-q", "-am", "change the circuit")
    with pytest.raises(datasheet.Refused, match="spice/aalsig.spice changed since the tone sweep"):
        datasheet.read_tone_sweep(tmp_path)


def test_sweep_of_an_unknown_commit_is_refused(tmp_path):
    sweep_file(tmp_path, [(-30, 0.1), (-25, 0.0), (-20, 0.5)])
    path = tmp_path / datasheet.TONE_SWEEP
    path.write_text(re.sub(r"at commit [0-9a-f]{40}", "at commit " + "0" * 40, path.read_text()))
    with pytest.raises(datasheet.Refused, match="does not hold"):
        datasheet.read_tone_sweep(tmp_path)
