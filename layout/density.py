# ==============================================================================
# density.py  DC current limits of the kit's wires and vias
# ==============================================================================

import math
import os
from pathlib import Path

# The kit's technology LEF gives each via layer "DCCURRENTDENSITY AVERAGE 0.4"
# with no cut area. The LEF format reads that number in mA per um2, which is
# 14 uA for a 0.19 um cut. The kit's process specification (section 2.15,
# JMAXVIA1 to JMAXVIA4) gives the same 0.4 in mA per via, and that reading is
# taken here: a via of n cuts carries 0.4 n mA. Routing layers are read in mA
# per um of width, the unit of both documents.
VIA_READING = "mA a cut (process specification 2.15, JMAXVIA1 to JMAXVIA4), not the LEF's mA per um2"
LEF_PATH = Path("platforms") / "ihp-sg13g2" / "lef" / "sg13g2_tech.lef"


class DensityError(Exception):
    pass


def kit_lef():
    if "FLOW_HOME" not in os.environ:
        raise DensityError("FLOW_HOME is not set, so the kit's technology LEF cannot be found")
    return Path(os.environ["FLOW_HOME"]) / LEF_PATH


def read_limits(path):
    """Layer name to (type, value, the LEF line that gives the value)."""
    path = Path(path)
    if not path.is_file():
        raise DensityError(f"{path}: no such LEF")
    limits, layer, kind = {}, None, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#")[0].replace(";", " ").split()
        if not words:
            continue
        if words[0] == "LAYER" and len(words) == 2:
            layer, kind = words[1], None
        elif layer and words[0] == "TYPE" and len(words) == 2:
            kind = words[1]
        elif layer and words[:2] == ["DCCURRENTDENSITY", "AVERAGE"]:
            if len(words) != 3 or kind not in ("ROUTING", "CUT"):
                raise DensityError(f"{path.name}:{number}: unreadable current density of {layer}")
            limits[layer] = (kind, float(words[2]), f"{path.name}:{number}: {line.strip()}")
        elif layer and words == ["END", layer]:
            layer = None
    if not limits:
        raise DensityError(f"{path}: no DCCURRENTDENSITY entry")
    return limits


def limit(limits, layer, width=None, cuts=None):
    """Largest DC current in mA of a wire of that width, or of a via of that many cuts."""
    if layer not in limits:
        raise DensityError(f"no current density for layer {layer}")
    kind, value, _ = limits[layer]
    if kind == "ROUTING":
        if width is None or cuts is not None or not width > 0:
            raise DensityError(f"{layer} is a wire and needs a width")
        return value * width
    if cuts is None or width is not None or int(cuts) != cuts or cuts < 1:
        raise DensityError(f"{layer} is a via and needs a whole number of cuts")
    return value * cuts


def ratio(limits, layer, current, width=None, cuts=None):
    if not current >= 0:
        raise DensityError(f"{layer}: current {current} mA")
    return current / limit(limits, layer, width, cuts)


def width_for(limits, layer, current, least):
    """Least width on a 10 nm grid that carries the current, at least the given one."""
    return max(least, math.ceil(round(current / limit(limits, layer, width=1.0) * 100, 6)) / 100)


def cuts_for(limits, layer, current):
    return max(1, math.ceil(round(current / limit(limits, layer, cuts=1), 6)))


def worst(limits, items):
    """The item of highest ratio, each item (layer, current, width, cuts, name)."""
    if not items:
        raise DensityError("nothing to judge")
    best = None
    for layer, current, width, cuts, name in items:
        value = ratio(limits, layer, current, width, cuts)
        if best is None or value > best[0]:
            best = (value, layer, current, width, cuts, name)
    return best


def stripe_share(finger, runs):
    """Share of a stripe's current on its Metal1 where cuts along it leave the given runs uncovered.

    The channel feeds a stripe evenly along its finger, so the Metal1 of a run
    carries at most what that run gathers before the next cut."""
    if not finger > 0 or not runs or min(runs) < -1e-9 or max(runs) > finger + 1e-9:
        raise DensityError(f"runs {runs} do not fit a finger of {finger} um")
    return max(runs) / finger
