#!/usr/bin/env python3
"""Print the logical-effort tables of doc/logical_effort.md from the model and validation files."""
import argparse
import json
import sys
from pathlib import Path

# Table 1 and Table 2 of "Lecture 12: Logical Effort", by gate type, with the usual g for the
# cell's own input count n where it differs from the table's
LECTURE = {
    "inv": ("1", None, 0),
    "nand": ("4/3", lambda n: (n + 2, 3), 1),
    "nor": ("5/3", lambda n: (2 * n + 1, 3), 1),
    "mux": ("2", None, 2),
    "xor": ("4", None, 4),
    "xnor": ("4", None, 4),
}


def short(cell):
    return cell.split("__", 1)[-1]


def lecture(cell):
    kind = short(cell).rsplit("_", 1)[0]
    letters = len(kind) - len(kind.lstrip("abcdefghijklmnopqrstuvwxyz"))
    base, rest = kind[:letters], kind[letters:]
    digits = len(rest) - len(rest.lstrip("0123456789"))
    if base not in LECTURE:
        return "none", "none"
    g_table, own, p_per_input = LECTURE[base]
    inputs = int(rest[:digits]) if digits else 1
    p_table = f"{p_per_input * inputs} p_inv" if p_per_input else "p_inv"
    if own and digits:
        numerator, denominator = own(int(rest[:digits]))
        own_text = str(numerator // denominator) if numerator % denominator == 0 else f"{numerator}/{denominator}"
        if own_text != g_table:
            g_table += f" ({own_text} for {rest[:digits]} inputs)"
    return g_table, p_table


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

    # g and p of the reported state of every pin and sense, corners side by side
    names = " / ".join(corner.replace("tt_", "") for corner in args.corner)
    print(f"| cell | pin | edge | state: {names} | g: {names} | Table 1 | p: {names} | Table 2 | c: {names} |")
    print("|---|---|---|---|---|---|---|---|---|")
    first = models[args.corner[0]]
    for cell, data in first["cells"].items():
        g_table, p_table = lecture(cell)
        for pin, pin_entry in data["pins"].items():
            for sense in pin_entry["reported"]:
                for edge in ("fall", "rise"):
                    states, g, p, c = [], [], [], []
                    for corner in args.corner:
                        try:
                            other = models[corner]["cells"][cell]["pins"][pin]
                            state = other["reported"][sense]
                            name = edge + ("/" + state["condition"] if state["condition"] else "")
                            fitted = other["models"][name]
                            entry = fitted["delay"]
                        except KeyError:
                            sys.exit(f"le_table: {corner} has no reported {edge} model of {short(cell)} {pin} {sense}")
                        mark = "*" if "left_out" in fitted else ""
                        states.append((state["condition"] or "-") + (" (tie)" if state["tie"] else ""))
                        g.append(f"{entry['g']:.2f}{mark}")
                        p.append(f"{entry['p']:.2f}{mark}")
                        c.append(f"{entry['c']:.2f}{mark}")
                    state_text = states[0] if len(set(states)) == 1 else " / ".join(states)
                    print(f"| {short(cell)} | {pin} | {edge} | {state_text} | {' / '.join(g)} | {g_table} | "
                          f"{' / '.join(p)} | {p_table} | {' / '.join(c)} |")

    # Worst unseen delay and slew of every model, as a share of the bound, corners side by side
    reports = {}
    for corner in args.corner:
        report = load(Path(args.build) / "validate" / f"{corner}.json")
        if "le" not in report:
            sys.exit(f"le_table: the {corner} validation report has no logical-effort section")
        reports[corner] = {(entry["cell"], entry["pin"], entry["group"]): entry for entry in report["le"]["entries"]}
    print()
    print(f"| cell | pin | model | worst unseen delay: {names} | worst unseen slew: {names} |")
    print("|---|---|---|---|---|")
    for (cell, pin, group) in reports[args.corner[0]]:
        shares = {"delay": [], "slew": []}
        for corner in args.corner:
            entry = reports[corner].get((cell, pin, group))
            if entry is None:
                sys.exit(f"le_table: {corner} has no validation of {short(cell)} {pin} {group}")
            for kind in shares:
                figure = entry["figures"]["unseen"][kind]
                mark = "*" if figure["ratio"] > 1 else ""
                shares[kind].append(f"{figure['error_pct']:+.2f}%{mark}")
        print(f"| {short(cell)} | {pin} | {group} | {' / '.join(shares['delay'])} | {' / '.join(shares['slew'])} |")

if __name__ == "__main__":
    main()
