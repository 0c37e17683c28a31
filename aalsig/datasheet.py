"""Aalsig datasheet."""

import argparse
import shutil
import sys
import tempfile
from pathlib import Path

from .datasheet_data import (CALIBRATION, COILS_CONFIG, COILS_MODEL_VIEW, COILS_RUN, COILS_VIEW, CORE_VIEW,
                             MARKDOWN, MODEL_VIEW, PLOTS, RUN, TONE_SWEEP, Refused, check_run, gather,
                             load_config, load_run, progress, read_coils, read_drawn_coils, read_package,
                             read_pending, read_pins, read_protection, read_testmode_timing, read_tone_sweep,
                             required_places)
from .datasheet_plots import (draw_layout, plot_nf, plot_p1db, plot_sparameter, plot_startup,
                              plot_testmode, plot_tone_sweep)
from .datasheet_text import write_markdown
from .repository import ROOT, head_commit
from .testmode import read_calibration

__all__ = ["COILS_MODEL_VIEW", "COILS_VIEW", "CORE_VIEW", "MODEL_VIEW", "Refused", "draw_layout", "generate",
           "main"]


# Generation

def generate(root=ROOT, run_folder=RUN, markdown=MARKDOWN, plots=PLOTS, coils_run_folder=COILS_RUN):
    root = Path(root)
    config = load_config(root)
    run = load_run(root, run_folder)
    check_run(root, config, run)
    progress(f"accepted {run.label()}, verdict {run.verdict}")

    # accept the run on the drawn coils by the same rules
    coils_config = load_config(root, COILS_CONFIG, limits_file=False, views=(COILS_VIEW, COILS_MODEL_VIEW))
    coils_run = load_run(root, coils_run_folder)
    check_run(root, coils_config, coils_run)
    progress(f"accepted {coils_run.label()} of {COILS_CONFIG}, verdict {coils_run.verdict}")

    # data
    data = gather(root, config, run)
    try:
        extras = {
            "pins": read_pins(root),
            "protection": read_protection(root),
            "coils": read_coils(root),
            "drawn": read_drawn_coils(root),
            "package": read_package(root),
            "testmode_timing": read_testmode_timing(root),
            "sweep": read_tone_sweep(root),
            "pending": read_pending(root),
            "calibration": read_calibration(root / CALIBRATION),
        }
    except (OSError, ValueError) as error:
        raise Refused(str(error)) from None
    stamp = {"head": head_commit(root), "verdict": run.verdict, "run": run.label(short=True)}

    # plots, into a fresh folder first so that a failure leaves the old ones
    corners = config.corner_names
    samples = required_places(config.rows["testmode_mismatch"], config)
    source = f"From the {run.label()}"
    target = root / plots
    target.parent.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(prefix="datasheet.", dir=target.parent))
    staging.chmod(0o755)
    try:
        s21, s11 = config.rows["s21_band"], config.rows["s11_band"]
        figures = []
        plot_sparameter(staging / "s21.png", data["sparams"], corners, "s21", "S21 at the corners",
                        (s21.minimum, f"{s21.name}: {s21.limit_text()}"), stamp)
        figures.append(("s21.png", "S21 from 0.1 to 20 GHz, the band shaded", CORE_VIEW, source))
        plot_sparameter(staging / "s11.png", data["sparams"], corners, "s11", "S11 at the corners",
                        (s11.maximum, f"{s11.name}: {s11.limit_text()}"), stamp)
        figures.append(("s11.png", "S11 from 0.1 to 20 GHz, the band shaded", CORE_VIEW, source))
        plot_sparameter(staging / "s22.png", data["sparams"], corners, "s22", "S22 at the corners",
                        None, stamp)
        figures.append(("s22.png", "S22 from 0.1 to 20 GHz, the band shaded", CORE_VIEW, source))
        plot_nf(staging / "nf.png", data["nf"], corners, config.rows["nf_band"], config.rows["nf_4g"], stamp)
        figures.append(("nf.png", "Noise figure from 3 to 5 GHz with a 50-ohm source", CORE_VIEW, source))
        plot_p1db(staging / "p1db.png", data["p1db"], corners, stamp)
        figures.append(("p1db.png", "Output against input power at 4 GHz, with the 1-dB points",
                        CORE_VIEW, source))
        plot_testmode(staging / "testmode.png", data["testmode"], corners, samples,
                      config.rows["testmode_error"], stamp)
        figures.append(("testmode.png", "Test-mode prediction against S21 at 4 GHz over the corners "
                        "and the mismatch samples", CORE_VIEW, source))
        plot_startup(staging / "startup.png", data["startup"], corners, stamp)
        figures.append(("startup.png", "Supply current after a 1 us supply ramp from 0 V", CORE_VIEW,
                        source))
        sweep = extras["sweep"]
        plot_tone_sweep(staging / "tone_sweep.png", sweep, stamp)
        figures.append(("tone_sweep.png", "Predicted gain and VDET step against the tone level at tt",
                        CORE_VIEW, f"From {TONE_SWEEP}, made by make tonesweep at commit {sweep['commit']}"))
        extras["layout"] = draw_layout(root, staging / "layout.png", stamp)
        figures.append(("layout.png", "Drawn blocks: the coils Ls1, Ld1 and Ld2 in a row, and the core, "
                        "injector and detector below", "drawn blocks",
                        f"From their GDS in build/layout, of the {run.label()}"))
        progress(f"drew {len(figures)} plots")

        text = write_markdown(config, run, data, extras, figures, stamp, coils_config, coils_run)

        # replace the old outputs
        if target.exists():
            shutil.rmtree(target)
        staging.rename(target)
    finally:
        if staging.exists():
            shutil.rmtree(staging)
    (root / markdown).write_text(text)
    progress(f"wrote {markdown} and {len(figures)} plots in {plots}")
    return root / markdown


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aalsig.datasheet",
                                     description="Write doc/datasheet.md from the last whole signoff run.")
    parser.add_argument("--root", default=str(ROOT), help="project folder (default: this checkout)")
    args = parser.parse_args(argv)
    try:
        generate(Path(args.root).resolve())
    except (Refused, RuntimeError) as error:
        print(f"aalsig.datasheet: refused: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
