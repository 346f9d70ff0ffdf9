#!/usr/bin/env python3
# ==============================================================================
# divider_sweep.py  divider count over input frequency and corner
# ==============================================================================

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent

CORNERS = {
    "tt":   {"process": "tt", "res": "typ", "cap": "typ", "vdd": 1.2,  "temp": 25},
    "slow": {"process": "ss", "res": "wcs", "cap": "wcs", "vdd": 1.14, "temp": 125},
    "fast": {"process": "ff", "res": "bcs", "cap": "bcs", "vdd": 1.26, "temp": -40},
}

FREQUENCIES = [round(3.5e9 + step * 0.1e9, 3) for step in range(14)]
RATIOS = [20, 21]
START = 3e-9
SKIP = 1
PERIODS = 2

# Latest first fdiv edge, beyond one division period after time zero. It holds
# the align release at 1.55 ns, the start-up of the CML cells from their
# balanced point and the divider's delay. The extracted cells at slow took
# 4.79 ns (first edge at 9.79 ns at 4.2 GHz and ratio 21), 1.5 ns more than
# their schematic, so the window keeps 1.2 ns beyond that.
FIRST_DELAY = 6e-9

CLOCK_LEVEL = 0.0
LOGIC_LEVEL = 0.6


class SweepError(Exception):
    pass


# ==============================================================================
# measurement
# ==============================================================================

def read_waveforms(path):
    """time, differential input, fdiv and fo2 from an ngspice wrdata table."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SweepError(f"no waveform table: {error}") from None

    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 4:
            raise SweepError(f"{path}:{number}: {len(words)} values, expected 4")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise SweepError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
    if len(rows) < 2:
        raise SweepError(f"{path}: fewer than two time points")

    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)) or numpy.any(numpy.diff(data[:, 0]) < 0):
        raise SweepError(f"{path}: time runs backwards, or a value is not finite")

    # ngspice repeats a time point at breakpoints; keep the last of each
    data = data[numpy.append(numpy.diff(data[:, 0]) > 0, True)]
    return data[:, 0], data[:, 1], data[:, 2], data[:, 3]


def crossings(time, value, level, rising=True):
    """Interpolated times where value crosses level in one direction."""
    above = value >= level
    if rising:
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    before, after = value[index], value[index + 1]
    share = (level - before) / (after - before)
    return time[index] + share * (time[index + 1] - time[index])


def period_counts(time, clock, divided, start=START):
    """Clock cycles in each period between rising edges of divided after start.

    The count takes the clock crossings of the polarity that lies farther from
    the divided edges, so an edge that falls on a crossing cannot move it.
    """
    edges = crossings(time, divided, LOGIC_LEVEL)
    edges = edges[edges > start]
    if len(edges) < 2:
        return []

    rising = crossings(time, clock, CLOCK_LEVEL, rising=True)
    falling = crossings(time, clock, CLOCK_LEVEL, rising=False)
    if len(rising) == 0 or len(falling) == 0:
        raise SweepError("the divider input does not cross zero")

    def distance(marks):
        position = numpy.clip(numpy.searchsorted(marks, edges), 1, len(marks) - 1)
        return numpy.min(numpy.minimum(abs(edges - marks[position - 1]), abs(edges - marks[position])))

    marks = rising if distance(rising) >= distance(falling) else falling
    return [int(numpy.count_nonzero((marks > first) & (marks <= second)))
            for first, second in zip(edges[:-1], edges[1:])]


def duty_cycles(time, signal, start=START):
    """High share in percent of each period between rising edges after start."""
    rising = crossings(time, signal, LOGIC_LEVEL, rising=True)
    falling = crossings(time, signal, LOGIC_LEVEL, rising=False)
    rising = rising[rising > start]
    duties = []
    for first, second in zip(rising[:-1], rising[1:]):
        fall = falling[numpy.searchsorted(falling, first)]
        duties.append(100 * (fall - first) / (second - first))
    return duties


def stop_time(frequency, ratio):
    """End of a run, fixed by the latest first edge: that edge, the skipped and counted periods and a quarter period."""
    return FIRST_DELAY + (1 + SKIP + PERIODS + 0.25) * ratio / frequency


def judge(counts, ratio, periods=PERIODS, skip=SKIP):
    """Largest count error over the periods after skip, or None when too few were counted.

    The first period after START is skipped, because the retime flop may still
    pass one early edge after align falls.
    """
    if len(counts) < skip + periods:
        return None
    return max(abs(count - ratio) for count in counts[skip:skip + periods])


# ==============================================================================
# simulation
# ==============================================================================

DECK = """\
divider sweep, one input frequency and ratio
{header}
.include ../circuits/divider.sp
.include ../circuits/vco_buffer.sp
.include ../circuits/bias.sp

.param fin    = {frequency}
.param tank   = {side}
.param common = {common}

* supply and bias
vdd       vdd   0  {{vdd}}
xbias     cp vco buf cml1 cml2 c2c vmid vdd 0 bias
xload_cp  cp    cp    0  0  sg13_lv_nmos  w=20u   l=4u    ng=4
xload_vco vco   vco   0  0  sg13_lv_nmos  w=2.4u  l=0.5u  ng=2

* tank at the oscillator's smallest swing, behind half its parallel resistance a side
vtank_p   tank_sp  0  sin({{common}} {{tank}} {{fin}} 0 0 0)
vtank_n   tank_sn  0  sin({{common}} {{tank}} {{fin}} 0 0 180)
rtank_p   tank_sp  tank_p  155
rtank_n   tank_sn  tank_n  155
ctank_p   tank_p   0  10f
ctank_n   tank_n   0  10f
xbuffer   tank_p tank_n out_p out_n buf vdd 0 vco_buffer
cout_p    out_p  0  110f
cout_n    out_n  0  110f

* program and align
vp3       p3     0  0
vp2       p2     0  {{vdd}}
vp1       p1     0  0
vp0       p0     0  {p0}
valign    align  0  pwl(0 {{vdd}} 1.5n {{vdd}} 1.55n 0)

xdivider  out_p out_n p3 p2 p1 p0 align fdiv fo2 cml1 cml2 c2c vdd 0 divider

* PFD and search counter inputs
xpfd_p    pfd   fdiv  vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u
xpfd_n    pfd   fdiv  0    0    sg13_lv_nmos  w=0.5u  l=0.13u
xcount_p  count fo2   vdd  vdd  sg13_lv_pmos  w=5u    l=0.13u  $ the search counter's fo2 gates
xcount_n  count fo2   0    0    sg13_lv_nmos  w=2u    l=0.13u  $ the search counter's fo2 gates
cw_fdiv   fdiv  0  10f

.option method=trap

.control
set num_threads=1

* The buffer input loads the source behind its 155 ohm, so a short run
* measures the loss and the source is raised until the tank node swings as
* the oscillator's own tank does.
let side = {side}
tran {step} 2n
let node = v(tank_p) - v(tank_n)
meas tran node_max max node from=1n to=2n
meas tran node_min min node from=1n to=2n
let source = side*side/((node_max - node_min)/4)
alterparam tank = $&source
reset

tran {step} {stop}
set wr_singlescale
wrdata {table} v(out_p)-v(out_n) v(fdiv) v(fo2)
.endc
.end
"""

# Band code 15 at vctrl 0.35 V is the oscillator's lowest frequency and has
# the smallest tank swing of its 48 band points (oscillator bench, slow,
# schematic), so it sets the drive of every case at its corner.
OSCILLATOR = """\
oscillator tank swing at band code 15 and vctrl 0.35 V
{header}
.include ../models/coil.sp
.include ../circuits/vco.sp

.param vcm = 1.0

vdd       vdd    0  {{vdd}}
ibias_v   vdd    ib_vco  50u
ibias_b   vdd    ib_buf  50u
vctl      ctl_s  0  0.35
rctl      ctl_s  vctrl   1k
cctl      vctrl  0  0.1p
rband     vdd    band    1k
xvco      vctrl band band band band out_p out_n ib_vco ib_buf vdd 0 vco
cout_p    out_p  0  110f
cout_n    out_n  0  110f

* The tank is held 32 mV apart about its own common mode during the
* operating point, as in the oscillator bench, so the oscillation starts near
* its final swing. vcm is read from an operating point first.
.ic v(xvco.tank_p)={{vcm+0.016}} v(xvco.tank_n)={{vcm-0.016}}

.option method=trap

.control
set num_threads=1
op
let vop = v(xvco.tank_p)
alterparam vcm = $&vop
reset
tran 4p 4.8n
let vdiff = v(xvco.tank_p) - v(xvco.tank_n)
let vsum = (v(xvco.tank_p) + v(xvco.tank_n))/2
meas tran osc_max max vdiff from=2.5n to=4.8n
meas tran osc_min min vdiff from=2.5n to=4.8n
meas tran osc_cm avg vsum from=2.5n to=4.8n
let tank_swing_v = (osc_max - osc_min)/2
echo tank_swing_v = $&tank_swing_v
echo tank_cm_v = $&osc_cm
.endc
.end
"""


def header(corner):
    """Corner model libraries of the kit, taken from PDK_ROOT at run time."""
    if "PDK_ROOT" not in os.environ:
        raise SweepError("PDK_ROOT is not set")
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    setting = CORNERS[corner]
    libraries = [
        ("cornerMOSlv.lib", f"mos_{setting['process']}"),
        ("cornerRES.lib",   f"res_{setting['res']}"),
        ("cornerCAP.lib",   f"cap_{setting['cap']}"),
    ]
    lines = []
    for name, section in libraries:
        if not (models / name).is_file():
            raise SweepError(f"the kit has no {name} under {models}")
        lines.append(f".lib {models / name} {section}")
    lines.append(f".temp {setting['temp']}")
    lines.append(f".param vdd = {setting['vdd']}")
    return "\n".join(lines)


def echoed(text, names):
    """Values that a deck printed as "name = number", one for each name."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
        if len(found) != 1:
            raise SweepError(f"{len(found)} values of {name} in the log, expected one")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise SweepError(f"{name} = {found[0]} is not a number") from None
        if not math.isfinite(values[name]):
            raise SweepError(f"{name} = {found[0]} is not finite")
    return values


def run(folder, name, deck):
    """One ngspice batch run; returns its log and CPU seconds."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2")

    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, env=environment,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = (folder / f"{name}.log").read_text()
    if process.returncode != 0:
        raise SweepError(f"ngspice failed on {name}: {text[-400:]}")
    return text, usage.ru_utime + usage.ru_stime


def tank_drive(corner, folder):
    """Differential peak and common mode of the oscillator's smallest tank swing at a corner, and the CPU seconds."""
    text, seconds = run(folder, f"{corner}_oscillator", OSCILLATOR.format(header=header(corner)))
    values = echoed(text, ["tank_swing_v", "tank_cm_v"])
    if not 0.05 < values["tank_swing_v"] < 2.0:
        raise SweepError(f"the oscillator swings {values['tank_swing_v']:.3f} V at {corner}")
    return values["tank_swing_v"], values["tank_cm_v"], seconds


def simulate(corner, frequency, ratio, folder, drive):
    """One transient at the drive of tank_drive; returns counts, duties and the CPU seconds of ngspice."""
    setting = CORNERS[corner]
    swing, common, _ = drive
    name = f"{corner}_{ratio}_{frequency / 1e9:.1f}"
    table = folder / f"{name}.txt"
    deck = DECK.format(
        header=header(corner),
        frequency=f"{frequency:.4g}",
        side=f"{swing / 2:.5g}",
        common=f"{common:.5g}",
        p0=setting["vdd"] if ratio == 21 else 0,
        step=f"{1 / frequency / 50:.4g}",
        stop=f"{stop_time(frequency, ratio):.4g}",
        table=table,
    )
    _, seconds = run(folder, name, deck)

    time_axis, clock, divided, fo2 = read_waveforms(table)
    counts = period_counts(time_axis, clock, divided)
    duties = duty_cycles(time_axis, fo2) if counts else []
    return counts, duties, seconds


# ==============================================================================
# record
# ==============================================================================

def cell(counts, ratio):
    if judge(counts, ratio) is None:
        return f"stalled ({len(counts)})"
    shown = sorted(set(counts[SKIP:SKIP + PERIODS]))
    text = ", ".join(str(count) for count in shown)
    return text if judge(counts, ratio) == 0 else f"**{text}**"


def record(results, cpu, drives, run_name, frequencies=FREQUENCIES, source="schematic"):
    corners = [corner for corner in CORNERS if any(key[0] == corner for key in results)]
    columns = [f"{corner} {ratio}" for corner in corners for ratio in RATIOS]
    misses = sum(1 for (corner, frequency, ratio), (counts, _) in results.items()
                 if judge(counts, ratio) != 0)

    lines = [
        ".. ==============================================================================",
        f".. {OUTPUTS[source]}  divider count from 3.5 to 4.8 GHz, {source}",
        ".. ==============================================================================",
        "",
        f".. Generated by benches/divider_sweep.py from {run_name} ({SOURCES[source]}).",
        "",
        "========================",
        "coeur-lock divider sweep",
        "========================",
        "",
        "1. Count against input frequency",
        "================================",
        "",
        "The divider is driven by the oscillator buffer from a tank source behind "
        "155 ohm a side, raised until the tank node swings as the oscillator's "
        "smallest tank swing at the same corner (band code 15 at vctrl 0.35 V, "
        "section 2). It is loaded by the PFD, the search counter and the output "
        "port, with the bias block supplying every tail. Each entry gives the input "
        f"cycles counted in {PERIODS} division periods, from the second fdiv edge "
        "after 3 ns, and a "
        "bold entry differs from the ratio. A stalled entry gives the number of "
        "periods seen.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - GHz",
    ]
    lines += [f"     - {column}" for column in columns]
    for frequency in frequencies:
        lines.append(f"   * - {frequency / 1e9:.1f}")
        for corner in corners:
            for ratio in RATIOS:
                counts, _ = results[(corner, frequency, ratio)]
                lines.append(f"     - {cell(counts, ratio)}")

    lines += [
        "",
        "2. Drive and fo2 duty cycle",
        "===========================",
        "",
        "The following table gives the oscillator's tank swing that drives each "
        "corner, as a differential peak, and the extremes of the fo2 duty cycle "
        "over every fo2 period counted at ratio 20, where cells 1 and 2 divide by "
        "2 in every period. The specification's window is 45 to 55%.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Tank V",
        "     - Lowest %",
        "     - Highest %",
        "     - CPU s",
    ]
    for corner in corners:
        duties = [duty for (name, frequency, ratio), (_, values) in results.items()
                  if name == corner and ratio == 20 for duty in values]
        low = f"{min(duties):.1f}" if duties else "none"
        high = f"{max(duties):.1f}" if duties else "none"
        lines += [f"   * - {corner}", f"     - {drives[corner][0]:.3f}", f"     - {low}", f"     - {high}",
                  f"     - {cpu[corner]:.0f}"]

    lines += [
        "",
        "3. Misses",
        "=========",
        "",
        f"{misses} of {len(results)} cases miss the ratio." if misses else
        f"Every one of the {len(results)} cases counts exactly the ratio.",
        "",
    ]
    return "\n".join(lines)


# ==============================================================================
# main
# ==============================================================================

SOURCES = {
    "schematic": "schematic, cells 1 and 2 with estimated wire loads",
    "extracted": "cells 1 and 2 from their extracted layout, the rest schematic",
}
OUTPUTS = {"schematic": "divider_sweep.rst", "extracted": "divider_sweep_extracted.rst"}
DRAWN = ["div23_cml_cell1", "div23_cml_cell2"]


def link_circuits(folder, extracted):
    """The circuits folder of the runs, with the drawn cells swapped for the view simulated."""
    folder.mkdir()
    for path in (ROOT / "circuits").glob("*.sp"):
        (folder / path.name).symlink_to(path)
    for name in DRAWN:
        if extracted:
            netlist, maker = ROOT / "build" / "extracted" / f"{name}.spice", "signoff extract"
        else:
            netlist, maker = ROOT / "build" / "wired" / f"{name}.sp", "make wired"
        if not netlist.is_file() or f".subckt {name} " not in netlist.read_text():
            raise SweepError(f"no {name} in {netlist.relative_to(ROOT)}; run {maker} first")
        (folder / f"{name}.sp").unlink()
        (folder / f"{name}.sp").symlink_to(netlist)


def main():
    parser = argparse.ArgumentParser(description="divider count sweep at tt, slow and fast")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--extracted", action="store_true",
                        help="cells 1 and 2 from build/extracted, as signoff extract writes them")
    parser.add_argument("--output")
    parser.add_argument("--run", default="make divider-sweep")
    parser.add_argument("--frequencies", nargs="+", type=float, help="GHz, in place of the full sweep")
    arguments = parser.parse_args()

    source = "extracted" if arguments.extracted else "schematic"
    output = Path(arguments.output) if arguments.output else ROOT / "doc" / OUTPUTS[source]
    frequencies = [round(value * 1e9, 3) for value in arguments.frequencies] if arguments.frequencies else FREQUENCIES
    cases = [(corner, frequency, ratio) for corner in arguments.corners
             for frequency in frequencies for ratio in RATIOS]
    cpu = {corner: 0.0 for corner in arguments.corners}
    results = {}
    failed = []

    with tempfile.TemporaryDirectory(prefix="divider_sweep_") as scratch:
        # The level files include their leaf cells as ../circuits, so the
        # runs work one folder below a link to the repository's circuits.
        link_circuits(Path(scratch) / "circuits", arguments.extracted)
        (Path(scratch) / "models").symlink_to(ROOT / "models")
        folder = Path(scratch) / "run"
        folder.mkdir()

        # The kit's start-up file is written once, because a run that starts
        # while another rewrites it reads it empty and finds no device models.
        spiceinit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
        if not spiceinit.is_file():
            raise SweepError(f"the kit has no {spiceinit}")
        (folder / ".spiceinit").write_text(spiceinit.read_text())

        def one(case):
            counts, duties, seconds = simulate(*case, folder, drives[case[0]])
            return case, (counts, duties), seconds

        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            drives = dict(zip(arguments.corners, pool.map(lambda corner: tank_drive(corner, folder),
                                                          arguments.corners)))
            for corner, (swing, common, seconds) in drives.items():
                cpu[corner] += seconds
                print(f"{corner}: tank swing {swing:.3f} V about {common:.3f} V", flush=True)
            for case, (counts, duties), seconds in pool.map(one, cases):
                results[case] = (counts, duties)
                cpu[case[0]] += seconds
                error = judge(counts, case[2])
                if error != 0:
                    failed.append(case)
                print(f"{case[0]} {case[1] / 1e9:.1f} GHz ratio {case[2]}: counts {counts}", flush=True)

    output.write_text(record(results, cpu, drives, arguments.run, frequencies, source))
    for corner in arguments.corners:
        print(f"divider_sweep.{corner}_cpu_s = {cpu[corner]:.0f}")
    print(f"divider_sweep.misses = {len(failed)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
