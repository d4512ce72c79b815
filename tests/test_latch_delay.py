import csv
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import latch_delay  # noqa: E402


def log_text(delays, inputs):
    """ngspice-style measure lines, delays in s and inputs in V, keyed (edge, index)."""
    lines = ["Circuit: * latch delay against input difference", ""]
    for (edge, index), value in delays.items():
        lines.append(f"delay_{edge}_{index}       =  {value:.6e}")
    for (edge, index), value in inputs.items():
        lines.append(f"vin_{edge}_{index}         =  {value:.6e}")
    return "\n".join(lines)


def two_inputs(rise0=1.2e-9, fall0=0.8e-9, rise1=0.6e-9, fall1=0.5e-9):
    delays = {("rise", 0): rise0, ("fall", 0): fall0, ("rise", 1): rise1, ("fall", 1): fall1}
    inputs = {("rise", 0): 1e-3, ("fall", 0): -1e-3, ("rise", 1): 10e-3, ("fall", 1): -10e-3}
    return delays, inputs


def test_known_delays_come_back_in_ns():
    delays, inputs = two_inputs()
    rows = latch_delay.delay_table(latch_delay.read_figures(log_text(delays, inputs)), (1, 10), "tt")
    assert [row["vin_mv"] for row in rows] == [1, 10]
    assert rows[0]["delay_rise_ns"] == pytest.approx(1.2, rel=1e-6)
    assert rows[0]["delay_fall_ns"] == pytest.approx(0.8, rel=1e-6)
    assert rows[0]["vin_rise_mv"] == pytest.approx(1.0, rel=1e-6)
    assert rows[0]["vin_fall_mv"] == pytest.approx(1.0, rel=1e-6)
    assert rows[1]["delay_ns"] == pytest.approx(0.6, rel=1e-6)


@pytest.mark.parametrize("rise, fall", [(1.3e-9, 0.7e-9), (0.7e-9, 1.3e-9)])
def test_worse_edge_is_taken_in_either_order(rise, fall):
    delays, inputs = two_inputs(rise0=rise, fall0=fall)
    rows = latch_delay.delay_table(latch_delay.read_figures(log_text(delays, inputs)), (1, 10), "ss_hot")
    assert rows[0]["delay_ns"] == pytest.approx(1.3, rel=1e-6)


def test_swapped_input_sign_fails():
    delays, inputs = two_inputs()
    inputs[("rise", 1)], inputs[("fall", 1)] = inputs[("fall", 1)], inputs[("rise", 1)]
    with pytest.raises(ValueError, match="wrong sign"):
        latch_delay.delay_table(latch_delay.read_figures(log_text(delays, inputs)), (1, 10), "tt")


def test_negative_delay_fails():
    delays, inputs = two_inputs(fall1=-0.2e-9)
    with pytest.raises(ValueError, match="non-positive"):
        latch_delay.delay_table(latch_delay.read_figures(log_text(delays, inputs)), (1, 10), "tt")


def test_missing_figure_fails():
    delays, inputs = two_inputs()
    del delays[("fall", 1)]
    with pytest.raises(ValueError, match="missing figure delay_fall_1"):
        latch_delay.delay_table(latch_delay.read_figures(log_text(delays, inputs)), (1, 10), "tt")


def test_failed_measure_fails():
    delays, inputs = two_inputs()
    text = log_text(delays, inputs).replace(f"{1.2e-9:.6e}", "failed")
    with pytest.raises(ValueError, match="delay_rise_0"):
        latch_delay.read_figures(text)


def test_output_without_figures_fails():
    with pytest.raises(ValueError, match="no delay figures"):
        latch_delay.read_figures("Error: unknown subckt latch\n")


def test_deck_measures_every_input_on_both_edges():
    deck = latch_delay.build_deck("tt", (0.5, 1, 2))
    for index in range(3):
        for edge in ("rise", "fall"):
            assert f".meas tran delay_{edge}_{index} " in deck
    assert latch_delay.cycles((0.5, 1, 2)) == [-0.5, 0.5, -0.5, 1, -1, 2, -2]


def test_csv_round_trip(tmp_path):
    delays, inputs = two_inputs()
    rows = latch_delay.delay_table(latch_delay.read_figures(log_text(delays, inputs)), (1, 10), "ff_cold")
    path = tmp_path / "latch_delay.csv"
    latch_delay.write_csv(rows, path)
    with path.open() as handle:
        read = list(csv.DictReader(handle))
    assert [row["corner"] for row in read] == ["ff_cold", "ff_cold"]
    assert float(read[0]["delay_ns"]) == pytest.approx(1.2, rel=1e-3)
    assert float(read[1]["vin_rise_mv"]) == pytest.approx(10.0, rel=1e-3)
