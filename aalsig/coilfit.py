"""Drawn coil models."""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from .repository import ROOT, changed_files, head_commit

COILS = ("ls1", "ld1", "ld2")
Z0 = 50.0

# fit band and weights
FIT_START = 0.5e9
FIT_STOP = 30e9
BAND = (3.0e9, 5.0e9)
HELD = 20e9
WEIGHT_BAND = 3.0
WEIGHT_HELD = 1.0
WEIGHT_ABOVE = 0.3
WEIGHT_SHUNT = 0.3
WEIGHT_PORT = 1.0
MAX_EVALUATIONS = 4000

# elements of a section, of a node, and where each may go
SECTION = ("l", "lskin", "rskin", "cs")
NODE = ("cox", "rsub", "csub")
NODES = ("a", "m", "b")
NAMES = tuple(f"{kind}{k}" for k in (1, 2) for kind in SECTION) + tuple(
    f"{kind}_{node}" for node in NODES for kind in NODE)
BOUNDS = {
    "l": (1e-12, 50e-9), "lskin": (1e-12, 200e-9), "rskin": (1e-3, 1e4), "cs": (1e-18, 1e-12),
    "cox": (1e-18, 5e-12), "rsub": (1.0, 1e6), "csub": (1e-18, 5e-12),
}

# metal of the kit's spiral, from the SG13G2 process specification (rev. 1.2, sections 2.13 and 2.14)
SHEET_OHM = {"TopMetal2": 0.011, "TopMetal1": 0.018}
TC1 = 3.8e-3
TOPVIA2_OHM = 1.1
LAYERS = {"TopMetal2": (134, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0)}


def progress(message):
    print(f"aalsig.coilfit: {message}", flush=True)


def kind_of(name):
    return name.rstrip("12").split("_")[0]


# two-port equations

def section_admittance(params, k, omega):
    jw = 1j * omega
    skin = params[f"rskin{k}"] + jw * params[f"lskin{k}"]
    main = jw * params[f"l{k}"]
    series = params[f"r{k}"] + main * skin / (main + skin)
    return 1.0 / series + jw * params[f"cs{k}"]


def node_admittance(params, node, omega):
    jw = 1j * omega
    substrate = 1.0 / (1.0 / params[f"rsub_{node}"] + jw * params[f"csub_{node}"])
    return 1.0 / (1.0 / (jw * params[f"cox_{node}"]) + substrate)


def y_params(params, freq):
    """Y matrix of the two sections with the middle node folded in, shape (N, 2, 2)."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    y1 = section_admittance(params, 1, omega)
    y2 = section_admittance(params, 2, omega)
    ya, ym, yb = (node_admittance(params, node, omega) for node in NODES)
    middle = y1 + y2 + ym
    y = np.empty((omega.size, 2, 2), dtype=complex)
    y[:, 0, 0] = y1 + ya - y1 * y1 / middle
    y[:, 1, 1] = y2 + yb - y2 * y2 / middle
    y[:, 0, 1] = y[:, 1, 0] = -y1 * y2 / middle
    return y


def s_to_y(s, z0=Z0):
    identity = np.eye(2)
    return np.linalg.solve((identity + s).transpose(0, 2, 1), (identity - s).transpose(0, 2, 1)).transpose(0, 2, 1) / z0


def y_to_s(y, z0=Z0):
    identity = np.eye(2)
    return np.linalg.solve((identity + z0 * y).transpose(0, 2, 1),
                           (identity - z0 * y).transpose(0, 2, 1)).transpose(0, 2, 1)


# figures seen from the ports

def figures(freq, y):
    """L and Q from A with B on VSS, and the capacitance from each end to VSS."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    z_in = 1.0 / y[:, 0, 0]
    return {
        "l": z_in.imag / omega,
        "q": z_in.imag / z_in.real,
        "c_a": (y[:, 0, 0] + y[:, 1, 0]).imag / omega,
        "c_b": (y[:, 1, 1] + y[:, 0, 1]).imag / omega,
    }


def self_resonance(freq, y):
    """First frequency where the reactance seen from A with B on VSS crosses zero, or None."""
    reactance = (1.0 / y[:, 0, 0]).imag
    crossing = np.nonzero((reactance[:-1] > 0) & (reactance[1:] <= 0))[0]
    if crossing.size == 0:
        return None
    i = crossing[0]
    return freq[i] + (freq[i + 1] - freq[i]) * reactance[i] / (reactance[i] - reactance[i + 1])


def dc_figures(params):
    """Limits of the figures as the frequency falls to zero, where the middle node's oxide
    capacitance divides between the ends as the series resistances do."""
    share_a = params["r2"] / (params["r1"] + params["r2"])
    return {"l": params["l1"] + params["l2"], "r": params["r1"] + params["r2"],
            "c_a": params["cox_a"] + share_a * params["cox_m"],
            "c_b": params["cox_b"] + (1 - share_a) * params["cox_m"]}


# passivity

def check_passive(freq, y, what="model"):
    """Fail unless the Hermitian part of Y is positive semidefinite at every frequency."""
    hermitian = 0.5 * (y + np.conj(y.transpose(0, 2, 1)))
    lowest = np.linalg.eigvalsh(hermitian)[:, 0]
    scale = np.max(np.abs(y), axis=(1, 2))
    bad = np.nonzero(lowest < -1e-9 * scale)[0]
    if bad.size:
        i = bad[0]
        raise ValueError(f"{what} is not passive: an eigenvalue of Re(Y) is {lowest[i]:.3e} S "
                         f"at {freq[i] / 1e9:.3f} GHz ({bad.size} of {len(freq)} points)")

    # Re of every eigenvalue follows from the Hermitian part, checked again as a guard
    eigen = np.linalg.eigvals(y).real.min(axis=1)
    if np.any(eigen < -1e-9 * scale):
        i = int(np.argmin(eigen / scale))
        raise ValueError(f"{what} is not passive: Re of an eigenvalue of Y is {eigen[i]:.3e} S "
                         f"at {freq[i] / 1e9:.3f} GHz")
    return float(np.min(lowest))


def check_elements(params):
    for name in ("r1", "r2") + NAMES:
        value = params[name]
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"element {name} is {value!r}, not a positive number")


# fit

def weights(freq):
    w = np.where(freq <= HELD, WEIGHT_HELD, WEIGHT_ABOVE)
    return np.where((freq >= BAND[0]) & (freq <= BAND[1]), WEIGHT_BAND, w)


def flipped(y):
    return y[:, ::-1, ::-1]


class Target:
    """Simulated Y matrices with the weight of each point and, for each end, the points
    below 0.8 of its self-resonance, where L and Q mean something."""

    def __init__(self, freq, y_em):
        self.freq = freq
        self.y = y_em
        self.weight = weights(freq)
        self.scale = np.linalg.norm(y_em, axis=(1, 2))
        self.inductive = []
        for y in (y_em, flipped(y_em)):
            resonance = self_resonance(freq, y)
            self.inductive.append(freq < 0.8 * (resonance or 2 * freq[-1]))


def residuals(y_fit, target):
    """Y entries against the norm of the simulated matrix, the shunt at each end against
    itself, and L and R seen from each end with the other on VSS."""
    y_em = target.y
    parts = []
    for i, j in ((0, 0), (1, 0), (1, 1)):
        error = (y_fit[:, i, j] - y_em[:, i, j]) / target.scale
        parts += [error.real, error.imag]
    for end, (fit_end, em_end) in enumerate(((y_fit, y_em), (flipped(y_fit), flipped(y_em)))):
        shunt_em = em_end[:, 0, 0] + em_end[:, 1, 0]
        error = WEIGHT_SHUNT * (fit_end[:, 0, 0] + fit_end[:, 1, 0] - shunt_em) / np.abs(shunt_em)
        parts += [error.real, error.imag]
        z_fit = 1.0 / fit_end[:, 0, 0]
        z_em = 1.0 / em_end[:, 0, 0]
        held = WEIGHT_PORT * target.inductive[end]
        parts.append(held * (z_fit.imag - z_em.imag) / np.abs(z_em))
        parts.append(held * (z_fit.real - z_em.real) / np.abs(z_em.real))
    return np.concatenate([part * target.weight for part in parts])


def shared_names(symmetric):
    """Free parameters, and the elements that each one sets."""
    if not symmetric:
        return [(name, (name,)) for name in NAMES]
    groups = [(kind, (f"{kind}1", f"{kind}2")) for kind in SECTION]
    groups += [(f"{kind}_end", (f"{kind}_a", f"{kind}_b")) for kind in NODE]
    groups += [(f"{kind}_m", (f"{kind}_m",)) for kind in NODE]
    return groups


def run_fit(target, fixed, start, symmetric, max_evaluations):
    groups = shared_names(symmetric)
    kinds = [kind_of(members[0]) for _, members in groups]
    lower = np.log([BOUNDS[kind][0] for kind in kinds])
    upper = np.log([BOUNDS[kind][1] for kind in kinds])
    x0 = np.clip([np.mean(np.log([start[m] for m in members])) for _, members in groups],
                 lower + 1e-6, upper - 1e-6)

    def unpack(x):
        params = dict(fixed)
        for value, (_, members) in zip(np.exp(x), groups):
            for member in members:
                params[member] = value
        return params

    def cost(x):
        return residuals(y_params(unpack(x), target.freq), target)

    result = least_squares(cost, x0, bounds=(lower, upper), method="trf", x_scale=1.0,
                           max_nfev=max_evaluations, xtol=1e-12, ftol=1e-12, gtol=1e-12)
    return unpack(result.x), float(result.cost), int(result.nfev)


def first_guess(freq, y_em, rdc):
    """Starting elements read off the simulated Y matrix at its lowest frequencies."""
    omega = 2 * np.pi * freq
    low = freq <= max(2e9, freq[min(3, freq.size - 1)])
    series = -1.0 / y_em[:, 1, 0]
    inductance = float(np.median(series.imag[low] / omega[low]))
    shunt_a = (y_em[:, 0, 0] + y_em[:, 1, 0])
    shunt_b = (y_em[:, 1, 1] + y_em[:, 0, 1])
    end = float(np.median(np.concatenate([shunt_a.imag[low], shunt_b.imag[low]]) / np.tile(omega[low], 2)))
    if not (inductance > 0 and end > 0):
        raise ValueError(f"simulated Y parameters give no inductance ({inductance:.3e} H) or "
                         f"end capacitance ({end:.3e} F) at the low end of the sweep")
    half = rdc / 2
    start = {"r1": half, "r2": half}
    for k in (1, 2):
        start.update({f"l{k}": inductance / 2, f"lskin{k}": inductance / 2, f"rskin{k}": 4 * half,
                      f"cs{k}": end})
    for node, share in (("a", 0.5), ("m", 1.0), ("b", 0.5)):
        start.update({f"cox_{node}": share * end, f"rsub_{node}": 300.0 / share, f"csub_{node}": 0.5 * share * end})
    return start


# fixed starting points: multipliers on the capacitance across each section, the substrate
# resistance and the skin branch
STARTS = [(across, rsub, skin) for across in (0.05, 1.0) for rsub in (0.3, 3.0) for skin in (0.3, 3.0)]
FINISHED = 2


def fit(freq, y_em, rdc, max_evaluations=MAX_EVALUATIONS, report=progress):
    """Two-pi model with the DC resistance held at rdc. Returns the elements and the fit's cost."""
    if not (rdc > 0):
        raise ValueError(f"DC resistance must be positive, got {rdc!r}")
    keep = (freq >= FIT_START * (1 - 1e-9)) & (freq <= FIT_STOP * (1 + 1e-9))
    freq, y_em = freq[keep], y_em[keep]
    if freq.size < 20:
        raise ValueError(f"only {freq.size} points between 0.5 and 30 GHz, too few to fit")
    target = Target(freq, y_em)
    guess = first_guess(freq, y_em, rdc)
    fixed = {"r1": rdc / 2, "r2": rdc / 2}

    # symmetric model from every start
    share = max_evaluations // (2 * len(STARTS))
    symmetric = []
    for across, rsub, skin in STARTS:
        start = dict(guess)
        for name in start:
            if name.startswith("cs"):
                start[name] *= across
            elif name.startswith("rsub"):
                start[name] *= rsub
            elif name.startswith(("lskin", "rskin")):
                start[name] *= skin
        params, cost, evaluations = run_fit(target, fixed, start, True, share)
        report(f"  symmetric, start cs x{across:g}, rsub x{rsub:g}, skin x{skin:g}: cost {cost:.4g} "
               f"after {evaluations} evaluations")
        symmetric.append((cost, len(symmetric), params))

    # every element free from the best few
    best = None
    for cost, index, start in sorted(symmetric)[:FINISHED]:
        params, cost, evaluations = run_fit(target, fixed, start, False, max_evaluations // (2 * FINISHED))
        report(f"  all elements free from symmetric fit {index + 1}: cost {cost:.4g} after {evaluations} evaluations")
        if best is None or cost < best[1]:
            best = (params, cost)
    check_elements(best[0])
    return best


# DC resistance of the drawn spiral

def dc_resistance(gds, cell, width_um):
    """Squares of each metal (area over width squared) times its sheet resistance, plus the via arrays."""
    import klayout.db as kdb

    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise ValueError(f"{gds}: no cell {cell}")
    dbu = layout.dbu
    region = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region[name] = (kdb.Region(top.begin_shapes_rec(index)).merged()
                        if index is not None else kdb.Region())
    if region["TopMetal2"].is_empty():
        raise ValueError(f"{gds}: cell {cell} has no TopMetal2")

    # metal squares
    parts = {}
    for name in ("TopMetal2", "TopMetal1"):
        area = region[name].area() * dbu * dbu
        parts[name] = area / width_um ** 2 * SHEET_OHM[name]

    # one array of TopVia2 at each end of every underpass, in series
    arrays = [polygon for polygon in region["TopVia2"].merged().sized(int(round(0.6 / dbu))).merged().each()]
    vias = []
    for array in arrays:
        count = (region["TopVia2"] & kdb.Region(array)).count()
        vias.append(count)
    parts["TopVia2"] = sum(TOPVIA2_OHM / count for count in vias if count)
    return sum(parts.values()), parts, vias


def block_size(gds, cell):
    import klayout.db as kdb

    layout = kdb.Layout()
    layout.read(str(gds))
    box = layout.cell(cell).dbbox()
    return box.width(), box.height()


# SPICE subcircuit

INSTANCE = ("r1", "l1", "rskin1", "lskin1", "cs1", "r2", "l2", "rskin2", "lskin2", "cs2", "cox_m", "rsub_m", "csub_m")
END_NODES = ("a", "b")


def spice_value(value):
    return f"{value:.6g}"


def write_spice(path, name, params, size, header):
    """The coil as the kit's inductor2 with its fitted elements, and the substrate at each end."""
    r = " scale={rsh_rsil/7.0}"
    c = " scale={cap_cpara}"
    lines = [f"* {line}" for line in header]
    lines.append(f".subckt {name} A B VSS")
    lines.append(f"xl1 A B VSS inductor2 w={size['w']:g}e-6 s={size['s']:g}e-6 d={size['d']:g}e-6 "
                 f"nr_r={size['nr_r']}")
    for group in (INSTANCE[:5], INSTANCE[5:10], INSTANCE[10:]):
        lines.append("+ " + " ".join(f"{key}={spice_value(params[key])}" for key in group))
    for node in END_NODES:
        label = node.upper()
        lines.append(f"cox_{node} {label} s{node} {spice_value(params[f'cox_{node}'])}{c}")
        lines.append(f"rsub_{node} s{node} VSS {spice_value(params[f'rsub_{node}'])}{r}")
        lines.append(f"csub_{node} s{node} VSS {spice_value(params[f'csub_{node}'])}{c}")
    lines.append(f".ends {name}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def read_spice(path):
    """Elements of a coil written by write_spice, at the typical corner, and its drawn size."""
    params, size = {}, {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".")):
            continue
        if fields[0].lower() == "xl1" or fields[0] == "+":
            for field in fields[1:]:
                if "=" in field:
                    key, value = field.split("=")
                    if key in ("w", "s", "d"):
                        size[key] = round(float(value) * 1e6, 6)
                    elif key == "nr_r":
                        size[key] = int(value)
                    else:
                        params[key] = float(value)
            continue
        params[fields[0].lower()] = float(fields[3])
    return params, size


# simulated two-ports

FREQ_UNITS = {"HZ": 1.0, "KHZ": 1e3, "MHZ": 1e6, "GHZ": 1e9}


def parse_option_line(path, number, line):
    tokens = line[1:].upper().split()
    unit, form, reference = "GHZ", "MA", 50.0
    rest = list(tokens)
    if "R" in rest:
        at = rest.index("R")
        try:
            reference = float(rest[at + 1])
        except (IndexError, ValueError):
            raise ValueError(f"{path}:{number}: option line has R without a number: {line!r}") from None
        del rest[at:at + 2]
    for token in rest:
        if token in FREQ_UNITS:
            unit = token
        elif token in ("RI", "MA", "DB"):
            form = token
        elif token != "S":
            raise ValueError(f"{path}:{number}: option line holds {token!r}; S parameters are needed: {line!r}")
    if "S" not in rest:
        raise ValueError(f"{path}:{number}: option line names no S parameters: {line!r}")
    if reference != Z0:
        raise ValueError(f"{path}:{number}: reference is {reference:g} ohm, not {Z0:g}")
    return FREQ_UNITS[unit], form


def read_em(path):
    """Frequencies in Hz and S matrices of a two-port Touchstone file in any unit and format."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"Touchstone file not found: {path}")
    option = None
    rows = []
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        line = raw.split("!", 1)[0].strip()
        if not line:
            continue
        if line.startswith("#"):
            if option is not None:
                raise ValueError(f"{path}:{number}: second option line")
            option = parse_option_line(path, number, line)
            continue
        if line.startswith("["):
            raise ValueError(f"{path}:{number}: Touchstone 2.0 keywords are not read")
        if option is None:
            raise ValueError(f"{path}:{number}: data before the option line")
        fields = line.split()
        if len(fields) != 9:
            raise ValueError(f"{path}:{number}: expected 9 columns for a two-port, got {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric field in {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: non-finite value in {line!r}")
        if rows and values[0] * option[0] <= rows[-1][0]:
            raise ValueError(f"{path}:{number}: frequency is not above the previous row")
        rows.append([values[0] * option[0]] + values[1:])
    if option is None:
        raise ValueError(f"{path}: no option line")
    if not rows:
        raise ValueError(f"{path}: no data rows")

    # columns are S11, S21, S12, S22 in pairs
    table = np.array(rows)
    first, second = table[:, 1::2], table[:, 2::2]
    if option[1] == "RI":
        values = first + 1j * second
    else:
        magnitude = first if option[1] == "MA" else 10 ** (first / 20)
        values = magnitude * np.exp(1j * np.deg2rad(second))
    s = np.empty((len(rows), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = values.T
    return table[:, 0], s


# drawn sizes

def drawn_sizes(script=ROOT / "layout" / "coils.py"):
    """The COILS table of the layout script, read without running it."""
    import ast

    tree = ast.parse(Path(script).read_text())
    for node in tree.body:
        if isinstance(node, ast.Assign) and any(getattr(t, "id", None) == "COILS" for t in node.targets):
            return ast.literal_eval(node.value)
    raise ValueError(f"{script}: no COILS table")


def outer_diameter(size):
    return size["d"] + 2 * size["nr_r"] * size["w"] + 2 * (size["nr_r"] - 1) * size["s"]


# figures at the frequencies of the notes

REPORT_FREQ = (1e9, 3e9, 4e9, 5e9, 10e9, 20e9)


def interpolate_y(freq, y, at):
    out = np.empty((len(at), 2, 2), dtype=complex)
    for i in range(2):
        for j in range(2):
            out[:, i, j] = (np.interp(at, freq, y[:, i, j].real, left=np.nan, right=np.nan)
                            + 1j * np.interp(at, freq, y[:, i, j].imag, left=np.nan, right=np.nan))
    return out


def relative_error(y_fit, y_em):
    return np.linalg.norm(y_fit - y_em, axis=(1, 2)) / np.linalg.norm(y_em, axis=(1, 2))


def summarize(freq, y_em, params):
    """Figures of the simulated and fitted coil at the report frequencies, and the fit's errors."""
    at = np.array(REPORT_FREQ)
    em = figures(at, interpolate_y(freq, y_em, at))
    model = figures(at, y_params(params, at))
    y_fit = y_params(params, freq)
    error = relative_error(y_fit, y_em)
    band = (freq >= BAND[0]) & (freq <= BAND[1])
    upper = (freq >= 10e9) & (freq <= 20e9)
    fit_figures = figures(freq, y_fit)
    em_figures = figures(freq, y_em)
    worst = int(np.argmax(np.where(upper, error, -1)))
    return {
        "freq": list(REPORT_FREQ),
        "em": {key: value.tolist() for key, value in em.items()},
        "model": {key: value.tolist() for key, value in model.items()},
        "dc": dc_figures(params),
        "srf_em": self_resonance(freq, y_em),
        "srf_model": self_resonance(freq, y_fit),
        "error_band": float(error[band].max()),
        "error_10_20": float(error[worst]),
        "error_10_20_at": float(freq[worst]),
        "error_l_band": float(np.max(np.abs(fit_figures["l"][band] / em_figures["l"][band] - 1))),
        "error_q_band": float(np.max(np.abs(fit_figures["q"][band] / em_figures["q"][band] - 1))),
        "passive_margin": check_passive(freq, y_fit),
    }


# plots

def plot(path, name, freq, y_em, params):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    dense = np.linspace(freq[0], freq[-1], 600)
    em = figures(freq, y_em)
    model = figures(dense, y_params(params, dense))
    l4 = float(figures(np.array([4e9]), y_params(params, np.array([4e9])))["l"][0])
    below = dense < (self_resonance(dense, y_params(params, dense)) or dense[-1])
    q_top = 1.3 * max(np.max(model["q"][below]), 1.0)

    figure, (axis_l, axis_q) = plt.subplots(1, 2, figsize=(7.5, 3.0), dpi=90)
    axis_l.plot(freq / 1e9, em["l"] * 1e9, ".", markersize=2.5, color="0.45", label="EM")
    axis_l.plot(dense / 1e9, model["l"] * 1e9, "-", linewidth=1.2, color="C0", label="fit")
    axis_l.set_ylim(0, 3 * l4 * 1e9)
    axis_l.set_ylabel("L from A, B on VSS (nH)")
    axis_q.plot(freq / 1e9, em["q"], ".", markersize=2.5, color="0.45", label="EM")
    axis_q.plot(dense / 1e9, model["q"], "-", linewidth=1.2, color="C1", label="fit")
    axis_q.set_ylim(0, q_top)
    axis_q.set_ylabel("Q from A, B on VSS")
    for axis in (axis_l, axis_q):
        axis.set_xlabel("frequency (GHz)")
        axis.set_xlim(0, freq[-1] / 1e9)
        axis.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.92")
        axis.grid(True, linewidth=0.3)
        axis.legend(loc="upper left", fontsize=8)
    figure.suptitle(name.capitalize(), fontsize=10)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


# command line

def source_commit(written):
    """This tree's commit, marked when files other than the generated ones differ from it."""
    ignore = [str(Path(item).resolve().relative_to(ROOT)) for item in written if Path(item).resolve().is_relative_to(ROOT)]
    changed = changed_files(ROOT, ignore=ignore)
    return head_commit(ROOT)[:12] + (" with uncommitted changes" if changed else "")


def fit_coil(name, em_dir, gds_dir, sizes, max_evaluations):
    s2p = Path(em_dir) / f"{name}.s2p"
    freq, s = read_em(s2p)
    if np.max(np.abs(s)) > 1.05:
        raise ValueError(f"{s2p}: |S| reaches {np.max(np.abs(s)):.3f}, which no passive coil gives")
    y_em = s_to_y(s)
    keep = (freq >= FIT_START * (1 - 1e-9)) & (freq <= FIT_STOP * (1 + 1e-9))
    freq, y_em = freq[keep], y_em[keep]
    if freq.size < 20 or freq[0] > 1.01 * FIT_START or freq[-1] < 0.99 * HELD:
        raise ValueError(f"{s2p}: {freq.size} points from {freq[0] / 1e9:.2f} to {freq[-1] / 1e9:.2f} GHz "
                         f"do not cover 0.5 to 20 GHz")
    progress(f"{name}: read {s2p}, {freq.size} points from {freq[0] / 1e9:.2f} to {freq[-1] / 1e9:.2f} GHz")

    rdc, parts, vias = dc_resistance(Path(gds_dir) / f"{name}.gds", name, sizes[name]["w"])
    progress(f"{name}: DC resistance {rdc:.3f} ohm (" + ", ".join(f"{key} {value:.3f}" for key, value in parts.items())
             + f", {len(vias)} via arrays of {sorted(set(vias))} vias)")

    params, cost = fit(freq, y_em, rdc, max_evaluations)
    summary = summarize(freq, y_em, params)
    summary.update({"s2p": str(s2p), "rdc": rdc, "rdc_parts": parts, "vias": vias, "cost": cost, "elements": params,
                    "points": int(freq.size), "size": sizes[name], "outer": outer_diameter(sizes[name]),
                    "block": block_size(Path(gds_dir) / f"{name}.gds", name)})
    progress(f"{name}: L {summary['model']['l'][2] * 1e9:.3f} nH and Q {summary['model']['q'][2]:.2f} at 4 GHz, "
             f"worst Y error {100 * summary['error_band']:.2f} % in the band and "
             f"{100 * summary['error_10_20']:.2f} % from 10 to 20 GHz, passive")
    return freq, y_em, params, summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aalsig.coilfit",
                                     description="Fit a two-pi model to each drawn coil's EM two-port.")
    parser.add_argument("--em", default="build/em", help="folder of COIL.s2p")
    parser.add_argument("--em-run", required=True, help="words naming the EM runs, for the first line of each model")
    parser.add_argument("--em-run-of", action="append", default=[], metavar="COIL=WORDS",
                        help="words naming one coil's EM run where it differs from the others")
    parser.add_argument("--gds", default="build/layout", help="folder of COIL.gds")
    parser.add_argument("--sizes", default=str(ROOT / "layout" / "coils.py"), help="layout script with the COILS table")
    parser.add_argument("--out", default="spice/drawn", help="folder for COIL.spice")
    parser.add_argument("--plots", default="doc/coils", help="folder for L_COIL.png")
    parser.add_argument("--summary", default="build/coilfit", help="folder for COIL.json")
    parser.add_argument("--max-evaluations", type=int, default=MAX_EVALUATIONS)
    parser.add_argument("coils", nargs="*", default=list(COILS))
    args = parser.parse_args(argv)

    runs = {name: args.em_run for name in args.coils}
    for item in args.em_run_of:
        name, _, words = item.partition("=")
        if name not in runs or not words:
            parser.error(f"--em-run-of takes COIL=WORDS for one of {', '.join(args.coils)}, got {item!r}")
        runs[name] = words

    # Fit every coil before writing anything, so a failure leaves the old files.
    try:
        sizes = drawn_sizes(args.sizes)
        fits = {name: fit_coil(name, args.em, args.gds, sizes, args.max_evaluations) for name in args.coils}
        outputs = [Path(args.out) / f"{name}.spice" for name in args.coils]
        outputs += [Path(args.plots) / f"L_{name}.png" for name in args.coils]
        source = source_commit(outputs)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"aalsig.coilfit: error: {error}; no model written", file=sys.stderr)
        return 1

    for name, (freq, y_em, params, summary) in fits.items():
        spice = Path(args.out) / f"{name}.spice"
        write_spice(spice, name, params, summary["size"], [
            f"Generated by make coilfit (python3 -m aalsig.coilfit) from {args.em}/{name}.s2p of {runs[name]}, "
            f"fit at commit {source}",
            "At the slow and fast corners every resistance scales by rsh_rsil/7.0 and every capacitance by "
            "cap_cpara, the kit's corner parameters of cornerRES.lib and cornerCAP.lib",
            f"{name.capitalize()} as the kit's inductor2, two pi sections fitted from {freq[0] / 1e9:g} to "
            f"{freq[-1] / 1e9:g} GHz with the DC resistance held at {params['r1'] + params['r2']:.4g} ohm",
            "Include spice/drawn/inductor2.spice, which holds the sections and the middle node",
        ])
        png = Path(args.plots) / f"L_{name}.png"
        plot(png, name, freq, y_em, params)
        summary.update({"spice": str(spice), "png": str(png), "commit": source, "em_run": runs[name]})
        Path(args.summary).mkdir(parents=True, exist_ok=True)
        (Path(args.summary) / f"{name}.json").write_text(json.dumps(summary, indent=1) + "\n")
        progress(f"{name}: wrote {spice}, {png} and {Path(args.summary) / f'{name}.json'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
