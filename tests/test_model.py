# ==============================================================================
# test_model.py  edge-by-edge model, linear analysis and trim table
# ==============================================================================

import json
import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import bench, fit, linear, sequence, trim_table
from model.loop import CHARGE_SPAN, Charge, Filter, Loop, Oscillator, Period, Pump
from model.parameters import CHARGE, ParameterError, Parameters

# ------------------------------------------------------------------ synthetic corner
VCTRL  = [0.35, 0.475, 0.6, 0.725, 0.85]
VOUT   = [0.05 * index for index in range(25)]
ERRORS = [-250e-12 + 10e-12 * index for index in range(51)]


def curve(band):
    return [4.45e9 - 40e6 * band + 250e6 * (v - 0.6) - 100e6 * (v - 0.6) ** 2 for v in VCTRL]


def icp(trim):
    return 0.75e-3 + 0.9e-3 * trim / 7


def charge_curve(slope, lead=0.0, bend=0.0):
    """Q(dt) = lead + slope dt + bend dt |dt|, C per compare."""
    return [lead + slope * error + bend * error * abs(error) for error in ERRORS]


def measured(curves):
    """Charge fields from (trim, vlock, slope ratio to the DC table, lead, bend) of each curve."""
    fields = {name: [] for name in CHARGE}
    for trim, vlock, ratio, lead, bend in curves:
        slope = ratio * icp(trim)
        fields["charge_trims"].append(trim)
        fields["charge_vlock"].append(vlock)
        fields["charge_errors"].append(list(ERRORS))
        fields["charge_values"].append(charge_curve(slope, lead, bend))
        fields["charge_offset"].append(-lead / slope)
        fields["charge_slope"].append(slope)
        fields["charge_dc"].append(icp(trim))
    return fields


def synthetic(curves=((3, 0.6, 1.0, 0.0, 0.0),), **changes):
    values = dict(
        corner="tt", vdd=1.2, tref=5e-9, vmid=0.6, vctrl=VCTRL, band_hz=[curve(band) for band in range(16)],
        vout=VOUT, icp_up=[[icp(trim)] * len(VOUT) for trim in range(8)],
        icp_dn=[[icp(trim)] * len(VOUT) for trim in range(8)],
        reset_delay=150e-12, divider_delay=0.4e-9, r1=3.5e3, c1=30e-12, c2=0.6e-12, r3=2.2e3, c3=0.4e-12)
    values.update(measured(curves))
    values.update(changes)
    return Parameters(**values)


# ------------------------------------------------------------------------------
# filter
# ------------------------------------------------------------------------------

def fine_steps(voltages, current, duration, steps=200000):
    """Forward Euler on the same three nodes, for comparison."""
    r1, c1, c2, r3, c3 = 3.5e3, 30e-12, 0.6e-12, 2.2e3, 0.4e-12
    v_c1, v_out, v_ctrl = voltages
    dt = duration / steps
    for _ in range(steps):
        i1, i3 = (v_out - v_c1) / r1, (v_out - v_ctrl) / r3
        v_c1, v_out, v_ctrl = v_c1 + dt * i1 / c1, v_out + dt * (current - i1 - i3) / c2, v_ctrl + dt * i3 / c3
    return [v_c1, v_out, v_ctrl]


def test_filter_matches_fine_steps():
    exact = Filter(3.5e3, 30e-12, 0.6e-12, 2.2e3, 0.4e-12, [0.6, 0.6, 0.6])
    exact.step(0.5e-9, 1e-3)
    v_c1, v_out, v_ctrl = exact.voltages()
    assert v_out - v_ctrl > 0.3
    exact.step(2e-9, 0.0)
    reference = fine_steps(fine_steps([0.6, 0.6, 0.6], 1e-3, 0.5e-9), 0.0, 2e-9)
    assert exact.voltages() == pytest.approx(reference, abs=2e-4)


def test_filter_conserves_charge():
    capacitance = 30e-12 + 0.6e-12 + 0.4e-12
    exact = Filter(3.5e3, 30e-12, 0.6e-12, 2.2e3, 0.4e-12, [0.5, 0.7, 0.6])
    start = exact.charge()
    exact.step(1e-9, 2e-3)
    assert exact.charge() == pytest.approx(start + 2e-12, rel=1e-9, abs=0)
    exact.step(2e-6, 0.0)
    final = (0.5 * 30e-12 + 0.7 * 0.6e-12 + 0.6 * 0.4e-12 + 2e-12) / capacitance
    assert exact.voltages() == pytest.approx([final] * 3, abs=1e-6)


# ------------------------------------------------------------------------------
# linear analysis
# ------------------------------------------------------------------------------

def test_second_order_crossover_by_hand():
    icp, kvco, ratio, r1, c1 = 1e-3, 250e6, 20, 3.5e3, 30e-12
    gain, tau = icp * kvco / (ratio * c1), r1 * c1
    omega = math.sqrt((gain ** 2 * tau ** 2 + math.sqrt(gain ** 4 * tau ** 4 + 4 * gain ** 2)) / 2)
    fc, margin = linear.crossover(icp, kvco, ratio, (r1, c1, 0.0, 1.0, 0.0))
    assert fc == pytest.approx(omega / (2 * math.pi), rel=0.01)
    assert margin == pytest.approx(math.degrees(math.atan(omega * tau)), rel=0.01)


def test_delays_and_ripple_pole_cost_phase():
    values = (3.5e3, 30e-12, 0.6e-12, 2.2e3, 0.4e-12)
    _, bare = linear.crossover(1e-3, 250e6, 20, (3.5e3, 30e-12, 0.0, 1.0, 0.0))
    _, full = linear.crossover(1e-3, 250e6, 20, values, 5e-9, 0.4e-9)
    assert 45 < full < bare - 10


def test_no_gain_fails():
    with pytest.raises(ValueError):
        linear.crossover(0.0, 250e6, 20, (3.5e3, 30e-12, 0.6e-12, 2.2e3, 0.4e-12))


# ------------------------------------------------------------------------------
# loop
# ------------------------------------------------------------------------------

def locked_loop(parameters):
    band = 11
    vctrl = Oscillator(parameters).voltage(band, 20 / parameters.tref)
    loop = Loop(parameters, band, 20, 3, vctrl=vctrl)
    for _ in range(20):
        loop.advance(False, False, band, 20, 3)
    return loop, band


@pytest.mark.parametrize("delay, sign", [(0.3e-9, -1), (-0.3e-9, 1)])
def test_pulse_sign(delay, sign):
    loop, band = locked_loop(synthetic())
    before = loop.vctrl
    loop.step_reference(delay)
    periods = [loop.advance(False, False, band, 20, 3) for _ in range(2)]
    assert sign * (periods[-1].vctrl - before) > 0.05
    assert any(sign * period.phase_error > 0.2e-9 for period in periods if not math.isnan(period.phase_error))


def test_locked_loop_stays_locked():
    parameters = synthetic()
    loop, band = locked_loop(parameters)
    edges = 0
    for _ in range(200):
        period = loop.advance(False, False, band, 20, 3)
        assert abs(period.frequency * parameters.tref / 20 - 1) < 100e-6
        assert abs(period.phase_error) < 20e-12
        assert not period.wide
        edges += period.fo2_edges
    assert abs(edges - 1000) <= 1


def test_hold_presets_vctrl_and_counts_fo2():
    parameters = synthetic()
    loop = Loop(parameters, 11, 21, 3, vctrl=0.8)
    edges = sum(loop.advance(True, True, 11, 21, 3).fo2_edges for _ in range(20))
    assert loop.vctrl == pytest.approx(0.6, abs=0.01)
    expected = Oscillator(parameters).frequency(11, 0.6) * 5 / 21 * 100e-9
    assert abs(edges - expected) <= 30


def test_wide_flag_after_long_pulse():
    loop, band = locked_loop(synthetic())
    loop.step_reference(1.5e-9)
    assert any(loop.advance(False, False, band, 20, 3).wide for _ in range(2))


# ------------------------------------------------------------------------------
# charge per compare
# ------------------------------------------------------------------------------

SHAPED = ((3, 0.6, 2.2, 30e-15, 4.0),)      # charge at zero error and a bend, so Q(-dt) is not -Q(dt)


def shaped(error, trim=3):
    return (30e-15 + 2.2 * icp(3) * error + 4.0 * error * abs(error)) * icp(trim) / icp(3)


def one_compare(parameters, error, trim=3):
    """Charge put on the filter in the first period, whose one compare has the given error."""
    band = 11
    loop = Loop(parameters, band, 20, trim, vctrl=Oscillator(parameters).voltage(band, 20 / parameters.tref))

    # the first divider edge is due with the first reference edge; one of them is moved
    if error > 0:
        loop.pending = [error]
    else:
        loop.step_reference(-error)
    before = loop.filter.charge()
    period = loop.advance(False, False, band, 20, trim)
    assert period.phase_error == pytest.approx(error, abs=1e-15)
    return loop.filter.charge() - before


@pytest.mark.parametrize("error", [80e-12, -80e-12, 150e-12, -150e-12])
def test_short_compare_delivers_the_curve(error):
    assert one_compare(synthetic(curves=SHAPED), error) == pytest.approx(shaped(error), rel=1e-3, abs=0)


def test_unmeasured_trim_scales_by_the_dc_table():
    assert one_compare(synthetic(curves=SHAPED), 80e-12, trim=6) == pytest.approx(shaped(80e-12, trim=6), rel=1e-3, abs=0)


@pytest.mark.parametrize("sign", [1, -1])
def test_long_compare_hands_over_to_the_table_current(sign):
    parameters = synthetic(curves=SHAPED)
    delivered = one_compare(parameters, sign * 400e-12)
    assert delivered == pytest.approx(shaped(sign * CHARGE_SPAN) + sign * icp(3) * (400e-12 - CHARGE_SPAN), rel=1e-3, abs=0)
    assert one_compare(parameters, sign * 201e-12) == pytest.approx(one_compare(parameters, sign * 199e-12), rel=0.02, abs=0)


def test_compare_without_a_curve_fails():
    with pytest.raises(ValueError):
        one_compare(synthetic(**{name: [] for name in CHARGE}), 80e-12)


def test_curve_of_the_nearest_vlock_and_trim():
    curves = [(3, 0.45, 2.0, 0.0, 0.0), (3, 0.75, 1.0, 0.0, 0.0), (6, 0.6, 1.5, 0.0, 0.0), (1, 0.6, 1.2, 0.0, 0.0)]
    for order in (curves, curves[::-1]):
        parameters = synthetic(curves=order)
        gain = Charge(parameters, Pump(parameters))
        assert gain.slope(3, 0.47) == pytest.approx(2.0 * icp(3))
        assert gain.slope(3, 0.72) == pytest.approx(1.0 * icp(3))
        assert gain.slope(5, 0.61) == pytest.approx(1.5 * icp(5))
        assert gain.slope(2, 0.59) == pytest.approx(1.2 * icp(2))
        assert gain.slope(6, 0.46) == pytest.approx(2.0 * icp(6))


def test_gain_rises_with_the_code_at_a_lock_point():
    parameters = synthetic(curves=((2, 0.63, 0.97, 0.0, 0.0), (1, 0.58, 1.12, 0.0, 0.0)))
    gain = Charge(parameters, Pump(parameters))
    for vctrl in (0.63, 0.58):
        slopes = [gain.slope(code, vctrl) for code in range(8)]
        assert slopes == sorted(slopes) and len(set(slopes)) == 8


@pytest.mark.parametrize("ratio", [1.0, 2.2])
def test_bandwidth_takes_the_slope(ratio):
    # second-order loop, C2 and the ripple pole negligible and no divider delay, so fc is known
    parameters = synthetic(curves=((3, 0.6, ratio, 0.0, 0.0),), c2=1e-18, r3=1.0, c3=1e-18, divider_delay=0.0)
    table = {(ratio21, band): 3 for ratio21 in (False, True) for band in range(16)}
    points = bench.lock_points(parameters, table, 11, 6)
    tau = parameters.r1 * parameters.c1
    for divide, point in points.items():
        gain = ratio * icp(3) * point["kvco"] / (divide * parameters.c1)
        omega = math.sqrt((gain ** 2 * tau ** 2 + math.sqrt(gain ** 4 * tau ** 4 + 4 * gain ** 2)) / 2)
        assert point["slope"] == pytest.approx(ratio * icp(3))
        assert point["icp"] == pytest.approx(icp(3))
        assert point["fc"] == pytest.approx(omega / (2 * math.pi), rel=0.01)
        assert point["pm"] == pytest.approx(math.degrees(math.atan(omega * tau) - omega * parameters.tref / 2), abs=0.5)


class Curve:
    """Stand-in for a measured ChargeCurve."""

    def __init__(self, trim, vlock, slope):
        self.trim, self.vlock, self.errors = trim, vlock, list(ERRORS)
        self.charges, self.offset, self.slope = charge_curve(slope), 0.0, slope
        self.dc_current, self.departure = icp(trim), 0.0


def test_one_curve_for_a_shared_lock_point():
    near = {20: {"trim": 3, "vctrl": 0.55}, 21: {"trim": 3, "vctrl": 0.57}}
    [(trim, vlock, ratios)] = bench.charge_plan(near)
    assert (trim, ratios) == (3, (20, 21)) and vlock == pytest.approx(0.56)
    for first, second in (((3, 0.50), (3, 0.60)), ((3, 0.55), (4, 0.55))):
        for one, other in ((first, second), (second, first)):
            points = {20: {"trim": one[0], "vctrl": one[1]}, 21: {"trim": other[0], "vctrl": other[1]}}
            assert bench.charge_plan(points) == [(one[0], one[1], (20,)), (other[0], other[1], (21,))]


def test_charge_measured_at_each_planned_point(tmp_path, monkeypatch):
    calls = []

    def stand_in(header, netlist, folder, text, trim, vlock, vdd, workers, span):
        calls.append((Path(folder).name, trim, vlock, workers, span))
        if trim == 7:
            raise bench.charge.ChargeError("no crossing")
        return Curve(trim, vlock, 2.5e-3)

    monkeypatch.setattr(bench.charge, "curve", stand_in)
    (tmp_path / "levels.spice").write_text("")
    (tmp_path / "cells.spice").write_text("")
    curves, by_ratio = bench.measure_charge("header.spice", tmp_path / "cells.spice", tmp_path,
                                            [(3, 0.55, (20,)), (5, 0.62, (21,))], 1.2)
    # the curves run side by side, so the calls may come in either order
    workers = bench.CHARGE_WORKERS
    assert sorted(calls) == [("charge_20", 3, 0.55, workers, "near"), ("charge_21", 5, 0.62, workers, "near")]
    assert [curve.trim for curve in curves] == [3, 5] and by_ratio[21].trim == 5
    with pytest.raises(bench.BenchError):
        bench.measure_charge("header.spice", tmp_path / "cells.spice", tmp_path, [(7, 0.6, (20, 21))], 1.2)


def test_charge_fields_round_trip(tmp_path):
    fields = bench.charge_fields([Curve(3, 0.55, 2.5e-3), Curve(5, 0.62, 3.1e-3)])
    synthetic(**fields).save(tmp_path / "params.json")
    loaded = Parameters.load(tmp_path / "params.json")
    assert loaded.charge_trims == [3, 5] and loaded.charge_slope == [2.5e-3, 3.1e-3]
    assert loaded.charge_values[1] == charge_curve(3.1e-3)


# ------------------------------------------------------------------------------
# controller sequence
# ------------------------------------------------------------------------------

def test_cold_start_stores_the_nearest_bands():
    parameters = synthetic()
    elapsed, band20, band21, _ = sequence.cold_start(parameters, [3] * 16, [3] * 16)
    centres = [Oscillator(parameters).frequency(band, 0.6) for band in range(16)]
    assert band20 == min(range(16), key=lambda band: abs(centres[band] - 4.0e9))
    assert band21 == min(range(16), key=lambda band: abs(centres[band] - 4.2e9))
    assert 4e-6 < elapsed < 8e-6


def test_search_needs_no_charge_curve():
    parameters = synthetic()
    bands = sequence.stored_bands(synthetic(**{name: [] for name in CHARGE}), [3] * 16, [3] * 16)
    assert bands == sequence.cold_start(parameters, [3] * 16, [3] * 16)[1:3]


def test_settle_time_takes_the_last_excursion():
    period = lambda frequency: Period(fo2_edges=5, wide=False, phase_error=0.0, vctrl=0.6, frequency=frequency)
    early = [(1e-9 * k, period(4e9 * (1.01 if k == 2 else 1.0))) for k in range(1, 10)]
    late = [(1e-9 * k, period(4e9 * (1.01 if k == 7 else 1.0))) for k in range(1, 10)]
    assert sequence.settle_time(early, 0.0, 4e9, 100e-6) == pytest.approx(3e-9)
    assert sequence.settle_time(late, 0.0, 4e9, 100e-6) == pytest.approx(8e-9)


def test_lock_offset_of_the_search():
    # bands 40 MHz apart at 250 MHz/V: a target half-way between two is about 80 mV from vmid
    figures = bench.offset_figures(synthetic())
    assert figures["offset_search_fails"] == 0
    assert figures["lock_offset_max_v"] == pytest.approx(0.0827, abs=0.003)


def test_a_failed_search_fails_the_offset_row(monkeypatch):
    search, calls = sequence.search, []

    def third_fails(parameters, ratio21, *rest):
        band, _ = search(parameters, ratio21, *rest)
        calls.append(band)
        return band, len(calls) == 3

    monkeypatch.setattr(sequence, "search", third_fails)
    figures = bench.offset_figures(synthetic())
    assert figures["offset_search_fails"] == 1
    assert "lock_offset_max_v" not in figures
    calls.clear()
    assert bench.lock_offsets(synthetic())[0] == math.inf


def test_worst_lock_point_in_both_orders():
    low = {"fc": 6.5e6, "pm": 58.0, "vctrl": 0.52}
    high = {"fc": 9.1e6, "pm": 54.0, "vctrl": 0.71}
    for points in ({20: low, 21: high}, {20: high, 21: low}):
        assert bench.worst(points) == pytest.approx((6.5, 9.1, 54.0, 0.52, 0.71))


# ------------------------------------------------------------------------------
# parameter files
# ------------------------------------------------------------------------------

def test_parameters_round_trip(tmp_path):
    synthetic().save(tmp_path / "params.json")
    assert Parameters.load(tmp_path / "params.json").band_hz[3] == curve(3)


def test_parameters_missing_file(tmp_path):
    with pytest.raises(ParameterError):
        Parameters.load(tmp_path / "absent.json")


def test_parameters_fitted_before_the_charge_curves(tmp_path):
    path = tmp_path / "params.json"
    synthetic().save(path)
    data = json.loads(path.read_text())
    path.write_text(json.dumps({name: value for name, value in data.items() if name not in CHARGE}))
    with pytest.raises(ParameterError, match="make params"):
        Parameters.load(path)


@pytest.mark.parametrize("damage", ["drop", "empty", "count", "length", "order", "short", "slope", "trim", "offset",
                                    "nan", "text", "repeat"])
def test_charge_fields_garbled(tmp_path, damage):
    path = tmp_path / "params.json"
    synthetic(curves=((3, 0.55, 2.0, 0.0, 0.0), (5, 0.62, 1.8, 0.0, 0.0))).save(path)
    data = json.loads(path.read_text())
    if damage == "drop":
        del data["charge_slope"]
    elif damage == "empty":
        data |= {name: [] for name in CHARGE}
    elif damage == "count":
        data["charge_dc"] = data["charge_dc"][:1]
    elif damage == "length":
        data["charge_values"][1] = data["charge_values"][1][:-1]
    elif damage == "order":
        data["charge_errors"][0][3], data["charge_errors"][0][4] = data["charge_errors"][0][4], data["charge_errors"][0][3]
    elif damage == "short":
        data["charge_errors"][1] = [error / 5 for error in data["charge_errors"][1]]
    elif damage == "slope":
        data["charge_slope"][0] = -2e-3
    elif damage == "trim":
        data["charge_trims"][1] = 8
    elif damage == "offset":
        data["charge_offset"][0] = 1e-9
    elif damage == "nan":
        data["charge_values"][0][7] = math.nan
    elif damage == "text":
        data["charge_vlock"][0] = "0.55 V"
    else:
        data["charge_trims"][1], data["charge_vlock"][1] = 3, 0.55
    path.write_text(json.dumps(data))
    with pytest.raises(ParameterError):
        Parameters.load(path)


@pytest.mark.parametrize("damage", ["truncate", "drop", "text", "short"])
def test_parameters_garbled(tmp_path, damage):
    path = tmp_path / "params.json"
    synthetic().save(path)
    data = json.loads(path.read_text())
    if damage == "truncate":
        path.write_text(path.read_text()[:200])
    else:
        if damage == "drop":
            del data["r1"]
        elif damage == "text":
            data["icp_up"][2][4] = "1 mA"
        else:
            data["band_hz"] = data["band_hz"][:15]
        path.write_text(json.dumps(data))
    with pytest.raises(ParameterError):
        Parameters.load(path)


# ------------------------------------------------------------------------------
# trim table
# ------------------------------------------------------------------------------

def test_trim_table_round_trip(tmp_path):
    table = {(ratio21, band): (band + 3 * ratio21) % 8 for ratio21 in (False, True) for band in range(16)}
    trim_table.write(tmp_path / "trim_table.svh", table, "a test")
    assert trim_table.read(tmp_path / "trim_table.svh") == table
    assert trim_table.trims(table)[1][2] == 5


@pytest.mark.parametrize("damage", [("5'd7:    trim_reset = 3'd0;", ""),
                                    ("5'd7:    trim_reset = 3'd0;", "5'd7:    trim_reset = 3'd9;"),
                                    ("5'd7:    trim_reset = 3'd0;", "5'd7:    trim_reset = 3'd0; 3'd1;"),
                                    ("5'd7:    trim_reset = 3'd0;", "5'd6:    trim_reset = 3'd0;"),
                                    ("endfunction", "")])
def test_trim_table_garbled(tmp_path, damage):
    path = tmp_path / "trim_table.svh"
    trim_table.write(path, {(ratio21, band): 0 for ratio21 in (False, True) for band in range(16)}, "a test")
    text = path.read_text()
    old, new = damage
    if old == "endfunction":
        text = text.split("function")[0]
    else:
        text = text.replace(old, new)
    path.write_text(text)
    with pytest.raises(trim_table.TrimTableError):
        trim_table.read(path)


def test_trim_table_missing(tmp_path):
    with pytest.raises(trim_table.TrimTableError):
        trim_table.read(tmp_path / "absent.svh")


STORED = {("tt", False): 11, ("tt", True): 6}


def test_trim_code_follows_the_slope():
    codes = [trim_table.choose({"tt": synthetic(curves=((3, 0.6, ratio, 0.0, 0.0),))}, STORED)[(False, 11)]
             for ratio in (0.8, 1.0, 1.3)]
    assert codes == [5, 3, 1]
    slow = synthetic(band_hz=[[value * 0.97 for value in curve(band)] for band in range(16)])
    assert trim_table.choose({"tt": slow}, {})[(False, 0)] in range(8)


def test_trim_over_corners_with_unequal_slopes():
    high, low = synthetic(curves=((3, 0.6, 1.3, 0.0, 0.0),)), synthetic(curves=((3, 0.6, 0.8, 0.0, 0.0),))
    stored = {(name, ratio21): band for name in ("tt", "slow") for (_, ratio21), band in STORED.items()}
    first = trim_table.choose({"tt": high, "slow": low}, stored)
    second = trim_table.choose({"tt": low, "slow": high}, stored)
    for entry in ((False, 11), (True, 6)):
        assert first[entry] == second[entry]
        assert trim_table.choose({"tt": high}, STORED)[entry] < first[entry] < trim_table.choose({"tt": low}, STORED)[entry]


def test_committed_trim_table_is_generated():
    corners = {name: Parameters.load(trim_table.CASES / f"params_{name}.json") for name in trim_table.CORNERS}
    assert trim_table.read() == trim_table.choose(corners, trim_table.stored_bands(corners))


# ------------------------------------------------------------------------------
# block measurements
# ------------------------------------------------------------------------------

def write_table(path, names, columns):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in numpy.column_stack(columns)]
    Path(path).write_text("\n".join(lines) + "\n")


def test_crossings_of_a_known_sine():
    time = numpy.linspace(0, 1e-9, 20001)
    values = numpy.sin(2 * math.pi * 4e9 * (time - 0.05e-9))
    rising = fit.crossings(time, values, 0.0)
    falling = fit.crossings(time, values, 0.0, rising=False)
    assert rising == pytest.approx([0.05e-9, 0.3e-9, 0.55e-9, 0.8e-9], abs=1e-14)
    assert falling[0] == pytest.approx(0.175e-9, abs=1e-14)


def test_reset_widths(tmp_path):
    time = numpy.linspace(0, 22e-9, 22001)
    up = numpy.where((time > 10e-9) & (time < 10.13e-9), 1.2, 0.0)
    dn = numpy.where((time > 9.5e-9) & (time < 10.13e-9) | (time > 20.5e-9) & (time < 20.65e-9), 1.2, 0.0)
    write_table(tmp_path / "pfd.txt", ["time", "v(up)", "v(dn)"], [time, up, dn])
    assert fit.reset_widths(tmp_path / "pfd.txt", 1.2) == pytest.approx([0.13e-9, 0.15e-9], abs=2e-12)


def test_reset_widths_without_pulse(tmp_path):
    time = numpy.linspace(0, 22e-9, 2201)
    write_table(tmp_path / "pfd.txt", ["time", "v(up)", "v(dn)"], [time, 0 * time, 0 * time])
    with pytest.raises(fit.FitError):
        fit.reset_widths(tmp_path / "pfd.txt", 1.2)


def test_divider_delay(tmp_path):
    time = numpy.linspace(0, 22e-9, 220001)
    fi = numpy.sin(2 * math.pi * 4e9 * time)
    fo2 = 1.2 * (numpy.sin(2 * math.pi * 1e9 * (time - 0.2e-9)) > 0)
    fdiv = 1.2 * ((time % 5e-9 > 0.3e-9) & (time % 5e-9 < 1.3e-9))
    write_table(tmp_path / "divider.txt", ["time", "vdiff", "v(fo2)", "v(fdiv)"], [time, fi, fo2, fdiv])
    retime, chain, period = fit.divider_delay(tmp_path / "divider.txt", 1.2)
    assert retime == pytest.approx(0.1e-9, abs=2e-12)
    assert chain == pytest.approx(0.2e-9, abs=2e-12)
    assert period == pytest.approx(5e-9, abs=2e-12)


def test_garbled_waveform_file(tmp_path):
    (tmp_path / "divider.txt").write_text("time vdiff v(fo2)\n1 2 3\n")
    with pytest.raises(fit.FitError):
        fit.divider_delay(tmp_path / "divider.txt", 1.2)


def test_band_curves_need_every_point():
    lines = [f"curve {band} {v} {4e9 + band}" for band in range(16) for v in fit.VCTRL_GRID]
    assert fit.band_curves("\n".join(lines))[15][0] == 4e9 + 15
    with pytest.raises(fit.FitError):
        fit.band_curves("\n".join(lines[:-1]))
    with pytest.raises(fit.FitError):
        fit.band_curves("\n".join(lines[:-1] + ["curve 15 0.85 nan"]))


def test_printed_figures():
    assert fit.figures("x = 1\nr1 = 3.5e3\n", ["r1"]) == {"r1": 3500.0}
    with pytest.raises(fit.FitError):
        fit.figures("r1 = \n", ["r1"])
    with pytest.raises(fit.FitError):
        fit.figures("r3 = 2\n", ["r1"])


def test_blocks_are_wired_as_in_the_loop():
    # Port names reversed as a slip would leave them: the deck must still follow the loop's wiring.
    text = ".subckt cp up upb dn dnb trim0 trim1 trim2 hold iref vmid out c1 vdd vss\n.ends\n"
    nets = {"up": "a", "upb": "b", "dn": "c", "dnb": "d", "trim2": "t2", "trim1": "t1", "trim0": "t0", "hold": "h",
            "iref_cp": "i", "vmid": "m", "out": "o", "c1": "k", "vdd": "vdd", "vss": "0"}
    line = fit.instance(text, "cp", "xcp", nets, level=("pll_core", "xcp")).split()
    assert line[5:8] == ["t2", "t1", "t0"]
    with pytest.raises(fit.FitError):
        fit.instance(text.replace(" c1 vdd", " vdd"), "cp", "xcp", nets, level=("pll_core", "xcp"))


def test_node_capacitances_take_the_pump_and_the_varactor():
    elements = {"c1": 30e-12, "c2": 0.6e-12, "c3": 0.13e-12}
    c1, c2, c3 = fit.node_capacitances(elements, 0.27e-12, 0.18e-12)
    assert c1 == pytest.approx(30.01e-12, rel=1e-9, abs=0)
    assert c2 == pytest.approx(0.79e-12, rel=1e-9, abs=0)
    assert c3 == pytest.approx(0.41e-12, rel=1e-9, abs=0)


def test_pump_output_deck_holds_both_halves_off():
    text = "\n".join((fit.ROOT / "circuits" / f"{name}.sp").read_text() for name in ("bias", "cp"))
    lines = fit.pump_output_deck("header.spice", "cells.spice", text).splitlines()
    pump = next(line for line in lines if line.startswith("xcp ")).split()
    assert pump[1:5] == ["0", "vdd", "0", "vdd"]
    assert next(line for line in lines if line.startswith("vout ")).split()[3:] == ["dc", "0.6", "ac", "1"]
    with pytest.raises(fit.FitError):
        fit.figures("pump_output = \n", ["pump_output"])


def test_pump_tables_by_side_and_code():
    grid = [0.05 * index for index in range(25)]
    lines = [f"pump {side} {code} {v:.2f} {(1e-3 + 1e-4 * code) * (1 if side == 'up' else 0.9)}"
             for code in range(8) for side in ("up", "dn") for v in grid]
    vout, up, dn = fit.pump_tables("\n".join(lines), 1.2)
    assert vout[-1] == pytest.approx(1.2)
    assert up[7][3] == pytest.approx(1.7e-3) and dn[7][3] == pytest.approx(1.53e-3)
    with pytest.raises(fit.FitError):
        fit.pump_tables("\n".join(line for line in lines if not line.startswith("pump dn 5")), 1.2)


# ------------------------------------------------------------------ netlist includes

def test_netlist_includes_are_put_in_place(tmp_path):
    (tmp_path / "wired").mkdir()
    (tmp_path / "wired" / "cell.sp").write_text(".subckt cell a b\nr1 a b 1k\n.ends\n")
    (tmp_path / "cells.spice").write_text('* cells\n.include "wired/cell.sp"\n.subckt other c\n.ends\n')
    text = fit.netlist_text(tmp_path / "cells.spice")
    assert text.index(".subckt cell a b") < text.index(".subckt other c")
    assert ".include" not in text
    assert fit.ports(text, "cell") == ["a", "b"]


def test_missing_netlist_include_fails(tmp_path):
    (tmp_path / "cells.spice").write_text('.include "wired/none.sp"\n')
    with pytest.raises(fit.FitError):
        fit.netlist_text(tmp_path / "cells.spice")
    with pytest.raises(fit.FitError):
        fit.netlist_text(tmp_path / "absent.spice")
