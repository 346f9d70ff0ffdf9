# ==============================================================================
# test_loop.py  tests of the loop bench's own measurements
# ==============================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def square(time, period, offset, width):
    """1.2 V pulses of the given width, rising at offset + k period, with 10 ps edges."""
    phase = numpy.mod(time - offset, period)
    return 1.2 * numpy.clip(numpy.minimum(phase, width - phase) / 10e-12 + 0.5, 0, 1)


def transistor_table(fvco=4.0e9, divider_offset=0.4e-9, align_fall=12.6e-9, vctrl=None, early=None):
    """Ten-cycle run: reference edges at 2.5 ns + k 5 ns, align released after the 12.5 ns edge,
    divider edges from the next reference edge on, divider_offset after each."""
    time = numpy.arange(0, loop.SHORT_STOP, 1e-12)
    own = 12.5e-9 + loop.TREF
    divider = square(time, loop.TREF, own + divider_offset, 1e-9)
    divider = numpy.where(time > own, divider, 0.0)
    if early is not None:
        divider = numpy.maximum(divider, square(time, 100e-9, early, 0.5e-9) * (time < early + 1e-9))
    table = {
        "time": time,
        "vco_out": numpy.sin(2 * math.pi * fvco * (time - own - divider_offset)),
        "v(fdiv)": divider,
        "v(ref_in)": square(time, loop.TREF, loop.TREF / 2, loop.TREF / 2),
        "v(xcore.align)": numpy.where(time < align_fall, 1.2, 0.0),
    }
    table["v(xcore.vctrl)"] = vctrl(time) if vctrl else numpy.full_like(time, 0.6)
    return table


# ------------------------------------------------------------------ counts and first edge

def test_counts_at_the_ratio():
    counted = loop.counts(transistor_table())
    assert counted == [20] * len(counted)
    assert len(counted) >= 9


def test_counts_at_another_frequency():
    counted = loop.counts(transistor_table(fvco=4.2e9))
    assert set(counted[1:]) == {21}


def test_counts_see_an_early_edge():
    counted = loop.counts(transistor_table(early=15e-9))
    assert counted[0] < 20


def test_counts_with_the_first_edge_past_an_oscillator_edge():
    # rising oscillator edges 1 ps after each divider edge, the first divider edge 2 ps late
    table = transistor_table(divider_offset=0.4e-9)
    time, first = table["time"], 12.5e-9 + loop.TREF + 0.4e-9
    table["vco_out"] = numpy.sin(2 * math.pi * 4.0e9 * (time - first - 1e-12))
    late = numpy.where(time > first, square(time, loop.TREF, first + 2e-12, 1e-9), 0.0)
    table["v(fdiv)"] = numpy.where(time < first + 1e-9, late, table["v(fdiv)"])
    counted = loop.counts(table)
    assert counted == [20] * len(counted)


def test_counts_need_edges():
    table = transistor_table()
    table["v(fdiv)"] = numpy.zeros_like(table["time"])
    with pytest.raises(loop.LoopError):
        loop.counts(table)


def test_first_edge_against_its_own_reference_edge():
    assert loop.first_edge(transistor_table(divider_offset=0.4e-9)) == pytest.approx(0.4e-9, abs=2e-12)
    assert loop.first_edge(transistor_table(divider_offset=1.3e-9)) == pytest.approx(1.3e-9, abs=2e-12)


def test_first_edge_follows_the_release_edge():
    table = transistor_table(divider_offset=0.4e-9, align_fall=17.6e-9)
    assert loop.first_edge(table) == pytest.approx(-4.6e-9, abs=2e-12)
    table["v(fdiv)"] = numpy.where(table["time"] > 22.5e-9, table["v(fdiv)"], 0.0)
    assert loop.first_edge(table) == pytest.approx(0.4e-9, abs=2e-12)
    table = transistor_table(divider_offset=0.4e-9)
    table["v(fdiv)"] = numpy.where(table["time"] > 22.5e-9, table["v(fdiv)"], 0.0)
    assert loop.first_edge(table) == pytest.approx(5.4e-9, abs=2e-12)


def test_first_edge_needs_a_release():
    table = transistor_table()
    table["v(xcore.align)"] = numpy.full_like(table["time"], 1.2)
    with pytest.raises(loop.LoopError):
        loop.first_edge(table)


# ------------------------------------------------------------------ phase and correction

def test_phase_errors_sign():
    lagging = transistor_table(divider_offset=0.3e-9)
    leading = transistor_table(divider_offset=-0.3e-9)
    assert loop.phase_errors(lagging, 20e-9) == pytest.approx(0.3e-9, abs=2e-12)
    assert loop.phase_errors(leading, 20e-9) == pytest.approx(-0.3e-9, abs=2e-12)


STEP_TIME = 42.5e-9   # reference phase step inside the synthetic table


def bent(change):
    """vctrl rising 2 mV a period before the step and changing by change V a period after it."""
    def curve(time):
        rate_before, rate_after = 2e-3 / loop.TREF, (2e-3 + change) / loop.TREF
        return 0.6 + numpy.where(time < STEP_TIME, rate_before * time,
                                 rate_before * STEP_TIME + rate_after * (time - STEP_TIME))
    return curve


def steady_table(change=0.0, transient=None):
    """The same run without the step: vctrl bent by change, plus a common transient."""
    return transistor_table(divider_offset=-0.3e-9, vctrl=with_transient(bent(change), transient))


def with_transient(curve, transient):
    if transient is None:
        return curve
    return lambda time: curve(time) + transient(time)


def release_transient(time):
    """A fall after release that slows down, which alone turns the slope up by over 10 mV a period."""
    return 0.6 * numpy.exp(-time / 15e-9)


def stepped_table(change, transient=None):
    return transistor_table(divider_offset=-0.3e-9, vctrl=with_transient(bent(change), transient))


def test_correction_of_a_late_reference():
    figures = loop.correction(stepped_table(-5e-3), steady_table(), STEP_TIME, loop.SHORT_STOP)
    assert figures["correction_mv"] == pytest.approx(-5, abs=0.05)
    assert figures["correction_ok"] == 1.0


def test_correction_of_the_wrong_sign():
    figures = loop.correction(stepped_table(5e-3), steady_table(), STEP_TIME, loop.SHORT_STOP)
    assert figures["correction_mv"] == pytest.approx(5, abs=0.05)
    assert figures["correction_ok"] == 0.0


def test_correction_sees_the_slope_not_the_level():
    # vctrl still rising after the step, but 1.5 mV a period slower: a correction of the right sign
    figures = loop.correction(stepped_table(-1.5e-3), steady_table(), STEP_TIME, loop.SHORT_STOP)
    assert figures["correction_mv"] == pytest.approx(-1.5, abs=0.05)
    assert figures["correction_ok"] == 1.0


def test_correction_cancels_a_transient_of_both_runs():
    stepped = stepped_table(-5e-3, release_transient)
    steady = steady_table(0.0, release_transient)
    assert loop.slope_change(steady, STEP_TIME, loop.SHORT_STOP) > 10e-3
    figures = loop.correction(stepped, steady, STEP_TIME, loop.SHORT_STOP)
    assert figures["correction_mv"] == pytest.approx(-5, abs=0.05)
    assert figures["slope_change_steady_mv"] > 10
    assert figures["correction_ok"] == 1.0


def test_correction_takes_the_steady_run_as_the_reference():
    # 2 mV a period down with the step and 3 mV up without it: 5 mV down. Swapped, 5 mV up.
    stepped, steady = stepped_table(-2e-3), steady_table(3e-3)
    figures = loop.correction(stepped, steady, STEP_TIME, loop.SHORT_STOP)
    assert figures["correction_mv"] == pytest.approx(-5, abs=0.05)
    assert figures["correction_ok"] == 1.0
    swapped = loop.correction(steady, stepped, STEP_TIME, loop.SHORT_STOP)
    assert swapped["correction_mv"] == pytest.approx(5, abs=0.05)
    assert swapped["correction_ok"] == 0.0


def test_correction_needs_the_steady_run():
    short = steady_table()
    short = {name: values[short["time"] < STEP_TIME - 4 * loop.TREF] for name, values in short.items()}
    with pytest.raises(loop.LoopError):
        loop.correction(stepped_table(-5e-3), short, STEP_TIME, loop.SHORT_STOP)


def test_correction_reads_the_named_node():
    table, steady = stepped_table(-5e-3), steady_table()
    for run in (table, steady):
        run["v(vctrl)"] = run.pop("v(xcore.vctrl)")
    figures = loop.correction(table, steady, STEP_TIME, loop.SHORT_STOP, "v(vctrl)")
    assert figures["correction_mv"] == pytest.approx(-5, abs=0.05)
    with pytest.raises(KeyError):
        loop.correction(table, steady, STEP_TIME, loop.SHORT_STOP)


# ------------------------------------------------------------------ run in lock

def probe_table(first=1.3e-9, clock=7.65e-9):
    """First run: release on the 12.5 ns edge, the divider's first edge first after the own edge
    and every 5 ns after it, clk100 rising at clock + k 10 ns."""
    table = transistor_table(divider_offset=first)
    time, own = table["time"], 12.5e-9 + loop.TREF
    table["v(fdiv)"] = numpy.where(time > own + first - 0.1e-9, square(time, loop.TREF, own + first, 1e-9), 0.0)
    table["v(clk100)"] = square(time, 2 * loop.TREF, clock, loop.TREF)
    return table


def test_schedule_puts_the_reference_on_the_divider():
    plan = loop.schedule(probe_table(first=1.3e-9))
    assert plan["shift"] == pytest.approx(1.3e-9, abs=2e-12)
    assert plan["window"] == pytest.approx((19.05e-9, 39.05e-9), abs=3e-12)
    assert plan["read"] == pytest.approx(59.05e-9, abs=3e-12)
    assert plan["step"] == pytest.approx(42.5e-9)
    assert plan["step_time"] == pytest.approx(43.8e-9, abs=2e-12)
    assert plan["correction_end"] == pytest.approx(63.8e-9, abs=2e-12)
    assert plan["stop"] == pytest.approx(loop.SHORT_STOP + 1.3e-9, abs=2e-12)


def test_schedule_with_an_early_first_edge():
    plan = loop.schedule(probe_table(first=-0.2e-9))
    assert plan["shift"] == pytest.approx(-0.2e-9, abs=2e-12)
    assert plan["window"][0] == pytest.approx(17.55e-9, abs=3e-12)


def test_schedule_follows_the_phase_of_clk100():
    plan = loop.schedule(probe_table(first=1.3e-9, clock=12.65e-9))
    assert plan["window"] == pytest.approx((24.05e-9, 44.05e-9), abs=3e-12)
    assert plan["step"] == pytest.approx(47.5e-9)
    assert plan["step_time"] > plan["window"][1]


def test_schedule_needs_clk100_and_a_divider_edge():
    table = probe_table()
    table["v(clk100)"] = numpy.zeros_like(table["time"])
    with pytest.raises(loop.LoopError):
        loop.schedule(table)
    table = probe_table()
    table["v(fdiv)"] = numpy.zeros_like(table["time"])
    with pytest.raises(loop.LoopError):
        loop.schedule(table)
    with pytest.raises(loop.LoopError):
        loop.schedule(probe_table(first=2.6e-9))
    with pytest.raises(KeyError):
        loop.schedule({name: value for name, value in probe_table().items() if name != "v(clk100)"})


def rising_starts(text):
    """Times at which the reference source starts each rise, from its pwl points."""
    points = [line[1:].split() for line in text.split("\n") if line.startswith("+")]
    return numpy.array([float(time) for (time, value), (_, after) in zip(points, points[1:])
                        if value == "0" and after == "{vdd}"])


def test_reference_moved_then_late():
    rising = rising_starts(loop.reference(60e-9, 42.5e-9, 17.5e-9, 1.3e-9))
    assert rising[:3] == pytest.approx([2.5e-9, 7.5e-9, 12.5e-9], abs=1e-15)
    assert rising[3:8] == pytest.approx(numpy.arange(17.5e-9, 42e-9, 5e-9) + 1.3e-9, abs=1e-15)
    assert rising[8:] == pytest.approx(numpy.arange(42.5e-9, 60e-9, 5e-9) + 1.8e-9, abs=1e-15)


def test_reference_unmoved_by_default():
    rising = rising_starts(loop.reference(30e-9, 12.5e-9))
    assert rising == pytest.approx([2.5e-9, 7.5e-9, 13e-9, 18e-9, 23e-9, 28e-9], abs=1e-15)


def test_count_window_sources():
    sources = loop.count_window((19.05e-9, 39.05e-9))
    enable, clear = sources.split("\n")
    assert enable.split()[4:] == ["0", "0", "1.9050e-08", "0", "1.9080e-08", "{vdd}", "3.9050e-08", "{vdd}",
                                  "3.9080e-08", "0"]
    assert clear.split()[4:] == ["0", "{vdd}", "1.9050e-08", "{vdd}", "1.9080e-08", "0"]
    assert "{vdd}" in loop.count_window(None).split("\n")[1] and loop.count_window(None).split("\n")[0].endswith(" 0")


def counter_table(value, begin=20.05e-9, end=40.05e-9, vdd=1.14):
    """fo2 at 1 GHz rising at 0.3 ns + k 1 ns, the resampled enable high from the first fo2 edge
    after begin to the first after end, and the count bits holding value."""
    time = numpy.arange(0, 60e-9, 5e-12)
    fo2 = square(time, 1e-9, 0.3e-9, 0.5e-9) * vdd / 1.2
    opened, closed = math.ceil((begin - 0.3e-9) / 1e-9) * 1e-9 + 0.35e-9, math.ceil((end - 0.3e-9) / 1e-9) * 1e-9 + 0.35e-9
    table = {"time": time, "v(xcore.fo2)": fo2,
             "v(xcore.xcounter.sampled)": numpy.where((time > opened) & (time < closed), vdd, 0.0)}
    for bit in range(11):
        table[f"v(count{bit})"] = numpy.full_like(time, vdd * ((value >> bit) & 1))
    return table


def test_counter_error_of_an_exact_count():
    figures = loop.counter_error(counter_table(20), 55e-9, 1.14)
    assert figures == {"counter_error": 0, "count_reading": 20, "count_edges": 20}


def test_counter_error_either_side():
    assert loop.counter_error(counter_table(21), 55e-9, 1.14)["counter_error"] == 1
    assert loop.counter_error(counter_table(18), 55e-9, 1.14)["counter_error"] == 2
    assert loop.counter_error(counter_table(20 + 1024), 55e-9, 1.14)["counter_error"] == 1024


def test_counter_reads_every_bit():
    assert loop.reading(counter_table(0b10110011011), 55e-9, 1.14) == 0b10110011011
    assert loop.reading(counter_table(1), 55e-9, 1.14) == 1


def test_counter_error_of_a_garbled_bit():
    table = counter_table(20)
    table["v(count4)"] = numpy.full_like(table["time"], 0.57)
    with pytest.raises(loop.LoopError):
        loop.counter_error(table, 55e-9, 1.14)


def test_counter_error_needs_a_window():
    table = counter_table(0, begin=20.05e-9, end=22.05e-9)
    with pytest.raises(loop.LoopError):
        loop.counter_error(table, 55e-9, 1.14)
    table = counter_table(20)
    del table["v(xcore.xcounter.sampled)"]
    with pytest.raises(KeyError):
        loop.counter_error(table, 55e-9, 1.14)


# ------------------------------------------------------------------ settling figures

PHASE, RATIO = loop.PHASE_RUN, loop.RATIO_RUN
GATE_NS = loop.TREF * loop.GATE * 1e9      # a frequency count's gate
WINDOW_BEGIN, WINDOW_END = (RATIO.ratio + offset for offset in loop.LOCK_WINDOW)


def divider_edges(error_ppm, stop, gap=None):
    """Divider edges up to stop whose frequency error is error_ppm(t), none inside gap."""
    edges, t = [], loop.TREF / 2
    while t < stop:
        if gap is None or not gap[0] < t < gap[1]:
            edges.append(t)
        t += loop.TREF / (1 + error_ppm(t) * 1e-6)
    return numpy.array(edges)


def ratio_edges(error_ppm, stop=RATIO.stop):
    """A ratio run with 80 ns in hold after the step."""
    return divider_edges(error_ppm, stop, (RATIO.ratio + 20e-9, RATIO.ratio + 100e-9))


def excursion(begin, end, value, rest=10.0):
    return lambda t: value if begin <= t < end else rest


def test_runs_carry_one_step_each_and_the_window():
    assert PHASE.ratio == math.inf and RATIO.late == math.inf
    assert loop.LOCK_WINDOW[0] == pytest.approx(900e-9) and loop.LOCK_WINDOW[1] >= 1100e-9
    assert RATIO.stop > WINDOW_END
    with pytest.raises(loop.LoopError):
        loop.step_figures(ratio_edges(lambda t: 0.0), RATIO.stop, loop.Run("both", 500e-9, 700e-9, RATIO.stop))
    with pytest.raises(loop.LoopError):
        loop.step_figures(ratio_edges(lambda t: 0.0), RATIO.stop, loop.Run("none", math.inf, math.inf, RATIO.stop))


def test_settling_after_the_phase_step():
    edges = divider_edges(excursion(PHASE.late, PHASE.late + 120e-9, 2000.0), PHASE.stop)
    figures = loop.step_figures(edges, PHASE.stop, PHASE)
    assert figures == {"phase_settle_ns": pytest.approx(120 + GATE_NS, abs=6)}
    edges = divider_edges(excursion(PHASE.late, PHASE.late + 120e-9, -2000.0), PHASE.stop)
    assert loop.phase_figures(edges, PHASE.stop)["phase_settle_ns"] == pytest.approx(120 + GATE_NS, abs=6)


def test_phase_run_that_never_settles():
    edges = divider_edges(excursion(PHASE.late, PHASE.stop, 150.0), PHASE.stop)
    assert loop.phase_figures(edges, PHASE.stop)["phase_settle_ns"] == math.inf


def test_acquisition_relock_and_lock_error():
    def error(t):
        if 150e-9 <= t < 400e-9:
            return 3000.0
        if RATIO.ratio + 100e-9 <= t < RATIO.ratio + 300e-9:
            return -500.0
        return 10.0
    figures = loop.ratio_figures(ratio_edges(error), RATIO.stop)
    assert figures["acquisition_end_ns"] == pytest.approx(400 + GATE_NS, abs=6)
    assert figures["ratio_settle_ns"] == pytest.approx(300 + GATE_NS, abs=6)
    assert figures["freq_error_ppm"] == pytest.approx(10, abs=0.5)


def test_lock_error_inside_the_band_at_settling_but_not_in_the_window():
    # out of the band for 50 ns inside the window: a window placed after the last point
    # outside the band would read 10 ppm, the fixed window reads the excursion
    for sign in (1, -1):
        edges = ratio_edges(excursion(WINDOW_BEGIN + 40e-9, WINDOW_BEGIN + 90e-9, sign * 150.0))
        figures = loop.ratio_figures(edges, RATIO.stop)
        assert figures["ratio_settle_ns"] * 1e-9 + RATIO.ratio > WINDOW_BEGIN
        assert figures["freq_error_ppm"] == pytest.approx(150, abs=3)


def test_lock_window_fixed_in_time():
    # an excursion that ends a gate before the window opens, and one after it closes
    before = ratio_edges(excursion(WINDOW_BEGIN - 100e-9, WINDOW_BEGIN - GATE_NS * 1e-9 - 5e-9, 500.0))
    assert loop.ratio_figures(before, RATIO.stop)["freq_error_ppm"] == pytest.approx(10, abs=0.5)
    after = ratio_edges(excursion(WINDOW_END + 1e-9, RATIO.stop, 500.0))
    assert loop.ratio_figures(after, RATIO.stop)["freq_error_ppm"] == pytest.approx(10, abs=0.5)
    opening = ratio_edges(excursion(WINDOW_BEGIN - 40e-9, WINDOW_BEGIN + 20e-9, 500.0))
    assert loop.ratio_figures(opening, RATIO.stop)["freq_error_ppm"] == pytest.approx(500, abs=10)


def test_lock_error_worst_in_both_orders():
    def pair(first, second):
        middle = (WINDOW_BEGIN + WINDOW_END) / 2
        return lambda t: (first if WINDOW_BEGIN <= t < middle - 30e-9 else
                          second if middle <= t < WINDOW_END - 30e-9 else 0.0)
    assert loop.ratio_figures(ratio_edges(pair(150.0, -120.0)), RATIO.stop)["freq_error_ppm"] == pytest.approx(150, abs=3)
    assert loop.ratio_figures(ratio_edges(pair(-120.0, 150.0)), RATIO.stop)["freq_error_ppm"] == pytest.approx(150, abs=3)


def test_ratio_run_that_ends_before_the_window_closes():
    short = RATIO.ratio + 1050e-9
    with pytest.raises(measure.MeasureError):
        loop.ratio_figures(ratio_edges(lambda t: 0.0, short), short)
    assert loop.ratio_figures(ratio_edges(lambda t: 0.0), RATIO.stop)["freq_error_ppm"] == pytest.approx(0, abs=0.5)


def test_settling_of_a_stopped_divider():
    edges = ratio_edges(lambda t: 0.0)
    with pytest.raises(loop.LoopError):
        loop.ratio_figures(edges[edges < RATIO.stop - 200e-9], RATIO.stop)
    edges = divider_edges(lambda t: 0.0, PHASE.stop)
    with pytest.raises(loop.LoopError):
        loop.phase_figures(edges[edges < PHASE.stop - 200e-9], PHASE.stop)


def settling_table(edges, stop, locked_at=None, failed_at=None):
    """A written run with 1.2 V divider pulses of 1 ns at the given edges, ramps of 200 ps."""
    time = numpy.arange(0, stop, 50e-12)
    corners = numpy.column_stack([edges - 100e-12, edges + 100e-12, edges + 1e-9, edges + 1.2e-9]).ravel()
    fdiv = numpy.interp(time, corners, numpy.tile([0.0, 1.2, 1.2, 0.0], len(edges)))
    columns = {"time": time, "v(fdiv)": fdiv}
    for name in loop.SETTLING_NAMES[1:]:
        columns[name] = numpy.zeros_like(time)
    if locked_at is not None:
        columns["v(locked)"] = numpy.where(time >= locked_at, 1.2, 0.0)
    if failed_at is not None:
        columns["v(cal_fail)"] = numpy.where(time >= failed_at, 1.2, 0.0)
    return columns


def write_table(path, columns):
    names = list(columns)
    rows = numpy.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def test_run_figures_from_the_written_table(tmp_path):
    error = excursion(RATIO.ratio + 100e-9, RATIO.ratio + 300e-9, -500.0)
    write_table(tmp_path / f"{RATIO.name}.txt", settling_table(ratio_edges(error), RATIO.stop, locked_at=1.2e-6))
    table, figures = loop.run_figures(tmp_path, RATIO)
    assert figures["ratio_settle_ns"] == pytest.approx(300 + GATE_NS, abs=6)
    assert figures["freq_error_ppm"] == pytest.approx(10, abs=1)
    assert loop.controller_state(table) == {"locked": 1.0, "cal_fail": 0.0}


def test_controller_state_at_the_end_of_the_run():
    edges = ratio_edges(lambda t: 0.0)
    late = settling_table(edges, RATIO.stop, locked_at=RATIO.stop - 1e-9, failed_at=1e-6)
    assert loop.controller_state(late) == {"locked": 1.0, "cal_fail": 1.0}
    lost = settling_table(edges, RATIO.stop, locked_at=1e-6)
    lost["v(locked)"] = numpy.where(lost["time"] > 1.5e-6, 0.0, lost["v(locked)"])
    assert loop.controller_state(lost) == {"locked": 0.0, "cal_fail": 0.0}


def test_run_figures_of_missing_and_garbled_tables(tmp_path):
    with pytest.raises(measure.MeasureError):
        loop.run_figures(tmp_path, RATIO)
    columns = settling_table(ratio_edges(lambda t: 0.0), RATIO.stop)
    write_table(tmp_path / f"{RATIO.name}.txt", columns)
    path = tmp_path / f"{RATIO.name}.txt"
    lines = path.read_text().split("\n")
    path.write_text("\n".join(lines[:500] + [lines[500].replace(" ", " x", 1)] + lines[501:]))
    with pytest.raises(measure.MeasureError):
        loop.run_figures(tmp_path, RATIO)
    del columns["v(locked)"]
    write_table(path, columns)
    with pytest.raises(measure.MeasureError):
        loop.run_figures(tmp_path, RATIO)


def test_agreement_in_both_orders():
    slow = {"phase_settle_ns": 240.0, "ratio_settle_ns": 300.0}
    fast = {"phase_settle_ns": 200.0, "ratio_settle_ns": 360.0}
    model = lambda figures: {f"model_{name}": value for name, value in figures.items()}
    assert loop.agreement(model(slow) | fast) == pytest.approx({"phase_step_error_pct": 20.0, "ratio_step_error_pct": 100 * 60 / 360})
    assert loop.agreement(model(fast) | slow) == pytest.approx({"phase_step_error_pct": 100 * 40 / 240, "ratio_step_error_pct": 20.0})


def test_agreement_of_a_run_that_never_settled():
    figures = {"model_phase_settle_ns": 200.0, "phase_settle_ns": math.inf, "model_ratio_settle_ns": 300.0, "ratio_settle_ns": 310.0}
    result = loop.agreement(figures)
    assert "phase_step_error_pct" not in result
    assert result["ratio_step_error_pct"] == pytest.approx(100 * 10 / 310)


def test_agreement_needs_both_settling_times():
    with pytest.raises(KeyError):
        loop.agreement({"phase_settle_ns": 200.0, "ratio_settle_ns": 300.0})


# ------------------------------------------------------------------ controls and presets

def test_controls_decoded_at_the_sampling_times():
    time = numpy.array([0.0, 10e-9, 10.01e-9, 20e-9])
    high, low = [1.2, 1.2, 0.0, 0.0], [0.0, 0.0, 1.2, 1.2]
    table = {"time": time, "v(hold)": high, "v(align)": high, "v(p0)": low,
             "v(band3)": high, "v(band2)": low, "v(band1)": low, "v(band0)": high,
             "v(trim2)": low, "v(trim1)": high, "v(trim0)": low}
    first, second = loop.controls(table, numpy.array([5e-9, 15e-9]))
    assert first == {"hold": True, "align": True, "band": 9, "ratio": 20, "trim": 2}
    assert second == {"hold": False, "align": False, "band": 6, "ratio": 21, "trim": 5}


def test_band_curve_in_gigahertz():
    class Straight:
        def frequency(self, band, vctrl):
            return 4.0e9 + 1e8 * band + 250e6 * (vctrl - 0.6)
    points = [float(value) for value in loop.band_curve(Straight(), 2).split(",")]
    assert points[0::2] == pytest.approx(list(loop.VCTRL_TABLE))
    assert points[1::2] == pytest.approx([4.2 + 0.25 * (vctrl - 0.6) for vctrl in loop.VCTRL_TABLE])


def test_controller_sources_must_exist(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "ROOT", tmp_path)
    with pytest.raises(loop.LoopError):
        loop.compile_controller(tmp_path, {"band20": 9, "band21": 4, "trim20": 3, "trim21": 3}, True)


def test_bridge_counts_each_clock_edge_once(tmp_path):
    # ten rising edges with 1 ns ramps through the settling deck's bridge into Icarus
    compiled = subprocess.run(["iverilog", "-g2012", "-o", "edge_counter.vvp", str(CASES / "edge_counter.sv")],
                              cwd=tmp_path, capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    bits = [f"g{bit}" for bit in reversed(range(8))]
    deck = f"""bridge edge count
vclock clock 0 pulse(0 1.2 1n 1n 1n 3n 10n)
{loop.bridge_models(1.2)}
.model counter d_cosim simulation="ivlng" sim_args=["edge_counter.vvp"] delay=10p
aread    [clock] [g_clock] to_digital
acounter [g_clock] [{" ".join(bits)}] counter
adrive   [{" ".join(bits)}] [{" ".join("a" + bit for bit in bits)}] to_analog
{chr(10).join(f"r{bit} a{bit} 0 1k" for bit in bits)}
.tran 10p 98n
.control
set wr_singlescale
run
wrdata count.txt {" ".join(f"v(a{bit})" for bit in bits)}
.endc
.end
"""
    (tmp_path / "count.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "count.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    last = numpy.loadtxt(tmp_path / "count.txt", ndmin=2)[-1, 1:]
    assert sum(1 << (7 - index) for index, level in enumerate(last) if level > 0.6) == 10


def test_model_only_needs_the_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert loop.main(["--model-only"]) == 2


# ------------------------------------------------------------------ model replay

def replay_table(fall=12.6e-9, fraction=0.5, stop=200e-9):
    """Controls of a run released on the 12.5 ns edge, fo2 at 1 GHz with the given phase at the release."""
    time = numpy.arange(0, stop, 10e-12)
    released = numpy.where(time < fall, 1.2, 0.0)
    zero, one = numpy.zeros_like(time), numpy.full_like(time, 1.2)
    return {"time": time, "v(hold)": released, "v(align)": released, "v(fo2phase)": (time - fall) * 1e9 + fraction,
            "v(p0)": zero, "v(band3)": one, "v(band2)": zero, "v(band1)": zero, "v(band0)": one,
            "v(trim2)": one, "v(trim1)": zero, "v(trim0)": zero}


def flat_parameters(kvco=1e5):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
    from model.parameters import Parameters
    vctrl = [0.35, 0.6, 0.85]
    icp = [[1e-3] * 3 for _ in range(8)]
    errors = [-250e-12 + 10e-12 * index for index in range(51)]
    return Parameters(corner="tt", vdd=1.2, tref=5e-9, vmid=0.6, vctrl=vctrl,
                      band_hz=[[4.0e9 + kvco * (value - 0.6) for value in vctrl]] * 16, vout=[0.0, 0.6, 1.2],
                      icp_up=icp, icp_dn=icp, reset_delay=150e-12, divider_delay=0.4e-9,
                      r1=3.5e3, c1=30e-12, c2=0.6e-12, r3=2.2e3, c3=0.4e-12,
                      charge_trims=[4], charge_vlock=[0.6], charge_errors=[errors],
                      charge_values=[[1e-3 * error for error in errors]], charge_offset=[0.0],
                      charge_slope=[1e-3], charge_dc=[1e-3])


def test_model_replay_takes_the_release_of_the_run():
    edges = loop.model_edges(flat_parameters(), replay_table(fraction=0.5), 9, 4)
    assert edges[0] == pytest.approx(12.5e-9 + 0.5e-9 + 5e-9 + 0.4e-9, abs=10e-12)
    assert numpy.diff(edges) == pytest.approx(5e-9, abs=10e-12)
    edges = loop.model_edges(flat_parameters(), replay_table(fraction=0.9), 9, 4)
    assert edges[0] == pytest.approx(12.5e-9 + 0.1e-9 + 5e-9 + 0.4e-9, abs=10e-12)


def test_model_replay_follows_the_phase_step():
    steady = loop.model_edges(flat_parameters(250e6), replay_table(stop=500e-9), 9, 4)
    stepped = loop.model_edges(flat_parameters(250e6), replay_table(stop=500e-9), 9, 4, late=100e-9)
    assert stepped[-1] - steady[-1] == pytest.approx(loop.LATE, abs=20e-12)
    assert stepped[5] == pytest.approx(steady[5], abs=1e-15)


def test_settled_replay_starts_in_lock():
    # from the first period on the divider edges sit on the reference edges, where a replay
    # from vmid first waits for the release; after the step both move by the step
    settled = loop.model_edges(flat_parameters(250e6), replay_table(stop=500e-9), 9, 4, late=100e-9, settled=True)
    acquired = loop.model_edges(flat_parameters(250e6), replay_table(stop=500e-9), 9, 4, late=100e-9)
    ideal = loop.TREF / 2 + loop.TREF * numpy.arange(len(settled))
    assert settled[:19] == pytest.approx(ideal[:19], abs=1e-12)
    assert acquired[0] > 12.6e-9
    assert settled[-1] - ideal[-1] == pytest.approx(loop.LATE, abs=20e-12)


def test_settled_replay_needs_a_released_loop_at_the_step():
    with pytest.raises(loop.LoopError):
        loop.model_edges(flat_parameters(), replay_table(fall=150e-9, stop=500e-9), 9, 4, late=100e-9, settled=True)
    with pytest.raises(loop.LoopError):
        loop.model_edges(flat_parameters(), replay_table(stop=500e-9), 9, 4, settled=True)


# ------------------------------------------------------------------ CPU time of a run

BUSY = "import os\ntotal = 0\nfor index in range({count}):\n    total += index * index\ntimes = os.times()\nprint(times.user + times.system)\n"


def test_cpu_time_is_the_child_own(tmp_path):
    code, seconds = loop.counted([sys.executable, "-c", BUSY.format(count=4_000_000)], tmp_path, tmp_path / "busy.log")
    own = float((tmp_path / "busy.log").read_text())
    assert code == 0
    assert own > 0.1
    assert seconds == pytest.approx(own, abs=0.05)


def test_cpu_time_is_not_wall_time(tmp_path):
    code, seconds = loop.counted([sys.executable, "-c", "import time\ntime.sleep(1.0)"], tmp_path, tmp_path / "idle.log")
    assert code == 0
    assert seconds < 0.3


def test_cpu_time_of_a_failed_command(tmp_path):
    code, _ = loop.counted([sys.executable, "-c", "raise SystemExit(3)"], tmp_path, tmp_path / "failed.log")
    assert code == 3
    with pytest.raises(loop.LoopError):
        loop.ngspice(tmp_path, "garbled", "garbled deck\nr1 a\n.tran 1n 10n\n.end\n")


# ------------------------------------------------------------------ band fit in workers

def fit_module():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
    from model import fit
    return fit


def curve_lines(codes):
    fit = fit_module()
    return [f"curve {code} {vctrl} {4e9 + 1e8 * code + 1e6 * index}" for code in codes
            for index, vctrl in enumerate(fit.VCTRL_GRID)]


def test_band_curves_from_interleaved_workers():
    fit = fit_module()
    logs = ["\n".join(curve_lines(range(worker, 16, 4))) for worker in (2, 0, 3, 1)]
    curves = fit.band_curves("\n".join(logs))
    assert curves[13] == pytest.approx([4e9 + 13e8 + 1e6 * index for index in range(len(fit.VCTRL_GRID))])
    assert curves[0][0] == 4e9 and curves[15][-1] == 4e9 + 15e8 + 4e6


def test_band_curves_refuse_a_point_twice_or_a_stray_band():
    fit = fit_module()
    lines = curve_lines(range(16))
    with pytest.raises(fit.FitError):
        fit.band_curves("\n".join(lines[:-1] + [lines[0]]))
    with pytest.raises(fit.FitError):
        fit.band_curves("\n".join(lines[:-1] + ["curve 16 0.85 4.1e9"]))
    with pytest.raises(fit.FitError):
        fit.band_curves("\n".join(lines[:-1] + ["curve 15 0.9 4.1e9"]))


def test_band_deck_runs_its_own_codes(monkeypatch):
    fit = fit_module()
    monkeypatch.setattr(fit, "oscillator", lambda text: "")
    deck = fit.band_deck("header.spice", "cells.spice", "", range(1, 16, 4))
    assert "compose codes values 1 5 9 13\n" in deck
    assert "set num_threads=1" in deck
    assert "compose codes values 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15\n" in fit.band_deck("h", "n", "")
