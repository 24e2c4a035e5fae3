"""Tests of tools/layout_check on the small cases that tests/cases/layout_check/draw.py
draws, and the DR14 fault (tests/faults/core_ring_side_removed.patch) on a copy of
wmf_core's layout. Run with $PYTHON_EXE from the repository's root; prints
`N passed, N failed` and exits 1 if any test failed.
"""

import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "layout_check")
DESIGN = os.path.join(CASES, "design.tcl")
DESIGN_RING0 = os.path.join(CASES, "design_ring0.tcl")
DESIGN_ROW_ENDS = os.path.join(CASES, "design_row_ends.tcl")
CHECK = os.path.join(ROOT, "tools", "layout_check")
RUNS = os.path.join(ROOT, "build", "tests", "layout_check")
sys.dont_write_bytecode = True  # no __pycache__ in tests/cases
sys.path.insert(0, CASES)
import draw  # noqa: E402


def run_check(gds, design=DESIGN, netlists=None):
    netlists = netlists if netlists is not None else os.path.dirname(gds)
    run = subprocess.run([sys.executable, CHECK, gds, design, netlists], capture_output=True, text=True, timeout=300)
    return run.returncode, run.stdout + run.stderr


def case(name, **variant):
    folder = os.path.join(RUNS, name)
    shutil.rmtree(folder, ignore_errors=True)
    return draw.draw(folder, **variant)


def offset_line(output):
    found = re.search(r"largest centroid offset of the matched groups \([^)]*\): ([0-9.]+) um in ([xy]) "
                      r"\(x ([0-9.]+), y ([0-9.]+)", output)
    if not found:
        raise AssertionError(f"no offset line in:\n{output}")
    return float(found.group(1)), found.group(2), float(found.group(3)), float(found.group(4))


class Centroids(unittest.TestCase):
    def test_clean_passes(self):
        code, output = run_check(case("clean"))
        self.assertEqual(code, 0, output)
        self.assertIn("cell lc_cell: PASS", output)
        self.assertIn("ring: p+ tap, closed", output)

    def test_hand_centroid_of_three_units(self):
        # A's units are at columns 1, 2, 3 and rows 1, 3, 2 of the grid (draw.SQUARE,
        # rows from the bottom): x = 10 + 4 * (1, 2, 3) = 14, 18, 22 and
        # y = 20 + 3 * (1, 3, 2) = 23, 29, 26 um, so by hand the centroid is
        # ((14 + 18 + 22) / 3, (23 + 29 + 26) / 3) = (18, 26) um. With the unit at
        # (14, 23) moved by (0.3, -0.6) um it is (18.1, 25.8) um.
        code, output = run_check(case("hand", shift=(0.3, -0.6)))
        found = re.search(r"group A: 3 units, centroid \(([0-9.]+), ([0-9.]+)\) um", output)
        self.assertIsNotNone(found, output)
        self.assertAlmostEqual(float(found.group(1)), 18.1, places=4)
        self.assertAlmostEqual(float(found.group(2)), 25.8, places=4)
        self.assertEqual(code, 1, output)

    def test_offset_just_past_limit_fails(self):
        # 0.033 um on one of three units moves A's centroid by 0.011 um
        code, output = run_check(case("past", shift=(0.033, 0.0)))
        offset, axis, _, _ = offset_line(output)
        self.assertAlmostEqual(offset, 0.011, places=4)
        self.assertEqual(axis, "x")
        self.assertEqual(code, 1, output)
        self.assertIn("cell lc_cell: FAIL", output)

    def test_offset_just_inside_limit_passes(self):
        code, output = run_check(case("inside", shift=(0.0, 0.027)))
        offset, axis, _, _ = offset_line(output)
        self.assertAlmostEqual(offset, 0.009, places=4)
        self.assertEqual(axis, "y")
        self.assertEqual(code, 0, output)

    def test_larger_offset_in_x_is_reported(self):
        code, output = run_check(case("x_larger", shift=(0.033, 0.015)))
        offset, axis, x, y = offset_line(output)
        self.assertEqual(axis, "x")
        self.assertAlmostEqual(offset, 0.011, places=4)
        self.assertAlmostEqual(y, 0.005, places=4)
        self.assertEqual(code, 1, output)

    def test_larger_offset_in_y_is_reported(self):
        code, output = run_check(case("y_larger", shift=(0.015, 0.033)))
        offset, axis, x, y = offset_line(output)
        self.assertEqual(axis, "y")
        self.assertAlmostEqual(offset, 0.011, places=4)
        self.assertAlmostEqual(x, 0.005, places=4)
        self.assertEqual(code, 1, output)


class Dummies(unittest.TestCase):
    def test_missing_dummy_at_row_end_fails(self):
        code, output = run_check(case("row_end", skip=[(0, 2)]))
        self.assertEqual(code, 1, output)
        self.assertRegex(output, r"row 2 of lc_n ends in [ABC] and D")

    def test_missing_dummy_at_column_end_fails(self):
        code, output = run_check(case("column_end", skip=[(2, 0)]))
        self.assertEqual(code, 1, output)
        self.assertRegex(output, r"column 2 of lc_n ends in [ABC] and D")


class DummiesInRows(unittest.TestCase):
    # The same array described with ring 0 and its ring given as rows and columns of D, as sink_n and
    # trim_r give theirs: column ends are held all the same.
    def test_ring0_clean_passes(self):
        code, output = run_check(case("ring0_clean"), design=DESIGN_RING0)
        self.assertEqual(code, 0, output)
        self.assertIn("columns: 5 of 5 with a dummy at both ends", output)
        self.assertNotIn("not required", output)

    def test_ring0_missing_dummy_at_bottom_column_end_fails(self):
        code, output = run_check(case("ring0_column_bottom", skip=[(2, 0)]), design=DESIGN_RING0)
        self.assertEqual(code, 1, output)
        self.assertRegex(output, r"column 2 of lc_n ends in [ABC] and D")

    def test_ring0_missing_dummy_at_top_column_end_fails(self):
        code, output = run_check(case("ring0_column_top", skip=[(3, 4)]), design=DESIGN_RING0)
        self.assertEqual(code, 1, output)
        self.assertRegex(output, r"column 3 of lc_n ends in D and [ABC]")

    def test_ring0_missing_dummy_at_row_end_fails(self):
        code, output = run_check(case("ring0_row_end", skip=[(4, 1)]), design=DESIGN_RING0)
        self.assertEqual(code, 1, output)
        self.assertRegex(output, r"row 1 of lc_n ends in D and [ABC]")

    def test_ring0_dummies_at_row_ends_only_fails(self):
        # Drawn and netlisted as designed, with six dummies, so only the column ends fail
        skip = [(column, row) for column in range(5) for row in (0, 4)]
        code, output = run_check(case("ring0_row_ends_only", skip=skip, dummies=6), design=DESIGN_ROW_ENDS)
        self.assertEqual(code, 1, output)
        self.assertIn("rows: 3 of 3 with a dummy at both ends", output)
        self.assertIn("columns: 2 of 5 with a dummy at both ends", output)
        for column in (1, 2, 3):
            self.assertRegex(output, rf"column {column} of lc_n ends in [ABC] and [ABC]")
        self.assertNotRegex(output, r"group D has")


class Rings(unittest.TestCase):
    def test_ring_with_a_gap_fails(self):
        code, output = run_check(case("ring_gap", ring="gap"))
        self.assertEqual(code, 1, output)
        self.assertIn("ring: p+ tap, open", output)

    def test_ring_closed_in_li_with_broken_tap_fails(self):
        code, output = run_check(case("tap_break", ring="tap_break"))
        self.assertEqual(code, 1, output)
        self.assertIn("ring: p+ tap, open", output)


class Inputs(unittest.TestCase):
    def test_missing_gds_fails(self):
        folder = os.path.join(RUNS, "missing")
        shutil.rmtree(folder, ignore_errors=True)
        os.makedirs(folder)
        code, output = run_check(os.path.join(folder, "lc_cell.gds"))
        self.assertEqual(code, 2, output)
        self.assertIn("is missing", output)

    def test_garbled_gds_fails(self):
        gds = case("garbled")
        with open(gds, "wb") as channel:
            channel.write(b"\x00\x06\x00\x02\x02\x58 this is not a GDS stream " * 7)
        code, output = run_check(gds)
        self.assertEqual(code, 2, output)
        self.assertIn("FAIL (the check could not run)", output)

    def test_group_missing_from_layout_fails(self):
        code, output = run_check(case("no_group_c", skip_group="C"))
        self.assertEqual(code, 1, output)
        self.assertIn("group C has 0 units in the layout and 3 in the schematic", output)

    def test_missing_design_fails(self):
        code, output = run_check(case("no_design"), design=os.path.join(RUNS, "no_design", "none.tcl"))
        self.assertEqual(code, 2, output)

    def test_garbled_design_fails(self):
        gds = case("garbled_design")
        design = os.path.join(RUNS, "garbled_design", "design.tcl")
        with open(design, "w") as channel:
            channel.write("set design {cell lc_cell\ndict set design arrays {lc_n {unit\n")
        code, output = run_check(gds, design=design)
        self.assertEqual(code, 2, output)

    def test_missing_netlist_fails(self):
        gds = case("no_netlist")
        os.remove(os.path.join(RUNS, "no_netlist", "lc_cell", "lc_cell.spice"))
        code, output = run_check(gds)
        self.assertEqual(code, 2, output)

    def test_garbled_netlist_fails(self):
        gds = case("garbled_netlist")
        path = os.path.join(RUNS, "garbled_netlist", "lc_cell", "lc_cell.spice")
        with open(path) as channel:
            text = channel.read()
        with open(path, "w") as channel:
            channel.write(text.replace("XA_0 da g s vss", "XA_0 da g"))
        code, output = run_check(gds)
        self.assertEqual(code, 2, output)
        self.assertIn("XA_0 is a transistor of 2 nodes", output)


class Fault(unittest.TestCase):
    def test_core_ring_side_removed_fails(self):
        # DR14: one side of the p+ ring around core_n left out, on a copy of the cells
        work = tempfile.mkdtemp(prefix="core_ring_", dir=os.path.join(ROOT, "build", "tests"))
        try:
            shutil.copytree(os.path.join(ROOT, "cells"), os.path.join(work, "cells"))
            patch = os.path.join(ROOT, "tests", "faults", "core_ring_side_removed.patch")
            applied = subprocess.run(["patch", "-p1", "-s", "-i", patch], cwd=work, capture_output=True, text=True)
            self.assertEqual(applied.returncode, 0, applied.stdout + applied.stderr)
            rc = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "magic",
                              "sky130A.magicrc")
            os.makedirs(os.path.join(work, "build", "wmf_core"))
            with open(os.path.join(work, "build", "wmf_core", "magic.log"), "w") as log:
                built = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, "cells/wmf_core/layout.tcl"],
                                       cwd=work, stdout=log, stderr=subprocess.STDOUT, timeout=600)
            gds = os.path.join(work, "build", "wmf_core", "wmf_core.gds")
            self.assertEqual(built.returncode, 0)
            self.assertTrue(os.path.isfile(gds))
            code, output = run_check(gds, design=os.path.join(work, "cells", "wmf_ref", "design.tcl"),
                                     netlists=os.path.join(work, "cells"))
            self.assertEqual(code, 1, output)
            self.assertIn("no closed p+ tap ring around core_n", output)
            self.assertIn("cell wmf_core: FAIL", output)
        finally:
            shutil.rmtree(work, ignore_errors=True)


if __name__ == "__main__":
    os.makedirs(RUNS, exist_ok=True)
    suite = unittest.defaultTestLoader.loadTestsFromModule(sys.modules[__name__])
    result = unittest.TextTestRunner(verbosity=2, stream=sys.stdout).run(suite)
    failed = len(result.failures) + len(result.errors)
    print(f"{result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
