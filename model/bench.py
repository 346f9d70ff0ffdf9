# ==============================================================================
# bench.py  model bench: fit, search, loop figures at one corner
# ==============================================================================

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy

from model import fit, linear, sequence, trim_table
from model.loop import Oscillator, Pump
from model.parameters import ParameterError

RELEASE_PHASES = 8         # fo2 phases at release, spread over one fo2 period
OFFSET_STEP    = 10e6      # target step of the lock offset sweep
SETTLE_PPM     = 100


class BenchError(Exception):
    pass


@dataclass
class ModelRun:
    parameters: object
    figures: dict
    search: dict


def cpu_seconds():
    """CPU time of this process and of the ngspice runs it has waited for."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def supply(header):
    found = re.search(r"(?mi)^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text())
    if not found:
        raise BenchError(f"{header} sets no vdd")
    return float(found.group(1))


# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------

def lock_points(parameters, table, band20, band21):
    """Band, vctrl, Kvco, trim, Icp, fc and phase margin at both targets."""
    oscillator, pump = Oscillator(parameters), Pump(parameters)
    values = (parameters.r1, parameters.c1, parameters.c2, parameters.r3, parameters.c3)
    points = {}
    for ratio, band in ((20, band20), (21, band21)):
        vctrl = oscillator.voltage(band, ratio / parameters.tref)
        trim = table[(ratio == 21, band)]
        kvco = oscillator.kvco(band, vctrl)
        icp = pump.icp(trim, vctrl)
        fc, margin = linear.crossover(icp, kvco, ratio, values, parameters.tref, parameters.divider_delay)
        points[ratio] = {"band": band, "vctrl": vctrl, "kvco": kvco, "trim": trim, "icp": icp, "fc": fc, "pm": margin}
    return points


def worst(points):
    """Lowest and highest fc in MHz, lowest margin, and the lock vctrl range over the lock points."""
    values = list(points.values())
    return (min(point["fc"] for point in values) / 1e6, max(point["fc"] for point in values) / 1e6,
            min(point["pm"] for point in values), min(point["vctrl"] for point in values),
            max(point["vctrl"] for point in values))


def lock_offsets(parameters):
    """Largest |vctrl - vmid| at lock over targets from the lowest to the highest band at vmid."""
    oscillator = Oscillator(parameters)
    centres = [oscillator.frequency(band, parameters.vmid) for band in range(16)]
    targets = numpy.arange(min(centres), max(centres), OFFSET_STEP)
    worst, failures = 0.0, 0
    for target in targets:
        scaled = parameters.__class__(**{**vars(parameters), "tref": 20 / target})
        band, failed = sequence.search(scaled, False)
        failures += failed
        worst = max(worst, abs(oscillator.voltage(band, target) - parameters.vmid))
    return worst, failures, len(targets)


def relock_figures(parameters, table, band20, band21):
    """Slower settling of 20 to 21 and 21 to 20 over the release phases, and the first errors."""
    trim20, trim21 = trim_table.trims(table)
    times, firsts = [], []
    for to21 in (True, False):
        for index in range(RELEASE_PHASES):
            settled, first, _ = sequence.relock(parameters, trim20, trim21, band20, band21, to21,
                                                (index + 0.5) / RELEASE_PHASES)
            times.append(settled)
            firsts.append(first)
    if any(math.isnan(value) for value in firsts):
        raise BenchError("a relock run compared no divider edge after release")
    return max(times), min(firsts), max(firsts)


# ------------------------------------------------------------------------------
# bench
# ------------------------------------------------------------------------------

def run(header, netlist, folder, corner):
    started = cpu_seconds()
    folder = Path(folder)
    try:
        parameters, record = fit.measure(header, netlist, folder, corner, supply(header))
    except (fit.FitError, ParameterError, OSError) as error:
        raise BenchError(f"fit at {corner}: {error}") from error
    parameters.save(folder / "parameters.json")
    fitted = cpu_seconds()

    try:
        table = trim_table.read()
    except trim_table.TrimTableError as error:
        raise BenchError(str(error)) from error
    trim20, trim21 = trim_table.trims(table)

    # cold start, which also stores both bands
    try:
        cold, band20, band21, _ = sequence.cold_start(parameters, trim20, trim21)
    except sequence.SequenceError as error:
        raise BenchError(str(error)) from error

    points = lock_points(parameters, table, band20, band21)
    relock, first_min, first_max = relock_figures(parameters, table, band20, band21)
    offset, failures, targets = lock_offsets(parameters)

    bw_min, bw_max, pm_min, vctrl_min, vctrl_max = worst(points)
    figures = {
        "bw_min_mhz":           bw_min,
        "bw_max_mhz":           bw_max,
        "pm_min_deg":           pm_min,
        "relock_ns":            relock * 1e9,
        "cold_start_us":        cold * 1e6,
        "lock_vctrl_min_v":     vctrl_min,
        "lock_vctrl_max_v":     vctrl_max,
        "lock_offset_max_v":    offset,
        "offset_search_fails":  failures,
        "release_error_min_ns": first_min * 1e9,
        "release_error_max_ns": first_max * 1e9,
    }
    for ratio, point in points.items():
        figures |= {f"band{ratio}": point["band"], f"trim{ratio}": point["trim"], f"vlock{ratio}_v": point["vctrl"],
                    f"kvco{ratio}_mhz_per_v": point["kvco"] / 1e6, f"icp{ratio}_ma": point["icp"] * 1e3,
                    f"bw{ratio}_mhz": point["fc"] / 1e6, f"pm{ratio}_deg": point["pm"]}
    figures |= {"reset_delay_ps": parameters.reset_delay * 1e12, "divider_delay_ps": parameters.divider_delay * 1e12,
                "r1_kohm": parameters.r1 / 1e3, "c1_pf": parameters.c1 * 1e12, "c2_pf": parameters.c2 * 1e12,
                "r3_kohm": parameters.r3 / 1e3, "c3_pf": parameters.c3 * 1e12, "varactor_node_pf": record["varactor_node_pf"],
                "fit_cpu_s": fitted - started, "model_cpu_s": cpu_seconds() - fitted}
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} came out as {value}")
    search = {"band20": band20, "band21": band21, "trim20": points[20]["trim"], "trim21": points[21]["trim"],
              "vlock20": points[20]["vctrl"], "vlock21": points[21]["vctrl"]}
    return ModelRun(parameters=parameters, figures=figures, search=search)
