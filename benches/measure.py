# ==============================================================================
# measure.py  loop figures from ngspice waveform tables
# ==============================================================================

import argparse
import math
import sys

import numpy


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------ tables

def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise MeasureError(f"no waveform table: {error}") from None
    header = lines[0].split() if lines else []
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: the first line is not a vector header")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (only {', '.join(header)})")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} values under {len(header)} names")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)) or numpy.any(numpy.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards, or a value is not finite")

    # ngspice repeats a time point at some breakpoints; keep the last of each
    data = data[numpy.append(numpy.diff(data[:, 0]) > 0, True)]
    return {name: data[:, header.index(name)] for name in ["time", *names]}


# ------------------------------------------------------------------ edges

def crossings(time, value, level, rising=True):
    """Interpolated times at which value passes level in one direction."""
    above = value > level
    if rising:
        found = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        found = numpy.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - value[found]) / (value[found + 1] - value[found])
    return time[found] + share * (time[found + 1] - time[found])


def frequency(edges, ratio, gate):
    """Oscillator frequency counted over a gate of divider periods, at the gate's end."""
    if len(edges) <= gate:
        raise MeasureError(f"fewer than {gate + 1} divider edges")
    spans = edges[gate:] - edges[:-gate]
    return edges[gate:], ratio * gate / spans


# ------------------------------------------------------------------ settling

def settling_time(times, errors, limit, start, end=math.inf):
    """Time from start to the last point before end outside the limit; infinite if the last point is outside."""
    late = (times >= start) & (times < end)
    if not numpy.any(late):
        raise MeasureError(f"no point between {start:g} and {end:g} s")
    outside = numpy.nonzero(late & (numpy.abs(errors) > limit))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == numpy.nonzero(late)[0][-1]:
        return math.inf
    return times[last] - start


def divider_error_ppm(edges, period, gate):
    """Divider frequency error against the reference period, counted over gate periods, at each gate's end."""
    if len(edges) <= gate:
        raise MeasureError(f"fewer than {gate + 1} divider edges")
    spans = edges[gate:] - edges[:-gate]
    if numpy.any(spans <= 0):
        raise MeasureError("divider edges are not in time order")
    return edges[gate:], (gate * period / spans - 1) * 1e6


def agreement_pct(model, transistor):
    """Difference of the model's settling time from the transistors', in percent of the latter."""
    if not (math.isfinite(model) and math.isfinite(transistor)) or transistor <= 0 or model < 0:
        raise MeasureError(f"settling times of {model:g} (model) and {transistor:g} (transistors) can't be compared")
    return 100 * abs(model - transistor) / transistor


def largest_error(times, errors, begin, end):
    """Largest |error| of the points from begin to end."""
    inside = (times >= begin) & (times <= end)
    if not numpy.any(inside):
        raise MeasureError(f"no point between {begin:g} and {end:g} s")
    return float(numpy.max(numpy.abs(errors[inside])))


def window_error(times, errors, begin, end):
    """Largest |error| over a window fixed in time; the points must cover the window from its start to its end."""
    if not end > begin:
        raise MeasureError(f"a window from {begin:g} to {end:g} s is empty")
    if len(times) == 0 or times[0] > begin or times[-1] < end:
        raise MeasureError(f"the points do not cover the window from {begin:g} to {end:g} s")
    return largest_error(times, errors, begin, end)


def average(time, value, begin, end):
    """Time average of a waveform from begin to end, trapezoidal."""
    inside = (time >= begin) & (time <= end)
    if numpy.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points between {begin:g} and {end:g} s")
    t, v = time[inside], value[inside]
    return float(numpy.sum((v[1:] + v[:-1]) * numpy.diff(t)) / 2 / (t[-1] - t[0]))


# ------------------------------------------------------------------ loop figures

def loop_figures(table, ratio, target, step, window, threshold, gate, supply=None):
    """Settling after a phase step and the frequency error in the last window."""
    edges = crossings(table["time"], table["v(fdiv)"], threshold)
    times, counted = frequency(edges, ratio, gate)
    error_ppm = (counted - target) / target * 1e6
    end = table["time"][-1]
    if times[-1] < end - window / 4:
        raise MeasureError("the divider stopped before the end of the run")
    figures = {
        "settle_ns": settling_time(times, error_ppm, 100.0, step) * 1e9,
        "freq_error_ppm": largest_error(times, error_ppm, end - window, end),
        "fout_ghz": float(numpy.mean(counted[times >= end - window])) / 1e9,
    }
    if supply is not None:
        figures["power_mw"] = -average(table["time"], table[supply], end - window, end) * 1e3
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(description="loop figures from a waveform table")
    parser.add_argument("table")
    parser.add_argument("--ratio", type=int, required=True)
    parser.add_argument("--target", type=float, required=True, help="oscillator frequency in Hz")
    parser.add_argument("--step", type=float, required=True, help="time of the phase step in s")
    parser.add_argument("--window", type=float, default=100e-9, help="final window in s")
    parser.add_argument("--threshold", type=float, default=0.6, help="divider edge level in V")
    parser.add_argument("--gate", type=int, default=4, help="divider periods a frequency count")
    parser.add_argument("--supply", help="column of the supply power in W, drawn as negative")
    options = parser.parse_args(arguments)
    try:
        names = ["v(fdiv)"] + ([options.supply] if options.supply else [])
        table = read_table(options.table, names)
        figures = loop_figures(table, options.ratio, options.target, options.step, options.window,
                               options.threshold, options.gate, options.supply)
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
