"""Status of a measurement target after signoff sim."""

import sys
from pathlib import Path


def rows(table):
    """Name and status of each row of a spec/table.md."""
    lines = [line for line in Path(table).read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise ValueError(f"{table}: no rows")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header[0] != "Row" or header[-1] != "Status":
        raise ValueError(f"{table}: unexpected header {lines[0]!r}")
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise ValueError(f"{table}: unparsed line {line!r}")
        yield cells[0], cells[-1]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m aalsig.measured build/signoff/NAME/spec/table.md", file=sys.stderr)
        return 2

    # A row that was measured and missed is reported; one that was not measured fails.
    try:
        table = list(rows(argv[0]))
    except (OSError, ValueError) as error:
        print(f"aalsig.measured: error: {error}", file=sys.stderr)
        return 1
    unmeasured = [name for name, status in table if status.startswith("not measured")]
    missed = [name for name, status in table if status.startswith("missed")]
    if unmeasured:
        print(f"aalsig.measured: not measured: {'; '.join(unmeasured)}", file=sys.stderr)
        return 1
    for name in missed:
        print(f"aalsig.measured: MISSED at this corner: {name} (the measurement ran; `make check` signs off)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
