#!/usr/bin/env python3
"""Fit beta, |Vt|, U0 and U1 of the triode pfet model to an ngspice sweep."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice_run  # noqa: E402

MODEL = "sky130_fd_pr__pfet_01v8"
VSD = 0.14
VSG_MAX = 1.6
VSG_START_ABOVE_VT = 0.1
STEP = 0.005
ITERATIONS = 50


@dataclass
class Fit:
    beta: float
    vt: float
    u0: float
    u1: float
    rms_pct: float


def triode_current(vsg, vsd, beta, vt, u0=0.0, u1=0.0):
    """Triode current with the gate-voltage mobility degradation form."""
    overdrive = np.asarray(vsg, dtype=float) - vt
    vsd = np.asarray(vsd, dtype=float)
    return beta * (overdrive * vsd - vsd**2 / 2) / (1 + u0 * overdrive + u1 * overdrive**2)


def _check(vsg, current, vsd):
    vsg = np.asarray(vsg, dtype=float)
    current = np.asarray(current, dtype=float)
    if vsg.ndim != 1 or current.shape != vsg.shape:
        raise ValueError("vsg and current must be 1-D arrays of equal length")
    vsd = np.asarray(vsd, dtype=float)
    if vsd.ndim == 0:
        vsd = np.full_like(vsg, float(vsd))
    if vsd.shape != vsg.shape:
        raise ValueError("vsd must be a scalar or match vsg")
    if len(vsg) < 6:
        raise ValueError("the fit needs at least 6 points")
    if not all(np.all(np.isfinite(value)) for value in (vsg, current, vsd)):
        raise ValueError("input holds a non-finite value")
    if np.any(current <= 0) or np.any(vsd <= 0):
        raise ValueError("current and vsd must be positive magnitudes")
    return vsg, current, vsd


def _initial(vsg, current, vsd):
    # Multiplying out the denominator makes the model linear in (1/beta)(1, U0, U1) and Vt
    matrix = np.column_stack([current, current * vsg, current * vsg**2, vsd])
    target = vsd * vsg - vsd**2 / 2
    scale = np.abs(matrix).max(axis=0)
    solution = np.linalg.lstsq(matrix / scale, target, rcond=None)[0] / scale
    e0, e1, e2, vt = solution
    constant = e0 + e1 * vt + e2 * vt**2
    if constant <= 0:
        raise ValueError("no positive beta fits the data")
    return np.array([1 / constant, vt, (e1 + 2 * e2 * vt) / constant, e2 / constant])


def _residual_and_jacobian(parameters, vsg, current, vsd):
    beta, vt, u0, u1 = parameters
    overdrive = vsg - vt
    numerator = overdrive * vsd - vsd**2 / 2
    denominator = 1 + u0 * overdrive + u1 * overdrive**2
    model = beta * numerator / denominator
    jacobian = np.column_stack([
        numerator / denominator,
        beta * (-vsd * denominator + numerator * (u0 + 2 * u1 * overdrive)) / denominator**2,
        -beta * numerator * overdrive / denominator**2,
        -beta * numerator * overdrive**2 / denominator**2,
    ])
    return model / current - 1, jacobian / current[:, None]


def fit_u0u1(vsg, current, vsd):
    """Least-squares fit of beta (A/V^2), |Vt| (V), U0 (1/V) and U1 (1/V^2) on relative error.

    vsg, current and vsd are magnitudes. vsd may be a scalar or one value per point.
    """
    vsg, current, vsd = _check(vsg, current, vsd)
    parameters = _initial(vsg, current, vsd)
    residual, jacobian = _residual_and_jacobian(parameters, vsg, current, vsd)
    cost = residual @ residual
    damping = 1e-3

    # Levenberg-Marquardt on column-scaled parameters
    for _ in range(ITERATIONS):
        scale = np.linalg.norm(jacobian, axis=0)
        scale[scale == 0] = 1
        scaled = jacobian / scale
        normal = scaled.T @ scaled
        gradient = scaled.T @ residual
        step = -np.linalg.solve(normal + damping * np.diag(np.diag(normal)), gradient) / scale
        trial = parameters + step
        trial_residual, trial_jacobian = _residual_and_jacobian(trial, vsg, current, vsd)
        trial_cost = trial_residual @ trial_residual
        if np.isfinite(trial_cost) and trial_cost <= cost:
            converged = cost - trial_cost <= 1e-14 * max(cost, 1e-30)
            parameters, residual, jacobian, cost = trial, trial_residual, trial_jacobian, trial_cost
            damping = max(damping / 10, 1e-12)
            if converged:
                break
        else:
            damping *= 10

    beta, vt, u0, u1 = parameters
    if not (beta > 0 and np.all(1 + u0 * (vsg - vt) + u1 * (vsg - vt) ** 2 > 0)):
        raise ValueError("fit did not reach a physical solution")
    rms = 100 * float(np.sqrt(np.mean(residual**2)))
    return Fit(float(beta), float(vt), float(u0), float(u1), rms)


def threshold_estimate(vsg, current, vsd):
    """|Vt| by linear extrapolation at the peak of gm, less Vsd/2 for triode."""
    gm = np.gradient(current, vsg)
    peak = int(np.argmax(gm))
    return vsg[peak] - current[peak] / gm[peak] - vsd / 2


def build_deck(corner_name, width, length, vsg_max, files):
    _, vdd, _ = spice_run.corner(corner_name)
    return "\n".join([
        f"U0 U1 triode sweep {MODEL} {corner_name}",
        spice_run.header(corner_name).rstrip(),
        f"vdd s 0 dc {vdd:g}",
        "vsg s g dc 0",
        f"vsd s d dc {VSD:g}",
        f"xm1 d g s s {MODEL} w={width:g} l={length:g} {spice_run.junction(width)}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "save vsd#branch",
        f"dc vsg 0 {vsg_max:g} {STEP:g}",
        f"wrdata {files} vsd#branch",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def sweep(corner_name, width, length, vsg_max, workdir):
    workdir = Path(workdir)
    deck = build_deck(corner_name, width, length, vsg_max, "triode.txt")
    spice_run.run_deck(deck, workdir, "triode")
    data = spice_run.read_table(workdir / "triode.txt")
    try:
        return data["v-sweep"], -data["vsd#branch"]
    except KeyError as error:
        raise spice_run.SpiceError(f"triode sweep lacks vector {error}") from error


def fit_sweep(vsg, current, vsg_min=None, vsg_max=VSG_MAX):
    """Fit from vsg_min, by default 0.1 V above the extrapolated |Vt|, up to vsg_max."""
    if vsg_min is None:
        vsg_min = threshold_estimate(vsg, current, VSD) + VSG_START_ABOVE_VT
    used = (vsg >= vsg_min - 1e-9) & (vsg <= vsg_max + 1e-9)
    return fit_u0u1(vsg[used], current[used], VSD), used


def plot(path, vsg, current, used, fit, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    shown = vsg >= fit.vt
    figure, axis = plt.subplots(figsize=(5.5, 3.8))
    axis.plot(vsg[shown], 1e6 * current[shown], ".", markersize=3, color="0.4", label="ngspice")
    axis.plot(vsg[used], 1e6 * triode_current(vsg[used], VSD, fit.beta, fit.vt, fit.u0, fit.u1),
              label="fit with U0, U1")
    axis.plot(vsg[used], 1e6 * triode_current(vsg[used], VSD, fit.beta, fit.vt),
              "--", label="constant mobility")
    axis.set_xlabel("Vsg (V)")
    axis.set_ylabel("Id (uA)")
    axis.set_title(title)
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--w", type=float, default=0.42, help="width in um")
    parser.add_argument("--l", type=float, default=0.3, help="length in um")
    parser.add_argument("--corner", choices=("tt", "ss_cold", "ff_cold"), default="tt")
    parser.add_argument("--vsg-min", type=float, help="start of the fit in V, default |Vt| + 0.1 V")
    parser.add_argument("--vsg-max", type=float, default=VSG_MAX, help="end of the fit in V")
    parser.add_argument("--plot", type=Path, default=Path("doc/img/u0u1_fit.png"))
    parser.add_argument("--out", type=Path, default=Path("build/tables"))
    arguments = parser.parse_args(argv)
    if arguments.w <= 0 or arguments.l <= 0:
        parser.error("width and length must be positive")
    _, vdd, _ = spice_run.corner(arguments.corner)
    if not 0 < arguments.vsg_max <= vdd:
        parser.error(f"--vsg-max must lie in (0, {vdd:g}] V")

    name = f"{arguments.corner}_w{arguments.w:g}_l{arguments.l:g}"
    vsg, current = sweep(arguments.corner, arguments.w, arguments.l, arguments.vsg_max,
                         arguments.out / "u0u1_runs" / name)
    fit, used = fit_sweep(vsg, current, arguments.vsg_min, arguments.vsg_max)

    results = {
        "beta_ua_v2": f"{1e6 * fit.beta:.5g}",
        "vt_v": f"{fit.vt:.5g}",
        "u0_per_v": f"{fit.u0:.5g}",
        "u1_per_v2": f"{fit.u1:.5g}",
        "fit_rms_pct": f"{fit.rms_pct:.3g}",
    }
    for key, value in results.items():
        print(f"{key} = {value}")
    fields = {"corner": arguments.corner, "w_um": f"{arguments.w:g}", "l_um": f"{arguments.l:g}",
              "vsg_min_v": f"{vsg[used].min():.4g}", "vsg_max_v": f"{vsg[used].max():.4g}", **results}
    (arguments.out / f"u0u1_{name}.csv").write_text(
        ",".join(fields) + "\n" + ",".join(fields.values()) + "\n")

    arguments.plot.parent.mkdir(parents=True, exist_ok=True)
    title = f"pfet_01v8 W = {arguments.w:g} L = {arguments.l:g}, {arguments.corner}, Vsd = {VSD:g} V"
    plot(arguments.plot, vsg, current, used, fit, title)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice_run.SpiceError, ValueError) as error:
        print(f"u0u1_fit: {error}", file=sys.stderr)
        sys.exit(1)
