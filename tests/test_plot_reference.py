# Kit-median histogram script tests
import json
import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import plot_reference  # noqa: E402

HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "plot_reference.py")


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as stream:
        stream.write(text)
    return path


class PlotReference(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def test_medians_by_hand(self):
        print("errors of 10, -20 and 30% on cell_rise, 5 and -5% on cell_fall")
        rows = ["c,A-Y,combinational,cell_rise,0 0,110,100", "c,A-Y,combinational,cell_rise,0 1,80,100",
                "c,A-Y,combinational,cell_rise,0 2,130,100", "c,A-Y,combinational,cell_fall,0 0,105,100",
                "c,A-Y,combinational,cell_fall,0 1,95,100"]
        path = write(self.folder.name, "reference.csv", HEADER + "\n".join(rows) + "\n")
        figures = plot_reference.medians(plot_reference.read_errors(path))
        self.assertAlmostEqual(figures["cell_rise"], 20)
        self.assertAlmostEqual(figures["cell_fall"], 5)
        self.assertAlmostEqual(figures["all"], 10)

    def test_negative_kit_value_is_relative_to_its_size(self):
        print("kit -20 ps, opcorner -18 ps gives +10%")
        path = write(self.folder.name, "reference.csv", HEADER + "c,A-Y,combinational,cell_fall,0 0,-18,-20\n")
        self.assertAlmostEqual(plot_reference.read_errors(path)["cell_fall"][0], 10)

    def test_bad_input_fails(self):
        cases = {
            "garbled number": HEADER + "c,A-Y,combinational,cell_rise,0 0,1x0,100\n",
            "missing column": "cell,arc,table,index,own_ps,kit_ps\nc,A-Y,cell_rise,0 0,110,100\n",
            "no entries": HEADER,
            "zero kit value": HEADER + "c,A-Y,combinational,cell_rise,0 0,110,0\n",
            "unknown table": HEADER + "c,A-Y,combinational,cell_power,0 0,110,100\n",
        }
        for name, text in cases.items():
            print(f"{name} must fail")
            path = write(self.folder.name, "bad.csv", text)
            with self.assertRaises(ValueError):
                plot_reference.read_errors(path)
        print("missing file must fail")
        with self.assertRaises(OSError):
            plot_reference.read_errors(os.path.join(self.folder.name, "absent.csv"))

    def test_median_must_match_signoff(self):
        path = write(self.folder.name, "reference.csv", HEADER + "c,A-Y,combinational,cell_rise,0 0,110,100\n")
        for theirs, code in ((10.0, 0), (10.02, 1)):
            print(f"signoff's median {theirs}% against 10%: exit {code}")
            report = write(self.folder.name, "report.json",
                           json.dumps({"figures": {"kit_median_error_tt_025C_1v80_plain_pct": theirs}}))
            result = subprocess.run([sys.executable, SCRIPT, "--csv", path, "--corner", "tt_025C_1v80", "--report",
                                     report, "--out", os.path.join(self.folder.name, "plot.png")],
                                    capture_output=True, text=True)
            self.assertEqual(result.returncode, code, result.stdout + result.stderr)
        print("report without the figure must fail")
        report = write(self.folder.name, "report.json", json.dumps({"figures": {}}))
        result = subprocess.run([sys.executable, SCRIPT, "--csv", path, "--corner", "tt_025C_1v80", "--report", report,
                                 "--out", os.path.join(self.folder.name, "plot.png")], capture_output=True, text=True)
        self.assertEqual(result.returncode, 1)


if __name__ == "__main__":
    unittest.main(verbosity=2)
