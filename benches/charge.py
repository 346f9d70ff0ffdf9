# ==============================================================================
# charge.py  charge per compare at the lowest and highest trim
# ==============================================================================

import argparse
import concurrent.futures
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import bench, charge, fit

# ------------------------------------------------------------------ run plan
VLOCK = 0.6                # vmid
TRIMS = (0, 7)


# ------------------------------------------------------------------ figures

def figures(curves):
    """Figures of each trim and the worst over all of them."""
    values = {}
    for curve in curves:
        suffix = f"t{curve.trim}"
        values[f"offset_ps_{suffix}"] = curve.offset * 1e12
        values[f"slope_ma_{suffix}"] = curve.slope * 1e3
        values[f"dc_ma_{suffix}"] = curve.dc_current * 1e3
        values[f"gain_error_pct_{suffix}"] = (curve.slope / curve.dc_current - 1) * 100
        values[f"departure_pct_{suffix}"] = curve.departure * 100
    gains = [values[f"gain_error_pct_t{curve.trim}"] for curve in curves]
    values["departure_max_pct"] = max(curve.departure for curve in curves) * 100
    values["gain_error_min_pct"] = min(gains)
    values["gain_error_max_pct"] = max(gains)
    return values


# ------------------------------------------------------------------ bench

def main():
    parser = argparse.ArgumentParser(description="charge per compare at the lowest and highest trim")
    parser.add_argument("--workers", type=int, default=1, help="runs of a curve side by side")
    parser.add_argument("--span", choices=("full", "near"), default="full")
    arguments = parser.parse_args()
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise charge.ChargeError(f"{', '.join(missing)} not set; run this through signoff")
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = bench.supply(header)
    text = fit.netlist_text(netlist) + "\n" + fit.level("vco") + "\n" + fit.level("divider")

    # both trims side by side
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(TRIMS)) as pool:
        runs = [pool.submit(charge.curve, header, netlist, folder, text, trim, VLOCK, vdd, arguments.workers,
                            arguments.span) for trim in TRIMS]
        curves = [run.result() for run in runs]
    for curve in curves:
        for error, value in zip(curve.errors, curve.charges):
            print(f"trim {curve.trim}: divider {error * 1e12:+9.2f} ps late, {value * 1e15:+9.2f} fC")

    for name, value in figures(curves).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, charge.ChargeError, fit.FitError, OSError, ValueError) as error:
        print(f"charge bench failed: {error}", file=sys.stderr)
        sys.exit(1)
