# ==============================================================================
# charge.py  charge per compare of the PFD, pump and filter
# ==============================================================================

import concurrent.futures
import math
from dataclasses import dataclass
from pathlib import Path

import numpy

from model import fit

# ------------------------------------------------------------------ run plan
TREF         = 5e-9        # reference period
EDGE         = 30e-12      # reference and divider edges
RSOURCE      = 100         # reference and divider source impedance
HOLD_END     = 1e-9        # detector's hold falls here
FIRST        = 4e-9        # first reference edge
COMPARES     = 20        # compares of a run's first point, past the pump bias ringing after the start (failure log 3.20)
STEP_COMPARES = 10        # compares of each later point of a run: 6 to settle from the step, 4 averaged (failure log 4.21)
AVERAGED     = 4           # last compares averaged
TSTEP        = 5e-12
TMAX         = 20e-12      # largest step, 1.3 fC from a 5 ps step
HOLD_CAP     = 30e-9
VARACTOR     = 0.27e-12    # oscillator control node on vctrl

FULL_GRID    = [-2e-9, -1e-9, -200e-12, -100e-12, -50e-12, -20e-12, 0.0,
                20e-12, 50e-12, 100e-12, 200e-12, 1e-9, 2e-9]
NEAR_GRID    = [-200e-12, -100e-12, -50e-12, 0.0, 50e-12, 100e-12, 200e-12]
WIDER        = [-0.5e-9, 0.5e-9]
# The grid's own points serve the departure at their distance from the offset, so
# the second pass adds only the slope's points and the two 20 ps points.
ABOUT_OFFSET = [-20e-12, -10e-12, 10e-12, 20e-12]

# departure window about the offset
NEAR         = 20e-12
FAR          = 200e-12
SLACK        = 2e-12       # the fit moves the offset off the second pass's centre by a few ps
SLOPE_SPAN   = 12e-12

# settling of the points within 250 ps
# The pump's bias rings for 15 to 20 compares after the start at slow; a step of
# the error from one point to the next settles within 6 compares without ringing.
# Each of the last four compares must lie this close to their mean.
SETTLED_NEAR = 250e-12
SETTLED_ABS  = 3e-15
SETTLED_REL  = 0.03


class ChargeError(Exception):
    pass


@dataclass
class ChargeCurve:
    trim: int
    vlock: float
    errors: list
    charges: list
    offset: float
    slope: float
    dc_current: float
    departure: float


# ------------------------------------------------------------------------------
# reduction
# ------------------------------------------------------------------------------

def ordered(errors, charges):
    errors = numpy.asarray(errors, dtype=float)
    charges = numpy.asarray(charges, dtype=float)
    if errors.ndim != 1 or errors.shape != charges.shape or errors.size < 2:
        raise ChargeError(f"{errors.size} phase errors against {charges.size} charges")
    if not (numpy.all(numpy.isfinite(errors)) and numpy.all(numpy.isfinite(charges))):
        raise ChargeError("a phase error or charge is not finite")
    order = numpy.argsort(errors, kind="stable")
    return errors[order], charges[order]


def reduce(errors, charges):
    """Static offset and slope of the charge curve.

    The offset is first the zero crossing nearest zero error, by linear interpolation. The slope
    is a least-squares line through the points within 12 ps of that crossing and the nearest point
    on each side of it. The second pass puts two points 10 ps either side of the offset, so the
    line is mostly their central difference. The offset is then the zero of that line.
    """
    errors, charges = ordered(errors, charges)
    rising = numpy.nonzero((charges[:-1] <= 0) & (charges[1:] > 0))[0]
    if rising.size == 0:
        raise ChargeError("the charge does not rise through zero over the measured errors")
    crossings = [errors[index] - charges[index] * (errors[index + 1] - errors[index]) / (charges[index + 1] - charges[index])
                 for index in rising]
    first = min(crossings, key=abs)

    near = numpy.abs(errors - first) <= SLOPE_SPAN
    near[numpy.nonzero(errors <= first)[0][-1]] = True
    near[numpy.nonzero(errors > first)[0][0]] = True
    slope, intercept = numpy.polyfit(errors[near], charges[near], 1)
    if not slope > 0:
        raise ChargeError(f"the charge falls with the phase error about {first * 1e12:.1f} ps")
    return float(-intercept / slope), float(slope)


def departure(offset, slope, errors, charges):
    """Largest |Q(offset + x) - slope x| / (slope |x|) over 20 ps <= |x| <= 200 ps, both signs."""
    errors, charges = ordered(errors, charges)
    if not slope > 0:
        raise ChargeError(f"slope {slope:g} A is not positive")
    distance = errors - offset
    inside = (numpy.abs(distance) >= NEAR - SLACK) & (numpy.abs(distance) <= FAR + SLACK)
    for side, name in ((distance < 0, "below"), (distance > 0, "above")):
        if not numpy.any(inside & side):
            raise ChargeError(f"no point from 20 to 200 ps {name} the offset")
    shares = numpy.abs(charges[inside] - slope * distance[inside]) / (slope * numpy.abs(distance[inside]))
    return float(shares.max())


# ------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------

def pulses(name, node, delay, vdd):
    """Square wave of period TREF through RSOURCE, first rising edge at delay."""
    high = TREF / 2 - EDGE
    return (f"v{name} {name}_s 0 pulse(0 {vdd:.4f} {delay:.7e} {EDGE:.3e} {EDGE:.3e} {high:.5e} {TREF:.5e})\n"
            f"r{name} {name}_s {node} {RSOURCE}")


def trim_bits(trim, vdd):
    return "\n".join(f"vt{bit} t{bit}s 0 {((trim >> bit) & 1) * vdd:.4f}\nrt{bit} t{bit}s t{bit} 1k" for bit in range(3))


def blocks(text):
    """Detector, pump and filter joined as the loop joins them, with a sense source on the pump output."""
    detector = instance(text, "pfd", "xpfd", {
        "ref_in": "ref", "fdiv": "div", "hold": "hold_pfd", "count_clear": "clear", "up": "up", "upb": "upb",
        "dn": "dn", "dnb": "dnb", "wide": "wide", "vdd": "vdd", "vss": "0"}, level=("pll_core", "xpfd"))
    pump = instance(text, "cp", "xcp", {
        "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "trim2": "t2", "trim1": "t1", "trim0": "t0",
        "hold": "hold", "iref_cp": "iref_cp", "vmid": "vmid", "out": "pump", "c1": "c1", "vdd": "vdd", "vss": "0"},
        level=("pll_core", "xcp"))
    loop_filter = instance(text, "loop_filter", "xfilter", {"out": "out", "c1": "c1", "vctrl": "vctrl", "vss": "0"},
                           level=("pll_core", "xfilter"))
    nets, _ = fit.wiring("pll_core", "xpfd")
    flags = ["rclear clear 0 1k"] if "count_clear" in nets else []
    flags += [f"cw_wide wide 0 {fit.WIRE_BETWEEN:.4e}"] if "wide" in nets else []
    loads = "\n".join(f"cw_{net:5s} {net:5s} 0 {fit.WIRE_BETWEEN:.4e}"
                      for net in ("ref", "div", "hold_pfd", "hold", "up", "upb", "dn", "dnb", "out", "c1", "vctrl"))
    return "\n".join([detector, pump, "vsense pump out 0", loop_filter, *flags, loads])


def instance(text, cell, name, connections, level):
    try:
        return fit.instance(text, cell, name, connections, level=level)
    except fit.FitError as error:
        raise ChargeError(str(error)) from None


def point_compares(point):
    """Compares of one point of a run: the first pays the start-up ringing, the later ones a step."""
    return COMPARES if point == 0 else STEP_COMPARES


def divider_edges(errors):
    """Rising edge time of every divider compare of one run, and the first compare of each point.

    The first point runs COMPARES compares from the start and each later point STEP_COMPARES,
    so a run pays the start-up ringing of the pump's bias once. The errors must rise, so that
    the divider edges stay in order however far apart two points lie."""
    errors = [float(error) for error in errors]
    if not errors:
        raise ChargeError("a run needs at least one phase error")
    if any(later <= earlier for earlier, later in zip(errors, errors[1:])):
        raise ChargeError("the phase errors of a run must rise")
    edges, firsts, index = [], [], 0
    for point, error in enumerate(errors):
        firsts.append(index)
        edges += [FIRST + (index + compare) * TREF + error for compare in range(point_compares(point))]
        index += point_compares(point)
    return edges, firsts


def window(errors, point):
    """Start and end of the averaged compares of one point of a run, each boundary half a
    period from the compares."""
    _, firsts = divider_edges(errors)
    end = FIRST + (firsts[point] + point_compares(point) - 1) * TREF + errors[point] / 2 + TREF / 2
    return end - AVERAGED * TREF, end


def compares(start, prefix="compare"):
    """Charge of each averaged compare, one reference period each."""
    lines = []
    for index in range(AVERAGED):
        begin = start + index * TREF
        lines.append(f"meas tran {prefix}_{index} integ i(vsense) from={begin:.7e} to={begin + TREF:.7e}")
        lines.append(f'echo "{prefix}_{index} = $&{prefix}_{index}"')
    return "\n".join(lines)


def divider_source(errors, vdd):
    """Divider square wave through RSOURCE with the edges of one run."""
    edges, _ = divider_edges(errors)
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge:.7e} 0", f"{edge + EDGE:.7e} {vdd:.4f}",
                   f"{edge + TREF / 2:.7e} {vdd:.4f}", f"{edge + TREF / 2 + EDGE:.7e} 0"]
    return ("vdiv div_s 0 pwl\n" + "\n".join(f"+ {point}" for point in points) +
            f"\nrdiv div_s div {RSOURCE}")


def run_deck(header, netlist, text, trim, vlock, vdd, errors):
    """One transient through the points of a run, in rising order of the phase error."""
    ends = [window(errors, point)[1] for point in range(len(errors))]
    listing = "\n".join(f"* point {point}: divider {error * 1e12:+.2f} ps late" for point, error in enumerate(errors))
    measures = "\n".join(compares(window(errors, point)[0], f"p{point}") for point in range(len(errors)))
    return f"""charge per compare: trim {trim}, c1 {vlock:.4f} V, {len(errors)} points
{listing}
.include {header}
.include {netlist}
vsupply vdd 0 {vdd:.4f}
{fit.bias(text, ("iref_cp",))}
{pulses("ref", "ref", FIRST, vdd)}
{divider_source(errors, vdd)}
{trim_bits(trim, vdd)}
{blocks(text)}
cvar  vctrl 0 {VARACTOR:.4e}
* Bench aid: 30 nF holds c1 at the lock voltage, so every compare sees the same
* operating point and the last compares of each point are periodic.
chold c1 0 {HOLD_CAP:.4e}
.ic v(out)={vlock:.4f} v(pump)={vlock:.4f} v(c1)={vlock:.4f} v(vctrl)={vlock:.4f}
* The pump's hold is low from the operating point on, and only the detector's
* hold is released in the run. A hold release at the pump kicked its down bias and
* dummy node, and the charge then took about 30 compares to settle at slow.
vhold hold_s 0 pwl(0 {vdd:.4f} {HOLD_END:.4e} {vdd:.4f} {HOLD_END + EDGE:.4e} 0)
rhold_pfd hold_s hold_pfd {RSOURCE}
rhold hold 0 {RSOURCE}
.option method=trap
.tran {TSTEP:.3e} {max(ends):.7e} 0 {TMAX:.3e}

.control
set num_threads=1
run
let up_start = v(up)[0]
let dn_start = v(dn)[0]
echo "up_start = $&up_start"
echo "dn_start = $&dn_start"
{measures}
.endc
.end
"""


def dc_deck(header, netlist, text, trim, vlock, vdd):
    """Up and down DC currents with the pump output and c1 held at the lock voltage."""
    pump = instance(text, "cp", "xcp", {
        "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "trim2": "t2", "trim1": "t1", "trim0": "t0",
        "hold": "hold", "iref_cp": "iref_cp", "vmid": "vmid", "out": "out", "c1": "c1", "vdd": "vdd", "vss": "0"},
        level=("pll_core", "xcp"))
    return f"""charge per compare: pump DC currents, trim {trim}, out {vlock:.4f} V
.include {header}
.include {netlist}
vsupply vdd 0 {vdd:.4f}
{fit.bias(text, ("iref_cp",))}
{pump}
{trim_bits(trim, vdd)}
vup   up   0 {vdd:.4f}
vupb  upb  0 0
vdn   dn   0 0
vdnb  dnb  0 {vdd:.4f}
rhold hold 0 1k
vout  out  0 {vlock:.4f}
vc1   c1   out 0

.control
set num_threads=1
op
let current_up = i(vout)
echo "current_up = $&current_up"
alter vup dc = 0
alter vupb dc = {vdd:.4f}
alter vdn dc = {vdd:.4f}
alter vdnb dc = 0
op
let current_dn = -i(vout)
echo "current_dn = $&current_dn"
.endc
.end
"""


# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------

def simulate(folder, name, deck, names):
    try:
        return fit.figures(fit.ngspice(folder, name, deck), names)
    except fit.FitError as error:
        raise ChargeError(f"{name}: {error}") from None


def settled(name, error, values, vdd):
    """Mean charge of the last compares of one point, after the checks of start state and settling."""
    if values["up_start"] > vdd / 2 or values["dn_start"] > vdd / 2:
        raise ChargeError(f"{name}: the detector starts with up {values['up_start']:.3f} V, "
                          f"dn {values['dn_start']:.3f} V")
    each = [values[f"compare_{index}"] for index in range(AVERAGED)]
    mean = sum(each) / AVERAGED
    spread = max(abs(value - mean) for value in each)
    if abs(error) <= SETTLED_NEAR and spread > max(SETTLED_ABS, SETTLED_REL * abs(mean)):
        raise ChargeError(f"{name}: the last {AVERAGED} compares lie up to {spread * 1e15:.1f} fC from their mean "
                          f"of {mean * 1e15:.1f} fC")
    return mean


def charges_at(header, netlist, folder, text, trim, vlock, vdd, errors, first_index, workers):
    """Mean charge of each error, from runs side by side that each take a rising share of them."""
    order = sorted(range(len(errors)), key=lambda index: errors[index])
    runs = max(1, min(workers, len(errors)))
    shares = [order[run * len(order) // runs:(run + 1) * len(order) // runs] for run in range(runs)]

    def measure(share):
        name = f"charge_t{trim}_{first_index + share[0]}"
        points = [errors[index] for index in share]
        wanted = ["up_start", "dn_start"] + [f"p{point}_{index}" for point in range(len(points))
                                             for index in range(AVERAGED)]
        values = simulate(folder, name, run_deck(header, netlist, text, trim, vlock, vdd, points), wanted)
        means = []
        for point, error in enumerate(points):
            own = {"up_start": values["up_start"], "dn_start": values["dn_start"]}
            own |= {f"compare_{index}": values[f"p{point}_{index}"] for index in range(AVERAGED)}
            means.append(settled(f"{name} point {point}", error, own, vdd))
        return means

    with concurrent.futures.ThreadPoolExecutor(max_workers=runs) as pool:
        results = [pool.submit(measure, share) for share in shares]
        measured = [run.result() for run in results]
    charges = [0.0] * len(errors)
    for share, means in zip(shares, measured):
        for index, mean in zip(share, means):
            charges[index] = mean
    return charges


def curve(header, netlist, folder, text, trim, vlock, vdd, workers=1, span="full"):
    """Charge per reference period against the phase error at one trim code and lock voltage.

    A positive error is a late divider edge, which widens up and gives positive charge.
    """
    if span not in ("full", "near"):
        raise ChargeError(f"span must be full or near, not {span!r}")
    if trim not in range(8):
        raise ChargeError(f"trim code {trim} is out of 0 to 7")
    folder = Path(folder)
    header, netlist = str(Path(header).resolve()), str(Path(netlist).resolve())

    # grid
    grid = list(FULL_GRID if span == "full" else NEAR_GRID)
    charges = charges_at(header, netlist, folder, text, trim, vlock, vdd, grid, 0, workers)
    if span == "near" and not (min(charges) <= 0 < max(charges)):
        charges += charges_at(header, netlist, folder, text, trim, vlock, vdd, WIDER, len(grid), workers)
        grid += WIDER
    offset, _ = reduce(grid, charges)

    # about the offset
    extra = [offset + step for step in ABOUT_OFFSET]
    charges += charges_at(header, netlist, folder, text, trim, vlock, vdd, extra, len(grid), workers)
    errors, charges = ordered(grid + extra, charges)
    offset, slope = reduce(errors, charges)
    bend = departure(offset, slope, errors, charges)

    # DC table point
    currents = simulate(folder, f"charge_t{trim}_dc", dc_deck(header, netlist, text, trim, vlock, vdd),
                        ["current_up", "current_dn"])
    if not (currents["current_up"] > 0 and currents["current_dn"] > 0):
        raise ChargeError(f"trim {trim} gives no DC current: up {currents['current_up']:g} A, "
                          f"down {currents['current_dn']:g} A")
    dc_current = 0.5 * (currents["current_up"] + currents["current_dn"])

    if not all(math.isfinite(value) for value in (offset, slope, dc_current, bend)):
        raise ChargeError(f"trim {trim}: a reduced figure is not finite")
    return ChargeCurve(trim=trim, vlock=vlock, errors=[float(value) for value in errors],
                       charges=[float(value) for value in charges], offset=offset, slope=slope,
                       dc_current=dc_current, departure=bend)
