# ==============================================================================
# bench.py  model bench: fit, charge curves, loop figures at one corner
# ==============================================================================

import concurrent.futures
import dataclasses
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from model import charge, fit, linear, sequence, trim_table
from model.loop import Charge, Oscillator, Pump
from model.parameters import ParameterError

RELEASE_PHASES = 8         # fo2 phases at release, spread over one fo2 period
OFFSET_STEP    = 10e6      # target step of the lock offset sweep
SETTLE_PPM     = 100
SHARED_VLOCK   = 25e-3     # lock points this close on one trim share a charge curve
CHARGE_WORKERS = 1         # runs of a charge curve side by side, each through its points in turn (failure log 4.21)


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

def lock_voltages(parameters, table, band20, band21):
    """Band, trim and vctrl at both targets."""
    oscillator = Oscillator(parameters)
    return {ratio: {"band": band, "trim": table[(ratio == 21, band)],
                    "vctrl": oscillator.voltage(band, ratio / parameters.tref)}
            for ratio, band in ((20, band20), (21, band21))}


def lock_points(parameters, table, band20, band21):
    """Band, vctrl, Kvco, trim, DC Icp, slope S, fc and phase margin at both targets; fc and margin from S."""
    oscillator, pump = Oscillator(parameters), Pump(parameters)
    gain = Charge(parameters, pump)
    values = (parameters.r1, parameters.c1, parameters.c2, parameters.r3, parameters.c3)
    points = lock_voltages(parameters, table, band20, band21)
    for ratio, point in points.items():
        band, trim, vctrl = point["band"], point["trim"], point["vctrl"]
        kvco = oscillator.kvco(band, vctrl)
        slope = gain.slope(trim, vctrl)
        fc, margin = linear.crossover(slope, kvco, ratio, values, parameters.tref, parameters.divider_delay)
        point |= {"kvco": kvco, "icp": pump.icp(trim, vctrl), "slope": slope, "fc": fc, "pm": margin}
    return points


def worst(points):
    """Lowest and highest fc in MHz, lowest margin, and the lock vctrl range over the lock points."""
    values = list(points.values())
    return (min(point["fc"] for point in values) / 1e6, max(point["fc"] for point in values) / 1e6,
            min(point["pm"] for point in values), min(point["vctrl"] for point in values),
            max(point["vctrl"] for point in values))


def lock_offsets(parameters):
    """Largest |vctrl - vmid| at lock over targets from the lowest to the highest band at vmid, and the
    searches that failed. A failed search stores no band that can be judged, so any failure makes the
    offset infinite."""
    oscillator = Oscillator(parameters)
    centres = [oscillator.frequency(band, parameters.vmid) for band in range(16)]
    targets = numpy.arange(min(centres), max(centres), OFFSET_STEP)
    worst, failures = 0.0, 0
    for target in targets:
        scaled = parameters.__class__(**{**vars(parameters), "tref": 20 / target})
        band, failed = sequence.search(scaled, False)
        failures += failed
        worst = max(worst, abs(oscillator.voltage(band, target) - parameters.vmid))
    return (math.inf if failures else worst), failures, len(targets)


def offset_figures(parameters):
    """lock_offset_max_v and offset_search_fails. After a failed search the offset is left out, so
    that its row fails as not measured while the bench's other rows are still judged."""
    offset, failures, _ = lock_offsets(parameters)
    figures = {"offset_search_fails": failures}
    if math.isfinite(offset):
        figures["lock_offset_max_v"] = offset
    else:
        print(f"model bench: {failures} band searches failed, so lock_offset_max_v is not given", file=sys.stderr)
    return figures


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
# charge per compare
# ------------------------------------------------------------------------------

def charge_plan(points):
    """(trim, vlock, ratios) of each curve to measure; one curve when both lock points share it."""
    first, second = points[20], points[21]
    if first["trim"] == second["trim"] and abs(first["vctrl"] - second["vctrl"]) <= SHARED_VLOCK:
        return [(first["trim"], 0.5 * (first["vctrl"] + second["vctrl"]), (20, 21))]
    return [(first["trim"], first["vctrl"], (20,)), (second["trim"], second["vctrl"], (21,))]


def charge_fields(curves):
    """Parameters fields from the measured ChargeCurve objects."""
    return {"charge_trims":  [curve.trim for curve in curves],
            "charge_vlock":  [curve.vlock for curve in curves],
            "charge_errors": [list(curve.errors) for curve in curves],
            "charge_values": [list(curve.charges) for curve in curves],
            "charge_offset": [curve.offset for curve in curves],
            "charge_slope":  [curve.slope for curve in curves],
            "charge_dc":     [curve.dc_current for curve in curves]}


def measure_charge(header, netlist, folder, plan, vdd):
    """Q(dt) near lock at each planned trim and lock voltage; the curves and the curve of each ratio."""
    # netlist and levels as fit.measure gave them to its own decks
    text = fit.netlist_text(netlist) + "\n" + (folder / "levels.spice").read_text()
    def measure(trim, vlock, ratios):
        # decks are named by trim alone, so each curve gets a folder of its own
        place = folder / ("charge_" + "_".join(str(ratio) for ratio in ratios))
        place.mkdir(exist_ok=True)
        try:
            return charge.curve(header, netlist, place, text, trim, vlock, vdd, workers=CHARGE_WORKERS, span="near")
        except (charge.ChargeError, fit.FitError, OSError) as error:
            raise BenchError(f"charge curve at trim {trim}, {vlock:.3f} V: {error}") from error

    # curves side by side
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(plan)) as pool:
        runs = [pool.submit(measure, trim, vlock, ratios) for trim, vlock, ratios in plan]
        curves = [run.result() for run in runs]
    by_ratio = {}
    for measured, (_, _, ratios) in zip(curves, plan):
        by_ratio |= {ratio: measured for ratio in ratios}
    return curves, by_ratio


# ------------------------------------------------------------------------------
# bench
# ------------------------------------------------------------------------------

@dataclass
class Prepared:
    """The fit and the search at one corner, before the charge curves."""
    blocks: object
    record: dict
    table: dict
    plan: list
    search: dict
    folder: Path
    header: str
    netlist: str
    vdd: float
    corner: str
    started: float
    fitted: float


def prepare(header, netlist, folder, corner):
    """Block fits and the band search, which make no compare; the lock points of the charge curves."""
    started = cpu_seconds()
    folder = Path(folder)
    header, netlist = str(Path(header).resolve()), str(Path(netlist).resolve())
    vdd = supply(header)
    try:
        blocks, record = fit.measure(header, netlist, folder, corner, vdd)
    except (fit.FitError, ParameterError, OSError) as error:
        raise BenchError(f"fit at {corner}: {error}") from error
    fitted = cpu_seconds()

    try:
        table = trim_table.read()
    except trim_table.TrimTableError as error:
        raise BenchError(str(error)) from error
    trim20, trim21 = trim_table.trims(table)

    # The search makes no compare, so it runs before the charge curves and gives their lock points.
    try:
        band20, band21 = sequence.stored_bands(blocks, trim20, trim21)
    except sequence.SequenceError as error:
        raise BenchError(str(error)) from error
    points = lock_voltages(blocks, table, band20, band21)
    search = {"band20": band20, "band21": band21, "trim20": points[20]["trim"], "trim21": points[21]["trim"],
              "vlock20": points[20]["vctrl"], "vlock21": points[21]["vctrl"]}
    return Prepared(blocks=blocks, record=record, table=table, plan=charge_plan(points),
                    search=search, folder=folder, header=header, netlist=netlist, vdd=vdd, corner=corner,
                    started=started, fitted=fitted)


def run(header, netlist, folder, corner):
    return complete(prepare(header, netlist, folder, corner))


def complete(prepared):
    """Charge curves at the lock points, then the model's figures."""
    blocks, record, table, folder, corner = (prepared.blocks, prepared.record, prepared.table,
                                             prepared.folder, prepared.corner)
    band20, band21 = prepared.search["band20"], prepared.search["band21"]
    trim20, trim21 = trim_table.trims(table)
    started, fitted = prepared.started, prepared.fitted

    # charge per compare at the lock points
    measured, curves = measure_charge(prepared.header, prepared.netlist, folder, prepared.plan, prepared.vdd)
    try:
        parameters = dataclasses.replace(blocks, **charge_fields(measured))
    except ParameterError as error:
        raise BenchError(f"charge curves at {corner}: {error}") from error
    parameters.save(folder / "parameters.json")
    charged = cpu_seconds()

    # cold start, which stores both bands again
    try:
        cold, cold20, cold21, _ = sequence.cold_start(parameters, trim20, trim21)
    except sequence.SequenceError as error:
        raise BenchError(str(error)) from error
    if (cold20, cold21) != (band20, band21):
        raise BenchError(f"the cold start stored bands {cold20} and {cold21}, the search {band20} and {band21}")

    points = lock_points(parameters, table, band20, band21)
    relock, first_min, first_max = relock_figures(parameters, table, band20, band21)

    bw_min, bw_max, pm_min, vctrl_min, vctrl_max = worst(points)
    figures = {
        "bw_min_mhz":           bw_min,
        "bw_max_mhz":           bw_max,
        "pm_min_deg":           pm_min,
        "relock_ns":            relock * 1e9,
        "cold_start_us":        cold * 1e6,
        "lock_vctrl_min_v":     vctrl_min,
        "lock_vctrl_max_v":     vctrl_max,
        "release_error_min_ns": first_min * 1e9,
        "release_error_max_ns": first_max * 1e9,
    }
    figures |= offset_figures(parameters)
    for ratio, point in points.items():
        figures |= {f"band{ratio}": point["band"], f"trim{ratio}": point["trim"], f"vlock{ratio}_v": point["vctrl"],
                    f"kvco{ratio}_mhz_per_v": point["kvco"] / 1e6, f"icp{ratio}_ma": point["icp"] * 1e3,
                    f"bw{ratio}_mhz": point["fc"] / 1e6, f"pm{ratio}_deg": point["pm"],
                    f"slope{ratio}_ma": point["slope"] * 1e3, f"slope_ratio{ratio}": curves[ratio].slope / curves[ratio].dc_current,
                    f"offset{ratio}_ps": curves[ratio].offset * 1e12, f"departure{ratio}_pct": curves[ratio].departure * 100}
    figures |= {"reset_delay_ps": parameters.reset_delay * 1e12, "divider_delay_ps": parameters.divider_delay * 1e12,
                "r1_kohm": parameters.r1 / 1e3, "c1_pf": parameters.c1 * 1e12, "c2_pf": parameters.c2 * 1e12,
                "r3_kohm": parameters.r3 / 1e3, "c3_pf": parameters.c3 * 1e12, "varactor_node_pf": record["varactor_node_pf"],
                "pump_output_pf": record["pump_output_pf"], "charge_curves": len(parameters.charge_trims),
                "fit_cpu_s": fitted - started, "charge_cpu_s": charged - fitted, "model_cpu_s": cpu_seconds() - charged}
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} came out as {value}")
    return ModelRun(parameters=parameters, figures=figures, search=prepared.search)
