"""Known answers for benches/tcq.py (clock-to-q of the func_fast bench)."""
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import tcq  # noqa: E402

HEAD = "time v(clk4) v(q) v(xdut.xsl.outp) v(xdut.xsl.outn) v(xdut.lat)\n"


def ramp(t, t0, lo, hi, tr=20e-12):
    """Edge from lo to hi centred at t0 with full width tr."""
    if t <= t0 - tr / 2:
        return lo
    if t >= t0 + tr / 2:
        return hi
    return lo + (hi - lo) * (t - (t0 - tr / 2)) / tr


def waves(decisions, vdd=1.2, period=10e-9, glitch=False, dt=5e-12, toggle=True):
    """Synthetic bench output. decisions: (clk-to-lat, lat-to-split,
    split-to-q) in seconds per decision; q toggles each decision, or stays
    low (toggle False)."""
    rows = []
    n = len(decisions)
    tend = period * (n + 1)
    t = 0.0
    while t <= tend:
        k = min(int(t // period), n - 1)
        tc = k * period + 2e-9                   # clk4 edge that starts latch
        s, r, q_ = decisions[k]
        clk = ramp(t, tc, 0, vdd) if abs(t - tc) < 1.25e-9 else (vdd if 0 < (t - tc) % 2.5e-9 < 1.25e-9 else 0)
        lat = ramp(t, tc + s, 0, vdd) if t < tc + 2.5e-9 else ramp(t, tc + 2.5e-9, vdd, 0)
        split = tc + s + r
        od = ramp(t, split, 0, vdd, tr=100e-12) if t < tc + 2.5e-9 else 0
        sign = 1 if k % 2 == 0 else -1
        outp = 0.6 + sign * od / 2
        outn = 0.6 - sign * od / 2
        old = 0 if k % 2 == 0 else vdd           # q toggles every decision
        new = vdd - old
        q = ramp(t, split + q_, old, new) if t >= k * period else old
        if not toggle:
            q = 0.0
        if glitch and k == 1 and split + q_ + 0.3e-9 < t < split + q_ + 0.4e-9:
            q = old
        rows.append(f"{t:.6e} {clk:.6e} {q:.6e} {outp:.6e} {outn:.6e} {lat:.6e}\n")
        t += dt
    return HEAD + "".join(rows)


PERIOD = 10e-9                                   # a decision in waves()
ALL = "0 1\n"                                    # a window over every decision


def window(first, last):
    """The window of decisions first to last (inclusive) of waves()."""
    return f"{first * PERIOD:.6e} {(last + 1) * PERIOD:.6e}\n"


class Tcq(unittest.TestCase):
    def run_on(self, text, win=ALL):
        d = tempfile.mkdtemp()
        if text is not None:
            with open(os.path.join(d, "tcq_waves.txt"), "w") as f:
                f.write(text)
        if win is not None:
            with open(os.path.join(d, "tcq_window.txt"), "w") as f:
                f.write(win)
        r = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "tcq.py"), d],
                           capture_output=True, text=True)
        figs = {}
        for line in r.stdout.splitlines():
            k, eq, v = line.partition(" = ")
            if eq:                                # figures only, not the reasons
                figs[k] = float(v)
        return r.returncode, figs

    def test_known_delay(self):
        # three decisions; the worst is the second: 0.5 + 0.3 + 0.2 = 1.0 ns
        rc, f = self.run_on(waves([(0.4e-9, 0.3e-9, 0.2e-9), (0.5e-9, 0.3e-9, 0.2e-9), (0.4e-9, 0.2e-9, 0.1e-9)]))
        self.assertEqual(rc, 0)
        self.assertAlmostEqual(f["tcq_ns"], 1.0, delta=0.02)
        self.assertAlmostEqual(f["seq_ns"], 0.5, delta=0.02)
        self.assertAlmostEqual(f["regen_ns"], 0.3, delta=0.03)
        self.assertAlmostEqual(f["sr_ns"], 0.2, delta=0.03)

    def test_worst_in_either_order(self):
        a, b = (0.4e-9, 0.3e-9, 0.2e-9), (0.4e-9, 0.9e-9, 0.2e-9)
        for order in ([a, b, a], [b, a, a], [a, a, b]):
            rc, f = self.run_on(waves(order))
            self.assertEqual(rc, 0)
            self.assertAlmostEqual(f["tcq_ns"], 1.5, delta=0.03)

    def test_double_crossing_fails(self):
        # a glitch withholds the delay figures (the delay row then fails)
        rc, f = self.run_on(waves([(0.4e-9, 0.3e-9, 0.2e-9)] * 3, glitch=True))
        self.assertEqual(rc, 0)
        self.assertEqual(f["q_glitches"], 1)
        self.assertNotIn("tcq_ns", f)
        rc, f = self.run_on(waves([(0.4e-9, 0.3e-9, 0.2e-9)] * 3))
        self.assertEqual(f["q_glitches"], 0)
        self.assertIn("tcq_ns", f)

    def test_missing_file_fails(self):
        rc, _ = self.run_on(None)
        self.assertNotEqual(rc, 0)

    def test_garbled_file_fails(self):
        rc, _ = self.run_on(HEAD + "0 1 2\n")
        self.assertNotEqual(rc, 0)
        rc, _ = self.run_on("time v(q)\n0 0\n1e-9 1\n")
        self.assertNotEqual(rc, 0)

    def test_window_only(self):
        # the slow first decision lies outside the window: 0.5 + 0.3 + 0.2 ns
        slow, mid, fast = (0.4e-9, 0.9e-9, 0.2e-9), (0.2e-9, 0.2e-9, 0.1e-9), (0.5e-9, 0.3e-9, 0.2e-9)
        rc, f = self.run_on(waves([slow, mid, fast, mid]), window(1, 3))
        self.assertEqual(rc, 0)
        self.assertAlmostEqual(f["tcq_ns"], 1.0, delta=0.02)
        self.assertEqual(f["timed"], 3)
        # and the other way round: only the slow one in the window
        rc, f = self.run_on(waves([fast, slow, mid, mid]), window(1, 1))
        self.assertEqual(rc, 0)
        self.assertAlmostEqual(f["tcq_ns"], 1.5, delta=0.03)
        self.assertEqual(f["timed"], 1)

    def test_glitch_outside_window_not_counted(self):
        # the glitch is in decision 1; a window over decision 2 alone passes
        a = (0.4e-9, 0.3e-9, 0.2e-9)
        rc, f = self.run_on(waves([a] * 3, glitch=True), window(2, 2))
        self.assertEqual(rc, 0)
        self.assertEqual(f["timed"], 1)
        self.assertEqual(f["q_glitches"], 0)
        self.assertIn("tcq_ns", f)
        rc, f = self.run_on(waves([a] * 3, glitch=True), window(1, 2))
        self.assertEqual(rc, 0)
        self.assertEqual(f["q_glitches"], 1)
        self.assertNotIn("tcq_ns", f)

    def test_window_missing_or_garbled_fails(self):
        text = waves([(0.4e-9, 0.3e-9, 0.2e-9)] * 2)
        for win in (None, "", "1e-9\n", "1e-9 2e-9 3e-9\n", "a b\n", "2e-9 1e-9\n", "nan 1\n"):
            rc, _ = self.run_on(text, win)
            self.assertNotEqual(rc, 0, win)

    def test_empty_window_fails(self):
        # a window with no latch in it times nothing
        rc, _ = self.run_on(waves([(0.4e-9, 0.3e-9, 0.2e-9)] * 2), "1e-3 2e-3\n")
        self.assertNotEqual(rc, 0)

    def test_no_latch_fails(self):
        text = HEAD + "".join(f"{i*1e-11:.3e} 0 0 0.6 0.6 0\n" for i in range(100))
        rc, _ = self.run_on(text)
        self.assertNotEqual(rc, 0)

    def test_no_toggle_withholds(self):
        # latched decisions whose q never moves: no delay figures, none timed
        rc, f = self.run_on(waves([(0.4e-9, 0.3e-9, 0.2e-9)] * 3, toggle=False))
        self.assertEqual(rc, 0)
        self.assertEqual(f["timed"], 0)
        self.assertNotIn("tcq_ns", f)


if __name__ == "__main__":
    unittest.main()
