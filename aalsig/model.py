"""Behavioural model of the amplifier and its fit to the transistors."""

import math
import re
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares, minimize_scalar, nnls

from .band import in_band
from .noise import BOLTZMANN, T0
from .post import CENTRE, PASSBAND

Z0 = 50.0
PAD_F = 50e-15

# Order of the parameters of model/aalsig.va, as written in each .model card.
PARAMETERS = ("gin", "cin", "lin_inv", "c3", "vlim", "gm", "fres", "qres",
              "gout", "cout", "lout_inv", "in_psd", "coil_psd", "out_psd", "fnoise")
NOISE_REFERENCE_HZ = 4e9


# Small-signal equations

def input_admittance(params, freq):
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    return params["gin"] + 1j * omega * params["cin"] - 1j * params["lin_inv"] / omega


def output_admittance(params, freq):
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    return params["gout"] + 1j * omega * params["cout"] - 1j * params["lout_inv"] / omega


def resonance(params, freq):
    ratio = np.asarray(freq, dtype=float) / params["fres"]
    return 1 / (1 + 1j * params["qres"] * (ratio - 1 / ratio))


def _bench_terms(params, freq, pad):
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    y_in = input_admittance(params, freq) + 1j * omega * pad
    z_out = 1 / (output_admittance(params, freq) + 1j * omega * pad + 1 / Z0)
    transfer = params["gm"] * resonance(params, freq) * z_out
    return y_in, z_out, transfer


def s21(params, freq, pad=PAD_F):
    """S21 between 50-ohm ports with the bench's pad capacitance on each."""
    y_in, _, transfer = _bench_terms(params, freq, pad)
    return 2 * transfer / (1 + Z0 * y_in)


def s11(params, freq, pad=PAD_F):
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    z_in = 1 / (input_admittance(params, freq) + 1j * omega * pad)
    return (z_in - Z0) / (z_in + Z0)


def s22(params, freq, pad=PAD_F):
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    z_out = 1 / (output_admittance(params, freq) + 1j * omega * pad)
    return (z_out - Z0) / (z_out + Z0)


def noise_figure_db(params, freq, pad=PAD_F):
    """NF with a noiseless 50-ohm source, as the nf bench measures it."""
    y_in, z_out, transfer = _bench_terms(params, freq, pad)
    input_psd = params["in_psd"] + params["coil_psd"] * (params["fnoise"] / np.asarray(freq, dtype=float)) ** 2
    from_input = input_psd * np.abs(transfer / (1 / Z0 + y_in)) ** 2
    from_output = params["out_psd"] * np.abs(z_out) ** 2
    gain = np.abs(transfer / (1 + Z0 * y_in)) ** 2
    return 10 * np.log10(1 + (from_input + from_output) / gain / (4 * BOLTZMANN * T0 * Z0))


# Large-signal equations

def nonlinearity(params, x):
    """Cubic held at its peak, then the tanh soft limit."""
    x = np.asarray(x, dtype=float)
    c3, vlim = params["c3"], params["vlim"]
    z = x + c3 * x**3
    if c3 < 0:
        peak = 1 / math.sqrt(-3 * c3)
        z = np.where(np.abs(x) > peak, np.sign(x) * 2 * peak / 3, z)
    return vlim * np.tanh(z / vlim)


def input_amplitude(params, power_dbm, freq=CENTRE, pad=PAD_F):
    """Peak voltage at the model's input for an available power from 50 ohm."""
    emf = math.sqrt(8 * Z0 * 10 ** (power_dbm / 10) / 1e3)
    y_in = input_admittance(params, freq) + 2j * np.pi * freq * pad
    return emf / abs(1 + Z0 * y_in)


def compression_db(params, amplitude, points=512):
    """Gain of the fundamental at this input amplitude, relative to small signal."""
    phase = 2 * np.pi * np.arange(points) / points
    wave = nonlinearity(params, amplitude * np.cos(phase))
    fundamental = 2 / points * abs(np.sum(wave * np.exp(-1j * phase)))
    return 20 * math.log10(fundamental / amplitude)


def input_p1db_dbm(params, freq=CENTRE, pad=PAD_F):
    def excess(power_dbm):
        return compression_db(params, input_amplitude(params, power_dbm, freq, pad)) + 1.0
    if excess(20.0) > 0:
        raise ValueError("the model does not compress by 1 dB below +20 dBm")
    return brentq(excess, -60.0, 20.0, xtol=1e-4)


def cubic_of_iip3(params, iip3_dbm, freq=CENTRE, pad=PAD_F):
    """Low-level cubic coefficient of a compressive stage with this IIP3."""
    amplitude = input_amplitude(params, iip3_dbm, freq, pad)
    return -4 / (3 * amplitude**2)


def iip3_dbm(params, freq=CENTRE, pad=PAD_F):
    """IIP3 from the low-level cubic coefficient, c3 - 1 / (3 vlim^2)."""
    cubic = params["c3"] - 1 / (3 * params["vlim"] ** 2)
    if cubic >= 0:
        raise ValueError("the model's low-level cubic term is not compressive")
    amplitude = math.sqrt(4 / (3 * -cubic))
    y_in = input_admittance(params, freq) + 2j * np.pi * freq * pad
    emf = amplitude * abs(1 + Z0 * y_in)
    return 10 * math.log10(emf**2 / (8 * Z0) * 1e3)


# Fit

def _fit_admittance(freq, admittance):
    """Least squares of G + j w C + 1 / (j w L) with C and 1/L not negative."""
    omega = 2 * np.pi * freq
    conductance = float(np.mean(admittance.real))
    design = np.column_stack([omega, -1 / omega])
    scale = np.abs(design).max(axis=0)
    solution = nnls(design / scale, admittance.imag)[0] / scale
    return conductance, float(solution[0]), float(solution[1])


def fit_small_signal(freq, s, pad=PAD_F):
    """Input and output admittance from S11 and S22, then gain and resonance from |S21|."""
    freq = np.asarray(freq, dtype=float)
    band = in_band(freq, PASSBAND)
    if np.count_nonzero(band) < 5:
        raise ValueError("fewer than 5 S-parameter points between 3.0 and 5.0 GHz")
    f = freq[band]
    omega = 2 * np.pi * f

    # port admittances, less the bench's pads
    y_in = (1 - s[band, 0, 0]) / (1 + s[band, 0, 0]) / Z0 - 1j * omega * pad
    y_out = (1 - s[band, 1, 1]) / (1 + s[band, 1, 1]) / Z0 - 1j * omega * pad
    params = dict(zip(("gin", "cin", "lin_inv"), _fit_admittance(f, y_in)))
    params.update(zip(("gout", "cout", "lout_inv"), _fit_admittance(f, y_out)))
    if params["gin"] <= 0 or params["gout"] <= 0:
        raise ValueError("a port conductance fitted as zero or negative")

    # gain and resonance, with the centre held harder than the band edges
    target = 20 * np.log10(np.abs(s[band, 1, 0]))
    weight = 1 + 4 * np.exp(-((f - CENTRE) / 0.2e9) ** 2)

    def residual(vector):
        trial = dict(params, gm=math.exp(vector[0]), fres=vector[1] * 1e9, qres=math.exp(vector[2]))
        return weight * (20 * np.log10(np.abs(s21(trial, f, pad))) - target)

    start = dict(params, gm=1.0, fres=CENTRE, qres=1.0)
    start["gm"] = 10 ** (np.interp(CENTRE, f, target) / 20) / abs(s21(start, CENTRE, pad))
    result = least_squares(residual, [math.log(start["gm"]), 4.0, 0.0],
                           bounds=([-20, 1.0, math.log(0.05)], [20, 12.0, math.log(20)]))
    if not result.success:
        raise ValueError(f"S21 fit did not converge: {result.message}")
    params.update(gm=math.exp(result.x[0]), fres=result.x[1] * 1e9, qres=math.exp(result.x[2]))
    return params


def fit_noise(params, freq, nf_db, pad=PAD_F):
    """White input, coil and white output noise from NF over the band, by relative least squares."""
    freq = np.asarray(freq, dtype=float)
    band = in_band(freq, PASSBAND)
    f, factor = freq[band], 10 ** (np.asarray(nf_db, dtype=float)[band] / 10)
    y_in, z_out, transfer = _bench_terms(params, f, pad)
    gain = np.abs(transfer / (1 + Z0 * y_in)) ** 2
    reference = 4 * BOLTZMANN * T0 * Z0
    at_input = np.abs(transfer / (1 / Z0 + y_in)) ** 2 / gain / reference
    design = np.column_stack([at_input, at_input * (NOISE_REFERENCE_HZ / f) ** 2,
                              np.abs(z_out) ** 2 / gain / reference])
    scale = design.max(axis=0)
    solution = nnls(design / scale / factor[:, None], (factor - 1) / factor)[0] / scale
    return {"in_psd": float(solution[0]), "coil_psd": float(solution[1]),
            "out_psd": float(solution[2]), "fnoise": NOISE_REFERENCE_HZ}


def fit_large_signal(params, iip3_transistors_dbm, p1db_transistors_dbm, pad=PAD_F):
    """Cubic term from the two-tone IIP3, soft limit from the single-tone P1dB."""
    cubic = cubic_of_iip3(params, iip3_transistors_dbm, pad=pad)
    amplitude = input_amplitude(params, p1db_transistors_dbm, pad=pad)

    def trial(vlim):
        return dict(params, vlim=vlim, c3=cubic + 1 / (3 * vlim**2))

    def excess(log_vlim):
        return compression_db(trial(math.exp(log_vlim)), amplitude) + 1.0

    # A pure cubic compresses at IIP3 - 9.6 dB and the limit moves that either way, but
    # no limit brings it closer than about 8.9 dB; there the nearest point is taken.
    grid = np.linspace(math.log(amplitude / 4), math.log(amplitude * 1e3), 200)
    values = np.array([excess(point) for point in grid])
    crossings = np.flatnonzero(np.sign(values[:-1]) != np.sign(values[1:]))
    if crossings.size:
        i = crossings[-1]
        vlim = math.exp(brentq(excess, grid[i], grid[i + 1], xtol=1e-9))
    else:
        i = int(np.argmin(np.abs(values)))
        low, high = grid[max(i - 1, 0)], grid[min(i + 1, grid.size - 1)]
        vlim = math.exp(minimize_scalar(lambda point: abs(excess(point)), bounds=(low, high),
                                        method="bounded").x)
    return {"vlim": vlim, "c3": cubic + 1 / (3 * vlim**2)}


def fit(freq, s, nf_freq, nf_db, iip3_transistors_dbm, p1db_transistors_dbm, pad=PAD_F):
    params = fit_small_signal(freq, s, pad)
    params.update(fit_noise(params, nf_freq, nf_db, pad))
    params.update(fit_large_signal(params, iip3_transistors_dbm, p1db_transistors_dbm, pad))
    return {name: params[name] for name in PARAMETERS}


# Parameter file

MODEL_LINE = re.compile(r"^\.model\s+aalsig_(\w+)\s+aalsig_model\s+(.*)$", re.IGNORECASE)


def model_card(corner, params):
    values = " ".join(f"{name}={params[name]:.8g}" for name in PARAMETERS)
    return f".model aalsig_{corner} aalsig_model {values}"


def write_parameters(path, fits, header_lines):
    lines = [f"* {line}" if line else "*" for line in header_lines]
    lines += [model_card(corner, params) for corner, params in fits.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """The .model cards of the parameter file, by corner."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"model parameters not found: {path}")
    fits = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("*"):
            continue
        match = MODEL_LINE.match(line.strip())
        if not match:
            raise ValueError(f"{path}:{number}: not a .model card of aalsig_model")
        corner, text = match.groups()
        params = {}
        for field in text.split():
            name, _, value = field.partition("=")
            if name not in PARAMETERS or name in params:
                raise ValueError(f"{path}:{number}: unknown or repeated parameter {name!r}")
            params[name] = float(value)
        missing = [name for name in PARAMETERS if name not in params]
        if missing:
            raise ValueError(f"{path}:{number}: missing {', '.join(missing)}")
        if corner in fits:
            raise ValueError(f"{path}:{number}: corner {corner} given twice")
        fits[corner] = params
    if not fits:
        raise ValueError(f"{path}: no .model card")
    return fits
