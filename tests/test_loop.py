# ==============================================================================
# test_loop.py  tests of the loop bench's own measurements
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402


def square(time, period, offset, width):
    """1.2 V pulses of the given width, rising at offset + k period, with 10 ps edges."""
    phase = numpy.mod(time - offset, period)
    return 1.2 * numpy.clip(numpy.minimum(phase, width - phase) / 10e-12 + 0.5, 0, 1)


def transistor_table(fvco=4.0e9, divider_period=5e-9, divider_offset=9.0e-9, vctrl=None):
    time = numpy.arange(0, loop.SHORT_STOP, 1e-12)
    table = {
        "time": time,
        "vco_out": numpy.sin(2 * math.pi * fvco * time + 0.3),
        "v(fdiv)": numpy.where(time > loop.SHORT_RELEASE + 0.5e-9, square(time, divider_period, divider_offset, 1e-9), 0.0),
        "v(ref_in)": square(time, loop.TREF, loop.TREF / 2, loop.TREF / 2),
    }
    table["v(xcore.vctrl)"] = vctrl(time) if vctrl else numpy.full_like(time, 0.6)
    return table


# ------------------------------------------------------------------ counts

def test_counts_at_the_ratio():
    counted = loop.counts(transistor_table())
    assert counted[1:] == [20] * len(counted[1:])
    assert len(counted) >= 9


def test_counts_at_another_frequency():
    counted = loop.counts(transistor_table(fvco=4.2e9))
    assert set(counted[1:]) == {21}


def test_counts_need_edges():
    table = transistor_table()
    table["v(fdiv)"] = numpy.zeros_like(table["time"])
    with pytest.raises(loop.LoopError):
        loop.counts(table)


def test_first_edge():
    table = transistor_table(divider_offset=9.0e-9)
    assert loop.first_edge(table) == pytest.approx(9.0e-9 - loop.SHORT_RELEASE - 0.1e-9, abs=2e-12)


# ------------------------------------------------------------------ phase and correction

def test_phase_errors_sign():
    lagging = transistor_table(divider_offset=loop.TREF / 2 + 0.3e-9)
    leading = transistor_table(divider_offset=loop.TREF / 2 - 0.3e-9)
    assert loop.phase_errors(lagging, 10e-9) == pytest.approx(0.3e-9, abs=2e-12)
    assert loop.phase_errors(leading, 10e-9) == pytest.approx(-0.3e-9, abs=2e-12)


def test_correction_of_a_late_reference():
    falling = lambda time: 0.6 - 0.02 * numpy.clip((time - loop.SHORT_STEP) / 20e-9, 0, 1)
    table = transistor_table(divider_offset=loop.TREF / 2 - 0.3e-9, vctrl=falling)
    table["v(fdiv)"] = numpy.where(table["time"] > 40e-9, square(table["time"], loop.TREF, loop.TREF / 2 - 0.1e-9, 1e-9), table["v(fdiv)"])
    figures = loop.correction(table)
    assert figures["correction_mv"] == pytest.approx(-20, abs=0.5)
    assert figures["correction_ok"] == 1.0


def test_correction_of_the_wrong_sign():
    rising = lambda time: 0.6 + 0.02 * numpy.clip((time - loop.SHORT_STEP) / 20e-9, 0, 1)
    table = transistor_table(divider_offset=loop.TREF / 2 - 0.3e-9, vctrl=rising)
    figures = loop.correction(table)
    assert figures["correction_mv"] == pytest.approx(20, abs=0.5)
    assert figures["correction_ok"] == 0.0


# ------------------------------------------------------------------ oscillator fit

def fit_log(frequencies):
    lines = []
    for vctrl, frequency in zip(loop.FIT_VCTRL, frequencies):
        lines += [f"const.vnow = {vctrl:.10e}", f"tran1.fit_hz = {frequency:.10e}"]
    return "\n".join(lines) + "\n"


def test_fit_and_lock_voltage():
    frequencies = [4.0e9 + 250e6 * (vctrl - 0.55) for vctrl in loop.FIT_VCTRL]
    coefficients = loop.fit_oscillator(fit_log(frequencies))
    assert loop.lock_voltage(coefficients, 4.0e9) == pytest.approx(0.55, abs=1e-6)
    assert numpy.polyval(numpy.polyder(coefficients), 0.0) == pytest.approx(250e6, rel=1e-6)


def test_fit_with_a_missing_point():
    frequencies = [4.0e9] * len(loop.FIT_VCTRL)
    with pytest.raises(loop.LoopError):
        loop.fit_oscillator(fit_log(frequencies).split("const.vnow", 2)[0] + "garbled\n")


def test_fit_of_a_stopped_oscillator():
    with pytest.raises(loop.LoopError):
        loop.fit_oscillator(fit_log([0.0] * len(loop.FIT_VCTRL)))


def test_lock_voltage_outside_the_band():
    coefficients = numpy.array([0.0, 0.0, 250e6, 4.5e9])
    with pytest.raises(loop.LoopError):
        loop.lock_voltage(coefficients, 4.0e9)
