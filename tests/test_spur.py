# ==============================================================================
# test_spur.py  spur arithmetic, offset search and spur bench parsing
# ==============================================================================

import math
import re
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import spur
from model import fit

# ------------------------------------------------------------------ known ripple
TREF = 5e-9


def ripple_wave(first=1.2e-3, second=0.4e-3, drift=2e3, count=6000, stop=12 * TREF):
    """vctrl with 200 and 400 MHz ripple, a drift of c1 and an uneven time grid."""
    time = numpy.sort(numpy.random.default_rng(5).uniform(0, stop, count))
    time = numpy.concatenate(([0.0], time, [stop]))
    values = (0.6 + drift * time + first * numpy.sin(2 * numpy.pi * 200e6 * time + 0.7)
              + second * numpy.cos(2 * numpy.pi * 400e6 * time - 0.3))
    return time, values


def test_component_at_200_and_400_mhz():
    time, values = ripple_wave()
    assert spur.component(time, values, 200e6, 4 * TREF, 8 * TREF) == pytest.approx(1.2e-3, rel=5e-3)
    assert spur.component(time, values, 400e6, 4 * TREF, 8 * TREF) == pytest.approx(0.4e-3, rel=5e-3)


def test_component_swapped_amplitudes():
    time, values = ripple_wave(first=0.3e-3, second=0.9e-3)
    assert spur.component(time, values, 200e6, 4 * TREF, 8 * TREF) == pytest.approx(0.3e-3, rel=5e-3)
    assert spur.component(time, values, 400e6, 4 * TREF, 8 * TREF) == pytest.approx(0.9e-3, rel=5e-3)


def test_component_without_ripple_is_zero():
    time, values = ripple_wave(first=0.0, second=0.0)
    assert spur.component(time, values, 200e6, 4 * TREF, 8 * TREF) < 1e-7


def test_component_needs_whole_periods():
    time, values = ripple_wave()
    with pytest.raises(spur.SpurError):
        spur.component(time, values, 200e6, 4 * TREF, 7.5 * TREF)


def test_component_fails_on_garbled_waves():
    time, values = ripple_wave()
    values[100] = numpy.nan
    with pytest.raises(spur.SpurError):
        spur.component(time, values, 200e6, 4 * TREF, 8 * TREF)
    with pytest.raises(spur.SpurError):
        spur.component([], [], 200e6, 4 * TREF, 8 * TREF)
    with pytest.raises(spur.SpurError):
        spur.component(*ripple_wave(stop=6 * TREF), 200e6, 4 * TREF, 8 * TREF)


# ------------------------------------------------------------------ narrowband FM
def test_sideband_of_a_known_ripple():
    assert spur.sideband_dbc(250e6, 1e-3, 200e6) == pytest.approx(20 * math.log10(6.25e-4), abs=1e-9)
    assert spur.sideband_dbc(250e6, 1e-3, 200e6) == pytest.approx(-64.082, abs=1e-3)
    assert spur.sideband_dbc(250e6, 1e-3, 400e6) == pytest.approx(-70.103, abs=1e-3)


def test_sideband_needs_positive_values():
    with pytest.raises(spur.SpurError):
        spur.sideband_dbc(250e6, 0.0, 200e6)
    with pytest.raises(spur.SpurError):
        spur.sideband_dbc(-250e6, 1e-3, 200e6)


def test_figures_take_the_higher_spur_in_both_orders():
    low_second = spur.figures(250e6, [1e-3, 1e-4], -20e-12, 2)
    assert low_second["spur_dbc"] == pytest.approx(-64.082, abs=1e-3)
    assert low_second["spur_400_dbc"] == pytest.approx(-90.103, abs=1e-3)
    high_second = spur.figures(250e6, [1e-4, 1e-3], -20e-12, 2)
    assert high_second["spur_dbc"] == pytest.approx(-70.103, abs=1e-3)
    assert high_second["spur_200_dbc"] == pytest.approx(-84.082, abs=1e-3)
    assert high_second["ripple_400_uv"] == pytest.approx(1000.0)
    assert high_second["kvco_mhz_per_v"] == pytest.approx(250.0)
    assert high_second["offset_ps"] == pytest.approx(-20.0)


# ------------------------------------------------------------------ offset search
def test_secant_on_a_line():
    calls = []

    def line(x):
        calls.append(x)
        return 1.8e-3 * (x + 23e-12)
    x, value = spur.secant(line, 0.0, -20e-12)
    assert x == pytest.approx(-23e-12, abs=0.01e-12)
    assert abs(value) <= spur.TOLERANCE
    assert len(calls) <= 3


def test_secant_on_a_kinked_curve():
    def kinked(x):
        distance = x - 31e-12
        return (2.4e-3 if distance > 0 else 1.1e-3) * distance - 2e6 * distance * abs(distance)
    x, value = spur.secant(kinked, 0.0, -20e-12)
    assert abs(value) <= spur.TOLERANCE
    assert x == pytest.approx(31e-12, abs=1e-12)


def test_secant_stops_on_a_narrow_bracket():
    # A scatter of 1.5 fC about the line never meets 1 fC near the zero, so the bracket ends it.
    scatter = iter([1.5e-15, -1.5e-15] * 10)

    def noisy(x):
        return 2e-3 * (x + 10e-12) + (next(scatter) if abs(x + 10e-12) < 2e-12 else 0.0)
    x, _ = spur.secant(noisy, 0.0, -20e-12)
    assert x == pytest.approx(-10e-12, abs=1.5e-12)


def test_secant_gives_up():
    with pytest.raises(spur.SpurError):
        spur.secant(lambda x: 1e-13 + 1e-3 * x * x * 1e9, 0.0, -20e-12)


# ------------------------------------------------------------------ band search
SLOW_BANK = [4.2416, 4.1928, 4.1421, 4.0964, 4.0452, 4.0024, 3.9578, 3.9176, 3.8692, 3.8314, 3.7919, 3.7563,
             3.7162, 3.6827, 3.6475, 3.6157]


def bank(frequencies_ghz):
    """Stand-in oscillator of known band frequencies, which records every band it measures."""
    asked = []

    def evaluate(codes):
        asked.extend(codes)
        return [frequencies_ghz[code] * 1e9 for code in codes]
    return evaluate, asked


def exhaustive(frequencies_ghz, target):
    return min(range(len(frequencies_ghz)), key=lambda code: abs(frequencies_ghz[code] * 1e9 - target))


@pytest.mark.parametrize("target", [4.0e9, 3.98e9, 4.24e9, 3.62e9, 3.90e9, 4.5e9, 3.0e9])
def test_nearest_band_of_a_falling_bank(target):
    evaluate, asked = bank(SLOW_BANK)
    band, frequency, count = spur.nearest_band(evaluate, target)
    assert band == exhaustive(SLOW_BANK, target)
    assert frequency == pytest.approx(SLOW_BANK[band] * 1e9, rel=1e-12)
    assert count == len(asked) == len(set(asked)) <= 7


@pytest.mark.parametrize("target", [4.0e9, 3.70e9, 4.20e9])
def test_nearest_band_of_a_rising_bank(target):
    rising = SLOW_BANK[::-1]
    evaluate, asked = bank(rising)
    band, _, count = spur.nearest_band(evaluate, target)
    assert band == exhaustive(rising, target)
    assert count <= 7


def test_nearest_band_of_a_bank_with_a_crowded_end():
    crowded = [4.6, 4.3, 4.1, 4.06, 4.03, 4.01, 3.995, 3.98, 3.97, 3.96, 3.95, 3.94, 3.93, 3.92, 3.91, 3.90]
    evaluate, asked = bank(crowded)
    band, _, _ = spur.nearest_band(evaluate, 4.0e9)
    assert band == exhaustive(crowded, 4.0e9) == 6


def test_nearest_band_of_an_unordered_bank_measures_every_band():
    unordered = list(SLOW_BANK)
    unordered[6], unordered[7] = unordered[7], unordered[6]
    evaluate, asked = bank(unordered)
    band, _, count = spur.nearest_band(evaluate, 3.955e9)
    assert sorted(asked) == list(range(16)) and count == 16
    assert band == exhaustive(unordered, 3.955e9)


def test_nearest_band_needs_different_ends():
    evaluate, _ = bank([4.0] * 16)
    with pytest.raises(spur.SpurError):
        spur.nearest_band(evaluate, 4.0e9)


# ------------------------------------------------------------------ parsing
def test_frequencies_read_in_point_order():
    log = "frequency 3 0.60000 4.1e9\nfrequency 2 0.60000 4.2e9\n"
    assert spur.frequencies(log, [(2, 0.6), (3, 0.6)]) == [4.2e9, 4.1e9]


@pytest.mark.parametrize("log", ["frequency 3 0.60000 4.1e9\n", "frequency 3 0.60000 4.1e9\nfrequency 2 0.60000 4.2x9\n",
                                 "frequency 3 0.60000 4.1e9\nfrequency 2 0.60000 3.0e5\n", ""])
def test_frequencies_fail_on_missing_or_garbled_lines(log):
    with pytest.raises(spur.SpurError):
        spur.frequencies(log, [(2, 0.6), (3, 0.6)])


def oscillator_stand_in(folder, name, text):
    lines = []
    for band, vctrl in re.findall(r"echo \"frequency (\d+) (\S+) ", text):
        frequency = 4.43e9 - 45e6 * int(band) + 250e6 * (float(vctrl) - 0.6)
        lines.append(f"frequency {band} {vctrl} {frequency:.9e}")
    return "\n".join(lines) + "\n"


def test_lock_point_on_a_known_bank(monkeypatch, tmp_path):
    monkeypatch.setattr(fit, "ngspice", oscillator_stand_in)
    band, centre, vlock, kvco = spur.lock_point("header.spice", "cells.spice", tmp_path, netlist_text(), 2)
    assert band == 10
    assert centre == pytest.approx(3.98e9)
    assert vlock == pytest.approx(0.68, abs=1e-6)
    assert kvco == pytest.approx(250e6, rel=1e-6)


def netlist_text():
    cells = ["vco_core", "vco_bank", "vco_buffer", "div23_cml_cell1", "div23_cml_cell2", "pfd", "cp", "loop_filter",
             "bias"]
    text = "\n".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in cells)
    return text + "\n" + fit.level("vco") + "\n" + fit.level("divider")


def ripple_stand_in(first, second, net=0.0, log_extra=""):
    def run(folder, name, text):
        stop = float(re.search(r"\.tran \S+ (\S+)", text).group(1))
        time, values = ripple_wave(first, second, drift=0.0, stop=stop)
        rows = "\n".join(f"{moment:.9e} {value:.9e} 0.6" for moment, value in zip(time, values))
        (folder / f"{name}.txt").write_text(f"time v(vctrl) v(c1)\n{rows}\n")
        compares = "".join(f"compare_{index} = {net:.4e}\n" for index in range(4))
        return f"up_start = 1e-6\ndn_start = 1e-6\n{compares}{log_extra}"
    return run


def test_ripple_reads_the_written_wave(monkeypatch, tmp_path):
    monkeypatch.setattr(fit, "ngspice", ripple_stand_in(1.1e-3, 0.2e-3, net=3e-16))
    net, amplitudes = spur.ripple("header.spice", "cells.spice", tmp_path, netlist_text(), 2, 0.6, 1.2, -20e-12, 0)
    assert net == pytest.approx(3e-16, rel=1e-3, abs=0)
    assert amplitudes[0] == pytest.approx(1.1e-3, rel=1e-2)
    assert amplitudes[1] == pytest.approx(0.2e-3, rel=2e-2)


def test_ripple_fails_without_its_wave(monkeypatch, tmp_path):
    monkeypatch.setattr(fit, "ngspice", lambda folder, name, text:
                        "up_start = 1e-6\ndn_start = 1e-6\ncompare_0 = 0\ncompare_1 = 0\ncompare_2 = 0\ncompare_3 = 0\n")
    with pytest.raises(spur.SpurError):
        spur.ripple("header.spice", "cells.spice", tmp_path, netlist_text(), 2, 0.6, 1.2, -20e-12, 0)


def test_ripple_fails_on_a_garbled_charge(monkeypatch, tmp_path):
    def run(folder, name, text):
        ripple_stand_in(1e-3, 1e-4)(folder, name, text)
        return "up_start = 1e-6\ndn_start = 1e-6\ncompare_0 = 0\ncompare_1 = 0\ncompare_2 = 0\ncompare_3 = 1.0e-1q5\n"
    monkeypatch.setattr(fit, "ngspice", run)
    with pytest.raises(spur.SpurError):
        spur.ripple("header.spice", "cells.spice", tmp_path, netlist_text(), 2, 0.6, 1.2, -20e-12, 0)


def test_ripple_deck_delays_the_divider():
    deck = spur.ripple_deck("header.spice", "cells.spice", netlist_text(), 2, 0.6, 1.2, 30e-12, "spur_ripple_0")
    ref = re.search(r"(?m)^vref \S+ 0 pulse\(0 \S+ (\S+)", deck).group(1)
    div = re.search(r"(?m)^vdiv \S+ 0 pulse\(0 \S+ (\S+)", deck).group(1)
    assert float(div) - float(ref) == pytest.approx(30e-12, rel=1e-6, abs=0)
    assert "chold" not in deck
