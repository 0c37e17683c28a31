"""Package bench post-processing."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
SUPPLY = ("0.1n", "0.3n", "0.6n", "1n", "1.5n")
GROUND = ("1f", "0.1n", "0.2n")


def attenuator_rows(through, freq):
    # A matched pad has K = (1 + through^4) / (2 through^2) and B1 = 1 - through^4.
    rows = []
    for f in freq:
        groups = [(0.0, 0.0), (through, 0.0), (through, 0.0), (0.0, 0.0)]
        rows.append(" ".join(f"{f:.6e} {re:.9e} {im:.9e}" for re, im in groups))
    return "\n".join(rows) + "\n"


def ring_rows(amplitude):
    # A 0.5 GHz tone of this peak amplitude on 1.2 V, sampled every 20 ps up to 200 ns, so the peaks are samples.
    time = np.arange(0, 200e-9 + 1e-13, 20e-12)
    value = 1.2 + amplitude * np.sin(2 * np.pi * 0.5e9 * time)
    return "".join(f"{t:.6e} {v:.12e}\n" for t, v in zip(time, value))


def write_bench(directory, throughs, rings, freq=np.linspace(0.1e9, 20e9, 21)):
    names = []
    for index, (supply, ground) in enumerate((s, g) for s in SUPPLY for g in GROUND):
        name = f"package_sp_{supply}_{ground}.txt"
        (directory / name).write_text(attenuator_rows(throughs[index], freq))
        names.append(name)
    (directory / "package_cases.txt").write_text("\n".join(names) + "\n")
    for mode, amplitude in enumerate(rings):
        (directory / f"package_ring_{mode}.txt").write_text(ring_rows(amplitude))
    return names


def run(directory):
    result = subprocess.run([sys.executable, "-m", "aalsig.post", "package", "--dir", str(directory)],
                            cwd=REPOSITORY, capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return result, figures


@pytest.mark.parametrize("worst", [0, 14])
def test_least_k_and_b1_over_the_sweep(tmp_path, worst):
    throughs = [0.5] * 15
    throughs[worst] = 0.8
    write_bench(tmp_path, throughs, (0.5e-3, 0.5e-3))
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["k_package_min"] == pytest.approx((1 + 0.8**4) / (2 * 0.8**2), rel=1e-6)
    assert figures["b1_package_min"] == pytest.approx(1 - 0.8**4, rel=1e-6)


@pytest.mark.parametrize("rings, worst", [((0.2e-3, 0.6e-3), 1.2), ((0.6e-3, 0.2e-3), 1.2)])
def test_ring_is_the_larger_peak_to_peak(tmp_path, rings, worst):
    write_bench(tmp_path, [0.5] * 15, rings)
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["ring_mv"] == pytest.approx(worst, rel=1e-3)
    assert figures["ring_normal_mv"] == pytest.approx(2 * rings[0] * 1e3, rel=1e-3)
    assert figures["ring_test_mv"] == pytest.approx(2 * rings[1] * 1e3, rel=1e-3)


def test_missing_case_fails(tmp_path):
    names = write_bench(tmp_path, [0.5] * 15, (0.5e-3, 0.5e-3))
    (tmp_path / names[7]).unlink()
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert names[7] in result.stderr
    assert figures == {}


def test_short_case_list_fails(tmp_path):
    names = write_bench(tmp_path, [0.5] * 15, (0.5e-3, 0.5e-3))
    (tmp_path / "package_cases.txt").write_text("\n".join(names[:14]) + "\n")
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert "expected 15" in result.stderr
    assert figures == {}


def test_ring_cut_short_fails(tmp_path):
    write_bench(tmp_path, [0.5] * 15, (0.5e-3, 0.5e-3))
    rows = (tmp_path / "package_ring_1.txt").read_text().splitlines(True)
    (tmp_path / "package_ring_1.txt").write_text("".join(rows[:8000]))
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert "package_ring_1.txt ends at" in result.stderr
    assert figures == {}
