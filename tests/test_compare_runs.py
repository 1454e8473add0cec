# Run comparison script tests
import json
import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import compare_runs  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "compare_runs.py")


def table(kind, ratio, pct):
    return {"pin": "A", "table": kind, "unseen": {"ratio": ratio, "error_pct": pct, "error_ps": pct / 2}}


def validate(tables_a, tables_b, cap_a=3.0):
    pins = {"A": {"rise": {"reference_ff": cap_a}, "fall": {"reference_ff": cap_a + 0.5}}}
    return {"cells": {"sky130_fd_sc_hd__inv_2": {"tables": tables_a, "pins": pins},
                      "sky130_fd_sc_hd__nand3_1": {"tables": tables_b, "pins": {}}}}


KINDS = compare_runs.TABLES


class CompareRuns(unittest.TestCase):
    def test_worst_in_both_orders(self):
        print("the larger ratio wins whichever cell holds it")
        first = [table(kind, 0.2, 1.0) for kind in KINDS]
        second = [table(kind, 0.7, -3.5) for kind in KINDS]
        for a, b in ((first, second), (second, first)):
            worst = compare_runs.worst_tables(validate(a, b))
            for kind in KINDS:
                self.assertEqual(worst[kind]["ratio"], 0.7)
                self.assertEqual(worst[kind]["error_pct"], -3.5)

    def test_missing_table_kind_fails(self):
        print("a run without fall_transition figures fails")
        tables = [table(kind, 0.2, 1.0) for kind in KINDS if kind != "fall_transition"]
        with self.assertRaises(SystemExit):
            compare_runs.worst_tables(validate(tables, tables))

    def test_garbled_and_missing_files_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            for name in ("before", "after"):
                os.makedirs(os.path.join(folder, name, "validate"))
            tables = [table(kind, 0.2, 1.0) for kind in KINDS]
            with open(os.path.join(folder, "before", "validate", "tt.json"), "w") as stream:
                json.dump(validate(tables, tables), stream)
            print("the later run has no file")
            run = subprocess.run([sys.executable, SCRIPT, os.path.join(folder, "before"), os.path.join(folder, "after"),
                                  "--corner", "tt"], capture_output=True, text=True)
            self.assertNotEqual(run.returncode, 0)
            print("the later run's file is garbled")
            with open(os.path.join(folder, "after", "validate", "tt.json"), "w") as stream:
                stream.write("{\"cells\": ")
            run = subprocess.run([sys.executable, SCRIPT, os.path.join(folder, "before"), os.path.join(folder, "after"),
                                  "--corner", "tt"], capture_output=True, text=True)
            self.assertNotEqual(run.returncode, 0)
            print("both files whole: the capacitance change is printed")
            with open(os.path.join(folder, "after", "validate", "tt.json"), "w") as stream:
                json.dump(validate(tables, tables, cap_a=3.3), stream)
            run = subprocess.run([sys.executable, SCRIPT, os.path.join(folder, "before"), os.path.join(folder, "after"),
                                  "--corner", "tt"], capture_output=True, text=True)
            self.assertEqual(run.returncode, 0, run.stderr)
            self.assertIn("| inv_2 | A | rise | 3.0000 | 3.3000 | +10.00% |", run.stdout)


if __name__ == "__main__":
    unittest.main(verbosity=2)
