"""Datasheet generator and its refusals."""

import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from aalsig import coilfit, datasheet, datasheet_data
from aalsig.datasheet_text import number

REPOSITORY = Path(__file__).resolve().parents[1]
CASE = Path(__file__).parent / "cases" / "datasheet"
PROJECT_FILES = ["spice/aalsig.spice", "spice/coil.spice", "spice/coils.spice", "benches/package.sp", "benches/testmode.sp",
                 "data/testmode_calibration.toml", "data/testmode_tone_sweep.csv", "signoff/pending",
                 ".gitignore"]
INPUTS = ["benches/package.sp", "spice/aalsig.spice", "build/layout/aalsig_core.gds",
          "build/layout/injector.gds", "build/layout/detector.gds", "build/netlist/detector.spice"]
RUN = "build/signoff/aalsig"
COILS_RUN = "build/signoff/aalsig_coils"
COILS = ("ls1", "ld1", "ld2")
COILS_INPUTS = (["spice/aalsig.spice", "build/layout/aalsig_core.gds", "build/layout/injector.gds",
                 "build/layout/detector.gds"] + [f"spice/drawn/{coil}.spice" for coil in COILS]
                + [f"build/layout/{coil}.gds" for coil in COILS])
SIZES = {"aalsig_core": (300.0, 300.0), "injector": (60.0, 40.0), "detector": (200.0, 150.0),
         "ls1": (331.0, 332.0), "ld1": (445.0, 446.0), "ld2": (365.0, 366.0)}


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
    shutil.copytree(CASE / "coils_run", root / COILS_RUN)
    shutil.copytree(CASE / "drawn", root / "spice" / "drawn")
    (root / "layout").mkdir()
    shutil.copy(CASE / "coils.py", root / "layout" / "coils.py")
    for name in INPUTS[2:] + [f"build/layout/{coil}.gds" for coil in COILS]:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(f"stand-in for {name}\n")

    # commit, name that commit in the tone sweep, then sign the run with the hashes of its inputs
    git(root, "init", "-q")
    git(root, "add", "-A")
    git(root, "commit", "-q", "-m", "case")
    sweep = root / "data/testmode_tone_sweep.csv"
    sweep.write_text(re.sub(r"at commit [0-9a-f]{40}", f"at commit {head(root)}", sweep.read_text()))
    git(root, "commit", "-q", "-am", "sweep")
    sign_runs(root)

    # The layout needs klayout and a real GDS, so the tests draw a stand-in.
    def layout(root, path, stamp):
        path.write_bytes(b"")
        return dict(SIZES)
    monkeypatch.setattr(datasheet, "draw_layout", layout)
    return root


def sign_runs(root):
    """Date both runs after the last commit and give them the hashes of their inputs."""
    later = commit_time(root) + 5
    for run, inputs in ((RUN, INPUTS), (COILS_RUN, COILS_INPUTS)):
        report = root / run / "report.json"
        data = json.loads(report.read_text())
        data["inputs"] = {name: digest(root / name) for name in inputs}
        report.write_text(json.dumps(data))
        os.utime(report, (later, later))


def head(root):
    return subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, check=True, capture_output=True,
                          text=True).stdout.strip()


def commit_time(root):
    result = subprocess.run(["git", "log", "-1", "--format=%ct"], cwd=root, check=True,
                            capture_output=True, text=True)
    return int(result.stdout)


def edit_report(root, run=RUN, **changes):
    report = root / run / "report.json"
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

    # the package names the test pins' terminations of the bench
    assert "| TESTIN to the board's ground, the tester's termination | 50 ohm |" in text
    assert "| VDET to the board's ground, the tester's input | 1 Mohm with 10 pF |" in text

    # a row of the model bench carries the model's view
    model = next(line for line in text.splitlines() if "(model_band_error)" in line)
    assert datasheet.COILS_VIEW not in model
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


def test_package_bench_without_a_termination_is_refused(project):
    bench = project / "benches/package.sp"
    bench.write_text(bench.read_text().replace("rtest testin 0 50\n", ""))
    git(project, "commit", "-q", "-am", "no termination on TESTIN")
    sign_runs(project)
    assert "cannot read the termination rtest" in refusal(project)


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
    for run in (RUN, COILS_RUN):
        data = json.loads((project / run / "report.json").read_text())
        data["inputs"]["spice/aalsig.spice"] = digest(netlist)
        (project / run / "report.json").write_text(json.dumps(data))
        os.utime(project / run / "report.json", (later, later))
    assert "spice/aalsig.spice changed since the tone sweep" in refusal(project)


# Coils and the run on the drawn coils

def coil_section(text):
    return text[text.index("## Coils"):text.index("## Results")]


def coil_results(text):
    return text[text.index("## Results on the drawn coils"):text.index("## Power and area")]


def test_coils_are_described_from_their_models(project):
    text = datasheet.generate(project).read_text()
    section = coil_section(text)
    print(section)

    # drawn sizes from the models, block sizes from the GDS
    sizes = coilfit.drawn_sizes(CASE / "coils.py")
    for name, connects in (("ls1", "S1 to VSS"), ("ld1", "VDD1 to D1"), ("ld2", "VDD2 to D2")):
        size = sizes[name]
        width, height = SIZES[name]
        assert (f"| {name.capitalize()} | {name} | {connects} | {size['w']:g} | {size['s']:g} | {size['d']:g} | "
                f"{size['nr_r']} | {width:g} x {height:g} |") in section

    # lumped and fitted figures side by side
    lumped, (quality, _) = datasheet_data.read_coils(project)
    for name, _, _, value, rdc in lumped:
        params, _ = coilfit.read_spice(CASE / "drawn" / f"{name.lower()}.spice")
        at = np.array([1e9, 4e9])
        fitted = coilfit.figures(at, coilfit.y_params(params, at))
        cells = [name, number(value), quality, number(rdc), number(fitted["l"][0] * 1e9),
                 number(fitted["l"][1] * 1e9), number(fitted["q"][1])]
        assert "| " + " | ".join(cells) + " |" in section, cells

    # the model and the EM run that each figure comes from
    for name in COILS:
        assert f"| spice/drawn/{name}.spice | build/em/{name}.s2p of the datasheet test case | 0000000 |" in section


def test_results_on_the_drawn_coils(project):
    text = datasheet.generate(project).read_text()
    section = coil_results(text)
    print(section)

    assert "verdict OPEN" in section and datasheet.COILS_VIEW in section
    header = next(line for line in section.splitlines() if line.startswith("| Figure (row) | Kind"))
    assert [cell.strip() for cell in header.split("|")[4:8]] == ["tt", "ss_hot", "ss_cold", "ff_cold"]

    # open rows keep their figures and give their reasons
    nf = next(line for line in section.splitlines() if line.startswith("| NF, greatest") and "(nf_band)" in line)
    assert "| 4.620 (missed) |" in nf and "| 3.692 |" in nf
    ripple = next(line for line in section.splitlines() if "(s21_ripple)" in line and "ss_cold" not in line)
    assert "3.111 (missed)" in ripple
    assert "Ld1's metal, 10.3 ohm at DC" in section and "raises the Q of the D1 and D2 tanks" in section
    assert "4.086 (missed, stretch)" in section
    assert "| 2 | 12.14 |" in section


def test_area_includes_the_coils(project):
    text = datasheet.generate(project).read_text()
    blocks = sum(SIZES[cell][0] * SIZES[cell][1] for cell in ("aalsig_core", "injector", "detector"))
    total = sum(width * height for width, height in SIZES.values())
    print(f"blocks {blocks / 1e6:.4f} mm2, whole IP {total / 1e6:.4f} mm2")

    for cell in COILS:
        width, height = SIZES[cell]
        assert f"| {cell} | {cell.capitalize()} from " in text
        assert f"| {width:g} x {height:g} | {width * height / 1e6:.4f} |" in text
    assert f"| Whole IP | the blocks and the coils above |  | {total / 1e6:.4f} |" in text
    assert (f"The drawn blocks take {blocks / 1e6:.3f} mm2 and the coils {(total - blocks) / 1e6:.3f} mm2, "
            f"so the whole IP takes {total / 1e6:.3f} mm2") in text


def test_missing_coils_run_is_refused(project):
    shutil.rmtree(project / COILS_RUN)
    assert "aalsig_coils/report.json is missing" in refusal(project)


@pytest.mark.parametrize("verdict", ["PARTIAL", "FAIL"])
def test_unfinished_coils_run_is_refused(project, verdict):
    edit_report(project, COILS_RUN, verdict=verdict)
    message = refusal(project)
    assert f"verdict {verdict}" in message and "aalsig_coils.toml" in message


def test_stale_coils_run_is_refused(project):
    earlier = commit_time(project) - 60
    os.utime(project / COILS_RUN / "report.json", (earlier, earlier))
    message = refusal(project)
    assert "older than commit" in message and "aalsig_coils.toml" in message


def test_coils_run_with_changed_coil_is_refused(project):
    # only the run on the drawn coils takes the coils' GDS
    (project / "build/layout/ld1.gds").write_text("changed\n")
    message = refusal(project)
    assert "build/layout/ld1.gds changed" in message and "aalsig_coils.toml" in message


def test_coils_run_missing_corner_is_refused(project):
    values = project / COILS_RUN / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True)
                              if not line.startswith("s21_band,ss_hot,")))
    assert "row s21_band of the last signoff run of signoff/aalsig_coils.toml lacks ss_hot" in refusal(project)


def test_coils_run_without_a_row_is_refused(project):
    values = project / COILS_RUN / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True)
                              if not line.startswith("gain_tt,")))
    assert "row gain_tt has no values" in refusal(project)


def test_run_of_the_other_configuration_is_refused(project):
    edit_report(project, COILS_RUN, name="aalsig")
    assert "is a run of 'aalsig', not of aalsig_coils" in refusal(project)


def test_coils_run_values_from_another_run_are_refused(project):
    values = project / COILS_RUN / "spec" / "values.csv"
    values.write_text(values.read_text().replace("nf_band,ss_hot,4.62024", "nf_band,ss_hot,4.7"))
    assert "not from one run" in refusal(project)


def test_coils_run_with_schematic_coil_is_refused(project):
    (project / COILS_RUN / "netlists/ld2.spice").write_text("* ld2\n")
    assert "not the extracted ld2" in refusal(project)


# Reading the fitted models

def test_fitted_model_figures_by_hand(tmp_path):
    (tmp_path / "spice/drawn").mkdir(parents=True)
    shutil.copy(CASE / "lc_ls1.spice", tmp_path / "spice/drawn/ls1.spice")
    size = coilfit.drawn_sizes(CASE / "coils.py")["ls1"]
    coil = datasheet_data.read_drawn_coil(tmp_path, "ls1", size)
    print(coil)

    # 5 nH with 2 ohm in series and 50 fF across
    def impedance(freq):
        omega = 2 * np.pi * freq
        return 1 / (1 / (2.0 + 1j * omega * 5e-9) + 1j * omega * 50e-15) + 1e-3 + 1j * omega * 1e-12
    low, centre = impedance(1e9), impedance(4e9)
    assert coil["l_low"] == pytest.approx(low.imag / (2 * np.pi * 1e9), rel=1e-4)
    assert coil["l_centre"] == pytest.approx(centre.imag / (2 * np.pi * 4e9), rel=1e-4)
    assert coil["q_centre"] == pytest.approx(centre.imag / centre.real, rel=1e-3)
    assert coil["resonance"] == pytest.approx(1 / (2 * np.pi * np.sqrt(5e-9 * 50e-15)), rel=2e-3)
    assert coil["rdc"] == pytest.approx(2.001)
    assert coil["size"] == size
    assert (coil["em_file"], coil["em_run"], coil["fit_commit"]) == (
        "build/em/ls1.s2p", "the datasheet test case", "0000000")


def drawn_project(tmp_path):
    shutil.copytree(CASE / "drawn", tmp_path / "spice/drawn")
    (tmp_path / "layout").mkdir()
    shutil.copy(CASE / "coils.py", tmp_path / "layout/coils.py")
    return tmp_path


def drawn_refusal(root):
    with pytest.raises(datasheet.Refused) as caught:
        datasheet_data.read_drawn_coils(root)
    print(f"refused: {caught.value}")
    return str(caught.value)


def test_case_models_are_read(tmp_path):
    coils = datasheet_data.read_drawn_coils(drawn_project(tmp_path))
    assert list(coils) == list(COILS)
    for name, coil in coils.items():
        assert coil["file"] == f"spice/drawn/{name}.spice"
        assert 0 < coil["l_low"] and 0 < coil["q_centre"] and coil["resonance"] > 4e9


def test_missing_model_is_refused(tmp_path):
    (drawn_project(tmp_path) / "spice/drawn/ld2.spice").unlink()
    assert "spice/drawn/ld2.spice is missing" in drawn_refusal(tmp_path)


def test_model_without_its_source_line_is_refused(tmp_path):
    model = drawn_project(tmp_path) / "spice/drawn/ld1.spice"
    model.write_text("\n".join(model.read_text().splitlines()[1:]) + "\n")
    assert "does not name the EM run" in drawn_refusal(tmp_path)


def test_model_missing_an_element_is_refused(tmp_path):
    model = drawn_project(tmp_path) / "spice/drawn/ls1.spice"
    model.write_text("".join(line for line in model.read_text().splitlines(True) if not line.startswith("rsub_b")))
    assert "lacks rsub_b" in drawn_refusal(tmp_path)


def test_model_with_garbled_value_is_refused(tmp_path):
    model = drawn_project(tmp_path) / "spice/drawn/ls1.spice"
    model.write_text(model.read_text().replace("r1=3.36", "r1=three"))
    assert "spice/drawn/ls1.spice" in drawn_refusal(tmp_path)


def test_model_of_another_coil_is_refused(tmp_path):
    root = drawn_project(tmp_path)
    shutil.copy(root / "spice/drawn/ld2.spice", root / "spice/drawn/ld1.spice")
    assert "no .subckt ld1" in drawn_refusal(tmp_path)


def test_model_of_an_older_drawing_is_refused(tmp_path):
    script = drawn_project(tmp_path) / "layout/coils.py"
    script.write_text(script.read_text().replace('"d": 250.0', '"d": 240.0'))
    message = drawn_refusal(tmp_path)
    assert "spice/drawn/ld1.spice was fitted to" in message and "d=240" in message and "make coilfit" in message
