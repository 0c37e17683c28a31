"""Model against transistors, one corner."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import model
from .band import value_at
from .benchfiles import read_nf_table, read_sparams
from .decks import coil_include, run_ngspice, top_subcircuit
from .band import in_band
from .post import CENTRE, PASSBAND, check_finite, post_iip3, post_nf, post_p1db

REPOSITORY = Path(__file__).resolve().parents[1]
SOURCE = REPOSITORY / "model" / "aalsig.va"
PARAMETERS = REPOSITORY / "model" / "aalsig_corners.spice"
BENCHES = ("sparams", "nf", "iip3", "p1db")
POSTS = {"nf": post_nf, "iip3": post_iip3, "p1db": post_p1db}

# lines of a bench deck that the model run replaces
INSTANCE = re.compile(r"^xdut\s+rfin\s+rfout\s+\S+\s+\S+\s+\S+\s+\S+\s+0\s+aalsig\s*$")
BIAS_PROBES = re.compile(r"^\s*(let\s+(vb1|vb2|idd)\s*=|echo\s+\"bias:)")
BIAS_WINDOW = re.compile(r"^\s*let\s+inside\s*=")


def progress(message):
    print(f"aalsig.modelbench: {message}", flush=True)


def bench_body(bench):
    """Lines of a bench deck after its title, without its include of the amplifier."""
    lines = (REPOSITORY / "benches" / f"{bench}.sp").read_text().splitlines()
    body = [line for line in lines[1:] if line.strip() != ".include ../spice/aalsig.spice"]
    if len(body) != len(lines) - 2:
        raise ValueError(f"benches/{bench}.sp does not include ../spice/aalsig.spice once")
    return body


def transistor_deck(bench, header, netlist, vdd):
    lines = [f"* Aalsig {bench}, transistors, for the model bench",
             f".include {header}", f".include {netlist}", *coil_include(netlist)]
    lines += top_subcircuit() + bench_body(bench)

    # The corner's supply goes last, so that it wins over the bench's own .param.
    end = lines.index(".end")
    return lines[:end] + [f".param vdd={vdd}", ".end"]


def model_deck(bench, osdi, card):
    lines = [f"* Aalsig {bench}, model, for the model bench", card]
    instances = probes = windows = 0
    for line in bench_body(bench):
        if INSTANCE.match(line):
            line = "nmodel rfin rfout " + card.split()[1]
            instances += 1
        elif BIAS_PROBES.match(line):
            probes += 1
            continue
        elif BIAS_WINDOW.match(line):
            line = "let inside = 1"
            windows += 1
        elif line.strip() == ".control":
            lines += [line, f"pre_osdi {osdi}"]
            continue
        lines.append(line)
    if (instances, probes, windows) != (1, 4, 1):
        raise ValueError(f"benches/{bench}.sp: expected one amplifier, four bias probes and one window, "
                         f"found {instances}, {probes} and {windows}")
    return lines


def measure(directory):
    """Every figure and sweep that the model is judged on, from one set of runs."""
    figures = {}
    for bench, post in POSTS.items():
        progress(f"post of {directory.name}/{bench}")
        figures.update(post(directory / bench))

    # The model is unilateral, so its K is undefined and the S-parameters are read bare.
    freq, s = read_sparams(directory / "sparams" / "sparams.txt")
    return (figures, freq, s, *read_nf_table(directory / "nf" / "nf.csv"))


def compare(transistors, models):
    t_figures, t_freq, t_s, t_nf_freq, t_nf = transistors
    m_figures, m_freq, m_s, m_nf_freq, m_nf = models
    if not (np.allclose(t_freq, m_freq) and np.allclose(t_nf_freq, m_nf_freq)):
        raise ValueError("the model's sweeps differ from the transistors'")

    band = in_band(t_freq, PASSBAND)
    s21_t = 20 * np.log10(np.abs(t_s[:, 1, 0]))
    s21_m = 20 * np.log10(np.abs(m_s[:, 1, 0]))
    nf_band = in_band(t_nf_freq, PASSBAND)
    return [
        ("s21_error_db", abs(value_at(m_freq, s21_m, CENTRE) - value_at(t_freq, s21_t, CENTRE))),
        ("iip3_dbm", m_figures["iip3_dbm"]),
        ("band_error_db", float(np.max(np.abs(s21_m[band] - s21_t[band])))),
        ("nf_error_db", float(np.max(np.abs(m_nf[nf_band] - t_nf[nf_band])))),
        ("iip3_error_db", abs(m_figures["iip3_dbm"] - t_figures["iip3_dbm"])),
        ("p1db_error_db", abs(m_figures["ip1db_dbm"] - t_figures["ip1db_dbm"])),
        ("s21_transistors_db", value_at(t_freq, s21_t, CENTRE)),
        ("s21_model_db", value_at(m_freq, s21_m, CENTRE)),
        ("iip3_transistors_dbm", t_figures["iip3_dbm"]),
        ("p1db_transistors_dbm", t_figures["ip1db_dbm"]),
        ("p1db_model_dbm", m_figures["ip1db_dbm"]),
    ]


def drift(committed, fresh):
    """How far a fit made now moves the model's own figures from the committed fit."""
    freq = np.linspace(*PASSBAND, 21)
    s21_db = [20 * np.log10(np.abs(model.s21(params, freq))) for params in (committed, fresh)]
    nf_db = [model.noise_figure_db(params, freq) for params in (committed, fresh)]
    return [
        ("drift_s21_db", float(np.max(np.abs(s21_db[1] - s21_db[0])))),
        ("drift_nf_db", float(np.max(np.abs(nf_db[1] - nf_db[0])))),
        ("drift_iip3_db", abs(model.iip3_dbm(fresh) - model.iip3_dbm(committed))),
        ("drift_p1db_db", abs(model.input_p1db_dbm(fresh) - model.input_p1db_dbm(committed))),
    ]


def run(directory, header, netlist, corner, vdd, parameters=PARAMETERS):
    # compile the model as committed
    osdi = directory / "aalsig.osdi"
    progress(f"compiling {SOURCE.relative_to(REPOSITORY)}")
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    if result.returncode != 0 or not osdi.is_file():
        raise RuntimeError(f"openvaf failed:\n{result.stdout}{result.stderr}")
    committed = model.read_parameters(parameters)
    if corner not in committed:
        raise ValueError(f"{parameters} holds no parameters for corner {corner}")
    card = model.model_card(corner, committed[corner])

    # run the transistors and the model through the same benches
    for bench in BENCHES:
        progress(f"transistors: {bench}")
        run_ngspice(directory / "transistors" / bench, transistor_deck(bench, header, netlist, vdd))
        progress(f"model: {bench}")
        run_ngspice(directory / "model" / bench, model_deck(bench, osdi, card))
    transistors = measure(directory / "transistors")
    models = measure(directory / "model")

    # fit afresh, for the drift only
    t_figures, freq, s, nf_freq, nf_db = transistors
    fresh = model.fit(freq, s, nf_freq, nf_db, t_figures["iip3_dbm"], t_figures["ip1db_dbm"])
    (directory / "fresh_fit.spice").write_text(model.model_card(corner, fresh) + "\n")
    return compare(transistors, models) + drift(committed[corner], fresh)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aalsig.modelbench",
                                     description="Run the committed model against the transistors at one corner.")
    parser.add_argument("--parameters", type=Path, default=PARAMETERS,
                        help="model parameters at each corner (default: %(default)s)")
    args = parser.parse_args(argv)
    try:
        environment = {name: os.environ[name] for name in
                       ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")}
    except KeyError as missing:
        print(f"aalsig.modelbench: error: {missing.args[0]} is not set; run it from signoff", file=sys.stderr)
        return 1

    try:
        figures = run(Path(environment["SIGNOFF_DIR"]), environment["SIGNOFF_HEADER"],
                      environment["SIGNOFF_NETLIST"], environment["SIGNOFF_CORNER"],
                      environment["SIGNOFF_VDD"], args.parameters)
        check_finite(figures)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"aalsig.modelbench: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
