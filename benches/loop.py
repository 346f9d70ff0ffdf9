# ==============================================================================
# loop.py  loop runs at one corner: settling and transistors
# ==============================================================================

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

import measure

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------ run plan
TREF     = 5e-9        # reference period
EDGE     = 30e-12      # reference and control edges
LATE     = 0.5e-9      # reference phase step
RATIO    = 20
TARGET   = 4.0e9
WINDOW   = 100e-9      # final window for the frequency error
TSTEP    = 5e-12       # 50 points a cycle at 4.0 GHz

# settling run and whole transistor run
RELEASE  = 20e-9       # hold and align released just after this reference edge
STEP     = 250e-9      # reference 0.5 ns late from here on
STOP     = 800e-9
SETTLING_STEP = 20e-12

# ten reference cycles on transistors after the first divider edge
SHORT_RELEASE = 7.5e-9
SHORT_STEP    = 22.5e-9
SHORT_STOP    = SHORT_RELEASE + 11 * TREF

# oscillator fit
FIT_VCTRL = [0.35, 0.475, 0.6, 0.725, 0.85]
VARACTOR_NODE = 0.27e-12   # control node of the varactors, oscillator bench

# Preset codes for 4.0 GHz at ratio 20, from the oscillator bench at each corner.
PRESETS = {
    "tt":   {"band": 9,  "trim": 6},
    "slow": {"band": 5,  "trim": 5},
    "fast": {"band": 14, "trim": 7},
}


class LoopError(Exception):
    pass


# ------------------------------------------------------------------ netlists

def ngspice(folder, name, text):
    """Run one deck in the run folder; any error line fails the run."""
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?mi)^\s*error|timestep too small|aborted", log):
        raise LoopError(f"ngspice failed on {name}.sp; see {folder / (name + '.log')}")
    return log


def levels(names):
    """Level files without their includes, so that every leaf cell comes from the given netlist."""
    text = []
    for name in names:
        lines = (ROOT / "circuits" / f"{name}.sp").read_text().split("\n")
        text += [line for line in lines if not re.match(r"(?i)\s*\.include\b", line)]
    return "\n".join(text)


def bits(preset, groups=("band", "trim", "p")):
    """Control sources of the preset codes, each through 1 kohm."""
    words = {"band": (preset["band"], 4), "trim": (preset["trim"], 3), "p": (RATIO - 16, 4)}
    codes = {f"{group}{bit}": (words[group][0] >> bit) & 1 for group in groups for bit in reversed(range(words[group][1]))}
    lines = [f"vc_{name:6s} d_{name} 0 {{{level}*vdd}}\nrc_{name:6s} d_{name} {name} 1k" for name, level in codes.items()]
    return "\n".join(lines)


def release(name, time):
    return (f"vc_{name} d_{name} 0 pwl 0 {{vdd}} {time:.4e} {{vdd}} {time + EDGE:.4e} 0\n"
            f"rc_{name} d_{name} {name} 1k")


def reference(stop, step):
    """200 MHz reference through 50 ohm, 0.5 ns late from step on."""
    points, edge = ["0 0"], TREF / 2
    while edge < stop:
        rise = edge + (LATE if edge >= step else 0.0)
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {{vdd}}",
                   f"{rise + TREF / 2:.6e} {{vdd}}", f"{rise + TREF / 2 + EDGE:.6e} 0"]
        edge += TREF
    return "vref d_ref 0 pwl\n" + "\n".join(f"+ {point}" for point in points) + "\nrref d_ref ref_in 50"


# ------------------------------------------------------------------ oscillator fit

def fit_deck(header, netlist, preset):
    """The oscillator with its own bias and the divider as its load, at one band."""
    points = " ".join(f"{value}" for value in FIT_VCTRL)
    return f"""oscillator fit at one band
.include {header}
.include {netlist}
.include fit_level.spice

vsupply  vdd     0       {{vdd}}
vctl     d_vctrl 0       0.6
rctl     d_vctrl vctrl   1k
cfilter  vctrl   0       0.13p
valign   align   0       0
{bits(preset, ["band", "p"])}
xbias    iref_cp ibias_vco ibias_buf ibias_cml1 ibias_cml2 ibias_c2c vmid vdd 0 bias
xl_cp    iref_cp iref_cp 0 0 sg13_lv_nmos w=20u l=4u ng=4
xvco     vctrl band3 band2 band1 band0 out_p out_n ibias_vco ibias_buf vdd 0 vco
xdivider out_p out_n p3 p2 p1 p0 align fdiv ibias_cml1 ibias_cml2 ibias_c2c vdd 0 divider
cl_out_p out_p 0 110f
cl_out_n out_n 0 110f
cl_fdiv  fdiv  0 30f
.ic v(xvco.tank_p)={{vdd+0.016}} v(xvco.tank_n)={{vdd-0.016}}
.option method=trap

.control
compose points values {points}
let index = 0
while index lt length(points)
  let vnow = points[index]
  alter vctl dc = vnow
  tran {TSTEP:.3e} 5n 0 {TSTEP:.3e}
  let vdiff = v(xvco.tank_p) - v(xvco.tank_n)
  meas tran tfirst when vdiff=0 rise=1 from=2.5n
  meas tran tlast  when vdiff=0 rise=9 from=2.5n
  let fit_hz = 8/(tlast - tfirst)
  print vnow fit_hz
  destroy all
  let index = index + 1
end
.endc
.end
"""


def fit_oscillator(log):
    """Cubic frequency against vctrl from the fit run."""
    found = re.findall(r"(?m)^(?:\w+\.)?vnow\s*=\s*(\S+)\s*\n(?:\w+\.)?fit_hz\s*=\s*(\S+)", log)
    if len(found) != len(FIT_VCTRL):
        raise LoopError(f"the oscillator fit printed {len(found)} of {len(FIT_VCTRL)} points")
    vctrl, frequency = numpy.array(found, dtype=float).T
    if not numpy.all(numpy.isfinite(frequency)) or numpy.any(frequency < 1e9):
        raise LoopError("the oscillator did not run at every fit point")
    return numpy.polyfit(vctrl - 0.6, frequency, 3)


def lock_voltage(coefficients, target):
    roots = numpy.roots(coefficients - numpy.array([0, 0, 0, target]))
    inside = [root.real + 0.6 for root in roots if abs(root.imag) < 1e-9 and 0.2 <= root.real + 0.6 <= 1.0]
    if not inside:
        raise LoopError(f"no vctrl from 0.2 to 1.0 V gives {target / 1e9:g} GHz in the preset band")
    return min(inside, key=lambda value: abs(value - 0.6))


# ------------------------------------------------------------------ transistor decks

def transistor_deck(header, netlist, preset, vlock, release_time, step, stop):
    return f"""transistor loop
.include {header}
.include {netlist}
.include core_level.spice

vsupply vdd 0 {{vdd}}
{reference(stop, step)}
{bits(preset)}
{release("hold", release_time + 0.1e-9)}
{release("align", release_time + 0.1e-9)}

xcore vdd 0 ref_in out_p out_n band3 band2 band1 band0 p3 p2 p1 p0
+ trim2 trim1 trim0 hold align fdiv clk100 pll_core
cl_out_p out_p 0 100f
cl_out_n out_n 0 100f
cl_fdiv  fdiv  0 20f
cl_clk   clk100 0 20f

.ic v(xcore.out)={vlock:.4f} v(xcore.c1)={vlock:.4f} v(xcore.vctrl)={vlock:.4f}
.ic v(xcore.xvco.tank_p)={{vdd+0.016}} v(xcore.xvco.tank_n)={{vdd-0.016}}
.option method=trap
.tran {TSTEP:.3e} {stop:.4e} 0 {TSTEP:.3e}

.control
set wr_singlescale
set wr_vecnames
run
let supply_power = v(vdd)*i(vsupply)
let vco_out = v(out_p) - v(out_n)
wrdata transistor.txt v(fdiv) v(ref_in) supply_power v(xcore.vctrl) vco_out
.endc
.end
"""


def settling_deck(header, netlist, preset, coefficients, first):
    """Transistor pump, PFD, filter and bias around a behavioural oscillator and divider."""
    c3, c2, c1, c0 = coefficients
    start = RELEASE + 0.1e-9 + first - TREF
    return f"""settling run, behavioural oscillator and divider
.include {header}
.include {netlist}

vsupply vdd 0 {{vdd}}
{reference(STOP, STEP)}
{bits(preset, ["trim"])}
{release("hold", RELEASE + 0.1e-9)}

xbias   iref_cp ibias_vco ibias_buf ibias_cml1 ibias_cml2 ibias_c2c vmid vdd 0 bias
xpfd    ref_in fdiv hold up upb dn dnb vdd 0 pfd
xcp     up upb dn dnb trim2 trim1 trim0 hold iref_cp vmid out c1 vdd 0 cp
xfilter out c1 vctrl 0 loop_filter
xrefdiv ref_in clk100 vdd 0 ref_div2
cl_clk  clk100 0 20f

* bias loads of the oscillator and divider
xl_vco  ibias_vco  ibias_vco  0 0 sg13_lv_nmos w=2.4u l=0.5u ng=2
xl_buf  ibias_buf  ibias_buf  0 0 sg13_lv_nmos w=2.4u l=0.5u ng=2
xl_cml1 ibias_cml1 ibias_cml1 0 0 sg13_lv_nmos w=2.4u l=0.5u ng=2
xl_cml2 ibias_cml2 ibias_cml2 0 0 sg13_lv_nmos w=2.4u l=0.5u ng=2
xl_c2c  ibias_c2c  ibias_c2c  0 0 sg13_lv_nmos w=2.4u l=0.5u ng=2

* behavioural oscillator, excess phase in cycles, fitted at this corner
cvaractor vctrl 0 {VARACTOR_NODE:.4e}
bphase  0 phase i = {c0:.8e} + {c1:.8e}*(v(vctrl)-0.6) + {c2:.8e}*(v(vctrl)-0.6)^2 + {c3:.8e}*(v(vctrl)-0.6)^3 - {TARGET:.6e}
cphase  phase 0 1

* behavioural divider, held until align is released
bdivider d_fdiv 0 v = time < {start + TREF / 2:.6e} ? 0 : {{vdd}}/2*(1 + tanh(10*sin(2*pi*({TARGET:.6e}*(time - {start:.6e}) + v(phase))/{RATIO})))
rdivider d_fdiv fdiv 200
cl_fdiv  fdiv 0 20f

.ic v(out)=0.6 v(c1)=0.6 v(vctrl)=0.6 v(phase)=0
.option method=trap
.tran {SETTLING_STEP:.3e} {STOP:.4e} 0 {SETTLING_STEP:.3e}

.control
set wr_singlescale
set wr_vecnames
run
wrdata settling.txt v(fdiv) v(vctrl)
.endc
.end
"""


# ------------------------------------------------------------------ transistor figures

def counts(table):
    """Oscillator cycles in each divider period that begins after align is released."""
    time = table["time"]
    edges = measure.crossings(time, table["v(fdiv)"], 0.6)
    edges = edges[edges > SHORT_RELEASE]
    cycles = measure.crossings(time, table["vco_out"], 0.0)
    if len(edges) < 4:
        raise LoopError(f"the transistor divider gave {len(edges)} edges after align was released")
    return [numpy.count_nonzero((cycles > begin) & (cycles <= end)) for begin, end in zip(edges[:-1], edges[1:])]


def phase_errors(table, begin):
    """Divider edge less the nearest reference edge, for divider edges after begin that have one."""
    time = table["time"]
    divider = measure.crossings(time, table["v(fdiv)"], 0.6)
    reference_edges = measure.crossings(time, table["v(ref_in)"], 0.6)
    divider = divider[(divider > begin) & (divider < reference_edges.max(initial=0) + TREF / 2)]
    if len(divider) < 2:
        raise LoopError("too few edges after the phase step")
    nearest = reference_edges[numpy.abs(reference_edges[None, :] - divider[:, None]).argmin(axis=1)]
    return divider - nearest


def correction(table):
    """A late reference must lower vctrl and shrink the divider's lead."""
    errors = phase_errors(table, SHORT_STEP + TREF / 2)
    before = measure.average(table["time"], table["v(xcore.vctrl)"], SHORT_STEP - TREF, SHORT_STEP)
    after = measure.average(table["time"], table["v(xcore.vctrl)"], SHORT_STOP - TREF, SHORT_STOP)
    moved = after - before
    right = moved < -1e-3 and abs(errors[-1]) < abs(errors[0])
    return {"correction_mv": moved * 1e3, "phase_error_first_ps": errors[0] * 1e12,
            "phase_error_last_ps": errors[-1] * 1e12, "correction_ok": 1.0 if right else 0.0}


def first_edge(table):
    """Time from the release of align to the first divider edge."""
    edges = measure.crossings(table["time"], table["v(fdiv)"], 0.6)
    edges = edges[edges > SHORT_RELEASE]
    if len(edges) == 0:
        raise LoopError("no divider edge after align was released")
    return edges[0] - (SHORT_RELEASE + 0.1e-9)


# ------------------------------------------------------------------ main

def main(arguments=None):
    parser = argparse.ArgumentParser(description="loop runs at one corner")
    parser.add_argument("--whole", action="store_true", help="the whole run on transistors")
    parser.add_argument("--stop", type=float, help="end of a whole transistor run in s, for a CPU-time slice")
    options = parser.parse_args(arguments)
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder, corner = Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"loop: {missing} is not set; run this through signoff", file=sys.stderr)
        return 2
    preset = PRESETS[corner]
    (folder / "fit_level.spice").write_text(levels(["vco", "divider"]))
    (folder / "core_level.spice").write_text(levels(["vco", "divider", "pll_core"]))
    figures = {}
    try:
        # oscillator fit
        coefficients = fit_oscillator(ngspice(folder, "fit", fit_deck(header, netlist, preset)))
        vlock = lock_voltage(coefficients, TARGET)
        slope = numpy.polyval(numpy.polyder(coefficients), vlock - 0.6)
        figures |= {"vlock_v": vlock, "kvco_mhz_per_v": slope / 1e6}

        # whole run, or a slice of it
        if options.whole or options.stop:
            stop = options.stop or STOP
            ngspice(folder, "transistor", transistor_deck(header, netlist, preset, 0.6, RELEASE, STEP, stop))
            table = measure.read_table(folder / "transistor.txt", ["v(fdiv)", "supply_power"])
            if options.stop:
                print(f"sim_ns = {stop * 1e9:.1f}")
                return 0
            figures |= measure.loop_figures(table, RATIO, TARGET, STEP, WINDOW, 0.6, 4, "supply_power")
        else:
            # ten reference cycles on transistors, started in lock
            ngspice(folder, "transistor", transistor_deck(header, netlist, preset, vlock, SHORT_RELEASE, SHORT_STEP, SHORT_STOP))
            table = measure.read_table(folder / "transistor.txt", ["v(fdiv)", "v(ref_in)", "supply_power", "v(xcore.vctrl)", "vco_out"])
            # The first period starts from align's start state, so the count is judged from the second.
            counted = counts(table)
            worst = max(abs(count - RATIO) for count in counted[1:])
            first = first_edge(table)
            power = -measure.average(table["time"], table["supply_power"], SHORT_STOP - 4 * TREF, SHORT_STOP)
            figures |= {"count_error": worst, "counted_periods": len(counted) - 1, "first_period_cycles": counted[0], "divider_first_ns": first * 1e9, "power_mw": power * 1e3}
            figures |= correction(table)

            # settling run
            ngspice(folder, "settling", settling_deck(header, netlist, preset, coefficients, first))
            table = measure.read_table(folder / "settling.txt", ["v(fdiv)"])
            figures |= measure.loop_figures(table, RATIO, TARGET, STEP, WINDOW, 0.6, 4)
    except (LoopError, measure.MeasureError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
