#!/usr/bin/env python3
"""Print the spread of delay between the fastest and the slowest side state of every pin with more
than one state, at s_ref and h = 4 in the capacitor sweep, as the table of the user guide."""
import argparse
import csv
import json
import sys
from pathlib import Path


def short(cell):
    return cell.split("__", 1)[-1]


def read_cell(folder):
    try:
        facts = json.loads((folder / "cell.json").read_text())
        with open(folder / "measurements.csv", newline="") as handle:
            records = list(csv.DictReader(handle))
    except (OSError, json.JSONDecodeError) as error:
        sys.exit(f"side_spread: cannot read {folder}: {error}")
    return facts, records


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build", help="build folder of the run")
    parser.add_argument("--corner", action="append", required=True, help="corner, one table each")
    parser.add_argument("--effort", type=float, default=4.0, help="h of the load")
    args = parser.parse_args()

    for corner in args.corner:
        cells = sorted((Path(args.build) / "run" / corner).glob("*/capacitor"))
        if not cells:
            sys.exit(f"side_spread: {corner} has no capacitor runs under {args.build}")
        print(f"{corner}\n")
        print("| cell | pin | output edge | fastest state (ps) | slowest state (ps) | spread |")
        print("|---|---|---|---|---|---|")
        for folder in cells:
            facts, records = read_cell(folder)
            s_ref = facts["s_ref_ps"]
            load = facts["cin_cell_ff"] * args.effort
            delays = {}
            for r in records:
                if r["kind"] != "delay" or r["set"] != "grid":
                    continue
                if abs(float(r["slew_ps"]) - s_ref) > 1e-6 * s_ref or abs(float(r["load_ff"]) - load) > 1e-6 * load:
                    continue
                delays.setdefault((r["pin"], r["output_edge"]), []).append((float(r["value"]), r["side"]))
            if not delays:
                sys.exit(f"side_spread: {folder} has no delay at s_ref and h = {args.effort:g}")
            for (pin, edge), values in sorted(delays.items()):
                if len({side for _, side in values}) < 2:
                    continue
                fastest, slowest = min(values), max(values)
                spread = 100 * (slowest[0] - fastest[0]) / fastest[0]
                print(f"| {short(facts['cell'])} | {pin} | {edge} | {fastest[0]:.1f} [{fastest[1]}] | "
                      f"{slowest[0]:.1f} [{slowest[1]}] | {spread:.1f}% |")
        print()


if __name__ == "__main__":
    main()
