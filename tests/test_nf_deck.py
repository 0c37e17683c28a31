"""The nf deck and the NF formula on a matched 3 dB pad at 290 K."""

import re
import subprocess
from pathlib import Path

import pytest

from aalsig.post import main as post

ROOT = Path(__file__).resolve().parents[1]


def run_deck(folder, temperature):
    deck = (ROOT / "benches" / "nf.sp").read_text()
    include = re.compile(r"^\.include\s+\S*aalsig\.spice\s*$", re.M)
    assert include.search(deck), "nf.sp no longer includes aalsig.spice"
    deck = include.sub(f".include {ROOT / 'tests' / 'cases' / 'nf_pad.spice'}\n.temp {temperature}", deck)
    (folder / "nf.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "nf.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert (folder / "nf.txt").is_file(), "the deck wrote no noise data"


def test_matched_pad_reads_3db_at_290k(tmp_path, capsys):
    print("running benches/nf.sp on a 3 dB pad at 16.85 C")
    run_deck(tmp_path, 16.85)
    assert post(["nf", "--dir", str(tmp_path)]) == 0
    figures = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    assert float(figures["nf_4g_db"]) == pytest.approx(3.0, abs=0.05)
    assert float(figures["nf_max_db"]) == pytest.approx(3.0, abs=0.05)


def test_hot_pad_reads_high(tmp_path, capsys):
    # F = 1 + (L - 1) T / T0 for a matched pad at T, 3.48 dB at 85 C
    run_deck(tmp_path, 85)
    assert post(["nf", "--dir", str(tmp_path)]) == 0
    figures = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    assert float(figures["nf_4g_db"]) == pytest.approx(3.48, abs=0.05)
