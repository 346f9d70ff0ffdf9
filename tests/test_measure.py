# ==============================================================================
# test_measure.py  tests of the loop waveform measurements
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402


def write_table(path, columns):
    names = list(columns)
    rows = numpy.column_stack([columns[name] for name in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n"
    path.write_text(text)
    return path


def divider_wave(time, frequency, ratio, offset=0.0):
    """Square wave at frequency/ratio with 10 ps edges, rising at offset + k/f."""
    phase = (time - offset) * frequency / ratio
    return 0.6 + 0.6 * numpy.tanh(20 * numpy.sin(2 * math.pi * phase))


# ------------------------------------------------------------------ edges

def test_crossings_rising_and_falling():
    time = numpy.linspace(0.1e-9, 10e-9, 19801)
    value = numpy.sin(2 * math.pi * 1e9 * time)
    rising = measure.crossings(time, value, 0.0, rising=True)
    falling = measure.crossings(time, value, 0.0, rising=False)
    assert rising[:3] == pytest.approx([1e-9, 2e-9, 3e-9], abs=1e-14)
    assert falling[:3] == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9], abs=1e-14)


def test_frequency_over_gate():
    edges = numpy.arange(0, 20) * 5e-9
    times, counted = measure.frequency(edges, 20, 4)
    assert counted == pytest.approx(4.0e9, rel=1e-12)
    assert times[0] == pytest.approx(20e-9)
    _, counted = measure.frequency(edges, 21, 4)
    assert counted == pytest.approx(4.2e9, rel=1e-12)


def test_frequency_needs_edges():
    with pytest.raises(measure.MeasureError):
        measure.frequency(numpy.array([0.0, 5e-9]), 20, 4)


# ------------------------------------------------------------------ settling

def test_settling_of_an_exponential():
    times = numpy.linspace(0, 1e-6, 100001)
    step, tau = 100e-9, 50e-9
    errors = numpy.where(times < step, 0.0, 1000 * numpy.exp(-(times - step) / tau))
    settle = measure.settling_time(times, errors, 100.0, step)
    assert settle == pytest.approx(tau * math.log(10), abs=2e-11)


def test_settling_counts_negative_errors():
    times = numpy.linspace(0, 1e-6, 1001)
    errors = numpy.where((times > 300e-9) & (times < 400e-9), -500.0, 0.0)
    assert measure.settling_time(times, errors, 100.0, 0.0) == pytest.approx(399e-9, abs=1.5e-9)


def test_settling_never_reached():
    times = numpy.linspace(0, 1e-6, 1001)
    assert measure.settling_time(times, numpy.full_like(times, 200.0), 100.0, 0.0) == math.inf


def test_settling_inside_a_window():
    times = numpy.linspace(0, 1e-6, 1001)
    errors = numpy.where((times > 300e-9) & (times < 400e-9), 500.0, 0.0)
    errors = numpy.where(times > 600e-9, -800.0, errors)
    assert measure.settling_time(times, errors, 100.0, 250e-9, 500e-9) == pytest.approx(149e-9, abs=1.5e-9)
    assert measure.settling_time(times, errors, 100.0, 250e-9, 700e-9) == math.inf
    with pytest.raises(measure.MeasureError):
        measure.settling_time(times, errors, 100.0, 2e-6, 3e-6)


def test_divider_error_sign_and_size():
    fast = numpy.arange(40) * 5e-9 / (1 + 100e-6)
    slow = numpy.arange(40) * 5e-9 * 1.002
    times, errors = measure.divider_error_ppm(fast, 5e-9, 4)
    assert errors == pytest.approx(100.0, abs=0.01)
    assert times[0] == pytest.approx(fast[4])
    _, errors = measure.divider_error_ppm(slow, 5e-9, 4)
    assert errors == pytest.approx(1e6 / 1.002 - 1e6, abs=0.01)


def test_divider_error_of_bad_edges():
    with pytest.raises(measure.MeasureError):
        measure.divider_error_ppm(numpy.arange(4) * 5e-9, 5e-9, 4)
    with pytest.raises(measure.MeasureError):
        measure.divider_error_ppm(numpy.arange(10)[::-1] * 5e-9, 5e-9, 4)


def test_agreement_in_both_orders():
    assert measure.agreement_pct(300.0, 250.0) == pytest.approx(20.0)
    assert measure.agreement_pct(250.0, 300.0) == pytest.approx(100 * 50 / 300)
    assert measure.agreement_pct(125.0, 250.0) == pytest.approx(50.0)


def test_agreement_needs_two_settled_runs():
    for model, transistor in ((math.inf, 250.0), (250.0, math.inf), (250.0, 0.0), (math.nan, 250.0), (-1.0, 250.0)):
        with pytest.raises(measure.MeasureError):
            measure.agreement_pct(model, transistor)


def test_largest_error_either_order():
    times = numpy.array([1.0, 2.0, 3.0])
    assert measure.largest_error(times, numpy.array([-30.0, 10.0, 0.0]), 0, 4) == 30.0
    assert measure.largest_error(times, numpy.array([0.0, 10.0, -30.0]), 0, 4) == 30.0
    assert measure.largest_error(times, numpy.array([0.0, 10.0, -30.0]), 0, 2.5) == 10.0


def test_window_error_fixed_in_time():
    times = numpy.arange(0, 2001) * 1e-9
    errors = numpy.where((times >= 1000e-9) & (times < 1050e-9), 150.0, 20.0)
    assert measure.window_error(times, errors, 900e-9, 1100e-9) == 150.0
    assert measure.window_error(times, errors, 1100e-9, 1300e-9) == 20.0
    assert measure.window_error(times, -errors, 900e-9, 1100e-9) == 150.0


def test_window_error_worst_in_both_orders():
    times = numpy.arange(0, 11) * 100e-9
    first = numpy.where(times == 300e-9, -130.0, numpy.where(times == 700e-9, 90.0, 0.0))
    assert measure.window_error(times, first, 200e-9, 800e-9) == 130.0
    assert measure.window_error(times, first[::-1], 200e-9, 800e-9) == 130.0


def test_window_error_needs_the_whole_window():
    times = numpy.arange(0, 1051) * 1e-9
    errors = numpy.zeros_like(times)
    with pytest.raises(measure.MeasureError):
        measure.window_error(times, errors, 900e-9, 1100e-9)
    with pytest.raises(measure.MeasureError):
        measure.window_error(times[950:], errors[950:], 900e-9, 1000e-9)
    with pytest.raises(measure.MeasureError):
        measure.window_error(times, errors, 1000e-9, 900e-9)
    with pytest.raises(measure.MeasureError):
        measure.window_error(numpy.array([]), numpy.array([]), 900e-9, 1000e-9)


def test_average_of_a_ramp():
    time = numpy.linspace(0, 1, 1001)
    assert measure.average(time, 2 * time, 0, 1) == pytest.approx(1.0)
    assert measure.average(time, 2 * time, 0.5, 1) == pytest.approx(1.5)
    with pytest.raises(measure.MeasureError):
        measure.average(time, time, 2, 3)


# ------------------------------------------------------------------ tables and figures

def test_loop_figures_of_an_offset_divider(tmp_path):
    time = numpy.arange(0, 400e-9, 2e-12)
    fout = 4.0e9 * (1 + 50e-6)
    table = {"v(fdiv)": divider_wave(time, fout, 20), "power": numpy.full_like(time, -13.6e-3)}
    path = write_table(tmp_path / "run.txt", {"time": time, **table})
    figures = measure.loop_figures(measure.read_table(path, ["v(fdiv)", "power"]), 20, 4.0e9, 50e-9, 100e-9, 0.6, 4, "power")
    assert figures["freq_error_ppm"] == pytest.approx(50.0, abs=0.5)
    assert figures["fout_ghz"] == pytest.approx(4.0002, abs=1e-5)
    assert figures["settle_ns"] == 0.0
    assert figures["power_mw"] == pytest.approx(13.6)


def test_loop_figures_at_the_wrong_ratio(tmp_path):
    time = numpy.arange(0, 200e-9, 2e-12)
    path = write_table(tmp_path / "run.txt", {"time": time, "v(fdiv)": divider_wave(time, 4.0e9, 20)})
    figures = measure.loop_figures(measure.read_table(path, ["v(fdiv)"]), 21, 4.0e9, 0, 100e-9, 0.6, 4)
    assert figures["freq_error_ppm"] == pytest.approx(50000, rel=1e-3)


def test_stopped_divider_fails(tmp_path):
    time = numpy.arange(0, 200e-9, 2e-12)
    wave = numpy.where(time < 80e-9, divider_wave(time, 4.0e9, 20), 0.0)
    path = write_table(tmp_path / "run.txt", {"time": time, "v(fdiv)": wave})
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(measure.read_table(path, ["v(fdiv)"]), 20, 4.0e9, 0, 100e-9, 0.6, 4)


def test_missing_and_garbled_tables(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.txt", ["v(fdiv)"])
    path = tmp_path / "garbled.txt"
    path.write_text("time v(fdiv)\n0 0.1\n1e-12 abc\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["v(fdiv)"])
    path.write_text("time v(fdiv)\n0 0.1\n1e-12\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["v(fdiv)"])
    path.write_text("0 0.1\n1e-12 0.2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["v(fdiv)"])
    path.write_text("time v(out)\n0 0.1\n1e-12 0.2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["v(fdiv)"])
    path.write_text("time v(fdiv)\n1e-12 0.1\n0 0.2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["v(fdiv)"])


def test_command_fails_on_garbled_input(tmp_path, capsys):
    path = tmp_path / "garbled.txt"
    path.write_text("time v(fdiv)\n0 nan\n1e-12 0.2\n")
    assert measure.main([str(path), "--ratio", "20", "--target", "4e9", "--step", "0"]) == 1
    assert "measure error" in capsys.readouterr().err
