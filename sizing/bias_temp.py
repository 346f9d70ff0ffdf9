# ==============================================================================
# bias_temp.py  temperature weighting of the bias reference
# ==============================================================================

import re
import sys

import spice

FOLDER = spice.ROOT / "build" / "sizing" / "bias_temp"
CIRCUIT = spice.ROOT / "circuits" / "bias.sp"
TEMPS = (-40, 25, 125)

# Ra and Rs lengths at 0.5 um width, um
WEIGHTS = (6, 8, 10, 12)
LOOPS = (20, 22, 24)


def run(ra, rs):
    """Gate node and core current at each temperature for one Ra, Rs pair."""
    text = CIRCUIT.read_text()
    text = re.sub(r"(?m)^(xra .*?l=)\S+", rf"\g<1>{ra}u", text)
    text = re.sub(r"(?m)^(xrs .*?l=)\S+", rf"\g<1>{rs}u", text)
    folder = FOLDER / f"ra{ra}_rs{rs}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bias.sp").write_text(text)
    lines = [
        f"bias weight ra {ra} rs {rs}",
        spice.header("tt"),
        ".include bias.sp",
        "vdd vdd 0 {vdd}",
        "x1 icp ivco ibuf icml1 icml2 ic2c vmid vdd 0 bias",
    ]
    lines += [f"vload{k} {net} 0 0.5" for k, net in enumerate(("icp", "ivco", "ibuf", "icml1", "icml2", "ic2c"))]
    lines += [".control"]
    for temp in TEMPS:
        tag = str(temp).replace("-", "m")
        lines += [f"option temp={temp}", "op", f"let ng_{tag} = v(x1.ng)", f"let core_{tag} = i(vload2) / 5",
                  f"print ng_{tag} core_{tag}"]
    lines += [".endc", ".end"]
    found = spice.measures(spice.run("\n".join(lines) + "\n", folder, "weight"))
    return [found[f"ng_{str(t).replace('-', 'm')}"] for t in TEMPS], found["core_25"]


def main():
    print(f"{'Ra um':>6} {'Rs um':>6} {'ng -40':>7} {'ng 25':>7} {'ng 125':>7} {'spread %':>8} {'core uA':>8}")
    best = None
    for ra in WEIGHTS:
        for loop in LOOPS:
            gate, core = run(ra, ra + loop)
            spread = (max(gate) - min(gate)) / gate[1] * 100
            print(f"{ra:6} {ra + loop:6} {gate[0]:7.3f} {gate[1]:7.3f} {gate[2]:7.3f} {spread:8.2f} {core * 1e6:8.2f}")
            if 9e-6 < core < 11e-6 and (best is None or spread < best[0]):
                best = (spread, ra, ra + loop)
    if best is None:
        raise SystemExit("no pair gives a core current of 9 to 11 uA")
    print(f"chosen Ra {best[1]} um, Rs {best[2]} um, spread {best[0]:.2f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
