import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

TOOLS = Path(__file__).resolve().parents[1] / "tools"
sys.path.insert(0, str(TOOLS))

import datasheet_plots as plots  # noqa: E402

LINPOINTS = "linpoint 0.025 3.0E-07\nlinpoint 0.05 6.0E-07\nlinpoint 0.075 9.0E-07\n"
EIGHT_LINPOINTS = "".join(f"linpoint {0.025 * level} {1.2e-5 * 0.025 * level - 1e-9 * level ** 2}\n" for level in range(1, 9))


# Linpoint lines

def test_linpoints_two_columns():
    swing, current = plots.read_linpoints("noise\n" + LINPOINTS + "done\n")
    assert swing.tolist() == [0.025, 0.05, 0.075]
    assert current.tolist() == [3e-7, 6e-7, 9e-7]


def test_linpoints_third_column_is_ignored():
    text = "linpoint 0.025 3.0E-07 0.53\nlinpoint 0.05 6.0E-07 0.53\nlinpoint 0.075 9.0E-07 0.53\n"
    swing, current = plots.read_linpoints(text)
    assert swing.tolist() == [0.025, 0.05, 0.075]
    assert current.tolist() == [3e-7, 6e-7, 9e-7]


@pytest.mark.parametrize("text", [
    "",
    "linpoint 0.025 3.0E-07\nlinpoint 0.05 6.0E-07 0.53\n",
    "linpoint 0.025 abc\n",
    "linpoint 0.025\n",
    "linpoint 0.025 3e-7 0.5 0.5\n",
])
def test_linpoints_garbled_fail(text):
    with pytest.raises(ValueError):
        plots.read_linpoints(text)


# Residuals

def test_residuals_of_a_line_are_zero():
    swing = np.linspace(0.025, 0.2, 8)
    assert np.allclose(plots.residuals_pct(swing, 1e-5 * swing + 1e-8), 0, atol=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_residual_of_one_bent_point(sign):
    # the middle of nine points sits at the mean swing, so it keeps 8/9 of its bend and the others lose 1/9 each
    swing = np.arange(9) * 0.025
    current = 1e-5 * swing + 1e-7
    current[4] += sign * 0.09e-6
    residual = plots.residuals_pct(swing, current)
    assert residual[4] == pytest.approx(sign * 4.0, rel=1e-9)
    assert residual[0] == pytest.approx(-sign * 0.5, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_residual_either_order(order):
    swing = np.array([0.05, 0.1, 0.15, 0.2])[::order]
    residual = np.array([0.4, -0.9, 0.8, 0.1])[::order]
    assert plots.largest_residual(swing, residual) == (0.1, -0.9)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_positive_residual_either_order(order):
    swing = np.array([0.05, 0.1, 0.15])[::order]
    residual = np.array([-0.7, 0.2, 1.1])[::order]
    assert plots.largest_residual(swing, residual) == (0.15, 1.1)


def test_largest_residual_empty_fails():
    with pytest.raises(ValueError):
        plots.largest_residual([], [])


# Run-log figures

def test_figure_known_value():
    text = "s_mc = 8.3e-07 from= 5e-07\noffset_na = -2.4877\ndecide_ok = 1\n"
    assert plots.read_figure(text, "offset_na") == -2.4877


@pytest.mark.parametrize("text", [
    "decide_ok = 1\n",
    "offset_na = 1\noffset_na = 2\n",
    "offset_na = nan\n",
    "offset_na = 1.2.3\n",
])
def test_figure_missing_or_garbled_fails(text):
    with pytest.raises(ValueError):
        plots.read_figure(text, "offset_na")


def test_signoff_value(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      "offset_sigma,\"tt, sigma of 40 samples\",13.8,nA,schematic\n"
                      "offset_sigma,\"ff_cold temp=85.0 vdd=1.62, sigma of 40 samples\",11.9,nA,schematic\n"
                      "offset_sigma,\"ff_cold, sigma of 40 samples\",17.5,nA,schematic\n")
    assert plots.read_signoff_value(values, "offset_sigma", "ff_cold") == 17.5
    with pytest.raises(ValueError):
        plots.read_signoff_value(values, "offset_sigma", "ss_hot")


# Mismatch samples

def write_samples(root, corner, offsets):
    for number, offset in offsets.items():
        folder = root / "spec" / "mc" / f"{corner}_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"pixel_diff_na = 833.5\noffset_na = {offset}\ndecide_ok = 1\n")


def test_offsets_in_sample_order(tmp_path):
    offsets = {number: float(number) for number in range(1, 12)}
    write_samples(tmp_path, "ff_cold", offsets)
    write_samples(tmp_path, "tt", {1: 99.0})
    assert plots.read_offsets(tmp_path, "ff_cold", 11).tolist() == [float(n) for n in range(1, 12)]


def test_offsets_missing_sample_fails(tmp_path):
    write_samples(tmp_path, "ff_cold", {1: 1.0, 2: 2.0, 4: 4.0})
    with pytest.raises(ValueError):
        plots.read_offsets(tmp_path, "ff_cold", 4)


def test_offsets_extra_sample_fails(tmp_path):
    write_samples(tmp_path, "ff_cold", {1: 1.0, 2: 2.0, 3: 3.0})
    with pytest.raises(ValueError):
        plots.read_offsets(tmp_path, "ff_cold", 2)


def test_offsets_garbled_log_fails(tmp_path):
    write_samples(tmp_path, "ff_cold", {1: 1.0, 2: "-"})
    with pytest.raises(ValueError):
        plots.read_offsets(tmp_path, "ff_cold", 2)


def test_offset_statistics_known_answer():
    # squares about the mean add to 100, so sigma is 5 over n - 1 and not sqrt(20) over n
    mean, sigma = plots.offset_statistics([-3.0, -1.0, 1.0, 3.0, 10.0])
    assert mean == pytest.approx(2.0)
    assert sigma == pytest.approx(5.0)


def test_offset_statistics_one_sample_fails():
    with pytest.raises(ValueError):
        plots.offset_statistics([1.0])


# Settle waveform

def write_wave(path, rows):
    path.write_text("".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in rows))


def test_wave_known_columns(tmp_path):
    wave = tmp_path / "settle_wave.txt"
    write_wave(wave, [[0, 1e-6, 0, 0.37], [1e-9, 2e-6, 1e-9, 0.36], [2e-9, 3e-6, 2e-9, 0.35]])
    time, (iout, pd) = plots.read_wave(wave, 2)
    assert time.tolist() == [0, 1e-9, 2e-9]
    assert iout.tolist() == [1e-6, 2e-6, 3e-6]
    assert pd.tolist() == [0.37, 0.36, 0.35]


@pytest.mark.parametrize("rows", [
    [[0, 1e-6, 0], [1e-9, 2e-6, 1e-9]],
    [[0, 1e-6, 0, 0.37], [1e-9, 2e-6, 2e-9, 0.36]],
    [[0, 1e-6, 0, 0.37], [0, 2e-6, 0, 0.36]],
])
def test_wave_garbled_fails(tmp_path, rows):
    wave = tmp_path / "settle_wave.txt"
    write_wave(wave, rows)
    with pytest.raises(ValueError):
        plots.read_wave(wave, 2)


def test_wave_text_fails(tmp_path):
    wave = tmp_path / "settle_wave.txt"
    wave.write_text("0 1e-6 0 abc\n1e-9 2e-6 1e-9 0.3\n")
    with pytest.raises(ValueError):
        plots.read_wave(wave, 2)


def test_strobe_times_known_answer():
    times = plots.strobe_times(80e-9, 15.625e-9, 1.09e-6)
    assert times == pytest.approx([314.375e-9, 564.375e-9, 814.375e-9, 1064.375e-9], rel=1e-12)


# Model frame

def write_frame(path, skip=None, repeat=False, header="row,column,swing_v,iout_a,q"):
    lines = [header]
    for row in range(40):
        for column in range(40):
            if (row, column) == skip:
                continue
            lines.append(f"{row},{column},0.1,{1e-6 + row * 1e-9 + column * 1e-11:.6e},1")
    if repeat:
        lines.append("3,4,0.1,1e-6,1")
    path.write_text("\n".join(lines) + "\n")


def test_frame_rows_and_columns(tmp_path):
    csv = tmp_path / "frame_uniform.csv"
    write_frame(csv)
    frame = plots.read_frame(csv)
    assert frame.shape == (40, 40)
    assert frame[3, 7] == pytest.approx(1e-6 + 3e-9 + 7e-11)
    assert frame[7, 3] == pytest.approx(1e-6 + 7e-9 + 3e-11)


@pytest.mark.parametrize("options", [
    {"skip": (5, 6)},
    {"repeat": True},
    {"header": "row,column,iout_a"},
])
def test_frame_incomplete_fails(tmp_path, options):
    csv = tmp_path / "frame_uniform.csv"
    write_frame(csv, **options)
    with pytest.raises(ValueError):
        plots.read_frame(csv)


@pytest.mark.parametrize("line", ["40,0,0.1,1e-6,1", "0,0,0.1,x,1", "0,0,0.1"])
def test_frame_garbled_line_fails(tmp_path, line):
    csv = tmp_path / "frame_uniform.csv"
    write_frame(csv, skip=(0, 0))
    csv.write_text(csv.read_text() + line + "\n")
    with pytest.raises(ValueError):
        plots.read_frame(csv)


def test_frame_plot_written(tmp_path):
    csv = tmp_path / "frame_uniform.csv"
    write_frame(csv)
    plots.main(["--frame", str(csv), "--out", str(tmp_path / "img")])
    from PIL import Image
    with Image.open(tmp_path / "img" / "datasheet_fpn.png") as image:
        assert image.size == (640, 400)
        assert "model" in image.info["Description"]


# Runs

def test_netlist_source(tmp_path):
    (tmp_path / "netlists").mkdir()
    with pytest.raises(ValueError):
        plots.netlist_source(tmp_path)
    (tmp_path / "netlists" / "core.schematic.spice").write_text("* core\n")
    assert plots.netlist_source(tmp_path) == "schematic"
    (tmp_path / "netlists" / "core.spice").write_text("* core, extracted by Magic\n")
    assert plots.netlist_source(tmp_path) == "extracted core"


def test_linearity_plots_written(tmp_path):
    run = tmp_path / "run"
    (run / "netlists").mkdir(parents=True)
    (run / "netlists" / "core.spice").write_text("* core, extracted by Magic\n")
    for corner in plots.CORNERS:
        folder = run / "spec" / "linearity" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(EIGHT_LINPOINTS)
    plots.main(["--linearity", str(run), "--out", str(tmp_path / "img")])
    assert (tmp_path / "img" / "datasheet_transfer.png").stat().st_size > 1000
    assert (tmp_path / "img" / "datasheet_linearity.png").stat().st_size > 1000


def test_linearity_short_run_fails(tmp_path):
    for corner in plots.CORNERS:
        folder = tmp_path / "spec" / "linearity" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(LINPOINTS)
    with pytest.raises(ValueError):
        plots.read_linearity(tmp_path)


def test_linearity_missing_corner_fails(tmp_path):
    folder = tmp_path / "spec" / "linearity" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(LINPOINTS)
    with pytest.raises(ValueError):
        plots.main(["--linearity", str(tmp_path), "--out", str(tmp_path / "img")])


def test_missing_run_exits_non_zero(tmp_path):
    done = subprocess.run([sys.executable, str(TOOLS / "datasheet_plots.py"), "--settle", str(tmp_path / "none"),
                           "--out", str(tmp_path / "img")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "datasheet_plots" in done.stderr
