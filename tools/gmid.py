#!/usr/bin/env python3
"""gm/ID sizing tables of single SKY130 devices from ngspice DC sweeps."""

import argparse
import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice_run  # noqa: E402


@dataclass(frozen=True)
class Device:
    model: str
    polarity: str
    lengths: tuple


DEVICES = {
    "nfet_01v8": Device("sky130_fd_pr__nfet_01v8", "n", (0.15, 0.5, 1.0, 2.0)),
    "pfet_01v8": Device("sky130_fd_pr__pfet_01v8", "p", (0.15, 0.5, 1.0, 2.0)),
    "pfet_01v8_lvt": Device("sky130_fd_pr__pfet_01v8_lvt", "p", (0.35, 0.5, 1.0, 2.0)),
}
TABLE_CORNERS = ("tt", "ss_cold", "ff_cold")
WIDTH = 2.0
STEP = 0.005
DELTA_VDS = 0.01
GM_ID_TARGETS = (5, 10, 15, 20, 25)
DENSITY_FLOOR = 1e-10
OP_PARAMETERS = ("id", "cgg", "vdsat", "vth")
COLUMNS = (
    "device", "corner", "w_um", "l_um", "vgs_v", "vds_v", "id_a", "id_per_sq_a",
    "gm_s", "gm_id_per_v", "gds_s", "gm_gds", "cgg_f", "ft_hz", "vdsat_v", "vth_v",
)


def op_vector(device, index, parameter):
    return f"@m.xm{index}.m{device.model}[{parameter}]"


def build_deck(device, corner_name, files):
    """One deck sweeps every length of a device at nominal Vds and at Vds -/+ DELTA_VDS."""
    _, vdd, _ = spice_run.corner(corner_name)
    vds = vdd / 2
    lines = [f"gm/ID sweep {device.model} {corner_name}", spice_run.header(corner_name).rstrip()]

    # Bias, as magnitudes for the pfet
    if device.polarity == "n":
        lines.append("vgs g 0 dc 0")
        source = "0"
    else:
        lines.append(f"vdd s 0 dc {vdd:g}")
        lines.append("vgs s g dc 0")
        source = "s"

    indices = range(1, len(device.lengths) + 1)
    for index, length in zip(indices, device.lengths):
        drain = f"d{index}"
        if device.polarity == "n":
            lines.append(f"vds{index} {drain} 0 dc {vds:g}")
        else:
            lines.append(f"vds{index} s {drain} dc {vds:g}")
        lines.append(
            f"xm{index} {drain} g {source} {source} {device.model} w={WIDTH:g} l={length:g} "
            f"{spice_run.junction(WIDTH)}"
        )

    # Three sweeps: nominal, then Vds down and up for gds
    branches = [f"vds{index}#branch" for index in indices]
    saved = branches + [op_vector(device, index, parameter)
                        for index in indices for parameter in OP_PARAMETERS]
    analysis = f"dc vgs 0 {vdd:g} {STEP:g}"
    control = [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "save " + " ".join(saved),
        analysis,
        f"wrdata {files['nominal']} " + " ".join(saved),
    ]
    for label, offset in (("low", -DELTA_VDS), ("high", DELTA_VDS)):
        for index in indices:
            control.append(f"alter vds{index} dc = {vds + offset:g}")
        control.append(analysis)
        control.append(f"wrdata {files[label]} " + " ".join(branches))
    control += ["quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def derivative(x, y):
    """Second-order finite difference dy/dx on a possibly uneven grid."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1 or len(x) < 3:
        raise ValueError("derivative needs two 1-D arrays of equal length, at least 3 points")
    if not np.all(np.diff(x) > 0):
        raise ValueError("derivative needs a strictly rising x")
    return np.gradient(y, x, edge_order=2)


def device_table(vgs, id_nominal, id_low, id_high, width, length, delta_vds, cgg, vdsat, vth):
    """Table columns of one device against Vgs, from terminal currents and op capacitance."""
    id_nominal = np.asarray(id_nominal, dtype=float)
    if np.any(id_nominal <= 0):
        raise ValueError("drain current must be positive over the whole sweep")
    gm = derivative(vgs, id_nominal)
    gds = (np.asarray(id_high, dtype=float) - np.asarray(id_low, dtype=float)) / (2 * delta_vds)
    cgg = np.abs(np.asarray(cgg, dtype=float))
    return {
        "vgs_v": np.asarray(vgs, dtype=float),
        "id_a": id_nominal,
        "id_per_sq_a": id_nominal / (width / length),
        "gm_s": gm,
        "gm_id_per_v": gm / id_nominal,
        "gds_s": gds,
        "gm_gds": gm / gds,
        "cgg_f": cgg,
        "ft_hz": gm / (2 * np.pi * cgg),
        "vdsat_v": np.abs(np.asarray(vdsat, dtype=float)),
        "vth_v": np.abs(np.asarray(vth, dtype=float)),
    }


def density_at_gm_id(gm_id, density, target, floor=DENSITY_FLOOR):
    """Highest current density at which gm/ID still reaches target, or nan if it never does.

    The curve is searched down from strong inversion and only above floor, because short
    pfets keep a gm/ID plateau over decades and rise again only where leakage takes over.
    """
    gm_id = np.asarray(gm_id, dtype=float)
    density = np.asarray(density, dtype=float)
    if gm_id.shape != density.shape or gm_id.ndim != 1 or len(gm_id) < 2:
        raise ValueError("gm/ID and density must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(gm_id)) and np.all(density > 0)):
        raise ValueError("gm/ID must be finite and density positive")

    used = density >= floor
    gm_id, density = gm_id[used], density[used]
    if len(density) < 2:
        return float("nan")
    if not np.all(np.diff(density) > 0):
        raise ValueError("density must rise along the sweep")

    reached = np.nonzero(gm_id >= target)[0]
    if len(reached) == 0 or reached[-1] == len(gm_id) - 1:
        return float("nan")
    k = reached[-1]
    g0, g1 = gm_id[k], gm_id[k + 1]
    d0, d1 = np.log(density[k]), np.log(density[k + 1])
    return float(np.exp(d0 + (target - g0) * (d1 - d0) / (g1 - g0)))


def check_op_current(table, op_id, name):
    """The terminal current must agree with the model's channel current where it is not leakage."""
    op_id = np.abs(np.asarray(op_id, dtype=float))
    significant = op_id > 1e-9
    if not np.any(significant):
        raise ValueError(f"{name}: no point above 1 nA")
    error = np.abs(table["id_a"][significant] / op_id[significant] - 1)
    if error.max() > 0.01:
        raise ValueError(f"{name}: terminal and channel currents differ by {100 * error.max():.2f}%")


def sweep(device_name, corner_name, workdir):
    device = DEVICES[device_name]
    _, vdd, _ = spice_run.corner(corner_name)
    workdir = Path(workdir) / f"{device_name}_{corner_name}"
    files = {label: f"{label}.txt" for label in ("nominal", "low", "high")}
    spice_run.run_deck(build_deck(device, corner_name, files), workdir, "sweep")
    data = {label: spice_run.read_table(workdir / file) for label, file in files.items()}

    tables = []
    for index, length in enumerate(device.lengths, start=1):
        branch = f"vds{index}#branch"
        try:
            vgs = data["nominal"]["v-sweep"]
            currents = [-data[label][branch] for label in ("nominal", "low", "high")]
            op_id, cgg, vdsat, vth = [data["nominal"][op_vector(device, index, parameter)]
                                      for parameter in OP_PARAMETERS]
        except KeyError as error:
            raise spice_run.SpiceError(f"{device_name} {corner_name}: missing vector {error}") from error

        # gm and gds from finite differences of the terminal current: the model's own gm omits series resistance
        table = device_table(vgs, *currents, WIDTH, length, DELTA_VDS, cgg, vdsat, vth)
        check_op_current(table, op_id, f"{device_name} {corner_name} L={length:g}")
        table.update(device=device_name, corner=corner_name, w_um=WIDTH, l_um=length, vds_v=vdd / 2)
        tables.append(table)
    return tables


def write_csv(path, tables):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for table in tables:
            for row in range(len(table["vgs_v"])):
                writer.writerow([
                    table[column] if np.isscalar(table[column]) else f"{table[column][row]:.6g}"
                    for column in COLUMNS
                ])


def summary_rows(tables):
    rows = []
    for table in tables:
        gm_id = table["gm_id_per_v"]
        row = {
            "device": table["device"],
            "corner": table["corner"],
            "l_um": table["l_um"],
            "gm_id_max_per_v": f"{gm_id[table['id_per_sq_a'] >= DENSITY_FLOOR].max():.4g}",
        }
        for target in GM_ID_TARGETS:
            density = density_at_gm_id(gm_id, table["id_per_sq_a"], target)
            row[f"id_per_sq_a_at_gm_id_{target}"] = "" if np.isnan(density) else f"{density:.4g}"
        rows.append(row)
    return rows


def plot(path, device_name, tables):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5.5, 3.8))
    for table in tables:
        axis.semilogx(table["id_per_sq_a"], table["gm_id_per_v"], label=f"L = {table['l_um']:g} um")
    axis.set_xlim(1e-10, None)
    axis.set_ylim(0, None)
    axis.set_xlabel("ID / (W/L) (A)")
    axis.set_ylabel("gm / ID (1/V)")
    axis.set_title(f"{device_name}, tt, |Vds| = {tables[0]['vds_v']:g} V, W = {WIDTH:g} um")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build/tables"))
    parser.add_argument("--device", choices=sorted(DEVICES), action="append")
    parser.add_argument("--corner", choices=TABLE_CORNERS, action="append")
    parser.add_argument("--images", type=Path, default=Path("doc/img"))
    arguments = parser.parse_args(argv)

    devices = arguments.device or list(DEVICES)
    corners = arguments.corner or list(TABLE_CORNERS)
    arguments.out.mkdir(parents=True, exist_ok=True)
    workdir = arguments.out / "gmid_runs"

    # At most two simulator processes at once
    jobs = [(device, corner) for device in devices for corner in corners]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda job: sweep(*job, workdir), jobs))

    summary = []
    for (device, corner), tables in zip(jobs, results):
        write_csv(arguments.out / f"gmid_{device}_{corner}.csv", tables)
        summary += summary_rows(tables)
        if corner == "tt":
            arguments.images.mkdir(parents=True, exist_ok=True)
            plot(arguments.images / f"gmid_{device}.png", device, tables)

    with open(arguments.out / "gmid_summary.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(summary[0]))
        writer.writeheader()
        writer.writerows(summary)
    for row in summary:
        print(",".join(str(value) for value in row.values()))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice_run.SpiceError, ValueError) as error:
        print(f"gmid: {error}", file=sys.stderr)
        sys.exit(1)
