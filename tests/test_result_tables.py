# Guide result-table script tests
import io
import os
import sys
import unittest
from contextlib import redirect_stdout

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import result_tables  # noqa: E402


def entry(pin, kind, ratio, pct):
    return {"pin": pin, "table": kind, "unseen": {"ratio": ratio, "error_pct": pct, "error_ps": pct / 2}}


def validate(first, second):
    tables = [entry("A", kind, first, 1.0) for kind in result_tables.TABLES]
    tables += [entry("B", kind, second, -2.0) for kind in result_tables.TABLES]
    return {"cells": {"sky130_fd_sc_hd__nand2_1": {"tables": tables}}}


class ResultTables(unittest.TestCase):
    def test_worst_pin_in_both_orders(self):
        print("the pin with the larger share of the bound is printed, whichever comes first")
        for first, second, pin in ((0.3, 0.6, "B"), (0.6, 0.3, "A")):
            out = io.StringIO()
            with redirect_stdout(out):
                result_tables.written(["tt"], [validate(first, second)])
            row = [line for line in out.getvalue().splitlines() if "| cell_rise |" in line][0]
            self.assertIn(f"| nand2_1 | cell_rise | {pin} ", row)
            self.assertIn(f"{max(first, second):.2f} |", row)

    def test_missing_kind_and_file_fail(self):
        print("a cell without fall_transition figures fails")
        broken = validate(0.3, 0.6)
        broken["cells"]["sky130_fd_sc_hd__nand2_1"]["tables"] = [
            e for e in broken["cells"]["sky130_fd_sc_hd__nand2_1"]["tables"] if e["table"] != "fall_transition"]
        with self.assertRaises(SystemExit), redirect_stdout(io.StringIO()):
            result_tables.written(["tt"], [broken])
        print("a missing model file fails")
        with self.assertRaises(SystemExit):
            result_tables.load("/nonexistent/model/tt.json")


if __name__ == "__main__":
    unittest.main(verbosity=2)
