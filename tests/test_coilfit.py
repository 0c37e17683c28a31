"""Drawn coil fit."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from aalsig import coilfit

CASES = Path(__file__).parent / "cases" / "coilfit"
ROOT = Path(__file__).resolve().parents[1]

# a 4.6 nH coil with 4.2 ohm at DC, resonating near 15 GHz from one end
KNOWN = {
    "r1": 2.1, "r2": 2.1, "l1": 2.4e-9, "l2": 2.2e-9, "lskin1": 3e-9, "lskin2": 2.8e-9,
    "rskin1": 9.0, "rskin2": 8.0, "cs1": 6e-15, "cs2": 5e-15,
    "cox_a": 42e-15, "rsub_a": 700.0, "csub_a": 12e-15,
    "cox_m": 85e-15, "rsub_m": 350.0, "csub_m": 25e-15,
    "cox_b": 45e-15, "rsub_b": 650.0, "csub_b": 14e-15,
}
SWEEP = np.arange(0.5e9, 30.0001e9, 0.1e9)
SIZE = {"w": 3.0, "s": 2.1, "d": 104.0, "nr_r": 5}

# tolerances of the known-answer fit and of ngspice against the equations
ELEMENT_TOLERANCE = 1e-3
Y_TOLERANCE = 1e-4
NGSPICE_TOLERANCE = 1e-4


def relative_y_error(y, reference):
    return np.max(coilfit.relative_error(y, reference))


# known answer

def test_fit_recovers_known_elements_and_y():
    y = coilfit.y_params(KNOWN, SWEEP)
    print(f"fitting {SWEEP.size} points of the known model")
    params, cost = coilfit.fit(SWEEP, y, KNOWN["r1"] + KNOWN["r2"], report=print)

    assert params["r1"] + params["r2"] == pytest.approx(4.2, rel=1e-12)
    for name in coilfit.NAMES:
        assert params[name] == pytest.approx(KNOWN[name], rel=ELEMENT_TOLERANCE), name
    assert relative_y_error(coilfit.y_params(params, SWEEP), y) < Y_TOLERANCE


def test_fit_holds_dc_resistance_it_is_given():
    y = coilfit.y_params(KNOWN, SWEEP)
    params, _ = coilfit.fit(SWEEP, y, 5.0, report=print)
    assert params["r1"] == params["r2"] == 2.5
    assert coilfit.dc_figures(params)["r"] == 5.0


def test_fit_is_the_same_each_time():
    y = coilfit.y_params(KNOWN, SWEEP)
    y *= 1 + 0.01 * np.sin(np.arange(y.size).reshape(y.shape))
    first, _ = coilfit.fit(SWEEP, y, 4.2, max_evaluations=600, report=print)
    second, _ = coilfit.fit(SWEEP, y, 4.2, max_evaluations=600, report=print)
    assert first == second


def test_figures_of_a_plain_inductor():
    params = dict(KNOWN, cs1=1e-24, cs2=1e-24, cox_a=1e-24, cox_m=1e-24, cox_b=1e-24,
                  rskin1=1e12, rskin2=1e12)
    at = np.array([1e9, 4e9])
    figures = coilfit.figures(at, coilfit.y_params(params, at))
    omega = 2 * np.pi * at
    np.testing.assert_allclose(figures["l"], 4.6e-9, rtol=1e-6)
    np.testing.assert_allclose(figures["q"], omega * 4.6e-9 / 4.2, rtol=1e-4)
    assert np.all(np.abs(figures["c_a"]) < 1e-20)


def test_dc_figures_are_the_low_frequency_limit():
    at = np.array([1e3])
    figures = coilfit.figures(at, coilfit.y_params(KNOWN, at))
    dc = coilfit.dc_figures(KNOWN)
    for key in ("l", "c_a", "c_b"):
        assert figures[key][0] == pytest.approx(dc[key], rel=1e-3), key


def test_s_and_y_convert_back():
    y = coilfit.y_params(KNOWN, SWEEP)
    np.testing.assert_allclose(coilfit.s_to_y(coilfit.y_to_s(y)), y, rtol=1e-10, atol=1e-15)


# passivity

def test_positive_model_is_passive():
    margin = coilfit.check_passive(SWEEP, coilfit.y_params(KNOWN, SWEEP))
    print(f"least eigenvalue of Re(Y): {margin:.3e} S")
    assert margin >= 0


@pytest.mark.parametrize("name, value", [("rsub_m", -350.0), ("r1", -10.0), ("rskin2", -100.0)])
def test_negative_element_fails_passivity(name, value):
    params = dict(KNOWN, **{name: value})
    with pytest.raises(ValueError, match="not passive"):
        coilfit.check_passive(SWEEP, coilfit.y_params(params, SWEEP))
    with pytest.raises(ValueError, match=f"element {name}"):
        coilfit.check_elements(params)


# ngspice against the equations

def simulate(tmp_path, spice, rsh_rsil=7.0, cap_cpara=1.0, temp=27):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    shutil.copy(CASES / "sparams.sp", tmp_path / "sparams.sp")
    shutil.copy(spice, tmp_path / "coil.spice")
    shutil.copy(ROOT / "spice" / "drawn" / "inductor2.spice", tmp_path / "inductor2.spice")
    (tmp_path / "corner.spice").write_text(
        f"* corner\n.param rsh_rsil={rsh_rsil} cap_cpara={cap_cpara}\n.temp {temp}\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    print(f"running ngspice on {spice.name} at rsh_rsil {rsh_rsil}, cap_cpara {cap_cpara}, {temp} C")
    result = subprocess.run(["ngspice", "-b", "sparams.sp"], cwd=tmp_path, capture_output=True, text=True)
    if result.returncode != 0 or "error" in result.stdout.lower():
        pytest.fail(f"ngspice failed:\n{result.stdout}\n{result.stderr}")

    # rows of frequency, then real and imaginary parts of S11, S21, S12 and S22
    table = np.loadtxt(tmp_path / "sparams.txt", skiprows=1)
    assert table.shape == (60, 9)
    s = np.empty((table.shape[0], 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = (table[:, 1::2] + 1j * table[:, 2::2]).T
    return table[:, 0], coilfit.s_to_y(s)


def corner_elements(params, rsh_rsil, cap_cpara, temp):
    heat = 1 + coilfit.TC1 * (temp - 27)
    scaled = {}
    for name, value in params.items():
        if name.startswith("r"):
            value *= rsh_rsil / 7.0 * (heat if not name.startswith("rsub") else 1.0)
        elif name.startswith("c"):
            value *= cap_cpara
        scaled[name] = value
    return scaled


@pytest.mark.parametrize("rsh_rsil, cap_cpara, temp", [(7.0, 1.0, 27), (7.98, 1.1, 85), (6.02, 0.9, -40)])
def test_written_model_matches_equations_in_ngspice(tmp_path, rsh_rsil, cap_cpara, temp):
    spice = tmp_path / "known.spice"
    coilfit.write_spice(spice, "coil", KNOWN, SIZE, ["known model"])
    freq, y = simulate(tmp_path, spice, rsh_rsil, cap_cpara, temp)
    expected = coilfit.y_params(corner_elements(KNOWN, rsh_rsil, cap_cpara, temp), freq)
    error = relative_y_error(y, expected)
    print(f"worst Y error {error:.2e}")
    assert error < NGSPICE_TOLERANCE


def test_written_coil_reads_back(tmp_path):
    spice = tmp_path / "coil.spice"
    coilfit.write_spice(spice, "coil", KNOWN, SIZE, ["known model"])
    params, size = coilfit.read_spice(spice)
    assert size == SIZE
    assert set(params) == set(KNOWN)
    for name, value in KNOWN.items():
        assert params[name] == pytest.approx(value, rel=1e-6), name

    # signoff takes an extraction of kit devices, resistors and capacitors only
    cell = [line.split()[0].lower() for line in spice.read_text().splitlines() if line[:1] not in ("*", ".", "+")]
    assert cell[0] == "xl1" and all(element[0] in "rc" for element in cell[1:])


@pytest.mark.parametrize("name", coilfit.COILS)
def test_committed_model_matches_its_fit_in_ngspice(tmp_path, name):
    committed = ROOT / "spice" / "drawn" / f"{name}.spice"
    assert committed.is_file(), f"{committed} is missing; make coilfit writes it"
    text = committed.read_text()
    assert text.startswith("* Generated by make coilfit")
    assert f".subckt {name} A B VSS" in text
    params, size = coilfit.read_spice(committed)
    coilfit.check_elements(params)
    assert size == coilfit.drawn_sizes()[name]

    spice = tmp_path / "renamed.spice"
    spice.write_text(text.replace(f".subckt {name} ", ".subckt coil ").replace(f".ends {name}", ".ends coil"))
    freq, y = simulate(tmp_path, spice)
    error = relative_y_error(y, coilfit.y_params(params, freq))
    print(f"{name}: worst Y error {error:.2e}")
    assert error < NGSPICE_TOLERANCE


# Touchstone input

def test_formats_read_the_same():
    freq, s = coilfit.read_em(CASES / "good_ma.s2p")
    np.testing.assert_array_equal(freq, [0.5e9, 4.0e9])
    assert s[1, 1, 0] == pytest.approx(0.8 * np.exp(-1j * np.pi / 6))
    assert s[1, 1, 1] == pytest.approx(0.36 * np.exp(1j * np.deg2rad(69)))
    for other in ("good_db.s2p", "good_ri.s2p"):
        freq_other, s_other = coilfit.read_em(CASES / other)
        np.testing.assert_allclose(freq_other, freq, rtol=1e-12)
        np.testing.assert_allclose(s_other, s, rtol=1e-9)


@pytest.mark.parametrize("case, message", [
    ("non_numeric", r"non_numeric\.s2p:3: non-numeric"),
    ("non_finite", r"non_finite\.s2p:3: non-finite"),
    ("short_row", r"short_row\.s2p:3: expected 9 columns"),
    ("no_option_line", r"no_option_line\.s2p:1: data before the option line"),
    ("no_rows", r"no_rows\.s2p: no data rows"),
    ("reference_75", r"reference is 75 ohm"),
    ("y_parameters", r"option line holds 'Y'"),
    ("not_increasing", r"not_increasing\.s2p:4: frequency is not above"),
    ("version_2", r"version_2\.s2p:2: Touchstone 2\.0"),
])
def test_garbled_file_fails_to_read(case, message):
    with pytest.raises(ValueError, match=message):
        coilfit.read_em(CASES / f"{case}.s2p")


def run_fit(tmp_path, em):
    out = tmp_path / "out"
    status = coilfit.main(["--em", str(em), "--em-run", "a test", "--sizes", str(CASES / "sizes.py"),
                           "--gds", str(tmp_path / "gds"), "--out", str(out), "--plots", str(out),
                           "--summary", str(out), "ld1"])
    return status, out


@pytest.mark.parametrize("case", ["non_numeric", "short_row", "no_rows", "reference_75", "narrow", "gain"])
def test_fit_fails_on_garbled_file(tmp_path, case, capsys):
    em = tmp_path / "em"
    em.mkdir()
    shutil.copy(CASES / f"{case}.s2p", em / "ld1.s2p")
    status, out = run_fit(tmp_path, em)
    assert status == 1
    assert "no model written" in capsys.readouterr().err
    assert not out.exists()


def test_fit_fails_on_missing_file(tmp_path, capsys):
    (tmp_path / "em").mkdir()
    status, out = run_fit(tmp_path, tmp_path / "em")
    assert status == 1
    assert "Touchstone file not found" in capsys.readouterr().err
    assert not out.exists()


# DC resistance from the layout

def test_dc_resistance_counts_squares_and_vias(tmp_path):
    import klayout.db as kdb

    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("strip")
    tm2 = layout.layer(134, 0)
    tm1 = layout.layer(126, 0)
    via = layout.layer(133, 0)

    # 20 squares of TopMetal2, 5 of TopMetal1, and two arrays of four vias between them
    top.shapes(tm2).insert(kdb.DBox(0, 0, 200, 10))
    top.shapes(tm1).insert(kdb.DBox(190, 0, 240, 10))
    for x0 in (191.0, 196.0):
        for x in (x0, x0 + 1.96):
            for y in (1.0, 2.96):
                top.shapes(via).insert(kdb.DBox(x, y, x + 0.9, y + 0.9))
    layout.write(str(tmp_path / "strip.gds"))

    total, parts, vias = coilfit.dc_resistance(tmp_path / "strip.gds", "strip", 10.0)
    print(f"strip: {total:.4f} ohm, {parts}, arrays {vias}")
    assert parts["TopMetal2"] == pytest.approx(20 * 0.011)
    assert parts["TopMetal1"] == pytest.approx(5 * 0.018)
    assert vias == [4, 4]
    assert parts["TopVia2"] == pytest.approx(2 * 1.1 / 4)
