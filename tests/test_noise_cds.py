import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

TOOLS = Path(__file__).resolve().parents[1] / "tools"
sys.path.insert(0, str(TOOLS))

import noise_cds  # noqa: E402
from noise_cds import SpectrumError, cds_power, largest, read_spectra  # noqa: E402

BOLTZMANN = 1.380649e-23
TSLOT = 15.625e-9
INTERVAL = 8 * TSLOT
WINDOW = 2 * TSLOT
FREQUENCY = np.logspace(0, 12, 12 * 100 + 1)

MEMORY = "onoise.m.xcol.xcore.xmem.xm1.msky130_fd_pr__nfet_01v8"
SINK = "onoise.m.xcol.xcore.xvg.xna.msky130_fd_pr__nfet_01v8"


def bump(frequency, centre, width):
    """Amplitude with a Gaussian power bump in log frequency, unit amplitude at its centre."""
    return np.exp(-np.log(frequency / centre) ** 2 / (4 * width**2))


def rc_density(frequency, resistance, capacitance, kelvin=300.0):
    corner = 1 / (2 * math.pi * resistance * capacitance)
    return np.sqrt(4 * BOLTZMANN * kelvin * resistance / (1 + (frequency / corner) ** 2))


def write_spectra(path, frequency, columns, total=True):
    columns = dict(columns)
    if total:
        columns["onoise_spectrum"] = np.sqrt(sum(values**2 for values in columns.values()))
    names = ["frequency", "frequency"] + list(columns)
    lines = [" ".join(names)]
    for index, value in enumerate(frequency):
        row = [value, value] + [columns[name][index] for name in columns]
        lines.append(" ".join(f"{number:.9e}" for number in row))
    Path(path).write_text("\n".join(lines) + "\n")


def write_case(directory, sample, read, frequency=FREQUENCY, zr=None, figures=None):
    """A noise bench run folder: its log figures and the three spectrum files."""
    directory = Path(directory)
    values = {
        "tslot_ns": TSLOT * 1e9,
        "read_zr_ohm": 30e3,
        "read_vg_to_r_ohm": 30e3 * 80e-6,
        "read_pd_to_r_ohm": 30e3 * 12e-6,
        "sample_pd_to_vg": 0.15,
        "reset_pd_noise_uv": 0.0,
    }
    values.update(figures or {})
    (directory / "run.log").write_text("".join(f"{name} = {value:.9g}\n" for name, value in values.items()))
    write_spectra(directory / "noise_sample.txt", frequency, sample)
    write_spectra(directory / "noise_read.txt", frequency, read)
    impedance = np.full(len(frequency), 30e3) if zr is None else zr
    write_spectra(directory / "noise_zr.txt", frequency, {"zr": impedance}, total=False)


def run_post(directory):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    return subprocess.run(
        [sys.executable, str(TOOLS / "noise_cds.py")], env=environment, capture_output=True, text=True
    )


def figure(output, name):
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise AssertionError(f"no {name} in {output!r}")


def first_device(output):
    lines = output.splitlines()
    return lines[lines.index("largest devices (nA rms):") + 1].split()


# One state only

def test_white_through_rc_in_sample_only_gives_ktc():
    resistance, capacitance = 10e3, 1e-12
    held = rc_density(FREQUENCY, resistance, capacitance)
    power, held_power, live_power = cds_power(FREQUENCY, held, np.zeros_like(held), INTERVAL, WINDOW)
    assert held_power == pytest.approx(BOLTZMANN * 300 / capacitance, rel=0.01)
    assert power == pytest.approx(held_power, rel=1e-9)
    assert live_power == 0


def test_lorentzian_in_read_only_without_window():
    level, corner = 2e-24, 3e6
    live = np.sqrt(level / (1 + (FREQUENCY / corner) ** 2))
    power, _, _ = cds_power(FREQUENCY, np.zeros_like(live), live, INTERVAL, 1e-15)
    assert power == pytest.approx(level * math.pi * corner / 2, rel=0.01)


def test_ktc_through_the_whole_post(tmp_path):
    capacitance = 0.8e-12
    held = rc_density(FREQUENCY, 5e3, capacitance)
    write_case(tmp_path, {MEMORY: held}, {MEMORY: np.full(len(held), 1e-30)})
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    expected = math.sqrt(BOLTZMANN * 300 / capacitance) * 80e-6 * 1e9
    assert figure(result.stdout, "noise_na") == pytest.approx(expected, rel=0.01)


def test_reset_noise_adds_both_pixel_transfers(tmp_path):
    quiet = np.full(len(FREQUENCY), 1e-30)
    write_case(tmp_path, {MEMORY: quiet}, {MEMORY: quiet}, figures={"reset_pd_noise_uv": 500.0})
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    sample_gain, read_gain = 0.15 * 80e-6, 12e-6
    expected = 500e-6 * math.hypot(sample_gain, read_gain) * 1e9
    assert figure(result.stdout, "noise_reset_na") == pytest.approx(expected, rel=1e-3)
    assert figure(result.stdout, "noise_na") == pytest.approx(expected, rel=1e-3)


# Window

def test_white_read_noise_through_window():
    level = 1e-24
    live = np.full(len(FREQUENCY), math.sqrt(level))
    power, _, live_power = cds_power(FREQUENCY, np.zeros_like(live), live, INTERVAL, WINDOW)
    assert live_power == pytest.approx(level / (2 * WINDOW), rel=0.01)
    assert power == pytest.approx(live_power, rel=1e-9)


def test_window_null_at_its_inverse_length():
    frequency = np.logspace(3, 10, 7 * 400 + 1)
    live = bump(frequency, 1 / WINDOW, 0.01)
    _, _, at_null = cds_power(frequency, np.zeros_like(live), live, INTERVAL, WINDOW)
    _, _, unweighted = cds_power(frequency, np.zeros_like(live), live, INTERVAL, 1e-15)
    assert at_null < 1e-3 * unweighted


# Both states

def test_common_source_cancels_at_low_frequency():
    frequency = np.logspace(2, 9, 7 * 400 + 1)
    common = bump(frequency, 10e3, 0.1)
    power, held_power, live_power = cds_power(frequency, common, common, INTERVAL, 1e-15)
    assert power < 1e-3 * (held_power + live_power)


def test_common_source_doubles_near_half_the_inverse_interval():
    frequency = np.logspace(3, 9, 6 * 2000 + 1)
    centre = 1 / (2 * INTERVAL)
    common = bump(frequency, centre, 0.02)
    power, held_power, live_power = cds_power(frequency, common, common, INTERVAL, 1e-15)
    assert power / (held_power + live_power) == pytest.approx(2, rel=0.02)


def test_common_source_with_window_at_half_the_inverse_interval():
    frequency = np.logspace(3, 9, 6 * 2000 + 1)
    centre = 1 / (2 * INTERVAL)
    common = bump(frequency, centre, 0.02)
    weight = math.sin(math.pi * centre * WINDOW) / (math.pi * centre * WINDOW)
    power, held_power, live_power = cds_power(frequency, common, common, INTERVAL, WINDOW)
    assert live_power / held_power == pytest.approx(weight**2, rel=0.01)
    assert power / held_power == pytest.approx((1 + weight) ** 2, rel=0.02)


def test_post_takes_the_interval_from_the_slot(tmp_path):
    # a source shared at 1/(2T) adds in amplitude, with the read copy through the window
    frequency = np.logspace(3, 9, 6 * 2000 + 1)
    centre = 1 / (2 * INTERVAL)
    sample = 1e-9 * bump(frequency, centre, 0.02)
    write_case(tmp_path, {MEMORY: sample}, {MEMORY: sample * 80e-6 * 30e3}, frequency=frequency)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    weight = math.sin(math.pi * centre * WINDOW) / (math.pi * centre * WINDOW)
    ratio = figure(result.stdout, "noise_na") / figure(result.stdout, "noise_held_na")
    assert ratio == pytest.approx(1 + weight, rel=0.01)


# Largest contributor

@pytest.mark.parametrize("first, second", [(1.0, 3.0), (3.0, 1.0)])
def test_largest_picks_the_larger_either_order(first, second):
    shares = {"first": first, "second": second}
    assert largest(shares, 1)[0][0] == ("second" if second > first else "first")
    assert [name for name, _ in largest(shares, 2)] == sorted(shares, key=shares.get, reverse=True)


@pytest.mark.parametrize("memory_level, sink_level", [(1e-16, 4e-16), (4e-16, 1e-16)])
def test_post_names_the_larger_device_either_order(tmp_path, memory_level, sink_level):
    memory = np.sqrt(memory_level / (1 + (FREQUENCY / 1e7) ** 2))
    sink = np.sqrt(sink_level / (1 + (FREQUENCY / 1e7) ** 2))
    quiet = np.full(len(memory), 1e-30)
    write_case(tmp_path, {MEMORY: memory, SINK: sink}, {MEMORY: quiet, SINK: quiet})
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    name, share = first_device(result.stdout)[:2]
    larger = max(memory_level, sink_level) * 80e-6**2
    assert name == ("xcol.xcore.xvg.xna" if sink_level > memory_level else "xcol.xcore.xmem.xm1")
    assert float(share) == pytest.approx(math.sqrt(larger * math.pi * 1e7 / 2) * 1e9, rel=0.01)


# Generators and devices

def test_generators_are_the_finest_columns():
    names = ["frequency", "inoise_spectrum", "onoise_spectrum", MEMORY, MEMORY + ".id", MEMORY + ".1overf",
             "onoise_rsmp", "onoise_rsmp_thermal", "onoise_rsmp_1overf"]
    assert noise_cds.generators(names) == sorted(
        [MEMORY + ".id", MEMORY + ".1overf", "onoise_rsmp_thermal", "onoise_rsmp_1overf"])


@pytest.mark.parametrize("name, device", [
    (MEMORY + ".id", "xcol.xcore.xmem.xm1"),
    ("onoise_r.xcol.xcore.xmem.xrj.rbody_thermal", "xcol.xcore.xmem.xrj"),
    ("onoise_d.xcol.xrow0.xd1.dsky130_fd_pr__diode_pw2nd_05v5_id", "xcol.xrow0.xd1"),
    ("onoise_rsmp_thermal", "rsmp"),
])
def test_device_of(name, device):
    assert noise_cds.device_of(name) == device


# Broken input

def test_missing_file_fails(tmp_path):
    write_case(tmp_path, {MEMORY: np.ones(len(FREQUENCY))}, {MEMORY: np.ones(len(FREQUENCY))})
    (tmp_path / "noise_read.txt").unlink()
    with pytest.raises(SpectrumError, match="missing"):
        noise_cds.combine(tmp_path)
    assert run_post(tmp_path).returncode != 0


def test_missing_column_fails(tmp_path):
    level = np.full(len(FREQUENCY), 1e-12)
    write_case(tmp_path, {MEMORY: level, SINK: level}, {MEMORY: level})
    with pytest.raises(SpectrumError, match="differ"):
        noise_cds.combine(tmp_path)
    assert run_post(tmp_path).returncode != 0


def test_generator_missing_from_both_states_fails(tmp_path):
    level = np.full(len(FREQUENCY), 1e-12)
    write_case(tmp_path, {MEMORY: level, SINK: level}, {MEMORY: level, SINK: level})
    for name in ("noise_sample.txt", "noise_read.txt"):
        path = tmp_path / name
        rows = [line.split() for line in path.read_text().splitlines()]
        drop = rows[0].index(SINK)
        path.write_text("".join(" ".join(row[:drop] + row[drop + 1:]) + "\n" for row in rows))
    with pytest.raises(SpectrumError, match="add up"):
        noise_cds.combine(tmp_path)
    assert run_post(tmp_path).returncode != 0


def test_missing_impedance_column_fails(tmp_path):
    level = np.full(len(FREQUENCY), 1e-12)
    write_case(tmp_path, {MEMORY: level}, {MEMORY: level})
    write_spectra(tmp_path / "noise_zr.txt", FREQUENCY, {"other": np.ones(len(FREQUENCY))}, total=False)
    assert run_post(tmp_path).returncode != 0


def test_non_numeric_value_fails(tmp_path):
    level = np.full(len(FREQUENCY), 1e-12)
    write_case(tmp_path, {MEMORY: level}, {MEMORY: level})
    path = tmp_path / "noise_sample.txt"
    lines = path.read_text().splitlines()
    words = lines[5].split()
    words[2] = "nan(ind)"
    lines[5] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SpectrumError):
        read_spectra(path)
    assert run_post(tmp_path).returncode != 0


def test_not_finite_value_fails(tmp_path):
    level = np.full(len(FREQUENCY), 1e-12)
    level[7] = np.inf
    write_spectra(tmp_path / "spectrum.txt", FREQUENCY, {MEMORY: level})
    with pytest.raises(SpectrumError, match="not finite"):
        read_spectra(tmp_path / "spectrum.txt")


def test_short_row_fails(tmp_path):
    level = np.full(len(FREQUENCY), 1e-12)
    write_spectra(tmp_path / "spectrum.txt", FREQUENCY, {MEMORY: level})
    lines = (tmp_path / "spectrum.txt").read_text().splitlines()
    lines[3] = " ".join(lines[3].split()[:-1])
    (tmp_path / "spectrum.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(SpectrumError, match="values for"):
        read_spectra(tmp_path / "spectrum.txt")


def test_mismatched_grids_fail(tmp_path):
    level = np.full(len(FREQUENCY), 1e-12)
    write_case(tmp_path, {MEMORY: level}, {MEMORY: level})
    write_spectra(tmp_path / "noise_read.txt", FREQUENCY * 1.01, {MEMORY: level})
    with pytest.raises(SpectrumError, match="grid"):
        noise_cds.combine(tmp_path)
    assert run_post(tmp_path).returncode != 0


def test_missing_log_figure_fails(tmp_path):
    level = np.full(len(FREQUENCY), 1e-12)
    write_case(tmp_path, {MEMORY: level}, {MEMORY: level})
    log = tmp_path / "run.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines()
                           if not line.startswith("read_vg_to_r_ohm")))
    assert run_post(tmp_path).returncode != 0


def test_unset_directory_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(TOOLS / "noise_cds.py")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
