# Run Liberty comparison script tests
import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import compare_libraries  # noqa: E402

SOURCE = os.path.join(os.path.dirname(__file__), "..")
SCRIPT = os.path.join(SOURCE, "scripts", "compare_libraries.py")
TYPICAL = os.path.join(SOURCE, "lib", "opcorner_sky130_fd_sc_hd__tt_025C_1v80.lib")

SLEWS = [0.01, 0.04]
LOADS = [0.0005, 0.002]
BASE = [[0.100, 0.200], [0.300, 0.400]]


def numbers(values):
    return ", ".join(f"{value:.10g}" for value in values)


def table(kind, rows, slews, loads):
    indent = " " * 20
    text = [f'                {kind} ("tmg_test") {{',
            f'{indent}index_1 ("{numbers(slews)}");',
            f'{indent}index_2 ("{numbers(loads)}");']
    quoted = [f'"{numbers(row)}"' for row in rows]
    text.append(f"{indent}values (" + (", \\\n" + indent + "        ").join(quoted) + ");")
    text.append("                }")
    return text


def cell(name, rows=BASE, capacitance=0.0035, slews=SLEWS, loads=LOADS, kinds=None, when=None):
    text = [f'    cell ("sky130_fd_sc_hd__{name}") {{',
            '        pin ("A") {',
            "            direction : input;",
            f"            capacitance : {capacitance:.10g};",
            f"            rise_capacitance : {capacitance:.10g};",
            f"            fall_capacitance : {capacitance:.10g};",
            "        }",
            '        pin ("Y") {',
            "            direction : output;",
            '            function : "!A";',
            "            timing () {",
            '                related_pin : "A";']
    if when:
        text.append(f'                when : "{when}";')
    for kind in kinds or compare_libraries.KINDS:
        text += table(kind, rows, slews, loads)
    text += ["            }", "        }", "    }"]
    return text


def liberty(*cells):
    text = ['library ("test") {',
            "    /* Generated for a test */",
            '    time_unit : "1ns";',
            '    capacitive_load_unit (1.0000000000, "pf");']
    for lines in cells:
        text += lines
    return "\n".join(text + ["}"]) + "\n"


def shifted(rows, i, j, change):
    out = [list(row) for row in rows]
    out[i][j] += change
    return out


class CompareLibraries(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, name, text):
        path = os.path.join(self.folder.name, name)
        with open(path, "w") as stream:
            stream.write(text)
        return path

    def rows(self, before, after):
        old = compare_libraries.read_library(self.write("before.lib", before))
        new = compare_libraries.read_library(self.write("after.lib", after))
        return compare_libraries.compare(old, new)

    def run_script(self, *paths):
        return subprocess.run([sys.executable, SCRIPT, *paths], capture_output=True, text=True)

    def assert_fails(self, before, after, *expected):
        run = self.run_script(self.write("before.lib", before), self.write("after.lib", after))
        self.assertNotEqual(run.returncode, 0)
        self.assertEqual(run.stdout, "")
        for text in expected:
            self.assertIn(text, run.stderr)
        return run.stderr

    def test_largest_entry_in_both_orders(self):
        print("the larger table change wins, whether it comes first or last")
        before = liberty(cell("inv_1"), cell("inv_2"))
        for first, last, cell_name in ((0.003, 0.001, "inv_1"), (0.001, 0.003, "inv_2")):
            after = liberty(cell("inv_1", shifted(BASE, 0, 0, first)), cell("inv_2", shifted(BASE, 1, 1, last)))
            rows = self.rows(before, after)
            for kind in compare_libraries.KINDS:
                change, place = rows[kind].absolute
                self.assertAlmostEqual(change, 3.0, places=9)
                self.assertTrue(place.startswith(f"{cell_name} A to Y"), place)

    def test_largest_capacitance_in_both_orders(self):
        print("the larger capacitance change wins, whether it comes first or last")
        before = liberty(cell("inv_1"), cell("inv_2"))
        for first, last, cell_name in ((0.0002, 0.0001, "inv_1"), (0.0001, 0.0002, "inv_2")):
            after = liberty(cell("inv_1", capacitance=0.0035 + first), cell("inv_2", capacitance=0.0035 + last))
            change, place = self.rows(before, after)["pin capacitance"].absolute
            self.assertAlmostEqual(change, 0.2, places=9)
            self.assertTrue(place.startswith(f"{cell_name} A "), place)

    def test_negative_change_counted_by_size(self):
        print("a fall of 5 ps beats a rise of 2 ps and keeps its sign")
        rows = shifted(shifted(BASE, 0, 1, 0.002), 1, 0, -0.005)
        change, place = self.rows(liberty(cell("inv_1")), liberty(cell("inv_1", rows)))["cell_rise"].absolute
        self.assertAlmostEqual(change, -5.0, places=9)
        self.assertIn("row 2 column 1", place)
        print("a capacitance fall of 0.3 fF is found the same way")
        change, _ = self.rows(liberty(cell("inv_1"), cell("inv_2")),
                              liberty(cell("inv_1", capacitance=0.0032), cell("inv_2", capacitance=0.0036))
                              )["pin capacitance"].absolute
        self.assertAlmostEqual(change, -0.3, places=9)

    def test_absolute_and_relative_at_different_entries(self):
        print("1 ps on a 10 ps entry is the larger share, 5 ps on a 1 ns entry the larger change")
        before = [[0.010, 0.200], [0.300, 1.000]]
        after = [[0.011, 0.200], [0.300, 1.005]]
        largest = self.rows(liberty(cell("inv_1", before)), liberty(cell("inv_1", after)))["cell_fall"]
        self.assertAlmostEqual(largest.absolute[0], 5.0, places=9)
        self.assertIn("row 2 column 2", largest.absolute[1])
        self.assertAlmostEqual(largest.relative[0], 10.0, places=6)
        self.assertIn("row 1 column 1", largest.relative[1])

    def test_hand_computed_figure(self):
        print("0.100 ns to 0.1021 ns is +2.1 ps and +2.1 %, with the slew and load of the entry")
        before = self.write("before.lib", liberty(cell("inv_2", when="!B")))
        after = self.write("after.lib", liberty(cell("inv_2", shifted(BASE, 0, 0, 0.0021), when="!B")))
        run = self.run_script(before, after)
        self.assertEqual(run.returncode, 0, run.stderr)
        print(run.stdout)
        place = 'inv_2 A to Y when "!B", row 1 column 1 (slew 10.00 ps, load 0.500 fF)'
        self.assertIn(f"| cell_rise | +2.100 ps | {place} | +2.100% | {place} |", run.stdout)
        self.assertIn("| pin capacitance | +0.0000 fF | no change | +0.000% | no change |", run.stdout)

    def test_grid_change_is_reported(self):
        print("a grid scaled by 1.1 shows +10 % on index_1 and index_2 while the values stand still")
        after = liberty(cell("inv_1", slews=[value * 1.1 for value in SLEWS], loads=[value * 1.1 for value in LOADS]))
        rows = self.rows(liberty(cell("inv_1")), after)
        self.assertAlmostEqual(rows["index_1 (slew)"].relative[0], 10.0, places=6)
        self.assertAlmostEqual(rows["index_2 (load)"].relative[0], 10.0, places=6)
        self.assertEqual(rows["cell_rise"].absolute[0], 0)

    def test_missing_file_fails(self):
        print("a missing file fails and is named")
        run = self.run_script(self.write("before.lib", liberty(cell("inv_1"))), os.path.join(self.folder.name, "no.lib"))
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("no.lib: cannot read", run.stderr)

    def test_garbled_row_fails(self):
        print("a garbled values row fails with its file and line")
        text = liberty(cell("inv_1"))
        lines = text.splitlines()
        number = next(n for n, line in enumerate(lines, 1) if '"0.3, 0.4");' in line)
        garbled = text.replace('"0.3, 0.4");', '"0.3, 0.4x");', 1)
        self.assert_fails(liberty(cell("inv_1")), garbled, f"after.lib:{number}:", "0.4x")
        print("a values row without its closing quote fails too")
        self.assert_fails(liberty(cell("inv_1")), text.replace('"0.3, 0.4");', '"0.3, 0.4);', 1),
                          f"after.lib:{number}: cannot read values row")

    def test_table_in_one_file_fails(self):
        print("a cell_fall table in only one file fails")
        kinds = [kind for kind in compare_libraries.KINDS if kind != "cell_fall"]
        self.assert_fails(liberty(cell("inv_1")), liberty(cell("inv_1", kinds=kinds)),
                          "after.lib: has no table cell_fall of inv_1 A to Y")
        print("a cell in only one file fails")
        self.assert_fails(liberty(cell("inv_1"), cell("inv_2")), liberty(cell("inv_1")),
                          "after.lib: has no cell inv_2")

    def test_shape_mismatch_fails(self):
        print("a 2 by 2 table against a 2 by 3 table fails")
        wide = liberty(cell("inv_1", [row + [0.5] for row in BASE], loads=LOADS + [0.008]))
        self.assert_fails(liberty(cell("inv_1")), wide, "is 2 by 3", "is 2 by 2")
        print("a values row that does not fit its own index fails")
        short = liberty(cell("inv_1", [BASE[0], [0.3]]))
        self.assert_fails(liberty(cell("inv_1")), short, "after.lib:", "index is 2 by 2")

    def test_library_against_itself(self):
        print("the committed tt_025C_1v80 library against itself shows no change")
        run = self.run_script(TYPICAL, TYPICAL)
        self.assertEqual(run.returncode, 0, run.stderr)
        rows = [line for line in run.stdout.splitlines() if line.startswith("| ") and "quantity" not in line]
        self.assertEqual(len(rows), 7)
        for line in rows:
            self.assertRegex(line, r"^\| [^|]+ \| \+0\.0+ (ps|fF) \| no change \| \+0\.000% \| no change \|$")


if __name__ == "__main__":
    unittest.main(verbosity=2)
