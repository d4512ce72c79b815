#!/usr/bin/env python3
"""Sampled noise at the decision from the noise bench's spectra, with the CDS weighting."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import read_figure  # noqa: E402

# slots from the end of the sample to the centre of the read window, and the window's length
INTERVAL_SLOTS = 8
WINDOW_SLOTS = 2

# The cross term oscillates with a period of 1/T in frequency, so it is integrated on a linear grid
# up to this frequency and left out above it, where both spectra have long rolled off.
CROSS_LIMIT_HZ = 2e9
POINTS_PER_DECADE = 200

FILES = {"sample": "noise_sample.txt", "read": "noise_read.txt", "impedance": "noise_zr.txt"}

BLOCKS = [
    ("bias generators", r"^xg[br]\d$"),
    ("pixel readout", r"^xcol\.xrow0\."),
    ("line load", r"^xcol\.xrow\d+\."),
    ("column switch", r"^xcol\.xcolsw\."),
    ("J's line", r"^xcol\.xcore\.xmem\.x(b1|b2|rj|cj)$"),
    ("memory cascode lines", r"^xcol\.xcore\.xmem\.xb[5-8]$"),
    ("J's units", r"^xcol\.xcore\.xmem\.xj(\d+|c)$"),
    ("memory", r"^xcol\.xcore\.xmem\."),
    ("virtual ground lines", r"^xcol\.xcore\.xvg\.x(b\d|rp|rn|cp|cn)$"),
    ("virtual ground standing source", r"^xcol\.xcore\.xvg\.xs\d$"),
    ("virtual ground", r"^xcol\.xcore\.xvg\."),
    ("threshold mirror", r"^xcol\.xcore\.xout\.xm(t\d|c\d)[ab]$|^xcol\.xcore\.xout\.xmc[cd]$"),
    ("output mirror", r"^xcol\.xcore\.xout\."),
    ("latch", r"^xcol\.xcore\.xlatch\."),
    ("core, extracted names", r"^xcol\.xcore\."),
    ("bench drivers", r"^r[a-z0-9_]+$"),
]


class SpectrumError(ValueError):
    pass


def read_spectra(path):
    """Frequency and named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SpectrumError(f"missing spectrum file {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise SpectrumError(f"{path} holds fewer than two frequency points")

    names = lines[0]
    if names[0] != "frequency":
        raise SpectrumError(f"{path} does not start with a frequency column")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise SpectrumError(f"{path} line {number}: {len(words)} values for {len(names)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise SpectrumError(f"{path} line {number}: {error}") from error
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise SpectrumError(f"{path} holds a value that is not finite")

    frequency = table[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise SpectrumError(f"{path}: frequencies are not positive and rising")
    columns = {}
    for index, name in enumerate(names[1:], start=1):
        if name == "frequency":
            continue
        if name in columns:
            raise SpectrumError(f"{path}: column {name} appears twice")
        if np.any(table[:, index] < 0):
            raise SpectrumError(f"{path}: column {name} has a negative density")
        columns[name] = table[:, index]
    return frequency, columns


def generators(names):
    """Noise generators of a .noise run: the onoise columns that no other column refines."""
    names = [name for name in names if name.startswith("onoise") and name != "onoise_spectrum"]
    totals = set()
    for name in names:
        for position, character in enumerate(name):
            if character in "._" and position > len("onoise"):
                totals.add(name[:position])
    return sorted(name for name in names if name not in totals)


def device_of(generator):
    """Instance path of the device that holds a generator, e.g. xcol.xcore.xmem.xj1."""
    parts = generator[len("onoise"):].lstrip("._").split(".")
    if len(parts) == 1:
        return re.sub(r"_(thermal|1overf)$", "", parts[0])
    path = []
    for part in parts[1:]:
        if not part.startswith("x"):
            break
        path.append(part)
    return ".".join(path) if path else parts[0]


def extracted_instance(device):
    """The extractor's instance name of a core device (x12 of xcol.xcore.x12), or None on the schematic."""
    match = re.fullmatch(r"xcol\.xcore\.(x\d+)", device)
    return match.group(1) if match else None


def block_of(device, nets=None):
    """Block of a device by its schematic path, or by the nets of an extracted core device."""
    instance = extracted_instance(device)
    if instance and nets and instance in nets:
        prefixes = [net.split("_")[0] for net in nets[instance] if net.startswith("x")]
        names = {"xmem": "memory", "xvg": "virtual ground", "xout": "output mirror", "xlatch": "latch"}
        found = [names[prefix] for prefix in prefixes if prefix in names]
        if found:
            return f"{max(sorted(set(found)), key=found.count)}, extracted"
    for block, pattern in BLOCKS:
        if re.search(pattern, device):
            return block
    return "other"


def core_nets(path):
    """Terminal nets of each device of the core in a netlist, {instance: [nets]}; empty if none."""
    path = Path(path)
    if not path.is_file():
        return {}
    nets = {}
    inside = False
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "core"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            terminals = [word for word in words[1:] if "=" not in word][:-1]
            nets[words[0].lower()] = terminals
    return nets


def window_weight(frequency, window):
    """Transfer of a mean over a window centred on the decision; np.sinc is sin(pi x)/(pi x)."""
    return np.sinc(frequency * window)


def fine_grid(start, stop, interval, window):
    """Log grid over the band joined with a linear one fine enough for cos(2 pi f T) up to the cross limit."""
    decades = math.log10(stop / start)
    logarithmic = np.logspace(math.log10(start), math.log10(stop), int(decades * POINTS_PER_DECADE) + 1)
    linear = np.arange(start, min(stop, CROSS_LIMIT_HZ), 1 / (32 * max(interval, window)))
    return np.unique(np.concatenate([logarithmic, linear]))


def resample(frequency, density, grid):
    """Log-log interpolation of a density onto grid."""
    floor = 1e-300
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, floor))))


def cds_power(frequency, sample, read, interval, window):
    """Power at the decision of one generator, from its sample and read densities in A/sqrt(Hz).

    The stored value is the sample's tracked noise at one instant, and the live value is the read
    current averaged over the window, interval later. Both transfers are taken to be in phase and of
    the same sign, and the output is stored less live, so per frequency
    S = a_s^2 + a_r^2 - 2 a_s a_r cos(2 pi f T), with the window's own sign kept in a_r.
    Returns the combined power and the held and live powers alone, in A^2.
    """
    grid = fine_grid(frequency[0], frequency[-1], interval, window)
    held = resample(frequency, sample, grid)
    live = resample(frequency, read, grid) * window_weight(grid, window)
    cross = np.where(grid < CROSS_LIMIT_HZ, 2 * held * live * np.cos(2 * math.pi * grid * interval), 0)
    held_power = float(np.trapezoid(held**2, grid))
    live_power = float(np.trapezoid(live**2, grid))
    return held_power + live_power - float(np.trapezoid(cross, grid)), held_power, live_power


def band_power(frequency, density, above=0.0):
    weight = frequency >= above
    return float(np.trapezoid(density[weight] ** 2, frequency[weight])) if weight.sum() > 1 else 0.0


def largest(shares, count):
    """The count largest entries of a {name: power} map, largest first."""
    return sorted(shares.items(), key=lambda item: item[1], reverse=True)[:count]


def combine(directory):
    directory = Path(directory)
    log_path = directory / "run.log"
    if not log_path.is_file():
        raise SpectrumError(f"missing run log {log_path}")
    log = log_path.read_text(errors="replace")
    tslot = read_figure(log, "tslot_ns") * 1e-9
    zr_transfer = read_figure(log, "read_zr_ohm")
    gate_gain = read_figure(log, "read_vg_to_r_ohm") / zr_transfer
    pixel_read_gain = read_figure(log, "read_pd_to_r_ohm") / zr_transfer
    pixel_sample_gain = read_figure(log, "sample_pd_to_vg") * gate_gain
    reset_noise = read_figure(log, "reset_pd_noise_uv") * 1e-6
    if tslot <= 0 or zr_transfer <= 0 or gate_gain <= 0:
        raise SpectrumError("slot length, impedance of r and gate transfer must be positive")
    interval = INTERVAL_SLOTS * tslot
    window = WINDOW_SLOTS * tslot

    frequency, sample = read_spectra(directory / FILES["sample"])
    read_frequency, read = read_spectra(directory / FILES["read"])
    impedance_frequency, impedance = read_spectra(directory / FILES["impedance"])
    for other, label in ((read_frequency, "read"), (impedance_frequency, "impedance")):
        if len(other) != len(frequency) or not np.allclose(other, frequency, rtol=1e-9, atol=0):
            raise SpectrumError(f"the {label} spectrum is on another frequency grid than the sample's")
    if "zr" not in impedance:
        raise SpectrumError("the impedance file has no zr column")
    zr = impedance["zr"]
    if np.any(zr <= 0):
        raise SpectrumError("the impedance of r is not positive everywhere")

    names = generators(sample)
    if names != generators(read):
        missing = sorted(set(generators(sample)) ^ set(generators(read)))
        raise SpectrumError(f"generators differ between the sample and the read: {missing[:3]}")
    if not names:
        raise SpectrumError("no noise generator in the spectra")
    for label, columns in (("sample", sample), ("read", read)):
        if "onoise_spectrum" not in columns:
            raise SpectrumError(f"the {label} spectrum has no onoise_spectrum column")
        total = columns["onoise_spectrum"]
        summed = np.sqrt(sum(columns[name] ** 2 for name in names))
        if not total.any() or not np.allclose(summed, total, rtol=1e-3, atol=1e-3 * total.max()):
            raise SpectrumError(f"the {label} generators do not add up to its onoise_spectrum")

    devices = {}
    held_total = live_total = 0.0
    for name in names:
        held = sample[name] * gate_gain
        live = read[name] / zr
        if not held.any() and not live.any():
            continue
        power, held_power, live_power = cds_power(frequency, held, live, interval, window)
        device = device_of(name)
        devices[device] = devices.get(device, 0.0) + power
        held_total += held_power
        live_total += live_power

    reset = reset_noise**2 * (pixel_sample_gain**2 + pixel_read_gain**2)
    blocks = {"pixel reset": reset}
    nets = core_nets(directory / "cells.spice")
    for device, power in devices.items():
        block = block_of(device, nets)
        blocks[block] = blocks.get(block, 0.0) + power
    total = sum(devices.values()) + reset
    if not total > 0:
        raise SpectrumError("the combined noise power is not positive")

    vg_sample = band_power(frequency, sample["onoise_spectrum"])
    above = band_power(frequency, sample["onoise_spectrum"], 1e9)
    return {
        "total": total,
        "held": held_total,
        "live": live_total,
        "plain": held_total + live_total + reset,
        "reset": reset,
        "gate_gain": gate_gain,
        "pixel_gains": (pixel_sample_gain, pixel_read_gain),
        "above_1g_share": above / vg_sample,
        "blocks": blocks,
        "devices": devices,
        "nets": nets,
    }


def nano(power):
    return math.sqrt(max(power, 0.0)) * 1e9


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise SpectrumError("SIGNOFF_DIR is not set")
    result = combine(directory)

    print(f"noise_na = {nano(result['total']):.4g}")
    print(f"noise_held_na = {nano(result['held']):.4g}")
    print(f"noise_live_na = {nano(result['live']):.4g}")
    print(f"noise_plain_na = {nano(result['plain']):.4g}")
    print(f"noise_reset_na = {nano(result['reset']):.4g}")
    print(f"gate_gain_us = {result['gate_gain'] * 1e6:.4g}")
    print(f"pixel_gain_sample_us = {result['pixel_gains'][0] * 1e6:.4g}")
    print(f"pixel_gain_read_us = {result['pixel_gains'][1] * 1e6:.4g}")
    print(f"sample_above_1g_pct = {100 * result['above_1g_share']:.3g}")

    # Shares are the rms of each part alone; they add in power, not in nA.
    print("largest blocks (nA rms):")
    for block, power in largest(result["blocks"], 12):
        print(f"  {block:32s} {nano(power):9.4g}")
    print("largest devices (nA rms):")
    for device, power in largest(result["devices"], 12):
        nets = result["nets"].get(extracted_instance(device), [])
        print(f"  {device:32s} {nano(power):9.4g}  {' '.join(nets)}".rstrip())


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"noise_cds: {error}", file=sys.stderr)
        sys.exit(1)
