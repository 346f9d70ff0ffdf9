# ==============================================================================
# test_divider_start.py  tests of the divider start-up figures
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import divider_start  # noqa: E402
from test_divider_sweep import pulses  # noqa: E402

FREQUENCY = 4.0e9
PERIOD = 1 / FREQUENCY
STOP = 32e-9


def divided_edges(pattern, first=2e-9, delay=60e-12):
    """Rising fdiv edges after each count of clock cycles, from first on."""
    rises, cycles = [], round(first / PERIOD)
    for count in [0, *pattern]:
        cycles += count
        rises.append(cycles * PERIOD + delay)
    return [rise for rise in rises if rise < STOP - 1e-9]


def write_table(path, pattern, fo2_cycles=4, first=2e-9):
    time = numpy.arange(0, STOP, PERIOD / 200)
    clock = 0.3 * numpy.sin(2 * math.pi * FREQUENCY * time)
    divided = pulses(time, divided_edges(pattern, first), 1e-9)
    fo2 = pulses(time, [index * fo2_cycles * PERIOD + 30e-12 for index in range(int(STOP / (fo2_cycles * PERIOD)))],
                 fo2_cycles * PERIOD / 2)
    numpy.savetxt(path, numpy.column_stack([time, clock, divided, fo2]))
    return path


# ------------------------------------------------------------------ one case

@pytest.mark.parametrize("ratio", [20, 21])
def test_steady_ratio_is_exact(tmp_path, ratio):
    path = write_table(tmp_path / "case.txt", [ratio] * 40)
    error, edges = divider_start.case_figures(path, ratio)
    assert error == 0
    assert edges == int(numpy.count_nonzero(numpy.arange(0, STOP, 4 * PERIOD) + 30e-12 > divider_start.START))


def test_wrong_ratio_counts_its_error(tmp_path):
    path = write_table(tmp_path / "case.txt", [21] * 40)
    assert divider_start.case_figures(path, 20)[0] == 1
    halved = write_table(tmp_path / "halved.txt", [10] * 80)
    assert divider_start.case_figures(halved, 20)[0] == 10


def test_one_wrong_period_in_the_window_is_caught(tmp_path):
    # Periods of 5 ns start at 2 ns, so the fourth runs from 17 to 22.5 ns.
    path = write_table(tmp_path / "case.txt", [20, 20, 20, 22, 20, 20])
    assert divider_start.case_figures(path, 20)[0] == 2


def test_wrong_period_before_the_window_is_not_judged(tmp_path):
    path = write_table(tmp_path / "case.txt", [7] + [20] * 40)
    assert divider_start.case_figures(path, 20)[0] == 0


def test_stalled_divider_is_not_a_pass(tmp_path):
    path = write_table(tmp_path / "case.txt", [])
    assert divider_start.case_figures(path, 20)[0] == divider_start.STALLED


def test_late_start_with_too_few_periods_is_a_stall(tmp_path):
    path = write_table(tmp_path / "case.txt", [20] * 40, first=20e-9)
    assert divider_start.case_figures(path, 20)[0] == divider_start.STALLED


def test_fo2_edges_are_counted_after_the_window_opens(tmp_path):
    path = write_table(tmp_path / "case.txt", [20] * 40, fo2_cycles=8)
    fast = write_table(tmp_path / "fast.txt", [20] * 40, fo2_cycles=4)
    slow_edges = divider_start.case_figures(path, 20)[1]
    fast_edges = divider_start.case_figures(fast, 20)[1]
    assert abs(fast_edges - 2 * slow_edges) <= 1


# ------------------------------------------------------------------ both cases

def run_main(monkeypatch, capsys, table20, table21):
    monkeypatch.setattr(sys, "argv", ["divider_start.py", str(table20), str(table21)])
    status = divider_start.main()
    return status, capsys.readouterr()


@pytest.mark.parametrize("bad", [20, 21])
def test_worst_case_is_kept_in_either_order(tmp_path, monkeypatch, capsys, bad):
    good20 = write_table(tmp_path / "good20.txt", [20] * 40)
    good21 = write_table(tmp_path / "good21.txt", [21] * 40)
    wrong = write_table(tmp_path / "wrong.txt", [41 - bad] * 40)
    tables = (wrong, good21) if bad == 20 else (good20, wrong)
    status, output = run_main(monkeypatch, capsys, *tables)
    assert status == 0
    assert f"count_error{bad} = 1" in output.out
    assert "count_error = 1" in output.out


def test_missing_table_fails(tmp_path, monkeypatch, capsys):
    good = write_table(tmp_path / "good.txt", [20] * 40)
    status, output = run_main(monkeypatch, capsys, good, tmp_path / "absent.txt")
    assert status == 1
    assert "count_error =" not in output.out


@pytest.mark.parametrize("text", ["1e-9 0.1 0.2\n2e-9 0.1 0.2 0.3\n", "1e-9 0.1 x 0.3\n2e-9 0.1 0.2 0.3\n", ""])
def test_garbled_table_fails(tmp_path, monkeypatch, capsys, text):
    good = write_table(tmp_path / "good.txt", [20] * 40)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(text)
    status, output = run_main(monkeypatch, capsys, garbled, good)
    assert status == 1
    assert "count_error =" not in output.out
