# ==============================================================================
# test_release.py  tests of the release bench measurements
# ==============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import release  # noqa: E402

TREF = 5e-9


def square(time, period, rise, width, vdd=1.2):
    """Square wave with 10 ps edges, rising at rise + k*period."""
    phase = numpy.mod(time - rise, period)
    return vdd * numpy.clip(phase / 10e-12, 0, 1) * numpy.clip((width - phase) / 10e-12 + 1, 0, 1)


def table(path, time, waves):
    columns = []
    for wave in waves:
        columns += [time, wave]
    numpy.savetxt(path, numpy.column_stack(columns))
    return path


# ------------------------------------------------------------------ edges

def test_rising_edges_of_a_ramp_are_interpolated():
    time = numpy.linspace(0, 4e-9, 401)
    wave = numpy.mod(time, 1e-9) / 1e-9 * 1.2
    edges = release.rising_edges(time, wave, 0.3)
    assert edges == pytest.approx([0.25e-9, 1.25e-9, 2.25e-9, 3.25e-9], abs=1e-13)


def test_falling_edges_are_not_taken():
    time = numpy.linspace(0, 2e-9, 201)
    wave = 1.2 * (time < 1e-9)
    assert release.rising_edges(time, wave, 0.6).size == 0
    assert release.rising_edges(time, 1.2 - wave, 0.6) == pytest.approx([1e-9], abs=1e-11)


@pytest.mark.parametrize("values", [[], [0.5], [0.0, float("nan"), 1.2]])
def test_garbled_waveform_fails(values):
    with pytest.raises(release.ReleaseError):
        release.rising_edges(numpy.arange(len(values)) * 1e-12, values, 0.6)


# ------------------------------------------------------------------ periods

def test_cycles_counts_a_division_period():
    assert release.cycles(1e-9, 1e-9 + 21 / 4.2e9, 4.2e9) == 21
    assert release.cycles(1e-9, 1e-9 + 20 / 4.0e9 + 20e-12, 4.0e9) == 20


def test_cycles_rejects_an_edge_between_input_cycles():
    with pytest.raises(release.ReleaseError):
        release.cycles(0, 20.5 / 4.0e9, 4.0e9)


def edges_of(release_time, first, periods, frequency):
    edges = [release_time + TREF + first]
    for cycles in periods:
        edges.append(edges[-1] + cycles / frequency)
    return numpy.array(edges)


def test_first_edge_after_its_own_reference_edge():
    reference = 2e-9 + TREF * numpy.arange(6)
    divider = edges_of(reference[1], 0.7e-9, [20, 20, 20], 4.0e9)
    figures = release.first_edge(reference, divider, reference[1], 20, 4.0e9, edges=4)
    assert figures["first_ns"] == pytest.approx(0.7, abs=1e-6)
    assert figures["first_period_error"] == 0
    assert figures["next_period_error"] == 0


def test_early_first_edge_reads_negative():
    reference = 2e-9 + TREF * numpy.arange(6)
    divider = edges_of(reference[1], -0.3e-9, [20], 4.0e9)
    figures = release.first_edge(reference, divider, reference[1], 20, 4.0e9)
    assert figures["first_ns"] == pytest.approx(-0.3, abs=1e-6)


def test_short_first_period_and_wrong_next_period_count():
    reference = 2e-9 + TREF * numpy.arange(6)
    divider = edges_of(reference[1], 1.0e-9, [20, 21, 19], 4.2e9)
    figures = release.first_edge(reference, divider, reference[1], 21, 4.2e9, edges=4)
    assert figures["first_period_error"] == 1
    assert figures["next_period_error"] == 2


def test_first_edge_needs_its_periods():
    reference = 2e-9 + TREF * numpy.arange(6)
    with pytest.raises(release.ReleaseError):
        release.first_edge(reference, reference[2:3] + 0.5e-9, reference[1], 20, 4.0e9)
    with pytest.raises(release.ReleaseError):
        release.first_edge(reference[:2], reference[2:4], reference[1], 20, 4.0e9)


# ------------------------------------------------------------------ wrap of the first edge

def sawtooth(boundary, period=1.0, offset=0.9):
    """First edge against release phase, moving on to the next fo2 edge at boundary."""
    return lambda fraction: offset - fraction * period + period * (fraction % 1 >= boundary)


def test_wrap_finds_the_jump_to_the_next_edge():
    first = sawtooth(0.6)
    fractions = [phase / 8 for phase in range(8)]
    early, late = release.wrap(fractions, [first(fraction) for fraction in fractions])
    assert early == pytest.approx((0.5, 0.4))
    assert late == pytest.approx((0.625, 1.275))


def test_wrap_in_any_order_and_past_the_last_phase():
    first = sawtooth(0.95)
    fractions = [phase / 8 for phase in range(8)][::-1]
    early, late = release.wrap(fractions, [first(fraction) for fraction in fractions])
    assert early[0] == pytest.approx(0.875)
    assert late[0] == pytest.approx(1.0)


@pytest.mark.parametrize("fractions, firsts", [([0.0], [0.5]), ([0.0, 0.5], [0.5]), ([0.0, 0.5], [0.5, 0.5])])
def test_wrap_without_a_jump_fails(fractions, firsts):
    with pytest.raises(release.ReleaseError):
        release.wrap(fractions, firsts)


def test_late_branch_is_one_period_above_the_early_line():
    early = (0.5, 0.2)
    assert not release.late_branch(1.0, -0.3, early, 1.0)
    assert release.late_branch(1.0, 0.7, early, 1.0)
    assert not release.late_branch(0.55, 0.15, early, 1.0)
    assert release.late_branch(0.55, 1.15, early, 1.0)


@pytest.mark.parametrize("boundary", [0.5 + 0.3 / 8, 0.5 + 0.9 / 8])
def test_refine_closes_on_both_ends(boundary):
    first = sawtooth(boundary, period=0.952)
    early, late = release.refine(first, (0.5, first(0.5)), (0.625, first(0.625)), 0.952, 4)
    assert early[0] < boundary <= late[0]
    assert late[0] - early[0] == pytest.approx(1 / 128)
    assert early[1] == pytest.approx(0.9 - boundary * 0.952, abs=0.952 / 128)
    assert late[1] == pytest.approx(0.9 - boundary * 0.952 + 0.952, abs=0.952 / 128)


# ------------------------------------------------------------------ worst over cases

@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_both_ends_in_either_order(order):
    cases = [{"first_ns": 0.2, "first_period_error": 0, "next_period_error": 1},
             {"first_ns": 1.3, "first_period_error": 2},
             {"first_ns": 0.8, "first_period_error": 0}][::order]
    figures = release.worst(cases)
    assert figures["divider_first_max_ns"] == 1.3
    assert figures["divider_first_min_ns"] == 0.2
    assert figures["first_period_error"] == 2
    assert figures["next_period_error"] == 1


def test_worst_of_nothing_fails():
    with pytest.raises(release.ReleaseError):
        release.worst([])


# ------------------------------------------------------------------ run tables

def test_case_figures_from_a_run_table(tmp_path):
    time = numpy.arange(0, 20e-9, 5e-12)
    start = 3.5e-9
    ref = square(time, TREF, start, TREF / 2)
    fdiv = square(time, TREF, start + TREF + 0.9e-9, 1e-9) * (time > start + 2e-9)
    hold = 1.2 * (time < start + 0.17e-9)
    align = 1.2 * (time < start + 0.18e-9)
    path = table(tmp_path / "case.txt", time, [ref, fdiv, hold, align])
    figures = release.case_figures(path, start + 20e-12, 20, 2)
    assert figures["first_ns"] == pytest.approx(0.9, abs=0.01)
    assert figures["first_period_error"] == 0
    assert figures["hold_ns"] == pytest.approx(0.17, abs=0.01)
    assert figures["align_ns"] == pytest.approx(0.18, abs=0.01)


def test_truncated_run_table_fails(tmp_path):
    path = tmp_path / "case.txt"
    path.write_text("1e-12 0.0 1e-12 0.0\n2e-12 1.2 2e-12 0.0\n")
    with pytest.raises(release.ReleaseError):
        release.case_figures(path, 0, 20, 2)


def test_missing_run_table_fails(tmp_path):
    with pytest.raises(OSError):
        release.case_figures(tmp_path / "none.txt", 0, 20, 2)


def test_bench_without_corner_files_exits_non_zero(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    done = subprocess.run([sys.executable, str(BENCHES / "release.py")], env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "release bench failed" in done.stderr
