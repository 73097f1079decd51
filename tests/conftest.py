import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "model"))


def write_table(path, table):
    """Write columns as ngspice's wrdata table with vector names."""
    names = list(table)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.column_stack([table[name] for name in names]):
            handle.write(" ".join(f"{x:.9e}" for x in row) + "\n")
    return path
