#!/usr/bin/env python3
# Kit-median histograms per arc class
import argparse
import csv
import json
import math
import statistics
import sys
from collections import defaultdict

COLUMNS = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]
CLASSES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]


def read_errors(path):
    """Relative error in percent of every table entry, grouped by table kind."""
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != COLUMNS:
            raise ValueError(f"{path}: columns {reader.fieldnames}, expected {COLUMNS}")
        errors = defaultdict(list)
        for number, row in enumerate(reader, start=2):
            try:
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}:{number}: garbled number")
            if not (math.isfinite(own) and math.isfinite(kit)) or kit == 0:
                raise ValueError(f"{path}:{number}: value cannot be compared")
            if row["table"] not in CLASSES:
                raise ValueError(f"{path}:{number}: unknown table {row['table']}")
            errors[row["table"]].append(100 * (own - kit) / abs(kit))
    if not errors:
        raise ValueError(f"{path}: no entries")
    return errors


def medians(errors):
    """Median absolute error per class and over every entry."""
    result = {name: statistics.median(abs(e) for e in values) for name, values in errors.items()}
    result["all"] = statistics.median(abs(e) for values in errors.values() for e in values)
    return result


def plot(errors, corner, out):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 2, figsize=(9, 6.5), sharey=False)
    for axis, name in zip(axes.flat, CLASSES):
        values = errors.get(name, [])
        axis.hist(values, bins=30, color="tab:blue", edgecolor="white")
        middle = statistics.median(abs(e) for e in values) if values else float("nan")
        axis.set_title(f"{name} ({len(values)} entries, median |error| {middle:.1f}%)", fontsize=9)
        axis.set_xlabel("opcorner against kit table (%)")
        axis.set_ylabel("entries")
    figure.suptitle(f"opcorner against the kit's tables at {corner}, plain netlists")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--csv", required=True, help="signoff's models/reference.CORNER.csv")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--report", help="signoff's report.json, whose median must match this one")
    args = parser.parse_args()

    print(f"reading {args.csv}")
    errors = read_errors(args.csv)
    figures = medians(errors)
    for name in CLASSES + ["all"]:
        count = sum(len(v) for v in errors.values()) if name == "all" else len(errors.get(name, []))
        print(f"  {name:16s} {count:4d} entries, median |error| {figures[name]:.3f}%" if name in figures
              else f"  {name:16s} no entries")

    # Hold the overall median to signoff's own figure
    if args.report:
        with open(args.report) as stream:
            report = json.load(stream)
        key = f"kit_median_error_{args.corner}_plain_pct"
        if key not in report.get("figures", {}):
            raise ValueError(f"{args.report} has no figure {key}")
        theirs = report["figures"][key]
        print(f"  signoff's median {theirs:.3f}%, this script's {figures['all']:.3f}%")
        if abs(theirs - figures["all"]) > 0.01:
            raise ValueError("the overall median differs from signoff's")

    plot(errors, args.corner, args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"plot_reference: {error}", file=sys.stderr)
        sys.exit(1)
