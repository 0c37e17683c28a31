"""Aalsig datasheet."""

import argparse
import csv
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import textwrap
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

import numpy as np
import skrf

from .band import band_worst
from .benchfiles import read_columns, read_named_values, read_nf_table, read_printed_figures
from .compression import input_p1db
from .repository import ROOT, changed_files, git, head_commit
from .testmode import read_calibration

CONFIG = "signoff/aalsig.toml"
RUN = "build/signoff/aalsig"
MARKDOWN = "doc/datasheet.md"
PLOTS = "doc/datasheet"
CALIBRATION = "data/testmode_calibration.toml"
TONE_SWEEP = "data/testmode_tone_sweep.csv"
TOP_NETLIST = "spice/aalsig.spice"
PACKAGE_BENCH = "benches/package.sp"
TESTMODE_BENCH = "benches/testmode.sp"
PENDING = "signoff/pending"
SWEEP_CIRCUIT = ("xschem", "spice", "layout/aalsig_core.tcl", TESTMODE_BENCH)
GENERATOR = "aalsig/datasheet.py (`make datasheet`)"
GENERATOR_PLAIN = "aalsig/datasheet.py (make datasheet)"

ACCEPTED = ("PASS", "OPEN")
CORE_VIEW = "extracted core (injector and detector as schematics)"
MODEL_VIEW = "model against the extracted core"
PASSBAND = (3.0e9, 5.0e9)
CENTRE = 4.0e9
TONE_REFERENCE_DBM = -25.0
TONE_BOUND_DB = 0.5
FIGURE_PIXELS = (640, 420)
FIGURE_DPI = 100

PINS = {
    "RFIN": ("in", "RF input, 50 ohm, AC-coupled through Cin to the source of the CG device"),
    "RFOUT": ("out", "RF output, 50 ohm, AC-coupled through Cout from the CS drain. "
                     "The detector reads it, and it must sit at 0 V DC in test mode"),
    "TESTIN": ("in", "test-tone pad, terminated on chip in about 60 ohm (rsil)"),
    "TEST_EN": ("in", "CMOS level, high selects the test mode and connects the tone to the CG source"),
    "VDET": ("out", "DC output of the detector for the tester"),
    "VDD": ("inout", "supply, 1.08 to 1.32 V"),
    "VSS": ("inout", "ground and substrate"),
}


class Refused(Exception):
    pass


def progress(message):
    print(f"aalsig.datasheet: {message}", flush=True)


# Configuration

@dataclass
class Row:
    name: str
    figure: str
    source: str
    minimum: float | None = None
    maximum: float | None = None
    unit: str = ""
    about: str = ""
    stretch: bool = False
    corners: list | None = None
    samples: int = 0

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def kind(self):
        owner = "specification" if self.source == "limits" else "project"
        return f"{owner}, stretch" if self.stretch else owner

    @property
    def view(self):
        return MODEL_VIEW if self.bench == "model" else CORE_VIEW

    def limit_text(self):
        unit = f" {self.unit}" if self.unit else ""
        parts = []
        if self.minimum is not None:
            parts.append(f"at least {self.minimum:g}{unit}")
        if self.maximum is not None:
            parts.append(f"at most {self.maximum:g}{unit}")
        return " and ".join(parts)

    def meets(self, value):
        return ((self.minimum is None or value >= self.minimum)
                and (self.maximum is None or value <= self.maximum))

    def worst(self, values):
        if self.minimum is not None and self.maximum is None:
            return min(values)
        if self.maximum is not None and self.minimum is None:
            return max(values)
        return None


@dataclass
class Config:
    path: Path
    corners: list
    rows: dict
    layout: dict = field(default_factory=dict)

    @property
    def corner_names(self):
        return [corner["name"] for corner in self.corners]


def _read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise Refused(f"{path} not found") from None
    except tomllib.TOMLDecodeError as error:
        raise Refused(f"{path}: {error}") from None


def load_config(root, config=CONFIG):
    path = Path(root) / config
    project = _read_toml(path)
    if "include" not in project:
        raise Refused(f"{config} includes no limits file")
    limits = _read_toml(Path(root) / project["include"])

    corners = limits.get("corner", []) + project.get("corner", [])
    if not corners:
        raise Refused(f"{config} and {project['include']} name no corner")
    rows = {}
    for source, data in (("limits", limits), ("project", project)):
        for entry in data.get("spec", []):
            row = Row(name=entry["name"], figure=entry["figure"], source=source,
                      minimum=entry.get("min"), maximum=entry.get("max"),
                      unit=entry.get("unit", ""), about=entry.get("about", ""),
                      stretch=bool(entry.get("stretch", False)), corners=entry.get("corners"),
                      samples=int(entry.get("samples", 0)))
            if row.name in rows:
                raise Refused(f"row {row.name} is given twice in {config} and its limits file")
            rows[row.name] = row
    layout = {cell["name"]: cell["layout"] for cell in project.get("cell", []) if "layout" in cell}
    return Config(path=path, corners=corners, rows=rows, layout=layout)


# Run and its checks

@dataclass
class Run:
    folder: Path
    report: dict
    values: list
    time: float
    commit: str = ""
    commit_time: int = 0

    @property
    def date(self):
        return datetime.fromtimestamp(self.time, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")

    @property
    def verdict(self):
        return self.report["verdict"]

    def label(self, short=False):
        commit = self.commit[:12] if short else self.commit
        return f"signoff run of commit {commit}, report of {self.date}"

    def spec_dir(self, bench, where):
        return self.folder / "spec" / bench / where.replace(" ", "_")


def load_run(root, run=RUN):
    folder = Path(root) / run
    report_path = folder / "report.json"
    if not report_path.is_file():
        raise Refused(f"there is no whole signoff run ({run}/report.json is missing); "
                      f"run make check first")
    try:
        report = json.loads(report_path.read_text())
    except (OSError, ValueError) as error:
        raise Refused(f"{run}/report.json cannot be read ({error}); run make check again") from None
    for key in ("verdict", "checks", "inputs", "figures"):
        if key not in report:
            raise Refused(f"{run}/report.json has no {key}; run make check again")

    values_path = folder / "spec" / "values.csv"
    if not values_path.is_file():
        raise Refused(f"{run}/spec/values.csv is missing; run make check again")
    values = []
    with values_path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise Refused(f"{run}/spec/values.csv lacks its header row,where,value,unit")
        for number, line in enumerate(reader, start=2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise Refused(f"{run}/spec/values.csv:{number}: value {line['value']!r} "
                              f"is not a number") from None
            if not math.isfinite(value):
                raise Refused(f"{run}/spec/values.csv:{number}: value is not finite")
            values.append({"row": line["row"], "where": line["where"], "value": value,
                           "unit": line["unit"] or ""})
    if not values:
        raise Refused(f"{run}/spec/values.csv holds no values; run make check again")
    return Run(folder=folder, report=report, values=values, time=report_path.stat().st_mtime)


def _sha256(path):
    digest = hashlib.sha256()
    with open(path, "rb") as stream:
        for block in iter(lambda: stream.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def _spec_items(run):
    spec = run.report["checks"].get("spec")
    if not spec or "items" not in spec:
        raise Refused("report.json has no spec check; run make check again")
    return {item["name"]: item for item in spec["items"]}


def values_by_row(run):
    rows = {}
    for entry in run.values:
        rows.setdefault(entry["row"], []).append(entry)
    return rows


def required_places(row, config):
    if row.samples:
        return [f"tt sample {index}" for index in range(1, row.samples + 1)]
    return list(row.corners or config.corner_names)


def check_run(root, config, run):
    """Refuse a run that is not a whole, current run of this tree."""
    root = Path(root)
    run_name = run.folder.relative_to(root) if run.folder.is_relative_to(root) else run.folder

    # verdict
    if run.report.get("name") != "aalsig":
        raise Refused(f"{run_name}/report.json is a run of {run.report.get('name')!r}, not of aalsig")
    verdict = run.report["verdict"]
    if verdict not in ACCEPTED:
        raise Refused(f"the last signoff run ({run_name}) has verdict {verdict}; "
                      f"only PASS or OPEN make a datasheet")
    if run.report.get("not_run"):
        raise Refused(f"the last signoff run left out {', '.join(run.report['not_run'])}; "
                      f"run make check")

    # Only a commit that changes more than the datasheet makes the run stale.
    own = [f":(exclude){MARKDOWN}", f":(exclude){PLOTS}"]
    last = git(root, "log", "-1", "--format=%H %ct", "--", ".", *own).split()
    if len(last) != 2:
        raise Refused("git log found no commit")
    run.commit, run.commit_time = last[0], int(last[1])
    if run.time < run.commit_time:
        committed = datetime.fromtimestamp(run.commit_time, timezone.utc).strftime("%Y-%m-%d %H:%M:%S UTC")
        raise Refused(f"the last signoff run ({run.date}) is older than commit {run.commit[:12]} "
                      f"({committed}); run make check first")

    # inputs unchanged since the run
    inputs = run.report["inputs"]
    if not inputs:
        raise Refused("report.json lists no inputs, so the run cannot be matched to this tree")
    for path, digest in sorted(inputs.items()):
        file = root / path
        if not file.is_file():
            raise Refused(f"input {path} of the last signoff run is missing now; run make check")
        if _sha256(file) != digest:
            raise Refused(f"input {path} changed since the last signoff run; run make check")
    for cell, layout in config.layout.items():
        if not any(os.path.normpath(path) == os.path.normpath(layout) for path in inputs):
            raise Refused(f"the layout {layout} of {cell} is not an input of the last signoff run")

    # tree unchanged since HEAD
    changed = changed_files(root, ignore=(MARKDOWN, PLOTS))
    if changed:
        raise Refused(f"tracked files differ from commit {head_commit(root)[:12]} "
                      f"({', '.join(changed)}); commit them and run make check")

    # every row at every corner
    rows = values_by_row(run)
    for name, entries in rows.items():
        if name not in config.rows:
            raise Refused(f"values.csv holds row {name}, which {CONFIG} does not define")
        row = config.rows[name]
        places = {entry["where"] for entry in entries}
        missing = [place for place in required_places(row, config)
                   if place not in places and not any(p.startswith(place + " ") for p in places)]
        if missing:
            raise Refused(f"row {name} of the last signoff run lacks {', '.join(missing)}; "
                          f"run make check")

    # rows without values must be open or stretch
    items = _spec_items(run)
    for name, row in config.rows.items():
        if name in rows or row.stretch:
            continue
        item = items.get(name)
        if not item or "pending" not in item:
            raise Refused(f"row {name} has no values in the last signoff run and is not open")

    # values and report agree
    for name, entries in rows.items():
        row = config.rows[name]
        worst = row.worst([entry["value"] for entry in entries])
        figure = run.report["figures"].get(f"spec.{name}")
        if worst is None:
            continue
        if figure is None:
            raise Refused(f"report.json has no figure for row {name}")
        if not math.isclose(worst, figure, rel_tol=1e-4, abs_tol=1e-9):
            raise Refused(f"values.csv gives {worst:g} for row {name} and report.json {figure:g}; "
                          f"they are not from one run")

    # the core was simulated from its extraction
    core = run.folder / "netlists" / "aalsig_core.spice"
    if not core.is_file() or "extracted" not in core.read_text().splitlines()[0]:
        raise Refused(f"{run_name}/netlists/aalsig_core.spice is not the extracted core")


# Bench results

def _need(path):
    if not path.is_file():
        raise Refused(f"{path} is missing from the last signoff run")
    return path


def _agree(what, value, expected, tolerance=1e-3):
    if not math.isclose(value, expected, rel_tol=0, abs_tol=tolerance):
        raise Refused(f"{what} gives {value:.6g} but values.csv {expected:.6g}; "
                      f"the run folder and values.csv are not from one run")


def _value(run, row, where):
    for entry in run.values:
        if entry["row"] == row and entry["where"] == where:
            return entry["value"]
    return None


def read_sparams(run, corner):
    path = _need(run.spec_dir("sparams", corner) / "aalsig.s2p")
    network = skrf.Network(str(path))
    freq = network.f
    s21 = network.s_db[:, 1, 0]
    expected = _value(run, "s21_band", corner)
    if expected is not None:
        _agree(f"{path} (least S21 in band)", band_worst(freq, s21, PASSBAND, "min")[0], expected)
    return {"freq": freq, "s11": network.s_db[:, 0, 0], "s21": s21, "s22": network.s_db[:, 1, 1]}


def read_nf(run, corner):
    path = _need(run.spec_dir("nf", corner) / "nf.csv")
    try:
        freq, nf = read_nf_table(path)
    except ValueError as error:
        raise Refused(str(error)) from None
    expected = _value(run, "nf_band", corner)
    if expected is not None:
        _agree(f"{path} (greatest NF in band)", band_worst(freq, nf, PASSBAND, "max")[0], expected)
    return {"freq": freq, "nf": nf}


def read_p1db(run, corner):
    folder = run.spec_dir("p1db", corner)
    table = read_columns(_need(folder / "p1db.txt"), 2, header="pin_dbm pout_dbm")
    s21 = read_named_values(_need(folder / "p1db_s21.txt"), ["s21_db"])["s21_db"]
    point, gain = input_p1db(table[:, 0], table[:, 1], s21_db=s21)
    expected = _value(run, "ip1db", corner)
    if expected is not None:
        _agree(f"{folder}/p1db.txt (input P1dB)", point, expected, tolerance=0.01)
    return {"pin": table[:, 0], "pout": table[:, 1], "ip1db": point, "gain": gain}


def read_startup(run, corner):
    path = _need(run.spec_dir("startup", corner) / "startup_ramp.txt")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise Refused(f"{path}: {error}") from None
    if table.shape[1] < 8 or table.shape[1] % 2 or not np.all(np.isfinite(table)):
        raise Refused(f"{path}: expected pairs of time and value with the supply in the fourth pair")
    return {"time": table[:, 0], "idd": table[:, 1], "vdd": table[:, 7]}


def read_testmode(run, where):
    folder = run.spec_dir("testmode", where)
    bench = read_named_values(_need(folder / "testmode.txt"),
                              ["tone_dbm", "s21_db", "vdet_off_v", "vdet_on_v"])
    post = read_printed_figures(_need(folder / "post.log"),
                                ["dvdet_mv", "gain_pred_db", "gain_error_db"])
    row = "testmode_mismatch" if "sample" in where else "testmode_error"
    expected = _value(run, row, where)
    if expected is None:
        raise Refused(f"values.csv has no {row} at {where}")
    _agree(f"{folder}/post.log (gain error)", post["gain_error_db"], expected, tolerance=1e-4)
    return {**bench, **post}


def read_startup_current(run, corner):
    post = _need(run.spec_dir("startup", corner) / "post.log")
    return read_printed_figures(post, ["idd_ramp_ma"])["idd_ramp_ma"]


# figures that the benches print beside their rows: label, bench, log, name, unit, view
OTHER_FIGURES = (
    ("S21 at 4 GHz", "sparams", "post.log", "s21_4g_db", "dB", CORE_VIEW),
    ("S22, greatest from 3.0 to 5.0 GHz", "sparams", "post.log", "s22_max_db", "dB", CORE_VIEW),
    ("IIP3 at 4 GHz, two tones 20 MHz apart", "model", "command.log", "iip3_transistors_dbm", "dBm",
     CORE_VIEW),
    ("Crossover of the detector's op-amp loop", "loop", "command.log", "crossover_mhz", "MHz", CORE_VIEW),
    ("Gain margin of the detector's op-amp loop", "loop", "command.log", "gain_margin_db", "dB", CORE_VIEW),
)


def read_other(run, corner):
    values = {}
    for label, bench, log, name, _, _ in OTHER_FIGURES:
        path = _need(run.spec_dir(bench, corner) / log)
        values[label] = read_printed_figures(path, [name])[name]
    return values


def gather(root, config, run):
    corners = config.corner_names
    samples = required_places(config.rows["testmode_mismatch"], config)
    try:
        data = {
            "sparams": {corner: read_sparams(run, corner) for corner in corners},
            "nf": {corner: read_nf(run, corner) for corner in corners},
            "p1db": {corner: read_p1db(run, corner) for corner in corners},
            "startup": {corner: read_startup(run, corner) for corner in corners},
            "current": {corner: read_startup_current(run, corner) for corner in corners},
            "testmode": {where: read_testmode(run, where) for where in corners + samples},
            "other": {corner: read_other(run, corner) for corner in corners},
        }
    except (OSError, ValueError) as error:
        raise Refused(str(error)) from None
    progress(f"read the bench files of {len(corners)} corners and {len(samples)} samples")
    return data


# Project files

def read_pins(root):
    path = Path(root) / TOP_NETLIST
    match = re.search(r"^\.subckt\s+aalsig\s+(.+)$", path.read_text(), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise Refused(f"{TOP_NETLIST} has no .subckt aalsig")
    pins = match.group(1).split()
    if sorted(pins) != sorted(PINS):
        raise Refused(f"the pins of aalsig in {TOP_NETLIST} ({' '.join(pins)}) are not the "
                      f"datasheet's ({' '.join(PINS)})")
    return pins


def read_coils(root):
    text = (Path(root) / TOP_NETLIST).read_text()
    coils = re.findall(r"^x(\w+)\s+(\w+)\s+(\w+)\s+coil\s+l=([\d.]+)n\s*$", text, re.MULTILINE)
    quality = re.search(r"^\*\s*Q of ([\d.]+) at ([\d.]+) GHz", (Path(root) / "spice/coil.spice").read_text(),
                        re.MULTILINE)
    if len(coils) != 3 or not quality:
        raise Refused(f"cannot read the three coils and their Q from {TOP_NETLIST} and spice/coil.spice")
    return [(name.capitalize(), a, b, float(value)) for name, a, b, value in coils], quality.groups()


def read_package(root):
    text = (Path(root) / PACKAGE_BENCH).read_text()
    supply = re.search(r"^\s*foreach supply\s+(.+)$", text, re.MULTILINE)
    ground = re.search(r"^\s*foreach ground\s+(.+)$", text, re.MULTILINE)
    resistance = re.search(r"^rsup\s+\S+\s+\S+\s+(\S+)\s*$", text, re.MULTILINE)
    pad = re.search(r"^cpad1\s+\S+\s+\S+\s+(\S+)\s*$", text, re.MULTILINE)
    step = re.search(r"\{vdd\+([\d.]+)\*step\}", text)
    if not (supply and ground and resistance and pad and step):
        raise Refused(f"cannot read the package sweep, rsup, the pad and the step from {PACKAGE_BENCH}")
    return {
        "supply_nh": [_henry(value) * 1e9 for value in supply.group(1).split()],
        "ground_nh": [_henry(value) * 1e9 for value in ground.group(1).split()],
        "resistance": resistance.group(1),
        "pad_ff": _henry(pad.group(1)) * 1e15,
        "step": step.group(1),
    }


def _henry(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    match = re.fullmatch(r"([\d.]+)([fpnu]?)", text)
    if not match:
        raise Refused(f"{PACKAGE_BENCH}: cannot read the value {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def read_testmode_timing(root):
    text = (Path(root) / TESTMODE_BENCH).read_text()
    start = re.search(r"^vtone .*sin\(0 \{tone_peak\} \{freq\} ([\d.]+)n\)", text, re.MULTILINE)
    window = re.search(r"meas tran vdet_on avg v\(vdet\) from=([\d.]+)n to=([\d.]+)n", text)
    if not (start and window):
        raise Refused(f"cannot read the tone start and the reading window from {TESTMODE_BENCH}")
    return float(start.group(1)), (float(window.group(1)), float(window.group(2)))


def read_tone_sweep(root):
    path = Path(root) / TONE_SWEEP
    if not path.is_file():
        raise Refused(f"{TONE_SWEEP} is missing; run make tonesweep")
    lines = path.read_text().splitlines()
    match = re.match(r"# Generated by .* at commit ([0-9a-f]{40})", lines[0]) if lines else None
    if not match or len(lines) < 3:
        raise Refused(f"{TONE_SWEEP} lacks its generator line or its values; run make tonesweep")
    header = lines[1].split(",")
    try:
        rows = [dict(zip(header, map(float, line.split(",")))) for line in lines[2:] if line.strip()]
    except ValueError:
        raise Refused(f"{TONE_SWEEP} holds a value that is not a number") from None
    # the circuit must be the one that was swept
    commit = match.group(1)
    try:
        changed = git(root, "diff", "--name-only", commit, "HEAD", "--", *SWEEP_CIRCUIT).split()
    except RuntimeError:
        raise Refused(f"{TONE_SWEEP} names commit {commit[:12]}, which this checkout does not hold; "
                      f"run make tonesweep") from None
    if changed:
        raise Refused(f"{', '.join(changed)} changed since the tone sweep of commit {commit[:12]}; "
                      f"run make tonesweep and commit {TONE_SWEEP}")

    reference = [row for row in rows if row["tone_dbm"] == TONE_REFERENCE_DBM]
    if len(reference) != 1:
        raise Refused(f"{TONE_SWEEP} has no single row at {TONE_REFERENCE_DBM:g} dBm")
    rows.sort(key=lambda row: row["tone_dbm"])
    for row in rows:
        row["deviation_db"] = row["gain_pred_db"] - reference[0]["gain_pred_db"]

    # widest run of tones around the reference within the bound
    index = rows.index(reference[0])
    low = high = index
    while low > 0 and abs(rows[low - 1]["deviation_db"]) <= TONE_BOUND_DB:
        low -= 1
    while high < len(rows) - 1 and abs(rows[high + 1]["deviation_db"]) <= TONE_BOUND_DB:
        high += 1
    return {"commit": commit, "generator": lines[0][2:], "rows": rows,
            "low": rows[low]["tone_dbm"], "high": rows[high]["tone_dbm"],
            "low_end": low == 0, "high_end": high == len(rows) - 1,
            "below": rows[low - 1]["tone_dbm"] if low > 0 else None,
            "above": rows[high + 1]["tone_dbm"] if high < len(rows) - 1 else None}


def read_pending(root):
    path = Path(root) / PENDING
    if not path.is_file():
        raise Refused(f"{PENDING} is missing")
    items = []
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.strip().partition(" ")
            items.append((key, reason.strip()))
    return items


# Plots

def _figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Aliased lines keep each plot near 25 kB instead of 60 to 80 kB.
    matplotlib.rcParams.update({"lines.antialiased": False, "patch.antialiased": False})

    width, height = FIGURE_PIXELS
    figure, axes = plt.subplots(figsize=(width / FIGURE_DPI, height / FIGURE_DPI), dpi=FIGURE_DPI)
    return plt, figure, axes


def _save(plt, figure, path, stamp, source, title, margins=(0.11, 0.97, 0.91, 0.22)):
    footer = "\n".join(textwrap.wrap(f"Generated by {GENERATOR_PLAIN} at commit {stamp['head'][:12]}, "
                                     f"verdict {stamp['verdict']}.", 125)
                       + textwrap.wrap(f"{source}.", 125))
    figure.text(0.01, 0.01, footer, fontsize=6.5, color="#444444", va="bottom")
    left, right, top, bottom = margins
    figure.subplots_adjust(left=left, right=right, top=top, bottom=bottom)
    metadata = {"Software": GENERATOR_PLAIN, "Title": title,
                "Description": f"Generated by {GENERATOR_PLAIN} at commit {stamp['head']}, verdict "
                               f"{stamp['verdict']}. {source}."}
    figure.savefig(path, dpi=FIGURE_DPI, metadata=metadata)
    plt.close(figure)


def _source(stamp, view):
    return f"{stamp['run']}. View: {view}"


CORNER_STYLE = {"tt": ("#1f77b4", "-"), "ss_hot": ("#d62728", "--"),
                "ss_cold": ("#9467bd", "-."), "ff_cold": ("#2ca02c", ":")}


def _style(corner, index):
    colours = ["#1f77b4", "#d62728", "#9467bd", "#2ca02c", "#ff7f0e", "#8c564b"]
    return CORNER_STYLE.get(corner, (colours[index % len(colours)], "-"))


def _finish(plt, figure, axes, path, stamp, xlabel, ylabel, title, legend, view):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=10)
    axes.grid(True, color="#dddddd", lw=0.5)
    axes.legend(fontsize=7, loc=legend)
    _save(plt, figure, path, stamp, _source(stamp, view), title)


def plot_sparameter(path, data, corners, key, title, limit, stamp):
    plt, figure, axes = _figure()
    for index, corner in enumerate(corners):
        colour, line = _style(corner, index)
        axes.plot(data[corner]["freq"] / 1e9, data[corner][key], line, color=colour, label=corner, lw=1.3)
    axes.axvspan(PASSBAND[0] / 1e9, PASSBAND[1] / 1e9, color="#eeeeee", zorder=0)
    if limit is not None:
        value, text = limit
        axes.hlines(value, PASSBAND[0] / 1e9, PASSBAND[1] / 1e9, colors="k", lw=1.5, label=text)
    axes.set_xscale("log")
    axes.set_xlim(0.1, 20)
    axes.set_xticks([0.1, 0.2, 0.5, 1, 2, 3, 5, 10, 20], ["0.1", "0.2", "0.5", "1", "2", "3", "5", "10", "20"])
    axes.minorticks_off()
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel(f"{key.upper()} (dB)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, color="#dddddd", lw=0.5)
    axes.legend(fontsize=7, loc="best")
    _save(plt, figure, path, stamp, _source(stamp, CORE_VIEW), title)


def plot_nf(path, data, corners, band_row, centre_row, stamp):
    plt, figure, axes = _figure()
    for index, corner in enumerate(corners):
        colour, line = _style(corner, index)
        axes.plot(data[corner]["freq"] / 1e9, data[corner]["nf"], line, color=colour, label=corner, lw=1.3)
    axes.axhline(band_row.maximum, color="k", lw=1.5, label=f"{band_row.name}: {band_row.limit_text()}")
    axes.plot([CENTRE / 1e9], [centre_row.maximum], "kx", ms=8,
              label=f"{centre_row.name} ({centre_row.kind}): {centre_row.limit_text()}")
    axes.set_xlim(PASSBAND[0] / 1e9, PASSBAND[1] / 1e9)
    _finish(plt, figure, axes, path, stamp, "Frequency (GHz)", "NF (dB)", "Noise figure, 50-ohm source", "lower right", CORE_VIEW)


def plot_p1db(path, data, corners, stamp):
    plt, figure, axes = _figure()
    for index, corner in enumerate(corners):
        colour, line = _style(corner, index)
        sweep = data[corner]
        axes.plot(sweep["pin"], sweep["pout"], line, color=colour, marker=".", ms=4, lw=1.2,
                  label=f"{corner}: input P1dB {sweep['ip1db']:.1f} dBm")
        point = sweep["ip1db"]
        axes.plot([point], [point + sweep["gain"] - 1.0], "o", mfc="none", mec=colour, ms=8)
    _finish(plt, figure, axes, path, stamp, "Input power (dBm)", "Output power (dBm)", "Compression at 4 GHz, 1-dB points circled", "lower right", CORE_VIEW)


def plot_testmode(path, data, corners, samples, limit_row, stamp):
    plt, figure, axes = _figure()
    s21 = [data[where]["s21_db"] for where in corners + samples]
    low, high = math.floor(min(s21)) - 3, math.ceil(max(s21)) + 3
    span = np.array([low, high])
    axes.plot(span, span, "k-", lw=1, label="prediction equal to S21")
    axes.fill_between(span, span - limit_row.maximum, span + limit_row.maximum, color="#eeeeee",
                      label=f"{limit_row.name}: within {limit_row.maximum:g} dB")
    axes.plot([data[where]["s21_db"] for where in samples],
              [data[where]["gain_pred_db"] for where in samples], "o", color="#999999", ms=4,
              label=f"{len(samples)} mismatch samples at tt")
    for index, corner in enumerate(corners):
        colour, _ = _style(corner, index)
        axes.plot([data[corner]["s21_db"]], [data[corner]["gain_pred_db"]], "s", color=colour, ms=7,
                  label=corner)
    axes.set_xlim(low, high)
    axes.set_ylim(low, high)
    _finish(plt, figure, axes, path, stamp, "S21 at 4 GHz (dB)", "Predicted gain (dB)", "Test-mode prediction against S21", "upper left", CORE_VIEW)


def plot_startup(path, data, corners, stamp):
    plt, figure, axes = _figure()
    supply = axes.twinx()
    for index, corner in enumerate(corners):
        colour, line = _style(corner, index)
        run = data[corner]
        axes.plot(run["time"] * 1e6, run["idd"] * 1e3, line, color=colour, lw=1.3, label=corner)
        supply.plot(run["time"] * 1e6, run["vdd"], line, color=colour, lw=0.6, alpha=0.5)
    axes.set_xlabel("Time from the start of the supply ramp (us)")
    axes.set_ylabel("Supply current (mA)")
    supply.set_ylabel("VDD (V), thin lines")
    supply.set_ylim(0, 1.5)
    title = "Start-up of the supply current after a 1 us ramp"
    axes.set_title(title, fontsize=10)
    axes.grid(True, color="#dddddd", lw=0.5)
    axes.legend(fontsize=7, loc="lower right")
    _save(plt, figure, path, stamp, _source(stamp, CORE_VIEW), title, margins=(0.11, 0.9, 0.91, 0.22))


def plot_tone_sweep(path, sweep, stamp):
    plt, figure, axes = _figure()
    tones = [row["tone_dbm"] for row in sweep["rows"]]
    axes.plot(tones, [row["deviation_db"] for row in sweep["rows"]], "o-", color="#1f77b4", ms=4,
              label=f"predicted gain less its value at {TONE_REFERENCE_DBM:g} dBm")
    axes.axhspan(-TONE_BOUND_DB, TONE_BOUND_DB, color="#eeeeee", zorder=0,
                 label=f"within {TONE_BOUND_DB:g} dB")
    step = axes.twinx()
    step.semilogy(tones, [row["dvdet_mv"] for row in sweep["rows"]], "s:", color="#d62728", ms=3)
    step.set_ylabel("VDET step (mV), squares", color="#d62728")
    axes.set_xlabel("Tone at TESTIN (dBm)")
    axes.set_ylabel("Prediction change (dB)")
    title = "Test-mode tone sweep at tt"
    axes.set_title(title, fontsize=10)
    axes.grid(True, color="#dddddd", lw=0.5)
    axes.legend(fontsize=7, loc="lower center")
    source = (f"{TONE_SWEEP}, make tonesweep at commit {sweep['commit'][:12]}, not the signoff run. "
              f"View: {CORE_VIEW}")
    _save(plt, figure, path, stamp, source, title, margins=(0.11, 0.89, 0.91, 0.22))


def draw_layout(root, path, stamp):
    """Draw the core with the layout script and return its size in um."""
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise Refused("PYTHON_EXE is not set; it must name a Python with the klayout module")
    raw = path.with_name("layout_raw.png")
    command = [python, str(Path(root) / "layout/plot_layout.py"), "--out", str(raw), "--pixels", "330"]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    if result.returncode != 0:
        output = (result.stderr or result.stdout).strip().splitlines() or ["no output"]
        raise Refused(f"layout/plot_layout.py failed with {python}: {output[-1]}")
    size = re.search(r"core (\S+) is ([\d.]+) x ([\d.]+) um", result.stdout)
    if not size or not raw.is_file():
        raise Refused("layout/plot_layout.py printed no core size or wrote no picture")

    # frame the picture with its stamp
    import matplotlib.image

    plt, figure, axes = _figure()
    axes.imshow(matplotlib.image.imread(str(raw)), interpolation="nearest")
    axes.set_axis_off()
    width, height = float(size.group(2)), float(size.group(3))
    title = f"Core layout ({size.group(1)}, {width:g} x {height:g} um)"
    axes.set_title(title, fontsize=10)
    _save(plt, figure, path, stamp, f"build/layout/aalsig_core.gds of the {stamp['run']}. View: drawn core",
          title, margins=(0.02, 0.98, 0.92, 0.12))
    raw.unlink()
    return width, height


# Markdown

def number(value):
    if value == 0:
        return "0"
    magnitude = math.floor(math.log10(abs(value)))
    text = f"{value:.{max(0, 3 - magnitude)}f}"
    if magnitude < 0:
        text = text.rstrip("0")
    return text


def _cell(row, value):
    text = number(value)
    if not row.meets(value):
        text += " (missed, stretch)" if row.stretch else " (missed)"
    return text


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def write_markdown(root, config, run, data, extras, figures, stamp):
    corners = config.corner_names
    rows = values_by_row(run)
    items = _spec_items(run)
    sweep = extras["sweep"]
    calibration = extras["calibration"]
    package = extras["package"]
    lines = []
    add = lines.append

    add("# Aalsig datasheet")
    add("")
    add(f"Generated by {GENERATOR} at commit {stamp['head']} from the {run.label()}, "
        f"verdict {run.verdict}. Do not edit it by hand. Run `make check` and then `make datasheet` to make it again.")
    add("")
    add("Aalsig is a 3.0 to 5.0 GHz low-noise amplifier on IHP SG13G2 with sg13_lv MOS. A common-gate "
        "stage takes the 50-ohm input and is matched by the loading of the common-source stage that "
        "follows it. A test mode injects a 4 GHz tone at the common-gate source, and a detector on the "
        "output gives a DC voltage from which a tester predicts the gain.")
    add("")
    add(f"Every figure but the tone sweep comes from one whole signoff run (`make check`), the {run.label()}. "
        f"Its view is the {CORE_VIEW}: the drawn core (both RF stages and the bias) is simulated "
        f"from its capacitance extraction, the injector and the detector from their schematics, with "
        f"the estimated wire loads of spice/aalsig.spice. Rows whose view is the {MODEL_VIEW} compare "
        f"the Verilog-A model with the transistors.")
    add("")

    # pins
    add("## Pins")
    add("")
    vdet = [data["testmode"][corner]["vdet_off_v"] for corner in corners]
    pin_rows = []
    for pin in extras["pins"]:
        direction, text = PINS[pin]
        if pin == "VDET":
            text += f", {min(vdet):.2f} to {max(vdet):.2f} V with the tone off over the corners"
        pin_rows.append((pin, direction, text))
    add(_table(("Pin", "Direction", "Description"), pin_rows))
    add("")
    add("The pins are those of the subcircuit aalsig in spice/aalsig.spice. The coils connect outside "
        "the drawn core, as listed under the operating conditions.")
    add("")

    # operating conditions
    add("## Operating conditions")
    add("")
    coils, (quality, at) = extras["coils"]
    coil_text = ", ".join(f"{name} {value:g} nH ({a} to {b})" for name, a, b, value in coils)
    add(_table(("Condition", "Value"), [
        ("Supply VDD", "1.08 to 1.32 V, 1.20 V typical"),
        ("Temperature", "-40 to 85 C"),
        ("Source and load", "50 ohm at RFIN and RFOUT"),
        ("Coils, outside the drawn core", f"{coil_text}, each with a Q of {quality} at {at} GHz"),
        ("Test mode", "TEST_EN low in normal operation"),
    ]))
    add("")
    add("The corners of the signoff run:")
    add("")
    corner_rows = []
    for corner in config.corners:
        passives = corner.get("res", "typ")
        corner_rows.append((corner["name"], corner["process"], passives, f"{corner['vdd']:.2f} V",
                            f"{corner['temp']} C"))
    add(_table(("Corner", "MOS", "Passives", "VDD", "Temperature"), corner_rows))
    add("")

    # results
    add("## Results")
    add("")
    add("Each row holds at every corner listed unless its limit is marked as missed. Rows of the "
        "specification are the binding ones, project rows are the project's own additions, and "
        "stretch rows gate nothing. A blank cell is a corner at which the row is not required.")
    add("")
    result_rows = []
    for name, row in config.rows.items():
        if row.samples or name not in rows:
            continue
        cells = []
        for corner in corners:
            found = [entry["value"] for entry in rows[name]
                     if entry["where"] == corner or entry["where"].startswith(corner + " ")]
            worst = row.worst(found) if found else None
            cells.append(_cell(row, worst if worst is not None else found[0]) if found else "")
        result_rows.append((f"{row.about} ({name})", row.kind, row.limit_text(), *cells,
                            rows[name][0]["unit"], row.view))
    add(_table(("Figure (row)", "Kind", "Limit", *corners, "Unit", "View"), result_rows))
    add("")

    # mismatch
    add("### Mismatch")
    add("")
    mismatch_rows = []
    for name, row in config.rows.items():
        if not row.samples or name not in rows:
            continue
        found = [entry["value"] for entry in rows[name]]
        worst = row.worst(found)
        mismatch_rows.append((f"{row.about} ({name})", row.kind, row.limit_text(), len(found),
                              number(min(found)), number(float(np.mean(found))), number(max(found)),
                              _cell(row, worst) if worst is not None else "", rows[name][0]["unit"]))
    add(_table(("Figure (row)", "Kind", "Limit", "Samples at tt", "Least", "Mean", "Greatest", "Worst",
                "Unit"), mismatch_rows))
    add("")
    add(f"The samples draw the mismatch of every transistor with fixed seeds at tt. View: {CORE_VIEW}.")
    add("")

    # figures without a row
    add("### Other figures")
    add("")
    add("The benches print these figures beside their rows. No row holds them to a limit.")
    add("")
    add(_table(("Figure", *config.corner_names, "Unit", "View"), [
        (label, *(number(data["other"][corner][label]) for corner in config.corner_names), unit, view)
        for label, _, _, _, unit, view in OTHER_FIGURES]))
    add("")

    # open and unmeasured rows
    add("### Open items")
    add("")
    unmeasured = [(name, row) for name, row in config.rows.items() if name not in rows]
    if unmeasured:
        add("These rows have no value in this run:")
        add("")
        add(_table(("Row", "Kind", "Limit", "State"), [
            (f"{row.about} ({name})", row.kind, row.limit_text(),
             f"open: {items[name]['pending']}" if "pending" in items.get(name, {})
             else "not measured (stretch)" if row.stretch else "not measured")
            for name, row in unmeasured]))
        add("")
    pending = extras["pending"]
    if pending:
        add(f"The open items of {PENDING} at this commit:")
        add("")
        add(_table(("Item", "Reason"), pending))
    else:
        add(f"{PENDING} lists no open item.")
    add("")

    # power and area
    add("## Power and area")
    add("")
    power_rows = []
    for corner in config.corners:
        current = data["current"][corner["name"]]
        power_rows.append((corner["name"], f"{corner['vdd']:.2f}", number(current),
                           number(current * corner["vdd"])))
    add(_table(("Corner", "VDD (V)", "Supply current (mA)", "VDD times current (mW)"), power_rows))
    add("")
    power = config.rows.get("power_tt")
    if power and "power_tt" in rows:
        value = rows["power_tt"][0]["value"]
        add(f"The supply current is the startup bench's, 10 us after a 1 us supply ramp with the test "
            f"mode off, and includes the detector. The specification's power row (power_tt) is judged "
            f"by the power bench at tt alone, which gives {number(value)} mW ({power.limit_text()}).")
    add("")
    width, height = extras["layout"]
    add(f"The drawn core (cell aalsig_core: both RF stages, the bias and the coupling and decoupling "
        f"capacitors) is {width:g} x {height:g} um, {width * height / 1e6:.3f} mm2, measured on "
        f"build/layout/aalsig_core.gds by layout/plot_layout.py. The coils, the pads, the injector and "
        f"the detector lie outside it, and the injector and the detector are not drawn.")
    add("")

    # package
    add("## Package")
    add("")
    supply = ", ".join(f"{value:g}" for value in package["supply_nh"])
    ground = ", ".join(f"{value:g}" for value in package["ground_nh"] if value >= 1e-3)
    add(f"The stability rows k_package and b1_package and the ringing row ring_mv assume the package "
        f"of {PACKAGE_BENCH}. The die sits behind a supply bond with series resistance and a ground "
        f"bond, and RFIN, RFOUT and the tester pins return to the board's ground.")
    add("")
    add(_table(("Element", "Values swept"), [
        ("Supply inductance, board to die", f"{supply} nH"),
        ("Series resistance of the supply bond", f"{package['resistance']} ohm"),
        ("Ground inductance, die to board", f"0 (1 fH in the bench), {ground} nH"),
        ("Pad capacitance at RFIN and RFOUT, the bench's own estimate", f"{package['pad_ff']:g} fF"),
        ("Supply step for the ringing row", f"{package['step']} V at the largest inductances"),
    ]))
    add("")
    add("Each pair of inductances is simulated from 0.1 to 20 GHz, and the rows take the least K and B1 "
        "over all of them. A package with more inductance than this is outside what the run shows.")
    add("")

    # test mode
    add("## Test mode")
    add("")
    add("A production tester measures the gain at DC through the detector, which doc/detector.md "
        "describes. You set up the test as follows:")
    add("")
    add("1. Terminate RFIN and RFOUT in 50 ohm in the fixture. The prediction holds only with both "
        "terminated, and RFOUT must sit at 0 V DC.")
    add("2. Drive TESTIN from a 50-ohm source and drive TEST_EN high (VDD).")
    add("3. Read VDET with the tone off (V_off).")
    start, window = extras["testmode_timing"]
    add(f"4. Apply the tone at 4 GHz, {TONE_REFERENCE_DBM:g} dBm available at TESTIN, and read VDET again "
        f"(V_on) once it has settled. The testmode bench averages VDET from {window[0] - start:g} to "
        f"{window[1] - start:g} ns after the tone starts.")
    add("5. Predict the gain as G = 10 log10(dV / 1 V) - P_tone + C, with dV = V_on - V_off, "
        "P_tone in dBm and C in dB.")
    add("")
    add(f"C is {calibration['constant_db']:.4f} dB, from {CALIBRATION}, which `make calibrate` makes "
        f"again from one testmode run at tt and 27 C. That run gave dV = "
        f"{calibration['dvdet_v'] * 1e3:.3f} mV for a {calibration['tone_dbm']:g} dBm tone and S21 = "
        f"{calibration['s21_db']:.3f} dB. Recalibrate whenever the amplifier or the detector changes.")
    add("")
    mode_rows = []
    for where in corners:
        run_data = data["testmode"][where]
        mode_rows.append((where, f"{run_data['vdet_off_v']:.3f}", f"{run_data['vdet_on_v']:.3f}",
                          f"{run_data['dvdet_mv']:.2f}", f"{run_data['gain_pred_db']:.2f}",
                          f"{run_data['s21_db']:.2f}",
                          f"{run_data['gain_pred_db'] - run_data['s21_db']:+.2f}"))
    add(_table(("Corner", "V_off (V)", "V_on (V)", "dV (mV)", "Predicted gain (dB)", "S21 (dB)",
                "Prediction less S21 (dB)"), mode_rows))
    add("")
    add(f"The tone is {TONE_REFERENCE_DBM:g} dBm, and S21 is the testmode bench's own at 4 GHz in its "
        f"fixture. View: {CORE_VIEW}, {run.label()}.")
    add("")
    add("### Tone level")
    add("")
    low = f"{sweep['low']:g} dBm" + (" (the quietest tone of the sweep)" if sweep["low_end"] else "")
    high = f"{sweep['high']:g} dBm" + (" (the loudest tone of the sweep)" if sweep["high_end"] else "")
    outside = [f"{tone:g} dBm" for tone in (sweep["below"], sweep["above"]) if tone is not None]
    small = [row["tone_dbm"] for row in sweep["rows"] if row["dvdet_mv"] < 10]
    add(f"The usable range of the tone is {low} to {high}. Over that range the predicted gain at tt "
        f"stays within {TONE_BOUND_DB:g} dB of its value at {TONE_REFERENCE_DBM:g} dBm"
        + (f", and at the next tones of the sweep ({' and '.join(outside)}) it does not." if outside else ".")
        + f" The sweep comes from {TONE_SWEEP}, made by `make tonesweep` (the testmode bench at tt "
        f"through `signoff sim`) at commit {sweep['commit']}, not from the signoff run above.")
    if small:
        weakest = min(corners, key=lambda corner: data["testmode"][corner]["dvdet_mv"])
        ratio = data["testmode"][weakest]["dvdet_mv"] / data["testmode"]["tt"]["dvdet_mv"]
        add(f"At {max(small):g} dBm and below the step at tt is under 10 mV, the least that the project "
            f"row testmode_step allows, so a reading error of the tester weighs more there. In the "
            f"signoff run the step at {weakest} is {ratio:.2f} times that at tt, which moves that "
            f"limit up to a louder tone.")
    add("")
    add(_table(("Tone (dBm)", "dV (mV)", "Predicted gain (dB)", "Change from -25 dBm (dB)"), [
        (f"{row['tone_dbm']:g}", f"{row['dvdet_mv']:.2f}", f"{row['gain_pred_db']:.2f}",
         f"{row['deviation_db']:+.2f}") for row in sweep["rows"]]))
    add("")

    # figures
    add("## Figures")
    add("")
    for index, (file, title, view, source) in enumerate(figures, start=1):
        add(f"![{title}](datasheet/{file})")
        add("")
        add(f"Figure {index}. {title}. {source}. View: {view}.")
        add("")

    return "\n".join(lines).rstrip() + "\n"


# Generation

def generate(root=ROOT, run_folder=RUN, markdown=MARKDOWN, plots=PLOTS):
    root = Path(root)
    config = load_config(root)
    run = load_run(root, run_folder)
    check_run(root, config, run)
    progress(f"accepted {run.label()}, verdict {run.verdict}")

    # data
    data = gather(root, config, run)
    try:
        extras = {
            "pins": read_pins(root),
            "coils": read_coils(root),
            "package": read_package(root),
            "testmode_timing": read_testmode_timing(root),
            "sweep": read_tone_sweep(root),
            "pending": read_pending(root),
            "calibration": read_calibration(root / CALIBRATION),
        }
    except (OSError, ValueError) as error:
        raise Refused(str(error)) from None
    stamp = {"head": head_commit(root), "verdict": run.verdict, "run": run.label(short=True)}

    # plots, into a fresh folder first so that a failure leaves the old ones
    corners = config.corner_names
    samples = required_places(config.rows["testmode_mismatch"], config)
    source = f"From the {run.label()}"
    target = root / plots
    target.parent.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(prefix="datasheet.", dir=target.parent))
    staging.chmod(0o755)
    try:
        s21, s11 = config.rows["s21_band"], config.rows["s11_band"]
        figures = []
        plot_sparameter(staging / "s21.png", data["sparams"], corners, "s21", "S21 at the corners",
                        (s21.minimum, f"{s21.name}: {s21.limit_text()}"), stamp)
        figures.append(("s21.png", "S21 from 0.1 to 20 GHz, the band shaded", CORE_VIEW, source))
        plot_sparameter(staging / "s11.png", data["sparams"], corners, "s11", "S11 at the corners",
                        (s11.maximum, f"{s11.name}: {s11.limit_text()}"), stamp)
        figures.append(("s11.png", "S11 from 0.1 to 20 GHz, the band shaded", CORE_VIEW, source))
        plot_sparameter(staging / "s22.png", data["sparams"], corners, "s22", "S22 at the corners",
                        None, stamp)
        figures.append(("s22.png", "S22 from 0.1 to 20 GHz, the band shaded", CORE_VIEW, source))
        plot_nf(staging / "nf.png", data["nf"], corners, config.rows["nf_band"], config.rows["nf_4g"], stamp)
        figures.append(("nf.png", "Noise figure from 3 to 5 GHz with a 50-ohm source", CORE_VIEW, source))
        plot_p1db(staging / "p1db.png", data["p1db"], corners, stamp)
        figures.append(("p1db.png", "Output against input power at 4 GHz, with the 1-dB points",
                        CORE_VIEW, source))
        plot_testmode(staging / "testmode.png", data["testmode"], corners, samples,
                      config.rows["testmode_error"], stamp)
        figures.append(("testmode.png", "Test-mode prediction against S21 at 4 GHz over the corners "
                        "and the mismatch samples", CORE_VIEW, source))
        plot_startup(staging / "startup.png", data["startup"], corners, stamp)
        figures.append(("startup.png", "Supply current after a 1 us supply ramp from 0 V", CORE_VIEW,
                        source))
        sweep = extras["sweep"]
        plot_tone_sweep(staging / "tone_sweep.png", sweep, stamp)
        figures.append(("tone_sweep.png", "Predicted gain and VDET step against the tone level at tt",
                        CORE_VIEW, f"From {TONE_SWEEP}, made by make tonesweep at commit {sweep['commit']}"))
        extras["layout"] = draw_layout(root, staging / "layout.png", stamp)
        figures.append(("layout.png", "Drawn core", "drawn core",
                        f"From build/layout/aalsig_core.gds of the {run.label()}"))
        progress(f"drew {len(figures)} plots")

        text = write_markdown(root, config, run, data, extras, figures, stamp)

        # replace the old outputs
        if target.exists():
            shutil.rmtree(target)
        staging.rename(target)
    finally:
        if staging.exists():
            shutil.rmtree(staging)
    (root / markdown).write_text(text)
    progress(f"wrote {markdown} and {len(figures)} plots in {plots}")
    return root / markdown


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aalsig.datasheet",
                                     description="Write doc/datasheet.md from the last whole signoff run.")
    parser.add_argument("--root", default=str(ROOT), help="project folder (default: this checkout)")
    args = parser.parse_args(argv)
    try:
        generate(Path(args.root).resolve())
    except (Refused, RuntimeError) as error:
        print(f"aalsig.datasheet: refused: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
