"""Test-mode calibration and prediction."""

import pytest

from aalsig.testmode import (calibration_constant_db, gain_error_db, predicted_gain_db,
                             read_calibration, write_calibration)


def test_calibrate_then_predict_same_point():
    constant = calibration_constant_db(16.0, 0.05, -30.0)
    predicted = predicted_gain_db(0.05, -30.0, constant)
    assert gain_error_db(predicted, 16.0) == pytest.approx(0.0, abs=1e-12)


def test_doubling_dv_adds_3_db():
    constant = calibration_constant_db(16.0, 0.05, -30.0)
    step = predicted_gain_db(0.10, -30.0, constant) - predicted_gain_db(0.05, -30.0, constant)
    assert step == pytest.approx(3.0103, abs=1e-4)


def test_louder_tone_lowers_prediction():
    constant = calibration_constant_db(16.0, 0.05, -30.0)
    assert predicted_gain_db(0.05, -27.0, constant) == pytest.approx(13.0, abs=1e-12)


@pytest.mark.parametrize("dv", [0.0, -0.01])
def test_non_positive_dv_raises(dv):
    with pytest.raises(ValueError, match="positive"):
        predicted_gain_db(dv, -30.0, 0.0)
    with pytest.raises(ValueError, match="positive"):
        calibration_constant_db(16.0, dv, -30.0)


def test_calibration_file_round_trip(tmp_path):
    path = tmp_path / "testmode_calibration.toml"
    write_calibration(path, 16.0, 0.05, -30.0)
    text = path.read_text()
    assert text.splitlines()[0].startswith("#") and "make calibrate" in text.splitlines()[0]
    values = read_calibration(path)
    assert values["constant_db"] == pytest.approx(16.0 - (-13.0103) - 30.0, abs=1e-4)
    assert values["dvdet_v"] == 0.05 and values["tone_dbm"] == -30.0 and values["s21_db"] == 16.0


def test_calibration_missing_key_raises(tmp_path):
    path = tmp_path / "testmode_calibration.toml"
    write_calibration(path, 16.0, 0.05, -30.0)
    path.write_text("".join(line for line in path.read_text().splitlines(True)
                            if not line.startswith("dvdet_v")))
    with pytest.raises(ValueError, match="missing key.*dvdet_v"):
        read_calibration(path)


def test_calibration_edited_by_hand_raises(tmp_path):
    path = tmp_path / "testmode_calibration.toml"
    write_calibration(path, 16.0, 0.05, -30.0)
    path.write_text(path.read_text().replace("s21_db = 16.0", "s21_db = 17.0"))
    with pytest.raises(ValueError, match="does not match"):
        read_calibration(path)


def test_missing_calibration_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_calibration(tmp_path / "none.toml")
