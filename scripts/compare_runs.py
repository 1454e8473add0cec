#!/usr/bin/env python3
"""Compare the validation figures and pin capacitances of two build folders."""
import argparse
import json
import sys
from pathlib import Path

TABLES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]


def load(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"compare_runs: cannot read {path}: {error}")


def worst_tables(validate):
    # Worst unseen error of each written table kind over every cell and pin, by its share of the bound
    worst = {}
    for cell, data in validate["cells"].items():
        for entry in data.get("tables", []):
            unseen = entry["unseen"]
            kind = entry["table"]
            if kind not in worst or unseen["ratio"] > worst[kind]["ratio"]:
                worst[kind] = dict(unseen, where=f"{cell.split('__')[-1]} {entry['pin']}")
    missing = [kind for kind in TABLES if kind not in worst]
    if missing:
        sys.exit(f"compare_runs: no unseen figures for {', '.join(missing)}")
    return worst


def capacitances(validate):
    # Written rise and fall capacitance of every pin
    out = {}
    for cell, data in validate["cells"].items():
        for pin, edges in data.get("pins", {}).items():
            for edge in ("rise", "fall"):
                out[(cell.split("__")[-1], pin, edge)] = edges[edge]["reference_ff"]
    if not out:
        sys.exit("compare_runs: no pin capacitances")
    return out


def kit_median(build, corner):
    # Median against the kit's tables, from the signoff report, where the corner has one
    report = Path(build) / "signoff" / "opcorner" / "report.json"
    if not report.exists():
        return None
    figures = load(report).get("figures", {})
    return figures.get(f"kit_median_error_{corner}_plain_pct")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("before", help="build folder of the earlier run")
    parser.add_argument("after", help="build folder of the later run")
    parser.add_argument("--corner", action="append", required=True)
    args = parser.parse_args()

    for corner in args.corner:
        before = load(Path(args.before) / "validate" / f"{corner}.json")
        after = load(Path(args.after) / "validate" / f"{corner}.json")
        print(f"## {corner}")
        medians = [kit_median(args.before, corner), kit_median(args.after, corner)]
        if any(value is not None for value in medians):
            text = ["n/a" if value is None else f"{value:.2f}%" for value in medians]
            print(f"kit median error: {text[0]} before, {text[1]} after")
        print("| table | worst unseen before | worst unseen after |")
        print("|---|---|---|")
        old, new = worst_tables(before), worst_tables(after)
        for kind in TABLES:
            cells = [f"{w['error_pct']:+.2f}% ({w['error_ps']:+.2f} ps, {w['where']})" for w in (old[kind], new[kind])]
            print(f"| {kind} | {cells[0]} | {cells[1]} |")
        print()
        print("| cell | pin | edge | before (fF) | after (fF) | change |")
        print("|---|---|---|---|---|---|")
        old, new = capacitances(before), capacitances(after)
        for key in sorted(set(old) | set(new)):
            a, b = old.get(key), new.get(key)
            change = f"{100 * (b - a) / a:+.2f}%" if a is not None and b is not None else "n/a"
            text = ["left out" if value is None else f"{value:.4f}" for value in (a, b)]
            print(f"| {key[0]} | {key[1]} | {key[2]} | {text[0]} | {text[1]} | {change} |")
        print()


if __name__ == "__main__":
    main()
