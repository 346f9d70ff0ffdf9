# ==============================================================================
# test_mod3_margin.py  tests of the mod3 return margin
# ==============================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import mod3_margin  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 1 / 4.8e9          # divider input period
CLOCK = 2 * PERIOD          # cell 2 clock period while it divides by 2
OPENING = 3.05e-9           # first rising zero crossing of the latch 3 clock
STEP = 1e-12


def ramp(time, start, width=20e-12):
    return numpy.clip((time - start) / width, 0, 1)


def case(margins, early=None, peak=0.3):
    """Table columns for returns whose mi_b leads its window opening by each margin in s.

    The returns land in every fourth window from 3.65 ns on. fdiv rises at
    3.1 and 3.3 ns, so early, when given, is the margin of a return at
    3.25 ns that lies before the counted periods start. The parked latch 3
    wanders 20 mV about zero, and a firing one swings from -0.45 V to peak.
    """
    time = numpy.arange(0, 3.65e-9 + 4 * CLOCK * len(margins) + 1e-9, STEP)
    window = 0.3 * numpy.sin(2 * math.pi * (time - OPENING) / CLOCK)
    fdiv = 1.2 * (ramp(time, 3.1e-9 - 10e-12) - ramp(time, 3.2e-9 - 10e-12)
                  + ramp(time, 3.3e-9 - 10e-12) - ramp(time, 3.4e-9 - 10e-12))
    latch3 = 0.02 * numpy.sin(2 * math.pi * time / 0.3e-9)
    mi_b = 1.2 * numpy.ones_like(time)
    events = [(OPENING + 2 * CLOCK * round((3.25e-9 - OPENING) / (2 * CLOCK)), early)] if early is not None else []
    first = OPENING + CLOCK * math.ceil((3.65e-9 - OPENING) / CLOCK)
    events += [(first + 4 * CLOCK * index, margin) for index, margin in enumerate(margins)]
    for opening, margin in events:
        fired = max(opening, opening - margin) + 60e-12
        latch3 -= 0.45 * (ramp(time, opening - 2 * CLOCK) - ramp(time, fired - 10e-12))
        latch3 += peak * (ramp(time, fired - 10e-12) - ramp(time, fired + CLOCK - 10e-12))
        mi_b -= 1.2 * (ramp(time, opening - margin - 10e-12) - ramp(time, opening - margin + 3 * PERIOD))
    return {"time": time, "mi_b": mi_b, "window": window, "latch3": latch3, "divided": fdiv}


def write(path, columns, names=("mi_b", "window", "latch3", "divided")):
    """A table as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    data = numpy.column_stack([columns["time"], *[columns[name] for name in names]])
    lines = [" " + " ".join(f"{name:<15}" for name in ["time", *names])]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------ margins

def test_margins_of_known_returns():
    found = mod3_margin.margins(case([19e-12, 45e-12]))
    assert found * 1e12 == pytest.approx([19, 45], abs=0.5)


def test_late_mi_b_reads_negative():
    found = mod3_margin.margins(case([-30e-12, 19e-12]))
    assert found * 1e12 == pytest.approx([-30, 19], abs=0.5)


def test_returns_before_the_counted_periods_are_left_out():
    found = mod3_margin.margins(case([19e-12, 45e-12], early=-80e-12))
    assert found * 1e12 == pytest.approx([19, 45], abs=0.5)


def test_too_few_returns_fail():
    with pytest.raises(MeasureError):
        mod3_margin.margins(case([19e-12]))


def test_a_latch_that_only_half_fires_is_no_return():
    with pytest.raises(MeasureError):
        mod3_margin.margins(case([19e-12, 45e-12], peak=0.1))


def test_a_stalled_divider_fails():
    columns = case([19e-12, 45e-12])
    columns["divided"] = numpy.zeros_like(columns["time"])
    with pytest.raises(MeasureError):
        mod3_margin.margins(columns)


def test_an_mi_b_that_never_switches_fails():
    columns = case([19e-12, 45e-12])
    columns["mi_b"] = 0.6 + 0.1 * columns["window"]
    with pytest.raises(MeasureError):
        mod3_margin.margins(columns)


# ------------------------------------------------------------------ figures over cases

@pytest.mark.parametrize("order", [1, -1])
def test_smallest_margin_in_either_order(tmp_path, order):
    first = write(tmp_path / "mod3_20_f48.txt", case([45e-12, 19e-12][::order]))
    second = write(tmp_path / "mod3_21_f35.txt", case([60e-12, 52e-12][::order]))
    figures = mod3_margin.figures([first, second][::order])
    assert figures["mod3_margin20_f48_ps"] == pytest.approx(19, abs=0.5)
    assert figures["mod3_margin21_f35_ps"] == pytest.approx(52, abs=0.5)
    assert figures["mod3_margin_min_ps"] == pytest.approx(19, abs=0.5)


def test_no_table_fails():
    with pytest.raises(MeasureError):
        mod3_margin.figures([])


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        mod3_margin.figures([tmp_path / "mod3_20_f48.txt"])


def test_table_without_a_column_fails(tmp_path):
    path = write(tmp_path / "mod3_20_f48.txt", case([19e-12, 45e-12]), names=("mi_b", "window", "divided"))
    with pytest.raises(MeasureError):
        mod3_margin.figures([path])


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path / "mod3_20_f48.txt", case([19e-12, 45e-12]))
    lines = path.read_text().split("\n")
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError):
        mod3_margin.figures([path])


def test_table_of_another_name_fails(tmp_path):
    path = write(tmp_path / "mod3_20.txt", case([19e-12, 45e-12]))
    with pytest.raises(MeasureError):
        mod3_margin.figures([path])


def test_script_prints_figures_and_fails_on_a_missing_table(tmp_path):
    path = write(tmp_path / "mod3_20_f48.txt", case([19e-12, 45e-12]))
    done = subprocess.run([sys.executable, str(BENCHES / "mod3_margin.py"), str(path)],
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert "mod3_margin_min_ps = 19" in done.stdout
    done = subprocess.run([sys.executable, str(BENCHES / "mod3_margin.py"), str(path), str(tmp_path / "none.txt")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "mod3 margin failed" in done.stderr
