# ==============================================================================
# spur.py  reference spur from the pump ripple and measured Kvco
# ==============================================================================

import argparse
import concurrent.futures
import itertools
import math
import os
import re
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import bench, charge, fit, trim_table

# ------------------------------------------------------------------ run plan
TARGET      = 4.0e9        # ratio 20
REFERENCE   = 200e6
VMID        = 0.6
KVCO_STEP   = 0.05         # vctrl either side of the lock point
OSC_STOP    = 6.0e-9
OSC_CYCLES  = 12
WINDOW      = (0.35, 0.85)
BANDS       = 16

COMPARES    = 16           # compares a spur run
MEASURED    = charge.AVERAGED  # last periods in the Fourier window and the net charge
POINTS      = 400          # resampled points a period
HARMONICS   = (1, 2)       # 200 and 400 MHz
TAIL        = 0.2e-9       # run past the window, so rounding of the stop time never cuts it

# static offset search on the net charge a period
FIRST_GUESS = (0.0, -20e-12)
# Each run's net charge scatters by about 1.5 fC with the time steps that its edges
# give, so the search ends at 1 fC or a bracket of 0.5 ps.
TOLERANCE   = 1e-15
RESOLUTION  = 0.5e-12
RUNS        = 8
LARGEST     = 100e-12      # largest secant step


class SpurError(Exception):
    pass


# ------------------------------------------------------------------------------
# spur arithmetic
# ------------------------------------------------------------------------------

def component(time, values, frequency, start, stop):
    """Peak amplitude of one frequency in values over start to stop, which must span whole periods.

    The straight line between the end points is taken off first, which removes the drift of c1
    and leaves any waveform that is periodic in the window unchanged.
    """
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if time.size < 2 or time.shape != values.shape or not numpy.all(numpy.isfinite(values)):
        raise SpurError("waveform is empty, short or not finite")
    if start < time[0] or stop > time[-1] or not stop > start:
        raise SpurError(f"window {start:g} to {stop:g} s lies outside the waveform")
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise SpurError(f"the window holds {periods:.4f} periods of {frequency / 1e6:g} MHz")
    count = int(round((stop - start) * REFERENCE)) * POINTS
    grid = start + (stop - start) * numpy.arange(count) / count
    sampled = numpy.interp(grid, time, values)
    ends = numpy.interp([start, stop], time, values)
    sampled -= ends[0] + (ends[1] - ends[0]) * (grid - start) / (stop - start)
    return float(2 * abs(numpy.mean(sampled * numpy.exp(-2j * numpy.pi * frequency * (grid - start)))))


def sideband_dbc(kvco, amplitude, frequency):
    """Narrowband FM: a ripple of peak amplitude A at fm on vctrl modulates the oscillator
    with index beta = Kvco A / fm, and each first sideband is beta/2 of the carrier, which is
    20 log10(Kvco A / (2 fm)) dBc with Kvco in Hz/V."""
    if not (kvco > 0 and amplitude > 0 and frequency > 0):
        raise SpurError(f"no spur from Kvco {kvco:g} Hz/V, ripple {amplitude:g} V at {frequency:g} Hz")
    return 20 * math.log10(kvco * amplitude / (2 * frequency))


def secant(evaluate, first, second, tolerance=TOLERANCE, runs=RUNS, largest=LARGEST, resolution=RESOLUTION):
    """Zero of evaluate(x) by secant steps, kept inside a bracket once one is found (Illinois rule).

    Returns the point of smallest value once a value is within tolerance or the bracket is narrower
    than resolution. Steps outside a bracket are limited to largest.
    """
    values = {first: evaluate(first)}
    if abs(values[first]) <= tolerance:
        return first, values[first]
    values[second] = evaluate(second)
    a, value_a, b, value_b = first, values[first], second, values[second]
    count = 2
    while abs(value_b) > tolerance:
        bracketed = value_a * value_b < 0
        if bracketed and abs(b - a) < resolution:
            break
        if count >= runs:
            raise SpurError(f"no zero within {tolerance:g} after {runs} runs, last {value_b:g} at {b:g}")
        if value_a == value_b:
            raise SpurError(f"the value does not change between {a:g} and {b:g}")
        guess = b - value_b * (b - a) / (value_b - value_a)
        if not bracketed:
            guess = min(max(guess, b - largest), b + largest)
        values[guess] = evaluate(guess)
        count += 1
        if bracketed and values[guess] * value_b > 0:
            value_a /= 2
        else:
            a, value_a = b, value_b
        b, value_b = guess, values[guess]
    best = min(values, key=lambda point: abs(values[point]))
    return best, values[best]


# ------------------------------------------------------------------------------
# oscillator
# ------------------------------------------------------------------------------

def oscillator_deck(header, netlist, text, points):
    """Frequency at each (band, vctrl) point, one short transient a point."""
    steps = []
    for band, vctrl in points:
        bits = "\n".join(f"alter eband{bit} gain = {(band >> bit) & 1}" for bit in range(4))
        steps.append(f"""{bits}
alter vctl dc = {vctrl:.5f}
tran {fit.OSC_STEP:.3e} {OSC_STOP:.3e} 0 {fit.OSC_STEP:.3e}
let vdiff = v(xvco.tank_p) - v(xvco.tank_n)
meas tran tfirst when vdiff=0 rise=1 from={fit.OSC_FROM:.3e}
meas tran tlast  when vdiff=0 rise={OSC_CYCLES + 1} from={fit.OSC_FROM:.3e}
let fnow = {OSC_CYCLES}/(tlast - tfirst)
echo "frequency {band} {vctrl:.5f} $&fnow"
destroy all""")
    body = "\n".join(steps)
    return f"""spur bench: oscillator frequency
.include {header}
.include {netlist}
.include levels.spice
vsupply  vdd    0      {{vdd}}
vctl     vctl_s 0      {VMID}
rctl     vctl_s vctrl  1k
cw_vctrl vctrl  0      {fit.WIRE_BETWEEN:.4e}
{fit.oscillator(text)}
.option method=trap

.control
set num_threads=1
{fit.TANK_COMMON_MODE}
{body}
echo "oscillator_points = {len(points)}"
.endc
.end
"""


def frequencies(log, points):
    found = re.findall(r"(?m)^frequency\s+(\S+)\s+(\S+)\s+(\S+)\s*$", log)
    if len(found) != len(points):
        raise SpurError(f"the oscillator gave {len(found)} of {len(points)} frequencies")
    values = {}
    for band, vctrl, frequency in found:
        try:
            value = float(frequency)
            values[(int(band), round(float(vctrl), 5))] = value
        except ValueError:
            raise SpurError(f"garbled frequency line: {band} {vctrl} {frequency}") from None
        if not 1e9 < value < 1e10:
            raise SpurError(f"band {band} at {vctrl} V did not oscillate ({value:g} Hz)")
    return [values[(band, round(vctrl, 5))] for band, vctrl in points]


def oscillate(header, netlist, folder, text, label, groups, workers):
    """Frequencies of each group of points, one deck a group, run side by side."""
    def run(index, points):
        log = fit.ngspice(folder, f"spur_{label}_{index}", oscillator_deck(header, netlist, text, points))
        return frequencies(log, points)
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        runs = [pool.submit(run, index, points) for index, points in enumerate(groups)]
        return [run.result() for run in runs]


def ordered_bands(measured):
    """True when the measured frequencies fall or rise with the code throughout."""
    steps = numpy.diff([measured[code] for code in sorted(measured)])
    return bool(numpy.all(steps < 0) or numpy.all(steps > 0))


def nearest_band(evaluate, target, bands=BANDS):
    """Band nearest the target at vmid, and its frequency, from as few bands as an ordered bank needs.

    The end bands give a guess by linear interpolation. Bands are then added between the two
    measured bands that bracket the target until they are neighbours, so that the nearest band is
    one of them. If the measured frequencies are out of order, every band is measured.
    """
    measured = dict(zip((0, bands - 1), evaluate([0, bands - 1])))
    low, high = measured[0], measured[bands - 1]
    if low == high:
        raise SpurError(f"bands 0 and {bands - 1} both run at {low:g} Hz")
    guess = min(max(int(round((target - low) / (high - low) * (bands - 1))), 0), bands - 1)
    wanted = [code for code in (guess - 1, guess, guess + 1) if 0 < code < bands - 1]
    while wanted:
        measured.update(zip(wanted, evaluate(wanted)))
        if not ordered_bands(measured):
            rest = [code for code in range(bands) if code not in measured]
            if rest:
                measured.update(zip(rest, evaluate(rest)))
            break
        codes, wanted = sorted(measured), []
        for below, above in zip(codes, codes[1:]):
            if (measured[below] - target) * (measured[above] - target) <= 0 and above > below + 1:
                wanted = sorted({below + 1, above - 1})
                break
    band = min(sorted(measured), key=lambda code: abs(measured[code] - target))
    return band, measured[band], len(measured)


def lock_point(header, netlist, folder, text, workers):
    """Band nearest 4.0 GHz at vmid, the vctrl of 4.0 GHz in it, and Kvco about that vctrl."""
    rounds = itertools.count()

    def evaluate(codes):
        groups = [[(band, VMID) for band in codes[index::workers]] for index in range(workers) if codes[index::workers]]
        values = {}
        for group, found in zip(groups, oscillate(header, netlist, folder, text, f"bands{next(rounds)}", groups, workers)):
            values |= {band: value for (band, _), value in zip(group, found)}
        return [values[code] for code in codes]

    band, centre, _ = nearest_band(evaluate, TARGET)

    # Kvco about vmid, then about the lock point
    about_vmid = [[(band, VMID - KVCO_STEP)], [(band, VMID + KVCO_STEP)]]
    low, high = oscillate(header, netlist, folder, text, "kvco_vmid", about_vmid, workers)
    rough = (high[0] - low[0]) / (2 * KVCO_STEP)
    if not rough > 0:
        raise SpurError(f"band {band} does not rise with vctrl ({rough:g} Hz/V)")
    vlock = VMID + (TARGET - centre) / rough
    if not WINDOW[0] + KVCO_STEP <= vlock <= WINDOW[1] - KVCO_STEP:
        raise SpurError(f"4.0 GHz lies at vctrl {vlock:.3f} V in band {band}, outside the tuning window")
    about_lock = [[(band, vlock - KVCO_STEP)], [(band, vlock + KVCO_STEP)]]
    low, high = oscillate(header, netlist, folder, text, "kvco_lock", about_lock, workers)
    kvco = (high[0] - low[0]) / (2 * KVCO_STEP)
    if not kvco > 0:
        raise SpurError(f"band {band} does not rise with vctrl about {vlock:.3f} V")
    return band, centre, vlock, kvco


# ------------------------------------------------------------------------------
# pump ripple
# ------------------------------------------------------------------------------

def window(error):
    end = charge.FIRST + (COMPARES - 1) * charge.TREF + error / 2 + charge.TREF / 2
    return end - MEASURED * charge.TREF, end


def ripple_deck(header, netlist, text, trim, vlock, vdd, error, name):
    start, end = window(error)
    return f"""spur bench: ripple at trim {trim}, vctrl {vlock:.4f} V, divider {error * 1e12:+.3f} ps late
.include {header}
.include {netlist}
vsupply vdd 0 {vdd:.4f}
{fit.bias(text, ("iref_cp",))}
{charge.pulses("ref", "ref", charge.FIRST, vdd)}
{charge.pulses("div", "div", charge.FIRST + error, vdd)}
{charge.trim_bits(trim, vdd)}
{charge.blocks(text)}
cvar  vctrl 0 {charge.VARACTOR:.4e}
.ic v(out)={vlock:.4f} v(pump)={vlock:.4f} v(c1)={vlock:.4f} v(vctrl)={vlock:.4f}
* The pump's hold is low from the operating point on, and only the detector's
* hold is released in the run, because a hold release at the pump kicks its down
* bias and dummy node for about 30 compares at slow.
vhold hold_s 0 pwl(0 {vdd:.4f} {charge.HOLD_END:.4e} {vdd:.4f} {charge.HOLD_END + charge.EDGE:.4e} 0)
rhold_pfd hold_s hold_pfd {charge.RSOURCE}
rhold hold 0 {charge.RSOURCE}
.option method=trap
.tran {charge.TSTEP:.3e} {end + TAIL:.5e} 0 {charge.TMAX:.3e}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let up_start = v(up)[0]
let dn_start = v(dn)[0]
echo "up_start = $&up_start"
echo "dn_start = $&dn_start"
{charge.compares(start)}
wrdata {name}.txt v(vctrl) v(c1)
.endc
.end
"""


def ripple(header, netlist, folder, text, trim, vlock, vdd, error, index):
    """Net charge a period and the 200 and 400 MHz ripple of vctrl at one divider lateness."""
    name = f"spur_ripple_{index}"
    wanted = ["up_start", "dn_start"] + [f"compare_{compare}" for compare in range(charge.AVERAGED)]
    try:
        values = fit.figures(fit.ngspice(folder, name, ripple_deck(header, netlist, text, trim, vlock, vdd, error, name)),
                             wanted)
        waves = fit.table(folder / f"{name}.txt", ["v(vctrl)", "v(c1)"])
    except fit.FitError as error_text:
        raise SpurError(f"{name}: {error_text}") from None
    try:
        net = charge.settled(name, error, values, vdd)
    except charge.ChargeError as error_text:
        raise SpurError(str(error_text)) from None
    start, end = window(error)
    amplitudes = [component(waves["time"], waves["v(vctrl)"], harmonic * REFERENCE, start, end) for harmonic in HARMONICS]
    earlier = [component(waves["time"], waves["v(vctrl)"], harmonic * REFERENCE, start - MEASURED * charge.TREF, start)
               for harmonic in HARMONICS]
    print(f"divider {error * 1e12:+8.3f} ps late: net {net * 1e15:+7.3f} fC a period, ripple "
          f"{amplitudes[0] * 1e6:.1f} and {amplitudes[1] * 1e6:.1f} uV "
          f"({earlier[0] * 1e6:.1f} and {earlier[1] * 1e6:.1f} uV four periods before)", flush=True)
    return net, amplitudes


# ------------------------------------------------------------------------------
# bench
# ------------------------------------------------------------------------------


def figures(kvco, amplitudes, offset, trim):
    spurs = [sideband_dbc(kvco, amplitude, harmonic * REFERENCE) for harmonic, amplitude in zip(HARMONICS, amplitudes)]
    return {"spur_dbc": max(spurs), "spur_200_dbc": spurs[0], "spur_400_dbc": spurs[1],
            "ripple_200_uv": amplitudes[0] * 1e6, "ripple_400_uv": amplitudes[1] * 1e6,
            "kvco_mhz_per_v": kvco / 1e6, "offset_ps": offset * 1e12, "trim": trim}


def main():
    parser = argparse.ArgumentParser(description="reference spur from the pump ripple and measured Kvco")
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args()
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise SpurError(f"{', '.join(missing)} not set; run this through signoff")
    header = str(Path(os.environ["SIGNOFF_HEADER"]).resolve())
    netlist = str(Path(os.environ["SIGNOFF_NETLIST"]).resolve())
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = bench.supply(header)
    levels = fit.level("vco") + "\n" + fit.level("divider")
    (folder / "levels.spice").write_text(levels)
    text = fit.netlist_text(netlist) + "\n" + levels

    # oscillator
    band, centre, vlock, kvco = lock_point(header, netlist, folder, text, arguments.workers)
    try:
        trim = trim_table.read()[(False, band)]
    except trim_table.TrimTableError as error:
        raise SpurError(str(error)) from None
    print(f"band {band}: {centre / 1e9:.4f} GHz at vmid, 4.0 GHz at {vlock:.4f} V, "
          f"Kvco {kvco / 1e6:.1f} MHz/V, trim {trim}", flush=True)

    # static offset and ripple
    runs = {}

    def net(error):
        if error not in runs:
            runs[error] = ripple(header, netlist, folder, text, trim, vlock, vdd, error, len(runs))
        return runs[error][0]

    # The secant's first two runs do not depend on each other, so they run side by side.
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(arguments.workers, len(FIRST_GUESS)))) as pool:
        first = [pool.submit(ripple, header, netlist, folder, text, trim, vlock, vdd, error, index)
                 for index, error in enumerate(FIRST_GUESS)]
        runs |= {error: run.result() for error, run in zip(FIRST_GUESS, first)}
    offset, _ = secant(net, *FIRST_GUESS)
    values = figures(kvco, runs[offset][1], offset, trim)
    values.update({"band": band, "vlock_v": vlock, "net_charge_fc": runs[offset][0] * 1e15})
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SpurError, bench.BenchError, charge.ChargeError, fit.FitError, OSError, ValueError, KeyError) as error:
        print(f"spur bench failed: {error}", file=sys.stderr)
        sys.exit(1)
