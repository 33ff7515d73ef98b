"""Known answers for tools/kitrules.py (LU.b and the wide-line space)."""
import math
import os
import shutil
import subprocess
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "tools", "kitrules.py")
CASES = os.path.join(HERE, "cases", "kitrules", "make_cases.py")
INF = math.inf

# case: exit status, count of violations and worst figure of the rule it tests
LU_B = {
    "lu_far": (1, 1, 25.0),
    "lu_near": (0, 0, 15.0),
    "lu_inside": (0, 0, 19.9),
    "lu_outside": (1, 1, 20.1),
    "lu_diagonal_in": (0, 0, 19.09),
    "lu_diagonal_out": (1, 1, 20.51),
    "lu_long_strip": (1, 1, 31.0),
    "lu_ring_wide": (1, 1, 39.0),
    "lu_ring_narrow": (0, 0, 17.0),
    "lu_in_nwell": (0, 0, 0.0),
    "lu_in_pwell_block": (0, 0, 0.0),
    "lu_pplus_in_nwell": (1, 1, 25.0),
    "lu_tie_without_contact": (1, 1, 25.0),
}
WIDE_SPACE = {
    "m1_close": (1, 1, 0.20),
    "m1_below_space": (1, 1, 0.21),
    "m1_at_space": (0, 0, 0.22),
    "m1_at_width": (0, 0, INF),
    "m2_close": (1, 1, 0.20),
    "m2_close_instances": (1, 1, 0.20),
    "m2_apart": (0, 0, 0.25),
    "m2_below_space": (1, 1, 0.23),
    "m2_at_space": (0, 0, 0.24),
    "m2_at_width": (0, 0, INF),
    "m2_above_width": (1, 1, 0.22),
    "m2_one_wide": (1, 1, 0.22),
    "m2_at_run": (0, 0, INF),
    "m2_above_run": (1, 1, 0.22),
    "m3_close": (1, 1, 0.20),
    "m4_close": (1, 1, 0.20),
    "m5_close": (1, 1, 0.20),
    "tm1_close": (0, 0, INF),
    "m3_tier_close": (1, 1, 0.5),
    "m3_tier_below_space": (1, 1, 0.59),
    "m3_tier_at_space": (0, 0, 0.6),
    "m3_tier_at_run": (0, 0, 0.5),
    "m3_tier_above_run": (1, 1, 0.5),
    "m3_tier_at_width": (0, 0, 0.5),
    "m3_tier_above_width": (1, 1, 0.5),
    "m1_tier_close": (1, 1, 0.5),
    "tm2_close": (1, 1, 4.0),
    "tm2_below_space": (1, 1, 4.9),
    "tm2_at_space": (0, 0, 5.0),
    "tm2_at_run": (0, 0, INF),
    "tm2_above_run": (1, 1, 4.0),
    "tm2_at_width": (0, 0, INF),
    "tm2_above_width": (1, 1, 4.0),
}


def python_with_klayout():
    for exe in (os.environ.get("PYTHON_EXE"), "/opt/eda/bin/python"):
        if exe and shutil.which(exe):
            return exe
    return None


class KitRules(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.python = python_with_klayout()
        if cls.python is None:
            raise RuntimeError("no Python with the klayout module: set PYTHON_EXE")
        cls.tmp = tempfile.mkdtemp()
        subprocess.run([cls.python, CASES, cls.tmp], check=True, capture_output=True, text=True)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.tmp)

    def check(self, *args):
        run = subprocess.run([self.python, SCRIPT, *args], capture_output=True, text=True)
        figures = {}
        for line in run.stdout.splitlines():
            name, eq, value = line.partition(" = ")
            if eq:
                figures[name] = float(value)
        return run.returncode, figures, run.stdout + run.stderr

    def case(self, name, top=True):
        path = os.path.join(self.tmp, name + ".gds")
        return self.check(path, name) if top else self.check(path)

    def expect(self, name, prefix, figure, status, count, worst, tolerance):
        rc, figures, out = self.case(name)
        self.assertEqual(rc, status, out)
        self.assertEqual(figures[prefix + "_violations"], count, out)
        if worst == INF:
            self.assertEqual(figures[prefix + figure], INF, out)
        else:
            self.assertAlmostEqual(figures[prefix + figure], worst, delta=tolerance, msg=out)

    def test_other_rule_clean(self):
        rc, figures, out = self.case("lu_far")
        self.assertEqual(figures["wide_space_violations"], 0, out)
        rc, figures, out = self.case("m2_close")
        self.assertEqual(figures["lu_b_violations"], 0, out)
        self.assertAlmostEqual(figures["lu_b_farthest_um"], 4.0, delta=0.01, msg=out)

    def test_single_top_cell_found(self):
        rc, figures, out = self.case("m2_close", top=False)
        self.assertEqual(rc, 1, out)
        self.assertIn("cell m2_close", out)

    def test_missing_file_fails(self):
        rc, figures, out = self.check(os.path.join(self.tmp, "absent.gds"), "absent")
        self.assertEqual(rc, 2, out)
        self.assertIn("no layout file", out)

    def test_missing_top_cell_fails(self):
        rc, figures, out = self.check(os.path.join(self.tmp, "m2_apart.gds"), "nosuch")
        self.assertEqual(rc, 2, out)
        self.assertIn("no cell nosuch", out)

    def test_not_a_layout_fails(self):
        path = os.path.join(self.tmp, "text.gds")
        with open(path, "w") as f:
            f.write("not a layout\n")
        rc, figures, out = self.check(path, "text")
        self.assertEqual(rc, 2, out)

    def test_missing_activ_fails(self):
        rc, figures, out = self.case("lu_no_activ")
        self.assertEqual(rc, 2, out)
        self.assertNotIn("lu_b_violations", figures)
        self.assertIn("needs Activ", out)

    def test_missing_metal1_fails(self):
        rc, figures, out = self.case("no_metal1")
        self.assertEqual(rc, 2, out)
        self.assertNotIn("wide_space_violations", figures)
        self.assertIn("needs Metal1", out)


# One test a case
for name, (status, count, worst) in LU_B.items():
    setattr(KitRules, "test_" + name, lambda self, n=name, s=status, c=count, w=worst:
            self.expect(n, "lu_b", "_farthest_um", s, c, w, 0.01))
for name, (status, count, worst) in WIDE_SPACE.items():
    setattr(KitRules, "test_" + name, lambda self, n=name, s=status, c=count, w=worst:
            self.expect(n, "wide_space", "_min_um", s, c, w, 0.0015))


if __name__ == "__main__":
    unittest.main()
