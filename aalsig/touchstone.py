"""Touchstone files."""

from pathlib import Path

import numpy as np
import skrf

OPTION_LINE = "# Hz S RI R 50"


def write_touchstone(path, freq, s):
    freq = np.asarray(freq, dtype=float)
    s = np.asarray(s, dtype=complex)
    if freq.ndim != 1 or freq.size == 0:
        raise ValueError(f"freq must be a non-empty 1-D array, got shape {freq.shape}")
    if s.shape != (freq.size, 2, 2):
        raise ValueError(f"s must have shape ({freq.size}, 2, 2), got {s.shape}")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(s))):
        raise ValueError("freq and s must be finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("freq must be positive and strictly increasing")

    network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=s, z0=50, name="aalsig")
    text = network.write_touchstone(return_string=True, form="ri", skrf_comment=False)
    Path(path).write_text(text)


def _check_option_line(path, number, line):
    tokens = line[1:].upper().split()
    try:
        r_index = tokens.index("R")
        reference = float(tokens[r_index + 1])
    except (ValueError, IndexError):
        raise ValueError(f"{path}:{number}: option line has no reference impedance: {line!r}") from None
    rest = sorted(tokens[:r_index] + tokens[r_index + 2:])
    if rest != ["HZ", "RI", "S"] or reference != 50.0:
        raise ValueError(f"{path}:{number}: expected option line '{OPTION_LINE}', got {line!r}")


def _parse_rows(path):
    rows = []
    option_seen = False
    for number, raw in enumerate(Path(path).read_text().splitlines(), start=1):
        line = raw.split("!", 1)[0].strip()
        if not line:
            continue

        # check option line
        if line.startswith("#"):
            if option_seen:
                raise ValueError(f"{path}:{number}: second option line")
            _check_option_line(path, number, line)
            option_seen = True
            continue
        if line.startswith("["):
            raise ValueError(f"{path}:{number}: Touchstone 2.0 keywords are not supported")
        if not option_seen:
            raise ValueError(f"{path}:{number}: data before the option line '{OPTION_LINE}'")

        # parse data row
        fields = line.split()
        if len(fields) != 9:
            raise ValueError(f"{path}:{number}: expected 9 columns for a 2-port, got {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric field in {line!r}") from None
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{path}:{number}: non-finite value in {line!r}")
        rows.append((number, values))

    if not option_seen:
        raise ValueError(f"{path}: no option line '{OPTION_LINE}'")
    if not rows:
        raise ValueError(f"{path}: no data rows")
    return rows


def read_touchstone(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"Touchstone file not found: {path}")
    if path.suffix.lower() != ".s2p":
        raise ValueError(f"{path}: a 2-port Touchstone file must end in .s2p")

    # Check the rows ourselves first, because skrf accepts some broken files.
    rows = _parse_rows(path)
    previous = 0.0
    for number, values in rows:
        if values[0] <= previous:
            raise ValueError(f"{path}:{number}: frequency {values[0]} Hz is not above the previous row")
        previous = values[0]

    network = skrf.Network(str(path))
    freq = np.asarray(network.f, dtype=float)
    s = np.asarray(network.s, dtype=complex)

    # cross-check skrf against the rows
    table = np.array([values for _, values in rows])
    expected = table[:, 1::2] + 1j * table[:, 2::2]
    if (s.shape != (len(rows), 2, 2) or not np.allclose(freq, table[:, 0], rtol=1e-12, atol=0)
            or not np.allclose(s.reshape(-1, 4)[:, [0, 2, 1, 3]], expected, rtol=1e-12, atol=1e-15)):
        raise ValueError(f"{path}: scikit-rf read the file differently from the row parser")
    return freq, s
