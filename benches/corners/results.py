#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# results.py    crossed-corner table from the signoff sim runs
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


def read_rows(table):
    """Rows of one spec/table.md, each as a dict keyed by HEADER."""
    lines = [line.strip() for line in table.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{table}: no rows")
    cells = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if cells != HEADER:
        raise ValueError(f"{table}: unexpected header {cells}")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(HEADER):
            raise ValueError(f"{table}: garbled row {line!r}")
        rows.append(dict(zip(HEADER, cells)))
    return rows


def collect(out, benches, corners):
    """One line per row and run. A run that failed or left no table is a miss."""
    lines = []
    for bench in benches:
        for corner in corners:
            folder = out / bench / corner
            status_file = folder / "status"
            table = folder / "sim" / "spec" / "table.md"
            status = status_file.read_text().strip() if status_file.exists() else "not run"
            try:
                rows = read_rows(table) if table.exists() else []
            except ValueError as error:
                rows = []
                status = str(error)
            for row in rows:
                met = row["Status"].startswith("met")
                lines.append((bench, corner, row["Row"], row["Limit"], row["Worst"],
                              row["Unit"], row["Status"], met))

            # signoff sim exits 1 on a missed row, so a bad exit with every
            # row met, or with no rows at all, is a run that failed
            all_met = rows and all(row["Status"].startswith("met") for row in rows)
            if not rows or (status != "0" and all_met):
                lines.append((bench, corner, "whole bench", "", "", "",
                              f"run failed ({status})", False))
    return lines


def write(lines, results):
    results.parent.mkdir(parents=True, exist_ok=True)
    text = ["| Bench | Corner | Row | Limit | Figure | Unit | Status |",
            "|---|---|---|---|---|---|---|"]
    for bench, corner, row, limit, figure, unit, status, _ in lines:
        text.append(f"| {bench} | {corner} | {row} | {limit} | {figure} | {unit} | {status} |")
    results.write_text("\n".join(text) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--results", type=Path, required=True)
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    args = parser.parse_args()

    lines = collect(args.out, args.benches, args.corners)
    write(lines, args.results)

    missed = [line for line in lines if not line[7]]
    for bench, corner, row, _, figure, unit, status, _ in missed:
        print(f"missed: {bench} {corner}: {row}: {figure} {unit} {status}")
    print(f"corner_rows = {len(lines)}")
    print(f"corner_rows_missed = {len(missed)}")
    print(f"table in {args.results}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
