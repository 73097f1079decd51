#!/usr/bin/env python3
"""Chain bench"""

import argparse
import os
import re
import shutil
import sys
from pathlib import Path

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

CELLS = ("gersa_bias", "gersa_mirror", "gersa_lna", "gersa_drv", "gersa_decap", "gersa_seq")


def check_netlist(path):
    """The netlist must hold every leaf cell and the kit cells of the routed sequencer."""
    text = Path(path).read_text(errors="replace").lower()
    defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", text, flags=re.MULTILINE))
    missing = [cell for cell in CELLS if cell not in defined]
    if missing:
        raise extract.ExtractionError(f"{path} defines no {', '.join(missing)}")
    if not any(name.startswith("sky130_fd_sc_hd__") for name in defined):
        raise extract.ExtractionError(f"{path} holds none of the sequencer's kit cells")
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
    (folder / "release.inc").write_text(f".param rewake={RELEASES[release]:.6e}\n")
    for source in (ROOT / "benches" / "chain.sp", ROOT / "benches" / "leads.inc",
                   ROOT / "benches" / "enabled.inc", ROOT / "model" / "whole.sp"):
        shutil.copy(source, folder / source.name)


def figures(table, s21):
    """Re-wake figures, S21 and the gap between the settled gain and S21."""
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
    model_bench.run_deck("whole.sp", folder, ["whole.s2p"])
    model_bench.run_deck("chain.sp", folder, ["chain.txt"])

    # Measure the re-wake
    print(f"chain: reading {folder / 'chain.txt'}", flush=True)
    s21 = extract.s21_db(extract.read_network(folder / "whole.s2p"))
    result = figures(envelope.read_table(folder / "chain.txt"), s21)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (extract.ExtractionError, envelope.MeasureError) as error:
        print(f"chain: {error}", file=sys.stderr)
        sys.exit(1)
