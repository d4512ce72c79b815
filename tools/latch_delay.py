"""Strobe-to-q delay of the latch against its input difference, from ngspice runs."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice_run  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
INPUTS_MV = (0.5, 1, 2, 5, 10, 50)
CORNERS = ("tt", "ss_hot", "ff_cold")
PIXEL_NS = 250.0
SLOT_NS = 15.625
INTEGRATION_NS = 30.0

# r's nominal capacitance with the replica's load on it, used only to size the test current.
# The table reports the input difference measured at the strobe.
NODE_CAPACITANCE = 40e-15

# Stand-in for what outmirror hangs on r, the same devices as the latch's replica load
R_LOAD = """\
XDNR1 r 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDNR2 r 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDPS1 r vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDPS2 r vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDPC r vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDTRIM r vdd vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
"""

FIGURE_LINE = re.compile(r"^\s*((?:delay|vin)_(?:rise|fall)_\d+)\s*=\s*(\S+)")


def cycles(inputs_mv):
    """Signed inputs, one pixel each: a dark pixel to set q low, then bright and dark for each input."""
    signed = [-inputs_mv[0]]
    for value in inputs_mv:
        signed += [value, -value]
    return signed


def build_deck(corner, inputs_mv):
    _, vdd, _ = spice_run.corner(corner)
    signed = cycles(inputs_mv)
    current = ["0 0"]
    reset = ["0 0"]
    strobe = ["0 0"]
    for index, value in enumerate(signed):
        start = index * PIXEL_NS
        # A bright input sinks current from r, so r ends below the replica
        amps = -value * 1e-3 * NODE_CAPACITANCE / (INTEGRATION_NS * 1e-9)
        integrate = start + 10 + 3 * SLOT_NS + 1.2
        current += [f"{integrate:.4f}n 0", f"{integrate + 0.2:.4f}n {amps:.6g}",
                    f"{integrate + INTEGRATION_NS:.4f}n {amps:.6g}", f"{integrate + INTEGRATION_NS + 0.2:.4f}n 0"]
        reset += [f"{start + 10:.4f}n 0", f"{start + 10.1:.4f}n {vdd}",
                  f"{start + 10 + 3 * SLOT_NS:.4f}n {vdd}", f"{start + 10.1 + 3 * SLOT_NS:.4f}n 0"]
        rise = start + 10 + 5 * SLOT_NS
        strobe += [f"{rise:.4f}n 0", f"{rise + 0.1:.4f}n {vdd}",
                   f"{rise + SLOT_NS:.4f}n {vdd}", f"{rise + SLOT_NS + 0.1:.4f}n 0"]

    lines = [
        "* latch delay against input difference",
        spice_run.header(corner).rstrip(),
        f".param vdd={vdd}",
        ".options num_threads=1",
        f".include {spice_run.model_library().parents[2] / 'libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice'}",
        f".include {ROOT / 'spice/latch.spice'}",
        "Vdd vdd 0 {vdd}",
        "Vrr vrrs 0 {vdd-0.55}",
        "XRV vrrs vrr 0 sky130_fd_pr__res_high_po w=0.6 l=5",
        R_LOAD.rstrip(),
        f"Iin 0 r pwl({' '.join(current)})",
        f"Vrrst rrst_in 0 pwl({' '.join(reset)})",
        f"Vstb strobe_in 0 pwl({' '.join(strobe)})",
        "XBR rrst_in 0 0 vdd vdd rrst sky130_fd_sc_hd__buf_2",
        "XBS strobe_in 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2",
        "XBQ q 0 0 vdd vdd qload sky130_fd_sc_hd__buf_1",
        "XDUT r vrr rrst strobe q vdd 0 latch",
        f".tran 0.05n {len(signed) * PIXEL_NS:.0f}n",
        ".save v(r) v(xdut.rp) v(strobe) v(q)",
    ]
    for index, value in enumerate(signed[1:], start=1):
        pair = (index - 1) // 2
        edge = "rise" if value > 0 else "fall"
        start = index * PIXEL_NS
        sample = start + 10 + 5 * SLOT_NS - 0.1
        lines += [
            f".meas tran vin_{edge}_{pair} find par('v(xdut.rp)-v(r)') at={sample:.4f}n",
            f".meas tran ts_{edge}_{pair} when v(strobe)=par('vdd/2') rise=1 td={start:.4f}n",
            f".meas tran tq_{edge}_{pair} when v(q)=par('vdd/2') {edge}=1 td={start:.4f}n",
            f".meas tran delay_{edge}_{pair} param='tq_{edge}_{pair}-ts_{edge}_{pair}'",
        ]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def read_figures(text):
    """Delay and input figures from an ngspice log, in seconds and volts."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"figure {name} did not parse: {line.strip()!r}") from None
        if not math.isfinite(number):
            raise ValueError(f"figure {name} is not finite")
        figures[name] = number
    if not figures:
        raise ValueError("no delay figures in the simulator output")
    return figures


def delay_table(figures, inputs_mv, corner):
    """One row per input: measured input and both edges' delays in ns, and the worse of the two."""
    rows = []
    for index, requested in enumerate(inputs_mv):
        row = {"corner": corner, "vin_mv": requested}
        for edge, sign in (("rise", 1), ("fall", -1)):
            try:
                delay = figures[f"delay_{edge}_{index}"]
                vin = figures[f"vin_{edge}_{index}"]
            except KeyError as error:
                raise ValueError(f"{corner}: missing figure {error.args[0]}") from None
            if sign * vin <= 0:
                raise ValueError(f"{corner}: input for the {edge} of {requested} mV has the wrong sign ({vin * 1e3:.3g} mV)")
            if delay <= 0:
                raise ValueError(f"{corner}: non-positive {edge} delay at {requested} mV")
            row[f"vin_{edge}_mv"] = sign * vin * 1e3
            row[f"delay_{edge}_ns"] = delay * 1e9
        row["delay_ns"] = max(row["delay_rise_ns"], row["delay_fall_ns"])
        rows.append(row)
    return rows


COLUMNS = ("corner", "vin_mv", "vin_rise_mv", "vin_fall_mv", "delay_rise_ns", "delay_fall_ns", "delay_ns")


def write_csv(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{row[key]:.4g}" if isinstance(row[key], float) else row[key]) for key in COLUMNS})


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.5))
    for corner in dict.fromkeys(row["corner"] for row in rows):
        own = [row for row in rows if row["corner"] == corner]
        inputs = [min(row["vin_rise_mv"], row["vin_fall_mv"]) for row in own]
        axes.semilogx(inputs, [row["delay_ns"] for row in own], marker="o", label=corner)
    axes.set_xlabel("input difference at the strobe (mV)")
    axes.set_ylabel("strobe to q, worse edge (ns)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=sorted(spice_run.CORNERS),
                        help="corner to run, repeatable (default tt, ss_hot, ff_cold)")
    parser.add_argument("--out", default=str(ROOT / "build/tables/latch_delay.csv"))
    parser.add_argument("--plot", default=str(ROOT / "doc/img/latch_delay.png"))
    parser.add_argument("--workdir", default=str(ROOT / "build/latch_delay"))
    args = parser.parse_args(argv)

    rows = []
    try:
        for corner in args.corner or CORNERS:
            log = spice_run.run_deck(build_deck(corner, INPUTS_MV), args.workdir, f"latch_delay_{corner}")
            rows += delay_table(read_figures(log), INPUTS_MV, corner)
    except (spice_run.SpiceError, ValueError) as error:
        print(f"latch_delay: {error}", file=sys.stderr)
        return 1

    write_csv(rows, args.out)
    plot(rows, args.plot)
    for row in rows:
        print(f"{row['corner']:8s} {row['vin_mv']:6g} mV  {row['delay_ns']:.3f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
