# ==============================================================================
# release.py  first divider edge after the release of align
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

# ------------------------------------------------------------------ run plan
TREF     = 5e-9        # reference period
EDGE     = 50e-12      # reference and control edges
FIRST    = 0.25e-9     # first reference edge, loads hold and align high
RELEASE  = 10.25e-9    # release edge, after the divider's start-up at slow
PHASES   = 8           # release phases over one fo2 period
REFINE   = 4           # halvings of the phase step at the wrap of each ratio
RATIOS   = (20, 21)
SWING    = 0.2         # buffer output, V peak on each side
RSOURCE  = 200         # buffer load resistor
TSTEP    = 10e-12      # 25 points a cycle at 4.0 GHz
EDGES    = 2           # divider edges measured after the release
LONG     = 3           # the same in the first phase, for the next period
WORKERS  = 4           # single-threaded ngspice runs of one ratio side by side
COUNT    = " ".join(f"count{bit}" for bit in range(10, -1, -1))


class ReleaseError(Exception):
    pass


# ------------------------------------------------------------------ measurement

def rising_edges(time, values, threshold):
    """Times where values cross threshold upwards, by linear interpolation."""
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if time.size < 2 or time.size != values.size or not numpy.all(numpy.isfinite(values)):
        raise ReleaseError("waveform is empty, short or not finite")
    above = values > threshold
    index = numpy.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def cycles(start, stop, frequency):
    """Whole input cycles between two divider edges of an exact-frequency input."""
    count = (stop - start) * frequency
    if abs(count - round(count)) > 0.25:
        raise ReleaseError(f"divider period of {count:.2f} input cycles is not tied to the input")
    return int(round(count))


def first_edge(reference, divider, release, ratio, frequency, edges=EDGES):
    """First divider edge against the reference edge after the release edge, and the periods after it."""
    reference = numpy.asarray(reference, dtype=float)
    divider = numpy.asarray(divider, dtype=float)
    later = reference[reference >= release]
    if later.size < 2:
        raise ReleaseError("no reference edge after the release edge")
    own = later[1]
    after = divider[divider > release]
    if after.size < edges:
        raise ReleaseError(f"{after.size} divider edges after the release edge, {edges} needed")
    periods = [cycles(a, b, frequency) - ratio for a, b in zip(after[:edges - 1], after[1:edges])]
    figures = {"first_ns": (after[0] - own) * 1e9, "first_period_error": abs(periods[0])}
    if len(periods) > 1:
        figures["next_period_error"] = max(abs(error) for error in periods[1:])
    return figures


def wrap(fractions, firsts):
    """Neighbouring release phases, in order, between which the first edge jumps to the next fo2 edge."""
    if len(fractions) < 2 or len(fractions) != len(firsts):
        raise ReleaseError("too few release phases to find the wrap")
    order = numpy.argsort(fractions)
    fractions = numpy.asarray(fractions, dtype=float)[order]
    firsts = numpy.asarray(firsts, dtype=float)[order]
    steps = numpy.append(firsts[1:] - firsts[:-1], firsts[0] - firsts[-1])
    jump = int(numpy.argmax(steps))
    if steps[jump] <= 0:
        raise ReleaseError("the first edge never moves to the next fo2 edge over the release phases")
    after = fractions[jump + 1] if jump + 1 < fractions.size else fractions[0] + 1
    return (fractions[jump], firsts[jump]), (after, firsts[(jump + 1) % fractions.size])


def late_branch(fraction, first, early, period):
    """True when a case took the next fo2 edge after the early case of the wrap.

    A later release moves the first edge earlier by the same time until it
    misses its fo2 edge, so the early branch lies on one line through the early
    case and the late branch one fo2 period above it."""
    early_fraction, early_first = early
    line = early_first - (fraction - early_fraction) * period
    return first - line > period / 2


def refine(measure, early, late, period, steps):
    """Halve the phase step at the wrap, measure(fraction) giving the first edge in ns."""
    for _ in range(steps):
        fraction = (early[0] + late[0]) / 2
        first = measure(fraction)
        if late_branch(fraction, first, early, period):
            late = (fraction, first)
        else:
            early = (fraction, first)
    return early, late


def worst(cases):
    """Worst figures over every release case."""
    if not cases:
        raise ReleaseError("no release case ran")
    return {
        "divider_first_max_ns": max(case["first_ns"] for case in cases),
        "divider_first_min_ns": min(case["first_ns"] for case in cases),
        "first_period_error": max(case["first_period_error"] for case in cases),
        "next_period_error": max(case["next_period_error"] for case in cases if "next_period_error" in case),
    }


# ------------------------------------------------------------------ decks

def level(name):
    """A level file without its includes, so that every leaf cell comes from the netlist."""
    lines = (ROOT / "circuits" / f"{name}.sp").read_text().split("\n")
    return "\n".join(line for line in lines if not re.match(r"(?i)\s*\.include\b", line))


def reference(release, stop):
    """One early pulse that loads hold and align, then 200 MHz from the release edge on."""
    points = [(0, "0"), (FIRST, "0"), (FIRST + EDGE, "{vdd}"), (FIRST + 1e-9, "{vdd}"), (FIRST + 1e-9 + EDGE, "0")]
    edge = release - EDGE / 2
    while edge < stop:
        points += [(edge, "0"), (edge + EDGE, "{vdd}"), (edge + TREF / 2, "{vdd}"), (edge + TREF / 2 + EDGE, "0")]
        edge += TREF
    return "vref  d_ref  0  pwl\n" + "\n".join(f"+ {time:.6e} {value}" for time, value in points)


def deck(header, netlist, ratio, shift, edges, table):
    frequency = ratio / TREF
    release = RELEASE + shift
    control = release - TREF / 2
    stop = release + edges * TREF + 1.6e-9
    return f"""release of align and hold, ratio {ratio}, reference {shift * 1e12:.1f} ps late
.include {header}
.include {netlist}
.include divider_level.spice

vsupply  vdd  0  {{vdd}}

* ------------------------------------------------------------------ reference and controller
{reference(release, stop)}
rref      d_ref    ref  50
vhold     d_hold   0  pwl(0 {{vdd}} {control:.6e} {{vdd}} {control + EDGE:.6e} 0)
rhold     d_hold   hold_in  50
valign    d_align  0  pwl(0 {{vdd}} {control:.6e} {{vdd}} {control + EDGE:.6e} 0)
ralign    d_align  align_in  50
xrelease  ref hold_in align_in hold align vdd 0 release_tspc

* ------------------------------------------------------------------ oscillator buffer stand-in
vbuf_p  buf_p  0  sin({{vdd-{SWING}}} {SWING} {frequency:.6e} 0 0 0)
vbuf_n  buf_n  0  sin({{vdd-{SWING}}} {SWING} {frequency:.6e} 0 0 180)
rbuf_p  buf_p  fi_p  {RSOURCE}
rbuf_n  buf_n  fi_n  {RSOURCE}

* ------------------------------------------------------------------ divider
ib_cml1  vdd  ib_cml1  50u
ib_cml2  vdd  ib_cml2  50u
ib_c2c   vdd  ib_c2c   50u
vp3  p3  0  0
vp2  p2  0  {{vdd}}
vp1  p1  0  0
vp0  p0  0  {{vdd*{ratio - 20}}}
xdivider  fi_p fi_n p3 p2 p1 p0 align fdiv fo2 ib_cml1 ib_cml2 ib_c2c vdd 0 divider

* ------------------------------------------------------------------ loads
* PFD divider input and hold input, pump hold input
xl_div_p   l_div   fdiv  vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u
xl_div_n   l_div   fdiv  0    0    sg13_lv_nmos  w=0.5u  l=0.13u
xl_pfd_p   l_pfd   hold  vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u
xl_pfd_n   l_pfd   hold  0    0    sg13_lv_nmos  w=0.5u  l=0.13u
xl_cp_p    l_cp    hold  vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u
xl_cp_n    l_cp    hold  0    0    sg13_lv_nmos  w=1u    l=0.13u

* search counter on fo2
* Enable is held low and clear high, as the controller holds them up to the
* first lock window after a release.
vc_enable  d_enable  0  0
vc_clear   d_clear   0  {{vdd}}
rc_enable  d_enable  count_enable  1k
rc_clear   d_clear   count_clear   1k
xcounter   fo2 count_enable count_clear {COUNT} vdd 0 search_counter

cw_ref     ref     0  10f
cw_hold    hold    0  10f
cw_align   align   0  10f
cw_fdiv    fdiv    0  10f
cw_fi_p    fi_p    0  10f
cw_fi_n    fi_n    0  10f

* Gmin stepping fails on the CML latches and costs a third of the run before
* source stepping takes over, so the operating point goes to it directly. With
* the extracted cells, source stepping failed at fast and ratio 21 until a
* 100 Mohm shunt was put on every node, which draws under 13 nA a node.
.option method=trap gminsteps=0 rshunt=1e8
.control
set num_threads=1
tran {TSTEP} {stop:.6e}
wrdata {table} v(ref) v(fdiv) v(hold) v(align)
.endc
.end
"""


def run_case(folder, header, netlist, ratio, fraction, name, edges=EDGES):
    frequency = ratio / TREF
    shift = fraction * 4 / frequency
    (folder / f"{name}.sp").write_text(deck(header, netlist, ratio, shift, edges, f"{name}.txt"))
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?mi)^\s*error|timestep too small|aborted", log):
        raise ReleaseError(f"ngspice failed on {name}.sp")
    return case_figures(folder / f"{name}.txt", RELEASE + shift, ratio, edges)


def case_figures(path, release, ratio, edges):
    """Figures of one run from its table of time and value pairs: ref, fdiv, hold and align."""
    table = numpy.loadtxt(path, ndmin=2)
    if table.shape[1] != 8 or table.shape[0] < 2:
        raise ReleaseError(f"{path.name} does not hold four waveforms")
    time, ref, fdiv, hold, align = (table[:, column] for column in (0, 1, 3, 5, 7))
    vdd = ref.max()
    reference = rising_edges(time, ref, vdd / 2)
    if reference.size == 0:
        raise ReleaseError(f"{path.name} has no reference edge")
    release = reference[numpy.argmin(abs(reference - release))]
    figures = first_edge(reference, rising_edges(time, fdiv, vdd / 2), release, ratio, ratio / TREF, edges)
    for name, wave in (("hold_ns", hold), ("align_ns", align)):
        falls = rising_edges(time, -wave, -vdd / 2)
        if falls.size == 0:
            raise ReleaseError(f"{path.name}: {name[:-3]} never falls")
        figures[name] = (falls[0] - release) * 1e9
    return figures


# ------------------------------------------------------------------ main

def main():
    parser = argparse.ArgumentParser(description="first divider edge after the release of align")
    parser.add_argument("--phases", type=int, default=PHASES)
    parser.add_argument("--refine", type=int, default=REFINE)
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ReleaseError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner header and the cell netlist")
    (folder / "divider_level.spice").write_text(level("divider"))

    def sweep(ratio):
        """Uniform release phases side by side, then the halvings at the wrap one after another."""
        fo2_period = 4 / (ratio / TREF) * 1e9
        cases = []

        def one(fraction, edges=EDGES):
            case = run_case(folder, header, netlist, ratio, fraction, f"release{ratio}_{fraction:.4f}", edges)
            print(f"ratio {ratio} phase {fraction * arguments.phases:.3f}: first {case['first_ns']:.3f} ns, "
                  f"hold {case['hold_ns']:.3f} ns, align {case['align_ns']:.3f} ns, "
                  f"first period error {case['first_period_error']}", flush=True)
            cases.append(case)
            return case["first_ns"]

        # uniform phases
        fractions = [phase / arguments.phases for phase in range(arguments.phases)]
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            firsts = list(pool.map(lambda fraction: one(fraction, LONG if fraction == 0 else EDGES), fractions))

        # wrap
        # The earliest and latest first edges sit on either side of the phase
        # where the start flop moves on to the next fo2 edge, so a uniform sweep
        # alone misses both by up to one phase step.
        refine(one, *wrap(fractions, firsts), fo2_period, arguments.refine)
        return cases

    # both ratios side by side, each run in its own deck and files
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(RATIOS)) as pool:
        cases = [case for found in pool.map(sweep, RATIOS) for case in found]

    figures = worst(cases)
    figures["hold_align_skew_ps"] = max(abs(case["hold_ns"] - case["align_ns"]) for case in cases) * 1e3
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ReleaseError, OSError, ValueError) as error:
        print(f"release bench failed: {error}", file=sys.stderr)
        sys.exit(1)
