"""Tables of the coil fits for the notes."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from . import coilfit


def load(path, maker="make coilfit"):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; {maker} writes it")
    return json.loads(path.read_text())


def ghz(value):
    return "above 30" if value is None else f"{value / 1e9:.2f}"


CONNECTS = {"ls1": "S1 to VSS", "ld1": "VDD1 to D1", "ld2": "VDD2 to D2"}


def geometry_table(summaries):
    lines = ["| Coil | Connects | w (um) | s (um) | d (um) | Turns | Outer diameter (um) | Block (um) | DC resistance (ohm) |",
             "|------|----------|--------|--------|--------|-------|---------------------|------------|---------------------|"]
    for name, data in summaries.items():
        size = data["size"]
        width, height = data["block"]
        lines.append(f"| {name.capitalize()} | {CONNECTS[name]} | {size['w']:g} | {size['s']:g} | {size['d']:g} | "
                     f"{size['nr_r']} | {data['outer']:.1f} | {width:.2f} x {height:.2f} | {data['rdc']:.2f} "
                     f"({data['rdc_parts']['TopVia2']:.2f} in vias) |")
    return "\n".join(lines)


def figures_table(data):
    lines = ["| Frequency | L EM (nH) | L fit (nH) | Q EM | Q fit | C at A EM (fF) | C at A fit (fF) | C at B EM (fF) | C at B fit (fF) |",
             "|-----------|-----------|------------|------|-------|----------------|-----------------|----------------|-----------------|"]
    dc = data["dc"]
    lines.append(f"| DC | | {dc['l'] * 1e9:.3f} | | 0 | | {dc['c_a'] * 1e15:.1f} | | {dc['c_b'] * 1e15:.1f} |")
    for i, freq in enumerate(data["freq"]):
        em, fit = data["em"], data["model"]
        lines.append(f"| {freq / 1e9:g} GHz | {em['l'][i] * 1e9:.3f} | {fit['l'][i] * 1e9:.3f} | {em['q'][i]:.2f} | "
                     f"{fit['q'][i]:.2f} | {em['c_a'][i] * 1e15:.1f} | {fit['c_a'][i] * 1e15:.1f} | "
                     f"{em['c_b'][i] * 1e15:.1f} | {fit['c_b'][i] * 1e15:.1f} |")
    return "\n".join(lines)


def summary_table(summaries):
    lines = ["| Coil | Self-resonance EM (GHz) | Self-resonance fit (GHz) | Worst Y error 3 to 5 GHz | Worst Y error 10 to 20 GHz | Worst L and Q error 3 to 5 GHz |",
             "|------|-------------------------|--------------------------|--------------------------|----------------------------|--------------------------------|"]
    for name, data in summaries.items():
        lines.append(f"| {name.capitalize()} | {ghz(data['srf_em'])} | {ghz(data['srf_model'])} | "
                     f"{100 * data['error_band']:.2f} % | {100 * data['error_10_20']:.2f} % at "
                     f"{data['error_10_20_at'] / 1e9:.1f} GHz | {100 * data['error_l_band']:.2f} % and "
                     f"{100 * data['error_q_band']:.1f} % |")
    return "\n".join(lines)


def elements_table(summaries):
    names = ["r1", "r2"] + list(coilfit.NAMES)
    units = {"r": (1, "ohm"), "l": (1e9, "nH"), "c": (1e15, "fF")}
    header = "| Element | " + " | ".join(name.capitalize() for name in summaries) + " |"
    lines = [header, "|---------|" + "|".join("------" for _ in summaries) + "|"]
    for element in names:
        kind = coilfit.kind_of(element)
        scale, unit = units["r" if kind.startswith("r") else "l" if kind.startswith("l") else "c"]
        cells = " | ".join(f"{data['elements'][element] * scale:.4g}" for data in summaries.values())
        lines.append(f"| {element} ({unit}) | {cells} |")
    return "\n".join(lines)


def mesh_table(coarse, fine, em_dir):
    """Figures of two EM runs of one coil side by side, with each run's cost."""
    lines = ["| Figure | 5 um mesh | 3 um mesh |", "|--------|-----------|-----------|"]
    runs = []
    for path in (coarse, fine):
        freq, s = coilfit.read_em(path)
        runs.append((freq, coilfit.s_to_y(s)))
    at = np.array(coilfit.REPORT_FREQ)
    values = [coilfit.figures(at, coilfit.interpolate_y(freq, y, at)) for freq, y in runs]
    for i, freq in enumerate(at):
        if freq in (1e9, 4e9, 10e9):
            lines.append(f"| L at {freq / 1e9:g} GHz (nH) | {values[0]['l'][i] * 1e9:.3f} | {values[1]['l'][i] * 1e9:.3f} |")
            lines.append(f"| Q at {freq / 1e9:g} GHz | {values[0]['q'][i]:.2f} | {values[1]['q'][i]:.2f} |")
    lines.append(f"| C at A at 1 GHz (fF) | {values[0]['c_a'][0] * 1e15:.1f} | {values[1]['c_a'][0] * 1e15:.1f} |")
    lines.append(f"| Self-resonance (GHz) | {ghz(coilfit.self_resonance(*runs[0]))} | {ghz(coilfit.self_resonance(*runs[1]))} |")
    common = np.intersect1d(runs[0][0], runs[1][0])
    pick = [np.isin(freq, common) for freq, _ in runs]
    error = coilfit.relative_error(runs[1][1][pick[1]], runs[0][1][pick[0]])
    band = (common >= coilfit.BAND[0]) & (common <= coilfit.BAND[1])
    held = common <= coilfit.HELD
    worst = int(np.argmax(np.where(held, error, -1)))
    lines.append("")
    lines.append(f"The Y matrices of the two runs differ by at most {100 * error[band].max():.2f} % from 3 to 5 GHz "
                 f"and {100 * error[worst]:.2f} % up to 20 GHz, at {common[worst] / 1e9:.1f} GHz.")
    return "\n".join(lines)


def cost_table(em_dir, runs):
    lines = ["| Run | Mesh (um) | Processes | Wall time (min) | Peak memory (GB) |",
             "|-----|-----------|-----------|-----------------|------------------|"]
    for run in runs:
        cost = load(Path(em_dir) / f"{run}.json", "make em")
        if "wall_s" not in cost or "peak_memory_gb" not in cost:
            raise ValueError(f"build/em/{run}.json lacks wall_s or peak_memory_gb")
        wall, memory = cost["wall_s"], cost["peak_memory_gb"]
        lines.append(f"| build/em/{run}.s2p | {cost['cellsize_um']:g} | {cost['processes']} | {wall / 60:.1f} | {memory:.2f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aalsig.coilreport",
                                     description="Print the tables of doc/coils.md from the last make coilfit.")
    parser.add_argument("--summary", default="build/coilfit")
    parser.add_argument("--em", default="build/em")
    args = parser.parse_args(argv)
    try:
        summaries = {name: load(Path(args.summary) / f"{name}.json") for name in coilfit.COILS}
        print(f"From make coilfit at commit {summaries['ld1']['commit']}, on {summaries['ld1']['em_run']}.\n")
        print(geometry_table(summaries) + "\n")
        for name, data in summaries.items():
            print(f"{name.capitalize()}:\n\n" + figures_table(data) + "\n")
        print(summary_table(summaries) + "\n")
        print(elements_table(summaries) + "\n")
        print(mesh_table(Path(args.em) / "ld1.s2p", Path(args.em) / "ld1_fine.s2p", args.em) + "\n")
        print(cost_table(args.em, list(coilfit.COILS) + ["ld1_fine"]))
    except (OSError, ValueError) as error:
        print(f"aalsig.coilreport: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
