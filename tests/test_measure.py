import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

TOOLS = Path(__file__).resolve().parents[1] / "tools"
sys.path.insert(0, str(TOOLS))

from measure import line_fit_deviation_pct, read_points  # noqa: E402


def expected_deviation(x, bends):
    """Residuals of bends through the hat matrix of a straight-line fit."""
    x = np.asarray(x, dtype=float)
    centred = x - x.mean()
    hat = 1 / len(x) + np.outer(centred, centred) / (centred @ centred)
    return (np.eye(len(x)) - hat) @ bends


# Line fit deviation

def test_straight_line_gives_zero():
    x = np.linspace(0, 0.2, 8)
    y = 1e-5 * x - 3e-7
    assert line_fit_deviation_pct(x, y, 2e-6) == pytest.approx(0, abs=1e-9)


def test_one_bent_point_known_amount():
    # The middle point of nine sits at the mean x, so its residual is 8/9 of the bend
    x = np.arange(9) * 0.025
    y = 1e-5 * x + 1e-7
    y[4] += 0.09e-6
    assert line_fit_deviation_pct(x, y, 2e-6) == pytest.approx(4.0, rel=1e-9)


def test_bend_down_gives_same_magnitude():
    x = np.arange(9) * 0.025
    y = -1e-5 * x + 2e-6
    y[4] -= 0.09e-6
    assert line_fit_deviation_pct(x, y, 2e-6) == pytest.approx(4.0, rel=1e-9)


def test_full_scale_scales_result():
    x = np.arange(9) * 0.025
    y = 1e-5 * x
    y[4] += 0.09e-6
    assert line_fit_deviation_pct(x, y, 4e-6) == pytest.approx(2.0, rel=1e-9)


@pytest.mark.parametrize("up, down", [(0.05e-6, 0.12e-6), (0.12e-6, 0.05e-6)])
def test_picks_largest_either_sign_and_order(up, down):
    x = np.arange(9) * 0.025
    bends = np.zeros(9)
    bends[2] = up
    bends[6] = -down
    y = 1e-5 * x + bends
    expected = 100 * np.max(np.abs(expected_deviation(x, bends))) / 2e-6
    result = line_fit_deviation_pct(x, y, 2e-6)
    assert result == pytest.approx(expected, rel=1e-9)
    assert result > 100 * 0.8 * max(up, down) / 2e-6


def test_order_of_points_does_not_matter():
    x = np.arange(9) * 0.025
    y = 1e-5 * x
    y[1] += 0.03e-6
    y[7] -= 0.07e-6
    forward = line_fit_deviation_pct(x, y, 2e-6)
    backward = line_fit_deviation_pct(x[::-1], y[::-1], 2e-6)
    assert forward == pytest.approx(backward, rel=1e-12)


@pytest.mark.parametrize("x, y, full_scale", [
    ([0, 1], [0, 1], 1.0),
    ([0, 1, 2], [0, 1], 1.0),
    ([0, 1, 2], [0, float("nan"), 2], 1.0),
    ([0, float("inf"), 2], [0, 1, 2], 1.0),
    ([0, 1, 2], [0, 1, 2], 0.0),
    ([0, 1, 2], [0, 1, 2], -2e-6),
    ([0, 1, 2], [0, 1, 2], float("nan")),
    ([1, 1, 1], [0, 1, 2], 1.0),
])
def test_bad_input_raises(x, y, full_scale):
    with pytest.raises(ValueError):
        line_fit_deviation_pct(x, y, full_scale)


# Tagged lines

LOG = """
Circuit: linearity
linpoint 0.000000e+00 1.234e-06
Warning: some unrelated line 3 4
linpoint   2.5E-02\t-1.5e-7
 linpoint .05 2
linpoints 9 9
"""


def test_reads_tagged_lines_only():
    assert read_points(LOG, "linpoint", 2) == [(0.0, 1.234e-06), (0.025, -1.5e-07), (0.05, 2.0)]


@pytest.mark.parametrize("text", [
    "nothing here\n",
    "",
    "linpoints 1 2\n",
    "linpoint 1\n",
    "linpoint 1 2 3\n",
    "linpoint 1 abc\n",
    "linpoint 1 nan\n",
    "linpoint 1 inf\n",
    "linpoint 1 1_0\n",
    "linpoint 1 2\nlinpoint 1e-06 2,\n",
    "linpoint 1 2\nlinpoint 1e400 2\n",
])
def test_missing_or_garbled_raises(text):
    with pytest.raises(ValueError):
        read_points(text, "linpoint", 2)


# Post-script

def run_post(tmp_path, log_text=None, set_dir=True):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if set_dir:
        environment["SIGNOFF_DIR"] = str(tmp_path)
    if log_text is not None:
        (tmp_path / "run.log").write_text(log_text)
    return subprocess.run(
        [sys.executable, str(TOOLS / "linearity_post.py")],
        capture_output=True, text=True, env=environment, cwd=tmp_path,
    )


def test_post_prints_known_deviation(tmp_path):
    x = np.arange(9) * 0.025
    y = 1e-5 * x + 1e-7
    y[4] += 0.09e-6
    text = "".join(f"linpoint {a:.6e} {b:.9e} 5.330000e-01\n" for a, b in zip(x, y))
    result = run_post(tmp_path, "ngspice output\n" + text)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "dev_pct"
    assert float(value) == pytest.approx(4.0, abs=1e-3)


@pytest.mark.parametrize("log_text, set_dir", [
    ("linpoint 0 0 0.53\nlinpoint 1 1 0.53\nlinpoint 2 2 0.53\n", False),
    (None, True),
    ("linpoint 0 0 0.53\nlinpoint 0.1 1e-6 0.53\n", True),
    ("linpoint 0 0 0.53\nlinpoint 0.1 1e-6 0.53\nlinpoint 0.2 x 0.53\n", True),
    ("linpoint 0 0\nlinpoint 0.1 1e-6\nlinpoint 0.2 2e-6\n", True),
    ("no tagged lines\n", True),
])
def test_post_fails_on_bad_input(tmp_path, log_text, set_dir):
    result = run_post(tmp_path, log_text, set_dir)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()
