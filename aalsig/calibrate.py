"""Test-mode calibration."""

import argparse
import os
import sys
from pathlib import Path

from .benchfiles import read_named_values
from .post import DEFAULT_CALIBRATION
from .testmode import write_calibration


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aalsig.calibrate",
                                     description="Write the test-mode calibration from a tt run.")
    parser.add_argument("--dir", help="folder of the tt testmode run (default: $SIGNOFF_DIR)")
    parser.add_argument("--out", default=str(DEFAULT_CALIBRATION),
                        help="calibration file (default: data/testmode_calibration.toml)")
    args = parser.parse_args(argv)

    directory = args.dir or os.environ.get("SIGNOFF_DIR")
    if not directory:
        parser.error("give --dir or set SIGNOFF_DIR")
    source = Path(directory) / "testmode.txt"

    try:
        print(f"aalsig.calibrate: reading {source}", flush=True)
        run = read_named_values(source, ["s21_db", "vdet_off_v", "vdet_on_v", "tone_dbm"])
        values = write_calibration(args.out, run["s21_db"], run["vdet_on_v"] - run["vdet_off_v"],
                                   run["tone_dbm"])
    except (OSError, ValueError) as error:
        print(f"aalsig.calibrate: error: {error}", file=sys.stderr)
        return 1

    print(f"aalsig.calibrate: wrote {args.out} (constant {values['constant_db']:.4f} dB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
