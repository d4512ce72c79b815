#!/usr/bin/env python3
"""Datasheet plots from signoff runs of the channel and from the model's frame run."""

import argparse
import csv
import io
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import line_fit_residuals_pct, read_figure, read_points  # noqa: E402

FULL_SCALE_A = 2e-6
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
LIGHT_LEVELS = 8
SLOTS_PER_PIXEL = 16
STROBE_SLOT = 15
FRAME_ROWS = 40
FRAME_COLUMNS = 40
FRAME_HEADER = ["row", "column", "swing_v", "iout_a", "q"]
CONFIG = "signoff/channel.toml"
FIGURE_SIZE = (6.4, 4.0)
DPI = 100
CORNER_COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_cold": "tab:green"}


# Run logs

def read_linpoints(text):
    """Swing and CDS current of the linpoint lines, which may carry pd_rst as a third column."""
    errors = []
    for columns in (2, 3):
        try:
            points = read_points(text, "linpoint", columns)
        except ValueError as error:
            errors.append(str(error))
            continue
        swing = np.array([point[0] for point in points])
        current = np.array([point[1] for point in points])
        return swing, current
    raise ValueError(errors[0])


def read_signoff_value(values_csv, row, where):
    """A figure from signoff's spec/values.csv, by row name and the condition before the where column's comma."""
    with open(values_csv, newline="") as handle:
        reader = csv.DictReader(handle)
        if not {"row", "where", "value"} <= set(reader.fieldnames or ()):
            raise ValueError(f"{values_csv}: no row, where and value columns")
        found = [line["value"] for line in reader if line["row"] == row and line["where"].split(",")[0].strip() == where]
    if len(found) != 1:
        raise ValueError(f"{values_csv}: expected one {row} row at {where}, found {len(found)}")
    return float(found[0])


def netlist_source(run):
    """Whether a channel run simulated the extracted core or its schematic."""
    extracted = Path(run) / "netlists" / "core.spice"
    if extracted.is_file():
        first = extracted.read_text(errors="replace").splitlines()[:1]
        if first and "extracted" in first[0]:
            return "extracted core"
    if (Path(run) / "netlists" / "core.schematic.spice").is_file():
        return "schematic"
    raise ValueError(f"{run}: no core netlist under netlists/")


# Linearity

def residuals_pct(swing, current):
    """Each point's distance from the least-squares line, in % of full scale."""
    return line_fit_residuals_pct(swing, current, FULL_SCALE_A)


def largest_residual(swing, residual):
    """Swing and residual of the point farthest from the line."""
    swing = np.asarray(swing, dtype=float)
    residual = np.asarray(residual, dtype=float)
    if len(swing) == 0 or len(swing) != len(residual):
        raise ValueError("swing and residual must be equal and not empty")
    index = int(np.argmax(np.abs(residual)))
    return float(swing[index]), float(residual[index])


def read_linearity(run):
    """Swing and current at each corner that the run holds, in the channel's corner order."""
    runs = {}
    for corner in CORNERS:
        log = Path(run) / "spec" / "linearity" / corner / "run.log"
        if log.is_file():
            try:
                runs[corner] = read_linpoints(log.read_text(errors="replace"))
            except ValueError as error:
                raise ValueError(f"{log}: {error}") from None
            if len(runs[corner][0]) != LIGHT_LEVELS:
                raise ValueError(f"{log}: {len(runs[corner][0])} linpoint lines, not {LIGHT_LEVELS}")
    if not runs:
        raise ValueError(f"{run}: no linearity run.log at any of {', '.join(CORNERS)}")
    return runs


# Mismatch

def read_offsets(run, corner, samples):
    """offset_na of samples 1 to samples, from each sample's run.log."""
    folder = Path(run) / "spec" / "mc"
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    logs = {}
    for path in folder.glob(f"{corner}_sample_*"):
        match = pattern.match(path.name)
        if match:
            logs[int(match.group(1))] = path / "run.log"
    expected = set(range(1, samples + 1))
    if set(logs) != expected:
        missing = sorted(expected - set(logs))
        extra = sorted(set(logs) - expected)
        raise ValueError(f"{folder}: samples missing {missing[:5]}, unexpected {extra[:5]}")
    offsets = []
    for number in sorted(logs):
        log = logs[number]
        if not log.is_file():
            raise ValueError(f"{log} does not exist")
        try:
            offsets.append(read_figure(log.read_text(errors="replace"), "offset_na"))
        except ValueError as error:
            raise ValueError(f"{log}: {error}") from None
    return np.array(offsets)


def offset_statistics(offsets):
    """Mean and sigma (n - 1) of the offsets."""
    offsets = np.asarray(offsets, dtype=float)
    if len(offsets) < 2:
        raise ValueError(f"a sigma needs at least 2 samples, got {len(offsets)}")
    if not np.all(np.isfinite(offsets)):
        raise ValueError("an offset is not finite")
    return float(np.mean(offsets)), float(np.std(offsets, ddof=1))


# Settling

def read_wave(path, count):
    """Time and count vectors from an ngspice wrdata file, which repeats time before each vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if data.shape[1] != 2 * count or data.shape[0] < 2:
        raise ValueError(f"{path}: expected {2 * count} columns and some rows, got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    time = data[:, 0]
    for column in range(2, 2 * count, 2):
        if not np.array_equal(data[:, column], time):
            raise ValueError(f"{path}: column {column + 1} does not repeat the time column")
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return time, [data[:, column] for column in range(1, 2 * count, 2)]


def strobe_times(tclk0, tslot, stop):
    """Strobe edges (slot 15 of each pixel cycle) from tclk0 up to stop."""
    if not (tslot > 0 and tclk0 >= 0):
        raise ValueError(f"slot {tslot} and first edge {tclk0} must be positive")
    times = []
    cycle = 0
    while (edge := tclk0 + (SLOTS_PER_PIXEL * cycle + STROBE_SLOT) * tslot) <= stop:
        times.append(edge)
        cycle += 1
    return times


# Model frame

def read_frame(path):
    """The frame's iout as a rows by columns array, from the model's frame CSV."""
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or [name.strip() for name in header] != FRAME_HEADER:
            raise ValueError(f"{path}: header must be {','.join(FRAME_HEADER)}, got {header}")
        frame = np.full((FRAME_ROWS, FRAME_COLUMNS), np.nan)
        for number, line in enumerate(reader, start=2):
            if not line:
                continue
            if len(line) != len(FRAME_HEADER):
                raise ValueError(f"{path}: line {number} has {len(line)} fields")
            try:
                row, column = int(line[0]), int(line[1])
                iout = float(line[3])
            except ValueError:
                raise ValueError(f"{path}: line {number} is not row,column,swing_v,iout_a,q: {line}") from None
            if not (0 <= row < FRAME_ROWS and 0 <= column < FRAME_COLUMNS):
                raise ValueError(f"{path}: line {number} is outside the {FRAME_ROWS} x {FRAME_COLUMNS} frame")
            if not math.isfinite(iout):
                raise ValueError(f"{path}: line {number} has iout {line[3]}")
            if not np.isnan(frame[row, column]):
                raise ValueError(f"{path}: line {number} repeats pixel {row},{column}")
            frame[row, column] = iout
    if np.isnan(frame).any():
        raise ValueError(f"{path}: {int(np.isnan(frame).sum())} pixels are missing")
    return frame


# Plots

def new_figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    return figure, axes


def save(figure, out, caption):
    import matplotlib.pyplot as plt
    from PIL import Image, PngImagePlugin

    figure.text(0.01, 0.01, caption, fontsize=6.5, color="0.3")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)

    # a 256-colour palette keeps each committed plot near a third of its full-colour size
    image = Image.open(buffer).convert("RGB").quantize(colors=256)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", "tools/datasheet_plots.py")
    info.add_text("Description", f"generated by tools/datasheet_plots.py; {caption}")
    image.save(out, optimize=True, pnginfo=info)
    print(f"wrote {out}")


def plot_transfer(runs, source, out):
    figure, axes = new_figure()
    for corner, (swing, current) in runs.items():
        axes.plot(swing * 1e3, current * 1e6, "o-", ms=3, color=CORNER_COLOURS[corner], label=corner)
    axes.set_xlabel("photodiode swing (mV)")
    axes.set_ylabel("CDS output iout (uA)")
    axes.set_title(f"CDS transfer, {source}")
    axes.grid(alpha=0.3)
    axes.legend()
    save(figure, out, f"signoff sim {CONFIG} linearity --corner {','.join(runs)}")


def plot_residuals(runs, source, out):
    figure, axes = new_figure()
    for corner, (swing, current) in runs.items():
        residual = residuals_pct(swing, current)
        worst_swing, worst = largest_residual(swing, residual)
        print(f"linearity {corner}: largest deviation {worst:+.3f} % of 2 uA at {worst_swing * 1e3:.1f} mV")
        axes.plot(swing * 1e3, residual, "o-", ms=3, color=CORNER_COLOURS[corner],
                  label=f"{corner} ({abs(worst):.2f} %)")
    axes.axhline(0, color="0.5", lw=0.8)
    axes.set_xlabel("photodiode swing (mV)")
    axes.set_ylabel("deviation from line (% of 2 uA)")
    axes.set_title(f"Linearity residuals, {source}")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, out, f"signoff sim {CONFIG} linearity --corner {','.join(runs)}")


def plot_offsets(offsets, corner, signoff_sigma, source, out):
    mean, sigma = offset_statistics(offsets)
    print(f"mc {corner}: {len(offsets)} samples, mean {mean:.2f} nA, sigma {sigma:.2f} nA "
          f"(signoff's offset_sigma in the same run {signoff_sigma:.2f} nA)")
    figure, axes = new_figure()
    axes.hist(offsets, bins=12, color="tab:blue", edgecolor="white")
    axes.axvline(mean, color="k", lw=1)
    axes.set_xlabel("CDS offset at the iout copy (nA)")
    axes.set_ylabel("samples")
    axes.set_title(f"CDS offset at {corner}, {len(offsets)} samples, {source}")
    axes.text(0.02, 0.95, f"mean {mean:.1f} nA\nsigma {sigma:.1f} nA\nsignoff sigma {signoff_sigma:.1f} nA",
              transform=axes.transAxes, va="top", fontsize=9)
    axes.grid(alpha=0.3)
    save(figure, out, f"signoff sim {CONFIG} mc --corner {corner} --samples {len(offsets)} (seeds 1 to {len(offsets)})")


def plot_settle(time, iout, tslot, tclk0, errors, corner, source, out):
    # cycle 0 primes the pixel, and cycles 1 to 3 read dark, full scale and dark
    strobes = strobe_times(tclk0, tslot, time[-1])
    if len(strobes) < 4:
        raise ValueError(f"the waveform holds {len(strobes)} strobes, not the 4 of the settle bench")
    start = tclk0 + SLOTS_PER_PIXEL * tslot
    shown = time >= start
    figure, axes = new_figure()
    axes.plot(time[shown] * 1e9, iout[shown] * 1e6, lw=0.8, color="tab:blue")
    for name, edge in zip(["dark", "full scale", "dark"], strobes[1:4]):
        axes.axvline(edge * 1e9, color="tab:red", lw=0.8, ls="--")
        axes.text(edge * 1e9 - 4, 2.3, name, ha="right", fontsize=8, color="tab:red")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("iout (uA)")
    axes.set_ylim(-0.5, 2.5)
    axes.set_title(f"Settling at {corner}, 4 Mpixel/s, {source}")
    axes.text(0.02, 0.04, f"error at the strobe: full scale {errors[0]:.1f} nA, the dark read after it {errors[1]:.1f} nA",
              transform=axes.transAxes, fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, out, f"signoff sim {CONFIG} settle --corner {corner}; dashed lines are the strobe edges (slot 15); "
         "switching spikes are clipped")


def plot_frame(frame, path, out):
    fpn = float(np.std(frame, ddof=1)) * 1e9
    mean = float(np.mean(frame)) * 1e9
    print(f"frame {path}: mean {mean:.1f} nA, FPN sigma {fpn:.2f} nA")
    figure, axes = new_figure()
    deviation = (frame - frame.mean()) * 1e9
    limit = float(np.max(np.abs(deviation)))
    image = axes.imshow(deviation, cmap="RdBu_r", origin="upper", vmin=-limit, vmax=limit)
    colourbar = figure.colorbar(image, ax=axes)
    colourbar.set_label("iout less the frame mean (nA)")
    axes.set_xlabel("column")
    axes.set_ylabel("row")
    axes.set_title(f"Frame FPN, uniform frame, model (sigma {fpn:.1f} nA)")
    save(figure, out, f"model frame run (make model-frames), {path}; mean {mean:.0f} nA")


# Main

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--linearity", help="signoff sim folder of the linearity runs")
    parser.add_argument("--mc", help="signoff sim folder of the mismatch run")
    parser.add_argument("--mc-corner", default="ff_cold")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--settle", help="signoff sim folder of the settle run")
    parser.add_argument("--settle-corner", default="ss_hot")
    parser.add_argument("--frame", help="the model's uniform frame CSV")
    parser.add_argument("--out", default="doc/img")
    options = parser.parse_args(argv)
    if not any((options.linearity, options.mc, options.settle, options.frame)):
        parser.error("nothing to plot")
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)

    if options.linearity:
        runs = read_linearity(options.linearity)
        if set(runs) != set(CORNERS):
            raise ValueError(f"{options.linearity}: linearity runs at {', '.join(runs)}, not all of {', '.join(CORNERS)}")
        source = netlist_source(options.linearity)
        plot_transfer(runs, source, out / "datasheet_transfer.png")
        plot_residuals(runs, source, out / "datasheet_linearity.png")

    if options.mc:
        offsets = read_offsets(options.mc, options.mc_corner, options.samples)
        signoff_sigma = read_signoff_value(Path(options.mc) / "spec" / "values.csv", "offset_sigma", options.mc_corner)
        plot_offsets(offsets, options.mc_corner, signoff_sigma, netlist_source(options.mc),
                     out / "datasheet_offset.png")

    if options.settle:
        folder = Path(options.settle) / "spec" / "settle" / options.settle_corner
        time, (iout, _, tslot, tclk0) = read_wave(folder / "settle_wave.txt", 4)
        log = (folder / "run.log").read_text(errors="replace")
        errors = (read_figure(log, "err_full_na"), read_figure(log, "err_dark_na"))
        plot_settle(time, iout, float(tslot[0]), float(tclk0[0]), errors, options.settle_corner,
                    netlist_source(options.settle), out / "datasheet_settle.png")

    if options.frame:
        plot_frame(read_frame(options.frame), options.frame, out / "datasheet_fpn.png")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        sys.exit(1)
