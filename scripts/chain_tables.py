#!/usr/bin/env python3
"""Print the chain tables of the user guide from `opcorner chains` reports and `opcorner path`."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

from compare_runs import load


def calculator(opcorner, file, corner, slew_ps):
    # Path delays for a rising and a falling input, or the reason the calculator stops
    run = subprocess.run([opcorner, "path", file, "--corner", corner, "--input-slew-ps", repr(slew_ps)],
                         capture_output=True, text=True)
    if run.returncode != 0:
        message = (run.stderr.strip().splitlines() or ["no message"])[-1]
        model = re.search(r"model model:[^/]+__([^/]+)/[^/]+/(\S+) is left out", message)
        if not model:
            sys.exit(f"chain_tables: opcorner path {file} --corner {corner} failed: {message}")
        return None, f"stops on {model.group(1)}/{model.group(2)}"
    delays, edge = {}, None
    for line in run.stdout.splitlines():
        heading = re.match(r"(rising|falling) path input, in ps$", line)
        if heading:
            edge = "rise" if heading.group(1) == "rising" else "fall"
            continue
        total = re.match(r"\s+path delay ([0-9.]+) ps", line)
        if total and edge:
            delays[edge] = float(total.group(1))
            edge = None
    if set(delays) != {"rise", "fall"}:
        sys.exit(f"chain_tables: opcorner path {file} --corner {corner} printed no delay for both input edges")
    return delays, None


def table(build, opcorner, corner):
    report = load(Path(build) / "chains" / corner / "report.json")
    runs = {}
    for row in report["rows"]:
        runs.setdefault((row["chain"], row["slew"]), {})[row["input_edge"]] = row
    print(f"#### {corner}\n")
    print("| chain | input slew | ngspice rise / fall (ps) | OpenSTA rise / fall (ps) | OpenSTA error "
          "| calculator rise / fall (ps) | calculator error |")
    print("|---|---|---|---|---|---|---|")
    for (chain, slew), edges in sorted(runs.items(), key=lambda item: (item[0][0], item[0][1] != "ring")):
        if set(edges) != {"rise", "fall"}:
            sys.exit(f"chain_tables: {corner} {chain} {slew} lacks a rising or a falling row")
        rise, fall = edges["rise"], edges["fall"]
        name = chain.removeprefix("chain_")
        cells = [name, f"{slew}, {rise['slew_ps']:.1f} ps",
                 f"{rise['spice_ps']:.1f} / {fall['spice_ps']:.1f}",
                 f"{rise['sta_ps']:.1f} / {fall['sta_ps']:.1f}",
                 f"{100 * rise['error']:+.2f}% / {100 * fall['error']:+.2f}%"]
        delays, stop = calculator(opcorner, rise["file"], corner, rise["slew_ps"])
        if delays:
            errors = [(delays[e] - edges[e]["spice_ps"]) / edges[e]["spice_ps"] for e in ("rise", "fall")]
            cells += [f"{delays['rise']:.1f} / {delays['fall']:.1f}", f"{100 * errors[0]:+.1f}% / {100 * errors[1]:+.1f}%"]
        else:
            cells += [stop, "-"]
        print("| " + " | ".join(cells) + " |")
    print()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build")
    parser.add_argument("--opcorner", default="build/cmake/opcorner")
    parser.add_argument("--corner", action="append", required=True)
    args = parser.parse_args()
    for corner in args.corner:
        table(args.build, args.opcorner, corner)


if __name__ == "__main__":
    main()
