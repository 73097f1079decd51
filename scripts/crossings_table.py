#!/usr/bin/env python3
"""Table of the crossing runs, from the logs that make crossings leaves"""

import argparse
import re
import sys
from pathlib import Path

FIGURE_LINE = re.compile(r"^(?P<bench>[a-z_]+) (?P<corner>[a-z0-9_]+): (?P<figures>\S+=\S+(?:, \S+=\S+)*)$")
COLUMNS = [
    ("sparams", "s21_db", "S21 (dB)"),
    ("sparams", "s11_db", "S11 worst (dB)"),
    ("sparams", "rollett_k", "K least"),
    ("sparams", "delta", "delta greatest"),
    ("startup", "iref_ua", "iref after start-up (uA)"),
    ("mirror", "error_pct", "mirror error (%)"),
]


class TableError(Exception):
    pass


def read_figures(logs):
    """Figures by corner and bench from the lines that signoff sim prints."""
    figures = {}
    for log in logs:
        if not log.is_file():
            raise TableError(f"{log}: no such file")
        for line in log.read_text().splitlines():
            match = FIGURE_LINE.match(line.strip())
            if not match:
                continue
            values = {}
            for pair in match["figures"].split(", "):
                name, _, value = pair.partition("=")
                try:
                    values[name] = float(value)
                except ValueError as error:
                    raise TableError(f"{log}: unreadable figure {pair!r}") from error
            figures.setdefault(match["corner"], {})[match["bench"]] = values
    if not figures:
        raise TableError("no figure lines in the logs")
    return figures


def table(figures, corners):
    """An RST list-table with one row a corner and a dash where a figure is missing."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Crossing"]
    lines += [f"     - {title}" for _, _, title in COLUMNS]
    for corner in corners:
        lines.append(f"   * - {corner}")
        for bench, name, _ in COLUMNS:
            value = figures.get(corner, {}).get(bench, {}).get(name)
            lines.append(f"     - {value:.4g}" if value is not None else "     - not measured")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="build/crossings")
    parser.add_argument("corners", nargs="+", help="crossing corners in the order to print")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        print(f"crossings: reading {folder}")
        figures = read_figures([folder / f"{corner}.log" for corner in args.corners])
        text = table(figures, args.corners)
    except TableError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    header = ".. Written by scripts/crossings_table.py from the logs of make crossings.\n\n"
    Path(args.output).write_text(header + text)
    print(f"crossings: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
