"""Command-line post-processing."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from aalsig.benchfiles import read_nf_table
from aalsig.touchstone import read_touchstone

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def run(module, *args, env=None):
    result = subprocess.run([sys.executable, "-m", module, *map(str, args)], cwd=REPOSITORY,
                            capture_output=True, text=True, env=env, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


@pytest.fixture
def bench_dir(tmp_path):
    # Work on a copy because the sparams and nf benches write files next to their input.
    directory = tmp_path / "signoff"
    shutil.copytree(CASES / "post", directory)
    return directory


def test_sparams_figures(bench_dir, tmp_path):
    copy = tmp_path / "copy.s2p"
    result, figures = run("aalsig.post", "sparams", "--dir", bench_dir, "--touchstone", copy)
    assert result.returncode == 0, result.stderr
    assert figures == pytest.approx({
        "s21_4g_db": 15.5,
        "s21_min_db": 14.0,
        "s21_ripple_db": 2.0,
        "s11_max_db": -10.5,
        "k_min": 3.77715,
        "b1_min": 0.661411,
        "s22_max_db": -11.0,
    }, abs=1e-4)
    assert (bench_dir / "aalsig.s2p").read_text() == copy.read_text()

    # check the Touchstone file keeps phase and port order
    freq, s = read_touchstone(copy)
    assert freq[1] == 1.0e9
    assert s[1, 1, 0] == pytest.approx(-2.621647 + 1.76832323j, abs=1e-9)
    assert s[1, 0, 1] == pytest.approx(0.0124313452 + 0.0127157155j, abs=1e-9)


def test_nf_figures_from_environment(bench_dir):
    env = dict(os.environ, SIGNOFF_DIR=str(bench_dir))
    result, figures = run("aalsig.post", "nf", env=env)
    assert result.returncode == 0, result.stderr
    assert figures == pytest.approx({"nf_max_db": 2.6, "nf_4g_db": 2.0}, abs=1e-4)
    lines = (bench_dir / "nf.csv").read_text().splitlines()
    assert lines[0] == "freq_hz,nf_db" and len(lines) == 9


def test_p1db_figures(bench_dir):
    result, figures = run("aalsig.post", "p1db", "--dir", bench_dir)
    assert result.returncode == 0, result.stderr
    assert set(figures) == {"ip1db_dbm", "gain_ss_db"}
    assert figures["ip1db_dbm"] == pytest.approx(-11.1646, abs=0.05)
    assert figures["gain_ss_db"] == pytest.approx(15.0, abs=0.01)


def test_testmode_figures(bench_dir):
    result, figures = run("aalsig.post", "testmode", "--dir", bench_dir,
                          "--calibration", bench_dir / "testmode_calibration.toml")
    assert result.returncode == 0, result.stderr
    assert figures == pytest.approx(
        {"dvdet_mv": 100.0, "gain_pred_db": 19.0103, "gain_error_db": 4.0103}, abs=1e-4)


def test_calibrate_then_post_gives_zero_error(bench_dir, tmp_path):
    calibration = tmp_path / "testmode_calibration.toml"
    result, _ = run("aalsig.calibrate", "--dir", bench_dir, "--out", calibration)
    assert result.returncode == 0, result.stderr
    assert "make calibrate" in calibration.read_text().splitlines()[0]
    result, figures = run("aalsig.post", "testmode", "--dir", bench_dir, "--calibration", calibration)
    assert result.returncode == 0, result.stderr
    assert figures["gain_error_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["gain_pred_db"] == pytest.approx(15.0, abs=1e-9)


@pytest.mark.parametrize("bench, name", [
    ("sparams", "sparams.txt"),
    ("nf", "nf.txt"),
    ("p1db", "p1db.txt"),
    ("p1db", "p1db_s21.txt"),
    ("testmode", "testmode.txt"),
    ("testmode", "testmode_calibration.toml"),
])
def test_missing_file_fails(bench_dir, bench, name):
    (bench_dir / name).unlink()
    extra = ["--calibration", bench_dir / "testmode_calibration.toml"] if bench == "testmode" else []
    result, figures = run("aalsig.post", bench, "--dir", bench_dir, *extra)
    assert result.returncode != 0
    assert name in result.stderr
    assert figures == {}


@pytest.mark.parametrize("bench, case, name, message", [
    ("sparams", "sparams_short_row.txt", "sparams.txt", "sparams.txt:5: expected 12 columns"),
    ("sparams", "sparams_freq_mismatch.txt", "sparams.txt", "frequency columns disagree"),
    ("nf", "nf_non_numeric.txt", "nf.txt", "nf.txt:4: non-numeric"),
    ("p1db", "p1db_no_header.txt", "p1db.txt", "p1db.txt:1: expected header"),
    ("testmode", "testmode_missing_key.txt", "testmode.txt", "missing vdet_on_v"),
])
def test_garbled_file_fails(bench_dir, bench, case, name, message):
    shutil.copyfile(CASES / "garbled" / case, bench_dir / name)
    extra = ["--calibration", bench_dir / "testmode_calibration.toml"] if bench == "testmode" else []
    result, figures = run("aalsig.post", bench, "--dir", bench_dir, *extra)
    assert result.returncode != 0
    assert message in result.stderr
    assert figures == {}


def test_p1db_far_from_s21_fails(bench_dir):
    (bench_dir / "p1db_s21.txt").write_text("s21_db = 15.6\n")
    result, figures = run("aalsig.post", "p1db", "--dir", bench_dir)
    assert result.returncode != 0
    assert "differs from S21" in result.stderr
    assert figures == {}


def test_sweep_short_of_the_stability_band_fails(bench_dir):
    rows = (bench_dir / "sparams.txt").read_text().splitlines(True)
    (bench_dir / "sparams.txt").write_text("".join(rows[3:7]))
    result, figures = run("aalsig.post", "sparams", "--dir", bench_dir)
    assert result.returncode != 0
    assert "does not span" in result.stderr
    assert figures == {}


def test_no_directory_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result, figures = run("aalsig.post", "nf", env=env)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert figures == {}


def test_nf_table_reads_its_columns(tmp_path):
    path = tmp_path / "nf.csv"
    path.write_text("freq_hz,nf_db\n3e9,3.5\n4e9,3.1\n")
    freq, nf = read_nf_table(path)
    assert list(freq) == [3e9, 4e9] and list(nf) == [3.5, 3.1]


def test_nf_table_without_header_fails(tmp_path):
    path = tmp_path / "nf.csv"
    path.write_text("3e9,3.5\n")
    with pytest.raises(ValueError, match="header"):
        read_nf_table(path)
