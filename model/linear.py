# ==============================================================================
# linear.py  open-loop gain, bandwidth and phase margin
# ==============================================================================

import math

import numpy
from scipy.optimize import brentq


def transimpedance(s, r1, c1, c2, r3, c3):
    """Pump current to vctrl through R1-C1, C2 and the R3-C3 ripple pole."""
    admittance = s * c2 + s * c1 / (1 + s * r1 * c1) + s * c3 / (1 + s * r3 * c3)
    return 1 / (admittance * (1 + s * r3 * c3))


def open_loop(frequency, icp, kvco, ratio, filter_values, tref=0.0, divider_delay=0.0):
    """G(j 2 pi f), with Kvco in Hz/V so that the phases are in cycles."""
    s = 2j * math.pi * numpy.asarray(frequency, dtype=float)
    delay = numpy.exp(-s * (tref / 2 + divider_delay))
    return icp * kvco * transimpedance(s, *filter_values) * delay / (ratio * s)


def phase_deg(frequency, icp, kvco, ratio, filter_values, tref=0.0, divider_delay=0.0):
    """arg G in degrees, unwrapped: two integrators, the filter's poles and zero, the delays."""
    s = 2j * math.pi * frequency
    shaped = numpy.angle(transimpedance(s, *filter_values) * s, deg=True)
    return shaped - 180.0 - math.degrees(2 * math.pi * frequency * (tref / 2 + divider_delay))


def crossover(icp, kvco, ratio, filter_values, tref=0.0, divider_delay=0.0):
    """Unity-gain frequency fc and phase margin in degrees."""
    if not icp > 0 or not kvco > 0:
        raise ValueError(f"the loop has no gain (Icp {icp}, Kvco {kvco})")
    magnitude = lambda f: math.log(abs(open_loop(f, icp, kvco, ratio, filter_values, tref, divider_delay)))
    low, high = 1e3, 1e10
    if magnitude(low) < 0 or magnitude(high) > 0:
        raise ValueError("the open-loop gain does not cross unity between 1 kHz and 10 GHz")
    grid = numpy.logspace(3, 10, 141)
    levels = [magnitude(f) for f in grid]
    index = next(k for k in range(len(grid) - 1) if levels[k] >= 0 > levels[k + 1])
    fc = brentq(magnitude, grid[index], grid[index + 1], xtol=1e-3, rtol=1e-12)
    margin = 180.0 + phase_deg(fc, icp, kvco, ratio, filter_values, tref, divider_delay)
    return fc, margin
