import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import gmid  # noqa: E402
import spice_run  # noqa: E402

THERMAL_VOLTAGE = 0.025852


def square_law(vgs, vt=0.5, k=200e-6, ratio=4.0):
    return k / 2 * ratio * (vgs - vt) ** 2


# Finite differences

def test_exponential_gives_constant_gm_id():
    vgs = np.arange(0.1, 0.4, 0.005)
    slope = 1 / (1.3 * THERMAL_VOLTAGE)
    current = 1e-12 * np.exp(slope * vgs)
    gm_id = gmid.derivative(vgs, current) / current
    assert gm_id == pytest.approx(np.full_like(vgs, slope), rel=1e-2)


def test_square_law_gives_two_over_overdrive():
    vgs = np.arange(0.6, 1.8, 0.005)
    gm_id = gmid.derivative(vgs, square_law(vgs)) / square_law(vgs)
    assert gm_id == pytest.approx(2 / (vgs - 0.5), rel=1e-9)


@pytest.mark.parametrize("x, y", [
    ([0, 1], [0, 1]),
    ([0, 1, 2], [0, 1]),
    ([0, 2, 1], [0, 1, 2]),
    ([2, 1, 0], [0, 1, 2]),
])
def test_derivative_bad_input_raises(x, y):
    with pytest.raises(ValueError):
        gmid.derivative(x, y)


# Device table

def test_device_table_known_square_law():
    vgs = np.arange(0.6, 1.8, 0.005)
    current = square_law(vgs)
    lam, delta = 0.2, 0.01
    table = gmid.device_table(
        vgs, current, current * (1 - lam * delta), current * (1 + lam * delta),
        width=2.0, length=0.5, delta_vds=delta,
        cgg=np.full_like(vgs, -3e-15), vdsat=-(vgs - 0.5), vth=np.full_like(vgs, -0.5),
    )
    overdrive = vgs - 0.5
    assert table["gm_id_per_v"] == pytest.approx(2 / overdrive, rel=1e-9)
    assert table["id_per_sq_a"] == pytest.approx(current / 4, rel=1e-12)
    assert table["gds_s"] == pytest.approx(lam * current, rel=1e-9)
    assert table["gm_gds"] == pytest.approx(2 / (lam * overdrive), rel=1e-9)
    assert table["ft_hz"] == pytest.approx(table["gm_s"] / (2 * np.pi * 3e-15), rel=1e-12)
    assert np.all(table["vdsat_v"] > 0) and np.all(table["vth_v"] == 0.5)


def test_device_table_rejects_zero_current():
    vgs = np.arange(0.5, 1.0, 0.1)
    current = square_law(vgs)
    with pytest.raises(ValueError):
        gmid.device_table(vgs, current, current, current, 2.0, 0.5, 0.01,
                          np.ones(5), np.ones(5), np.ones(5))


# Density at a given gm/ID

def test_density_square_law_known_answer():
    vgs = np.arange(0.51, 1.8, 0.005)
    current = square_law(vgs)
    gm_id = gmid.derivative(vgs, current) / current
    density = current / 4
    # gm/ID = 10 at 0.2 V overdrive: k/2 (0.2)^2 = 4 uA per square
    assert gmid.density_at_gm_id(gm_id, density, 10) == pytest.approx(4e-6, rel=2e-3)
    assert gmid.density_at_gm_id(gm_id, density, 5) == pytest.approx(16e-6, rel=2e-3)


def hump_curve():
    log_density = np.linspace(-12, -4, 801)
    gm_id = np.where(log_density < -10, 25.0, 14.0)
    gm_id = np.where((log_density >= -8) & (log_density < -7), 16.0, gm_id)
    falling = log_density >= -7
    gm_id[falling] = 16 - 14 * (log_density[falling] + 7) / 3
    return gm_id, 10**log_density


def test_density_takes_strong_inversion_crossing():
    gm_id, density = hump_curve()
    # 15 is crossed twice above the floor, rising near 1e-8 and falling above 1e-7
    assert gmid.density_at_gm_id(gm_id, density, 15) == pytest.approx(10 ** (-7 + 3 / 14), rel=1e-9)
    assert gmid.density_at_gm_id(gm_id, density, 10) == pytest.approx(10 ** (-7 + 18 / 14), rel=1e-9)


def test_density_ignores_leakage_region():
    gm_id, density = hump_curve()
    assert np.isnan(gmid.density_at_gm_id(gm_id, density, 20))
    assert gmid.density_at_gm_id(gm_id, density, 20, floor=1e-12) == pytest.approx(1e-10, rel=0.05)


def test_density_out_of_range_is_nan():
    gm_id, density = hump_curve()
    assert np.isnan(gmid.density_at_gm_id(gm_id, density, 1))
    assert np.isnan(gmid.density_at_gm_id(gm_id, density, 30))


@pytest.mark.parametrize("gm_id, density", [
    ([10, 5], [1e-6]),
    ([10, np.nan, 5], [1e-7, 1e-6, 1e-5]),
    ([10, 8, 5], [1e-7, -1e-6, 1e-5]),
    ([10, 8, 5], [1e-5, 1e-6, 1e-7]),
])
def test_density_bad_input_raises(gm_id, density):
    with pytest.raises(ValueError):
        gmid.density_at_gm_id(gm_id, density, 7)


# Terminal against channel current

def test_op_current_check():
    table = {"id_a": np.array([1e-12, 1e-6, 1e-4])}
    gmid.check_op_current(table, [5e-12, 1.005e-6, -1.0e-4], "ok")
    with pytest.raises(ValueError):
        gmid.check_op_current(table, [1e-12, 1.02e-6, 1e-4], "off by 2%")
    with pytest.raises(ValueError):
        gmid.check_op_current(table, [1e-12, 0.5e-6, 1e-4], "half")
    with pytest.raises(ValueError):
        gmid.check_op_current(table, [1e-12, 1e-12, 1e-12], "nothing above 1 nA")


# Simulator output

def test_read_table(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" v-sweep vds1#branch \n 0.0 -1.5e-12 \n 5.0e-03 -2.0e-12 \n")
    table = spice_run.read_table(path)
    assert list(table) == ["v-sweep", "vds1#branch"]
    assert table["vds1#branch"] == pytest.approx([-1.5e-12, -2.0e-12])


@pytest.mark.parametrize("text", [
    None,
    "",
    " v-sweep a \n",
    " v-sweep a \n 0 1 \n 1 x \n",
    " v-sweep a \n 0 1 \n 1 \n",
    " v-sweep a \n 0 nan \n",
])
def test_read_table_bad_file_raises(tmp_path, text):
    path = tmp_path / "out.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(spice_run.SpiceError):
        spice_run.read_table(path)


def test_unknown_corner_raises():
    with pytest.raises(ValueError):
        spice_run.corner("typical")
