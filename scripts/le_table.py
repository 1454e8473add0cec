#!/usr/bin/env python3
"""Print the logical-effort tables of doc/logical_effort.md from the model and validate files."""
import argparse
import json
import sys
from pathlib import Path

# Table 1 and Table 2 of "Lecture 12: Logical Effort", by gate type
LECTURE = {
    "inv": ("1", "p_inv"),
    "nand": ("4/3", "n p_inv"),
    "nor": ("5/3", "n p_inv"),
    "mux": ("2", "2n p_inv"),
    "xnor": ("4", "4n p_inv"),
}


def short(cell):
    return cell.split("__", 1)[-1]


def lecture(cell):
    kind = short(cell).rsplit("_", 1)[0]
    base = kind.rstrip("0123456789")
    return LECTURE.get(base, ("none", "none"))


def load(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        sys.exit(f"le_table: cannot read {path}: {error}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build", help="build folder of the run")
    parser.add_argument("--corner", action="append", required=True, help="corner, in column order")
    args = parser.parse_args()

    models = {}
    for corner in args.corner:
        model = load(Path(args.build) / "model" / f"{corner}.json")
        if "le" not in model:
            sys.exit(f"le_table: the {corner} model has no logical-effort section")
        models[corner] = model["le"]

    # Reference inverter per corner
    print("| corner | s_ref (ps) | tau (ps) | p_inv |")
    print("|---|---|---|---|")
    for corner, le in models.items():
        print(f"| {corner} | {le['s_ref_ps']:.2f} | {le['tau_ps']:.2f} | {le['p_inv']:.2f} |")
    print()

    # g and p of every pin and output edge, corners side by side
    names = " / ".join(corner.replace("tt_", "") for corner in args.corner)
    print(f"| cell | pin | edge | g: {names} | Table 1 | p: {names} | Table 2 |")
    print("|---|---|---|---|---|---|---|")
    first = models[args.corner[0]]
    for cell, data in first["cells"].items():
        g_table, p_table = lecture(cell)
        for pin, edges in data["pins"].items():
            for edge in ("rise", "fall"):
                g, p = [], []
                for corner in args.corner:
                    try:
                        fitted = models[corner]["cells"][cell]["pins"][pin][edge]
                        entry = fitted["delay"]
                    except KeyError:
                        sys.exit(f"le_table: {corner} has no model of {short(cell)} {pin} {edge}")
                    mark = "*" if "left_out" in fitted else ""
                    g.append(f"{entry['g']:.2f}{mark}")
                    p.append(f"{entry['p']:.2f}{mark}")
                print(f"| {short(cell)} | {pin} | {edge} | {' / '.join(g)} | {g_table} | {' / '.join(p)} | {p_table} |")


if __name__ == "__main__":
    main()
