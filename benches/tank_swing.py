# ==============================================================================
# tank_swing.py  tank swing of the corner's own oscillator
# ==============================================================================

import concurrent.futures
import re
import subprocess
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------ run plan
TARGET   = 4.2e9                 # top of the specification's range
CODES    = tuple(range(16))      # band codes, 0 the highest frequency
TUNING   = (0.35, 0.6, 0.85)     # vctrl of each band's curve, as in the oscillator bench
SETTLE   = 20                    # periods of TARGET before the window
WINDOW   = 10                    # periods of TARGET in the window
POINTS   = 50                    # time steps a period of TARGET
FREQ_TOL = 0.01                  # largest departure of a chosen point from TARGET
WORKERS  = 2                     # single-threaded ngspice runs side by side

# From the start-up kick the tank comes within 0.5% of its final swing by
# period 16 at every corner and within 0.2% by period 18, so the window opens
# after 20.

# The cells are driven with the smallest tank swing among the bands whose
# curve reaches TARGET between 0.35 and 0.85 V, each run at the vctrl that
# gives TARGET. The swing grows with frequency over the bank, so a fast input
# never comes with the lowest band's swing, and the band search may lock
# TARGET in any band that reaches it. The smallest swing among those bands is
# therefore the least drive that a cell sees at the top of the range. The
# lowest band's smaller swing (code 15 at 0.35 V) comes with the bottom of the
# range, where the divider bench drives the cells with it.


class TankError(Exception):
    pass


# ------------------------------------------------------------------ measurement

def window():
    """Start and stop of the judged window, fixed in periods of TARGET."""
    return SETTLE / TARGET, (SETTLE + WINDOW) / TARGET


def checked(time, wave, start, stop):
    """Samples of a wave from start to stop, after checking the whole wave."""
    time = numpy.asarray(time, dtype=float)
    wave = numpy.asarray(wave, dtype=float)
    if time.ndim != 1 or time.size < 2 or time.size != wave.size:
        raise TankError("waveform is empty, short or of unequal length")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(wave))):
        raise TankError("waveform is not finite")
    if numpy.any(numpy.diff(time) <= 0):
        raise TankError("time does not increase")
    if time[0] > start or time[-1] < stop:
        raise TankError(f"the run from {time[0]:.4e} to {time[-1]:.4e} s does not cover "
                        f"the window from {start:.4e} to {stop:.4e} s")
    inside = (time >= start) & (time <= stop)
    if numpy.count_nonzero(inside) < 2:
        raise TankError("no samples in the window")
    return time[inside], wave[inside]


def swing(time, wave, start, stop):
    """Differential peak of a wave in the window, half its peak-to-peak."""
    _, inside = checked(time, wave, start, stop)
    return (inside.max() - inside.min()) / 2


def frequency(time, wave, start, stop):
    """Frequency from the first to the last rising zero crossing in the window."""
    time, wave = checked(time, wave, start, stop)
    rising = numpy.nonzero((wave[:-1] <= 0) & (wave[1:] > 0))[0]
    if rising.size < 3:
        raise TankError(f"the tank crossed zero rising {rising.size} times in the window, 3 are needed")
    fraction = -wave[rising] / (wave[rising + 1] - wave[rising])
    crossings = time[rising] + fraction * (time[rising + 1] - time[rising])
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


def read_wave(path):
    """Time and tank columns of a wrdata table with its vector names on the first line."""
    path = Path(path)
    if not path.is_file():
        raise TankError(f"{path.name} was not written")
    lines = path.read_text().split("\n")
    if lines[0].split() != ["time", "tank"]:
        raise TankError(f"{path.name} holds {lines[0].strip() or 'nothing'}, not time tank")
    try:
        table = numpy.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise TankError(f"{path.name} has an unreadable row: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 2:
        raise TankError(f"{path.name} does not hold two columns of data")
    return table[:, 0], table[:, 1]


# ------------------------------------------------------------------ band choice

def tuning_for(curve, target=TARGET):
    """vctrl at which a band runs at target, linear between its points, or None out of its span."""
    curve = sorted(curve)
    voltages = numpy.array([point[0] for point in curve], dtype=float)
    frequencies = numpy.array([point[1] for point in curve], dtype=float)
    if voltages.size < 2 or numpy.any(numpy.diff(voltages) <= 0):
        raise TankError("a band curve needs two or more distinct vctrl points")
    if numpy.any(numpy.diff(frequencies) <= 0):
        raise TankError("a band's frequency does not rise with vctrl")
    if not frequencies[0] <= target <= frequencies[-1]:
        return None
    return float(numpy.interp(target, frequencies, voltages))


def reaching(points, target=TARGET):
    """(code, vctrl) of every band that reaches target, from (code, vctrl, frequency, swing) points."""
    curves = {}
    for code, vctrl, freq, _ in points:
        curves.setdefault(code, []).append((vctrl, freq))
    found = [(code, tuning_for(curve, target)) for code, curve in sorted(curves.items())]
    found = [(code, vctrl) for code, vctrl in found if vctrl is not None]
    if not found:
        raise TankError(f"no band reaches {target / 1e9:.2f} GHz between its vctrl points")
    return found


def smallest(points, target=TARGET, tolerance=FREQ_TOL):
    """The point of least swing, after checking that every point runs at target."""
    if not points:
        raise TankError("no oscillator point to choose from")
    for code, vctrl, freq, _ in points:
        if abs(freq / target - 1) > tolerance:
            raise TankError(f"code {code} at {vctrl:.3f} V runs at {freq / 1e9:.3f} GHz, "
                            f"more than {tolerance:.0%} from {target / 1e9:.2f} GHz")
    return min(points, key=lambda point: point[3])


# ------------------------------------------------------------------ deck

def level_text():
    """The oscillator level without its includes, so that every block comes from the bench's own files."""
    text = (ROOT / "circuits" / "vco.sp").read_text()
    if len(re.findall(r"(?im)^\s*\.subckt\s+vco\s", text)) != 1:
        raise TankError("circuits/vco.sp does not define the vco level once")
    return "\n".join(line for line in text.split("\n") if not re.match(r"(?i)\s*\.include\b", line)) + "\n"


def deck(header, includes, level, points, prefix):
    step = 1 / (POINTS * TARGET)
    stop = window()[1]
    files = "\n".join(f".include {path}" for path in [header, *includes, level])
    runs = []
    for index, (code, vctrl) in enumerate(points):
        runs.append(f"""alterparam code = {code}
alterparam tuning = {vctrl:.4f}
reset
tran {step:.4e} {stop:.4e} 0 {step:.4e}
let tank = v(xvco.tank_p) - v(xvco.tank_n)
wrdata {prefix}_{index}.txt tank
destroy all""")
    return f"""oscillator for its tank swing, {len(points)} points
{files}

.param code   = 0
.param tuning = 0.6
.param common = 1.0
vsupply  vdd  0  {{vdd}}

* ------------------------------------------------------------------ references, control and band code
ibias_v   vdd     ib_vco  50u
ibias_b   vdd     ib_buf  50u
vctl      ctl_s   0  {{tuning}}
rctl      ctl_s   vctrl  1k
cfilter   vctrl   0  0.1p
eband3    b3_s    0  vdd 0 {{floor(code/8)}}
eband2    b2_s    0  vdd 0 {{floor(code/4) - 2*floor(code/8)}}
eband1    b1_s    0  vdd 0 {{floor(code/2) - 2*floor(code/4)}}
eband0    b0_s    0  vdd 0 {{code - 2*floor(code/2)}}
rband3    b3_s    band3  1k
rband2    b2_s    band2  1k
rband1    b1_s    band1  1k
rband0    b0_s    band0  1k

* ------------------------------------------------------------------ oscillator and buffer load
xvco      vctrl band3 band2 band1 band0 out_p out_n ib_vco ib_buf vdd 0 vco
cout_p    out_p   0  110f
cout_n    out_n   0  110f

* The tank is held 32 mV apart about its own common mode during the operating
* point, as in the oscillator bench, so that the oscillation starts near its
* final swing. The common mode is read from an operating point first, because
* a wrong one shifts the AC-coupled varactor gates for tens of ns.
.ic v(xvco.tank_p)={{common+0.016}} v(xvco.tank_n)={{common-0.016}}

.option method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* tank common mode
op
let middle = v(xvco.tank_p)
alterparam common = $&middle
destroy all

* band points
{chr(10).join(runs)}
.endc
.end
"""


# ------------------------------------------------------------------ runs

def run(folder, header, includes, level, points, name):
    """(code, vctrl, frequency, swing) of each (code, vctrl) point, run in one ngspice process."""
    (folder / f"{name}.sp").write_text(deck(header, includes, level, points, name))
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?mi)^\s*error|timestep too small|aborted", log):
        raise TankError(f"ngspice failed on {name}.sp")
    start, stop = window()
    results = []
    for index, (code, vctrl) in enumerate(points):
        time, tank = read_wave(folder / f"{name}_{index}.txt")
        results.append((code, vctrl, frequency(time, tank, start, stop), swing(time, tank, start, stop)))
    return results


def measure(folder, header, includes, workers=WORKERS):
    """The oscillator point that drives the cells, and every band point on the way."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    level = folder / "vco_level.spice"
    level.write_text(level_text())

    # band curves, the codes split between the workers
    groups = [[(code, vctrl) for code in CODES[part::workers] for vctrl in TUNING] for part in range(workers)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        found = pool.map(lambda part: run(folder, header, includes, level, groups[part], f"bands_{part}"),
                         range(workers))
        curves = sorted(point for part in found for point in part)

    # each band that reaches the target, at its own vctrl
    chosen = run(folder, header, includes, level, reaching(curves), "target")
    return {"curves": curves, "candidates": chosen, "pick": smallest(chosen)}


def figures(result):
    """Lines for the bench log and its figures."""
    lines = [f"oscillator code {code} at {vctrl:.3f} V: {freq / 1e9:.3f} GHz, tank {level:.3f} V"
             for code, vctrl, freq, level in result["candidates"]]
    least = min(result["curves"], key=lambda point: point[3])
    lines.append(f"smallest tank of the band curves: code {least[0]} at {least[1]:.2f} V, "
                 f"{least[2] / 1e9:.3f} GHz, {least[3]:.3f} V")
    code, vctrl, freq, level = result["pick"]
    lines += [f"tank_code = {code}", f"tank_vctrl_v = {vctrl:.4f}", f"tank_freq_ghz = {freq / 1e9:.4f}",
              f"tank_swing_v = {level:.4f}"]
    return lines
