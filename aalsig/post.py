"""Bench post-processing."""

import argparse
import math
import os
import shutil
import sys
from pathlib import Path

import numpy as np

from .band import band_worst, covers_band, value_at
from .benchfiles import read_columns, read_named_values, read_run_list, read_spectrum, read_sparams
from .compression import input_p1db
from .intermod import intercept, power_dbm, tone_amplitudes
from .noise import noise_figure_db
from .stability import rollett
from .startup import final_current, settled
from .testmode import gain_error_db, predicted_gain_db, read_calibration
from .touchstone import read_touchstone, write_touchstone

REPOSITORY = Path(__file__).resolve().parents[1]
DEFAULT_CALIBRATION = REPOSITORY / "data" / "testmode_calibration.toml"

PASSBAND = (3.0e9, 5.0e9)
STABILITY_BAND = (0.1e9, 20.0e9)
CENTRE = 4.0e9


def progress(message):
    print(f"aalsig.post: {message}", flush=True)


def _require_span(freq, band, what):
    if not covers_band(freq, band):
        raise ValueError(
            f"{what} sweep {freq.min():g} to {freq.max():g} Hz does not span "
            f"{band[0]:g} to {band[1]:g} Hz")


def _db(values):
    # Floor at -300 dB because an ideal match gives a reflection of exactly zero.
    return 20 * np.log10(np.maximum(np.abs(values), 1e-15))


def post_sparams(directory, args):
    source = directory / "sparams.txt"
    progress(f"reading {source}")
    freq, s = read_sparams(source)
    progress(f"{freq.size} points, {freq[0]:g} to {freq[-1]:g} Hz")

    # write and reread Touchstone
    touchstone = directory / "aalsig.s2p"
    write_touchstone(touchstone, freq, s)
    progress(f"wrote {touchstone}")
    freq, s = read_touchstone(touchstone)

    # compute figures
    _require_span(freq, PASSBAND, "S-parameter")
    _require_span(freq, STABILITY_BAND, "S-parameter")
    s11_db, s21_db, s22_db = _db(s[:, 0, 0]), _db(s[:, 1, 0]), _db(s[:, 1, 1])
    k, b1 = rollett(s)
    s21_min = band_worst(freq, s21_db, PASSBAND, "min")[0]
    s21_max = band_worst(freq, s21_db, PASSBAND, "max")[0]
    figures = [
        ("s21_4g_db", value_at(freq, s21_db, CENTRE)),
        ("s21_min_db", s21_min),
        ("s21_ripple_db", s21_max - s21_min),
        ("s11_max_db", band_worst(freq, s11_db, PASSBAND, "max")[0]),
        ("k_min", band_worst(freq, k, STABILITY_BAND, "min")[0]),
        ("b1_min", band_worst(freq, b1, STABILITY_BAND, "min")[0]),
        ("s22_max_db", band_worst(freq, s22_db, PASSBAND, "max")[0]),
    ]

    # copy file on request
    if args.touchstone:
        shutil.copyfile(touchstone, args.touchstone)
        progress(f"copied to {args.touchstone}")
    return figures


def post_nf(directory, args=None):
    source = directory / "nf.txt"
    progress(f"reading {source}")
    freq, inoise = read_spectrum(source)
    _require_span(freq, PASSBAND, "noise")
    nf_db = noise_figure_db(inoise)

    # write table for plots
    table = directory / "nf.csv"
    with table.open("w") as stream:
        stream.write("freq_hz,nf_db\n")
        for f, value in zip(freq, nf_db):
            stream.write(f"{f:.9g},{value:.6f}\n")
    progress(f"wrote {table}")

    return [
        ("nf_max_db", band_worst(freq, nf_db, PASSBAND, "max")[0]),
        ("nf_4g_db", value_at(freq, nf_db, CENTRE)),
    ]


def post_p1db(directory, args=None):
    sweep = directory / "p1db.txt"
    reference = directory / "p1db_s21.txt"
    progress(f"reading {sweep} and {reference}")
    table = read_columns(sweep, 2, header="pin_dbm pout_dbm")
    s21_db = read_named_values(reference, ["s21_db"])["s21_db"]
    p1db, gain_ss = input_p1db(table[:, 0], table[:, 1], s21_db=s21_db)
    return [("ip1db_dbm", p1db), ("gain_ss_db", gain_ss)]


TONES_HZ = (3.99e9, 4.01e9)
IM3_HZ = (3.97e9, 4.03e9)
TWO_TONE_WINDOW = (10e-9, 100e-9)


def post_iip3(directory, args=None):
    runs = directory / "iip3_runs.txt"
    progress(f"reading {runs}")
    levels = []
    for pin, path in read_run_list(runs, "pin_dbm file"):
        table = read_columns(path, 2)
        amplitudes = tone_amplitudes(table[:, 0], table[:, 1], IM3_HZ[:1] + TONES_HZ + IM3_HZ[1:],
                                     *TWO_TONE_WINDOW)
        low_im3, low, high, high_im3 = power_dbm(amplitudes)
        fundamental, im3 = (low + high) / 2, (low_im3 + high_im3) / 2
        progress(f"{pin:g} dBm a tone: tones {low:.2f} and {high:.2f} dBm, "
                 f"IM3 {low_im3:.2f} and {high_im3:.2f} dBm")
        levels.append((pin, fundamental, im3))
    iip3, per_level, slope = intercept(levels)
    return [
        ("iip3_dbm", iip3),
        ("iip3_low_dbm", per_level[0]),
        ("iip3_high_dbm", per_level[-1]),
        ("im3_slope", slope),
        ("gain_two_tone_db", levels[0][1] - levels[0][0]),
    ]


def post_testmode(directory, args):
    source = directory / "testmode.txt"
    calibration_path = Path(args.calibration) if args.calibration else DEFAULT_CALIBRATION
    progress(f"reading {source} and {calibration_path}")
    run = read_named_values(source, ["s21_db", "vdet_off_v", "vdet_on_v", "tone_dbm"])
    calibration = read_calibration(calibration_path)

    dv = run["vdet_on_v"] - run["vdet_off_v"]
    predicted = predicted_gain_db(dv, run["tone_dbm"], calibration["constant_db"])
    return [
        ("dvdet_mv", dv * 1e3),
        ("gain_pred_db", predicted),
        ("gain_error_db", gain_error_db(predicted, run["s21_db"])),
    ]


def post_startup(directory, args):
    runs = {}
    for case in ("ramp", "hold"):
        source = directory / f"startup_{case}.txt"
        progress(f"reading {source}")
        table = read_columns(source, 10)
        time = table[:, 0]
        for column in (2, 4, 6, 8):
            if not np.allclose(table[:, column], time, rtol=1e-9, atol=0):
                raise ValueError(f"{source}: time columns disagree")
        current = final_current(time, table[:, 1])

        # A current still moving at the end has no settling time, so ready_us is left out.
        try:
            ready = settled(time, table[:, 1])[1]
        except ValueError as error:
            if "not settled" not in str(error):
                raise
            ready = None
        supply, vb1, vb2, detector = table[-1, 7], table[-1, 3], table[-1, 5], table[-1, 9]
        when = f"settled at {ready * 1e6:.3f} us" if ready is not None else "not settled by the end"
        progress(f"{case}: {current * 1e3:.4g} mA, {when}, VB1 {vb1:.3f} V, VB2 {vb2:.3f} V, "
                 f"detector bias {supply - detector:.3f} V below VDD")
        runs[case] = (current, ready, supply - vb1, supply - vb2, supply - detector)

    # report the worse of the two runs
    figures = [
        ("idd_ma", min(run[0] for run in runs.values()) * 1e3),
        ("idd_ramp_ma", runs["ramp"][0] * 1e3),
        ("idd_hold_ma", runs["hold"][0] * 1e3),
    ]
    if all(run[1] is not None for run in runs.values()):
        figures.append(("ready_us", max(run[1] for run in runs.values()) * 1e6))
    figures += [
        ("vb1_headroom_v", min(run[2] for run in runs.values())),
        ("vb2_headroom_v", min(run[3] for run in runs.values())),
        ("detector_bias_v", min(run[4] for run in runs.values())),
    ]
    return figures


PACKAGE_CASES = 15
RING_WINDOW = (180e-9, 200e-9)


def post_package(directory, args):
    cases = directory / "package_cases.txt"
    progress(f"reading {cases}")
    if not cases.is_file():
        raise FileNotFoundError(f"bench output not found: {cases}")
    names = [line.strip() for line in cases.read_text().splitlines() if line.strip()]
    if len(names) != PACKAGE_CASES or len(set(names)) != PACKAGE_CASES:
        raise ValueError(f"{cases}: expected {PACKAGE_CASES} distinct package cases, got {len(names)}")

    # least K and B1 over every package case
    k_least, b1_least = math.inf, math.inf
    for name in names:
        if "/" in name or not name.startswith("package_sp_"):
            raise ValueError(f"{cases}: unexpected case file name {name!r}")
        freq, s = read_sparams(directory / name)
        _require_span(freq, STABILITY_BAND, "S-parameter")
        k, b1 = rollett(s)
        k_min, k_freq = band_worst(freq, k, STABILITY_BAND, "min")
        b1_min = band_worst(freq, b1, STABILITY_BAND, "min")[0]
        progress(f"{name}: K {k_min:.3f} at {k_freq / 1e9:.2f} GHz, B1 {b1_min:.4f}")
        k_least, b1_least = min(k_least, k_min), min(b1_least, b1_min)

    # ringing on the die's supply after the step
    rings = {}
    for mode in ("0", "1"):
        table = read_columns(directory / f"package_ring_{mode}.txt", 2)
        time, supply = table[:, 0], table[:, 1]
        if time[-1] < RING_WINDOW[1] * (1 - 1e-6):
            raise ValueError(f"package_ring_{mode}.txt ends at {time[-1]:g} s, before {RING_WINDOW[1]:g} s")
        window = (time >= RING_WINDOW[0]) & (time <= RING_WINDOW[1] * (1 + 1e-6))
        if np.count_nonzero(window) < 100:
            raise ValueError(f"package_ring_{mode}.txt holds too few points in the ringing window")
        rings[mode] = float(np.ptp(supply[window])) * 1e3
        progress(f"mode {mode}: {rings[mode]:.4g} mV peak to peak after the step")
    return [
        ("k_package_min", k_least),
        ("b1_package_min", b1_least),
        ("ring_mv", max(rings.values())),
        ("ring_normal_mv", rings["0"]),
        ("ring_test_mv", rings["1"]),
    ]


BENCHES = {
    "sparams": post_sparams,
    "nf": post_nf,
    "p1db": post_p1db,
    "iip3": post_iip3,
    "testmode": post_testmode,
    "startup": post_startup,
    "package": post_package,
}


def check_finite(figures):
    for name, value in figures:
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite ({value})")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aalsig.post",
                                     description="Print the figures of one ngspice bench run.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="folder of the bench output (default: $SIGNOFF_DIR)")
    parser.add_argument("--touchstone", help="sparams only: also copy aalsig.s2p to this path")
    parser.add_argument("--calibration", help="testmode only: calibration file "
                        "(default: data/testmode_calibration.toml)")
    args = parser.parse_args(argv)

    if args.touchstone and args.bench != "sparams":
        parser.error("--touchstone applies to sparams only")
    if args.calibration and args.bench != "testmode":
        parser.error("--calibration applies to testmode only")
    directory = args.dir or os.environ.get("SIGNOFF_DIR")
    if not directory:
        parser.error("give --dir or set SIGNOFF_DIR")
    directory = Path(directory)
    if not directory.is_dir():
        print(f"aalsig.post {args.bench}: error: no such folder {directory}", file=sys.stderr)
        return 1

    # Compute every figure before printing any, so a failure prints none.
    try:
        figures = BENCHES[args.bench](directory, args)
        check_finite(figures)
    except (OSError, ValueError) as error:
        print(f"aalsig.post {args.bench}: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
