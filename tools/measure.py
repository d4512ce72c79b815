"""Measurements shared by the bench post-scripts."""

import math
import re

import numpy as np

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


def line_fit(x, y):
    """Least-squares line of y on x: its slope, its intercept and each point's residual."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or y.ndim != 1 or len(x) != len(y):
        raise ValueError(f"x and y must be 1-D and of equal length, got {x.shape} and {y.shape}")
    if len(x) < 2:
        raise ValueError(f"a line needs at least 2 points, got {len(x)}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("x or y holds a non-finite value")
    if np.ptp(x) == 0:
        raise ValueError("x holds a single value, so no line can be fitted")

    matrix = np.column_stack([x, np.ones_like(x)])
    coefficients = np.linalg.lstsq(matrix, y, rcond=None)[0]
    return float(coefficients[0]), float(coefficients[1]), y - matrix @ coefficients


def line_fit_residuals_pct(x, y, full_scale):
    """Each point's distance from the least-squares line of y on x, in % of full_scale."""
    if len(x) < 3:
        raise ValueError(f"a line fit needs at least 3 points, got {len(x)}")
    full_scale = float(full_scale)
    if not (math.isfinite(full_scale) and full_scale > 0):
        raise ValueError(f"full scale must be positive, got {full_scale}")
    return 100 * line_fit(x, y)[2] / full_scale


def line_fit_deviation_pct(x, y, full_scale):
    """Largest distance of y from its least-squares line on x, in % of full_scale."""
    return float(np.max(np.abs(line_fit_residuals_pct(x, y, full_scale))))


def read_figure(text, name):
    """The one value printed as 'name = number' in a run log."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.M)
    found = pattern.findall(text)
    if len(found) != 1:
        raise ValueError(f"expected one line '{name} = number', found {len(found)}")
    if not NUMBER.fullmatch(found[0]):
        raise ValueError(f"{name} is not a number: {found[0]!r}")
    value = float(found[0])
    if not math.isfinite(value):
        raise ValueError(f"{name} is out of range: {found[0]!r}")
    return value


def read_points(text, tag, ncols):
    """Rows of ncols numbers from the lines of text whose first word is tag."""
    if ncols < 1:
        raise ValueError("ncols must be at least 1")
    points = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != ncols + 1:
            raise ValueError(f"line {number}: expected {ncols} values after {tag!r}: {line.strip()!r}")
        if not all(NUMBER.fullmatch(word) for word in words[1:]):
            raise ValueError(f"line {number}: not a number in {line.strip()!r}")
        values = tuple(float(word) for word in words[1:])
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"line {number}: value out of range in {line.strip()!r}")
        points.append(values)
    if not points:
        raise ValueError(f"no line tagged {tag!r}")
    return points
