"""Datasheet generator and its refusals."""

import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from aalsig import datasheet

REPOSITORY = Path(__file__).resolve().parents[1]
CASE = Path(__file__).parent / "cases" / "datasheet"
PROJECT_FILES = ["spice/aalsig.spice", "spice/coil.spice", "spice/coils.spice", "benches/package.sp", "benches/testmode.sp",
                 "data/testmode_calibration.toml", "data/testmode_tone_sweep.csv", "signoff/pending",
                 ".gitignore"]
INPUTS = ["benches/package.sp", "spice/aalsig.spice", "build/layout/aalsig_core.gds",
          "build/layout/injector.gds", "build/layout/detector.gds", "build/netlist/detector.spice"]
RUN = "build/signoff/aalsig"


def git(root, *args):
    subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@localhost", *args],
                   cwd=root, check=True, capture_output=True)


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


@pytest.fixture
def project(tmp_path, monkeypatch):
    root = tmp_path / "project"

    # copy the project files and the cut-down run
    for name in PROJECT_FILES:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(REPOSITORY / name, root / name)
    shutil.copytree(CASE / "signoff", root / "signoff", dirs_exist_ok=True)
    shutil.copytree(CASE / "run", root / RUN)
    for name in INPUTS[2:]:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(f"stand-in for {name}\n")

    # commit, name that commit in the tone sweep, then sign the run with the hashes of its inputs
    git(root, "init", "-q")
    git(root, "add", "-A")
    git(root, "commit", "-q", "-m", "case")
    sweep = root / "data/testmode_tone_sweep.csv"
    sweep.write_text(re.sub(r"at commit [0-9a-f]{40}", f"at commit {head(root)}", sweep.read_text()))
    git(root, "commit", "-q", "-am", "sweep")
    report = root / RUN / "report.json"
    data = json.loads(report.read_text())
    data["inputs"] = {name: digest(root / name) for name in INPUTS}
    report.write_text(json.dumps(data))
    later = commit_time(root) + 5
    os.utime(report, (later, later))

    # The layout needs klayout and a real GDS, so the tests draw a stand-in.
    def layout(root, path, stamp):
        path.write_bytes(b"")
        return {"aalsig_core": (300.0, 300.0), "injector": (60.0, 40.0), "detector": (200.0, 150.0)}
    monkeypatch.setattr(datasheet, "draw_layout", layout)
    return root


def head(root):
    return subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, check=True, capture_output=True,
                          text=True).stdout.strip()


def commit_time(root):
    result = subprocess.run(["git", "log", "-1", "--format=%ct"], cwd=root, check=True,
                            capture_output=True, text=True)
    return int(result.stdout)


def edit_report(root, **changes):
    report = root / RUN / "report.json"
    stamp = report.stat().st_mtime
    data = json.loads(report.read_text())
    data.update(changes)
    report.write_text(json.dumps(data))
    os.utime(report, (stamp, stamp))


def refusal(root):
    with pytest.raises(datasheet.Refused) as caught:
        datasheet.generate(root)
    print(f"refused: {caught.value}")
    assert not (root / "doc" / "datasheet.md").exists()
    return str(caught.value)


def test_good_run_is_accepted(project):
    markdown = datasheet.generate(project)
    text = markdown.read_text()
    print(f"wrote {len(text)} characters")

    assert "aalsig/datasheet.py (`make datasheet`)" in text
    commit = head(project)
    assert commit in text and "verdict OPEN" in text

    # each corner has its column in the results
    header = next(line for line in text.splitlines() if line.startswith("| Figure (row) | Kind"))
    assert [cell.strip() for cell in header.split("|")[4:8]] == ["tt", "ss_hot", "ss_cold", "ff_cold"]
    assert "| 15.31 |" in text
    assert "3.574 (missed, stretch)" in text
    assert "open: the Verilog-A model" in text
    assert datasheet.CORE_VIEW in text

    # a row of the model bench carries the model's view
    model = next(line for line in text.splitlines() if "(model_band_error)" in line)
    assert model.rstrip(" |").endswith(datasheet.MODEL_VIEW) and "| 0.34 |" in model

    # plots under 60 kB, each stamped
    for name in ("s21", "s11", "s22", "nf", "p1db", "testmode", "startup", "tone_sweep"):
        plot = project / "doc" / "datasheet" / f"{name}.png"
        assert 0 < plot.stat().st_size < 60_000, name
        assert b"aalsig/datasheet.py" in plot.read_bytes() and commit.encode() in plot.read_bytes()


def test_missing_run_is_refused(project):
    shutil.rmtree(project / RUN)
    result = subprocess.run([sys.executable, "-m", "aalsig.datasheet", "--root", str(project)],
                            cwd=REPOSITORY, capture_output=True, text=True, timeout=60)
    print(result.stderr)
    assert result.returncode != 0
    assert "make check" in result.stderr and len(result.stderr.strip().splitlines()) == 1


@pytest.mark.parametrize("verdict", ["PARTIAL", "FAIL", "ERROR"])
def test_unfinished_verdict_is_refused(project, verdict):
    edit_report(project, verdict=verdict)
    assert f"verdict {verdict}" in refusal(project)


def test_missing_corner_is_refused(project):
    values = project / RUN / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True)
                              if not line.startswith("nf_band,ss_cold,")))
    assert "nf_band" in (message := refusal(project)) and "ss_cold" in message


def test_missing_sample_is_refused(project):
    values = project / RUN / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True)
                              if not line.startswith("testmode_mismatch,tt sample 2,")))
    assert "tt sample 2" in refusal(project)


def test_stale_run_is_refused(project):
    earlier = commit_time(project) - 60
    os.utime(project / RUN / "report.json", (earlier, earlier))
    assert "older than commit" in refusal(project)


def test_changed_input_is_refused(project):
    # build/ is ignored by git, so only the hash can tell
    (project / "build/netlist/detector.spice").write_text("changed\n")
    assert "build/netlist/detector.spice changed" in refusal(project)


def test_modified_tracked_file_is_refused(project):
    with (project / "signoff/pending").open("a") as stream:
        stream.write("extra  an item added after the run\n")
    assert "signoff/pending" in refusal(project)


def test_own_outputs_do_not_count_as_changes(project, monkeypatch):
    datasheet.generate(project)

    # commit the datasheet after the run, then edit it
    monkeypatch.setenv("GIT_COMMITTER_DATE", f"@{commit_time(project) + 3600} +0000")
    git(project, "add", "doc")
    git(project, "commit", "-q", "-m", "datasheet")
    (project / "doc" / "datasheet.md").write_text("edited\n")
    datasheet.generate(project)
    assert "edited" not in (project / "doc" / "datasheet.md").read_text()


def test_missing_bench_file_is_refused(project):
    (project / RUN / "spec/nf/ff_cold/nf.csv").unlink()
    assert "nf/ff_cold/nf.csv is missing" in refusal(project)


def test_values_from_another_run_are_refused(project):
    values = project / RUN / "spec" / "values.csv"
    values.write_text(values.read_text().replace("ip1db,tt,-11.5043", "ip1db,tt,-11.9"))
    assert "not from one run" in refusal(project)


def test_schematic_core_is_refused(project):
    (project / RUN / "netlists/aalsig_core.spice").write_text("* aalsig_core\n")
    assert "not the extracted aalsig_core" in refusal(project)


def test_schematic_detector_is_refused(project):
    (project / RUN / "netlists/detector.spice").write_text("* detector\n")
    assert "not the extracted detector" in refusal(project)


def test_layout_without_python_exe_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PYTHON_EXE", raising=False)
    with pytest.raises(datasheet.Refused, match="PYTHON_EXE is not set"):
        datasheet.draw_layout(REPOSITORY, tmp_path / "layout.png", {})


def test_layout_without_klayout_fails(tmp_path, monkeypatch):
    # stand in for a Python that lacks the klayout module
    python = tmp_path / "python"
    python.write_text("#!/bin/sh\necho \"ModuleNotFoundError: No module named 'klayout'\" >&2\nexit 1\n")
    python.chmod(0o755)
    monkeypatch.setenv("PYTHON_EXE", str(python))
    with pytest.raises(datasheet.Refused, match="plot_layout.py failed.*klayout"):
        datasheet.draw_layout(REPOSITORY, tmp_path / "layout.png", {})


def test_circuit_changed_since_the_tone_sweep_is_refused(project):
    netlist = project / "spice/aalsig.spice"
    netlist.write_text(netlist.read_text().replace("xw4 RFIN VSS cparasitic c=10f", "xw4 RFIN VSS cparasitic c=12f"))
    git(project, "commit", "-q", "-am", "heavier RFIN wire")
    later = commit_time(project) + 5
    os.utime(project / RUN / "report.json", (later, later))
    data = json.loads((project / RUN / "report.json").read_text())
    data["inputs"]["spice/aalsig.spice"] = digest(netlist)
    (project / RUN / "report.json").write_text(json.dumps(data))
    os.utime(project / RUN / "report.json", (later, later))
    assert "spice/aalsig.spice changed since the tone sweep" in refusal(project)
