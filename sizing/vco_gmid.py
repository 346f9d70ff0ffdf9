# ==============================================================================
# vco_gmid.py  gm/ID tables and sizes of the oscillator devices
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice

FOLDER = spice.ROOT / "build" / "vco" / "gmid"
LENGTHS = ["0.13u", "0.5u"]
WIDTH = 10e-6

# device, length, drain current (A), gm/ID target (1/V)
DEVICES = [
    ("core pair",   "0.13u", 2e-3, 10),
    ("core tail",   "0.5u",  4e-3, 8),
    ("buffer pair", "0.13u", 1e-3, 12),
    ("buffer tail", "0.5u",  2e-3, 12),
]


# rppd bars: name, resistance (ohm), width (m)
RESISTORS = [
    ("centre-tap feed",      50.0,   30e-6),
    ("plate divider top",    20e3,   0.5e-6),
    ("plate divider bottom", 47e3,   0.5e-6),
    ("varactor bias lift",   3.94e3, 0.5e-6),
]
SHEET = 260.0       # ohm/sq, typical
END = 35e-6         # ohm m at each end


# ------------------------------------------------------------------ sweep

def sweep(length, corner="tt"):
    """(vgs, gm/ID, ID per um) of a 10 um sg13_lv_nmos at vds 0.5 V."""
    deck = f"""gm/ID sweep
{spice.header(corner)}
vd d 0 0.5
vg g 0 0.6
xm d g 0 0 sg13_lv_nmos w={WIDTH} l={length} ng=4
.control
dc vg 0.2 1.0 0.01
let id = -i(vd)
let gm = deriv(id, v(g))
wrdata table id gm
.endc
.end
"""
    spice.run(deck, FOLDER, f"sweep_{length}")
    rows = []
    for line in (FOLDER / "table").read_text().splitlines()[1:-1]:
        vgs, current, _, gm = map(float, line.split()[:4])
        rows.append((vgs, gm / current, current / (WIDTH * 1e6)))
    (FOLDER / f"gmid_{length}.txt").write_text(
        "vgs_v gm_id density_a_per_um\n" + "\n".join(f"{v:.3f} {g:.2f} {d:.3e}" for v, g, d in rows) + "\n")
    return rows


def density_at(rows, gmid):
    """Current density (A/um) where gm/ID first falls to the target."""
    for _, ratio, density in rows:
        if ratio <= gmid:
            return density
    raise ValueError(f"gm/ID {gmid} not reached")


# ------------------------------------------------------------------ sizes

def rppd_length(ohms, width):
    """Length (m) of an rppd bar of the given width that gives ohms at typical."""
    return (ohms - 2 * END / width) * width / SHEET


def main():
    tables = {length: sweep(length) for length in LENGTHS}
    for name, length, current, gmid in DEVICES:
        width = current / density_at(tables[length], gmid)
        print(f"{name:12s} L {length:6s} ID {current * 1e3:4.1f} mA  gm/ID {gmid:2d}  W {width:6.1f} um")
    for name, ohms, width in RESISTORS:
        print(f"{name:20s} {ohms:8.0f} ohm  W {width * 1e6:4.1f} um  L {rppd_length(ohms, width) * 1e6:5.1f} um")


if __name__ == "__main__":
    main()
