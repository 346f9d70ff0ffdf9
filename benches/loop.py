# ==============================================================================
# loop.py  loop runs at one corner: model, transistors, settling
# ==============================================================================

import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

import measure

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------ run plan
TREF          = 5e-9        # reference period
EDGE          = 30e-12      # reference and control edges
LATE          = 0.5e-9      # reference phase step
GATE          = 4           # divider periods a frequency count
LIMIT_PPM     = 100.0       # settling band
WINDOW        = 100e-9      # final window for the frequency error
TSTEP         = 5e-12       # 50 points a cycle at 4.0 GHz

# ten reference cycles on transistors, started in lock
SHORT_RELEASE = 7.6e-9      # controller's hold and align fall here
OWN_EDGE      = 17.5e-9     # reference edge after the release edge
PROBE_STOP    = OWN_EDGE + 3e-9
CONTROL_DELAY = 0.1e-9      # controller levels after their clk100 edge
LOCKED_CYCLES = 5           # compares in lock before the reference steps
WINDOW_CYCLES = 2           # clk100 cycles of count_enable
READ_CYCLES   = 2           # clk100 cycles from enable low to the read
SHORT_STOP    = OWN_EDGE + 10 * TREF + 0.6e-9

# settling runs, controller RTL in d_cosim
RESET_END     = 12e-9       # rst_n rises
SETTLING_STEP = 50e-12      # largest step away from the reference edges, see the failure log 4.13
LOCK_WINDOW   = (900e-9, 1100e-9)   # lock judged here after the ratio step, the relock row's 600 ns and 300 ns more

# whole transistor run, no controller
WHOLE_RELEASE = 20e-9
WHOLE_STEP    = 250e-9
WHOLE_STOP    = 800e-9

VCTRL_TABLE   = numpy.linspace(0.0, 1.2, 61)   # behavioural band curve points, V
COUNT_BITS    = [f"count{bit}" for bit in reversed(range(11))]


class LoopError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    """One settling run: the reference 0.5 ns late from late on, ratio 21 from ratio on."""
    name: str
    late: float
    ratio: float
    stop: float


# Each step comes 700 ns into its run, after the acquisition from vmid has come
# within 100 ppm (acquisition_end_ns, under 640 ns at every corner), so that the
# step starts from lock and not from the tail of the acquisition. The phase run goes
# on 700 ns after its step, over twice the model's settling at slow (303 ns), and
# the ratio run just past its lock window.
PHASE_RUN = Run("settling_phase", 700e-9, math.inf, 1400e-9)
RATIO_RUN = Run("settling_ratio", math.inf, 700e-9, 700e-9 + LOCK_WINDOW[1] + 20e-9)


# ------------------------------------------------------------------ tools

def counted(command, folder, log):
    """Run a command with its output in log; its exit code and its own CPU seconds, user and system."""
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def ngspice(folder, name, text):
    """Run one deck in the run folder; any error line fails the run. Returns the run's CPU seconds."""
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    code, seconds = counted(["ngspice", "-b", f"{name}.sp"], folder, log)
    if code != 0 or re.search(r"(?mi)^\s*error|timestep too small|aborted", log.read_text(errors="replace")):
        raise LoopError(f"ngspice failed on {name}.sp; see {log}")
    return seconds


def levels(names):
    """Level files without their includes, so that every leaf cell comes from the given netlist."""
    text = []
    for name in names:
        lines = (ROOT / "circuits" / f"{name}.sp").read_text().split("\n")
        text += [line for line in lines if not re.match(r"(?i)\s*\.include\b", line)]
    return "\n".join(text)


def compile_controller(folder, search, own_counter):
    """Controller and its register writer, compiled for d_cosim."""
    if shutil.which("iverilog") is None:
        raise LoopError("iverilog is not installed")
    sources = [ROOT / "benches" / "loop_top.sv", ROOT / "rtl" / "coeur_lock_controller.sv"]
    for source in sources:
        if not source.exists():
            raise LoopError(f"{source.relative_to(ROOT)} is missing")
    presets = {"BAND20": search["band20"], "BAND21": search["band21"],
               "TRIM20": search["trim20"], "TRIM21": search["trim21"], "OWN_COUNTER": int(own_counter)}
    command = ["iverilog", "-g2012", "-o", "loop_top.vvp", "-s", "loop_top", "-I", str(ROOT / "rtl")]
    command += [f"-Ploop_top.{name}={int(value)}" for name, value in presets.items()]
    done = subprocess.run(command + [str(source) for source in sources], cwd=folder, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LoopError(f"iverilog failed; see {folder / 'iverilog.log'}")


def model_bench():
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    try:
        from model import bench
    except ImportError as error:
        raise LoopError(f"the model package can't be imported: {error}") from None
    return bench


def model_fit(header, netlist, folder, corner):
    """Block benches and the band search at this corner, before the charge curves."""
    bench = model_bench()
    try:
        return bench.prepare(header, netlist, folder, corner)
    except bench.BenchError as error:
        raise LoopError(f"model bench: {error}") from None


def model_complete(prepared):
    """Charge curves and the edge-by-edge model's figures."""
    bench = model_bench()
    try:
        return bench.complete(prepared)
    except bench.BenchError as error:
        raise LoopError(f"model bench: {error}") from None


# ------------------------------------------------------------------ sources

def bits(words):
    """Static control bits, each from a source through 1 kohm as a gate would drive it."""
    lines = []
    for group, (value, width) in words.items():
        for bit in reversed(range(width)):
            name = f"{group}{bit}"
            lines.append(f"vc_{name:6s} d_{name} 0 {{{(value >> bit) & 1}*vdd}}\nrc_{name:6s} d_{name} {name} 1k")
    return "\n".join(lines)


def release(name, time):
    return (f"vc_{name} d_{name} 0 pwl 0 {{vdd}} {time:.6e} {{vdd}} {time + EDGE:.6e} 0\n"
            f"rc_{name} d_{name} {name} 1k")


def time_grid(stop, step):
    """Breakpoints every 20 ps from 0.4 ns before to 0.6 ns after each reference edge, where
    the divider edges fall once the loop is near lock. Without them the wide steps between
    edges put about 10 ps of jitter on the divider edge that the PFD sees."""
    points, edge = [], TREF / 2
    while edge < stop:
        rise = edge + (LATE if edge >= step else 0.0)
        points += [f"{time:.5e} {index % 2}m" for index, time in enumerate(rise + numpy.arange(-0.4e-9, 0.6e-9, 20e-12))]
        edge += TREF
    return "vgrid grid 0 pwl\n" + "\n".join(f"+ {point}" for point in points) + "\nrgrid grid 0 1k"


def rising(name, time):
    return f"vc_{name} {name} 0 pwl 0 0 {time:.6e} 0 {time + EDGE:.6e} {{vdd}}"


def reference(stop, step, moved=math.inf, shift=0.0):
    """200 MHz reference through 50 ohm, shifted from the edge at moved on and 0.5 ns late from step on."""
    points, edge = ["0 0"], TREF / 2
    while edge < stop:
        rise = edge + (shift if edge >= moved - TREF / 4 else 0.0) + (LATE if edge >= step - TREF / 4 else 0.0)
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {{vdd}}",
                   f"{rise + TREF / 2:.6e} {{vdd}}", f"{rise + TREF / 2 + EDGE:.6e} 0"]
        edge += TREF
    return "vref d_ref 0 pwl\n" + "\n".join(f"+ {point}" for point in points) + "\nrref d_ref ref_in 50"


# ------------------------------------------------------------------ transistor decks

def core_instance():
    counts = " ".join(COUNT_BITS)
    return (f"xcore vdd 0 ref_in out_p out_n band3 band2 band1 band0 p3 p2 p1 p0\n"
            f"+ trim2 trim1 trim0 hold_in align_in count_enable count_clear\n"
            f"+ {counts} wide fdiv clk100 pll_core")


def controller_loads():
    """Controller inputs, 5 fF each."""
    return "\n".join(f"cl_{name:7s} {name:7s} 0 5f" for name in COUNT_BITS + ["wide", "clk100"])


def count_window(window):
    """count_clear and count_enable of one lock window, or clear held high with no window."""
    if window is None:
        return "vc_enable d_enable 0 0\nvc_clear  d_clear  0 {vdd}"
    begin, end = window
    return (f"vc_enable d_enable 0 pwl 0 0 {begin:.4e} 0 {begin + EDGE:.4e} {{vdd}} {end:.4e} {{vdd}} {end + EDGE:.4e} 0\n"
            f"vc_clear  d_clear  0 pwl 0 {{vdd}} {begin:.4e} {{vdd}} {begin + EDGE:.4e} 0")


def transistor_deck(header, netlist, search, vlock, release_time, step, stop, moved=math.inf, shift=0.0, window=None,
                    name="transistor"):
    return f"""transistor loop
.include {header}
.include {netlist}
.include core_level.spice

vsupply vdd 0 {{vdd}}
{reference(stop, step, moved, shift)}
{bits({"band": (search["band20"], 4), "trim": (search["trim20"], 3), "p": (4, 4)})}
{release("hold_in", release_time)}
{release("align_in", release_time)}
* The search counter is held cleared up to its window, as the controller
* holds it up to the first lock window. With clear low the operating point
* failed at slow.
{count_window(window)}
rc_count_enable d_enable count_enable 1k
rc_count_clear  d_clear  count_clear  1k

{core_instance()}
cl_out_p out_p 0 100f
cl_out_n out_n 0 100f
cl_fdiv  fdiv  0 20f
{controller_loads()}

.ic v(xcore.out)={vlock:.4f} v(xcore.c1)={vlock:.4f} v(xcore.vctrl)={vlock:.4f}
* The start flop's latches are bistable, and without a hint the operating point
* failed at slow. They are pointed at the start state that align high gives.
.nodeset v(xcore.xdivider.xstart.m)=0 v(xcore.xdivider.xstart.mb)={{vdd}}
.nodeset v(xcore.xdivider.xstart.sn)=0 v(xcore.xdivider.xstart.s)={{vdd}}
* The centre-tap resistor drops about 0.2 V, so the tank is kicked from there.
.ic v(xcore.xvco.tank_p)={{vdd-0.2+0.016}} v(xcore.xvco.tank_n)={{vdd-0.2-0.016}}
* The operating point with the preset voltages held fails gmin and source stepping
* on the whole core, and with the extracted cells at slow it still failed with a
* 1 Gohm shunt. A 100 Mohm shunt on every node lets dynamic gmin stepping converge
* and draws under 13 nA a node.
.option method=trap rshunt=1e8
.tran {TSTEP:.3e} {stop:.4e} 0 {TSTEP:.3e}

.control
set wr_singlescale
set wr_vecnames
run
let supply_power = v(vdd)*i(vsupply)
let vco_out = v(out_p) - v(out_n)
wrdata {name}.txt v(fdiv) v(ref_in) supply_power v(xcore.vctrl) vco_out v(xcore.align) v(clk100) v(xcore.fo2) v(xcore.xcounter.sampled) {" ".join(f"v({bit})" for bit in COUNT_BITS)}
.endc
.end
"""


# ------------------------------------------------------------------ settling deck

def band_curve(oscillator, band):
    """pwl() points of one band's frequency in GHz against vctrl, from the model's own curve."""
    return ", ".join(f"{vctrl:.4f}, {oscillator.frequency(band, vctrl) / 1e9:.7f}" for vctrl in VCTRL_TABLE)


def bridge_models(vdd):
    """Bridges between the deck and the controller."""
    return f"""* One threshold: between two thresholds the bridge gives an unknown state, and
* Icarus takes 0 to x and x to 1 as two rising edges, which clocked the controller twice.
.model to_digital adc_bridge(in_low={0.5 * vdd:.3f} in_high={0.5 * vdd:.3f} rise_delay=1p fall_delay=1p)
.model to_analog  dac_bridge(out_low=0 out_high={vdd:.3f} t_rise=30p t_fall=30p)"""


def settling_deck(header, netlist, parameters, search, varactor, vdd, own_counter, run):
    """Transistor PFD, pump, filter, bias, halver and release with the controller, around a
    behavioural oscillator and divider fitted at this corner. The search counter is either
    the transistor block or the controller wrapper's own count of fo2."""
    from model.loop import Oscillator
    if not run.stop > min(run.late, run.ratio):
        raise LoopError(f"{run.name} stops before its step")
    oscillator = Oscillator(parameters)
    band20, band21 = search["band20"], search["band21"]
    if band20 == band21:
        raise LoopError("the search stored one band for both ratios")
    delay = parameters.divider_delay
    digital_in = ["d_rst", "d_ratio", "wide", "clk100", "fo2", *COUNT_BITS]
    digital_out = ["band3", "band2", "band1", "band0", "p3", "p2", "p1", "p0", "trim2", "trim1", "trim0",
                   "hold_in", "align_in", "count_enable", "count_clear", "locked", "cal_fail"]
    bridges = "\n".join(f"r_{name:12s} a_{name:12s} {name:12s} 1k" for name in digital_out)
    if own_counter:
        counter = "\n".join(f"vc_{name:8s} {name:8s} 0 0" for name in COUNT_BITS)
    else:
        counter = f"xcounter fo2 count_enable count_clear {' '.join(COUNT_BITS)} vdd 0 search_counter"
    return f"""settling run, behavioural oscillator and divider, controller in d_cosim
.include {header}
.include {netlist}

vsupply vdd 0 {{vdd}}
{reference(run.stop, run.late)}
{time_grid(run.stop, run.late)}
{rising("d_rst", RESET_END)}
{rising("d_ratio", run.ratio) if math.isfinite(run.ratio) else "vc_d_ratio d_ratio 0 0"}

* ------------------------------------------------------------------ transistor blocks
xbias    iref_cp ibias_vco ibias_buf ibias_cml1 ibias_cml2 ibias_c2c vmid vdd 0 bias
xrelease ref_in hold_in align_in hold align vdd 0 release_tspc
xpfd    ref_in fdiv hold count_clear up upb dn dnb wide vdd 0 pfd
xcp      up upb dn dnb trim2 trim1 trim0 hold iref_cp vmid out c1 vdd 0 cp
xfilter  out c1 vctrl 0 loop_filter
xrefdiv  ref_in clk100 vdd 0 ref_div2
{counter}

* bias loads of the oscillator and divider
xl_vco  ibias_vco  ibias_vco  0 0 sg13_lv_nmos w=2.4u l=0.5u ng=2
xl_buf  ibias_buf  ibias_buf  0 0 sg13_lv_nmos w=2.4u l=0.5u ng=2
xl_cml1 ibias_cml1 ibias_cml1 0 0 sg13_lv_nmos w=2.4u l=0.5u ng=2
xl_cml2 ibias_cml2 ibias_cml2 0 0 sg13_lv_nmos w=2.4u l=0.5u ng=2
xl_c2c  ibias_c2c  ibias_c2c  0 0 sg13_lv_nmos w=2.4u l=0.5u ng=2

* estimated wire load
{chr(10).join(f"cw_{name:12s} {name:12s} 0 10f" for name in ["iref_cp", "vmid", "out", "c1", "vctrl", "up", "upb", "dn", "dnb", "hold", "align", "ref_in", "clk100", "fdiv", "fo2", "wide", *COUNT_BITS, *digital_out])}

* ------------------------------------------------------------------ controller
.model controller d_cosim simulation="ivlng" sim_args=["loop_top.vvp"] delay=10p
{bridge_models(vdd)}
aread       [{" ".join(digital_in)}] [{" ".join("g_" + name for name in digital_in)}] to_digital
acontroller [{" ".join("g_" + name for name in digital_in)}] [{" ".join("g_" + name for name in digital_out)}] controller
adrive      [{" ".join("g_" + name for name in digital_out)}] [{" ".join("a_" + name for name in digital_out)}] to_analog
{bridges}

* ------------------------------------------------------------------ behavioural oscillator and divider
* Oscillator frequency in GHz, the two preset bands weighted by the band code
bcode   code 0 v = (8*v(band3) + 4*v(band2) + 2*v(band1) + v(band0))/{vdd:.3f}
bweight weight 0 v = min(max((v(code) - {band20})/({band21 - band20}), 0), 1)
bfreq   freq 0 v = (1 - v(weight))*pwl(v(vctrl), {band_curve(oscillator, band20)})
+ + v(weight)*pwl(v(vctrl), {band_curve(oscillator, band21)})
cvaractor vctrl 0 {varactor:.4e}

* fo2 phase in cycles, at five times the divider
bratio  ratio 0 v = 20 + min(max(v(p0)/{vdd:.3f}, 0), 1)
bfo2    0 fo2phase i = 5e9*v(freq)/v(ratio)
cfo2    fo2phase 0 1
bfo2out d_fo2 0 v = {vdd / 2:.3f}*(1 + tanh(6*sin(2*pi*v(fo2phase))))
rfo2    d_fo2 fo2 200

* Cells 3 and 4 wait in their start state while align is high, and count from the
* first fo2 edge after it falls; start tracks the fo2 phase until then. Tracking
* needs align above 0.3 vdd, because the reference edge couples small pulses onto
* the released align, and each one shifted start by a whole fo2 period.
bstart  0 start i = min(max(v(align)/{vdd:.3f}/0.4 - 0.75, 0), 1)*1e11*(v(fo2phase) - v(start))
cstart  start 0 1
bcycles cycles 0 v = (v(fo2phase) - ceil(v(start)))/5 - 1e9*v(freq)*{delay:.4e}/v(ratio)
bdivout d_fdiv 0 v = v(cycles) < 0.75 ? 0 : {vdd / 2:.3f}*(1 + tanh(30*sin(2*pi*v(cycles))))
rdivout d_fdiv fdiv 200

.ic v(out)={parameters.vmid:.4f} v(c1)={parameters.vmid:.4f} v(vctrl)={parameters.vmid:.4f}
.ic v(fo2phase)=0 v(start)=0
* Without a shunt the run stopped at 1.12 us with "timestep too small" on ref_in at typical.
* A 1 Gohm shunt on every node clears it and draws under 1.3 nA a node.
.option method=trap rshunt=1e9
.tran 20p {run.stop:.4e} 0 {SETTLING_STEP:.3e}

.control
* trtol stays at 1, the value that XSPICE sets in a deck with bridges. With the
* analog default of 7 the divider edges in lock moved by up to 1.3 ps from one
* period to the next at slow, which a count over four periods reads as 190 ppm.
set xtrtol=1
set wr_singlescale
set wr_vecnames
run
wrdata {run.name}.txt v(fdiv) v(ref_in) v(vctrl) v(hold) v(align) v(fo2phase) v(band3) v(band2) v(band1) v(band0) v(p0) v(trim2) v(trim1) v(trim0) v(locked) v(cal_fail)
.endc
.end
"""


# ------------------------------------------------------------------ ten-cycle figures

def release_edges(table):
    """Reference edge on which release_tspc let align go, and the edge after it."""
    reference_edges = measure.crossings(table["time"], table["v(ref_in)"], 0.6)
    falls = measure.crossings(table["time"], table["v(xcore.align)"], 0.6, rising=False)
    if len(falls) == 0:
        raise LoopError("align was never released")
    before = reference_edges[reference_edges < falls[0]]
    if len(before) == 0:
        raise LoopError("align fell before the first reference edge")
    return before[-1], before[-1] + TREF


def counts(table):
    """Oscillator cycles in each divider period from the first divider edge after the release of align."""
    time = table["time"]
    released, _ = release_edges(table)
    edges = measure.crossings(time, table["v(fdiv)"], 0.6)
    edges = edges[edges > released]
    if len(edges) < 4:
        raise LoopError(f"the transistor divider gave {len(edges)} edges after align was released")

    # The first divider edge after release comes a few ps earlier than the later ones, so
    # the oscillator's edges of the sense that lie farther from every divider edge are counted.
    def margin(cycles):
        nearest = numpy.searchsorted(cycles, edges).clip(1, len(cycles) - 1)
        return numpy.minimum(numpy.abs(cycles[nearest] - edges), numpy.abs(cycles[nearest - 1] - edges)).min()

    rising = measure.crossings(time, table["vco_out"], 0.0)
    falling = measure.crossings(time, table["vco_out"], 0.0, rising=False)
    if len(rising) < 2 or len(falling) < 2:
        raise LoopError("the oscillator output has no edges")
    cycles = rising if margin(rising) >= margin(falling) else falling
    return [numpy.count_nonzero((cycles > begin) & (cycles <= end)) for begin, end in zip(edges[:-1], edges[1:])]


def first_edge(table):
    """First divider edge after the release less its own reference edge, the one after the release."""
    released, own = release_edges(table)
    edges = measure.crossings(table["time"], table["v(fdiv)"], 0.6)
    edges = edges[edges > released]
    if len(edges) == 0:
        raise LoopError("no divider edge after align was released")
    return edges[0] - own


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


def slope(table, begin, end, node="v(xcore.vctrl)"):
    """Least-squares slope of vctrl in V/s over whole reference periods from begin to end."""
    time, vctrl = table["time"], table[node]
    inside = (time >= begin) & (time <= end)
    if numpy.count_nonzero(inside) < 10:
        raise LoopError(f"too few points of vctrl from {begin * 1e9:g} to {end * 1e9:g} ns")
    return numpy.polyfit(time[inside], vctrl[inside], 1)[0]


def slope_change(table, step, end, node="v(xcore.vctrl)"):
    """Change of vctrl's slope in V a period, the three periods before end against the three before the step."""
    before = slope(table, step - 3 * TREF, step, node)
    after = slope(table, end - 3 * TREF, end, node)
    return (after - before) * TREF


def correction(table, steady, step, end, node="v(xcore.vctrl)"):
    """A late reference must turn vctrl's slope downward. The change of slope around the step is
    taken less the same change in the steady run, which is the same run without the step, so that
    what is left of the release transient cancels."""
    stepped = slope_change(table, step, end, node)
    unstepped = slope_change(steady, step, end, node)
    moved = stepped - unstepped
    errors = phase_errors(table, step + TREF / 2)
    return {"correction_mv": moved * 1e3, "slope_change_step_mv": stepped * 1e3,
            "slope_change_steady_mv": unstepped * 1e3, "phase_error_first_ps": errors[0] * 1e12,
            "phase_error_last_ps": errors[-1] * 1e12, "correction_ok": 1.0 if moved < -1e-3 else 0.0}


def schedule(table):
    """Plan of the run in lock from the first run, which stops after the divider's first edge.

    The reference edges from the own edge on move by the first edge's delay, so that they fall on
    the divider edges. The count window opens one clk100 cycle after the last clk100 edge before
    the own edge, as lock wait opens it one cycle after align falls, and the reference steps on the
    first edge after the window, at least LOCKED_CYCLES compares into the run."""
    shift = first_edge(table)
    if not -TREF / 2 < shift < TREF / 2:
        raise LoopError(f"the divider's first edge is {shift * 1e9:.3f} ns from its reference edge")
    clocks = measure.crossings(table["time"], table["v(clk100)"], 0.6)
    clocks = clocks[(clocks > OWN_EDGE - 2 * TREF) & (clocks < OWN_EDGE)]
    if len(clocks) == 0:
        raise LoopError("clk100 gave no edge in the cycle before the own reference edge")
    begin = clocks[-1] + 2 * TREF + shift + CONTROL_DELAY
    end = begin + WINDOW_CYCLES * 2 * TREF
    periods = max(LOCKED_CYCLES, math.ceil((end - shift - OWN_EDGE) / TREF - 1e-6))
    step = OWN_EDGE + periods * TREF
    last = step + shift + 4 * TREF
    read = end + READ_CYCLES * 2 * TREF
    return {"shift": shift, "window": (begin, end), "read": read, "step": step, "step_time": step + shift,
            "correction_end": last, "stop": max(SHORT_STOP + shift, last + 0.6e-9, read + 0.6e-9)}


def reading(table, at, vdd):
    """Value of count10 to count0 at one time; a bit between a fifth and four fifths of vdd fails."""
    value = 0
    for bit in range(11):
        level = numpy.interp(at, table["time"], table[f"v(count{bit})"])
        if 0.2 * vdd < level < 0.8 * vdd:
            raise LoopError(f"count{bit} reads {level:.3f} V at {at * 1e9:.2f} ns")
        value += (1 << bit) * int(level > 0.5 * vdd)
    return value


def counter_error(table, read, vdd, cycles=WINDOW_CYCLES):
    """Counter reading less the fo2 edges inside its resampled window. An edge is inside when the
    resampled enable is high at the last time point before it, which is when the gate latch takes it."""
    time = table["time"]
    edges = measure.crossings(time, table["v(xcore.fo2)"], 0.5 * vdd)
    before = numpy.searchsorted(time, edges).clip(1, len(time)) - 1
    inside = int(numpy.count_nonzero(table["v(xcore.xcounter.sampled)"][before] > 0.5 * vdd))
    expected = 10 * cycles
    if inside < expected / 2:
        raise LoopError(f"the resampled window holds {inside} fo2 edges against about {expected:g}")
    value = reading(table, read, vdd)
    return {"counter_error": abs(value - inside), "count_reading": value, "count_edges": inside}


# ------------------------------------------------------------------ settling figures

def error_points(divider_edges, end):
    """Divider frequency error in ppm at each gate's end; a divider that stopped before the end fails."""
    times, errors = measure.divider_error_ppm(divider_edges, TREF, GATE)
    if len(times) == 0 or times[-1] < end - WINDOW / 4:
        raise LoopError("the divider stopped before the end of the run")
    return times, errors


def phase_figures(divider_edges, end, run=PHASE_RUN):
    """Settling after the reference phase step."""
    times, errors = error_points(divider_edges, end)
    return {"phase_settle_ns": measure.settling_time(times, errors, LIMIT_PPM, run.late) * 1e9}


def ratio_figures(divider_edges, end, run=RATIO_RUN):
    """End of the acquisition from vmid, settling after the ratio step and the largest error in the
    lock window, which is fixed in time after the step."""
    times, errors = error_points(divider_edges, end)
    begin, finish = (run.ratio + offset for offset in LOCK_WINDOW)
    acquired = measure.settling_time(times, errors, LIMIT_PPM, RESET_END, run.ratio)
    return {"acquisition_end_ns": (RESET_END + acquired) * 1e9,
            "ratio_settle_ns": measure.settling_time(times, errors, LIMIT_PPM, run.ratio) * 1e9,
            "freq_error_ppm": measure.window_error(times, errors, begin, finish)}


def step_figures(divider_edges, end, run):
    if math.isfinite(run.late) == math.isfinite(run.ratio):
        raise LoopError(f"{run.name} must carry exactly one step")
    if math.isfinite(run.late):
        return phase_figures(divider_edges, end, run)
    return ratio_figures(divider_edges, end, run)


def controls(table, times):
    """Released hold and align, band, ratio and trim sampled at the given times."""
    def level(name):
        return numpy.interp(times, table["time"], table[name]) > 0.6

    band = sum((1 << bit) * level(f"v(band{bit})") for bit in range(4))
    trim = sum((1 << bit) * level(f"v(trim{bit})") for bit in range(3))
    return [dict(hold=bool(hold), align=bool(align), band=int(code), ratio=20 + int(p0), trim=int(setting))
            for hold, align, code, p0, setting in zip(level("v(hold)"), level("v(align)"), band, level("v(p0)"), trim)]


def model_edges(parameters, table, start_band, start_trim, late=math.inf, settled=False):
    """A settling run replayed on the model: same controls on the same reference edges, the same
    phase step, and the fo2 phase of each release taken from the run. A settled replay starts the
    model in lock with the controls that the run has just before its phase step, and holds them
    up to the step."""
    from model.loop import Loop, Oscillator
    periods = int((table["time"][-1] - TREF / 2) // TREF)
    ideal = TREF / 2 + TREF * numpy.arange(periods)
    actual = ideal + numpy.where(ideal >= late, LATE, 0.0)
    settings = controls(table, actual + 1e-9)
    align_falls = measure.crossings(table["time"], table["v(align)"], 0.6, rising=False)
    if settled:
        first = int(numpy.searchsorted(ideal, late))
        if not 0 < first < periods:
            raise LoopError("a settled replay needs a phase step inside the run")
        held = settings[first - 1]
        if held["hold"] or held["align"]:
            raise LoopError("hold or align is still high at the phase step")
        settings[:first] = [held] * first
        vlock = Oscillator(parameters).voltage(held["band"], held["ratio"] / parameters.tref)
        loop = Loop(parameters, held["band"], held["ratio"], held["trim"], vctrl=vlock)
    else:
        loop = Loop(parameters, start_band, 20, start_trim, vctrl=parameters.vmid)
    stepped, aligned, edges = False, not settled, []
    for index, setting in enumerate(settings):
        if ideal[index] >= late and not stepped:
            loop.step_reference(LATE)
            stepped = True
        if aligned and not setting["align"]:
            fall = align_falls[numpy.searchsorted(align_falls, actual[index])]
            phase = numpy.interp(fall, table["time"], table["v(fo2phase)"])
            ahead = (actual[index] - ideal[index]) * 5 * loop.frequency / setting["ratio"]
            loop.fo2_phase = math.floor(loop.fo2_phase) + (phase - math.floor(phase)) - ahead
        aligned = setting["align"]
        period = loop.advance(**setting)
        if not math.isnan(period.phase_error):
            edges.append(actual[index] + period.phase_error)
    return numpy.array(edges)


def agreement(figures):
    """Model against transistors on the settling time after each step. A step that either
    side has not settled from leaves its figure out, so that its row fails as not measured
    while the run's other rows are still judged."""
    result = {}
    for step in ("phase", "ratio"):
        try:
            result[f"{step}_step_error_pct"] = measure.agreement_pct(figures[f"model_{step}_settle_ns"], figures[f"{step}_settle_ns"])
        except measure.MeasureError as error:
            print(f"loop: {step} step: {error}", file=sys.stderr)
    return result


# ------------------------------------------------------------------ runs

def whole_run(header, netlist, folder, search, parameters, stop=None):
    """Every block on transistors, released from vmid with deck sources in place of the controller."""
    ngspice(folder, "transistor", transistor_deck(header, netlist, search, parameters.vmid, WHOLE_RELEASE, WHOLE_STEP, stop or WHOLE_STOP))
    table = measure.read_table(folder / "transistor.txt", ["v(fdiv)", "supply_power"])
    if stop:
        return {"sim_ns": stop * 1e9}
    return measure.loop_figures(table, 20, 20 / TREF, WHOLE_STEP, WINDOW, 0.6, GATE, "supply_power")


def ten_cycles(header, netlist, folder, search, vdd):
    """Ten reference cycles on transistors, started in lock, with one lock window of the counter.
    The controller is not in this run, so power_mw leaves out its share."""
    columns = ["v(fdiv)", "v(ref_in)", "supply_power", "v(xcore.vctrl)", "vco_out", "v(xcore.align)", "v(clk100)",
               "v(xcore.fo2)", "v(xcore.xcounter.sampled)", *(f"v({bit})" for bit in COUNT_BITS)]

    # first run, up to the divider's first edge
    seconds = ngspice(folder, "probe", transistor_deck(header, netlist, search, search["vlock20"], SHORT_RELEASE,
                                                       math.inf, PROBE_STOP, name="probe"))
    try:
        plan = schedule(measure.read_table(folder / "probe.txt", columns))
    except (LoopError, measure.MeasureError) as error:
        print(f"loop: ten-cycle run: {error}", file=sys.stderr)
        return {}
    figures = {"divider_first_ns": plan["shift"] * 1e9}

    # run in lock, and the same run without the step beside it
    def in_lock(name, step):
        return ngspice(folder, name, transistor_deck(header, netlist, search, search["vlock20"], SHORT_RELEASE,
                                                     step, plan["stop"], OWN_EDGE, plan["shift"], plan["window"],
                                                     name=name))

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(in_lock, "transistor", plan["step"]), pool.submit(in_lock, "steady", math.inf)]
        seconds += sum(run.result() for run in runs)
    figures["ten_cycle_cpu_s"] = seconds
    table = measure.read_table(folder / "transistor.txt", columns)
    steady = measure.read_table(folder / "steady.txt", columns)
    begin, end = plan["window"]
    figures["power_mw"] = -measure.average(table["time"], table["supply_power"], begin, end) * 1e3

    def count_figures():
        counted = counts(table)
        return {"count_error": max(abs(count - 20) for count in counted), "counted_periods": len(counted)}

    def start_figures():
        released, _ = release_edges(table)
        return {"start_error_ps": phase_errors(table, released)[0] * 1e12}

    # A figure that can't be read is left out, so that its row fails as not measured
    # while the other rows are still judged.
    parts = {"count": count_figures, "start": start_figures,
             "correction": lambda: correction(table, steady, plan["step_time"], plan["correction_end"]),
             "counter": lambda: counter_error(table, plan["read"], vdd)}
    for name, part in parts.items():
        try:
            figures |= part()
        except (LoopError, measure.MeasureError) as error:
            print(f"loop: ten-cycle run, {name}: {error}", file=sys.stderr)
    return figures


SETTLING_NAMES = (["v(fdiv)", "v(ref_in)", "v(vctrl)", "v(hold)", "v(align)", "v(fo2phase)", "v(p0)"]
                  + [f"v(band{bit})" for bit in range(4)] + [f"v(trim{bit})" for bit in range(3)]
                  + ["v(locked)", "v(cal_fail)"])


def settling(header, netlist, folder, search, parameters, varactor, vdd, own_counter, run):
    """One settling run with the controller RTL in d_cosim; its table, its figures and its CPU time."""
    seconds = ngspice(folder, run.name, settling_deck(header, netlist, parameters, search, varactor, vdd,
                                                      own_counter, run))
    table, figures = run_figures(folder, run)
    figures[f"{run.name}_cpu_s"] = seconds
    return table, figures


def run_figures(folder, run):
    """The table that a settling run wrote, and the figures of its step."""
    table = measure.read_table(folder / f"{run.name}.txt", SETTLING_NAMES)
    return table, step_figures(measure.crossings(table["time"], table["v(fdiv)"], 0.6), table["time"][-1], run)


def controller_state(table):
    """locked and cal_fail at the end of a run."""
    return {name: 1.0 if table[f"v({name})"][-1] > 0.6 else 0.0 for name in ("locked", "cal_fail")}


def settling_model(parameters, search, table, run):
    """A settling run replayed on the model with the measured charge curves. The phase run's replay
    starts settled, so that its step response is not mixed with the tail of the model's own
    acquisition from vmid. The ratio run's replay acquires from vmid as the run does."""
    settled = math.isfinite(run.late)
    edges = model_edges(parameters, table, search["band20"], search["trim20"], run.late, settled)
    model = step_figures(edges, table["time"][-1], run)
    return {f"model_{name}": value for name, value in model.items()}


# ------------------------------------------------------------------ main

def main(arguments=None):
    parser = argparse.ArgumentParser(description="loop runs at one corner")
    parser.add_argument("--model-only", action="store_true", help="block benches and the model alone")
    parser.add_argument("--whole", action="store_true", help="the whole run on transistors")
    parser.add_argument("--stop", type=float, help="end of a whole transistor run in s, for a CPU-time slice")
    parser.add_argument("--counter", action="store_true", help="settling run with the transistor search counter")
    options = parser.parse_args(arguments)
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder, corner = Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    except KeyError as missing:
        print(f"loop: {missing} is not set; run this through signoff", file=sys.stderr)
        return 2
    (folder / "core_level.spice").write_text(levels(["vco", "divider", "pll_core"]))
    figures = {}
    try:
        # block fits and the search
        prepared = model_fit(header, netlist, folder, corner)
        if options.model_only:
            figures = dict(model_complete(prepared).figures)
        else:
            search, blocks = prepared.search, prepared.blocks
            figures |= {"band20": search["band20"], "band21": search["band21"], "trim20": search["trim20"],
                        "trim21": search["trim21"], "vlock20_v": search["vlock20"]}
            if options.whole or options.stop:
                figures |= whole_run(header, netlist, folder, search, blocks, options.stop)
            else:
                if "varactor_node_pf" not in prepared.record:
                    raise LoopError("the model fit gave no varactor_node_pf")
                varactor = prepared.record["varactor_node_pf"] * 1e-12

                compile_controller(folder, search, not options.counter)
                found, failures = settling_runs(prepared, header, netlist, folder, varactor, vdd, not options.counter)
                figures |= found
                if failures:
                    raise LoopError("; ".join(failures))
                figures |= agreement(figures)
    except (LoopError, measure.MeasureError) as error:
        report(figures)
        print(f"loop: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


def settling_runs(prepared, header, netlist, folder, varactor, vdd, own_counter):
    """The two settling runs side by side, with the charge curves and then the ten-cycle runs in a
    third thread. Those two share a thread, so that the bench keeps to five ngspice processes at
    a time. A part that fails leaves its figures out and is named in the failures."""
    search, blocks = prepared.search, prepared.blocks
    failures, figures = [], {}

    def charge_then_short():
        results = []
        for part in (lambda: model_complete(prepared), lambda: ten_cycles(header, netlist, folder, search, vdd)):
            try:
                results.append(part())
            except (LoopError, measure.MeasureError) as error:
                results.append(error)
        return results

    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        runs = {run: pool.submit(settling, header, netlist, folder, search, blocks, varactor, vdd, own_counter, run)
                for run in (PHASE_RUN, RATIO_RUN)}
        model = pool.submit(charge_then_short)
        tables = {}
        for run, future in runs.items():
            try:
                tables[run], transistor = future.result()
                figures |= transistor
            except (LoopError, measure.MeasureError) as error:
                failures.append(f"{run.name}: {error}")
        charged, short = model.result()
    for part in (charged, short):
        if isinstance(part, Exception):
            failures.append(str(part))
    if not isinstance(short, Exception):
        figures |= short
    if RATIO_RUN in tables:
        figures |= controller_state(tables[RATIO_RUN])
    if not isinstance(charged, Exception):
        for run, table in tables.items():
            try:
                figures |= settling_model(charged.parameters, search, table, run)
            except (LoopError, measure.MeasureError) as error:
                failures.append(f"{run.name} on the model: {error}")
    return figures, failures


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
