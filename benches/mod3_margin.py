# ==============================================================================
# mod3_margin.py  mod3 return margin into cell 2's latch 3
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

import numpy

from measure import MeasureError, crossings, read_table

START       = 3e-9    # count periods start at the second fdiv edge after this
SKIP        = 1       # fdiv edges after START before the first measured return
MIN_RETURNS = 2       # returns each case must show
MIN_SWING   = 0.5     # V, smallest swing of mi_b and fdiv that counts as logic
FIRED       = 0.15    # V, mo2_p - mo2_n of a latch 3 that has taken mod3
COLUMNS     = ["mi_b", "window", "latch3", "divided"]


def logic_level(name, value):
    """Mid level of a logic waveform, refusing one that never switches."""
    low, high = float(numpy.min(value)), float(numpy.max(value))
    if high - low < MIN_SWING:
        raise MeasureError(f"{name} swings {high - low:.3f} V, it never switches")
    return (low + high) / 2


def margins(table, start=START, skip=SKIP):
    """Margin in s of each mod3 return, from mi_b falling to the opening of the latch 3 window it lands in.

    A return is a rise of latch3 (mo2_p - mo2_n) through FIRED after the
    fdiv edge that starts the counted periods. The parked latch sits within
    0.1 V of zero with its tails off and wanders across it, while a latch
    that fires swings from -0.4 V to +0.3 V or more. The return's window
    opened at the last rising zero crossing of the latch 3 clock (window)
    before it, and mi_b is taken at its last falling mid-level crossing before
    it. A positive margin means that mi_b had arrived before the window opened.
    """
    time = table["time"]
    fdiv = crossings(time, table["divided"], logic_level("fdiv", table["divided"]))
    fdiv = fdiv[fdiv > start]
    if fdiv.size <= skip:
        raise MeasureError(f"{fdiv.size} fdiv edges after {start * 1e9:g} ns, the divider stalled")
    returns = crossings(time, table["latch3"], FIRED)
    returns = returns[returns > fdiv[skip]]
    if returns.size < MIN_RETURNS:
        raise MeasureError(f"{returns.size} mod3 returns after the counted periods start, {MIN_RETURNS} needed")
    opens = crossings(time, table["window"], 0.0)
    arrivals = crossings(time, table["mi_b"], logic_level("mi_b", table["mi_b"]), rising=False)

    found = []
    for moment in returns:
        before = opens[opens < moment]
        earlier = arrivals[arrivals < moment]
        if before.size == 0 or earlier.size == 0:
            raise MeasureError(f"no window opening or mi_b edge before the return at {moment * 1e9:.3f} ns")
        found.append(before[-1] - earlier[-1])
    return numpy.array(found)


def case_name(path):
    """Case of a table named mod3_RATIO_fGHZ.txt, as RATIO_fGHZ."""
    match = re.fullmatch(r"mod3_(\d+_f\d+)\.txt", Path(path).name)
    if not match:
        raise MeasureError(f"{Path(path).name} is not named mod3_RATIO_fGHZ.txt")
    return match.group(1)


def figures(paths):
    """Smallest margin of each case in ps, and the smallest over every case."""
    if not paths:
        raise MeasureError("no mod3 table given")
    result = {}
    for path in paths:
        name = case_name(path)
        result[f"mod3_margin{name}_ps"] = float(numpy.min(margins(read_table(path, COLUMNS)))) * 1e12
    result["mod3_margin_min_ps"] = min(result.values())
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser(description="mod3 return margin from the divider bench's tables")
    parser.add_argument("tables", nargs="+")
    options = parser.parse_args(arguments)
    for name, value in figures(options.tables).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"mod3 margin failed: {error}", file=sys.stderr)
        sys.exit(1)
