# ==============================================================================
# cell_speed.py  highest input frequency of one gated CML cell
# ==============================================================================

import argparse
import concurrent.futures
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

import tank_swing  # noqa: E402

# ------------------------------------------------------------------ sweep plan
START     = 4.0e9       # buffer input, lowest point
STEP      = 0.2e9       # a lower bound on fmax within 0.2 GHz, at 2 CPU minutes a point
TOP       = 5.2e9       # buffer input, highest point, 0.4 GHz above the divider's top
SETTLE    = 40          # buffer input cycles before the first counted edge
PERIODS   = 12          # output periods counted in each program state
POINTS    = 50          # time steps a buffer input cycle
WORKERS   = 2           # single-threaded ngspice runs side by side
THRESHOLD = 0.15        # V differential, each side of zero, for an output edge
TIE       = 0.25        # largest departure of a period from whole input cycles
TRIM      = 3e-9        # run that sets the source to the tank swing
SWING_TOL = 0.02        # largest departure of the tank swing from its target

# Each check is an output, its input as a fraction of the buffer input, and the
# input cycles of its periods in order. Cell 2's mi is held high, so it returns
# mi to cell 1 once every two periods of cell 1, and cell 1 then alternates 3
# and 2 with p high.
CELLS = {
    "cell1": {
        "program": "p0",
        "supply":  "supply1",
        "divisor": 1,
        "low":  [("fo1", 1, (2,))],
        "high": [("fo1", 1, (3, 2))],
    },
    "cell2": {
        "program": "p1",
        "supply":  "supply2",
        "divisor": 2,
        "low":  [("fo1", 1, (2,)), ("fo2", 2, (2,))],
        "high": [("fo1", 1, (2,)), ("fo2", 2, (3,))],
    },
}


COLUMNS = ("tank", "fo1", "fo2", "supply1", "supply2")

# blocks of the oscillator, which the cells' configuration does not list
OSCILLATOR = ("vco_core.sp", "vco_bank.sp", "vco_buffer.sp")


class BenchError(Exception):
    pass


# ------------------------------------------------------------------ measurement

def rising_edges(time, wave, threshold=THRESHOLD):
    """Zero crossings of a wave that goes from below -threshold to above +threshold."""
    time = numpy.asarray(time, dtype=float)
    wave = numpy.asarray(wave, dtype=float)
    if time.ndim != 1 or time.size < 2 or time.size != wave.size:
        raise BenchError("waveform is empty, short or of unequal length")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(wave))):
        raise BenchError("waveform is not finite")
    if numpy.any(numpy.diff(time) <= 0):
        raise BenchError("time does not increase")

    level = numpy.where(wave > threshold, 1, numpy.where(wave < -threshold, -1, 0))
    marked = numpy.nonzero(level)[0]
    edges = []
    for low, high in zip(marked[:-1], marked[1:]):
        if level[low] == -1 and level[high] == 1:
            span = numpy.arange(low, high)
            index = span[(wave[span] <= 0) & (wave[span + 1] > 0)][-1]
            fraction = -wave[index] / (wave[index + 1] - wave[index])
            edges.append(time[index] + fraction * (time[index + 1] - time[index]))
    return numpy.array(edges)


def whole_cycles(edges, frequency, tie=TIE):
    """Input cycles in each period between edges; a period not tied to the input counts -1."""
    periods = numpy.diff(numpy.asarray(edges, dtype=float)) * frequency
    return [int(round(period)) if abs(period - round(period)) <= tie else -1 for period in periods]


def follows(counts, pattern):
    """True if counts repeat pattern from any of its phases."""
    counts = list(counts)
    size = len(pattern)
    if len(counts) < size:
        return False
    return any(all(count == pattern[(index + shift) % size] for index, count in enumerate(counts))
               for shift in range(size))


def check(time, wave, frequency, pattern, settle, periods=PERIODS):
    """Counts of the first periods after settle, and whether they follow the pattern."""
    edges = rising_edges(time, wave)
    edges = edges[edges > settle][:periods + 1]
    if edges.size < periods + 1:
        return [], False
    counts = whole_cycles(edges, frequency)
    return counts, follows(counts, pattern)


def highest_passing(results):
    """Highest frequency of an ascending sweep below which every point passed, or None."""
    highest = None
    for frequency, passed in sorted(results):
        if not passed:
            break
        highest = frequency
    return highest


def swing(time, wave, start):
    """Peak of a differential wave after start, half its peak-to-peak."""
    later = numpy.asarray(wave, dtype=float)[numpy.asarray(time, dtype=float) > start]
    if later.size < 2:
        raise BenchError("no samples after the settling time")
    return (later.max() - later.min()) / 2


def read_table(path, names):
    """Columns of a wrdata table with its vector names on the first line."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if header != ["time"] + list(names):
        raise BenchError(f"{path.name} holds {' '.join(header) or 'nothing'}, not time {' '.join(names)}")
    try:
        table = numpy.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path.name} has an unreadable row: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != len(names) + 1:
        raise BenchError(f"{path.name} does not hold {len(names) + 1} columns of data")
    return {name: table[:, column] for column, name in enumerate(["time"] + list(names))}


def mean_current(time, current, start):
    """Mean of a supply current after start, in mA, weighted by the time steps."""
    time = numpy.asarray(time, dtype=float)
    current = numpy.asarray(current, dtype=float)
    later = time >= start
    if numpy.count_nonzero(later) < 2:
        raise BenchError("no current samples after the settling time")
    if not numpy.all(numpy.isfinite(current[later])):
        raise BenchError("the supply current is not finite")
    span = time[later][-1] - time[later][0]
    return numpy.trapezoid(current[later], time[later]) / span * 1e3


# ------------------------------------------------------------------ deck

def deck(header, netlist, cell, frequency, target):
    amplitude = target / 2
    step = 1 / (POINTS * frequency)
    stop = (SETTLE + 3 * (PERIODS + 2) * CELLS[cell]["divisor"]) / frequency
    program = CELLS[cell]["program"]
    other = "p1" if program == "p0" else "p0"
    return f"""{cell} at {frequency / 1e9:.2f} GHz
.include {header}
.include {netlist}
.include {ROOT / "circuits" / "vco_buffer.sp"}
.include {ROOT / "circuits" / "bias.sp"}
.include {ROOT / "circuits" / "cml2cmos.sp"}

.param program   = 0
.param amplitude = {amplitude:.4f}
vsupply  vdd  0  {{vdd}}

* ------------------------------------------------------------------ tank and buffer
* The tank is a sine behind half its parallel resistance. The buffer input
* takes several per cent of the source swing, so a first short run raises the
* source until the tank node swings as far as this run's own oscillator, at
* {target:.4f} V differential peak.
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

* ------------------------------------------------------------------ cells as in the divider
* mod3 and mod4 stand for the mod outputs of the TSPC cells and are held high,
* so cell 2 ends a cycle in every period and both cells keep their end-of-cycle
* tails on.
v{program}     {program}    0  {{program*vdd}}
v{other}     {other}    0  0
vmod3   mod3  0  {{vdd}}
vmod4   mod4  0  {{vdd}}
xcell1    fi_p   fi_n   fo1_p  fo1_n  mo2_p  mo2_n  mod1  mo1_p  mo1_n  p0  mod3  mod2  ib_cml1  vdd1  0  div23_cml_cell1
xcell2    fo1_n  fo1_p  fo2_n  fo2_p  mod3   mod2   mo2_p  mo2_n  p1     mod4  mod3  ib_cml2  vdd2  0  div23_cml_cell2
xconvert  fo2_p  fo2_n  fo2    ib_c2c  vdd  0  cml2cmos

* supply meters
vmeter1   vdd  vdd1  0
vmeter2   vdd  vdd2  0

* wire load
cw_fo1_p  fo1_p  0  10f
cw_fo1_n  fo1_n  0  10f
cw_fo2_p  fo2_p  0  10f
cw_fo2_n  fo2_n  0  10f
cw_fo2    fo2    0  10f
cw_mod1   mod1   0  10f
cw_mod2   mod2   0  10f
cw_mo2_p  mo2_p  0  10f
cw_mo2_n  mo2_n  0  10f

* Gmin stepping alone fails on the CML latches, and source stepping alone
* failed on the schematic with p high at slow, so the operating point may
* take either.
.option method=trap gminsteps=10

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

* p low, then p high
tran {step:.4e} {stop:.4e} 0 {step:.4e}
let tank = v(tank_p) - v(tank_n)
let fo1 = v(fo1_p) - v(fo1_n)
let fo2 = v(fo2_p) - v(fo2_n)
let supply1 = i(vmeter1)
let supply2 = i(vmeter2)
wrdata low.txt tank fo1 fo2 supply1 supply2
destroy all
alterparam program = 1
reset
tran {step:.4e} {stop:.4e} 0 {step:.4e}
let tank = v(tank_p) - v(tank_n)
let fo1 = v(fo1_p) - v(fo1_n)
let fo2 = v(fo2_p) - v(fo2_n)
let supply1 = i(vmeter1)
let supply2 = i(vmeter2)
wrdata high.txt tank fo1 fo2 supply1 supply2
.endc
.end
"""


# ------------------------------------------------------------------ one point

def judge(folder, cell, frequency, target):
    """Whether the cell divides exactly in both program states, a line for the log and its current with p high."""
    settle = SETTLE / frequency
    notes = []
    passed = True
    for state in ("low", "high"):
        waves = read_table(Path(folder) / f"{state}.txt", COLUMNS)
        tank = swing(waves["time"], waves["tank"], settle)
        if abs(tank / target - 1) > SWING_TOL:
            raise BenchError(f"the tank swung {tank:.4f} V against {target:.4f} V in {Path(folder).name}")
        notes.append(f"p {state} tank {tank:.3f} V")
        for output, divisor, pattern in CELLS[cell][state]:
            counts, good = check(waves["time"], waves[output], frequency / divisor, pattern, settle)
            passed = passed and good
            notes.append(f"p {state} {output} {' '.join(map(str, counts)) or 'stalled'}")
    current = mean_current(waves["time"], waves[CELLS[cell]["supply"]], settle)
    notes.append(f"{current:.3f} mA")
    return passed, ", ".join(notes), current


def run_point(base, header, netlist, cell, frequency, target):
    folder = Path(base) / f"{cell}_{frequency / 1e6:.0f}mhz"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "point.sp").write_text(deck(header, netlist, cell, frequency, target))
    done = subprocess.run(["ngspice", "-b", "point.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "point.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?mi)^\s*error|timestep too small|aborted", log):
        raise BenchError(f"ngspice failed on {folder.name}/point.sp")
    return judge(folder, cell, frequency, target)


# ------------------------------------------------------------------ main

def main():
    parser = argparse.ArgumentParser(description="highest input frequency of one gated CML cell")
    parser.add_argument("cell", choices=sorted(CELLS))
    parser.add_argument("--start", type=float, default=START / 1e9, help="lowest buffer input, GHz")
    parser.add_argument("--top", type=float, default=TOP / 1e9, help="highest buffer input, GHz")
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner header and the cell netlist")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise BenchError(f"{path} does not exist")
    header, netlist = str(Path(header).resolve()), str(Path(netlist).resolve())

    # this corner's oscillator, schematic, coil from the header
    oscillator = tank_swing.measure(folder / "tank", header,
                                    [str(ROOT / "circuits" / name) for name in OSCILLATOR])
    for line in tank_swing.figures(oscillator):
        print(line, flush=True)
    target = oscillator["pick"][3]

    # ascending sweep, stopped at the first failing pair
    count = int(round((arguments.top - arguments.start) * 1e9 / STEP)) + 1
    frequencies = [arguments.start * 1e9 + index * STEP for index in range(count)]
    divisor = CELLS[arguments.cell]["divisor"]
    results, currents = [], {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for first in range(0, len(frequencies), WORKERS):
            batch = frequencies[first:first + WORKERS]
            outcomes = list(pool.map(lambda frequency: run_point(folder, header, netlist, arguments.cell,
                                                                 frequency, target), batch))
            for frequency, (passed, note, current) in zip(batch, outcomes):
                verdict = "divides" if passed else "fails"
                print(f"{frequency / 1e9:.2f} GHz into the buffer, {frequency / divisor / 1e9:.3f} GHz into "
                      f"{arguments.cell}: {verdict} ({note})", flush=True)
                results.append((frequency, passed))
                currents[frequency] = current
            if not all(passed for passed, _, _ in outcomes):
                break

    highest = highest_passing(results)
    if highest is None:
        raise BenchError(f"{arguments.cell} fails at the lowest point of the sweep, "
                         f"{frequencies[0] / 1e9:.2f} GHz into the buffer")
    if highest == frequencies[-1]:
        print(f"{arguments.cell} divides at the top of the sweep, so fmax is at least this")
    print(f"fmax_ghz = {highest / divisor / 1e9:.3f}")

    # The current is taken at the lowest point, which every sweep runs, with
    # p high and all tails on, so that every corner and netlist compare alike.
    print(f"{arguments.cell} draws {currents[frequencies[0]]:.3f} mA at {frequencies[0] / divisor / 1e9:.2f} GHz, p high")
    print(f"current_ma = {currents[frequencies[0]]:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, tank_swing.TankError, OSError, ValueError) as error:
        print(f"cell speed bench failed: {error}", file=sys.stderr)
        sys.exit(1)
