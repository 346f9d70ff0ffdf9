# ==============================================================================
# loop.py  edge-by-edge simulation of the locked loop
# ==============================================================================

import bisect
import math
from dataclasses import dataclass

import numpy
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

WIDE_PULSE   = 1e-9        # PFD flag threshold
CHARGE_SPAN  = 200e-12     # longest compare taken whole from the charge curve
HOLD_TAU     = 10e-9       # pump in hold, within 1% of vmid after 50 ns
STEP_QUIET   = 50e-12      # substep with the pump off
STEP_PULSE   = 10e-12      # substep with up or dn on
STEP_HOLD    = 0.5e-9      # substep in hold, where the filter is solved in closed form
FINE_GRID    = 1e-3        # band curve resampling
FO2_PER_REF  = 5           # fo2 edges a reference period at lock
EVENT_TOLERANCE = 1e-16    # events closer than this are taken together


@dataclass
class Period:
    fo2_edges: int
    wide: bool
    phase_error: float
    vctrl: float
    frequency: float


# ------------------------------------------------------------------------------
# oscillator band curves
# ------------------------------------------------------------------------------

class Oscillator:
    """Band curves resampled on a fine grid, extended linearly past the measured window."""

    def __init__(self, parameters):
        grid = numpy.asarray(parameters.vctrl, dtype=float)
        self.start = grid[0]
        self.count = int(round((grid[-1] - grid[0]) / FINE_GRID))
        self.step = (grid[-1] - grid[0]) / self.count
        fine = self.start + self.step * numpy.arange(self.count + 1)
        self.curves, self.slopes = [], []
        for band in parameters.band_hz:
            curve = PchipInterpolator(grid, numpy.asarray(band, dtype=float))
            self.curves.append(curve(fine).tolist())
            self.slopes.append(curve.derivative()(fine).tolist())

    def frequency(self, band, vctrl):
        curve = self.curves[band]
        position = (vctrl - self.start) / self.step
        if position <= 0:
            return max(curve[0] + self.slopes[band][0] * (vctrl - self.start), 1e6)
        if position >= self.count:
            return max(curve[-1] + self.slopes[band][-1] * (position - self.count) * self.step, 1e6)
        index = int(position)
        fraction = position - index
        return curve[index] + (curve[index + 1] - curve[index]) * fraction

    def kvco(self, band, vctrl):
        """Local slope in Hz/V, held at its end value outside the measured window."""
        position = min(max((vctrl - self.start) / self.step, 0.0), float(self.count))
        index = min(int(position), self.count - 1)
        fraction = position - index
        slopes = self.slopes[band]
        return slopes[index] + (slopes[index + 1] - slopes[index]) * fraction

    def voltage(self, band, frequency, low=-0.5, high=1.7):
        """vctrl at which a band reaches a frequency, on the extended curve."""
        error = lambda vctrl: self.frequency(band, vctrl) - frequency
        if error(low) * error(high) > 0:
            raise ValueError(f"band {band} never reaches {frequency / 1e9:.4f} GHz")
        return brentq(error, low, high, xtol=1e-7)


# ------------------------------------------------------------------------------
# pump current tables
# ------------------------------------------------------------------------------

class Pump:
    def __init__(self, parameters):
        self.vout = list(map(float, parameters.vout))
        self.up = [list(map(float, row)) for row in parameters.icp_up]
        self.dn = [list(map(float, row)) for row in parameters.icp_dn]

    def lookup(self, table, vout):
        grid = self.vout
        if vout <= grid[0]:
            return table[0]
        if vout >= grid[-1]:
            return table[-1]
        index = bisect.bisect_right(grid, vout) - 1
        fraction = (vout - grid[index]) / (grid[index + 1] - grid[index])
        return table[index] + (table[index + 1] - table[index]) * fraction

    def current(self, trim, up, dn, vout):
        """Net current into the pump output, A."""
        total = 0.0
        if up:
            total += self.lookup(self.up[trim], vout)
        if dn:
            total -= self.lookup(self.dn[trim], vout)
        return total

    def icp(self, trim, vout):
        return 0.5 * (self.lookup(self.up[trim], vout) + self.lookup(self.dn[trim], vout))


# ------------------------------------------------------------------------------
# charge per compare
# ------------------------------------------------------------------------------

class Charge:
    """Q(dt) measured on the PFD, pump and filter with c1 held at a lock voltage.

    Each compare takes the curve measured nearest the present c1, then at the nearest trim, so a
    lock point always uses its own curve. Another trim scales that curve by the ratio of the two
    codes' DC currents at its lock voltage, and the same ratio carries the slope S to every code
    for the linear figures and the trim table, which keeps the gain monotonic in the code.
    """

    def __init__(self, parameters, pump):
        self.pump = pump
        self.curves = list(zip(parameters.charge_trims, parameters.charge_vlock, parameters.charge_errors,
                               parameters.charge_values, parameters.charge_slope))

    def select(self, trim, voltage):
        if not self.curves:
            raise ValueError("the parameters hold no measured charge curve")
        return min(self.curves, key=lambda curve: (abs(curve[1] - voltage), abs(curve[0] - trim), curve[1], curve[0]))

    def scale(self, trim, curve):
        return self.pump.icp(trim, curve[1]) / self.pump.icp(curve[0], curve[1])

    def reach(self, trim, voltage, sign):
        """Hand-over error: CHARGE_SPAN, or the end of the curve if it is shorter."""
        errors = self.select(trim, voltage)[2]
        return min(CHARGE_SPAN, errors[-1]) if sign > 0 else -min(CHARGE_SPAN, -errors[0])

    def delivered(self, trim, error, voltage):
        """Charge into the pump output for one compare, C; error > 0 when the divider is late."""
        curve = self.select(trim, voltage)
        errors, values = curve[2], curve[3]
        index = min(max(bisect.bisect_right(errors, error) - 1, 0), len(errors) - 2)
        fraction = (error - errors[index]) / (errors[index + 1] - errors[index])
        return (values[index] + (values[index + 1] - values[index]) * fraction) * self.scale(trim, curve)

    def slope(self, trim, vctrl):
        """Loop gain in A: the measured S carried to this code's DC current at vctrl."""
        curve = self.select(trim, vctrl)
        return curve[4] * self.pump.icp(trim, vctrl) / self.pump.icp(curve[0], curve[1])


# ------------------------------------------------------------------------------
# loop filter, solved exactly between current changes
# ------------------------------------------------------------------------------

class Filter:
    """State x = (v_c1, v_out, v_ctrl), dx/dt = A x + b i, kept in modal coordinates."""

    def __init__(self, r1, c1, c2, r3, c3, voltages):
        if min(r1, c1, c2, r3, c3) <= 0:
            raise ValueError("every filter element must be positive")
        self.capacitances = (c1, c2, c3)
        matrix = numpy.array([
            [-1 / (r1 * c1),  1 / (r1 * c1),                 0.0],
            [ 1 / (r1 * c2), -1 / (r1 * c2) - 1 / (r3 * c2),  1 / (r3 * c2)],
            [ 0.0,            1 / (r3 * c3),                -1 / (r3 * c3)],
        ])
        eigenvalues, vectors = numpy.linalg.eig(matrix)
        self.rates = eigenvalues.real.tolist()
        self.vectors = vectors.real
        self.inverse = numpy.linalg.inv(self.vectors)
        self.drive = (self.inverse @ numpy.array([0.0, 1 / c2, 0.0])).tolist()
        self.rows = self.vectors.tolist()
        self.set(voltages)

    def set(self, voltages):
        self.modes = (self.inverse @ numpy.asarray(voltages, dtype=float)).tolist()

    def voltages(self):
        return [sum(row[k] * self.modes[k] for k in range(3)) for row in self.rows]

    def node(self, index):
        row = self.rows[index]
        modes = self.modes
        return row[0] * modes[0] + row[1] * modes[1] + row[2] * modes[2]

    def step(self, duration, current):
        """Advance by duration with a constant current into the pump output."""
        modes = self.modes
        for k in range(3):
            rate = self.rates[k]
            product = rate * duration
            if abs(product) < 1e-9:
                decay, forced = 1.0, duration
            else:
                decay = math.exp(product)
                forced = (decay - 1.0) / rate
            modes[k] = modes[k] * decay + self.drive[k] * current * forced

    def inject(self, charge):
        """Charge placed on the pump output at once."""
        for k in range(3):
            self.modes[k] += self.drive[k] * charge

    def hold(self, duration, vmid, r3, c3):
        """Pump output and C1 driven to vmid, vctrl following through R3 and C3."""
        v_c1, v_out, v_ctrl = self.voltages()
        decay = math.exp(-duration / HOLD_TAU)
        tau3 = r3 * c3
        drive = v_out - vmid
        gain = drive * HOLD_TAU / (HOLD_TAU - tau3)
        v_ctrl = vmid + gain * decay + (v_ctrl - vmid - gain) * math.exp(-duration / tau3)
        self.set([vmid + (v_c1 - vmid) * decay, vmid + drive * decay, v_ctrl])

    def charge(self):
        return sum(c * v for c, v in zip(self.capacitances, self.voltages()))


# ------------------------------------------------------------------------------
# loop
# ------------------------------------------------------------------------------

class Loop:
    def __init__(self, parameters, band, ratio, trim, vctrl=None):
        self.parameters = parameters
        self.oscillator = Oscillator(parameters)
        self.pump = Pump(parameters)
        self.charge = Charge(parameters, self.pump)
        start = parameters.vmid if vctrl is None else vctrl
        self.filter = Filter(parameters.r1, parameters.c1, parameters.c2, parameters.r3, parameters.c3,
                             [start, start, start])
        self.band, self.ratio, self.trim = band, ratio, trim
        self.time = 0.0
        self.reference = 0.0
        self.edge_index = 0
        self.phase = 0.0
        self.fo2_phase = 0.0

        # Start as if a divider edge had just left the divider, due at the first reference edge.
        frequency = self.oscillator.frequency(band, start)
        self.pending = [0.0]
        self.threshold = ratio - frequency * parameters.divider_delay

        self.up = self.dn = False
        self.up_since = self.dn_since = 0.0
        self.reset_at = None
        self.handover = None
        self.steering = False
        self.held = False
        self.aligned = False
        self.release = False
        self.wide = False
        self.compared = math.nan

    # ------------------------------------------------------------------ inputs

    def step_reference(self, delay):
        """Move every later reference edge by delay; an edge moved before the present is taken now."""
        self.reference += delay

    @property
    def vctrl(self):
        return self.filter.node(2)

    @property
    def frequency(self):
        return self.oscillator.frequency(self.band, self.vctrl)

    # ------------------------------------------------------------------ one period

    def advance(self, hold, align, band, ratio, trim):
        parameters = self.parameters
        begin = self.time
        end = begin + parameters.tref
        self.band, self.ratio, self.trim = band, ratio, trim
        self.wide = False
        self.compared = math.nan

        # align held, or released on this period's reference edge
        if align:
            self.aligned = True
            self.pending = []
            self.threshold = None
        elif self.aligned:
            self.aligned = False
            self.release = True

        # hold is released on the reference edge, which the PFD therefore misses
        releasing_hold = self.held and not hold
        if hold:
            self.held = True
            self.up = self.dn = False
            self.reset_at = None
            self.handover = None
            self.steering = False

        edges = []
        while self.edge_index * parameters.tref + self.reference < end:
            edges.append(max(self.edge_index * parameters.tref + self.reference, begin))
            self.edge_index += 1

        fo2_start = math.floor(self.fo2_phase)
        t = begin
        while end - t > EVENT_TOLERANCE:
            target = end
            if edges:
                target = min(target, edges[0])
            if self.pending:
                target = min(target, self.pending[0])
            if self.reset_at is not None:
                target = min(target, self.reset_at)
            if self.handover is not None:
                target = min(target, self.handover[0])

            # integrate to the next event
            while target - t > EVENT_TOLERANCE:
                if self.held:
                    length = min(target - t, STEP_HOLD)
                elif self.up or self.dn:
                    length = min(target - t, STEP_PULSE)
                else:
                    length = min(target - t, STEP_QUIET)
                self.integrate(t, length)
                t += length
                if self.pending and self.pending[0] < target:
                    target = max(self.pending[0], t)
            t = max(t, target)

            # events due now
            if edges and edges[0] <= t + EVENT_TOLERANCE:
                edges.pop(0)
                if self.release:
                    self.restart_divider()
                if releasing_hold:
                    self.held = False
                    releasing_hold = False
                elif not self.held:
                    self.reference_edge(t)
            while self.pending and self.pending[0] <= t + EVENT_TOLERANCE:
                self.pending.pop(0)
                if not self.held:
                    self.divider_edge(t)
            if self.handover is not None and self.handover[0] <= t + EVENT_TOLERANCE:
                self.hand_over()
            if self.reset_at is not None and self.reset_at <= t + EVENT_TOLERANCE:
                self.reset(t)

        for rising, since in ((self.up, self.up_since), (self.dn, self.dn_since)):
            if rising and end - since > WIDE_PULSE:
                self.wide = True
        self.time = end
        vctrl = float(self.vctrl)
        return Period(fo2_edges=math.floor(self.fo2_phase) - fo2_start, wide=self.wide,
                      phase_error=math.nan if hold else float(self.compared), vctrl=vctrl,
                      frequency=float(self.oscillator.frequency(band, vctrl)))

    # ------------------------------------------------------------------ pieces

    def integrate(self, t, length):
        parameters = self.parameters
        before = self.oscillator.frequency(self.band, self.filter.node(2))
        if self.held:
            self.filter.hold(length, parameters.vmid, parameters.r3, parameters.c3)
        else:
            current = self.pump.current(self.trim, self.up, self.dn, self.filter.node(1)) if self.steering else 0.0
            self.filter.step(length, current)
        after = self.oscillator.frequency(self.band, self.filter.node(2))
        advance = 0.5 * (before + after) * length
        start = self.phase
        self.phase += advance
        self.fo2_phase += advance * FO2_PER_REF / self.ratio
        if self.threshold is not None and self.phase >= self.threshold:
            crossing = t + length * (self.threshold - start) / advance
            self.pending.append(crossing + parameters.divider_delay)
            self.threshold += self.ratio

    def restart_divider(self):
        """Cells 3 and 4 leave their start state on the first fo2 edge after the release."""
        self.release = False
        to_edge = math.floor(self.fo2_phase) + 1 - self.fo2_phase
        self.threshold = self.phase + to_edge * self.ratio / FO2_PER_REF + self.ratio

    def reference_edge(self, t):
        if self.reset_at is not None or self.up:
            return
        self.up, self.up_since = True, t
        if self.dn:
            self.compare(t)
        else:
            self.open(t, 1)

    def divider_edge(self, t):
        if self.reset_at is not None or self.dn:
            return
        self.dn, self.dn_since = True, t
        if self.up:
            self.compare(t)
        else:
            self.open(t, -1)

    # A compare of up to CHARGE_SPAN puts its measured Q(dt) on the pump output at the second edge.
    # A longer one puts Q(+-CHARGE_SPAN) there when the first pulse reaches that width and then
    # integrates the table current against the pump output up to the second edge, so the charge
    # is continuous at the hand-over. The reset overlap is already in Q, so no current flows in it.

    def open(self, t, sign):
        error = self.charge.reach(self.trim, self.filter.node(0), sign)
        self.handover = (t + abs(error), error)

    def compare(self, t):
        if self.handover is not None:
            error = self.dn_since - self.up_since
            self.filter.inject(self.charge.delivered(self.trim, error, self.filter.node(0)))
        self.handover = None
        self.steering = False
        self.reset_at = t + self.parameters.reset_delay

    def hand_over(self):
        self.filter.inject(self.charge.delivered(self.trim, self.handover[1], self.filter.node(0)))
        self.handover = None
        self.steering = True

    def reset(self, t):
        if max(t - self.up_since, t - self.dn_since) > WIDE_PULSE:
            self.wide = True
        self.compared = self.dn_since - self.up_since
        self.up = self.dn = False
        self.reset_at = None
