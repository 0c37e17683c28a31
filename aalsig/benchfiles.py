"""Readers for ngspice bench output."""

import math
import re
from pathlib import Path

import numpy as np

NAMED_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def _lines(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"bench output not found: {path}")
    return path, path.read_text().splitlines()


def _numbers(path, number, line, columns):
    fields = line.split()
    if len(fields) != columns:
        raise ValueError(f"{path}:{number}: expected {columns} columns, got {len(fields)}")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise ValueError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"{path}:{number}: non-finite value in {line.strip()!r}")
    return values


def read_columns(path, columns, header=None):
    path, lines = _lines(path)
    rows = []
    header_seen = header is None
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        if not header_seen:
            if line.split() != header.split():
                raise ValueError(f"{path}:{number}: expected header {header!r}, got {line.strip()!r}")
            header_seen = True
            continue
        rows.append(_numbers(path, number, line, columns))

    if not header_seen:
        raise ValueError(f"{path}: header {header!r} missing")
    if not rows:
        raise ValueError(f"{path}: no data rows")
    return np.array(rows)


def read_spectrum(path):
    table = read_columns(path, 2)
    freq = table[:, 0]
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError(f"{path}: frequencies must be positive and strictly increasing")
    return freq, table[:, 1]


def read_sparams(path):
    table = read_columns(path, 12)

    # check the four sweep columns agree
    freq = table[:, 0]
    for column in (3, 6, 9):
        if not np.allclose(table[:, column], freq, rtol=1e-9, atol=0):
            row = int(np.flatnonzero(~np.isclose(table[:, column], freq, rtol=1e-9, atol=0))[0])
            raise ValueError(f"{path}: frequency columns disagree in data row {row + 1}")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError(f"{path}: frequencies must be positive and strictly increasing")

    # unpack groups S11, S21, S12, S22
    s = np.empty((freq.size, 2, 2), dtype=complex)
    for group, (i, j) in enumerate(((0, 0), (1, 0), (0, 1), (1, 1))):
        s[:, i, j] = table[:, 3 * group + 1] + 1j * table[:, 3 * group + 2]
    return freq, s


def _named_value(path, number, match):
    name, text = match.groups()
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{path}:{number}: {name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{path}:{number}: {name} is not finite")
    return name, value


def read_named_values(path, required):
    path, lines = _lines(path)
    values = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        match = NAMED_LINE.match(line)
        if not match:
            raise ValueError(f"{path}:{number}: expected 'name = number', got {line.strip()!r}")
        name, value = _named_value(path, number, match)
        if name in values:
            raise ValueError(f"{path}:{number}: {name} given twice")
        values[name] = value

    missing = [name for name in required if name not in values]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return values


def read_nf_table(path):
    """Frequency and NF columns of the nf.csv that the nf post writes."""
    path, lines = _lines(path)
    if not lines or lines[0].strip() != "freq_hz,nf_db":
        raise ValueError(f"{path}: header 'freq_hz,nf_db' missing")
    rows = [_numbers(path, number, line.replace(",", " "), 2)
            for number, line in enumerate(lines[1:], start=2) if line.strip()]
    if not rows:
        raise ValueError(f"{path}: no data rows")
    table = np.array(rows)
    return table[:, 0], table[:, 1]


def read_run_list(path, header):
    """Rows of a number and a file name beside the list, under a header line."""
    path, lines = _lines(path)
    rows = [line.split() for line in lines if line.strip()]
    if not rows or rows[0] != header.split():
        raise ValueError(f"{path}: header {header!r} missing")
    runs = []
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != 2 or "/" in fields[1]:
            raise ValueError(f"{path}:{number}: expected a number and a file name, got {' '.join(fields)!r}")
        try:
            value = float(fields[0])
        except ValueError:
            raise ValueError(f"{path}:{number}: {fields[0]!r} is not a number") from None
        runs.append((value, path.parent / fields[1]))
    if not runs:
        raise ValueError(f"{path}: no runs listed")
    return runs


def read_printed_figures(path, required):
    """Read the "name = number" lines of a script's log, past its progress lines."""
    path, lines = _lines(path)
    values = {}
    for number, line in enumerate(lines, start=1):
        match = NAMED_LINE.match(line)
        if not match:
            continue
        name, value = _named_value(path, number, match)
        values[name] = value

    missing = [name for name in required if name not in values]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return values
