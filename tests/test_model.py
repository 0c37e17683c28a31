"""Model equations, fit and parameter file."""

import math

import numpy as np
import pytest

from aalsig import model, modelbench

KNOWN = {
    "gin": 0.03, "cin": 0.45e-12, "lin_inv": 1.5e8, "c3": -25.0, "vlim": 0.3, "gm": 0.24,
    "fres": 4.0e9, "qres": 1.4, "gout": 0.012, "cout": 0.5e-12, "lout_inv": 2.4e8,
    "in_psd": 2.4e-22, "coil_psd": 6e-23, "out_psd": 8e-22, "fnoise": 4e9,
}


def synthetic(params):
    freq = np.linspace(0.1e9, 20e9, 200)
    s = np.zeros((freq.size, 2, 2), dtype=complex)
    s[:, 0, 0] = model.s11(params, freq)
    s[:, 1, 0] = model.s21(params, freq)
    s[:, 1, 1] = model.s22(params, freq)
    nf_freq = np.linspace(3e9, 5e9, 21)
    return freq, s, nf_freq, model.noise_figure_db(params, nf_freq)


def test_fit_recovers_its_own_figures():
    freq, s, nf_freq, nf_db = synthetic(KNOWN)
    fitted = model.fit(freq, s, nf_freq, nf_db, model.iip3_dbm(KNOWN), model.input_p1db_dbm(KNOWN))
    band = (freq >= 3e9) & (freq <= 5e9)
    s21 = [20 * np.log10(np.abs(model.s21(p, freq[band]))) for p in (KNOWN, fitted)]
    assert np.max(np.abs(s21[1] - s21[0])) < 0.01
    assert np.max(np.abs(model.noise_figure_db(fitted, nf_freq) - nf_db)) < 0.01
    assert model.iip3_dbm(fitted) == pytest.approx(model.iip3_dbm(KNOWN), abs=0.01)
    assert model.input_p1db_dbm(fitted) == pytest.approx(model.input_p1db_dbm(KNOWN), abs=0.02)


def test_pure_cubic_compresses_96_db_below_intercept():
    cubic = dict(KNOWN, c3=-25.0, vlim=1e4)
    gap = model.iip3_dbm(cubic) - model.input_p1db_dbm(cubic)
    assert gap == pytest.approx(9.64, abs=0.02)


def test_soft_limit_moves_compression_but_not_intercept():
    # The two-tone data fixes the low-level cubic term whatever the P1dB.
    freq, s, nf_freq, nf_db = synthetic(KNOWN)
    for gap in (9.0, 9.5, 11.0):
        fitted = model.fit(freq, s, nf_freq, nf_db, -2.0, -2.0 - gap)
        assert model.iip3_dbm(fitted) == pytest.approx(-2.0, abs=0.01)
        assert model.input_p1db_dbm(fitted) == pytest.approx(-2.0 - gap, abs=0.05)


def test_gap_below_reach_takes_nearest_point():
    freq, s, nf_freq, nf_db = synthetic(KNOWN)
    fitted = model.fit(freq, s, nf_freq, nf_db, -2.0, -10.4)
    assert model.iip3_dbm(fitted) == pytest.approx(-2.0, abs=0.01)
    assert model.input_p1db_dbm(fitted) == pytest.approx(-10.93, abs=0.03)


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "corners.spice"
    model.write_parameters(path, {"tt": KNOWN, "ss_hot": KNOWN}, ["test file"])
    fits = model.read_parameters(path)
    assert set(fits) == {"tt", "ss_hot"}
    assert all(math.isclose(fits["tt"][name], KNOWN[name], rel_tol=1e-7) for name in model.PARAMETERS)


def test_parameter_file_with_missing_value_fails(tmp_path):
    path = tmp_path / "corners.spice"
    card = model.model_card("tt", KNOWN).replace(" qres=1.4", "")
    path.write_text(card + "\n")
    with pytest.raises(ValueError, match="missing qres"):
        model.read_parameters(path)


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "corners.spice"
    path.write_text(".model aalsig_tt resistor r=1\n")
    with pytest.raises(ValueError, match="not a .model card"):
        model.read_parameters(path)


@pytest.mark.parametrize("bench", modelbench.BENCHES)
def test_model_deck_swaps_amplifier_for_model(bench):
    lines = modelbench.model_deck(bench, "aalsig.osdi", model.model_card("tt", KNOWN))
    assert "nmodel rfin rfout aalsig_tt" in lines
    assert not any("xdut" in line for line in lines)
    assert "let inside = 1" in lines


def test_deck_without_bias_window_is_refused(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    deck = (modelbench.REPOSITORY / "benches" / "nf.sp").read_text()
    deck = "\n".join(line for line in deck.splitlines() if not line.startswith("let inside"))
    (tmp_path / "benches" / "nf.sp").write_text(deck)
    monkeypatch.setattr(modelbench, "REPOSITORY", tmp_path)
    with pytest.raises(ValueError, match="bias probes"):
        modelbench.model_deck("nf", "aalsig.osdi", model.model_card("tt", KNOWN))
