"""Detector loop-gain bench."""

import numpy as np
import pytest
from scipy.optimize import brentq

from aalsig.loopbench import margins, probed_netlist

DETECTOR = """.subckt detector VDD VSS RFOUT IDET VDET
XM6 AMP_OUT AMP_OUT1 VSS VSS sg13_lv_nmos w=16u l=0.5u ng=4 m=1
XRF SUM AMP_OUT VSS rsil w=0.5e-6 l=1550e-6 m=1 b=0
XCF SUM AMP_OUT cap_cmim w=25e-6 l=25e-6 m=1
XRISO AMP_OUT VDET VSS rppd w=1e-6 l=7.7e-6 m=1 b=0
.ends
"""


# the same loop as Magic extracts it: RF folded into two bars, CF, a coupling capacitance
EXTRACTED = """.subckt detector VDD VSS RFOUT IDET VDET
X12 amp_out a1 VSS rsil l=775u w=0.5u
X13 a1 sum VSS rsil l=775u w=0.5u
X14 sum amp_out cap_cmim l=25u w=25u
C5 amp_out sum 0.3f
C6 amp_out VSS 2.1f
X15 amp_out amp_out1 VSS VSS sg13_lv_nmos w=4u l=0.5u
X16 amp_out vdet VSS rppd l=7.7u w=1u
X17 comp amp_out cap_cmim l=15u w=15u
.ends detector
"""


def two_pole(freq, gain=200.0, first=1e5, second=30e6):
    s = 1j * freq
    return gain / ((1 + s / first) * (1 + s / second))


def test_two_pole_loop_gives_known_margin():
    freq = np.logspace(3, 10, 2000)
    gain, crossover, margin, gain_margin = margins(freq, two_pole(freq))
    unity = brentq(lambda f: abs(two_pole(np.array([f]))[0]) - 1, 1e6, 1e9)
    assert gain == pytest.approx(46.02, abs=0.01)
    assert crossover == pytest.approx(unity, rel=0.005)
    expected = 180 - np.degrees(np.arctan(crossover / 1e5) + np.arctan(crossover / 30e6))
    assert margin == pytest.approx(expected, abs=0.2)
    assert gain_margin is None


def test_positive_loop_is_refused():
    freq = np.logspace(3, 10, 200)
    with pytest.raises(ValueError, match="not negative"):
        margins(freq, -two_pole(freq))


def test_loop_below_unity_is_refused():
    freq = np.logspace(3, 10, 200)
    with pytest.raises(ValueError, match="below unity"):
        margins(freq, two_pole(freq, gain=0.5))


def test_probe_moves_rf_and_cf_off_the_output(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(DETECTOR)
    lines = probed_netlist(netlist)
    assert "XRF SUM LOOP_R VSS rsil w=0.5e-6 l=1550e-6 m=1 b=0" in lines
    assert "XCF SUM LOOP_R cap_cmim w=25e-6 l=25e-6 m=1" in lines
    assert "XRISO AMP_OUT VDET VSS rppd w=1e-6 l=7.7e-6 m=1 b=0" in lines
    assert sum(line.startswith(("vloop", "iloop")) for line in lines) == 2


def test_probe_finds_folded_feedback_in_an_extraction(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    lines = probed_netlist(netlist)
    moved = {line.split()[0] for line in lines if "LOOP_R" in line.split()[1:3]} - {"vloop", "iloop"}
    assert moved == {"X12", "X14", "C5"}
    assert "X15 amp_out amp_out1 VSS VSS sg13_lv_nmos w=4u l=0.5u" in lines
    assert "X16 amp_out vdet VSS rppd l=7.7u w=1u" in lines
    assert "C6 amp_out VSS 2.1f" in lines
    assert "X17 comp amp_out cap_cmim l=15u w=15u" in lines
    assert lines.index("vloop LOOP_R AMP_OUT dc 0 ac {loop_v}") < lines.index(".ends detector")


def test_detector_without_feedback_capacitor_is_refused(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(DETECTOR.replace("XCF SUM AMP_OUT", "XCF SUM OTHER").replace("XRF SUM", "XRF OTHER"))
    with pytest.raises(ValueError, match="RF and CF"):
        probed_netlist(netlist)


def test_feedback_outside_the_detector_is_ignored(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(DETECTOR.replace(".subckt detector", ".subckt other"))
    with pytest.raises(ValueError, match="RF and CF"):
        probed_netlist(netlist)
