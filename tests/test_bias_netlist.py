# Bias core finger sizes
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "xschem" / "gersa_bias.spice"
WRONG = ROOT / "tests" / "cases" / "bias_wrong_rows.spice"

# Expected core rows: instance stem, finger count, the gate every finger shares
ROWS = {"M1": (2, "n1"), "M2": (64, "n1"), "MO": (76, "n1")}
UNIT = {"W": 4.0, "L": 0.15, "nf": 1.0}
NAME = re.compile(r"^X([A-Za-z][A-Za-z0-9_]*)(?:\[(\d+)\])?$")


def subckt_lines(text, cell="gersa_bias"):
    # Join continuation lines, then keep the body of the cell
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    body, inside = [], False
    for line in joined:
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return body
        elif inside and words and not words[0].startswith("*"):
            body.append(line)
    raise ValueError(f"no complete subcircuit {cell}")


def fingers(lines):
    # Map each nfet instance to its pins and numeric sizes
    found = []
    for line in lines:
        words = line.split()
        if len(words) < 6 or words[5] != "sky130_fd_pr__nfet_01v8":
            continue
        sizes = {}
        for word in words[6:]:
            key, _, value = word.partition("=")
            if key in UNIT:
                sizes[key] = float(value)
        found.append((words[0], words[1:5], sizes))
    return found


def row_problems(text):
    problems = []
    rows = {stem: [] for stem in ROWS}
    for name, pins, sizes in fingers(subckt_lines(text)):
        match = NAME.match(name)
        if not match:
            problems.append(f"{name}: name is not letters, digits and underscores")
            continue
        stem, index = match.groups()
        if stem not in rows:
            continue
        rows[stem].append(index)
        if pins[1] != ROWS[stem][1]:
            problems.append(f"{name}: gate on {pins[1]}")
        for key, value in UNIT.items():
            if sizes.get(key) != value:
                problems.append(f"{name}: {key} = {sizes.get(key)}, not {value}")
    for stem, (count, _) in ROWS.items():
        indices = rows[stem]
        expected = [None] if count == 1 else [str(i) for i in range(count)]
        if sorted(indices, key=str) != sorted(expected, key=str):
            problems.append(f"{stem}: {len(indices)} fingers, not {count}")
    return problems


def test_built_netlist_has_every_unit_finger():
    print(f"reading {NETLIST}")
    problems = row_problems(NETLIST.read_text())
    assert problems == []


def test_wrong_netlist_is_caught():
    problems = row_problems(WRONG.read_text())
    print("\n".join(problems))
    assert "XM2[1]: W = 1.0, not 4.0" in problems
    assert "XM2}: name is not letters, digits and underscores" in problems
    assert "XMO[1]: nf = 2.0, not 1.0" in problems
    assert "M1: 1 fingers, not 2" in problems
    assert not any(p.startswith("XM1[0]") for p in problems)
    assert "M2: 3 fingers, not 64" in problems
    assert "MO: 1 fingers, not 76" in problems


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        row_problems((tmp_path / "gersa_bias.spice").read_text())


@pytest.mark.parametrize("text", ["", "XM1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1\n",
                                  ".subckt gersa_bias vdd vss power_down iref\nXM1 n1 n1 vss vss x\n"])
def test_garbled_netlist_fails(text):
    with pytest.raises(ValueError):
        row_problems(text)
