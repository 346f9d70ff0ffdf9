# ==============================================================================
# plant.py  loop model and search counter around the controller
# ==============================================================================

import copy
from dataclasses import dataclass
from pathlib import Path

from model.loop import Loop, Oscillator
from model.parameters import Parameters

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

COUNTER_WRAP = 1024        # 10-bit count, count10 sticky above it
PERIODS_PER_CYCLE = 2      # reference periods a clk100 cycle
FO2_PER_REF = 5


def load_parameters(corner):
    """Fitted parameters of one corner; a missing or broken file raises."""
    return Parameters.load(CASES / f"params_{corner}.json")


def ratio_of(p):
    return 16 + 8 * ((p >> 3) & 1) + 4 * ((p >> 2) & 1) + 2 * ((p >> 1) & 1) + (p & 1)


# ------------------------------------------------------------------ band curves

def at_vmid(parameters):
    """Frequency of every band at vmid, from the model's own curves."""
    oscillator = Oscillator(parameters)
    return [oscillator.frequency(band, parameters.vmid) for band in range(16)]


def nearest_band(parameters, target):
    """Band whose frequency at vmid lies nearest the target."""
    errors = [abs(frequency - target) for frequency in at_vmid(parameters)]
    return min(range(16), key=errors.__getitem__)


def scaled(parameters, factor):
    """A copy with every band frequency multiplied by factor."""
    result = copy.deepcopy(parameters)
    result.band_hz = [[value * factor for value in curve] for curve in parameters.band_hz]
    return result


def capped(parameters, band):
    """A copy in which one band cannot tune above its frequency at vmid."""
    result = copy.deepcopy(parameters)
    ceiling = at_vmid(parameters)[band]
    result.band_hz[band] = [min(value, ceiling) for value in parameters.band_hz[band]]
    return result


# ------------------------------------------------------------------ search counter

class SearchCounter:
    """Ripple count of fo2 edges with a sticky overflow bit, cleared asynchronously."""

    def __init__(self):
        self.value = 0
        self.overflow = False

    def clear(self):
        self.value = 0
        self.overflow = False

    def add(self, edges):
        self.value += edges
        if self.value >= COUNTER_WRAP:
            self.overflow = True
            self.value %= COUNTER_WRAP

    @property
    def count(self):
        return (COUNTER_WRAP if self.overflow else 0) | self.value


# ------------------------------------------------------------------ plant

@dataclass
class Outputs:
    hold: bool
    align: bool
    band: int
    p: int
    trim: int
    count_enable: bool
    count_clear: bool


class Plant:
    """Two reference periods of the loop model for every clk100 cycle."""

    def __init__(self, parameters, band=8, ratio=20, trim=4):
        self.parameters = parameters
        self.loop = Loop(parameters, band, ratio, trim)
        self.counter = SearchCounter()
        self.wide = False
        self.band_offset = 0
        self.period = None

    @property
    def target(self):
        return self.loop.ratio / self.parameters.tref

    def cycle(self, outputs):
        ratio = ratio_of(outputs.p)
        band = min(max(outputs.band + self.band_offset, 0), 15)
        edges, wide = 0, False
        for _ in range(PERIODS_PER_CYCLE):
            self.period = self.loop.advance(outputs.hold, outputs.align, band, ratio, outputs.trim)
            edges += self.period.fo2_edges
            wide = wide or self.period.wide

        # the PFD flag and the count share count_clear
        if outputs.count_clear:
            self.counter.clear()
            self.wide = False
        else:
            if outputs.count_enable:
                self.counter.add(edges)
            self.wide = self.wide or wide
        return self.counter.count, self.wide
