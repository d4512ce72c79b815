"""Synthetic frames: threshold spread, judged pixels and the committed files."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import make_frames  # noqa: E402


def test_threshold_sigma_is_the_readout_stack():
    # 5.856 mV um over sqrt(2.016 um2)
    assert make_frames.SIGMA_VT == pytest.approx(3.093e-3, rel=1e-3)
    spread = make_frames.thresholds(7)
    assert spread.shape == (40, 40)
    assert np.std(spread) == pytest.approx(make_frames.SIGMA_VT, rel=0.1)
    assert abs(np.mean(spread)) < 0.5e-3


def test_judged_marks_sit_away_from_the_threshold():
    light = np.array([[0.05, 0.08, 0.10, 0.12, 0.15]])
    assert list(make_frames.expected(light)[0]) == ["0", "-", "-", "-", "1"]


def test_ramp_spans_full_scale_in_row_order():
    ramp = make_frames.ramp_light()
    assert ramp[0, 0] == 0.0
    assert ramp[-1, -1] == pytest.approx(0.2)
    assert ramp[1, 0] > ramp[0, -1]


def test_wrong_shape_fails():
    with pytest.raises(ValueError):
        make_frames.frame_text("bad", np.zeros((40, 39)), np.zeros((40, 39)), 1)


def test_committed_frames_match_the_generator(tmp_path):
    make_frames.main(["--out", str(tmp_path)])
    for name in ("uniform", "ramp", "scene"):
        committed = (ROOT / "tests" / "cases" / f"frame_{name}.txt").read_text()
        assert (tmp_path / f"frame_{name}.txt").read_text() == committed
