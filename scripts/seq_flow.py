#!/usr/bin/env python3
"""Sequencer flow figures"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

KIT_LIB = Path("sky130A/libs.ref/sky130_fd_sc_hd/lib")
FIGURE = re.compile(r"^(setup_slack_ns|hold_slack_ns|clock_gate)\s*=\s*(\S+)\s*$")


class FlowError(Exception):
    pass


def parse_timing(text):
    # A name in the SDC that matches nothing is only a warning to OpenSTA
    warnings = [line.strip() for line in text.splitlines() if re.match(r"\s*\[(WARNING|ERROR) (STA|ORD|ODB)", line)]
    if warnings:
        raise FlowError(f"the timing session warned: {warnings[0]}")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = match.group(2)
    if found.get("clock_gate") != "ok":
        raise FlowError("the timing session did not confirm the clock gate")
    slacks = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if name not in found:
            raise FlowError(f"no {name} in the timing report")
        try:
            value = float(found[name])
        except ValueError:
            raise FlowError(f"{name} is not a number: {found[name]}") from None
        # OpenSTA reports an unconstrained design as a huge slack
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{name} = {found[name]} means no path was timed")
        slacks[name] = value
    return min(slacks.values())


def read_route_violations(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {path}: {error}") from None
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"no violation count (detailedroute__route__drc_errors) in {path}")
    return value


def kit_liberty(name):
    path = Path(name)
    if not path.is_absolute():
        path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_LIB / name
    return path


def time_corner(corner, liberty, results, sdc, script, log_dir, openroad):
    env = dict(os.environ,
               TIMING_LIB=str(liberty),
               TIMING_ODB=str(results / "6_final.odb"),
               TIMING_SPEF=str(results / "6_final.spef"),
               TIMING_SDC=str(sdc))
    command = [openroad, "-no_init", "-no_splash", "-exit", str(script)]
    try:
        run = subprocess.run(command, env=env, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise FlowError(f"openroad at {corner}: {error}") from None
    log = log_dir / f"timing_{corner}.log"
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise FlowError(f"openroad at {corner} exited with {run.returncode}, see {log}")
    return parse_timing(run.stdout + run.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--results", required=True, help="the flow's results folder")
    parser.add_argument("--logs", required=True, help="the flow's logs folder")
    parser.add_argument("--sdc", required=True)
    parser.add_argument("--script", default="flow/timing.tcl")
    parser.add_argument("--slow", required=True, help="slow Liberty, a path or a kit file name")
    parser.add_argument("--fast", required=True, help="fast Liberty, a path or a kit file name")
    parser.add_argument("--log-dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--openroad", default="openroad")
    parser.add_argument("--built-from", nargs="*", default=[], help="sources that the layout must be newer than")
    args = parser.parse_args(argv)

    results = Path(args.results)
    log_dir = Path(args.log_dir)
    try:
        # Check every input before timing
        needed = [results / "6_final.odb", results / "6_final.spef", Path(args.sdc), Path(args.script),
                  Path(args.logs) / "5_2_route.json", kit_liberty(args.slow), kit_liberty(args.fast)]
        for path in needed:
            if not path.is_file():
                raise FlowError(f"missing {path}")
        for source in map(Path, args.built_from):
            if not source.is_file():
                raise FlowError(f"missing {source}")
            if source.stat().st_mtime > (results / "6_final.odb").stat().st_mtime:
                raise FlowError(f"the routed layout is older than {source}; run make sequencer")
        log_dir.mkdir(parents=True, exist_ok=True)

        slacks = {}
        for corner, liberty in (("slow", args.slow), ("fast", args.fast)):
            print(f"seq_flow: timing the {corner} corner", file=sys.stderr)
            slacks[corner] = time_corner(corner, kit_liberty(liberty), results, Path(args.sdc),
                                         Path(args.script), log_dir, args.openroad)
        violations = read_route_violations(Path(args.logs) / "5_2_route.json")
    except FlowError as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1

    print(f"slack_slow_ns = {slacks['slow']:.4f}")
    print(f"slack_fast_ns = {slacks['fast']:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
