# ==============================================================================
# test_charge.py  charge curve reduction and charge bench figures
# ==============================================================================

import random
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import charge as charge_bench
from model import charge, fit

# ------------------------------------------------------------------ synthetic curves
SLOPE  = 1.6e-3
OFFSET = -17e-12
STEPS  = [-200e-12, -100e-12, -50e-12, -20e-12, -10e-12, 10e-12, 20e-12, 50e-12, 100e-12, 200e-12]


def straight(errors, slope=SLOPE, offset=OFFSET):
    return [slope * (error - offset) for error in errors]


def bent(errors, below, above, slope=SLOPE, offset=OFFSET):
    """S x (1 + b |x| / 200 ps), with its own b on each side of the offset."""
    charges = []
    for error in errors:
        x = error - offset
        charges.append(slope * x * (1 + (above if x > 0 else below) * abs(x) / 200e-12))
    return charges


def points():
    return sorted([-100e-12, -50e-12, -20e-12, 0.0, 20e-12, 50e-12] + [OFFSET + step for step in STEPS])


# ------------------------------------------------------------------ reduce
def test_reduce_finds_offset_and_slope():
    errors = points()
    offset, slope = charge.reduce(errors, straight(errors))
    assert offset == pytest.approx(OFFSET, abs=0.05e-12)
    assert slope == pytest.approx(SLOPE, rel=1e-6)


def test_reduce_scales_with_slope():
    errors = points()
    _, slope = charge.reduce(errors, straight(errors, slope=2 * SLOPE))
    assert slope == pytest.approx(2 * SLOPE, rel=1e-6)


def test_reduce_positive_offset():
    errors = points()
    offset, _ = charge.reduce(errors, straight(errors, offset=23e-12))
    assert offset == pytest.approx(23e-12, abs=0.05e-12)


def test_reduce_any_order():
    errors = points()
    charges = straight(errors)
    pairs = list(zip(errors, charges))
    random.Random(3).shuffle(pairs)
    offset, slope = charge.reduce([pair[0] for pair in pairs], [pair[1] for pair in pairs])
    assert offset == pytest.approx(OFFSET, abs=0.05e-12)
    assert slope == pytest.approx(SLOPE, rel=1e-6)


def test_reduce_rejects_swapped_sign():
    errors = points()
    with pytest.raises(charge.ChargeError):
        charge.reduce(errors, [-value for value in straight(errors)])


def test_reduce_slope_is_local():
    # The bend leaves the slope within 12 ps of the offset nearly untouched.
    errors = points()
    offset, slope = charge.reduce(errors, bent(errors, 0.3, 0.3))
    assert offset == pytest.approx(OFFSET, abs=0.1e-12)
    assert slope == pytest.approx(SLOPE, rel=0.02)


def test_reduce_without_crossing():
    errors = points()
    with pytest.raises(charge.ChargeError):
        charge.reduce(errors, [abs(value) + 1e-15 for value in straight(errors)])


def test_reduce_rejects_garbled_points():
    with pytest.raises(charge.ChargeError):
        charge.reduce([0.0, 1e-12, 2e-12], [1e-15, float("nan"), 3e-15])
    with pytest.raises(charge.ChargeError):
        charge.reduce([0.0, 1e-12], [1e-15])


# ------------------------------------------------------------------ departure
def test_departure_of_a_line_is_zero():
    errors = points()
    assert charge.departure(OFFSET, SLOPE, errors, straight(errors)) == pytest.approx(0.0, abs=1e-9)


def test_departure_takes_the_worse_side():
    errors = points()
    assert charge.departure(OFFSET, SLOPE, errors, bent(errors, 0.15, 0.08)) == pytest.approx(0.15, rel=1e-6)
    assert charge.departure(OFFSET, SLOPE, errors, bent(errors, 0.08, 0.15)) == pytest.approx(0.15, rel=1e-6)


def test_departure_of_a_wrong_slope():
    errors = points()
    assert charge.departure(OFFSET, SLOPE / 2, errors, straight(errors)) == pytest.approx(1.0, rel=1e-6)


def test_departure_ignores_points_outside_the_window():
    errors = points() + [OFFSET + 1e-9]
    charges = straight(errors)
    charges[-1] *= 3
    assert charge.departure(OFFSET, SLOPE, errors, charges) == pytest.approx(0.0, abs=1e-9)


def test_departure_needs_both_sides():
    errors = [OFFSET + step for step in STEPS if step > 0]
    with pytest.raises(charge.ChargeError):
        charge.departure(OFFSET, SLOPE, errors, straight(errors))


# ------------------------------------------------------------------ curve on a stand-in ngspice
def netlist_text():
    cells = ["pfd", "cp", "loop_filter", "bias"]
    return "\n".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in cells)


start_lines = "up_start = 1e-6\ndn_start = 2e-6\n"


def lateness(text):
    """Divider lateness of each point of a run deck, from its listing."""
    return [float(value) * 1e-12 for value in re.findall(r"(?m)^\* point \d+: divider ([-+0-9.]+) ps late", text)]


def answers(text, model, start=start_lines, steps=(0.0, 0.0, 0.0, 0.0)):
    """A log that gives every point of a run deck its charge from model, plus steps on its compares."""
    lines = [start]
    for point, late in enumerate(lateness(text)):
        lines += [f"p{point}_{index} = {model(late) + step:.6e}\n" for index, step in enumerate(steps)]
    return "".join(lines)


def stand_in(model, dc="current_up = 1.0e-3\ncurrent_dn = 0.9e-3\n", start=start_lines, steps=(0.0, 0.0, 0.0, 0.0)):
    """ngspice stand-in that answers each run deck from the divider lateness of its points."""
    def run(folder, name, text):
        if name.endswith("_dc"):
            return dc
        return answers(text, model, start, steps)
    return run


def line(late):
    return SLOPE * (late - OFFSET)


def test_curve_on_a_known_line(monkeypatch, tmp_path):
    monkeypatch.setattr(fit, "ngspice", stand_in(line))
    result = charge.curve("header.spice", "cells.spice", tmp_path, netlist_text(), 3, 0.6, 1.2, span="near")
    assert result.offset == pytest.approx(OFFSET, abs=0.05e-12)
    assert result.slope == pytest.approx(SLOPE, rel=1e-4)
    assert result.dc_current == pytest.approx(0.95e-3)
    assert result.departure == pytest.approx(0.0, abs=1e-3)
    assert result.errors == sorted(result.errors)
    assert result.trim == 3 and result.vlock == 0.6


@pytest.mark.parametrize("workers", [1, 2, 3])
def test_curve_full_span_grid(monkeypatch, tmp_path, workers):
    monkeypatch.setattr(fit, "ngspice", stand_in(line))
    result = charge.curve("header.spice", "cells.spice", tmp_path, netlist_text(), 0, 0.6, 1.2, workers=workers)
    assert min(result.errors) == pytest.approx(-2e-9) and max(result.errors) == pytest.approx(2e-9)
    assert len(result.errors) == len(charge.FULL_GRID) + len(charge.ABOUT_OFFSET)
    assert result.charges == pytest.approx([line(error) for error in result.errors], rel=1e-5)


@pytest.mark.parametrize("order", [[-50e-12, 100e-12, -200e-12, 20e-12], [100e-12, 20e-12, -50e-12, -200e-12]])
@pytest.mark.parametrize("workers", [1, 2])
def test_charges_return_in_the_order_given(monkeypatch, tmp_path, order, workers):
    # Each run takes its points in rising order; the charges come back in the caller's order.
    monkeypatch.setattr(fit, "ngspice", stand_in(line))
    charges = charge.charges_at("header.spice", "cells.spice", tmp_path, netlist_text(), 0, 0.6, 1.2, order, 0, workers)
    assert charges == pytest.approx([line(error) for error in order], rel=1e-5)


def garbled(text, old, new):
    """The run's log with one answer changed or dropped."""
    return text.replace(old, new, 1)


@pytest.mark.parametrize("old, new", [
    ("p0_3 = ", "p0_3x = "),
    ("p1_3 = ", "p1_3 = 1.0e-1x4 # "),
    ("p2_2 = ", "p2_2 = nan # "),
    ("up_start = ", "up_stort = "),
])
def test_curve_fails_on_missing_or_garbled_output(monkeypatch, tmp_path, old, new):
    def run(folder, name, text):
        if name.endswith("_dc"):
            return "current_up = 1.0e-3\ncurrent_dn = 0.9e-3\n"
        return garbled(answers(text, line), old, new)
    monkeypatch.setattr(fit, "ngspice", run)
    with pytest.raises(charge.ChargeError):
        charge.curve("header.spice", "cells.spice", tmp_path, netlist_text(), 0, 0.6, 1.2, span="near")


def test_curve_fails_on_an_empty_log(monkeypatch, tmp_path):
    monkeypatch.setattr(fit, "ngspice", lambda folder, name, text: "")
    with pytest.raises(charge.ChargeError):
        charge.curve("header.spice", "cells.spice", tmp_path, netlist_text(), 0, 0.6, 1.2, span="near")


def test_curve_fails_when_ngspice_fails(monkeypatch, tmp_path):
    def failed(folder, name, text):
        raise fit.FitError(f"ngspice failed on {name}.sp")
    monkeypatch.setattr(fit, "ngspice", failed)
    with pytest.raises(charge.ChargeError):
        charge.curve("header.spice", "cells.spice", tmp_path, netlist_text(), 0, 0.6, 1.2, span="near")


def test_curve_fails_on_a_detector_that_starts_set(monkeypatch, tmp_path):
    monkeypatch.setattr(fit, "ngspice", stand_in(line, start="up_start = 1.1\ndn_start = 1.1\n"))
    with pytest.raises(charge.ChargeError):
        charge.curve("header.spice", "cells.spice", tmp_path, netlist_text(), 0, 0.6, 1.2, span="near")


def test_curve_averages_the_last_compares(monkeypatch, tmp_path):
    monkeypatch.setattr(fit, "ngspice", stand_in(line, steps=(-1e-15, 1e-15, -1e-15, 1e-15)))
    result = charge.curve("header.spice", "cells.spice", tmp_path, netlist_text(), 3, 0.6, 1.2, span="near")
    assert result.offset == pytest.approx(OFFSET, abs=0.05e-12)


def test_curve_fails_on_an_unsettled_point(monkeypatch, tmp_path):
    monkeypatch.setattr(fit, "ngspice", stand_in(lambda late: 70e-15, steps=(0.0, 5e-15, 10e-15, 15e-15)))
    with pytest.raises(charge.ChargeError):
        charge.curve("header.spice", "cells.spice", tmp_path, netlist_text(), 0, 0.6, 1.2, span="near")


def test_curve_fails_without_dc_current(monkeypatch, tmp_path):
    monkeypatch.setattr(fit, "ngspice", stand_in(line, dc="current_up = 1.0e-3\ncurrent_dn = -1e-9\n"))
    with pytest.raises(charge.ChargeError):
        charge.curve("header.spice", "cells.spice", tmp_path, netlist_text(), 0, 0.6, 1.2, span="near")


def pwl_rises(deck):
    """Rising edge times of the divider's PWL: the points where it leaves 0 for vdd."""
    body = re.search(r"(?ms)^vdiv div_s 0 pwl\n(.*?)^rdiv", deck).group(1)
    pairs = [tuple(float(value) for value in row.split()[1:3]) for row in body.strip().split("\n")]
    return [time for (time, level), (_, after) in zip(pairs, pairs[1:]) if level == 0 and after > 0]


def test_run_deck_edges_and_windows():
    # Point 0 runs COMPARES compares and point 1 STEP_COMPARES; a late divider edge comes after
    # the reference edge by its lateness, and each averaged window holds whole periods at the end
    # of its own point.
    errors = [-100e-12, 50e-12]
    deck = charge.run_deck("header.spice", "cells.spice", netlist_text(), 0, 0.6, 1.2, errors)
    ref = float(re.search(r"(?m)^vref \S+ 0 pulse\(0 \S+ (\S+)", deck).group(1))
    rises = pwl_rises(deck)
    assert len(rises) == charge.COMPARES + charge.STEP_COMPARES
    assert rises[0] - ref == pytest.approx(-100e-12, abs=1e-15)
    assert rises[charge.COMPARES - 1] - ref == pytest.approx((charge.COMPARES - 1) * charge.TREF - 100e-12, abs=1e-15)
    assert rises[charge.COMPARES] - ref == pytest.approx(charge.COMPARES * charge.TREF + 50e-12, abs=1e-15)
    for point, error in enumerate(errors):
        start, end = charge.window(errors, point)
        assert end - start == pytest.approx(charge.AVERAGED * charge.TREF)
        last = rises[charge.COMPARES - 1] if point == 0 else rises[-1]
        assert end == pytest.approx(last - error / 2 + charge.TREF / 2, abs=1e-15)
    assert charge.window(errors, 1)[0] > rises[charge.COMPARES + charge.STEP_COMPARES - charge.AVERAGED - 1]
    assert "vsense pump out 0" in deck
    assert len(re.findall(r"(?m)^meas tran p\d_\d integ i\(vsense\)", deck)) == charge.AVERAGED * len(errors)


def test_run_deck_needs_rising_errors():
    with pytest.raises(charge.ChargeError):
        charge.run_deck("header.spice", "cells.spice", netlist_text(), 0, 0.6, 1.2, [50e-12, -100e-12])
    with pytest.raises(charge.ChargeError):
        charge.divider_edges([])


# ------------------------------------------------------------------ bench figures
def made(trim, slope, dc, bend):
    return charge.ChargeCurve(trim=trim, vlock=0.6, errors=[0.0], charges=[0.0], offset=-10e-12 * (trim + 1),
                              slope=slope, dc_current=dc, departure=bend)


def test_figures_per_trim_and_worst_in_both_orders():
    low, high = made(0, 1.8e-3, 1.0e-3, 0.12), made(7, 1.5e-3, 1.6e-3, 0.04)
    for curves in ([low, high], [high, low]):
        figures = charge_bench.figures(curves)
        assert figures["gain_error_pct_t0"] == pytest.approx(80.0)
        assert figures["gain_error_pct_t7"] == pytest.approx(-6.25)
        assert figures["gain_error_min_pct"] == pytest.approx(-6.25)
        assert figures["gain_error_max_pct"] == pytest.approx(80.0)
        assert figures["departure_max_pct"] == pytest.approx(12.0)
        assert figures["departure_pct_t7"] == pytest.approx(4.0)
        assert figures["offset_ps_t0"] == pytest.approx(-10.0)
        assert figures["offset_ps_t7"] == pytest.approx(-80.0)
        assert figures["slope_ma_t0"] == pytest.approx(1.8)
        assert figures["dc_ma_t7"] == pytest.approx(1.6)
