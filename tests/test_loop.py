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


def test_correction_of_a_late_reference():
    figures = loop.correction(transistor_table(divider_offset=-0.3e-9, vctrl=bent(-5e-3)), STEP_TIME, loop.SHORT_STOP)
    assert figures["correction_mv"] == pytest.approx(-5, abs=0.05)
    assert figures["correction_ok"] == 1.0


def test_correction_of_the_wrong_sign():
    figures = loop.correction(transistor_table(divider_offset=-0.3e-9, vctrl=bent(5e-3)), STEP_TIME, loop.SHORT_STOP)
    assert figures["correction_mv"] == pytest.approx(5, abs=0.05)
    assert figures["correction_ok"] == 0.0


def test_correction_sees_the_slope_not_the_level():
    # vctrl still rising after the step, but 1.5 mV a period slower: a correction of the right sign
    figures = loop.correction(transistor_table(divider_offset=-0.3e-9, vctrl=bent(-1.5e-3)), STEP_TIME, loop.SHORT_STOP)
    assert figures["correction_mv"] == pytest.approx(-1.5, abs=0.05)
    assert figures["correction_ok"] == 1.0


def test_correction_reads_the_named_node():
    table = transistor_table(divider_offset=-0.3e-9, vctrl=bent(-5e-3))
    table["v(vctrl)"] = table.pop("v(xcore.vctrl)")
    figures = loop.correction(table, STEP_TIME, loop.SHORT_STOP, "v(vctrl)")
    assert figures["correction_mv"] == pytest.approx(-5, abs=0.05)
    with pytest.raises(KeyError):
        loop.correction(table, STEP_TIME, loop.SHORT_STOP)


# ------------------------------------------------------------------ settling figures

def divider_edges(error_ppm):
    """Divider edges of a run whose frequency error is error_ppm(t), a gap of 80 ns in hold at the ratio step."""
    edges, t = [], loop.TREF / 2
    while t < loop.STOP:
        if not loop.RATIO_TIME + 20e-9 < t < loop.RATIO_TIME + 100e-9:
            edges.append(t)
        t += loop.TREF / (1 + error_ppm(t) * 1e-6)
    return numpy.array(edges)


def test_settling_after_both_steps():
    def error(t):
        if loop.STEP <= t < loop.STEP + 120e-9:
            return 2000.0
        if loop.RATIO_TIME + 100e-9 <= t < loop.RATIO_TIME + 300e-9:
            return -500.0
        return 10.0
    figures = loop.settling_figures(divider_edges(error), loop.STOP)
    assert figures["phase_settle_ns"] == pytest.approx(120 + loop.TREF * loop.GATE * 1e9, abs=6)
    assert figures["ratio_settle_ns"] == pytest.approx(300 + loop.TREF * loop.GATE * 1e9, abs=6)
    assert figures["freq_error_ppm"] == pytest.approx(10, abs=0.5)


def test_settling_never_reached_before_the_ratio_step():
    error = lambda t: 2000.0 if loop.STEP <= t < loop.RATIO_TIME else 0.0
    assert loop.settling_figures(divider_edges(error), loop.STOP)["phase_settle_ns"] == math.inf


def test_final_error_either_sign():
    for sign in (1, -1):
        error = lambda t: sign * 150.0 if t > loop.STOP - 60e-9 else 0.0
        assert loop.settling_figures(divider_edges(error), loop.STOP)["freq_error_ppm"] == pytest.approx(150, abs=5)


def test_settling_of_a_stopped_divider():
    edges = divider_edges(lambda t: 0.0)
    with pytest.raises(loop.LoopError):
        loop.settling_figures(edges[edges < loop.STOP - 200e-9], loop.STOP)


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
    return Parameters(corner="tt", vdd=1.2, tref=5e-9, vmid=0.6, vctrl=vctrl,
                      band_hz=[[4.0e9 + kvco * (value - 0.6) for value in vctrl]] * 16, vout=[0.0, 0.6, 1.2],
                      icp_up=icp, icp_dn=icp, reset_delay=150e-12, divider_delay=0.4e-9,
                      r1=3.5e3, c1=30e-12, c2=0.6e-12, r3=2.2e3, c3=0.4e-12)


def test_model_replay_takes_the_release_of_the_run(monkeypatch):
    monkeypatch.setattr(loop, "STEP", 1.0)
    edges = loop.model_edges(flat_parameters(), replay_table(fraction=0.5), 9, 4)
    assert edges[0] == pytest.approx(12.5e-9 + 0.5e-9 + 5e-9 + 0.4e-9, abs=10e-12)
    assert numpy.diff(edges) == pytest.approx(5e-9, abs=10e-12)
    edges = loop.model_edges(flat_parameters(), replay_table(fraction=0.9), 9, 4)
    assert edges[0] == pytest.approx(12.5e-9 + 0.1e-9 + 5e-9 + 0.4e-9, abs=10e-12)


def test_model_replay_follows_the_phase_step(monkeypatch):
    monkeypatch.setattr(loop, "STEP", 1.0)
    steady = loop.model_edges(flat_parameters(250e6), replay_table(stop=500e-9), 9, 4)
    monkeypatch.setattr(loop, "STEP", 100e-9)
    stepped = loop.model_edges(flat_parameters(250e6), replay_table(stop=500e-9), 9, 4)
    assert stepped[-1] - steady[-1] == pytest.approx(loop.LATE, abs=20e-12)
    assert stepped[5] == pytest.approx(steady[5], abs=1e-15)
