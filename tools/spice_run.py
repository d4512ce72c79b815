"""Run an ngspice deck at a project corner and read back what it wrote."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

CORNERS = {
    "tt": ("tt", 1.8, 27.0),
    "ss_hot": ("ss", 1.62, 85.0),
    "ss_cold": ("ss", 1.62, -20.0),
    "ff_cold": ("ff", 1.98, -20.0),
}

# Lines that ngspice prints for a broken deck while still exiting with 0
FAILURE_PATTERN = re.compile(
    r"^\s*(error|fatal|.*\berror\b:|.*singular matrix|.*timestep too small|.*no such vector"
    r"|.*unknown subckt|.*could not find)",
    re.IGNORECASE,
)


class SpiceError(RuntimeError):
    pass


def corner(name):
    if name not in CORNERS:
        raise ValueError(f"unknown corner {name!r}, expected one of {sorted(CORNERS)}")
    process, vdd, temp = CORNERS[name]
    return process, vdd, temp


def model_library():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SpiceError(f"model library not found: {path}")
    return path


def header(corner_name):
    process, _, temp = corner(corner_name)
    return f".lib {model_library()} {process}\n.temp {temp:g}\n"


def junction(width):
    """Drain and source areas and perimeters of a single-finger device, W and L in um."""
    extension = 0.29
    area = width * extension
    perimeter = 2 * (width + extension)
    return f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def run_deck(text, workdir, name, timeout=600):
    """Write and run one deck in batch mode. Returns the log text, raises on any failure."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    deck.write_text(text)

    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=workdir,
            capture_output=True,
            text=True,
            timeout=timeout,
        )
    except FileNotFoundError as error:
        raise SpiceError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"{deck} ran longer than {timeout} s") from error

    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise SpiceError(f"{deck} exited with {result.returncode}, see {log}")
    failures = [line for line in output.splitlines() if FAILURE_PATTERN.match(line)]
    if failures:
        raise SpiceError(f"{deck} reported: {failures[0].strip()} (see {log})")
    return output


def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames into named arrays."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"missing simulator output {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SpiceError(f"{path} holds no data rows")

    names = lines[0]
    try:
        rows = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise SpiceError(f"{path} has a non-numeric row") from error
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise SpiceError(f"{path} rows do not match its {len(names)} column names")
    if not np.all(np.isfinite(rows)):
        raise SpiceError(f"{path} holds a non-finite value")
    return {name: rows[:, index] for index, name in enumerate(names)}
