#!/usr/bin/env python3
"""Model bench: block runs give the real-number model its parameters, and the model's CDS
transfer is compared with the transistors' on the linearity bench's light levels."""

import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

TOOLS = Path(__file__).resolve().parent
ROOT = TOOLS.parent
sys.path.insert(0, str(TOOLS))
import spice_run  # noqa: E402
from measure import line_fit, read_figure, read_points  # noqa: E402
from u0u1_fit import fit_u0u1, triode_current  # noqa: E402

FULL_SCALE_A = 2e-6
SWING_V = 0.2
VREF_BELOW_VDD = 0.15
VRST_BELOW_VDD = 1.25
PIXEL_RATE = 4e6
TSLOT = 1 / (16 * PIXEL_RATE)
T_INT = 2 * TSLOT
# r is read from 1 ns after the rrst edge of slot 13 to the strobe edge of slot 15
R_WINDOW = 2 * TSLOT - 1e-9

CHAIN_STEP_A = 0.5e-6
CHAIN_CYCLES = 5
STAIR_STEP_A = 10e-9
STAIR_CYCLES = 11
STAIR_PASSES = 4
IREF_LEVELS = (0.5e-6, 1.5e-6)
C_R_SPAN_A = 60e-9
LINEARITY_POINTS = 8

PARAM_NAMES = ("vdd", "vref", "vrst", "beta", "vt", "u0", "u1",
               "copy_gain", "i_inj", "th_gain", "c_r", "v_latch")

DECKS = ROOT / "benches" / "model"
LINEARITY_DECK = ROOT / "benches" / "linearity.sp"
MODEL_SOURCES = [ROOT / "model" / "channel_pkg.sv", ROOT / "model" / "transfer_tb.sv"]
FRAME_SOURCES = [ROOT / "model" / "channel_pkg.sv", ROOT / "rtl" / "phase_seq.sv",
                 ROOT / "model" / "channel_model.sv", ROOT / "model" / "channel_array.sv",
                 ROOT / "model" / "frame_tb.sv"]
FRAMES = ROOT / "tests" / "cases"
DECK_TIMEOUT_S = 900

INCLUDE_ROOT = re.compile(r"^[ \t]*\.include[ \t]+\$ROOT/(\S+)[ \t]*$", re.IGNORECASE | re.MULTILINE)
MEAS_FAILED = re.compile(r"^\s*meas\b.*\bfailed\b", re.IGNORECASE | re.MULTILINE)


class BenchError(RuntimeError):
    pass


# Deck text

def inline_includes(text, root, depth=0):
    """Replace every .include $ROOT/PATH line with that file's own text, recursively."""
    if depth > 8:
        raise BenchError("includes nest deeper than 8 levels")

    def inline(match):
        path = Path(root) / match.group(1)
        if not path.is_file():
            raise BenchError(f"included file {path} does not exist")
        body = inline_includes(path.read_text(), root, depth + 1)
        return f"* ---- {match.group(1)}\n{body.rstrip()}\n* ---- end of {match.group(1)}"

    return INCLUDE_ROOT.sub(inline, text)


def set_params(text, values):
    """Set NAME=VALUE in the deck's .param lines; each name must be defined there exactly once."""
    lines = text.splitlines()
    for name, value in values.items():
        pattern = re.compile(rf"(?<=\s){re.escape(name)}=\S+")
        hits = [index for index, line in enumerate(lines)
                if line.lstrip().lower().startswith(".param") and pattern.search(line)]
        count = sum(len(pattern.findall(lines[index])) for index in hits)
        if count != 1:
            raise BenchError(f"parameter {name} is set {count} times in the deck's .param lines, expected once")
        lines[hits[0]] = pattern.sub(f"{name}={value:.9g}", lines[hits[0]])
    return "\n".join(lines) + "\n"


def prepare_deck(text, root, header, netlist):
    """A deck as ngspice runs it: project includes inlined, signoff's header and netlist by path."""
    text = inline_includes(text, root)
    text = text.replace("$SIGNOFF_HEADER", str(header)).replace("$SIGNOFF_NETLIST", str(netlist))
    text = text.replace("$ROOT", str(root))
    return text


def with_header(text, header, netlist):
    """Put the header and netlist includes under the title line of a deck that has none."""
    title, _, rest = text.partition("\n")
    if not title.startswith("*") or not rest:
        raise BenchError("deck has no title line")
    return f"{title}\n.include {header}\n.include {netlist}\n{rest}"


# Results read from the logs

def parse_chain(text):
    """(difference cycle, iout, x level) rows of the chain run, cycles 1 to CHAIN_CYCLES."""
    rows = read_points(text, "chainpoint", 3)
    cycles = [int(row[0]) for row in rows]
    if cycles != list(range(1, CHAIN_CYCLES + 1)):
        raise ValueError(f"chain run gave cycles {cycles}, expected 1 to {CHAIN_CYCLES}")
    return np.array([row[1] for row in rows]), np.array([row[2] for row in rows])


def parse_stair(text):
    """Stair rows as (pass, cycle, iout, q level, r at start, r at strobe), all passes and cycles present."""
    rows = read_points(text, "stairpoint", 6)
    keys = [(int(row[0]), int(row[1])) for row in rows]
    expected = [(p, c) for p in range(STAIR_PASSES) for c in range(1, STAIR_CYCLES + 1)]
    if keys != expected:
        raise ValueError(f"stair run gave {len(rows)} points out of order or incomplete, "
                         f"expected {STAIR_PASSES} passes of {STAIR_CYCLES}")
    return np.array(rows)


def parse_linearity(text):
    """(pd_rst, pd_int, icds) of the linearity bench's linpoint lines."""
    rows = read_points(text, "linpoint", 3)
    if len(rows) != LINEARITY_POINTS:
        raise ValueError(f"linearity run gave {len(rows)} points, expected {LINEARITY_POINTS}")
    swing = np.array([row[0] for row in rows])
    icds = np.array([row[1] for row in rows])
    pd_rst = np.array([row[2] for row in rows])
    return pd_rst, pd_rst - swing, icds


def parse_transfer(text, count):
    rows = read_points(text, "transfer", 3)
    if len(rows) != count:
        raise ValueError(f"model transfer gave {len(rows)} points, expected {count}")
    return np.array(rows)


def column(table, name):
    for key, values in table.items():
        if key.lower() == name.lower():
            return values
    raise BenchError(f"sweep output lacks {name}")


# Fits and figures

@dataclass
class Line:
    slope: float
    intercept: float
    max_residual: float


def fit_line(x, y):
    """Least-squares line through (x, y) with its largest residual."""
    slope, intercept, residual = line_fit(x, y)
    return Line(slope, intercept, float(np.max(np.abs(residual))))


def fit_pixel(pd, current, vdd, vx):
    """beta, vt, u0, u1 of the readout against its photodiode level, with vsd = vdd - vx."""
    pd = np.asarray(pd, dtype=float)
    current = np.asarray(current, dtype=float)
    vsd = vdd - vx
    if not vsd > 0:
        raise ValueError(f"x at {vx} V leaves the readout no source-drain voltage")
    fit = fit_u0u1(vdd - pd, current, vsd)
    model = triode_current(vdd - pd, vsd, fit.beta, fit.vt, fit.u0, fit.u1)
    return fit, float(np.max(np.abs(model - current)))


def logic_level(value, vdd):
    """q as 0 or 1; a level between 10 % and 90 % of the supply is no decision."""
    if not math.isfinite(value):
        raise ValueError(f"q is {value}")
    if value < 0.1 * vdd:
        return 0
    if value > 0.9 * vdd:
        return 1
    raise ValueError(f"q at {value:.3g} V is neither 0 nor 1")


def flip_point(iout, decisions):
    """iout midway between the highest read that gave 0 and the lowest that gave 1."""
    iout = np.asarray(iout, dtype=float)
    decisions = np.asarray(decisions)
    if iout.shape != decisions.shape or iout.ndim != 1:
        raise ValueError("iout and decisions must be 1-D and of equal length")
    if not np.all(np.isin(decisions, (0, 1))):
        raise ValueError("decisions must be 0 or 1")
    dark = iout[decisions == 0]
    bright = iout[decisions == 1]
    if len(dark) == 0 or len(bright) == 0:
        raise ValueError(f"stair has no flip ({len(dark)} dark, {len(bright)} bright decisions)")
    if dark.max() >= bright.min():
        raise ValueError(f"stair is not monotonic: 0 at {dark.max():.4g} A, 1 at {bright.min():.4g} A")
    return float((dark.max() + bright.min()) / 2)


def reset_node_capacitance(iout, r_rise, duration, centre, span=C_R_SPAN_A):
    """r's capacitance from the slope of its rise against iout within span of centre.

    A larger iout sinks more from r, so the slope is negative.
    """
    iout = np.asarray(iout, dtype=float)
    r_rise = np.asarray(r_rise, dtype=float)
    near = np.abs(iout - centre) <= span
    if np.count_nonzero(near) < 3:
        raise ValueError(f"fewer than 3 stair points within {span:.3g} A of the flip")
    slope = fit_line(iout[near], r_rise[near]).slope
    if not slope < 0:
        raise ValueError(f"r rises with iout ({slope:.3g} V/A), so no capacitance follows")
    return duration / -slope


def agreement(model, transistor, full_scale=FULL_SCALE_A):
    """Largest |model - transistor| in % of full scale, and the index where it falls."""
    model = np.asarray(model, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    if model.shape != transistor.shape or model.ndim != 1 or len(model) == 0:
        raise ValueError("model and transistor transfers must be 1-D and of equal length")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor))):
        raise ValueError("a transfer holds a non-finite value")
    error = np.abs(model - transistor)
    worst = int(np.argmax(error))
    return float(100 * error[worst] / full_scale), worst


def params_text(values, corner):
    missing = [name for name in PARAM_NAMES if name not in values]
    if missing:
        raise BenchError(f"parameters missing: {', '.join(missing)}")
    bad = [name for name in PARAM_NAMES if not math.isfinite(values[name])]
    if bad:
        raise BenchError(f"parameters not finite: {', '.join(bad)}")
    first = f'# Generated by tools/model_bench.py in "signoff sim signoff/channel.toml model --corner {corner}"'
    if corner == "tt":
        first += ', and refreshed by "make model-params"'
    lines = [first, "# SI units: V, A/V^2, 1/V, 1/V^2, A, F"]
    lines += [f"{name} {values[name]:.9g}" for name in PARAM_NAMES]
    return "\n".join(lines) + "\n"


# Runs

def run_spice(text, workdir, name):
    try:
        log = spice_run.run_deck(text, workdir, name, timeout=DECK_TIMEOUT_S)
    except spice_run.SpiceError as error:
        raise BenchError(str(error)) from error
    failed = MEAS_FAILED.search(log)
    if failed:
        raise BenchError(f"{name}: {failed.group(0).strip()} (see {Path(workdir) / (name + '.log')})")
    return log


def deck(name, root, header, netlist, values=None):
    text = (DECKS / name).read_text()
    if values:
        text = set_params(text, values)
    return prepare_deck(text, root, header, netlist)


def pixel_sweep(workdir, root, header, netlist, vx, name):
    text = deck("pixel.sp", root, header, netlist, {"vx": vx})
    output = Path(workdir) / "pixel.txt"
    output.unlink(missing_ok=True)
    run_spice(text, workdir, name)
    table = spice_run.read_table(output.replace(Path(workdir) / f"{name}.txt"))
    pd = column(table, "v-sweep")
    current = column(table, "i(Vx)")
    order = np.argsort(pd)
    return pd[order], current[order]


def run_tool(command, workdir, log):
    try:
        result = subprocess.run(command, cwd=workdir, capture_output=True, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{command[0]} did not run: {error}") from error
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0 or "error" in output.lower() or "fatal" in output.lower():
        raise BenchError(f"{command[0]} failed (exit {result.returncode}), see {log}")
    return output


def build_icarus(workdir, name, sources):
    binary = Path(workdir) / f"{name}.vvp"
    run_tool(["iverilog", "-g2012", "-o", str(binary)] + [str(path) for path in sources],
             workdir, Path(workdir) / f"{name}.iverilog.log")
    return binary


def run_icarus(workdir, binary, name, plusargs):
    return run_tool(["vvp", "-n", str(binary)] + plusargs, workdir, Path(workdir) / f"{name}.vvp.log")


def run_transfer(workdir, params_path, levels):
    levels_path = Path(workdir) / "levels.txt"
    levels_path.write_text("".join(f"{rst:.6f} {integrated:.6f}\n" for rst, integrated in levels))
    binary = build_icarus(workdir, "transfer", MODEL_SOURCES)
    output = run_icarus(workdir, binary, "transfer", [f"+params={params_path}", f"+levels={levels_path}"])
    return parse_transfer(output, len(levels))


def parse_frame(text, names):
    try:
        return {name: read_figure(text, name) for name in names}
    except ValueError as error:
        raise BenchError(f"the frame run: {error}") from error


def run_frames(workdir, params_path, wanted):
    """The model's frames at this corner, each giving the figures named for it."""
    binary = build_icarus(workdir, "frame", FRAME_SOURCES)
    figures = {}
    for frame, names in wanted.items():
        output = run_icarus(workdir, binary, f"frame_{frame}",
                            [f"+params={params_path}", f"+frame={FRAMES / f'frame_{frame}.txt'}"])
        figures.update(parse_frame(output, names))
    return figures


def main():
    started = time.monotonic()
    try:
        workdir = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set") from error
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    vrst = vdd - VRST_BELOW_VDD
    figures = {}

    # Full-scale integrated current at the nominal vref, for the chain's sampled level
    pd, current = pixel_sweep(workdir, ROOT, header, netlist, vdd - VREF_BELOW_VDD, "pixel_nominal")
    if not pd[0] <= vrst - SWING_V <= pd[-1]:
        raise BenchError("pixel sweep does not reach the full-scale level")
    i_sample = float(np.interp(vrst - SWING_V, pd, current))

    # Chain: iout against the difference, sampled level held at full scale
    log = run_spice(deck("chain.sp", ROOT, header, netlist,
                         {"isample": i_sample, "d_start": 0.0, "d_step": CHAIN_STEP_A}),
                    workdir, "chain")
    iout, x_level = parse_chain(log)
    difference = CHAIN_STEP_A * np.arange(CHAIN_CYCLES)
    chain = fit_line(difference, iout)
    copy_gain, i_inj = chain.slope, chain.intercept
    if not 0.5 < copy_gain < 1.5:
        raise BenchError(f"chain gain {copy_gain:.4g} is not a working copy")
    vref = float(np.mean(x_level))

    # Pixel alone, with x where the virtual ground holds it in the chain
    pd, current = pixel_sweep(workdir, ROOT, header, netlist, vref, "pixel")
    pixel, pixel_max_error = fit_pixel(pd, current, vdd, vref)

    # Decision stair around each iref's copy
    step = STAIR_STEP_A / copy_gain
    centres = [(iref - i_inj) / copy_gain for iref in IREF_LEVELS]
    log = run_spice(deck("decision.sp", ROOT, header, netlist, {
        "isample": i_sample, "d_step": step, "iref_a": IREF_LEVELS[0], "iref_b": IREF_LEVELS[1],
        "center_a": centres[0], "center_b": centres[1]}), workdir, "decision")
    stair = parse_stair(log)
    flips, capacitances = [], []
    for index, iref in enumerate(IREF_LEVELS):
        rows = stair[(stair[:, 0] == 2 * index) | (stair[:, 0] == 2 * index + 1)]
        decisions = np.array([logic_level(level, vdd) for level in rows[:, 3]])
        flip = flip_point(rows[:, 2], decisions)
        flips.append(flip)
        capacitances.append(reset_node_capacitance(rows[:, 2], rows[:, 5] - rows[:, 4], R_WINDOW, flip))
    threshold = fit_line(IREF_LEVELS, flips)
    c_r = float(np.mean(capacitances))
    v_latch = threshold.intercept * T_INT / c_r

    # Transistors: the linearity bench itself, through signoff's header and netlist
    text = with_header(LINEARITY_DECK.read_text(), header, netlist)
    log = run_spice(prepare_deck(text, ROOT, header, netlist), workdir, "linearity")
    pd_rst, pd_int, icds = parse_linearity(log)
    if min(pd_int.min(), pd_rst.min()) < pd[0] or max(pd_int.max(), pd_rst.max()) > pd[-1]:
        raise BenchError("the linearity bench's levels fall outside the pixel sweep that the fit used")

    values = {
        "vdd": vdd, "vref": vref, "vrst": vrst,
        "beta": pixel.beta, "vt": pixel.vt, "u0": pixel.u0, "u1": pixel.u1,
        "copy_gain": copy_gain, "i_inj": i_inj, "th_gain": threshold.slope,
        "c_r": c_r, "v_latch": v_latch,
    }
    params_path = workdir / "params.txt"
    params_path.write_text(params_text(values, corner))

    # Model transfer on the same levels
    transfer = run_transfer(workdir, params_path, list(zip(pd_rst, pd_int)))
    if np.max(np.abs(transfer[:, 0] - pd_rst)) > 2e-6 or np.max(np.abs(transfer[:, 1] - pd_int)) > 2e-6:
        raise BenchError("the model's transfer does not echo the levels it was given")
    model = transfer[:, 2]
    agree_pct, worst = agreement(model, icds)

    figures["agree_pct"] = f"{agree_pct:.4f}"
    figures["worst_level"] = f"{worst + 1}"
    figures["beta_ua_v2"] = f"{1e6 * pixel.beta:.5g}"
    figures["vt_mv"] = f"{1e3 * pixel.vt:.5g}"
    figures["u0_per_v"] = f"{pixel.u0:.5g}"
    figures["u1_per_v2"] = f"{pixel.u1:.5g}"
    figures["fit_rms_pct"] = f"{pixel.rms_pct:.4g}"
    figures["fit_max_na"] = f"{1e9 * pixel_max_error:.4g}"
    figures["vref_x_mv"] = f"{1e3 * vref:.5g}"
    figures["isample_ua"] = f"{1e6 * i_sample:.5g}"
    figures["copy_gain"] = f"{copy_gain:.5g}"
    figures["i_inj_na"] = f"{1e9 * i_inj:.4g}"
    figures["chain_residual_na"] = f"{1e9 * chain.max_residual:.4g}"
    for index, iref in enumerate(IREF_LEVELS):
        figures[f"flip_{1e9 * iref:.0f}_na"] = f"{1e9 * flips[index]:.5g}"
        figures[f"c_r_{1e9 * iref:.0f}_ff"] = f"{1e15 * capacitances[index]:.4g}"
    figures["th_gain"] = f"{threshold.slope:.5g}"
    figures["i_latch_na"] = f"{1e9 * threshold.intercept:.4g}"
    figures["c_r_ff"] = f"{1e15 * c_r:.4g}"
    figures["v_latch_mv"] = f"{1e3 * v_latch:.4g}"
    for index in range(len(icds)):
        figures[f"swing_mv_{index + 1}"] = f"{1e3 * (pd_rst[index] - pd_int[index]):.4g}"
        figures[f"model_na_{index + 1}"] = f"{1e9 * model[index]:.5g}"
        figures[f"cds_na_{index + 1}"] = f"{1e9 * icds[index]:.5g}"

    # The model's own frames at this corner
    frames = run_frames(workdir, params_path, {"uniform": ["fpn_pct"], "ramp": ["linearity_pct"]})
    figures["frame_fpn_pct"] = f"{frames['fpn_pct']:.4g}"
    figures["frame_linearity_pct"] = f"{frames['linearity_pct']:.4g}"
    figures["runtime_s"] = f"{time.monotonic() - started:.0f}"
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
