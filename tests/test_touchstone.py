"""Touchstone writer and reader."""

from pathlib import Path

import numpy as np
import pytest

from aalsig.touchstone import read_touchstone, write_touchstone

CASES = Path(__file__).parent / "cases" / "touchstone"


def test_written_file_reads_back_equal(tmp_path):
    freq = np.array([0.1e9, 3.0e9, 4.0e9, 20.0e9])
    s = np.empty((4, 2, 2), dtype=complex)
    s[:, 0, 0] = [0.1 - 0.2j, 0.3 + 0.01j, -0.25 + 0.125j, 0.9 - 0.1j]
    s[:, 1, 0] = [2.0 + 1.0j, -3.5 + 4.25j, 5.0 - 0.5j, 0.1 + 0.0j]
    s[:, 0, 1] = [0.01 + 0.0j, 0.02 - 0.03j, -0.001 + 0.004j, 0.2 + 0.1j]
    s[:, 1, 1] = [-0.4 + 0.1j, 0.2 + 0.2j, 0.05 - 0.3j, 0.7 + 0.0j]
    path = tmp_path / "roundtrip.s2p"

    write_touchstone(path, freq, s)
    assert "# Hz S RI R 50" in path.read_text()
    freq_read, s_read = read_touchstone(path)
    np.testing.assert_array_equal(freq_read, freq)
    np.testing.assert_array_equal(s_read, s)


def test_reads_port_order_of_a_hand_written_file():
    freq, s = read_touchstone(CASES / "good.s2p")
    np.testing.assert_array_equal(freq, [3.0e9, 4.0e9])
    assert s[1, 0, 0] == 0.15 - 0.25j
    assert s[1, 1, 0] == 2.5 + 1.5j
    assert s[1, 0, 1] == 0.015 + 0.01j
    assert s[1, 1, 1] == 0.25 - 0.05j


@pytest.mark.parametrize(
    "name, message",
    [
        ("non_numeric", r"non_numeric\.s2p:4: non-numeric"),
        ("wrong_columns", r"wrong_columns\.s2p:4: expected 9 columns"),
        ("no_option_line", r"no_option_line\.s2p:2: data before the option line"),
        ("empty", r"empty\.s2p: no option line"),
        ("wrong_options", r"wrong_options\.s2p:2: expected option line"),
        ("frequency_not_increasing", r"frequency_not_increasing\.s2p:5: frequency"),
    ],
)
def test_garbled_file_fails_naming_file_and_line(name, message):
    with pytest.raises(ValueError, match=message):
        read_touchstone(CASES / f"{name}.s2p")


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="missing.s2p"):
        read_touchstone(tmp_path / "missing.s2p")


def test_writer_rejects_bad_shape(tmp_path):
    with pytest.raises(ValueError, match="shape"):
        write_touchstone(tmp_path / "bad.s2p", np.array([1e9, 2e9]), np.zeros((2, 2)))
