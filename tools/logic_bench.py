#!/usr/bin/env python3
"""Logic benches in Icarus: the sequencer around the column models, and its reset test."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ["model/channel_pkg.sv", "model/channel_model.sv", "model/channel_array.sv", "rtl/phase_seq.sv"]
BENCHES = {"channel_tb": "rtl/tb/channel_tb.sv", "reset_tb": "rtl/tb/reset_tb.sv"}
PARAMS = "model/params_tt.txt"
FRAME = "tests/cases/frame_scene.txt"
SHOWN_LINES = 20


class BenchError(Exception):
    pass


def parse_figure(text, name):
    """The one count printed as 'name = N' in a bench's output."""
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S*)\s*$")
    values = []
    for line in text.splitlines():
        match = pattern.match(line.strip())
        if match is None:
            continue
        if not re.fullmatch(r"\d+", match[1]):
            raise BenchError(f"{name} is not a count: {line.strip()!r}")
        values.append(int(match[1]))
    if not values:
        raise BenchError(f"no '{name} = N' line")
    if len(values) > 1:
        raise BenchError(f"{len(values)} '{name} = N' lines")
    return values[0]


def count_lines(text, prefix):
    return sum(1 for line in text.splitlines() if line.startswith(prefix))


def channel_figures(text):
    failures = parse_figure(text, "failures")
    listed = count_lines(text, "FAIL ")
    if listed != failures:
        raise BenchError(f"channel_tb lists {listed} failures but counts {failures}")
    return failures


def reset_figures(text):
    failures = parse_figure(text, "failures")
    unknown = parse_figure(text, "unknown_outputs")
    if count_lines(text, "FAIL ") != failures:
        raise BenchError(f"reset_tb lists {count_lines(text, 'FAIL ')} failures but counts {failures}")
    if count_lines(text, "UNKNOWN ") != unknown:
        raise BenchError(f"reset_tb lists {count_lines(text, 'UNKNOWN ')} unknown outputs but counts {unknown}")
    return failures, unknown


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def run_bench(top, work, params, frame):
    image = work / f"{top}.vvp"
    log = work / f"{top}.log"
    sources = [str(ROOT / path) for path in DESIGN + [BENCHES[top]]]
    build = subprocess.run([tool("iverilog"), "-g2012", "-s", top, "-o", str(image), *sources],
                           capture_output=True, text=True)
    if build.returncode != 0:
        log.write_text(build.stdout + build.stderr)
        raise BenchError(f"iverilog could not build {top}:\n{build.stderr.strip()}")

    # Each bench stops itself with $fatal past its own cycle limit
    run = subprocess.run([tool("vvp"), "-n", str(image), f"+params={params}", f"+frame={frame}"],
                         capture_output=True, text=True)
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        tail = "\n".join((run.stdout + run.stderr).strip().splitlines()[-SHOWN_LINES:])
        raise BenchError(f"{top} exited with {run.returncode}, log in {log}:\n{tail}")
    shown = [line for line in run.stdout.splitlines() if line.startswith(("FAIL ", "UNKNOWN "))]
    for line in shown[:SHOWN_LINES]:
        print(f"{top}: {line}", file=sys.stderr)
    if len(shown) > SHOWN_LINES:
        print(f"{top}: {len(shown) - SHOWN_LINES} more in {log}", file=sys.stderr)
    return run.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=str(ROOT / PARAMS), help="model parameter file")
    parser.add_argument("--frame", default=str(ROOT / FRAME), help="frame file with expected decisions")
    args = parser.parse_args(argv)

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    try:
        for path in (args.params, args.frame):
            if not Path(path).is_file():
                raise BenchError(f"{path} is missing")
        work.mkdir(parents=True, exist_ok=True)
        channel_failures = channel_figures(run_bench("channel_tb", work, args.params, args.frame))
        reset_failures, unknown = reset_figures(run_bench("reset_tb", work, args.params, args.frame))
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {channel_failures + reset_failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
