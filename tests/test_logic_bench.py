"""Result parsing of the logic benches."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "tools" / "logic_bench.py")
logic_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_bench)

CHANNEL_OUTPUT = """\
FAIL frame 0 row 3 slot 14 column 7: q is 0, the frame expects 1
FAIL frame 1 row 0 slot 15 column -: smp and rd are on together
3200 decisions and 1280 slots checked
failures = 2
rtl/tb/channel_tb.sv:285: $finish called at 20059877 (1ps)
"""

RESET_OUTPUT = """\
UNKNOWN strobe is x at 3.906 ns, in reset before the first clock edge
UNKNOWN q[12] is x at 70.312 ns, after a change
FAIL strobe is x at 3.906 ns, in reset before the first clock edge, reset level 0
failures = 1
unknown_outputs = 2
"""


def test_channel_known_answer():
    assert logic_bench.channel_figures(CHANNEL_OUTPUT) == 2


def test_reset_known_answer():
    assert logic_bench.reset_figures(RESET_OUTPUT) == (1, 2)


def test_clean_run():
    assert logic_bench.channel_figures("3200 decisions and 1280 slots checked\nfailures = 0\n") == 0


def test_missing_line_fails():
    with pytest.raises(logic_bench.BenchError, match="no 'failures = N' line"):
        logic_bench.channel_figures("3200 decisions and 1280 slots checked\n")


def test_missing_unknown_outputs_fails():
    text = RESET_OUTPUT.replace("unknown_outputs = 2\n", "")
    with pytest.raises(logic_bench.BenchError, match="unknown_outputs"):
        logic_bench.reset_figures(text)


@pytest.mark.parametrize("line", ["failures = two", "failures = -1", "failures = 2.5", "failures ="])
def test_garbled_line_fails(line):
    with pytest.raises(logic_bench.BenchError, match="not a count"):
        logic_bench.parse_figure(f"{line}\n", "failures")


def test_repeated_line_fails():
    with pytest.raises(logic_bench.BenchError, match="2 'failures = N' lines"):
        logic_bench.parse_figure("failures = 0\nfailures = 0\n", "failures")


def test_count_must_match_listed_failures():
    with pytest.raises(logic_bench.BenchError, match="lists 2 failures but counts 0"):
        logic_bench.channel_figures(CHANNEL_OUTPUT.replace("failures = 2", "failures = 0"))


def test_count_must_match_listed_unknowns():
    with pytest.raises(logic_bench.BenchError, match="lists 2 unknown outputs but counts 1"):
        logic_bench.reset_figures(RESET_OUTPUT.replace("unknown_outputs = 2", "unknown_outputs = 1"))


def test_missing_params_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.main(["--params", str(tmp_path / "params_nokit.txt")]) == 1
    assert "missing" in capsys.readouterr().err
