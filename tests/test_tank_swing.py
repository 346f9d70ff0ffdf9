# ==============================================================================
# test_tank_swing.py  tests of the oscillator tank swing measurement
# ==============================================================================

import sys
from pathlib import Path

import numpy
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import tank_swing  # noqa: E402

TARGET = tank_swing.TARGET
STEP   = 1e-12


# ------------------------------------------------------------------ synthetic tanks

def sine(amplitude, frequency=TARGET, offset=0.0, stop=None):
    """A tank sine over the whole run, with a start-up burst twice as large before the window."""
    start, end = tank_swing.window()
    time = numpy.arange(0, (stop or end) + STEP, STEP)
    wave = amplitude * numpy.sin(2 * numpy.pi * frequency * time) + offset
    wave[time < 0.8 * start] *= 2
    return time, wave


def write_wave(path, time, wave, header=" time tank"):
    rows = "\n".join(f"{t:.6e} {v:.6e}" for t, v in zip(time, wave))
    Path(path).write_text(header + "\n" + rows + "\n")


# ------------------------------------------------------------------ swing

def test_swing_of_a_known_sine():
    time, wave = sine(0.377)
    assert tank_swing.swing(time, wave, *tank_swing.window()) == pytest.approx(0.377, rel=1e-3)


def test_swing_is_half_the_peak_to_peak_not_one_half_wave():
    # 0.05 V of offset makes the positive half-wave 0.427 V and the negative
    # one 0.327 V, and the peak-to-peak is 0.754 V; only 0.377 V is right.
    time, wave = sine(0.377, offset=0.05)
    found = tank_swing.swing(time, wave, *tank_swing.window())
    assert found == pytest.approx(0.377, rel=1e-3)
    assert tank_swing.swing(time, -wave, *tank_swing.window()) == pytest.approx(found, rel=1e-9)


def test_swing_ignores_the_start_up_before_the_window():
    time, wave = sine(0.3)
    start, stop = tank_swing.window()
    assert tank_swing.swing(time, wave, start, stop) == pytest.approx(0.3, rel=1e-3)
    assert tank_swing.swing(time, wave, 0.0, stop) == pytest.approx(0.6, rel=1e-3)


@pytest.mark.parametrize("amplitude", [0.2, 0.646])
def test_swing_follows_the_amplitude(amplitude):
    time, wave = sine(amplitude)
    assert tank_swing.swing(time, wave, *tank_swing.window()) == pytest.approx(amplitude, rel=1e-3)


def test_a_run_short_of_the_window_fails():
    start, stop = tank_swing.window()
    time, wave = sine(0.4, stop=0.9 * stop)
    with pytest.raises(tank_swing.TankError, match="does not cover"):
        tank_swing.swing(time, wave, start, stop)


@pytest.mark.parametrize("time, wave", [
    (numpy.array([0.0]), numpy.array([0.0])),
    (numpy.linspace(0, 10e-9, 11), numpy.zeros(10)),
    (numpy.linspace(0, 10e-9, 11), numpy.array([0.0] * 5 + [numpy.nan] + [0.0] * 5)),
    (numpy.linspace(10e-9, 0, 11), numpy.zeros(11)),
])
def test_a_garbled_wave_fails(time, wave):
    with pytest.raises(tank_swing.TankError):
        tank_swing.swing(time, wave, 1e-9, 2e-9)


# ------------------------------------------------------------------ frequency

@pytest.mark.parametrize("frequency", [3.6e9, 4.2e9, 4.6e9])
def test_frequency_of_a_known_sine(frequency):
    time, wave = sine(0.4, frequency)
    assert tank_swing.frequency(time, wave, *tank_swing.window()) == pytest.approx(frequency, rel=1e-4)
    assert tank_swing.frequency(time, -wave, *tank_swing.window()) == pytest.approx(frequency, rel=1e-4)


def test_a_tank_that_does_not_oscillate_fails():
    time = numpy.arange(0, tank_swing.window()[1] + STEP, STEP)
    with pytest.raises(tank_swing.TankError, match="crossed zero"):
        tank_swing.frequency(time, 0.01 + 0 * time, *tank_swing.window())


# ------------------------------------------------------------------ tables

@pytest.mark.parametrize("text", [
    None,
    "",
    " time tank\n0 0.1\n1e-12 nope\n",
    " time\n0\n1e-12\n",
    " time tank fo1\n0 0.1 0.1\n1e-12 0.2 0.2\n",
    " time fo1\n0 0.1\n1e-12 0.2\n",
    " time tank\n0 0.1\n",
    " time tank\n0 0.1\n1e-12\n",
])
def test_a_missing_or_garbled_table_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "target_0.txt").write_text(text)
    with pytest.raises(tank_swing.TankError):
        tank_swing.read_wave(tmp_path / "target_0.txt")


def test_a_written_wave_reads_back_to_its_swing(tmp_path):
    time, wave = sine(0.515)
    write_wave(tmp_path / "target_0.txt", time, wave)
    time, wave = tank_swing.read_wave(tmp_path / "target_0.txt")
    assert tank_swing.swing(time, wave, *tank_swing.window()) == pytest.approx(0.515, rel=1e-3)


# ------------------------------------------------------------------ band choice

def test_tuning_for_interpolates_within_the_band():
    curve = [(0.35, 4.10e9), (0.6, 4.16e9), (0.85, 4.24e9)]
    assert tank_swing.tuning_for(curve, 4.13e9) == pytest.approx(0.475)
    assert tank_swing.tuning_for(curve, 4.20e9) == pytest.approx(0.725)
    assert tank_swing.tuning_for(list(reversed(curve)), 4.20e9) == pytest.approx(0.725)


def test_tuning_for_a_band_that_misses_the_target_is_none():
    curve = [(0.35, 4.10e9), (0.6, 4.16e9), (0.85, 4.19e9)]
    assert tank_swing.tuning_for(curve, 4.2e9) is None
    assert tank_swing.tuning_for(curve, 4.0e9) is None


@pytest.mark.parametrize("curve", [
    [(0.35, 4.20e9), (0.6, 4.16e9), (0.85, 4.24e9)],
    [(0.6, 4.1e9), (0.6, 4.3e9)],
    [(0.6, 4.2e9)],
])
def test_a_band_curve_that_does_not_rise_fails(curve):
    with pytest.raises(tank_swing.TankError):
        tank_swing.tuning_for(curve, 4.2e9)


def band_points(bottoms, span=0.1e9):
    """(code, vctrl, frequency, swing) on three points of each band, from each band's frequency at 0.35 V."""
    return [(code, vctrl, bottom + span * (vctrl - 0.35) / 0.5, 0.3 + vctrl / 10)
            for code, bottom in enumerate(bottoms) for vctrl in tank_swing.TUNING]


def test_every_band_that_reaches_the_target_is_found():
    points = band_points([4.25e9, 4.15e9, 4.12e9, 4.05e9])
    found = tank_swing.reaching(points, 4.2e9)
    assert [code for code, _ in found] == [1, 2]
    assert found[0][1] == pytest.approx(0.6)
    assert found[1][1] == pytest.approx(0.75)
    assert tank_swing.reaching(list(reversed(points)), 4.2e9) == found


def test_no_band_at_the_target_fails():
    with pytest.raises(tank_swing.TankError, match="no band"):
        tank_swing.reaching(band_points([4.0e9, 3.9e9]), 4.2e9)


def test_smallest_swing_in_either_order():
    points = [(0, 0.42, 4.196e9, 0.646), (1, 0.65, 4.203e9, 0.678)]
    assert tank_swing.smallest(points) == points[0]
    assert tank_swing.smallest(list(reversed(points))) == points[0]
    points = [(0, 0.42, 4.196e9, 0.702), (1, 0.65, 4.203e9, 0.678)]
    assert tank_swing.smallest(points) == points[1]
    assert tank_swing.smallest(list(reversed(points))) == points[1]


def test_a_point_off_the_target_fails():
    with pytest.raises(tank_swing.TankError, match="GHz"):
        tank_swing.smallest([(0, 0.42, 4.196e9, 0.646), (1, 0.65, 4.1e9, 0.5)])
    with pytest.raises(tank_swing.TankError):
        tank_swing.smallest([])


# ------------------------------------------------------------------ deck and runs

def test_the_level_keeps_the_oscillator_without_its_includes():
    text = tank_swing.level_text()
    assert ".include" not in text
    assert "xcoil" in text and ".subckt vco " in text


def test_deck_runs_each_point_over_the_fixed_window():
    text = tank_swing.deck("header.spice", ["vco_core.sp", "cells.spice"], "vco_level.spice",
                           [(0, 0.424), (1, 0.653)], "target")
    assert text.index(".include header.spice") < text.index(".include vco_core.sp") < text.index(".include vco_level.spice")
    assert "alterparam code = 1\nalterparam tuning = 0.6530" in text
    assert "wrdata target_0.txt tank" in text and "wrdata target_1.txt tank" in text
    assert f"{tank_swing.window()[1]:.4e}" in text
    assert text.count("\ntran ") == 2


class Done:
    def __init__(self, returncode, stdout):
        self.returncode, self.stdout, self.stderr = returncode, stdout, ""


@pytest.mark.parametrize("returncode, log", [
    (1, "fine\n"),
    (0, "Error: unknown subckt: xvco.xcoil\n"),
    (0, "doAnalyses: TRAN:  Timestep too small\n"),
    (0, "done\n"),
])
def test_a_failed_oscillator_run_fails(monkeypatch, tmp_path, returncode, log):
    monkeypatch.setattr(tank_swing.subprocess, "run", lambda *args, **kwargs: Done(returncode, log))
    with pytest.raises(tank_swing.TankError):
        tank_swing.run(tmp_path, "header.spice", [], "vco_level.spice", [(0, 0.6)], "target")


def test_measure_drives_with_the_smallest_swing_at_the_target(monkeypatch, tmp_path):
    # Bands 5 and 6 reach 4.2 GHz; band 6 swings less there.
    bottoms = {code: 4.44e9 - 0.05e9 * code for code in tank_swing.CODES}
    swings = {5: 0.60, 6: 0.55}
    calls = []

    def fake(folder, header, includes, level, points, name):
        calls.append((name, list(points)))
        return [(code, vctrl, bottoms[code] + 0.1e9 * (vctrl - 0.35) / 0.5,
                 swings.get(code, 0.4) if name == "target" else 0.4) for code, vctrl in points]

    monkeypatch.setattr(tank_swing, "run", fake)
    result = tank_swing.measure(tmp_path, "header.spice", [])
    assert sorted(code for name, points in calls if name != "target" for code, _ in points[::3]) == list(range(16))
    assert [code for code, _ in calls[-1][1]] == [5, 6]
    assert result["pick"][0] == 6 and result["pick"][3] == pytest.approx(0.55)
    lines = tank_swing.figures(result)
    assert "tank_swing_v = 0.5500" in lines and "tank_code = 6" in lines
