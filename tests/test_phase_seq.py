"""Icarus self-check of the phase sequencer."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SEQUENCER = ROOT / "rtl" / "phase_seq.sv"
CHECK_BENCH = ROOT / "rtl" / "tb" / "phase_seq_check.sv"
COUNTS = re.compile(r"^(\d+) passed, (\d+) failed$")


def parse_counts(text):
    matches = [COUNTS.match(line.strip()) for line in text.splitlines()]
    matches = [match for match in matches if match]
    if len(matches) != 1:
        raise ValueError(f"expected one closing count line, found {len(matches)}")
    passed, failed = (int(group) for group in matches[0].groups())
    if passed + failed == 0:
        raise ValueError("the bench ran no checks")
    return passed, failed


def run_check(sequencer, rows, workdir):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if iverilog is None or vvp is None:
        pytest.fail("iverilog and vvp must be on PATH")

    image = workdir / f"phase_seq_check_rows{rows}.vvp"
    build = subprocess.run(
        [iverilog, "-g2012", "-s", "phase_seq_check", f"-Pphase_seq_check.ROWS={rows}",
         "-o", str(image), str(sequencer), str(CHECK_BENCH)],
        capture_output=True, text=True, timeout=120)
    if build.returncode != 0:
        pytest.fail(f"iverilog failed:\n{build.stderr}")

    run = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, timeout=120)
    return run.returncode, run.stdout + run.stderr


def mutant(tmp_path, original, replacement):
    text = SEQUENCER.read_text()
    assert text.count(original) == 1
    path = tmp_path / "phase_seq.sv"
    path.write_text(text.replace(original, replacement))
    return path


# Counts parsing

def test_counts_known_line():
    assert parse_counts("FAIL at 1 ns: x\n7 passed, 3 failed\n") == (7, 3)
    assert parse_counts("3 passed, 7 failed") == (3, 7)


@pytest.mark.parametrize("text", [
    "",
    "no counts here",
    "7 passed, 3 failed\n7 passed, 3 failed",
    "7 passed 3 failed",
    "passed, failed",
    "0 passed, 0 failed",
])
def test_counts_garbled(text):
    with pytest.raises(ValueError):
        parse_counts(text)


# Sequencer against the slot table

@pytest.mark.parametrize("rows", [1, 2, 3])
def test_sequencer(tmp_path, rows):
    returncode, output = run_check(SEQUENCER, rows, tmp_path)
    passed, failed = parse_counts(output)
    assert failed == 0, output
    assert returncode == 0, output
    assert passed >= 3 * rows * 16 * 9


# Faults that the bench must catch

def test_catches_sample_into_gap(tmp_path):
    path = mutant(tmp_path, "next_slot <= 4'd5;", "next_slot <= 4'd6;")
    returncode, output = run_check(path, 2, tmp_path)
    assert parse_counts(output)[1] > 0
    assert "smp to rd gap of 0" in output
    assert returncode != 0


def test_catches_inverted_sample_bar(tmp_path):
    path = mutant(tmp_path, "smp_n    <= !sample;", "smp_n    <= sample;")
    returncode, output = run_check(path, 3, tmp_path)
    assert parse_counts(output)[1] > 0
    assert returncode != 0


def test_catches_wrong_row_wrap(tmp_path):
    path = mutant(tmp_path, "ROW_BITS'(ROWS - 1)", "ROW_BITS'(ROWS)")
    returncode, output = run_check(path, 3, tmp_path)
    assert parse_counts(output)[1] > 0
    assert returncode != 0


def test_catches_output_left_unknown(tmp_path):
    path = mutant(tmp_path, "            strobe    <= 1'b0;\n", "")
    returncode, output = run_check(path, 2, tmp_path)
    assert parse_counts(output)[1] > 0
    assert returncode != 0
