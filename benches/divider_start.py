#!/usr/bin/env python3
# ==============================================================================
# divider_start.py  divider counts after a start from rest
# ==============================================================================

import argparse
import sys

import numpy

from divider_sweep import LOGIC_LEVEL, SweepError, crossings, period_counts, read_waveforms

# The judging window is fixed in time. The first fdiv edge comes at 7.3 to
# 7.8 ns (start bench, tt), and the run ends at 32 ns, which leaves at least
# three whole division periods after START.
START   = 10e-9
PERIODS = 3
STALLED = 99


def case_figures(path, ratio, start=START):
    """Worst count error and fo2 rising edges after start, from one run's table."""
    time, clock, divided, fo2 = read_waveforms(path)
    counts = period_counts(time, clock, divided, start=start)
    error = max(abs(count - ratio) for count in counts) if len(counts) >= PERIODS else STALLED
    edges = crossings(time, fo2, LOGIC_LEVEL)
    return error, int(numpy.count_nonzero(edges > start))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table20", help="wrdata table of the ratio 20 run")
    parser.add_argument("table21", help="wrdata table of the ratio 21 run")
    arguments = parser.parse_args()

    worst = 0
    for ratio, path in ((20, arguments.table20), (21, arguments.table21)):
        try:
            error, edges = case_figures(path, ratio)
        except SweepError as error:
            print(f"divider_start: {error}", file=sys.stderr)
            return 1
        print(f"count_error{ratio} = {error}")
        print(f"fo2_edges{ratio} = {edges}")
        worst = max(worst, error)
    print(f"count_error = {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
