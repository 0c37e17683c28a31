"""Start-up current and settling time."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from aalsig.startup import final_current, settled

TIME = np.linspace(0.0, 10e-6, 10001)


def ramp_to(final, at):
    return np.where(TIME < at, final * TIME / at, final)


def test_rise_from_below_settles_at_the_right_time():
    # a linear rise to 10 mA at 2 us enters the 5 % band at 1.9 us
    final, ready = settled(TIME, ramp_to(10e-3, 2e-6))
    assert final == pytest.approx(10e-3, rel=1e-6)
    assert ready == pytest.approx(1.9e-6, abs=2e-9)


def test_fall_from_above_settles_at_the_right_time():
    current = np.where(TIME < 3e-6, 20e-3 - 10e-3 * TIME / 3e-6, 10e-3)
    final, ready = settled(TIME, current)
    assert final == pytest.approx(10e-3, rel=1e-6)
    assert ready == pytest.approx(2.85e-6, abs=2e-9)


def test_late_glitch_moves_the_ready_time():
    current = ramp_to(10e-3, 1e-6)
    current[(TIME > 6e-6) & (TIME < 6.5e-6)] = 5e-3
    assert settled(TIME, current)[1] == pytest.approx(6.5e-6, abs=2e-9)


def test_dead_bias_reports_its_small_current():
    final, _ = settled(TIME, np.full(TIME.size, 2e-10))
    assert final == pytest.approx(2e-10)


def test_unsettled_or_bad_input_fails():
    with pytest.raises(ValueError, match="not settled"):
        settled(TIME, 1e-3 * np.sin(2 * np.pi * TIME / 1e-6) + 5e-3)
    with pytest.raises(ValueError, match="increase"):
        settled(TIME[::-1], ramp_to(10e-3, 2e-6))
    with pytest.raises(ValueError, match="tail"):
        settled(TIME[:100], ramp_to(10e-3, 2e-6)[:100])


def test_final_current_is_the_tail_mean():
    current = np.where(TIME < 9.5e-6, 0.0, 4e-3)
    assert final_current(TIME, current) == pytest.approx(4e-3, rel=1e-3)
    assert final_current(TIME, ramp_to(10e-3, 2e-6)) == pytest.approx(10e-3, rel=1e-9)


def write_startup(directory, name, current, vb=0.7, detector=0.8):
    rows = [f"{t:.9e} {i:.9e} {t:.9e} {vb:.6f} {t:.9e} {vb:.6f} {t:.9e} 1.2 {t:.9e} {detector:.6f}"
            for t, i in zip(TIME, current)]
    (directory / name).write_text("\n".join(rows) + "\n")


def run_post(directory):
    result = subprocess.run([sys.executable, "-m", "aalsig.post", "startup", "--dir", str(directory)],
                            cwd=Path(__file__).resolve().parents[1], capture_output=True, text=True, timeout=60)
    return result, dict((name, float(value)) for name, _, value in
                        (line.partition(" = ") for line in result.stdout.splitlines()) if value)


@pytest.mark.parametrize("dead", ["startup_ramp.txt", "startup_hold.txt"])
def test_creeping_dead_bias_gives_its_current_and_no_ready_time(tmp_path, dead):
    alive = "startup_hold.txt" if dead == "startup_ramp.txt" else "startup_ramp.txt"
    write_startup(tmp_path, alive, ramp_to(12e-3, 1e-6))
    write_startup(tmp_path, dead, 2e-7 * np.exp(TIME / 4e-6), vb=0.1, detector=1.19)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["idd_ma"] == pytest.approx(2e-4 * np.exp(9.75 / 4), rel=0.02)
    assert figures["idd_ma"] < 4
    assert "ready_us" not in figures
    assert figures["detector_bias_v"] == pytest.approx(0.01, abs=1e-6)


def test_both_settled_gives_the_later_ready_time(tmp_path):
    write_startup(tmp_path, "startup_ramp.txt", ramp_to(12e-3, 1e-6))
    write_startup(tmp_path, "startup_hold.txt", ramp_to(12e-3, 3e-6), detector=0.75)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["idd_ma"] == pytest.approx(12.0, rel=1e-6)
    assert figures["ready_us"] == pytest.approx(2.85, abs=0.01)
    assert figures["detector_bias_v"] == pytest.approx(0.4, abs=1e-6)
