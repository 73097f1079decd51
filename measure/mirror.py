#!/usr/bin/env python3
"""Bias mirror error from the mirror bench's currents"""

import argparse
import sys

import numpy as np

from envelope import MeasureError, column, read_table

# Figure names of each stage's error
STAGES = {"stage1": "error1_pct", "stage2": "error2_pct"}

# error_pct is the same stage's error in every sample, so that its 3 sigma is taken
# over one stage. The input stage has the wider spread over the ten samples at tt on
# the extracted core, one sigma 9.7 % against 6.2 % for the driver (signoff sim
# signoff/gersa.toml mirror --corner tt).
REPORTED_STAGE = "stage1"


def average(table, name, start):
    time = column(table, "time")
    inside = time >= start
    if inside.sum() < 2 or time[-1] <= start:
        raise MeasureError(f"no samples of {name} after {start:.3g} s")
    return float(np.trapezoid(column(table, name)[inside], time[inside]) / (time[-1] - time[inside][0]))


def mirror_errors(table, ratios, start):
    """Reference current and each stage's signed error in percent of its designed ratio."""
    reference = average(table, "i_ref", start)
    if reference <= 0:
        raise MeasureError(f"reference current is {reference:.3g} A, not positive")
    errors = {}
    for stage, ratio in ratios.items():
        current = average(table, f"i_{stage}", start)
        errors[stage] = (current / (ratio * reference) - 1) * 100
    return reference, errors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table")
    parser.add_argument("--ratio1", type=float, required=True, help="designed input-stage current over iref")
    parser.add_argument("--ratio2", type=float, required=True, help="designed driver current over iref")
    parser.add_argument("--from", dest="start", type=float, default=2.5e-6, help="start of the average, in s")
    args = parser.parse_args(argv)
    try:
        print(f"mirror: reading {args.table}")
        reference, errors = mirror_errors(read_table(args.table),
                                          {"stage1": args.ratio1, "stage2": args.ratio2}, args.start)
    except MeasureError as error:
        print(f"mirror: {error}", file=sys.stderr)
        return 1
    print(f"iref_ua = {reference * 1e6:.6g}")
    for stage, name in STAGES.items():
        print(f"{name} = {errors[stage]:.6g}")
    print(f"error_pct = {errors[REPORTED_STAGE]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
