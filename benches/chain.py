#!/usr/bin/env python3
"""Chain bench"""

import argparse
import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "model"))
import envelope  # noqa: E402
import extract  # noqa: E402
import model_bench  # noqa: E402

# Measured re-wakes: 1 ns after and 2 ns before the rising clk edge centred at 531.75 ns
RELEASES = {"after": 532.75e-9, "before": 529.75e-9}

# The first wake reaches ready and sleeps before this time
MEASURED_AFTER = 500e-9

# The tone starts this long before the re-wake, and from then on the step is at most 20 ps
CARRIER_LEAD = 60e-9
CARRIER_STEP = 20e-12

CELLS = ("gersa_bias", "gersa_mirror", "gersa_lna", "gersa_drv", "gersa_decap", "gersa_seq")


def check_netlist(path):
    """The netlist must hold every leaf cell, and the sequencer its routed cells' transistors."""
    text = Path(path).read_text(errors="replace").lower()
    defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", text, flags=re.MULTILINE))
    missing = [cell for cell in CELLS if cell not in defined]
    if missing:
        raise extract.ExtractionError(f"{path} defines no {', '.join(missing)}")

    # The sequencer is either the kit cells of the routed netlist or its extracted transistors
    body = re.search(r"^\s*\.subckt\s+gersa_seq\s.*?^\s*\.ends", text, flags=re.MULTILINE | re.DOTALL).group(0)
    kit_cells = any(name.startswith("sky130_fd_sc_hd__") for name in defined)
    transistors = re.search(r"^x\S*\s.*\ssky130_fd_pr__[np]fet_01v8", body, flags=re.MULTILINE)
    if not kit_cells and not transistors:
        raise extract.ExtractionError(f"{path} holds neither the sequencer's kit cells nor its transistors")
    print(f"chain: {len(defined)} subcircuits in the netlist, every leaf cell among them", flush=True)


def prepare(folder, release):
    """Corner include, leads, release time and both decks in the run folder."""
    lines = [
        f".include {model_bench.environment('SIGNOFF_HEADER')}",
        f".include {model_bench.environment('SIGNOFF_NETLIST')}",
        f".include {ROOT / 'spice' / 'gersa_rf.spice'}",
        f".include {ROOT / 'spice' / 'gersa.spice'}",
    ]
    (folder / "corner.inc").write_text("\n".join(lines) + "\n")
    rewake = RELEASES[release]
    (folder / "release.inc").write_text(f".param rewake={rewake:.6e}\n"
                                        f".param carrier_on={rewake - CARRIER_LEAD:.6e}\n")
    for source in (ROOT / "benches" / "chain.sp", ROOT / "benches" / "leads.inc",
                   ROOT / "benches" / "enabled.inc", ROOT / "model" / "whole.sp"):
        shutil.copy(source, folder / source.name)


def check_step(table, carrier_on):
    """The transient must hold its step to 20 ps from the tone's start to the end."""
    time = envelope.column(table, "time")
    steps = np.diff(time[time >= carrier_on])
    if steps.size == 0:
        raise envelope.MeasureError(f"the record ends before the tone starts at {carrier_on * 1e9:.2f} ns")
    if steps.max() > CARRIER_STEP * (1 + 1e-6):
        at = time[time >= carrier_on][np.argmax(steps)]
        raise envelope.MeasureError(f"the transient steps {steps.max() * 1e12:.1f} ps at {at * 1e9:.2f} ns "
                                    f"while the carrier runs, over {CARRIER_STEP * 1e12:.0f} ps")


def figures(table, s21, release):
    """Re-wake figures, S21 and the gap between the settled gain and S21."""
    check_step(table, RELEASES[release] - CARRIER_LEAD)
    result = envelope.wake(table, release_after=MEASURED_AFTER, rewake=True)
    result["s21_db"] = s21
    result["settled_gap_db"] = abs(result["gain_db"] - s21)
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--release", choices=sorted(RELEASES), required=True,
                        help="phase of the measured re-wake against the rising clk edge")
    arguments = parser.parse_args()
    folder = Path(model_bench.environment("SIGNOFF_DIR"))
    print(f"chain: corner {os.environ.get('SIGNOFF_CORNER', '?')}, re-wake {arguments.release} the edge",
          flush=True)

    # Prepare the corner
    check_netlist(model_bench.environment("SIGNOFF_NETLIST"))
    prepare(folder, arguments.release)

    # Simulate S21 and the wake
    model_bench.run_deck("whole.sp", folder, ["whole.s2p"], bench="chain")
    model_bench.run_deck("chain.sp", folder, ["chain.txt"], bench="chain")

    # Measure the re-wake
    print(f"chain: reading {folder / 'chain.txt'}", flush=True)
    s21 = extract.s21_db(extract.read_network(folder / "whole.s2p"))
    result = figures(envelope.read_table(folder / "chain.txt"), s21, arguments.release)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (extract.ExtractionError, envelope.MeasureError) as error:
        print(f"chain: {error}", file=sys.stderr)
        sys.exit(1)
