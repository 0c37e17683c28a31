# EM runs of the drawn coils

import argparse
import csv
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import gdspy
import numpy as np
from gds2palace import gds_reader, simulation_setup, stackup_reader, utilities

from coil_layers import IND, RING_GAP, RING_WIDTH, SLIT, TOPMETAL1, TOPMETAL1_PIN, TOPMETAL1_TEXT, TOPMETAL2, TOPVIA2

ROOT = Path(__file__).resolve().parent.parent
LAYOUT_DIR = ROOT / "build" / "layout"
EM_DIR = ROOT / "build" / "em"

SUBGND = 250
PORT_LAYERS = {"A": 201, "B": 202}

# EM ports, fixed once: with the ring they define what L, Q and the end capacitances mean
PORT_DEPTH = 0.5

FSTART = 0.5e9
FSTOP = 30e9
FSTEP = 0.1e9


def em_copy(name, design_gds, em_gds):
    """Keep the coil's own metal, then add the SUBGND ring and the two via ports."""
    library = gdspy.GdsLibrary(infile=str(design_gds))
    cell = library.cells.get(name)
    if cell is None:
        sys.exit(f"em: {design_gds} has no cell {name}")
    polygons = cell.get_polygons(by_spec=True)

    ind = polygons.get(IND)
    if not ind:
        sys.exit(f"em: {name} has no IND boundary")
    points = np.vstack(ind)
    ind_box = (points[:, 0].min(), points[:, 1].min(), points[:, 0].max(), points[:, 1].max())

    # Pin boxes named by the text at their centre
    pins = {}
    for label in cell.get_labels():
        if (label.layer, label.texttype) != TOPMETAL1_TEXT:
            continue
        for polygon in polygons.get(TOPMETAL1_PIN, []):
            x1, y1 = polygon.min(axis=0)
            x2, y2 = polygon.max(axis=0)
            if x1 <= label.position[0] <= x2 and y1 <= label.position[1] <= y2:
                pins[label.text] = (x1, y1, x2, y2)
    if set(pins) != {"A", "B"}:
        sys.exit(f"em: {name} has pins {sorted(pins)}, expected A and B")

    em_cell = gdspy.Cell(name)
    for spec in (TOPMETAL2, TOPVIA2, TOPMETAL1):
        for polygon in polygons.get(spec, []):
            em_cell.add(gdspy.Polygon(polygon, layer=spec[0], datatype=0))

    # Ring on SUBGND with its slit between the leads
    x1, y1, x2, y2 = ind_box
    inner = (x1 - RING_GAP, y1 - RING_GAP, x2 + RING_GAP, y2 + RING_GAP)
    outer = (inner[0] - RING_WIDTH, inner[1] - RING_WIDTH, inner[2] + RING_WIDTH, inner[3] + RING_WIDTH)
    middle = (pins["A"][2] + pins["B"][0]) / 2
    strips = [
        (outer[0], outer[1], middle - SLIT / 2, inner[1]),
        (middle + SLIT / 2, outer[1], outer[2], inner[1]),
        (outer[0], inner[3], outer[2], outer[3]),
        (outer[0], inner[1], inner[0], inner[3]),
        (inner[2], inner[1], outer[2], inner[3]),
    ]
    for a, b, c, d in strips:
        em_cell.add(gdspy.Rectangle((a, b), (c, d), layer=SUBGND))

    # A via port across each lead over the middle of the ring, from SUBGND up to TopMetal1
    ring_middle = (outer[1] + inner[1]) / 2
    for pin_name, layer in PORT_LAYERS.items():
        left, lead_end, right, _ = pins[pin_name]
        if lead_end >= outer[1]:
            sys.exit(f"em: lead {pin_name} of {name} does not cross the ring")
        em_cell.add(gdspy.Rectangle((left, ring_middle), (right, ring_middle + PORT_DEPTH), layer=layer))

    em_library = gdspy.GdsLibrary(unit=1e-6, precision=1e-9)
    em_library.add(em_cell)
    em_library.write_gds(str(em_gds))


def write_model(name, em_gds, sim_path, cellsize):
    settings = {
        "unit": 1e-6,
        "margin": 50,
        "air_around": 50,
        "fstart": FSTART,
        "fstop": FSTOP,
        "fstep": FSTEP,
        "refined_cellsize": cellsize,
        "conductor_model": "surface",
        "order": 2,
        "boundary": ["ABC"] * 6,
        "adaptive_sweep": True,
        "no_gui": True,
    }

    ports = simulation_setup.all_simulation_ports()
    for number, layer in enumerate(PORT_LAYERS.values(), start=1):
        ports.add_port(simulation_setup.simulation_port(portnumber=number, voltage=1, port_Z0=50,
                                                        source_layernum=layer, from_layername="TopMetal1",
                                                        to_layername="SUBGND", direction="-z"))

    stackup = utilities.get_stackup_path("SG13G2_FEM_200um.xml")
    materials, dielectrics, metals = stackup_reader.read_substrate(stackup)
    layers = metals.getlayernumbers()
    layers.extend(ports.portlayers)
    polygons = gds_reader.read_gds(str(em_gds), layers, purposelist=[0], metals_list=metals,
                                   preprocess=True, merge_polygon_size=0, cellname=name)

    settings.update({
        "simulation_ports": ports,
        "materials_list": materials,
        "dielectrics_list": dielectrics,
        "metals_list": metals,
        "layernumbers": layers,
        "allpolygons": polygons,
        "sim_path": str(sim_path),
        "model_basename": name,
    })
    config, data_dir = simulation_setup.create_palace(ports.all_active_excitations(), settings)
    return Path(config), sim_path / data_dir


def run_palace(config, log_path, processes, timeout):
    palace = shutil.which("palace", path=str(Path(sys.executable).parent))
    if palace is None:
        sys.exit(f"em: no palace beside {sys.executable}")
    command = ["timeout", str(timeout), palace, "-np", str(processes), config.name]
    print(f"em: running {' '.join(command)} in {config.parent.relative_to(ROOT)}", flush=True)
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=config.parent, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            if re.search(r"Greedy iteration|Elapsed Time Report|Error|error", line):
                print(f"  {line.rstrip()}", flush=True)
        status = process.wait()
    if status == 124:
        sys.exit(f"em: palace timed out after {timeout} s, see {log_path.relative_to(ROOT)}")
    if status != 0:
        sys.exit(f"em: palace failed with status {status}, see {log_path.relative_to(ROOT)}")


def read_sparameters(data_dir):
    """Read Palace's port-S.csv into frequencies and a 2 x 2 complex matrix at each."""
    path = data_dir / "port-S.csv"
    if not path.exists():
        sys.exit(f"em: palace wrote no {path.relative_to(ROOT)}")
    with open(path) as file:
        rows = [[cell.strip() for cell in row] for row in csv.reader(file) if row]
    header, body = rows[0], rows[1:]
    frequency = np.array([float(row[0]) for row in body]) * 1e9
    s = np.zeros((len(body), 2, 2), dtype=complex)
    found = set()
    for column, title in enumerate(header):
        match = re.match(r"\|S\[(\d)\]\[(\d)\]\| \(dB\)", title)
        if not match:
            continue
        i, j = int(match.group(1)) - 1, int(match.group(2)) - 1
        phase_title = header[column + 1]
        if not phase_title.startswith(f"arg(S[{i + 1}][{j + 1}])"):
            sys.exit(f"em: unexpected column {phase_title!r} after {title!r}")
        magnitude = 10 ** (np.array([float(row[column]) for row in body]) / 20)
        phase = np.radians([float(row[column + 1]) for row in body])
        s[:, i, j] = magnitude * np.exp(1j * phase)
        found.add((i, j))
    if found != {(0, 0), (0, 1), (1, 0), (1, 1)}:
        sys.exit(f"em: port-S.csv holds {sorted(found)}, expected all four S-parameters")
    return frequency, s


def write_touchstone(path, frequency, s, comment):
    with open(path, "w") as file:
        for line in comment:
            file.write(f"! {line}\n")
        file.write("# GHz S RI R 50\n")
        for f, matrix in zip(frequency, s):
            # two-port Touchstone lists S11 S21 S12 S22
            values = [matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]]
            file.write(f"{f / 1e9:.4f} " + " ".join(f"{v.real:.9e} {v.imag:.9e}" for v in values) + "\n")


def crossing(frequency, values):
    """First frequency where values fall through zero, by linear interpolation, or None."""
    for k in range(1, len(values)):
        if values[k - 1] > 0 >= values[k]:
            return frequency[k - 1] - values[k - 1] * (frequency[k] - frequency[k - 1]) / (values[k] - values[k - 1])
    return None


def at(frequency, values, target):
    index = int(np.argmin(abs(frequency - target)))
    if abs(frequency[index] - target) > 1e6:
        sys.exit(f"em: the sweep has no point at {target / 1e9:g} GHz")
    return values[index]


def figures(frequency, s, z0=50.0):
    """L, Q, self-resonance and end capacitances of a two-port coil."""
    identity = np.eye(2)
    z = np.array([z0 * (identity + m) @ np.linalg.inv(identity - m) for m in s])
    y = np.linalg.inv(z)
    omega = 2 * np.pi * frequency
    differential = z[:, 0, 0] + z[:, 1, 1] - z[:, 0, 1] - z[:, 1, 0]
    from_a = 1 / y[:, 0, 0]
    from_b = 1 / y[:, 1, 1]
    to_ground_a = (y[:, 0, 0] + y[:, 0, 1]).imag / omega
    to_ground_b = (y[:, 1, 1] + y[:, 0, 1]).imag / omega
    result = {
        "l_diff_1ghz_nh": at(frequency, differential.imag / omega, 1e9) * 1e9,
        "l_a_4ghz_nh": at(frequency, from_a.imag / omega, 4e9) * 1e9,
        "l_b_4ghz_nh": at(frequency, from_b.imag / omega, 4e9) * 1e9,
        "q_diff_4ghz": at(frequency, differential.imag / differential.real, 4e9),
        "q_a_4ghz": at(frequency, from_a.imag / from_a.real, 4e9),
        "q_b_4ghz": at(frequency, from_b.imag / from_b.real, 4e9),
        "r_diff_4ghz_ohm": at(frequency, differential.real, 4e9),
        "rp_a_4ghz_ohm": at(frequency, 1 / y[:, 0, 0].real, 4e9),
        "rp_b_4ghz_ohm": at(frequency, 1 / y[:, 1, 1].real, 4e9),
        "c_a_0p5ghz_ff": at(frequency, to_ground_a, 0.5e9) * 1e15,
        "c_a_1ghz_ff": at(frequency, to_ground_a, 1e9) * 1e15,
        "c_b_0p5ghz_ff": at(frequency, to_ground_b, 0.5e9) * 1e15,
        "c_b_1ghz_ff": at(frequency, to_ground_b, 1e9) * 1e15,
    }
    for end, values in (("a", from_a.imag), ("b", from_b.imag)):
        found = crossing(frequency, values)
        result[f"srf_{end}_ghz"] = None if found is None else found / 1e9
    return {key: (None if value is None else round(float(value), 3)) for key, value in result.items()}


def report_total(text, title):
    """Last column of the Total row in one of Palace's closing tables."""
    table = text.split(title, 1)
    match = re.search(r"^Total\s+.*?(\S+)\s*$", table[1] if len(table) == 2 else "", re.M)
    if match is None:
        return None
    return match.group(1)


def palace_cost(log_path, data_dir):
    """Wall time and peak memory from Palace's log, and the size of the problem from its report."""
    text = log_path.read_text()
    wall = report_total(text, "Elapsed Time Report")
    memory = report_total(text, "Peak Memory")
    if wall is None or memory is None:
        sys.exit(f"em: {log_path.relative_to(ROOT)} has no time or memory report")
    scale = {"K": 1 / 1024**2, "M": 1 / 1024, "G": 1.0, "T": 1024.0}
    if memory[-1] not in scale:
        sys.exit(f"em: cannot read the peak memory {memory!r} in {log_path.relative_to(ROOT)}")

    report = data_dir / "palace.json"
    if not report.exists():
        sys.exit(f"em: palace wrote no {report.relative_to(ROOT)}")
    problem = json.loads(report.read_text()).get("Problem", {})
    if "DegreesOfFreedom" not in problem or "MeshElements" not in problem:
        sys.exit(f"em: {report.relative_to(ROOT)} gives no problem size")
    return {
        "wall_s": round(float(wall), 1),
        "peak_memory_gb": round(float(memory[:-1]) * scale[memory[-1]], 2),
        "unknowns": problem["DegreesOfFreedom"],
        "mesh_elements": problem["MeshElements"],
    }


def main():
    parser = argparse.ArgumentParser(description="EM run of one drawn coil with gds2palace and Palace.")
    parser.add_argument("coil", choices=["ls1", "ld1", "ld2"])
    parser.add_argument("--cellsize", type=float, default=5.0, help="refined mesh cell size in um")
    parser.add_argument("--suffix", default="", help="appended to the output names, for example _fine")
    parser.add_argument("--np", type=int, default=4, dest="processes")
    parser.add_argument("--timeout", type=int, default=7200, help="seconds before palace is stopped")
    parser.add_argument("--collect", action="store_true", help="collect the results of a finished run only")
    args = parser.parse_args()

    name = args.coil
    run = f"{name}{args.suffix}"
    sim_path = EM_DIR / f"{run}_data"
    data_dir = sim_path / "output" / name
    log_path = EM_DIR / f"{run}.log"

    if not args.collect:
        design_gds = LAYOUT_DIR / f"{name}.gds"
        if not design_gds.exists():
            sys.exit(f"em: no {design_gds.relative_to(ROOT)}; run make layout first")
        if sim_path.exists():
            shutil.rmtree(sim_path)
        sim_path.mkdir(parents=True)

        # Build the EM copy of the block
        em_gds = sim_path / f"{name}_em.gds"
        em_copy(name, design_gds, em_gds)
        print(f"em: wrote {em_gds.relative_to(ROOT)}", flush=True)

        # Write the Palace model
        config, data_dir = write_model(name, em_gds, sim_path, args.cellsize)
        print(f"em: wrote {config.relative_to(ROOT)} at a {args.cellsize:g} um mesh", flush=True)

        # Solve
        run_palace(config, log_path, args.processes, args.timeout)

    # Collect the Touchstone file, the cost and the figures
    frequency, s = read_sparameters(data_dir)
    touchstone = EM_DIR / f"{run}.s2p"
    write_touchstone(touchstone, frequency, s, [
        f"{name}: port 1 at A, port 2 at B, 50 ohm via ports from the SUBGND ring to the TopMetal1 leads",
        f"gds2palace, SG13G2_FEM_200um.xml, conductor_model surface, order 2, refined_cellsize {args.cellsize:g} um",
    ])
    print(f"em: wrote {touchstone.relative_to(ROOT)} with {len(frequency)} frequencies", flush=True)
    summary = {"coil": name, "cellsize_um": args.cellsize, "processes": args.processes,
               **palace_cost(log_path, data_dir), **figures(frequency, s)}
    (EM_DIR / f"{run}.json").write_text(json.dumps(summary, indent=2) + "\n")
    for key, value in summary.items():
        if key != "coil":
            print(f"{run} {key} = {value}")


if __name__ == "__main__":
    main()
