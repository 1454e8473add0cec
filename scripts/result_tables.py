#!/usr/bin/env python3
"""Print the result tables of the user guide from the model and validate files of a build."""
import argparse
import glob
import sys
from pathlib import Path

from compare_runs import TABLES, load


def short(cell):
    return cell.split("__")[-1]


def reference(build, corner):
    # The reference job's result of the corner, under the driver's run folder
    found = glob.glob(str(Path(build) / "run" / corner / "*" / "reference" / "result.json"))
    if len(found) != 1:
        sys.exit(f"result_tables: expected one reference result for {corner}, found {len(found)}")
    return load(found[0])


def figures(build, corners, models):
    print("| figure | " + " | ".join(corners) + " |")
    print("|---" * (len(corners) + 1) + "|")
    refs = [reference(build, corner) for corner in corners]
    print("| s_ref (ps) | " + " | ".join(f"{r['s_ref_ps']:.2f}" for r in refs) + " |")
    print("| residual (ps) | " + " | ".join(f"{abs(r['residual_ps']):.3f}" for r in refs) + " |")
    first = next(iter(models[0]["cells"]))
    slews = [m["cells"][first]["slews_ps"] for m in models]
    print("| slew grid (ps) | " + " | ".join(f"{s[0]:.1f} to {s[-1]:.1f}" for s in slews) + " |")
    for cell in models[0]["cells"]:
        loads = [m["cells"][cell]["loads_ff"] for m in models]
        print(f"| load grid {short(cell)} (fF) | " + " | ".join(f"{l[0]:.3f} to {l[-1]:.1f}" for l in loads) + " |")
    print()


def written(corners, validates):
    # Worst unseen error of each cell's written table over its pins, by share of the bound
    print("| cell | table | " + " | ".join(corners) + " |")
    print("|---|---" + "|---" * len(corners) + "|")
    for cell in validates[0]["cells"]:
        for kind in TABLES:
            entries = []
            for validate in validates:
                worst = None
                for entry in validate["cells"][cell]["tables"]:
                    if entry["table"] == kind and (worst is None or entry["unseen"]["ratio"] > worst["unseen"]["ratio"]):
                        worst = entry
                if worst is None:
                    sys.exit(f"result_tables: {cell} has no {kind} figures")
                u = worst["unseen"]
                entries.append(f"{worst['pin']} {u['error_pct']:.2f}% ({u['error_ps']:.2f} ps), {u['ratio']:.2f}")
            print(f"| {short(cell)} | {kind} | " + " | ".join(entries) + " |")
    print()


def pin_rows(corners, validates, text):
    # One row per cell, pin and edge, one column per corner
    print("| pin | edge | " + " | ".join(corners) + " |")
    print("|---|---" + "|---" * len(corners) + "|")
    for cell in sorted(validates[0]["cells"]):
        for pin in validates[0]["cells"][cell]["pins"]:
            for edge in ("rise", "fall"):
                entries = [text(cell, pin, edge, validate["cells"][cell]["pins"][pin][edge]) for validate in validates]
                print(f"| {short(cell)} {pin} | {edge} | " + " | ".join(entries) + " |")
    print()


def capacitance(cell, pin, edge, e):
    spread = 100 * (e["spread_greatest_ff"] - e["spread_least_ff"]) / e["spread_least_ff"]
    second = 100 * e["difference_ff"] / e["reference_ff"]
    return f"{e['reference_ff']:.3f}, {second:.1f}%, {e['charge_ratio']:.2f}, {spread:.1f}%"


def copy_spread(cell, pin, edge, e):
    # Capacitance per copy at one, four and eight copies, and (C1 - C8) / C4, at the written side state
    spread = e.get("copy_spread")
    if spread is None:
        sys.exit(f"result_tables: {cell} {pin} {edge} has no copy spread")
    return ", ".join(f"{value:.3f}" for value in spread["per_copy_ff"]) + f", {spread['spread_pct']:.1f}%"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", help="build folder of a whole run")
    parser.add_argument("--corner", action="append", required=True)
    args = parser.parse_args()
    models = [load(Path(args.build) / "model" / f"{corner}.json") for corner in args.corner]
    validates = [load(Path(args.build) / "validate" / f"{corner}.json") for corner in args.corner]
    print("## Figures")
    figures(args.build, args.corner, models)
    print("## Written tables")
    written(args.corner, validates)
    print("## Pin capacitance")
    pin_rows(args.corner, validates, capacitance)
    print("## Copy spread")
    pin_rows(args.corner, validates, copy_spread)


if __name__ == "__main__":
    main()
