# ==============================================================================
# test_divider_sweep.py  tests of the divider sweep measurements
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import divider_sweep  # noqa: E402

FREQUENCY = 4.0e9


def clock(time, offset=0.0):
    return 0.3 * numpy.sin(2 * math.pi * FREQUENCY * (time - offset))


def pulses(time, rises, width):
    """Logic pulses of 0 to 1.2 V with 10 ps edges, rising at each time in rises."""
    value = numpy.zeros_like(time)
    for rise in rises:
        value += 1.2 * numpy.clip((time - rise) / 10e-12, 0, 1) * numpy.clip((rise + width - time) / 10e-12 + 1, 0, 1)
    return numpy.minimum(value, 1.2)


def divider_edges(pattern, delay=60e-12, first=4e-9):
    """Rising edges of fdiv after the given counts of clock cycles."""
    period = 1 / FREQUENCY
    rises, cycles = [], round(first / period)
    for count in [0, *pattern]:
        cycles += count
        rises.append(cycles * period + delay)
    return rises


def time_axis(stop):
    return numpy.arange(0, stop, 1 / FREQUENCY / 200)


# ------------------------------------------------------------------ counts

@pytest.mark.parametrize("ratio", [20, 21])
def test_counts_of_a_steady_ratio(ratio):
    rises = divider_edges([ratio] * 4)
    time = time_axis(rises[-1] + 1e-9)
    counts = divider_sweep.period_counts(time, clock(time), pulses(time, rises, 1e-9))
    assert counts == [ratio] * 4
    assert divider_sweep.judge(counts, ratio) == 0
    assert divider_sweep.judge(counts, 41 - ratio) == 1


def test_counts_follow_each_period():
    rises = divider_edges([20, 21, 20, 19])
    time = time_axis(rises[-1] + 1e-9)
    counts = divider_sweep.period_counts(time, clock(time), pulses(time, rises, 1e-9))
    assert counts == [20, 21, 20, 19]
    assert divider_sweep.judge(counts, 20, periods=3) == 1
    assert divider_sweep.judge([20, 19, 20, 20], 20, periods=3) == 1
    assert divider_sweep.judge([20, 20, 20, 22], 20, periods=3) == 2
    assert divider_sweep.judge([20, 20, 22, 20], 20, periods=3) == 2


def test_counts_take_rising_edges_of_fdiv():
    # The falling edges are 20, 23 and 18 cycles apart, the rising ones 21.
    rises = divider_edges([21, 21, 21])
    widths = [1e-9, 1.5e-9, 0.25e-9, 1e-9]
    time = time_axis(rises[-1] + 2e-9)
    divided = sum(pulses(time, [rise], width) for rise, width in zip(rises, widths))
    assert divider_sweep.period_counts(time, clock(time), divided) == [21, 21, 21]
    assert divider_sweep.period_counts(time, clock(time), 1.2 - divided) != [21, 21, 21]


@pytest.mark.parametrize("delay", [0.0, 1e-15, 125e-12, 249e-12])
def test_counts_with_an_edge_on_a_crossing(delay):
    rises = divider_edges([20, 21, 20], delay=delay)
    time = time_axis(rises[-1] + 1e-9)
    counts = divider_sweep.period_counts(time, clock(time), pulses(time, rises, 1e-9))
    assert counts == [20, 21, 20]
    inverted = divider_sweep.period_counts(time, -clock(time), pulses(time, rises, 1e-9))
    assert inverted == [20, 21, 20]


def test_counts_skip_start_up():
    rises = divider_edges([7, 20, 20, 20], first=0.5e-9)
    time = time_axis(rises[-1] + 1e-9)
    counts = divider_sweep.period_counts(time, clock(time), pulses(time, rises, 1e-9), start=1.0e-9)
    assert counts == [20, 20, 20]


def test_first_period_is_skipped():
    assert divider_sweep.judge([7, 21, 21], 21) == 0
    assert divider_sweep.judge([21, 21, 7], 21) == 14


def test_stalled_divider_is_not_a_pass():
    time = time_axis(20e-9)
    counts = divider_sweep.period_counts(time, clock(time), numpy.zeros_like(time))
    assert counts == []
    assert divider_sweep.judge(counts, 20) is None
    assert divider_sweep.judge([20, 20], 20) is None


def test_input_without_crossings_fails():
    rises = divider_edges([20, 20])
    time = time_axis(rises[-1] + 1e-9)
    with pytest.raises(divider_sweep.SweepError):
        divider_sweep.period_counts(time, numpy.full_like(time, 0.2), pulses(time, rises, 1e-9))


# ------------------------------------------------------------------ duty

def test_duty_of_a_known_pulse_train():
    period = 1e-9
    rises = [period * k for k in range(2, 10)]
    time = time_axis(11e-9)
    duties = divider_sweep.duty_cycles(time, pulses(time, rises, 0.4e-9), start=1e-9)
    assert duties == pytest.approx([40.0] * 7, abs=0.2)
    inverted = divider_sweep.duty_cycles(time, 1.2 - pulses(time, rises, 0.4e-9), start=1e-9)
    assert inverted == pytest.approx([60.0] * 7, abs=0.2)


def test_duty_shows_a_glitch():
    rises = [k * 1e-9 for k in range(2, 6)]
    time = time_axis(7e-9)
    signal = numpy.minimum(pulses(time, rises, 0.5e-9) + pulses(time, [3.7e-9], 0.1e-9), 1.2)
    duties = divider_sweep.duty_cycles(time, signal, start=1e-9)
    assert duties[0] == pytest.approx(50.0, abs=0.2)
    assert min(duties) < 45 or max(duties) > 55


# ------------------------------------------------------------------ tables

def test_reads_a_table(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0 0.1 0.0 1.2\n 1e-12 0.2 0.0 1.2\n 1e-12 0.25 0.0 1.2\n 2e-12 0.3 0.6 0.0\n")
    time, clock_value, divided, fo2 = divider_sweep.read_waveforms(path)
    assert list(time) == [0.0, 1e-12, 2e-12]
    assert list(clock_value) == [0.1, 0.25, 0.3]
    assert list(divided) == [0.0, 0.0, 0.6]
    assert list(fo2) == [1.2, 1.2, 0.0]


def test_missing_table_fails(tmp_path):
    with pytest.raises(divider_sweep.SweepError):
        divider_sweep.read_waveforms(tmp_path / "none.txt")


@pytest.mark.parametrize("text", [
    "",
    " 0.0 0.1 0.0 1.2\n",
    " 0.0 0.1 0.0 1.2\n 1e-12 0.2 0.0\n",
    " 0.0 0.1 0.0 1.2\n 1e-12 0.2 x 1.2\n",
    " 0.0 0.1 0.0 1.2\n 1e-12 nan 0.0 1.2\n",
    " 1e-12 0.1 0.0 1.2\n 0.0 0.2 0.0 1.2\n",
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(divider_sweep.SweepError):
        divider_sweep.read_waveforms(path)


def test_kit_is_required(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(divider_sweep.SweepError):
        divider_sweep.header("tt")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(divider_sweep.SweepError):
        divider_sweep.header("slow")


# ------------------------------------------------------------------ oscillator drive

def test_echoed_values_of_a_log():
    text = "Circuit: oscillator\ntank_swing_v = 0.377336\ntank_cm_v = 0.937698\nNote: done\n"
    values = divider_sweep.echoed(text, ["tank_swing_v", "tank_cm_v"])
    assert values == {"tank_swing_v": pytest.approx(0.377336), "tank_cm_v": pytest.approx(0.937698)}


@pytest.mark.parametrize("text", [
    "tank_cm_v = 0.94\n",
    "tank_swing_v = 0.38\ntank_swing_v = 0.39\ntank_cm_v = 0.94\n",
    "tank_swing_v = 0.38x\ntank_cm_v = 0.94\n",
    "tank_swing_v = nan\ntank_cm_v = 0.94\n",
    "old_tank_swing_v = 0.38\ntank_cm_v = 0.94\n",
])
def test_missing_or_garbled_echo_fails(text):
    with pytest.raises(divider_sweep.SweepError):
        divider_sweep.echoed(text, ["tank_swing_v", "tank_cm_v"])


# ------------------------------------------------------------------ extracted cells

def circuits_root(tmp_path, monkeypatch, view):
    """A project root with the divider and both cells, and an empty folder for the view's cells."""
    root = tmp_path / "root"
    (root / "circuits").mkdir(parents=True)
    (root / "build" / view).mkdir(parents=True)
    for name in ("divider", "div23_cml_cell1", "div23_cml_cell2"):
        (root / "circuits" / f"{name}.sp").write_text(f".subckt {name} a\n.ends\n")
    monkeypatch.setattr(divider_sweep, "ROOT", root)
    return root / "build" / view


def assert_cells_swapped(folder, mark):
    assert mark in (folder / "div23_cml_cell1.sp").read_text()
    assert mark in (folder / "div23_cml_cell2.sp").read_text()
    assert mark not in (folder / "divider.sp").read_text()


def test_extracted_cells_replace_the_schematic_ones(tmp_path, monkeypatch):
    extracted = circuits_root(tmp_path, monkeypatch, "extracted")
    for name in divider_sweep.DRAWN:
        (extracted / f"{name}.spice").write_text(f"* extracted\n.subckt {name} a b\n.ends\n")
    divider_sweep.link_circuits(tmp_path / "run_circuits", extracted=True)
    assert_cells_swapped(tmp_path / "run_circuits", "* extracted")


def test_missing_or_wrong_extraction_fails(tmp_path, monkeypatch):
    root = tmp_path / "root"
    (root / "circuits").mkdir(parents=True)
    (root / "build" / "extracted").mkdir(parents=True)
    for name in divider_sweep.DRAWN:
        (root / "circuits" / f"{name}.sp").write_text(f".subckt {name} a\n.ends\n")
    (root / "build" / "extracted" / "div23_cml_cell1.spice").write_text(".subckt div23_cml_cell1 a\n.ends\n")
    monkeypatch.setattr(divider_sweep, "ROOT", root)
    with pytest.raises(divider_sweep.SweepError):
        divider_sweep.link_circuits(tmp_path / "one", extracted=True)

    (root / "build" / "extracted" / "div23_cml_cell2.spice").write_text(".subckt other a\n.ends\n")
    with pytest.raises(divider_sweep.SweepError):
        divider_sweep.link_circuits(tmp_path / "two", extracted=True)


def test_schematic_sweep_takes_the_wired_cells(tmp_path, monkeypatch):
    wired = circuits_root(tmp_path, monkeypatch, "wired")
    with pytest.raises(divider_sweep.SweepError):
        divider_sweep.link_circuits(tmp_path / "none", extracted=False)

    for name in divider_sweep.DRAWN:
        (wired / f"{name}.sp").write_text(f"* wired\n.subckt {name} a\n.ends\n")
    divider_sweep.link_circuits(tmp_path / "run_circuits", extracted=False)
    assert_cells_swapped(tmp_path / "run_circuits", "* wired")


# ------------------------------------------------------------------ run length

def steady_divider(frequency, ratio, first, stop):
    """Clock and fdiv of a divider whose first edge comes at first, sampled up to stop."""
    period = 1 / frequency
    time = numpy.arange(0, stop, period / 200)
    rises = [round(first / period) * period + 60e-12 + index * ratio * period for index in range(8)]
    return time, 0.3 * numpy.sin(2 * math.pi * frequency * time), pulses(time, [rise for rise in rises if rise < stop], 1e-9)


@pytest.mark.parametrize("ratio", [20, 21])
@pytest.mark.parametrize("frequency", [3.5e9, 4.2e9, 4.8e9])
def test_run_holds_the_latest_first_edge(frequency, ratio):
    period = ratio / frequency
    stop = divider_sweep.stop_time(frequency, ratio)
    time, clock_value, divided = steady_divider(frequency, ratio, period + divider_sweep.FIRST_DELAY - 0.2e-9, stop)
    counts = divider_sweep.period_counts(time, clock_value, divided)
    assert divider_sweep.judge(counts, ratio) == 0


@pytest.mark.parametrize("ratio", [20, 21])
def test_first_edge_after_the_window_is_a_stall(ratio):
    frequency = 4.8e9
    period = ratio / frequency
    stop = divider_sweep.stop_time(frequency, ratio)
    time, clock_value, divided = steady_divider(frequency, ratio, 1.5 * period + divider_sweep.FIRST_DELAY, stop)
    counts = divider_sweep.period_counts(time, clock_value, divided)
    assert divider_sweep.judge(counts, ratio) is None


def test_run_length_follows_the_period():
    # extracted cells at slow: first edge at 9.79 ns at 4.2 GHz and ratio 21
    assert divider_sweep.stop_time(4.2e9, 21) > 9.79e-9 + 3 * 5e-9
    assert divider_sweep.stop_time(4.8e9, 20) > 8.49e-9 + 3 * 20 / 4.8e9
    assert divider_sweep.stop_time(3.5e9, 21) > divider_sweep.stop_time(3.5e9, 20) > divider_sweep.stop_time(4.8e9, 20)
