import os
import random
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import model_bench as mb  # noqa: E402
from u0u1_fit import triode_current  # noqa: E402


# Deck text

def test_set_params_changes_one_assignment_only():
    text = "* title\n.param isample=5u d_start=0 d_step=0.5u\n.param d_end={d_start + 4*d_step}\n"
    result = mb.set_params(text, {"d_step": 1e-8, "isample": 5.25e-6})
    assert ".param isample=5.25e-06 d_start=0 d_step=1e-08\n" in result
    assert ".param d_end={d_start + 4*d_step}\n" in result


@pytest.mark.parametrize("text", [
    "* title\n.param isample=5u\n",
    "* title\n.param d_step=1n\n.param d_step=2n\n",
    "* title\n* .param d_step=1n\n",
    "* title\n.param d_step_long=1n\n",
])
def test_set_params_needs_exactly_one_definition(text):
    with pytest.raises(mb.BenchError):
        mb.set_params(text, {"d_step": 1e-8})


def test_templates_define_what_the_bench_sets():
    mb.set_params((mb.DECKS / "pixel.sp").read_text(), {"vx": 1.646})
    mb.set_params((mb.DECKS / "chain.sp").read_text(), {"isample": 5e-6, "d_start": 0, "d_step": 5e-7})
    mb.set_params((mb.DECKS / "decision.sp").read_text(), {
        "isample": 5e-6, "d_step": 1e-8, "iref_a": 5e-7, "iref_b": 1.5e-6,
        "center_a": 5e-7, "center_b": 1.5e-6})


def test_includes_are_inlined_and_paths_filled(tmp_path):
    (tmp_path / "a.inc").write_text("* a\n.include $ROOT/b.inc\nRa 1 0 1k\n")
    (tmp_path / "b.inc").write_text("* b\nRb 2 0 2k\n")
    deck = "* top\n.include $SIGNOFF_HEADER\n.include $ROOT/a.inc\nVx x 0 1\n"
    text = mb.prepare_deck(deck, tmp_path, "/h/header.spice", "/n/cells.spice")
    assert ".include /h/header.spice" in text
    assert text.index("Rb 2 0 2k") < text.index("Ra 1 0 1k") < text.index("Vx x 0 1")
    assert "$ROOT" not in text


def test_missing_include_fails(tmp_path):
    with pytest.raises(mb.BenchError):
        mb.prepare_deck("* top\n.include $ROOT/none.inc\n", tmp_path, "h", "n")


def test_header_goes_under_the_title():
    text = mb.with_header("* linearity\nVdd vdd 0 {vdd}\n", "/h.spice", "/c.spice")
    assert text.splitlines() == ["* linearity", ".include /h.spice", ".include /c.spice", "Vdd vdd 0 {vdd}"]
    with pytest.raises(mb.BenchError):
        mb.with_header("Vdd vdd 0 1\n", "/h.spice", "/c.spice")


# Lines and fits

def test_line_through_known_points():
    x = np.array([0, 0.5e-6, 1e-6, 1.5e-6, 2e-6])
    y = 0.98 * x + 6e-9
    y[1] += 4e-9
    # the 4 nA bump at 0.5 uA tilts the line by -0.5 uA * 4 nA / 2.5 uA^2 and lifts its mean by 0.8 nA
    line = mb.fit_line(x, y)
    assert line.slope == pytest.approx(0.9792, abs=1e-6)
    assert line.intercept == pytest.approx(7.6e-9, abs=1e-12)
    assert line.max_residual == pytest.approx(2.8e-9, abs=1e-12)


def test_line_keeps_a_negative_slope():
    line = mb.fit_line([1, 2, 3], [3, 1, -1])
    assert (line.slope, line.intercept) == pytest.approx((-2, 5))


@pytest.mark.parametrize("x, y", [
    ([1], [1]),
    ([1, 1, 1], [1, 2, 3]),
    ([1, 2, 3], [1, 2]),
    ([1, 2, np.nan], [1, 2, 3]),
])
def test_bad_line_input_fails(x, y):
    with pytest.raises(ValueError):
        mb.fit_line(x, y)


def test_pixel_fit_uses_the_x_level():
    vdd, vx = 1.8, 1.646
    pd = np.linspace(0.30, 0.58, 141)
    current = triode_current(vdd - pd, vdd - vx, 76e-6, 0.93, -0.26, 0.46)
    fit, max_error = mb.fit_pixel(pd, current, vdd, vx)
    assert fit.beta == pytest.approx(76e-6, rel=1e-5)
    assert fit.vt == pytest.approx(0.93, abs=1e-5)
    assert max_error < 1e-12
    assert mb.fit_pixel(pd, current, vdd, vdd - 0.15)[0].beta == pytest.approx(76e-6 * 1.027, rel=3e-3)
    with pytest.raises(ValueError):
        mb.fit_pixel(pd, current, vdd, vdd)


# Decisions

@pytest.mark.parametrize("level, bit", [(0.02, 0), (1.79, 1), (0.17, 0), (1.63, 1)])
def test_logic_level(level, bit):
    assert mb.logic_level(level, 1.8) == bit


@pytest.mark.parametrize("level", [0.9, 0.2, float("nan")])
def test_undecided_level_fails(level):
    with pytest.raises(ValueError):
        mb.logic_level(level, 1.8)


def test_flip_point_in_any_order():
    iout = [480e-9, 490e-9, 500e-9, 510e-9, 520e-9]
    decisions = [0, 0, 0, 1, 1]
    assert mb.flip_point(iout, decisions) == pytest.approx(505e-9)
    pairs = list(zip(iout, decisions))
    random.Random(3).shuffle(pairs)
    assert mb.flip_point(*zip(*pairs)) == pytest.approx(505e-9)
    assert mb.flip_point(iout[::-1], decisions[::-1]) == pytest.approx(505e-9)


@pytest.mark.parametrize("decisions", [
    [0, 0, 0, 0, 0],
    [1, 1, 1, 1, 1],
    [0, 1, 0, 1, 1],
    [1, 1, 0, 0, 0],
    [0, 0, 2, 1, 1],
    [0, 0, 1, 1],
])
def test_stair_without_a_clean_flip_fails(decisions):
    with pytest.raises(ValueError):
        mb.flip_point([480e-9, 490e-9, 500e-9, 510e-9, 520e-9], decisions)


def test_reset_node_capacitance_from_its_slope():
    iout = np.linspace(400e-9, 600e-9, 21)
    r_rise = 0.2 - (iout - 300e-9) * 30e-9 / 80e-15
    assert mb.reset_node_capacitance(iout, r_rise, 30e-9, 500e-9) == pytest.approx(80e-15, rel=1e-9)
    with pytest.raises(ValueError):
        mb.reset_node_capacitance(iout, -r_rise, 30e-9, 500e-9)
    with pytest.raises(ValueError):
        mb.reset_node_capacitance(iout, r_rise, 30e-9, 900e-9)


# Comparison

def test_agreement_picks_the_worst_either_way():
    model = np.array([1.00e-6, 1.50e-6, 2.00e-6])
    assert mb.agreement(model, [1.01e-6, 1.50e-6, 1.95e-6]) == pytest.approx((2.5, 2))
    assert mb.agreement(model, [0.95e-6, 1.50e-6, 2.01e-6]) == pytest.approx((2.5, 0))
    assert mb.agreement([1.01e-6, 1.50e-6, 1.95e-6], model) == pytest.approx((2.5, 2))


@pytest.mark.parametrize("model, transistor", [
    ([1e-6, 2e-6], [1e-6]),
    ([], []),
    ([1e-6, float("nan")], [1e-6, 2e-6]),
])
def test_bad_comparison_fails(model, transistor):
    with pytest.raises(ValueError):
        mb.agreement(model, transistor)


# Logs

CHAIN = "".join(f"chainpoint {cycle} {cycle * 0.49e-6:.6e} 1.64596\n" for cycle in range(1, 6))


def test_chain_log():
    iout, x_level = mb.parse_chain("Circuit: chain\n" + CHAIN)
    assert iout[4] == pytest.approx(2.45e-6)
    assert np.all(x_level == 1.64596)


@pytest.mark.parametrize("text", [
    CHAIN.replace("chainpoint 3", "chainpoint 7"),
    CHAIN.replace("chainpoint 5 2.450000e-06 1.64596\n", ""),
    CHAIN.replace("1.64596\nchainpoint 2", "\nchainpoint 2"),
    CHAIN.replace("chainpoint 4 1.960000e-06", "chainpoint 4 1.96e-06x"),
])
def test_garbled_chain_log_fails(text):
    with pytest.raises(ValueError):
        mb.parse_chain(text)


def stair_text(skip=None):
    lines = []
    for run in range(mb.STAIR_PASSES):
        for cycle in range(1, mb.STAIR_CYCLES + 1):
            if (run, cycle) != skip:
                lines.append(f"stairpoint {run} {cycle} 5.0e-07 1.8 1.25 1.26\n")
    return "".join(lines)


def test_stair_log():
    assert mb.parse_stair(stair_text()).shape == (mb.STAIR_PASSES * mb.STAIR_CYCLES, 6)
    with pytest.raises(ValueError):
        mb.parse_stair(stair_text(skip=(2, 5)))
    with pytest.raises(ValueError):
        mb.parse_stair(stair_text().replace("stairpoint 3 4 5.0e-07 1.8", "stairpoint 3 4 5.0e-07"))


LINEARITY = "".join(f"linpoint {0.025 * k:.6g} {k * 0.28e-6:.6g} 0.5333\n" for k in range(1, 9))


def test_linearity_log():
    pd_rst, pd_int, icds = mb.parse_linearity(LINEARITY)
    assert pd_int[7] == pytest.approx(0.3333)
    assert pd_rst[0] == pytest.approx(0.5333)
    assert icds[7] == pytest.approx(2.24e-6)


@pytest.mark.parametrize("text", [
    LINEARITY.replace("linpoint 0.2 2.24e-06 0.5333\n", ""),
    "".join(line.rsplit(" ", 1)[0] + "\n" for line in LINEARITY.splitlines()),
    LINEARITY + "linpoint 0.225 2.5e-06 0.5333\n",
])
def test_garbled_linearity_log_fails(text):
    with pytest.raises(ValueError):
        mb.parse_linearity(text)


def test_transfer_log_count():
    text = "transfer 0.533300 0.333300 2.244e-06\n"
    assert mb.parse_transfer(text, 1)[0, 2] == pytest.approx(2.244e-6)
    with pytest.raises(ValueError):
        mb.parse_transfer(text, 2)


# Parameter file

VALUES = {"vdd": 1.8, "vref": 1.646, "vrst": 0.55, "beta": 7.6e-5, "vt": 0.928, "u0": -0.26,
          "u1": 0.46, "copy_gain": 0.987, "i_inj": 4.4e-9, "th_gain": 1.003, "c_r": 8.5e-14,
          "v_latch": -1.2e-3}


def test_params_file_round_trip():
    text = mb.params_text(VALUES, "tt")
    lines = text.splitlines()
    assert lines[0].startswith("# Generated by tools/model_bench.py")
    assert "make model-params" in lines[0]
    rows = [line.split() for line in lines if not line.startswith("#")]
    assert [row[0] for row in rows] == list(mb.PARAM_NAMES)
    assert {row[0]: float(row[1]) for row in rows} == VALUES
    assert "make model-params" not in mb.params_text(VALUES, "ss_hot")


@pytest.mark.parametrize("change", [{"c_r": float("nan")}, {"v_latch": None}])
def test_params_file_needs_every_finite_value(change):
    values = dict(VALUES)
    for name, value in change.items():
        if value is None:
            del values[name]
        else:
            values[name] = value
    with pytest.raises(mb.BenchError):
        mb.params_text(values, "tt")


def test_command_fails_without_its_environment(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "model_bench.py")],
                            capture_output=True, text=True, env=environment, cwd=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


def test_frame_figures_are_read_once_each():
    text = "image ..##\nmean_na = 1174.5\nfpn_pct = 0.1094\n"
    assert mb.parse_frame(text, ["fpn_pct"]) == {"fpn_pct": 0.1094}
    with pytest.raises(mb.BenchError):
        mb.parse_frame(text, ["linearity_pct"])
    with pytest.raises(mb.BenchError):
        mb.parse_frame(text + "fpn_pct = 0.2\n", ["fpn_pct"])
