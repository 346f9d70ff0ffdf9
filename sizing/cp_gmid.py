# ==============================================================================
# cp_gmid.py  gm/ID tables and sizing of the charge pump
# ==============================================================================

import sys

import numpy as np

import spice

FOLDER = spice.ROOT / "build" / "sizing" / "cp_gmid"
WIDTH = 10e-6
VDS = 0.15


def sweep(device, length):
    """ID against VGS at the pump's low headroom, one device of 10 um."""
    sign = -1 if device == "pmos" else 1
    deck = "\n".join([
        f"gm/ID sweep {device} {length}",
        spice.header("tt"),
        f"xm d g 0 0 sg13_lv_{device} w={WIDTH} l={length} ng=2",
        f"vd d 0 {sign * VDS}",
        "vg g 0 0",
        ".control",
        f"dc vg 0 {sign * 1.0} {sign * 0.005}",
        "wrdata table v(g) i(vd)",
        ".endc",
        ".end",
    ])
    name = f"{device}_{int(length * 1e9)}n"
    folder = FOLDER / name
    spice.run(deck, folder, name)
    data = np.loadtxt(folder / "table")
    vgs = np.abs(data[:, 0])
    current = np.abs(data[:, 3])
    gm = np.gradient(current, vgs)
    table = np.column_stack([vgs, current / WIDTH, gm / np.maximum(current, 1e-15)])
    np.savetxt(FOLDER / f"{name}.txt", table, header="vgs  id_per_m  gm_over_id", fmt="%.5g")
    return table


def width_for(table, gm_over_id, current):
    """Width and VGS that carry a current at a given gm/ID."""
    on = table[:, 1] > 1e-3
    vgs = np.interp(-gm_over_id, -table[on, 2], table[on, 0])
    density = np.interp(vgs, table[:, 0], table[:, 1])
    return current / density, vgs


# ------------------------------------------------------------------ choices

CHOICES = [
    # name              device  L      gm/ID  current
    ("source up",       "pmos", 0.4e-6, 16,  1.70e-3),
    ("cascode up",      "pmos", 0.2e-6, 18,  1.70e-3),
    ("source down",     "nmos", 0.4e-6, 16,  1.70e-3),
    ("cascode down",    "nmos", 0.2e-6, 18,  1.70e-3),
]


def main():
    tables = {}
    print(f"{'device':16} {'L um':>6} {'gm/ID':>6} {'W um':>8} {'VGS V':>6} {'unit W um':>9}")
    for name, device, length, gm_over_id, current in CHOICES:
        key = (device, length)
        if key not in tables:
            tables[key] = sweep(device, length)
        width, vgs = width_for(tables[key], gm_over_id, current)
        print(f"{name:16} {length * 1e6:6.2f} {gm_over_id:6.1f} {width * 1e6:8.1f} {vgs:6.3f} {width * 1e6 * 50e-6 / current:9.2f}")

    # headroom
    # A device in moderate inversion leaves saturation near 2/(gm/ID) or 4 kT/q,
    # whichever is larger.
    thermal = 4 * 0.0257
    up = sum(max(2 / g, thermal) for _, d, _, g, _ in CHOICES if d == "pmos")
    down = sum(max(2 / g, thermal) for _, d, _, g, _ in CHOICES if d == "nmos")
    print(f"headroom up    {up:.3f} V plus the switch, so out <= {1.2 - up - 0.02:.2f} V")
    print(f"headroom down  {down:.3f} V plus the switch, so out >= {down + 0.02:.2f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
