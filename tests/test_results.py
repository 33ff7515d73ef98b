"""Known answers for tools/results.py (the README's results table)."""
import os
import shutil
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import results  # noqa: E402

CASE = os.path.join(HERE, "cases", "results")


class Results(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.mkdtemp()
        self.run = os.path.join(self.tmp, "run")
        shutil.copytree(CASE, self.run)
        self.readme = os.path.join(self.run, "README.md")

    def tearDown(self):
        shutil.rmtree(self.tmp)

    def write(self):
        return results.main([self.run, os.path.join(self.run, "limits.toml"), self.readme, "--run", "case run"])

    def text(self):
        with open(self.readme) as f:
            return f.read()

    def test_known_table(self):
        self.assertEqual(self.write(), 0)
        t = self.text()
        self.assertIn("| power_fast | func_fast.p_uw | tt | 408 uW | <= 650 uW | schematic | met |", t)
        # one line per corner, in the run's order, with signoff's status of the row
        a = t.index("| vbp_range_fast | bulk_fast.drop_mv | tt | 177.1 mV | >= 0, <= 250 mV | schematic | missed |")
        b = t.index("| vbp_range_fast | bulk_fast.drop_mv | slow | -3.5 mV | >= 0, <= 250 mV | schematic | missed |")
        self.assertLess(a, b)
        self.assertIn("| offset_tt | mc.off_mv | - | - | <= 2 mV (sigma of 20) | - | not measured |", t)
        self.assertIn("verdict SIGNOFF OPEN", t)
        self.assertTrue(t.startswith("# Case README\nbefore\n"))
        self.assertTrue(t.endswith("after\n"))
        self.assertNotIn("old table", t)

    def test_rewrite_is_stable(self):
        self.assertEqual(self.write(), 0)
        first = self.text()
        self.assertEqual(self.write(), 0)
        self.assertEqual(self.text(), first)

    def test_missing_values_fails(self):
        os.remove(os.path.join(self.run, "spec", "values.csv"))
        self.assertEqual(self.write(), 1)

    def test_garbled_value_fails(self):
        p = os.path.join(self.run, "spec", "values.csv")
        with open(p, "a") as f:
            f.write("power_fast,slow,four hundred,uW,schematic\n")
        self.assertEqual(self.write(), 1)

    def test_short_line_fails(self):
        p = os.path.join(self.run, "spec", "values.csv")
        with open(p, "a") as f:
            f.write("power_fast,slow,400\n")
        self.assertEqual(self.write(), 1)

    def test_row_without_status_fails(self):
        p = os.path.join(self.run, "spec", "table.md")
        with open(p) as f:
            t = f.read().replace("| Power fast |", "| Power, other |")
        with open(p, "w") as f:
            f.write(t)
        self.assertEqual(self.write(), 1)

    def test_no_verdict_fails(self):
        with open(os.path.join(self.run, "report.json"), "w") as f:
            f.write("{}")
        self.assertEqual(self.write(), 1)

    def test_readme_without_markers_fails(self):
        with open(self.readme, "w") as f:
            f.write("# no place for the table\n")
        self.assertEqual(self.write(), 1)


if __name__ == "__main__":
    unittest.main()
