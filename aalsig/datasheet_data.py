"""Aalsig datasheet: the signoff run and the project files that it reads."""

import csv
import hashlib
import json
import math
import os
import re
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

import numpy as np
import skrf

from . import coilfit
from .band import band_worst
from .benchfiles import read_columns, read_named_values, read_nf_table, read_printed_figures
from .compression import input_p1db
from .repository import changed_files, git, head_commit

CONFIG = "signoff/aalsig.toml"
RUN = "build/signoff/aalsig"
COILS_CONFIG = "signoff/aalsig_coils.toml"
COILS_RUN = "build/signoff/aalsig_coils"
DRAWN_MODELS = "spice/drawn"
COIL_SCRIPT = "layout/coils.py"
MARKDOWN = "doc/datasheet.md"
PLOTS = "doc/datasheet"
CALIBRATION = "data/testmode_calibration.toml"
TONE_SWEEP = "data/testmode_tone_sweep.csv"
TOP_NETLIST = "spice/aalsig.spice"
COILS_NETLIST = "spice/coils.spice"
PACKAGE_BENCH = "benches/package.sp"
TESTMODE_BENCH = "benches/testmode.sp"
PENDING = "signoff/pending"
SWEEP_CIRCUIT = ("xschem", "spice", "layout", TESTMODE_BENCH)
GENERATOR = "aalsig/datasheet.py (`make datasheet`)"
GENERATOR_PLAIN = "aalsig/datasheet.py (make datasheet)"

ACCEPTED = ("PASS", "OPEN")
CORE_VIEW = "extracted core, injector and detector"
MODEL_VIEW = "model against the extracted blocks"
COILS_VIEW = "extracted core, injector and detector on the drawn coils' models"
COILS_MODEL_VIEW = "model against the extracted blocks on the drawn coils' models"
PASSBAND = (3.0e9, 5.0e9)
CENTRE = 4.0e9
TONE_REFERENCE_DBM = -25.0
TONE_BOUND_DB = 0.5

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
    source: str = CONFIG
    views: tuple = (CORE_VIEW, MODEL_VIEW)

    @property
    def corner_names(self):
        return [corner["name"] for corner in self.corners]

    @property
    def name(self):
        """The name that signoff gives a run of this configuration."""
        return self.path.stem

    def view(self, row):
        core, model = self.views
        return model if row.bench == "model" else core


def _read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise Refused(f"{path} not found") from None
    except tomllib.TOMLDecodeError as error:
        raise Refused(f"{path}: {error}") from None


def load_config(root, config=CONFIG, limits_file=True, views=(CORE_VIEW, MODEL_VIEW)):
    """Rows and corners of a configuration, with those of its limits file where it must have one."""
    path = Path(root) / config
    project = _read_toml(path)
    if "include" in project:
        limits = _read_toml(Path(root) / project["include"])
    elif limits_file:
        raise Refused(f"{config} includes no limits file")
    else:
        limits = {}

    corners = limits.get("corner", []) + project.get("corner", [])
    if not corners:
        raise Refused(f"{config} and its limits file name no corner")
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
    return Config(path=path, corners=corners, rows=rows, layout=layout, source=config, views=tuple(views))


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
    last_run = f"the last signoff run of {config.source}"

    # verdict
    if run.report.get("name") != config.name:
        raise Refused(f"{run_name}/report.json is a run of {run.report.get('name')!r}, not of {config.name}")
    verdict = run.report["verdict"]
    if verdict not in ACCEPTED:
        raise Refused(f"{last_run} ({run_name}) has verdict {verdict}; "
                      f"only PASS or OPEN make a datasheet")
    if run.report.get("not_run"):
        raise Refused(f"{last_run} left out {', '.join(run.report['not_run'])}; "
                      f"run make check")

    # Only a commit that changes more than the datasheet makes the run stale.
    own = [f":(exclude){MARKDOWN}", f":(exclude){PLOTS}"]
    last = git(root, "log", "-1", "--format=%H %ct", "--", ".", *own).split()
    if len(last) != 2:
        raise Refused("git log found no commit")
    run.commit, run.commit_time = last[0], int(last[1])
    if run.time < run.commit_time:
        committed = datetime.fromtimestamp(run.commit_time, timezone.utc).strftime("%Y-%m-%d %H:%M:%S UTC")
        raise Refused(f"{last_run} ({run.date}) is older than commit {run.commit[:12]} "
                      f"({committed}); run make check first")

    # inputs unchanged since the run
    inputs = run.report["inputs"]
    if not inputs:
        raise Refused(f"{run_name}/report.json lists no inputs, so the run cannot be matched to this tree")
    for path, digest in sorted(inputs.items()):
        file = root / path
        if not file.is_file():
            raise Refused(f"input {path} of {last_run} is missing now; run make check")
        if _sha256(file) != digest:
            raise Refused(f"input {path} changed since {last_run}; run make check")
    for cell, layout in config.layout.items():
        if not any(os.path.normpath(path) == os.path.normpath(layout) for path in inputs):
            raise Refused(f"the layout {layout} of {cell} is not an input of {last_run}")

    # tree unchanged since HEAD
    changed = changed_files(root, ignore=(MARKDOWN, PLOTS))
    if changed:
        raise Refused(f"tracked files differ from commit {head_commit(root)[:12]} "
                      f"({', '.join(changed)}); commit them and run make check")

    # every row at every corner
    rows = values_by_row(run)
    for name, entries in rows.items():
        if name not in config.rows:
            raise Refused(f"{run_name}/spec/values.csv holds row {name}, which {config.source} does not define")
        row = config.rows[name]
        places = {entry["where"] for entry in entries}
        missing = [place for place in required_places(row, config)
                   if place not in places and not any(p.startswith(place + " ") for p in places)]
        if missing:
            raise Refused(f"row {name} of {last_run} lacks {', '.join(missing)}; "
                          f"run make check")

    # rows without values must be open or stretch
    items = _spec_items(run)
    for name, row in config.rows.items():
        if name in rows or row.stretch:
            continue
        item = items.get(name)
        if not item or "pending" not in item:
            raise Refused(f"row {name} has no values in {last_run} and is not open")

    # values and report agree
    for name, entries in rows.items():
        row = config.rows[name]
        worst = row.worst([entry["value"] for entry in entries])
        figure = run.report["figures"].get(f"spec.{name}")
        if worst is None:
            continue
        if figure is None:
            raise Refused(f"{run_name}/report.json has no figure for row {name}")
        if not math.isclose(worst, figure, rel_tol=1e-4, abs_tol=1e-9):
            raise Refused(f"{run_name}: values.csv gives {worst:g} for row {name} and report.json {figure:g}; "
                          f"they are not from one run")

    # every drawn block was simulated from its extraction
    if not config.layout:
        raise Refused(f"{config.source} gives no cell a layout, so no block was simulated from its extraction")
    for cell in config.layout:
        netlist = run.folder / "netlists" / f"{cell}.spice"
        if not netlist.is_file() or "extracted" not in netlist.read_text().splitlines()[0]:
            raise Refused(f"{run_name}/netlists/{cell}.spice is not the extracted {cell}")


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


def read_protection(root):
    """The pads that carry both diodes of the kit's 2 kV pair in the top level."""
    text = (Path(root) / TOP_NETLIST).read_text()
    found = {}
    for pad, kind in re.findall(r"^x\w+\s+VDD\s+(\w+)\s+VSS\s+diode(vdd|vss)_2kv\s*$", text, re.MULTILINE):
        found.setdefault(pad, set()).add(kind)
    pads = [pad for pad, kinds in found.items() if kinds == {"vdd", "vss"}]
    if len(pads) < 2:
        raise Refused(f"{TOP_NETLIST} protects fewer than two pads with both 2 kV diodes")
    return pads


def read_coils(root):
    top = (Path(root) / TOP_NETLIST).read_text()
    lumped = (Path(root) / COILS_NETLIST).read_text()
    places = re.findall(r"^x(l\w+)\s+(\w+)\s+(\w+)\s+VSS\s+(l\w+)\s*$", top, re.MULTILINE)
    values = dict((cell, (float(value), float(rdc))) for cell, value, rdc in re.findall(
        r"^\.subckt\s+(\w+)\s+A B VSS\s*\nx1 A B coil l=([\d.]+)n rdc=([\d.]+)\s*$", lumped, re.MULTILINE))
    quality = re.search(r"^\*\s*Q of ([\d.]+) at ([\d.]+) GHz", (Path(root) / "spice/coil.spice").read_text(),
                        re.MULTILINE)
    if len(places) != 3 or not quality or any(cell not in values for _, _, _, cell in places):
        raise Refused(f"cannot read the three coils and their Q from {TOP_NETLIST}, {COILS_NETLIST} and spice/coil.spice")
    # Name the core pin at the far end of each lead, and Ls1's return through the current sense as VSS
    def pin(node):
        return "VSS" if node.endswith("_RETURN") else node.removesuffix("_COIL")

    coils = [(name.capitalize(), pin(a), pin(b), *values[cell]) for name, a, b, cell in places]
    return coils, quality.groups()


# frequencies of the fitted models' figures, and the sweep for their self-resonance
DRAWN_L_LOW = 1e9
DRAWN_SWEEP = np.linspace(0.5e9, 30e9, 2951)
MODEL_HEADER = re.compile(r"^\*\s*Generated by .*? from (\S+) of (.+), fit at commit (.+?)\s*$")


def read_drawn_coil(root, name, drawn):
    """Figures of one committed fitted model at the typical corner, seen from A with B on VSS."""
    file = f"{DRAWN_MODELS}/{name}.spice"
    path = Path(root) / file
    if not path.is_file():
        raise Refused(f"{file} is missing; make coilfit writes it")
    lines = path.read_text().splitlines()
    source = MODEL_HEADER.match(lines[0]) if lines else None
    if not source:
        raise Refused(f"{file}: the first line does not name the EM run and the commit of the fit")
    if not any(re.match(rf"^\.subckt\s+{name}\s+A\s+B\s+VSS\s*$", line, re.IGNORECASE) for line in lines):
        raise Refused(f"{file}: no .subckt {name} A B VSS")
    try:
        params, size = coilfit.read_spice(path)
    except (ValueError, IndexError) as error:
        raise Refused(f"{file}: {error}") from None
    missing = [key for key in ("r1", "r2", *coilfit.NAMES) if key not in params]
    if missing or set(size) != {"w", "s", "d", "nr_r"}:
        raise Refused(f"{file}: the model lacks {', '.join(missing) or 'its drawn size'}")
    bad = [key for key, value in params.items() if not (math.isfinite(value) and value > 0)]
    if bad:
        raise Refused(f"{file}: {', '.join(bad)} is not a positive number")
    if any(key not in drawn or not math.isclose(size[key], drawn[key], rel_tol=1e-6) for key in size):
        fitted, table = (" ".join(f"{key}={value:g}" for key, value in sorted(item.items())) for item in (size, drawn))
        raise Refused(f"{file} was fitted to {fitted}, but {COIL_SCRIPT} draws {table}; "
                      f"run make em and make coilfit")

    at = np.array([DRAWN_L_LOW, CENTRE])
    spot = coilfit.figures(at, coilfit.y_params(params, at))
    resonance = coilfit.self_resonance(DRAWN_SWEEP, coilfit.y_params(params, DRAWN_SWEEP))
    return {
        "size": size,
        "l_low": float(spot["l"][0]),
        "l_centre": float(spot["l"][1]),
        "q_centre": float(spot["q"][1]),
        "resonance": None if resonance is None else float(resonance),
        "rdc": coilfit.dc_figures(params)["r"],
        "file": file,
        "em_file": source.group(1),
        "em_run": source.group(2),
        "fit_commit": source.group(3),
    }


def read_drawn_coils(root):
    """The drawn coils' fitted models in coil order, checked against the sizes that the layout draws."""
    script = Path(root) / COIL_SCRIPT
    try:
        drawn = coilfit.drawn_sizes(script)
    except (OSError, SyntaxError, ValueError) as error:
        raise Refused(f"cannot read the COILS table of {COIL_SCRIPT}: {error}") from None
    if sorted(drawn) != sorted(coilfit.COILS):
        raise Refused(f"{COIL_SCRIPT} draws {', '.join(sorted(drawn))}, not {', '.join(coilfit.COILS)}")
    coils = {}
    for name in coilfit.COILS:
        coils[name] = read_drawn_coil(root, name, drawn[name])
        progress(f"{name}: {coils[name]['l_centre'] * 1e9:.2f} nH and Q {coils[name]['q_centre']:.2f} "
                 f"at 4 GHz on {coils[name]['file']}")
    return coils


def read_package(root):
    text = (Path(root) / PACKAGE_BENCH).read_text()
    supply = re.search(r"^\s*foreach supply\s+(.+)$", text, re.MULTILINE)
    ground = re.search(r"^\s*foreach ground\s+(.+)$", text, re.MULTILINE)
    resistance = re.search(r"^rsup\s+\S+\s+\S+\s+(\S+)\s*$", text, re.MULTILINE)
    pad = re.search(r"^cpad1\s+\S+\s+\S+\s+(\S+)\s*$", text, re.MULTILINE)
    step = re.search(r"\{vdd\+([\d.]+)\*step\}", text)
    if not (supply and ground and resistance and pad and step):
        raise Refused(f"cannot read the package sweep, rsup, the pad and the step from {PACKAGE_BENCH}")
    # the tester's terminations of the test pins, each to the board's ground
    terminations = {}
    for name, node, far in (("rtest", "testin", "0"), ("rten", "ten_drive", "test_en"),
                            ("rdet", "vdet", "0"), ("cdet", "vdet", "0")):
        match = re.search(rf"^{name}\s+{node}\s+{far}\s+(\S+)\s*$", text, re.MULTILINE)
        if not match:
            raise Refused(f"cannot read the termination {name} from {node} to {far} in {PACKAGE_BENCH}")
        terminations[name] = _spice_value(match.group(1))
    return {
        "supply_nh": [_spice_value(value) * 1e9 for value in supply.group(1).split()],
        "ground_nh": [_spice_value(value) * 1e9 for value in ground.group(1).split()],
        "resistance": resistance.group(1),
        "pad_ff": _spice_value(pad.group(1)) * 1e15,
        "step": step.group(1),
        "terminations": terminations,
    }


def _spice_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([\d.]+)(meg|[fpnumkg]?)", text.lower())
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
