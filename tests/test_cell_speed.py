# ==============================================================================
# test_cell_speed.py  tests of the gated CML cell speed bench
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import cell_speed  # noqa: E402

FIN    = 5e9
SWING  = 0.4
TANK   = 0.377
EDGE   = 10e-12
STEP   = 1e-12


# ------------------------------------------------------------------ synthetic outputs

def rises(counts, first=0.3e-9, frequency=FIN):
    """Rising edge times whose periods hold the given input cycles."""
    return first + numpy.concatenate(([0.0], numpy.cumsum(counts))) / frequency


def wave(time, edges, swing=SWING, duty=0.5):
    """Differential output rising at each edge and falling after duty of the period that follows."""
    edges = numpy.asarray(edges)
    index = numpy.clip(numpy.searchsorted(edges, time, side="right") - 1, 0, len(edges) - 2)
    start, period = edges[index], numpy.diff(edges)[index]
    phase = time - start
    up = numpy.clip(phase / EDGE, 0, 1)
    down = numpy.clip((duty * period - phase) / EDGE + 1, 0, 1)
    high = numpy.where(time < edges[0], 0.0, up * down)
    return swing * (2 * high - 1)


def output(counts, swing=SWING, duty=0.5):
    edges = rises(counts)
    time = numpy.arange(0, edges[-1] + 0.2e-9, STEP)
    return time, wave(time, edges, swing, duty), edges


def write_table(path, time, fo1, fo2, tank=TANK, supply1=2.5e-3, supply2=1.1e-3):
    swing = tank * numpy.sin(2 * numpy.pi * FIN * time)
    first = numpy.broadcast_to(supply1, time.shape)
    second = numpy.broadcast_to(supply2, time.shape)
    rows = "\n".join(f"{t:.6e} {s:.6e} {a:.6e} {b:.6e} {c:.6e} {d:.6e}"
                     for t, s, a, b, c, d in zip(time, swing, fo1, fo2, first, second))
    Path(path).write_text(" time tank fo1 fo2 supply1 supply2\n" + rows + "\n")


# ------------------------------------------------------------------ edges and counts

def test_edges_land_on_the_zero_crossings():
    time, values, edges = output([2] * 6)
    found = cell_speed.rising_edges(time, values)
    assert found.size == 6
    assert found == pytest.approx(edges[:-1] + EDGE / 2, abs=1e-13)


def test_falling_edges_are_not_taken_for_rising_ones():
    # A 30% duty output falls 0.6 input cycles after it rises; the inverted
    # wave must give exactly those falls.
    time, values, edges = output([2] * 6, duty=0.3)
    falls = cell_speed.rising_edges(time, -values)
    assert falls[:6] == pytest.approx(edges[:6] + 0.6 / FIN + EDGE / 2, abs=1e-13)


def test_a_balanced_toggle_gives_no_edge():
    time, values, _ = output([2] * 6, swing=0.08)
    assert cell_speed.rising_edges(time, values).size == 0


@pytest.mark.parametrize("counts", [[2] * 8, [3] * 8, [3, 2] * 4, [4] * 8])
def test_whole_cycles_give_the_counts_back(counts):
    assert cell_speed.whole_cycles(rises(counts), FIN) == counts


def test_a_period_off_the_input_is_marked():
    edges = rises([2, 2, 2.5, 2])
    assert cell_speed.whole_cycles(edges, FIN) == [2, 2, -1, 2]


@pytest.mark.parametrize("bad", [
    (numpy.array([0.0]), numpy.array([0.0])),
    (numpy.array([0.0, 1.0, 2.0]), numpy.array([0.0, 1.0])),
    (numpy.array([0.0, 1.0, 2.0]), numpy.array([0.0, numpy.nan, 1.0])),
    (numpy.array([0.0, 2.0, 1.0]), numpy.array([0.0, 1.0, 0.0])),
])
def test_a_garbled_wave_fails(bad):
    with pytest.raises(cell_speed.BenchError):
        cell_speed.rising_edges(*bad)


# ------------------------------------------------------------------ patterns

def test_division_by_two_and_by_three():
    assert cell_speed.follows([2] * 12, (2,))
    assert cell_speed.follows([3] * 12, (3,))
    assert not cell_speed.follows([2] * 12, (3,))
    assert not cell_speed.follows([3] * 12, (2,))
    assert not cell_speed.follows([4] * 12, (2,))


def test_alternating_swallow_in_either_phase():
    assert cell_speed.follows([3, 2] * 6, (3, 2))
    assert cell_speed.follows([2, 3] * 6, (3, 2))
    assert not cell_speed.follows([3, 2, 2, 3, 3, 2], (3, 2))
    assert not cell_speed.follows([2] * 12, (3, 2))


def test_a_swallowed_edge_fails():
    edges = numpy.delete(rises([2] * 12), 6)
    counts = cell_speed.whole_cycles(edges, FIN)
    assert 4 in counts
    assert not cell_speed.follows(counts, (2,))


def test_check_counts_after_the_settling_time():
    # The first two periods are wrong and lie before the settling time.
    counts = [5, 1] + [2] * (cell_speed.PERIODS + 2)
    time, values, edges = output(counts)
    found, good = cell_speed.check(time, values, FIN, (2,), settle=edges[2] - 0.1e-9)
    assert good and found == [2] * cell_speed.PERIODS
    found, good = cell_speed.check(time, values, FIN, (2,), settle=0.0)
    assert not good and found[:2] == [5, 1]


def test_check_fails_a_stalled_output():
    time, values, _ = output([2] * 4)
    assert cell_speed.check(time, values, FIN, (2,), settle=0.0) == ([], False)


# ------------------------------------------------------------------ sweep

@pytest.mark.parametrize("results, expected", [
    ([(4.0e9, True), (4.1e9, True), (4.2e9, False)], 4.1e9),
    ([(4.0e9, True), (4.1e9, False), (4.2e9, True)], 4.0e9),
    ([(4.0e9, False), (4.1e9, True)], None),
    ([(4.0e9, True), (4.1e9, True)], 4.1e9),
])
def test_highest_passing_point_in_either_order(results, expected):
    assert cell_speed.highest_passing(results) == expected
    assert cell_speed.highest_passing(list(reversed(results))) == expected


# ------------------------------------------------------------------ tables and runs

def good_point(folder, low_counts, high_counts):
    for state, counts in (("low", low_counts), ("high", high_counts)):
        time, values, _ = output(counts)
        write_table(Path(folder) / f"{state}.txt", time, values, values)


def test_judge_passes_cell1_and_fails_a_swallow_in_either_state(tmp_path):
    many = cell_speed.PERIODS + cell_speed.SETTLE
    good_point(tmp_path, [2] * many, [3, 2] * many)
    passed, _, _ = cell_speed.judge(tmp_path, "cell1", FIN, TANK)
    assert passed
    good_point(tmp_path, [2] * many, [3, 2, 2, 2] * many)
    assert not cell_speed.judge(tmp_path, "cell1", FIN, TANK)[0]
    good_point(tmp_path, [2, 2, 4] * many, [3, 2] * many)
    assert not cell_speed.judge(tmp_path, "cell1", FIN, TANK)[0]


@pytest.mark.parametrize("tank", [0.9 * TANK, 1.1 * TANK, 0.5 * TANK, 2 * TANK])
def test_a_tank_off_its_swing_fails(tmp_path, tank):
    many = cell_speed.PERIODS + cell_speed.SETTLE
    time, values, _ = output([2] * many)
    write_table(tmp_path / "low.txt", time, values, values, tank)
    time, values, _ = output([3, 2] * many)
    write_table(tmp_path / "high.txt", time, values, values)
    with pytest.raises(cell_speed.BenchError):
        cell_speed.judge(tmp_path, "cell1", FIN, TANK)


# ------------------------------------------------------------------ supply current

def test_mean_current_weighs_the_time_steps():
    # 2 mA for the first half and 4 mA for the second, sampled ten times more
    # densely in the first half, averages 3 mA only if the steps are weighed.
    dense = numpy.linspace(0, 1e-9, 1001)
    sparse = numpy.linspace(1e-9, 2e-9, 101)[1:]
    time = numpy.concatenate((dense, sparse))
    current = numpy.where(time <= 1e-9, 2e-3, 4e-3)
    assert cell_speed.mean_current(time, current, 0.0) == pytest.approx(3.0, abs=0.01)
    assert cell_speed.mean_current(time, current, 1e-9) == pytest.approx(4.0, abs=0.01)
    assert cell_speed.mean_current(time, -current, 0.0) == pytest.approx(-3.0, abs=0.01)


@pytest.mark.parametrize("time, current, start", [
    (numpy.linspace(0, 1e-9, 11), numpy.full(11, 1e-3), 2e-9),
    (numpy.linspace(0, 1e-9, 11), numpy.array([1e-3] * 5 + [numpy.nan] + [1e-3] * 5), 0.0),
])
def test_a_current_without_samples_fails(time, current, start):
    with pytest.raises(cell_speed.BenchError):
        cell_speed.mean_current(time, current, start)


@pytest.mark.parametrize("first, second", [(2.5e-3, 1.1e-3), (1.1e-3, 2.5e-3)])
def test_each_bench_reads_its_own_cell_current(tmp_path, first, second):
    many = cell_speed.PERIODS + cell_speed.SETTLE
    for state, counts in (("low", [2] * many), ("high", [3, 2] * many)):
        time, values, _ = output(counts)
        write_table(tmp_path / f"{state}.txt", time, values, values, supply1=first, supply2=second)
    assert cell_speed.judge(tmp_path, "cell1", FIN, TANK)[2] == pytest.approx(first * 1e3, rel=1e-3)
    assert cell_speed.judge(tmp_path, "cell2", FIN, TANK)[2] == pytest.approx(second * 1e3, rel=1e-3)


def test_a_table_without_the_currents_fails(tmp_path):
    time, values, _ = output([2] * 8)
    rows = "\n".join(f"{t:.6e} 0.3 {v:.6e} {v:.6e}" for t, v in zip(time, values))
    for state in ("low", "high"):
        (tmp_path / f"{state}.txt").write_text(" time tank fo1 fo2\n" + rows + "\n")
    with pytest.raises(cell_speed.BenchError):
        cell_speed.judge(tmp_path, "cell1", FIN, TANK)


def test_deck_meters_each_cell_supply():
    text = cell_speed.deck("header.spice", "cells.spice", "cell2", FIN, TANK)
    assert "vmeter1   vdd  vdd1  0" in text and "vmeter2   vdd  vdd2  0" in text
    assert "ib_cml1  vdd1  0  div23_cml_cell1" in text
    assert "ib_cml2  vdd2  0  div23_cml_cell2" in text
    assert text.count("wrdata") == 2 and text.count("supply1 supply2") == 2


def test_swing_is_half_the_peak_to_peak_after_settling():
    time = numpy.arange(0, 4e-9, STEP)
    wave = 0.3 * numpy.sin(2 * numpy.pi * FIN * time) + numpy.where(time < 1e-9, 0.5, 0.0)
    assert cell_speed.swing(time, wave, 1e-9) == pytest.approx(0.3, rel=1e-3)
    with pytest.raises(cell_speed.BenchError):
        cell_speed.swing(time, wave, 5e-9)


def test_judge_reads_cell2_on_its_own_input(tmp_path):
    # Cell 2 sees half the buffer input, so its /2 periods are 4 buffer cycles.
    many = cell_speed.PERIODS + cell_speed.SETTLE
    for state, counts in (("low", [4] * many), ("high", [6] * many)):
        edges1 = rises([2] * (3 * many))
        edges2 = rises(counts)
        time = numpy.arange(0, min(edges1[-1], edges2[-1]), STEP)
        write_table(tmp_path / f"{state}.txt", time, wave(time, edges1), wave(time, edges2))
    assert cell_speed.judge(tmp_path, "cell2", FIN, TANK)[0]
    (tmp_path / "high.txt").write_text((tmp_path / "low.txt").read_text())
    assert not cell_speed.judge(tmp_path, "cell2", FIN, TANK)[0]


@pytest.mark.parametrize("text", [
    None,
    "",
    " time fo1 fo2\n0 0.1 0.1\n1e-12 nope 0.2\n",
    " time fo1\n0 0.1\n1e-12 0.2\n",
    " time fo2 fo1\n0 0.1 0.1\n1e-12 0.2 0.2\n",
    " time fo1 fo2\n0 0.1 0.1\n",
    " time fo1 fo2\n0 0.1 0.1\n1e-12 0.2\n",
])
def test_a_missing_or_garbled_table_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "low.txt").write_text(text)
    with pytest.raises(cell_speed.BenchError):
        cell_speed.read_table(tmp_path / "low.txt", ("fo1", "fo2"))


def test_a_good_table_reads_back(tmp_path):
    (tmp_path / "low.txt").write_text(" time fo1 fo2\n0 0.1 0.3\n1e-12 0.2 0.4\n")
    table = cell_speed.read_table(tmp_path / "low.txt", ("fo1", "fo2"))
    assert list(table["fo2"]) == [0.3, 0.4]
    assert list(table["time"]) == [0.0, 1e-12]


class Done:
    def __init__(self, returncode, stdout):
        self.returncode, self.stdout, self.stderr = returncode, stdout, ""


@pytest.mark.parametrize("returncode, log", [
    (1, "fine\n"),
    (0, "Error: unknown subckt\n"),
    (0, "doAnalyses: TRAN:  Timestep too small\n"),
])
def test_a_failed_simulation_fails(monkeypatch, tmp_path, returncode, log):
    monkeypatch.setattr(cell_speed.subprocess, "run", lambda *args, **kwargs: Done(returncode, log))
    with pytest.raises(cell_speed.BenchError):
        cell_speed.run_point(tmp_path, "header.spice", "cells.spice", "cell1", FIN, TANK)


def test_a_simulation_that_writes_nothing_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(cell_speed.subprocess, "run", lambda *args, **kwargs: Done(0, "done\n"))
    with pytest.raises(cell_speed.BenchError):
        cell_speed.run_point(tmp_path, "header.spice", "cells.spice", "cell1", FIN, TANK)


@pytest.mark.parametrize("target, amplitude", [(0.377, "0.1885"), (0.6458, "0.3229")])
def test_deck_holds_the_run_swing_and_both_cells(target, amplitude):
    text = cell_speed.deck("header.spice", "cells.spice", "cell1", FIN, target)
    assert f".param amplitude = {amplitude}" in text
    assert f"let source = {amplitude} * {target:.4f} / ((tank_top - tank_bottom) / 2)" in text
    assert "div23_cml_cell1" in text and "div23_cml_cell2" in text
    assert "vp0     p0    0  {program*vdd}" in text


@pytest.mark.parametrize("environment", [{}, {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_CORNER": "hot"}])
def test_the_bench_exits_non_zero_without_its_inputs(tmp_path, environment):
    clean = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(BENCHES / "cell_speed.py"), "cell1"], cwd=tmp_path,
                          env=clean | environment | {"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode != 0
    assert "fmax_ghz" not in done.stdout


def test_the_bench_fails_when_the_oscillator_run_fails(tmp_path):
    # a stand-in ngspice on the path that exits with an error
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\necho 'Error: unknown subckt: coil' >&2\nexit 1\n")
    fake.chmod(0o755)
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    clean = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment = clean | {"PATH": f"{tools}{os.pathsep}{os.environ['PATH']}", "SIGNOFF_DIR": str(tmp_path),
                           "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                           "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    done = subprocess.run([sys.executable, str(BENCHES / "cell_speed.py"), "cell1"], cwd=tmp_path,
                          env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "ngspice failed on bands_" in done.stderr
    assert "fmax_ghz" not in done.stdout and "tank_swing_v" not in done.stdout
