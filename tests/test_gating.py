# ==============================================================================
# test_gating.py  tests of the gated against held-on current bench
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import gating  # noqa: E402

FIN   = 4.0e9
RATIO = 20
VDD   = 1.2
TANK  = 0.377
EDGE  = 20e-12
STEP  = 2e-12

CELL1 = ".subckt div23_cml_cell1 fi_p fi_n fo_p fo_n mi_p mi_n mo mo_p mo_n p lc lp ibias vdd vss\n.ends\n"
CELL2 = ".subckt div23_cml_cell2 fi_p fi_n fo_p fo_n mi mo mo_p mo_n p lc lp ibias vdd vss\n.ends\n"
LEVEL = """.subckt divider fi_p fi_n p3 p2 p1 p0 align fdiv fo2 ibias_cml1 ibias_cml2 ibias_c2c vdd vss
xcell1  fi_p   fi_n   fo1_p  fo1_n  mo2_p  mo2_n  mod1  mo1_p  mo1_n  p0  mod3  mod2  ibias_cml1  vdd  vss  div23_cml_cell1
xcell2  fo1_n  fo1_p  fo2_n  fo2_p  mod3  mod2  mo2_p  mo2_n  p1  mod4  mod3  ibias_cml2  vdd  vss  div23_cml_cell2
xcell3  fo2  fo3  mod4  mod3  p2  start  vdd  vss  div23_tspc
.ends
"""


# ------------------------------------------------------------------ synthetic runs

def periods(counts, first=1.1e-9, frequency=FIN):
    """fdiv rising edges whose periods hold the given input cycles."""
    return first + numpy.concatenate(([0.0], numpy.cumsum(counts))) / frequency


def pulsed(time, edges, high, low, width):
    """A current that is high for width after every edge and low otherwise."""
    index = numpy.searchsorted(edges, time, side="right") - 1
    after = time - edges[numpy.clip(index, 0, None)]
    return numpy.where((index >= 0) & (after < width), high, low)


def divided(time, edges):
    """A CMOS fdiv that rises at each edge and falls half a period later."""
    index = numpy.clip(numpy.searchsorted(edges, time, side="right") - 1, 0, len(edges) - 2)
    phase = time - edges[index]
    half = numpy.diff(edges)[index] / 2
    up = numpy.clip(phase / EDGE, 0, 1)
    down = numpy.clip((half - phase) / EDGE + 1, 0, 1)
    return VDD * numpy.where(time < edges[0], 0.0, up * down)


def write_run(path, counts, high=2e-3, low=1e-3, width=1e-9):
    edges = periods(counts)
    time = numpy.arange(0, edges[-1] + 0.5e-9, STEP)
    tank = TANK * numpy.sin(2 * numpy.pi * FIN * time)
    rows = zip(time, tank, divided(time, edges), pulsed(time, edges, high, low, width))
    Path(path).write_text(" time tank divided cells\n"
                          + "\n".join(f"{a:.6e} {b:.6e} {c:.6e} {d:.6e}" for a, b, c, d in rows) + "\n")
    return edges


# ------------------------------------------------------------------ mean over whole periods

def test_mean_of_a_pulsed_current_over_whole_periods():
    edges = periods([RATIO] * 4)
    time = numpy.arange(0, edges[-1] + 1e-9, STEP)
    current = pulsed(time, edges, 3e-3, 1e-3, 1.25e-9)
    # a quarter of each 5 ns period at 3 mA, the rest at 1 mA
    assert gating.mean_between(time, current, edges[0], edges[-1]) == pytest.approx(1.5e-3, rel=2e-3)


def test_mean_over_half_a_period_is_not_the_period_mean():
    edges = periods([RATIO] * 4)
    time = numpy.arange(0, edges[-1] + 1e-9, STEP)
    current = pulsed(time, edges, 3e-3, 1e-3, 1.25e-9)
    half = edges[0] + 2.5e-9
    assert gating.mean_between(time, current, edges[0], half) == pytest.approx(2e-3, rel=2e-3)


def test_mean_interpolates_the_ends_on_a_ramp():
    time = numpy.linspace(0, 10e-9, 11)
    assert gating.mean_between(time, time * 1e6, 2.5e-9, 7.5e-9) == pytest.approx(5e-3, rel=1e-9)


def test_mean_outside_the_run_fails():
    time = numpy.linspace(0, 10e-9, 11)
    with pytest.raises(gating.GatingError):
        gating.mean_between(time, time, 5e-9, 12e-9)


def test_mean_of_a_garbled_wave_fails():
    time = numpy.linspace(0, 10e-9, 11)
    values = numpy.ones(11)
    values[4] = numpy.nan
    with pytest.raises(gating.GatingError):
        gating.mean_between(time, values, 1e-9, 9e-9)
    with pytest.raises(gating.GatingError):
        gating.mean_between(time[::-1], numpy.ones(11), 1e-9, 9e-9)


# ------------------------------------------------------------------ periods and counts

def test_counted_edges_skip_and_settle():
    edges = periods([RATIO] * 14, first=0.5e-9)
    counted = gating.counted_edges(edges, skip=3e-9, settle=2, periods=8)
    assert counted.size == 9
    assert counted[0] == pytest.approx(edges[3])
    assert counted[-1] == pytest.approx(edges[11])


def test_too_few_edges_fail():
    with pytest.raises(gating.GatingError):
        gating.counted_edges(periods([RATIO] * 5), skip=0, settle=2, periods=8)


def test_count_error_is_zero_on_the_ratio():
    assert gating.count_error(periods([20] * 8), FIN, 20) == 0
    assert gating.count_error(periods([21] * 8), FIN, 21) == 0


def test_count_error_takes_the_worst_period_in_either_order():
    assert gating.count_error(periods([20, 19, 20, 22]), FIN, 20) == 2
    assert gating.count_error(periods([22, 20, 19, 20]), FIN, 20) == 2
    assert gating.count_error(periods([20] * 4), FIN, 21) == 1


def test_a_period_off_the_input_cycles_counts_as_an_error():
    edges = periods([20] * 4)
    edges[2] += 0.5 / FIN
    assert gating.count_error(edges, FIN, 20) == 1


# ------------------------------------------------------------------ saving

def test_saving_of_less_current_is_positive():
    assert gating.saving(1.5, 2.0) == pytest.approx(25.0)


def test_saving_is_negative_when_held_draws_less():
    assert gating.saving(2.0, 1.5) == pytest.approx(-100 / 3)


def test_saving_without_a_held_current_fails():
    with pytest.raises(gating.GatingError):
        gating.saving(1.0, 0.0)
    with pytest.raises(gating.GatingError):
        gating.saving(float("nan"), 1.0)


# ------------------------------------------------------------------ level rewrite

def test_gated_copy_senses_cells_1_and_2_only():
    text = gating.rewrite(LEVEL, CELL1 + CELL2, held=False)
    lines = {line.split()[0]: line.split() for line in text.split("\n") if line.strip()}
    assert lines["xcell1"][14] == "vdd_cml" and lines["xcell1"][11:13] == ["mod3", "mod2"]
    assert lines["xcell2"][13] == "vdd_cml" and lines["xcell2"][10:12] == ["mod4", "mod3"]
    assert lines["xcell3"][7] == "vdd"
    assert lines["vsense_cml"] == ["vsense_cml", "vdd", "vdd_cml", "0"]
    assert text.index("vsense_cml  vdd") < text.index(".ends")


def test_held_copy_ties_lc_and_lp_high():
    text = gating.rewrite(LEVEL, CELL1 + CELL2, held=True)
    lines = {line.split()[0]: line.split() for line in text.split("\n") if line.strip()}
    assert lines["xcell1"][11:13] == ["vdd", "vdd"] and lines["xcell1"][14] == "vdd_cml"
    assert lines["xcell2"][10:12] == ["vdd", "vdd"] and lines["xcell2"][13] == "vdd_cml"
    assert lines["xcell1"][1:11] == LEVEL.split("\n")[1].split()[1:11]


def test_ports_follow_the_netlist_order():
    # a netlist with lc and lp swapped and a continuation line
    cell1 = (".subckt div23_cml_cell1 fi_p fi_n fo_p fo_n mi_p mi_n mo mo_p mo_n p lp lc\n"
             "+ ibias vss vdd\n.ends\n")
    text = gating.rewrite(LEVEL, cell1 + CELL2, held=False)
    xcell1 = next(line.split() for line in text.split("\n") if line.startswith("xcell1"))
    assert xcell1[15] == "vdd_cml" and xcell1[14] == "vdd"


def test_a_missing_instance_fails():
    level = "\n".join(line for line in LEVEL.split("\n") if not line.startswith("xcell2"))
    with pytest.raises(gating.GatingError, match="0 times"):
        gating.rewrite(level, CELL1 + CELL2, held=True)


def test_a_doubled_instance_fails():
    line = LEVEL.split("\n")[1]
    level = LEVEL.replace(line, line + "\n" + line)
    with pytest.raises(gating.GatingError, match="2 times"):
        gating.rewrite(level, CELL1 + CELL2, held=True)


def test_a_cell_missing_from_the_netlist_fails():
    with pytest.raises(gating.GatingError):
        gating.rewrite(LEVEL, CELL1, held=False)
    with pytest.raises(gating.GatingError):
        gating.rewrite(LEVEL, CELL1 + CELL1 + CELL2, held=False)


def test_a_port_count_mismatch_fails():
    short = CELL2.replace(" vdd vss", " vdd")
    with pytest.raises(gating.GatingError):
        gating.rewrite(LEVEL, CELL1 + short, held=False)


def test_the_real_level_rewrites():
    netlist = "\n".join((Path(__file__).resolve().parent.parent / "circuits" / name).read_text()
                        for name in ("div23_cml_cell1.sp", "div23_cml_cell2.sp"))
    text = gating.rewrite(gating.level_text(), netlist, held=True)
    assert ".include" not in text
    assert text.count("vdd_cml") == 3


# ------------------------------------------------------------------ run tables

def test_figures_of_a_synthetic_run(tmp_path):
    path = tmp_path / "run.txt"
    write_run(path, [RATIO] * 12, high=3e-3, low=1e-3, width=1.25e-9)
    result = gating.figures(path, RATIO, FIN, VDD, TANK)
    assert result["current_ma"] == pytest.approx(1.5, rel=2e-3)
    assert result["count_error"] == 0


def test_figures_of_a_miscounting_run(tmp_path):
    path = tmp_path / "run.txt"
    write_run(path, [RATIO] * 6 + [RATIO + 1] + [RATIO] * 5)
    assert gating.figures(path, RATIO, FIN, VDD, TANK)["count_error"] == 1


def test_a_stalled_run_fails(tmp_path):
    path = tmp_path / "run.txt"
    write_run(path, [RATIO] * 5)
    with pytest.raises(gating.GatingError):
        gating.figures(path, RATIO, FIN, VDD, TANK)


def test_a_wrong_tank_swing_fails(tmp_path):
    path = tmp_path / "run.txt"
    write_run(path, [RATIO] * 12)
    with pytest.raises(gating.GatingError, match="tank"):
        gating.figures(path, RATIO, FIN, VDD, 0.5)


def test_missing_or_garbled_tables_fail(tmp_path):
    with pytest.raises(gating.BenchError):
        gating.figures(tmp_path / "absent.txt", RATIO, FIN, VDD, TANK)
    path = tmp_path / "garbled.txt"
    path.write_text(" time tank divided cells\n1e-9 0.1 0.0 nonsense\n2e-9 0.1 0.0 1e-3\n")
    with pytest.raises(gating.BenchError):
        gating.figures(path, RATIO, FIN, VDD, TANK)
    path.write_text(" time tank cells\n1e-9 0.1 1e-3\n2e-9 0.1 1e-3\n")
    with pytest.raises(gating.BenchError):
        gating.figures(path, RATIO, FIN, VDD, TANK)


def test_the_command_fails_without_its_netlist(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    done = subprocess.run([sys.executable, str(BENCHES / "gating.py")], env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "saving_pct" not in done.stdout


def test_the_command_fails_when_ngspice_fails(tmp_path):
    # a stand-in ngspice on the path that exits with an error
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\necho 'Error: no such model' >&2\nexit 1\n")
    fake.chmod(0o755)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join((BENCHES.parent / "circuits" / name).read_text()
                                 for name in ("div23_cml_cell1.sp", "div23_cml_cell2.sp")))
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    environment = dict(os.environ, PATH=f"{tools}{os.pathsep}{os.environ['PATH']}", SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_CORNER="tt",
                       SIGNOFF_VDD="1.2")
    done = subprocess.run([sys.executable, str(BENCHES / "gating.py")], env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "ngspice failed" in done.stderr
    assert "saving_pct" not in done.stdout
