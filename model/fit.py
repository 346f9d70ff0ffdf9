# ==============================================================================
# fit.py  block measurements that set the model parameters
# ==============================================================================

import concurrent.futures
import re
import subprocess
from pathlib import Path

import numpy

from model.parameters import Parameters

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------ measurement plan
VCTRL_GRID   = [0.35, 0.475, 0.6, 0.725, 0.85]
VOUT_STEP    = 0.05
OSC_STEP     = 5e-12       # 50 points an oscillator cycle at 4 GHz
OSC_STOP     = 4.3e-9
OSC_FROM     = 2.5e-9      # start-up over by then
OSC_CYCLES   = 5
BAND_WORKERS = 4           # ngspice processes of the band fit, one thread each
LOAD_OUT     = 100e-15     # buffer output load a side, as in the loop
WIRE_BETWEEN = 10e-15      # estimated load of a net between blocks
FILTER_FREQ  = 1e6         # AC point for the filter capacitors
PUMP_FREQ    = 100e6       # AC point for the pump output, near the pulse kicks' decay
CHECK_RATIO  = 20


class FitError(Exception):
    pass


# ------------------------------------------------------------------------------
# ngspice and netlists
# ------------------------------------------------------------------------------

def ngspice(folder, name, text):
    """Run one deck in the run folder; a non-zero exit or any error line fails the fit."""
    (folder / f"{name}.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise FitError(f"ngspice can't be started: {error}") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?mi)^\s*error|timestep too small|aborted|no such vector", log):
        raise FitError(f"ngspice failed on {name}.sp; see {name}.log in the run folder")
    return log


def netlist_text(path):
    """A netlist's text with its .include lines put in place, so that every subcircuit can be read."""
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise FitError(f"netlist {path.name} can't be read: {error}") from None
    text = []
    for line in lines:
        found = re.match(r"(?i)\s*\.include\s+\"?([^\"\s]+)\"?\s*$", line)
        text.append(netlist_text(path.parent / found.group(1)) if found else line)
    return "\n".join(text)


def level(name):
    """A level file without its includes, so that every leaf cell comes from the given netlist."""
    lines = (ROOT / "circuits" / f"{name}.sp").read_text().split("\n")
    return "\n".join(line for line in lines if not re.match(r"(?i)\s*\.include\b", line))


def ports(text, cell):
    found = re.search(rf"(?mi)^\s*\.subckt\s+{cell}\s+([^\n]*(?:\n\+[^\n]*)*)", text)
    if not found:
        raise FitError(f"subcircuit {cell} is not in the netlist")
    words = found.group(1).replace("\n+", " ").split()
    return [word for word in words if "=" not in word and word.lower() != "params:"]


def wiring(level_name, instance_name):
    """Nets of one instance in a level file, in the order in which it connects them."""
    text = (ROOT / "circuits" / f"{level_name}.sp").read_text().replace("\n+", " ")
    found = re.search(rf"(?mi)^\s*{instance_name}\s+(.*)$", text)
    if not found:
        raise FitError(f"{instance_name} is not in circuits/{level_name}.sp")
    words = [word for word in found.group(1).split("$")[0].split() if "=" not in word]
    return words[:-1], words[-1]


def instance(text, cell, name, connections, extra="", level=None):
    """Instance line for cell, connected as the level connects it.

    connections maps the level's net names to this deck's nodes. The nets are taken in the level's
    order, so a deck wires each block exactly as the loop does, whatever the port names say.
    """
    order = ports(text, cell)
    nets = wiring(*level)[0] if level else order
    if len(nets) != len(order):
        raise FitError(f"{cell} has {len(order)} ports but {level[1] if level else cell} connects {len(nets)}")
    missing = [net for net in nets if net not in connections]
    if missing:
        raise FitError(f"no connection given for {', '.join(missing)} of {cell}")
    return f"{name} {' '.join(connections[net] for net in nets)} {cell} {extra}".rstrip()


def figures(log, names):
    """Values printed as name = number; a missing or garbled one fails."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", log)
        if not found:
            raise FitError(f"{name} was not printed")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise FitError(f"{name} was printed as {found[-1]!r}") from None
        if not numpy.isfinite(values[name]):
            raise FitError(f"{name} is not finite")
    return values


# ------------------------------------------------------------------------------
# shared deck pieces
# ------------------------------------------------------------------------------

BIAS_LOADS = """xl_vco  ibias_vco  ibias_vco  0 0 sg13_lv_nmos w=2.4u l=0.5u ng=2
xl_buf  ibias_buf  ibias_buf  0 0 sg13_lv_nmos w=2.4u l=0.5u ng=2
xl_cml1 ibias_cml1 ibias_cml1 0 0 sg13_lv_nmos w=2.4u l=0.5u ng=2
xl_cml2 ibias_cml2 ibias_cml2 0 0 sg13_lv_nmos w=2.4u l=0.5u ng=2
xl_c2c  ibias_c2c  ibias_c2c  0 0 sg13_lv_nmos w=2.4u l=0.5u ng=2
xl_cp   iref_cp    iref_cp    0 0 sg13_lv_nmos w=20u  l=4u   ng=4"""

BIAS_PORTS = {"iref_cp": "iref_cp", "ibias_vco": "ibias_vco", "ibias_buf": "ibias_buf", "ibias_cml1": "ibias_cml1",
              "ibias_cml2": "ibias_cml2", "ibias_c2c": "ibias_c2c", "vmid": "vmid", "vdd": "vdd", "vss": "0"}


def bias(netlist, loads=()):
    """Bias block with a stand-in diode on every output that the deck does not use."""
    lines = [instance(netlist, "bias", "xbias", BIAS_PORTS, level=("pll_core", "xbias"))]
    lines += [line for line in BIAS_LOADS.split("\n") if line.split()[1] not in loads]
    return "\n".join(lines)

# The tank sits below vdd by the drop across the centre-tap feed. The start-up kick is set
# about its own operating point, because a kick about vdd shifts the AC-coupled varactor
# gates for tens of ns and reads the band some 30 MHz high.
TANK_COMMON_MODE = """op
let vop = v(xvco.tank_p)
set tank_cm = "$&vop"
destroy all
alterparam vcm = $tank_cm
reset"""


def oscillator(netlist):
    """Oscillator with its buffer load and divider cell 1 as in the loop."""
    vco = instance(netlist, "vco", "xvco", {
        "vctrl": "vctrl", "band3": "band3", "band2": "band2", "band1": "band1", "band0": "band0",
        "out_p": "out_p", "out_n": "out_n", "ibias_vco": "ibias_vco", "ibias_buf": "ibias_buf", "vdd": "vdd", "vss": "0"},
        level=("pll_core", "xvco"))
    # Cell 1 divides by 2 with every tail on, its mod input idle. Nets that the deck does not drive
    # are the cell's outputs and get the wire load of a net between blocks.
    nets, name = wiring("divider", "xcell1")
    inputs = {"fi_p": "out_p", "fi_n": "out_n", "p0": "0", "mod2": "vdd", "mod3": "vdd", "mo2_p": "mi_low",
              "mo2_n": "vdd", "ibias_cml1": "ibias_cml1", "vdd": "vdd", "vss": "0"}
    outputs = [net for net in nets if net not in inputs]
    cell = instance(netlist, name, "xcell1", inputs | {net: f"load_{net}" for net in outputs},
                    level=("divider", "xcell1"))
    loads = "\n".join(f"cw_{net} load_{net} 0 {WIRE_BETWEEN:.4e}" for net in outputs)
    return f"""{bias(netlist, ("ibias_vco", "ibias_buf", "ibias_cml1"))}
{vco}
{cell}
{loads}
vmi_low  mi_low 0 {{vdd-0.4}}
cl_out_p out_p 0 {LOAD_OUT + WIRE_BETWEEN:.4e}
cl_out_n out_n 0 {LOAD_OUT + WIRE_BETWEEN:.4e}
eband3 b3_s 0 vdd 0 0
eband2 b2_s 0 vdd 0 0
eband1 b1_s 0 vdd 0 0
eband0 b0_s 0 vdd 0 0
rband3 b3_s band3 1k
rband2 b2_s band2 1k
rband1 b1_s band1 1k
rband0 b0_s band0 1k
.param vcm=1.0
.ic v(xvco.tank_p)={{vcm+0.016}} v(xvco.tank_n)={{vcm-0.016}}"""


# ------------------------------------------------------------------------------
# oscillator band curves
# ------------------------------------------------------------------------------

def band_deck(header, netlist, text, codes=range(16)):
    points = " ".join(f"{value}" for value in VCTRL_GRID)
    return f"""model fit: oscillator band curves
.include {header}
.include {netlist}
.include levels.spice
vsupply vdd     0       {{vdd}}
vctl    vctl_s  0       0.6
rctl    vctl_s  vctrl   1k
cw_vctrl vctrl  0       {WIRE_BETWEEN:.4e}
{oscillator(text)}
* Gmin stepping takes about 600 iterations at every point before it converges,
* and source stepping about 300, with the same operating point.
.option method=trap gminsteps=0

.control
set num_threads=1
{TANK_COMMON_MODE}
compose points values {points}
compose codes values {" ".join(str(code) for code in codes)}
let entry = 0
while entry lt length(codes)
  let code = codes[entry]
  alter eband3 gain = floor(code/8)
  alter eband2 gain = floor(code/4) - 2*floor(code/8)
  alter eband1 gain = floor(code/2) - 2*floor(code/4)
  alter eband0 gain = code - 2*floor(code/2)
  let index = 0
  while index lt length(points)
    let vnow = points[index]
    alter vctl dc = vnow
    tran {OSC_STEP:.3e} {OSC_STOP:.3e} 0 {OSC_STEP:.3e}
    let vdiff = v(xvco.tank_p) - v(xvco.tank_n)
    meas tran tfirst when vdiff=0 rise=1 from={OSC_FROM:.3e}
    meas tran tlast  when vdiff=0 rise={OSC_CYCLES + 1} from={OSC_FROM:.3e}
    let fnow = {OSC_CYCLES}/(tlast - tfirst)
    echo "curve $&code $&vnow $&fnow"
    destroy all
    let index = index + 1
  end
  let entry = entry + 1
end
echo "curve_points = $&entry"
.endc
.end
"""


def band_curves(log):
    """Frequency of every band at every grid point, from the curve lines of one or more logs."""
    found = re.findall(r"(?m)^curve\s+(\S+)\s+(\S+)\s+(\S+)\s*$", log)
    if len(found) != 16 * len(VCTRL_GRID):
        raise FitError(f"the band curves gave {len(found)} of {16 * len(VCTRL_GRID)} points")
    curves = [[None] * len(VCTRL_GRID) for _ in range(16)]
    for code, vctrl, frequency in found:
        try:
            band, column, value = int(float(code)), VCTRL_GRID.index(round(float(vctrl), 4)), float(frequency)
        except (ValueError, IndexError):
            raise FitError(f"garbled band curve line: {code} {vctrl} {frequency}") from None
        if not 0 <= band < 16:
            raise FitError(f"band curve line for band {band}")
        if curves[band][column] is not None:
            raise FitError(f"band {band} at {vctrl} V was measured twice")
        if not 1e9 < value < 1e10:
            raise FitError(f"band {band} at {vctrl} V did not oscillate ({value:g} Hz)")
        curves[band][column] = value
    return curves


# ------------------------------------------------------------------------------
# varactor control node under oscillation
# ------------------------------------------------------------------------------

def varactor_deck(header, netlist, text, band):
    """Charge taken by vctrl after a +-10 mV step at vmid, with no filter capacitor on the node."""
    return f"""model fit: control node capacitance
.include {header}
.include {netlist}
.include levels.spice
vsupply vdd    0      {{vdd}}
vctl    vctl_s 0      0.6
vstep   vctl_t vctl_s 0
rctl    vctl_t vctrl  1k
{oscillator(text)}
.option method=trap

.control
set num_threads=1
{TANK_COMMON_MODE}
alter eband3 gain = {band >> 3 & 1}
alter eband2 gain = {band >> 2 & 1}
alter eband1 gain = {band >> 1 & 1}
alter eband0 gain = {band & 1}
alter vstep pulse = [ 0 -0.01 2.4n 20p 20p 10n 20n ]
tran {OSC_STEP:.3e} 6n 0 {OSC_STEP:.3e}
meas tran qlow integ vctl#branch from=2.3n to=6n
echo "qlow = $&qlow"
destroy all
alter vstep pulse = [ 0 0.01 2.4n 20p 20p 10n 20n ]
tran {OSC_STEP:.3e} 6n 0 {OSC_STEP:.3e}
meas tran qhigh integ vctl#branch from=2.3n to=6n
echo "qhigh = $&qhigh"
.endc
.end
"""


# ------------------------------------------------------------------------------
# pump current tables
# ------------------------------------------------------------------------------

def pump_deck(header, netlist, text):
    pump = instance(text, "cp", "xcp", {
        "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "trim2": "t2", "trim1": "t1", "trim0": "t0",
        "hold": "hold", "iref_cp": "iref_cp", "vmid": "vmid", "out": "out", "c1": "c1", "vdd": "vdd", "vss": "0"},
        level=("pll_core", "xcp"))
    return f"""model fit: pump currents against the pump output
.include {header}
.include {netlist}
vsupply vdd    0      {{vdd}}
{bias(text, ("iref_cp",))}
{pump}
eup   ups   0 vdd 0 0
eupb  upbs  0 vdd 0 1
edn   dns   0 vdd 0 0
ednb  dnbs  0 vdd 0 1
et0   t0s   0 vdd 0 0
et1   t1s   0 vdd 0 0
et2   t2s   0 vdd 0 0
rup   ups   up   1k
rupb  upbs  upb  1k
rdn   dns   dn   1k
rdnb  dnbs  dnb  1k
rt0   t0s   t0   1k
rt1   t1s   t1   1k
rt2   t2s   t2   1k
rhold hold  0    1k
vout  out   0    0.6
vc1   c1    out  0

.csparam vddc={{vdd}}

.control
set num_threads=1
let code = 0
while code lt 8
  alter et0 gain = code - 2*floor(code/2)
  alter et1 gain = floor(code/2) - 2*floor(code/4)
  alter et2 gain = floor(code/4)
  alter eup gain = 1
  alter eupb gain = 0
  dc vout 0 $&vddc {VOUT_STEP}
  let line = 0
  while line lt length(v(out))
    let vnow = v(out)[line]
    let inow = i(vout)[line]
    echo "pump up $&code $&vnow $&inow"
    let line = line + 1
  end
  destroy all
  alter eup gain = 0
  alter eupb gain = 1
  alter edn gain = 1
  alter ednb gain = 0
  dc vout 0 $&vddc {VOUT_STEP}
  let line = 0
  while line lt length(v(out))
    let vnow = v(out)[line]
    let inow = -i(vout)[line]
    echo "pump dn $&code $&vnow $&inow"
    let line = line + 1
  end
  destroy all
  alter edn gain = 0
  alter ednb gain = 1
  let code = code + 1
end
echo "pump_codes = $&code"
.endc
.end
"""


def pump_tables(log, vdd):
    found = re.findall(r"(?m)^pump\s+(up|dn)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", log)
    count = int(round(vdd / VOUT_STEP)) + 1
    tables = {"up": [[] for _ in range(8)], "dn": [[] for _ in range(8)]}
    grid = []
    for side, code, vout, current in found:
        try:
            tables[side][int(float(code))].append((float(vout), float(current)))
        except ValueError:
            raise FitError(f"garbled pump line: {side} {code} {vout} {current}") from None
    result = {}
    for side, rows in tables.items():
        result[side] = []
        for code, row in enumerate(rows):
            if len(row) < count - 1:
                raise FitError(f"pump {side} code {code} gave {len(row)} points")
            grid = [point[0] for point in row]
            currents = [point[1] for point in row]
            if max(currents) <= 0:
                raise FitError(f"pump {side} code {code} gives no current")
            result[side].append([max(value, 0.0) for value in currents])
    return [round(value, 6) for value in grid], result["up"], result["dn"]


# ------------------------------------------------------------------------------
# pump output capacitance
# ------------------------------------------------------------------------------

def pump_output_deck(header, netlist, text):
    """Capacitance that the idle pump puts on its output, both halves steered to the dummy node."""
    pump = instance(text, "cp", "xcp", {
        "up": "0", "upb": "vdd", "dn": "0", "dnb": "vdd", "trim2": "vdd", "trim1": "0", "trim0": "0",
        "hold": "0", "iref_cp": "iref_cp", "vmid": "vmid", "out": "out", "c1": "c1", "vdd": "vdd", "vss": "0"},
        level=("pll_core", "xcp"))
    omega = 2 * numpy.pi * PUMP_FREQ
    return f"""model fit: pump output capacitance
.include {header}
.include {netlist}
vsupply vdd    0      {{vdd}}
{bias(text, ("iref_cp",))}
{pump}
vout  out   0    dc 0.6 ac 1
vc1   c1    0    0.6

.control
set num_threads=1
ac lin 1 {PUMP_FREQ:.4e} {PUMP_FREQ:.4e}
let pump_output = -imag(i(vout))/{omega:.6e}
echo "pump_output = $&pump_output"
.endc
.end
"""


def node_capacitances(elements, varactor, pump_output):
    """C1, C2 and C3 as the loop loads them: each with its wire, the pump's own output on C2
    and the oscillator's control node on C3."""
    return (elements["c1"] + WIRE_BETWEEN, elements["c2"] + WIRE_BETWEEN + pump_output,
            elements["c3"] + WIRE_BETWEEN + varactor)


# ------------------------------------------------------------------------------
# PFD reset delay
# ------------------------------------------------------------------------------

def pfd_deck(header, netlist, text):
    """Detector into the pump and filter; up pulse with the divider 0.5 ns early, dn pulse with it late."""
    connections = {"ref_in": "ref", "fdiv": "div", "hold": "hold", "count_clear": "clear", "up": "up", "upb": "upb",
                   "dn": "dn", "dnb": "dnb", "wide": "wide", "vdd": "vdd", "vss": "0"}
    detector = instance(text, "pfd", "xpfd", connections, level=("pll_core", "xpfd"))
    flags = ""
    if "wide" in ports(text, "pfd"):
        flags = f"rclear clear 0 1k\ncw_wide wide 0 {WIRE_BETWEEN:.4e}"
    pump = instance(text, "cp", "xcp", {
        "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "trim2": "vdd", "trim1": "0", "trim0": "0",
        "hold": "hold", "iref_cp": "iref_cp", "vmid": "vmid", "out": "out", "c1": "c1", "vdd": "vdd", "vss": "0"},
        level=("pll_core", "xcp"))
    filter_line = instance(text, "loop_filter", "xfilter", {"out": "out", "c1": "c1", "vctrl": "vctrl", "vss": "0"},
                           level=("pll_core", "xfilter"))
    return f"""model fit: PFD reset delay
.include {header}
.include {netlist}
vsupply vdd  0    {{vdd}}
{bias(text, ("iref_cp",))}
vref  refs  0 pulse(0 {{vdd}} 10n 30p 30p 2.47n 5n)
vdiv  divs  0 pwl(0 0 9.5n 0 9.53n {{vdd}} 12n {{vdd}} 12.03n 0 15n 0 15.03n {{vdd}} 17.5n {{vdd}} 17.53n 0
+ 20.5n 0 20.53n {{vdd}} 22.5n {{vdd}} 22.53n 0 25.5n 0 25.53n {{vdd}} 27.5n {{vdd}} 27.53n 0)
rref  refs  ref  100
rdiv  divs  div  100
vhold holds 0 pwl(0 {{vdd}} 5.2n {{vdd}} 5.23n 0)
rhold holds hold 100
{flags}
{detector}
{pump}
{filter_line}
cvar  vctrl 0 0.27p
cw_up   up   0 {WIRE_BETWEEN:.4e}
cw_upb  upb  0 {WIRE_BETWEEN:.4e}
cw_dn   dn   0 {WIRE_BETWEEN:.4e}
cw_dnb  dnb  0 {WIRE_BETWEEN:.4e}
cw_out  out  0 {WIRE_BETWEEN:.4e}
cw_c1   c1   0 {WIRE_BETWEEN:.4e}
.ic v(out)=0.6 v(c1)=0.6 v(vctrl)=0.6
.option method=trap
.tran 5p 22n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata fit_pfd.txt v(up) v(dn)
let pfd_points = length(time)
echo "pfd_points = $&pfd_points"
.endc
.end
"""


# ------------------------------------------------------------------------------
# divider delay
# ------------------------------------------------------------------------------

def divider_deck(header, netlist, text, band):
    """Oscillator near 4 GHz into the whole divider at ratio 20; fi to fo2 and fo2 to fdiv."""
    vco = instance(text, "vco", "xvco", {
        "vctrl": "vctrl", "band3": "band3", "band2": "band2", "band1": "band1", "band0": "band0",
        "out_p": "out_p", "out_n": "out_n", "ibias_vco": "ibias_vco", "ibias_buf": "ibias_buf", "vdd": "vdd", "vss": "0"},
        level=("pll_core", "xvco"))
    divider = instance(text, "divider", "xdivider", {
        "out_p": "out_p", "out_n": "out_n", "p3": "0", "p2": "vdd", "p1": "0", "p0": "0", "align": "align",
        "fdiv": "fdiv", "fo2": "fo2", "ibias_cml1": "ibias_cml1", "ibias_cml2": "ibias_cml2",
        "ibias_c2c": "ibias_c2c", "vdd": "vdd", "vss": "0"}, level=("pll_core", "xdivider"))
    bits = "\n".join(f"vband{bit} band{bit} 0 {{{(band >> bit) & 1}*vdd}}" for bit in range(4))
    return f"""model fit: divider delay
.include {header}
.include {netlist}
.include levels.spice
vsupply vdd    0      {{vdd}}
vctl    vctrl  0      0.6
{bits}
* Cells 1 and 2 drop an fo2 pulse near 5 ns at slow while they settle, so align is released at 10 ns.
valign  aligns 0      pwl(0 {{vdd}} 10n {{vdd}} 10.03n 0)
ralign  aligns align  1k
{bias(text, ("ibias_vco", "ibias_buf", "ibias_cml1", "ibias_cml2", "ibias_c2c"))}
{vco}
{divider}
cl_out_p out_p 0 {LOAD_OUT + WIRE_BETWEEN:.4e}
cl_out_n out_n 0 {LOAD_OUT + WIRE_BETWEEN:.4e}
cl_fdiv  fdiv  0 {WIRE_BETWEEN:.4e}
.param vcm=1.0
.ic v(xvco.tank_p)={{vcm+0.016}} v(xvco.tank_n)={{vcm-0.016}}
.option method=trap
.tran {OSC_STEP:.3e} 22n 0 {OSC_STEP:.3e}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{TANK_COMMON_MODE}
run
let vdiff = v(out_p) - v(out_n)
wrdata fit_divider.txt vdiff v(fo2) v(fdiv)
let divider_points = length(time)
echo "divider_points = $&divider_points"
.endc
.end
"""


# ------------------------------------------------------------------------------
# loop filter elements
# ------------------------------------------------------------------------------

def filter_deck(header, netlist, text):
    """R1 and R3 by DC, C1, C2 and C3 by their susceptance at 1 MHz with the other ports grounded."""
    filters = []
    for name, drive in (("dc", ("a1", "0", "0")), ("c1", ("0", "a1", "0")), ("c2", ("a1", "0", "0")),
                        ("c3", ("0", "0", "a1"))):
        out, c1, vctrl = (f"{node}_{name}" if node == "a1" else node for node in drive)
        filters.append(instance(text, "loop_filter", f"xf_{name}", {"out": f"out_{name}", "c1": f"c1_{name}",
                                                                       "vctrl": f"vctrl_{name}", "vss": "0"},
                                level=("pll_core", "xfilter")))
        for port, node in (("out", out), ("c1", c1), ("vctrl", vctrl)):
            filters.append(f"v{port}_{name} {port}_{name} 0 dc {1 if node != '0' and name == 'dc' else 0} "
                           f"ac {1 if node != '0' and name != 'dc' else 0}")
    body = "\n".join(filters)
    omega = 2 * numpy.pi * FILTER_FREQ
    return f"""model fit: loop filter elements
.include {header}
.include {netlist}
{body}

.control
set num_threads=1
op
let r1 = 1/i(vc1_dc)
let r3 = 1/i(vvctrl_dc)
echo "r1 = $&r1"
echo "r3 = $&r3"
ac lin 1 {FILTER_FREQ:.4e} {FILTER_FREQ:.4e}
let c1 = -imag(i(vc1_c1))/{omega:.6e}
let c2 = -imag(i(vout_c2))/{omega:.6e}
let c3 = -imag(i(vvctrl_c3))/{omega:.6e}
echo "c1 = $&c1"
echo "c2 = $&c2"
echo "c3 = $&c3"
.endc
.end
"""


# ------------------------------------------------------------------------------
# waveforms
# ------------------------------------------------------------------------------

def table(path, columns):
    """wrdata file with its vector names; a missing file, column or row fails."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise FitError(f"{Path(path).name} was not written: {error}") from None
    names = lines[0].split()
    missing = [name for name in ["time"] + columns if name not in names]
    if missing:
        raise FitError(f"{Path(path).name} lacks {', '.join(missing)}")
    try:
        rows = numpy.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise FitError(f"{Path(path).name} holds a garbled row") from None
    if rows.ndim != 2 or len(rows) < 10:
        raise FitError(f"{Path(path).name} holds too few rows")
    return {name: rows[:, names.index(name)] for name in ["time"] + columns}


def crossings(time, values, level, rising=True):
    """Times at which values cross level, rising or falling, by linear interpolation."""
    above = values > level
    index = numpy.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def reset_widths(path, vdd):
    """Widths of the first up pulse after 9 ns and the first dn pulse after 19 ns."""
    waves = table(path, ["v(up)", "v(dn)"])
    widths = []
    for name, after in (("v(up)", 9e-9), ("v(dn)", 19e-9)):
        rises = crossings(waves["time"], waves[name], vdd / 2, True)
        falls = crossings(waves["time"], waves[name], vdd / 2, False)
        rises = rises[rises > after]
        if len(rises) == 0:
            raise FitError(f"no {name} pulse after {after * 1e9:g} ns")
        falls = falls[falls > rises[0]]
        if len(falls) == 0:
            raise FitError(f"the {name} pulse never ends")
        widths.append(falls[0] - rises[0])
    return widths


def divider_delay(path, vdd):
    """fi rising crossing to fo2 rising edge, plus fo2 to fdiv, at the second fdiv edge after align."""
    waves = table(path, ["vdiff", "v(fo2)", "v(fdiv)"])
    time = waves["time"]
    fdiv = crossings(time, waves["v(fdiv)"], vdd / 2)
    fdiv = fdiv[fdiv > 10.1e-9]
    if len(fdiv) < 2:
        raise FitError(f"the divider gave {len(fdiv)} output edges after align")
    fo2 = crossings(time, waves["v(fo2)"], vdd / 2)
    fi = crossings(time, waves["vdiff"], 0.0)
    clocking = fo2[fo2 < fdiv[1]]
    if len(clocking) == 0:
        raise FitError("no fo2 edge before the divider edge")
    source = fi[fi < clocking[-1]]
    if len(source) == 0:
        raise FitError("no oscillator edge before the fo2 edge")
    period = numpy.diff(fdiv).mean()
    return fdiv[1] - clocking[-1], clocking[-1] - source[-1], period


# ------------------------------------------------------------------------------
# whole fit
# ------------------------------------------------------------------------------

def measure(header, netlist, folder, corner, vdd):
    """Every block measured at this corner; returns the parameters and the side figures."""
    folder = Path(folder)
    header, netlist = str(Path(header).resolve()), str(Path(netlist).resolve())
    levels = level("vco") + "\n" + level("divider")
    (folder / "levels.spice").write_text(levels)
    text = netlist_text(netlist) + "\n" + levels

    # oscillator
    def bands(worker):
        codes = range(worker, 16, BAND_WORKERS)
        return ngspice(folder, f"fit_bands{worker}", band_deck(header, netlist, text, codes))

    # pump, detector and filter, which need no band, beside the band curves
    def pump():
        vout, icp_up, icp_dn = pump_tables(ngspice(folder, "fit_pump", pump_deck(header, netlist, text)), vdd)
        pump_output = figures(ngspice(folder, "fit_pump_output", pump_output_deck(header, netlist, text)),
                              ["pump_output"])["pump_output"]
        if not 0 < pump_output < 2e-12:
            raise FitError(f"pump output capacitance {pump_output:g} F is out of any sense")
        return vout, icp_up, icp_dn, pump_output

    def detector():
        ngspice(folder, "fit_pfd", pfd_deck(header, netlist, text))
        return reset_widths(folder / "fit_pfd.txt", vdd)

    def loop_filter():
        elements = figures(ngspice(folder, "fit_filter", filter_deck(header, netlist, text)), ["r1", "r3", "c1", "c2", "c3"])
        for name, value in elements.items():
            if not value > 0:
                raise FitError(f"filter element {name} measured {value:g}")
        return elements

    with concurrent.futures.ThreadPoolExecutor(max_workers=BAND_WORKERS + 3) as pool:
        curves = [pool.submit(bands, worker) for worker in range(BAND_WORKERS)]
        pumped, detected, filtered = pool.submit(pump), pool.submit(detector), pool.submit(loop_filter)
        band_hz = band_curves("\n".join(curve.result() for curve in curves))
        mid = VCTRL_GRID.index(0.6)
        band = min(range(16), key=lambda code: abs(band_hz[code][mid] - 4.0e9))

        # varactor and divider at the band nearest 4.0 GHz
        def varactor_node():
            charges = figures(ngspice(folder, "fit_varactor", varactor_deck(header, netlist, text, band)), ["qlow", "qhigh"])
            return (charges["qlow"] - charges["qhigh"]) / 0.02

        def divider():
            ngspice(folder, "fit_divider", divider_deck(header, netlist, text, band))
            return divider_delay(folder / "fit_divider.txt", vdd)

        varied, divided = pool.submit(varactor_node), pool.submit(divider)
        vout, icp_up, icp_dn, pump_output = pumped.result()
        reset_up, reset_dn = detected.result()
        elements = filtered.result()
        varactor = varied.result()
        retime, chain, period = divided.result()
    if not 0 < varactor < 2e-12:
        raise FitError(f"control node capacitance {varactor:g} F is out of any sense")
    cycles = period * band_hz[band][mid]
    if abs(cycles - CHECK_RATIO) > 0.5:
        raise FitError(f"the divider period is {cycles:.2f} oscillator cycles at ratio {CHECK_RATIO}")

    c1, c2, c3 = node_capacitances(elements, varactor, pump_output)
    record = {"varactor_node_pf": varactor * 1e12, "pump_output_pf": pump_output * 1e12, "divider_retime_ps": retime * 1e12,
              "divider_chain_ps": chain * 1e12, "reset_up_ps": reset_up * 1e12, "reset_dn_ps": reset_dn * 1e12}
    parameters = Parameters(
        corner=corner, vdd=vdd, tref=5e-9, vmid=0.6, vctrl=list(VCTRL_GRID), band_hz=band_hz,
        vout=vout, icp_up=icp_up, icp_dn=icp_dn,
        reset_delay=0.5 * (reset_up + reset_dn), divider_delay=retime + chain,
        r1=elements["r1"], c1=c1, c2=c2, r3=elements["r3"], c3=c3)
    return parameters, record
