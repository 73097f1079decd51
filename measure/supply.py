#!/usr/bin/env python3
"""Supply currents of the woken and the powered-down macro"""

import argparse
import sys

import numpy as np

from envelope import MeasureError, column, crossing, read_table

READY_WITHIN = 400e-9
ACTIVE = (600e-9, 1100e-9)
DOWN = (1600e-9, 2100e-9)


def window_average(time, value, start, stop):
    """Mean over [start, stop], with the ends interpolated as ngspice's meas avg does."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"no data over {start * 1e9:.4g} to {stop * 1e9:.4g} ns")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.trapezoid(values, points) / (stop - start))


def wake(table, within=READY_WITHIN, active=ACTIVE):
    """Release and ready times, insisting that ready rises in time and holds through the active window."""
    time = column(table, "time")
    power_down = column(table, "v_power_down")
    ready = column(table, "v_ready")
    half = power_down[0] / 2
    if half <= 0:
        raise MeasureError(f"power_down starts at {power_down[0]:.3g} V, not high")
    release = crossing(time, power_down, half, rising=False)
    try:
        ready_at = crossing(time, ready, half, rising=True, after=release)
    except MeasureError as error:
        raise MeasureError(f"ready never rose after the release at {release * 1e9:.4g} ns") from error
    if ready_at - release > within:
        raise MeasureError(f"ready rose {(ready_at - release) * 1e9:.4g} ns after the release, "
                           f"later than {within * 1e9:.4g} ns")

    # Check that ready holds until the active average ends
    held = (time >= ready_at) & (time <= active[1])
    if ready_at > active[0] or np.any(ready[held] < half):
        raise MeasureError(f"ready is not high from {active[0] * 1e9:.4g} to {active[1] * 1e9:.4g} ns")
    return release, ready_at


def supply_figures(table, within=READY_WITHIN, active=ACTIVE, down=DOWN):
    release, ready_at = wake(table, within, active)
    time = column(table, "time")
    supply_active = window_average(time, column(table, "i_supply"), *active)
    sequencer_active = window_average(time, column(table, "i_sequencer"), *active)
    stage1_active = window_average(time, column(table, "i_stage1"), *active)
    stage2_active = window_average(time, column(table, "i_stage2"), *active)
    supply_down = window_average(time, column(table, "i_supply"), *down)

    # The supply source's current is negative while it delivers
    active_ma = -supply_active * 1e3
    stage1_ma = stage1_active * 1e3
    stage2_ma = stage2_active * 1e3
    sequencer_ua = sequencer_active * 1e6
    return {
        "ready_ns": (ready_at - release) * 1e9,
        "active_ma": active_ma,
        "stage1_ma": stage1_ma,
        "stage2_ma": stage2_ma,
        "bias_ma": active_ma - stage1_ma - stage2_ma - sequencer_ua * 1e-3,
        "sequencer_ua": sequencer_ua,
        "pd_ua": -supply_down * 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="wrdata file of the supply bench")
    args = parser.parse_args(argv)
    try:
        print(f"supply: reading {args.table}")
        figures = supply_figures(read_table(args.table))
    except MeasureError as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
