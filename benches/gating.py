# ==============================================================================
# gating.py  gated CML cells against the same cells held on
# ==============================================================================

import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
BENCHES = Path(__file__).resolve().parent
if str(BENCHES) not in sys.path:
    sys.path.insert(0, str(BENCHES))

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import tank_swing  # noqa: E402
from cell_speed import BenchError, read_table, rising_edges  # noqa: E402
from model.fit import FitError, netlist_text  # noqa: E402

# ------------------------------------------------------------------ run plan
CASES     = ((20, 4.0e9), (21, 4.2e9))   # ratio, buffer input
POINTS    = 50          # time steps a buffer input cycle
RELEASE   = 1.5e-9      # align falls
SKIP      = 3e-9        # fdiv edges before this are not counted
SETTLE    = 2           # fdiv periods after SKIP before the averaged ones
PERIODS   = 4           # fdiv periods averaged and counted
TAIL      = 1.0         # fdiv periods run past the last one needed
TRIM      = 3e-9        # run that sets the source to the tank swing
SWING_TOL = 0.02        # largest departure of the tank swing from its target
TIE       = 0.25        # largest departure of a period from whole input cycles
WORKERS   = 2           # single-threaded ngspice runs side by side

# Cells 1 and 2 of the divider level, whose supply is sensed and whose gating
# inputs are tied high in the held deck.
INSTANCES = (("xcell1", "div23_cml_cell1"), ("xcell2", "div23_cml_cell2"))
SENSE     = "vsense_cml"
SENSED    = "vdd_cml"


class GatingError(Exception):
    pass


# ------------------------------------------------------------------ measurement

def mean_between(time, value, start, stop):
    """Mean of a sampled value from start to stop, trapezoidal, ends interpolated."""
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    if time.ndim != 1 or time.size < 2 or time.size != value.size:
        raise GatingError("waveform is empty, short or of unequal length")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(value))):
        raise GatingError("waveform is not finite")
    if numpy.any(numpy.diff(time) <= 0):
        raise GatingError("time does not increase")
    if not time[0] <= start < stop <= time[-1]:
        raise GatingError(f"the span {start:.4e} to {stop:.4e} s is not inside the run")
    inside = (time > start) & (time < stop)
    points = numpy.concatenate(([start], time[inside], [stop]))
    values = numpy.concatenate(([numpy.interp(start, time, value)], value[inside],
                                [numpy.interp(stop, time, value)]))
    area = numpy.sum(numpy.diff(points) * (values[1:] + values[:-1]) / 2)
    return area / (stop - start)


def counted_edges(edges, skip=SKIP, settle=SETTLE, periods=PERIODS):
    """The periods + 1 fdiv edges that bound the averaged periods."""
    later = numpy.asarray(edges, dtype=float)
    later = later[later > skip]
    needed = settle + periods + 1
    if later.size < needed:
        raise GatingError(f"fdiv rose {later.size} times after {skip * 1e9:.1f} ns, "
                          f"{needed} edges are needed")
    return later[settle:needed]


def count_error(edges, frequency, ratio, tie=TIE):
    """Largest difference of the input cycles in a period from the ratio.

    A period that is not tied to whole input cycles counts as at least one
    cycle off.
    """
    cycles = numpy.diff(numpy.asarray(edges, dtype=float)) * frequency
    if cycles.size == 0:
        raise GatingError("no whole fdiv period to count")
    worst = 0
    for period in cycles:
        if abs(period - round(period)) <= tie:
            error = abs(int(round(period)) - ratio)
        else:
            error = max(1, math.ceil(abs(period - ratio)))
        worst = max(worst, error)
    return worst


def saving(gated, held):
    """Saving of the gated cells against the held ones, in per cent of held."""
    if not (math.isfinite(gated) and math.isfinite(held)) or held <= 0:
        raise GatingError(f"held current {held} mA cannot be a reference")
    return 100 * (held - gated) / held


def swing(time, wave, start):
    """Half the peak-to-peak of a wave after start."""
    later = numpy.asarray(wave, dtype=float)[numpy.asarray(time, dtype=float) > start]
    if later.size < 2:
        raise GatingError("no samples after the settling time")
    return (later.max() - later.min()) / 2


def figures(path, ratio, frequency, vdd, target):
    """Mean current of cells 1 and 2 in mA and the count error of one run."""
    waves = read_table(path, ("tank", "divided", "cells"))
    time = waves["time"]
    tank = swing(time, waves["tank"], SKIP)
    if abs(tank / target - 1) > SWING_TOL:
        raise GatingError(f"the tank swung {tank:.4f} V against {target:.4f} V in {Path(path).name}")
    edges = counted_edges(rising_edges(time, waves["divided"] - vdd / 2, 0.2 * vdd))
    current = mean_between(time, waves["cells"], edges[0], edges[-1])
    return {"current_ma": current * 1e3, "count_error": count_error(edges, frequency, ratio), "tank_v": tank}


# ------------------------------------------------------------------ divider level copies

def subckt_ports(netlist, name):
    """Port names of one subcircuit in a netlist's text, which must define it once."""
    text = re.sub(r"\n[ \t]*\+", " ", netlist)
    headers = [line.split() for line in text.split("\n")
               if re.match(rf"(?i)\s*\.subckt\s+{re.escape(name)}\s", line + " ")]
    if len(headers) != 1:
        raise GatingError(f"the netlist defines {name} {len(headers)} times, not once")
    return [token.lower() for token in headers[0][2:] if "=" not in token and token.lower() != "params:"]


def level_text():
    """The divider level without its includes, so that every leaf cell comes from the netlist."""
    lines = (ROOT / "circuits" / "divider.sp").read_text().split("\n")
    return "\n".join(line for line in lines if not re.match(r"(?i)\s*\.include\b", line))


def rewrite(level, netlist, held):
    """The divider level with cells 1 and 2 on a sensed supply, their gating inputs tied high if held."""
    if re.search(rf"(?i)\b({SENSE}|{SENSED})\b", level):
        raise GatingError(f"the divider level already uses {SENSE} or {SENSED}")
    lines = level.split("\n")
    for instance, cell in INSTANCES:
        found = [index for index, line in enumerate(lines) if line.split()[:1] == [instance]]
        if len(found) != 1:
            raise GatingError(f"{instance} is found {len(found)} times in the divider level, not once")
        tokens = lines[found[0]].split()
        nodes, model = tokens[1:-1], tokens[-1]
        if model.lower() != cell or any("=" in token for token in tokens):
            raise GatingError(f"{instance} is not a plain instance of {cell}: {lines[found[0]].strip()}")
        ports = subckt_ports(netlist, cell)
        if len(nodes) != len(ports):
            raise GatingError(f"{instance} has {len(nodes)} nodes and {cell} {len(ports)} ports")
        ties = {"vdd": SENSED}
        if held:
            ties.update(lc="vdd", lp="vdd")
        for port, net in ties.items():
            if port not in ports:
                raise GatingError(f"{cell} has no port {port}")
            nodes[ports.index(port)] = net
        lines[found[0]] = "  ".join([instance] + nodes + [model])

    ends = [index for index, line in enumerate(lines) if re.match(r"(?i)\s*\.ends\b", line)]
    starts = [index for index, line in enumerate(lines) if re.match(r"(?i)\s*\.subckt\s+divider\s", line + " ")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise GatingError("the divider level does not hold exactly one divider subcircuit")
    sense = ["", "* supply sense of cells 1 and 2, in this copy of the level only",
             f"{SENSE}  vdd  {SENSED}  0"]
    if held:
        sense[1:1] = ["* lc and lp of cells 1 and 2 are tied to vdd above, so that their",
                      "* end-of-cycle tails run all the time and give the held-on current"]
    return "\n".join(lines[:ends[0]] + sense + lines[ends[0]:]) + "\n"


# ------------------------------------------------------------------ deck

def deck(header, netlist, level, state, ratio, frequency, target, table):
    amplitude = target / 2
    step = 1 / (POINTS * frequency)
    stop = SKIP + (SETTLE + PERIODS + 1 + TAIL) * ratio / frequency
    return f"""divider with cells 1 and 2 {state}, ratio {ratio} at {frequency / 1e9:.2f} GHz
.include {header}
.include {netlist}
.include {level}

.param amplitude = {amplitude:.4f}
vsupply  vdd  0  {{vdd}}

* ------------------------------------------------------------------ tank and buffer
* The tank is a sine behind half its parallel resistance. A first short run
* raises the source until the tank node swings as far as this run's own
* oscillator, at {target:.4f} V differential peak.
vtank_p   tank_sp  0  sin({{vdd}} {{amplitude}} {frequency:.6e} 0 0 0)
vtank_n   tank_sn  0  sin({{vdd}} {{amplitude}} {frequency:.6e} 0 0 180)
rtank_p   tank_sp  tank_p  155
rtank_n   tank_sn  tank_n  155
ctank_p   tank_p   0  10f
ctank_n   tank_n   0  10f
xbuffer   tank_p   tank_n  fi_p  fi_n  ib_buf  vdd  0  vco_buffer
cout_p    fi_p     0  110f
cout_n    fi_n     0  110f

* ------------------------------------------------------------------ bias
xbias      ib_cp   ib_vco  ib_buf  ib_cml1  ib_cml2  ib_c2c  vmid  vdd  0  bias
xload_cp   ib_cp   ib_cp   0  0  sg13_lv_nmos  w=20u   l=4u    ng=4   $ pump reference diode
xload_vco  ib_vco  ib_vco  0  0  sg13_lv_nmos  w=2.4u  l=0.5u  ng=2   $ core reference diode

* ------------------------------------------------------------------ divider
* program, align released at {RELEASE * 1e9:.1f} ns
vp3     p3     0  0
vp2     p2     0  {{vdd}}
vp1     p1     0  0
vp0     p0     0  {{vdd*{ratio - 20}}}
valign  align  0  pwl(0 {{vdd}} {RELEASE:.4e} {{vdd}} {RELEASE + 50e-12:.4e} 0)
xdivider  fi_p fi_n p3 p2 p1 p0 align fdiv fo2 ib_cml1 ib_cml2 ib_c2c vdd 0 divider

* PFD and search counter inputs
xpfd_p    pfd_in    fdiv  vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u
xpfd_n    pfd_in    fdiv  0    0    sg13_lv_nmos  w=0.5u  l=0.13u
xcount_p  count_in  fo2   vdd  vdd  sg13_lv_pmos  w=5u    l=0.13u  $ the search counter's fo2 gates
xcount_n  count_in  fo2   0    0    sg13_lv_nmos  w=2u    l=0.13u  $ the search counter's fo2 gates
cw_fdiv   fdiv      0  10f

* Gmin stepping fails on the CML latches, so the operating point goes straight
* to source stepping.
.option method=trap gminsteps=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* source trim
tran {step:.4e} {TRIM:.4e} 0 {step:.4e}
let tank = v(tank_p) - v(tank_n)
meas tran tank_top max tank from={TRIM / 3:.4e} to={TRIM:.4e}
meas tran tank_bottom min tank from={TRIM / 3:.4e} to={TRIM:.4e}
let source = {amplitude:.4f} * {target:.4f} / ((tank_top - tank_bottom) / 2)
alterparam amplitude = $&source
destroy all
reset

* counted run
tran {step:.4e} {stop:.4e} 0 {step:.4e}
let tank = v(tank_p) - v(tank_n)
let divided = v(fdiv)
let cells = i(v.xdivider.{SENSE})
wrdata {table} tank divided cells
.endc
.end
"""


# ------------------------------------------------------------------ runs

def run(folder, header, netlist, level, state, ratio, frequency, target, vdd):
    name = f"{state}_{ratio}"
    (folder / f"{name}.sp").write_text(deck(header, netlist, level, state, ratio, frequency, target,
                                            f"{name}.txt"))
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?mi)^\s*error|timestep too small|aborted", log):
        raise GatingError(f"ngspice failed on {name}.sp")
    return figures(folder / f"{name}.txt", ratio, frequency, vdd, target)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise GatingError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner header and the cell netlist")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise GatingError(f"{path} does not exist")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise GatingError("SIGNOFF_VDD must give the corner's supply") from None
    header, netlist = str(Path(header).resolve()), str(Path(netlist).resolve())

    # level copies from the netlist that this run simulates
    try:
        cells = netlist_text(netlist)
    except FitError as error:
        raise GatingError(str(error)) from None
    levels = {}
    for state in ("gated", "held"):
        levels[state] = folder / f"divider_{state}.spice"
        levels[state].write_text(rewrite(level_text(), cells, state == "held"))

    # this corner's oscillator, its blocks and the coil from the netlist and header
    oscillator = tank_swing.measure(folder / "tank", header, [netlist])
    for line in tank_swing.figures(oscillator):
        print(line, flush=True)
    target = oscillator["pick"][3]

    # gated and held side by side, one ratio at a time
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for ratio, frequency in CASES:
            jobs = {state: pool.submit(run, folder, header, netlist, str(levels[state]), state, ratio,
                                       frequency, target, vdd) for state in ("gated", "held")}
            for state, job in jobs.items():
                results[state, ratio] = job.result()
                result = results[state, ratio]
                print(f"ratio {ratio} at {frequency / 1e9:.1f} GHz, {state}: {result['current_ma']:.4f} mA, "
                      f"count error {result['count_error']}, tank {result['tank_v']:.3f} V", flush=True)

    worst = max(result["count_error"] for result in results.values())
    for ratio, suffix in ((20, ""), (21, "_21")):
        gated, held = results["gated", ratio]["current_ma"], results["held", ratio]["current_ma"]
        print(f"saving{suffix}_pct = {saving(gated, held):.3f}")
        print(f"gated{suffix}_ma = {gated:.4f}")
        print(f"held{suffix}_ma = {held:.4f}")
    print(f"count_error = {worst}")
    if worst > 0:
        raise GatingError(f"a divider missed its ratio by {worst} input cycles, so its current means nothing")


if __name__ == "__main__":
    try:
        main()
    except (GatingError, BenchError, tank_swing.TankError, OSError, ValueError) as error:
        print(f"gating bench failed: {error}", file=sys.stderr)
        sys.exit(1)
