"""Tests of benches/blocks/bias_loop_meas.py on loops with known answers (no ngspice)."""
import io
import math
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bias_loop_meas as m  # noqa: E402


def two_pole(a0, f1, f2):
    return lambda f: -a0 / ((1 + 1j * f / f1) * (1 + 1j * f / f2))


def injections(g, zs, zl):
    """The two copies' measurements for driver G, Zs and load Zl (currents from a to b)."""
    vb1 = 1 / (1 - g + zs / zl)
    va1 = vb1 - 1
    i1 = vb1 / zl
    v2 = zs / (1 - g + zs / zl)
    i2 = v2 / zl
    return va1, vb1, i1, v2, i2


def grid(f0, f1, per_decade):
    n = int(round(math.log10(f1 / f0) * per_decade))
    return [f0 * 10 ** (k / per_decade) for k in range(n + 1)]


def exact_unity(tf, lo, hi):
    """|T(f)| = 1 by bisection in log f (T falls through 1 once between lo and hi)."""
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if abs(tf(mid)) > 1:
            lo = mid
        else:
            hi = mid
    return math.sqrt(lo * hi)


def write_table(path, freqs, cols):
    """cols: list of (name, [complex]) in the wrdata layout."""
    with open(path, "w") as f:
        f.write(" frequency " + " ".join(f"{n} {n}" for n, _ in cols) + "\n")
        for k, fr in enumerate(freqs):
            vals = [f"{fr:.15e}"]
            for _, v in cols:
                vals += [f"{v[k].real:.15e}", f"{v[k].imag:.15e}"]
            f.write(" ".join(vals) + "\n")


class TianTest(unittest.TestCase):
    def test_exact_with_driver_and_load_impedance(self):
        # A loop whose driver has 26 ohm and whose load is 30 kohm || 1 pF: T = -G Zl/(Zs+Zl)
        g = two_pole(1000.0, 1e5, 1e8)
        for f in (1e3, 1e6, 5e7, 3e8):
            w = 2 * math.pi * f
            zs = 26 + 1j * w * 1e-9
            zl = 1 / (1 / 30e3 + 1j * w * 1e-12)
            t = m.tian(*injections(g(f), zs, zl))
            want = -g(f) * zl / (zs + zl)
            self.assertLess(abs(t - want), 1e-9 * abs(want))

    def test_load_matters(self):
        # the same driver into a load as low as its own impedance halves the loop gain
        g = two_pole(1000.0, 1e5, 1e8)
        t = m.tian(*injections(g(1e3), 100.0, 100.0))
        self.assertAlmostEqual(abs(t) / abs(g(1e3)), 0.5, places=9)


class MarginTest(unittest.TestCase):
    def check(self, a0, f1, f2):
        g = two_pole(a0, f1, f2)
        tf = lambda f: -g(f)  # noqa: E731  (load 1e12 ohm, driver 1 ohm: T = -G)
        freqs = grid(1e3, 1e11, 20)
        t = [m.tian(*injections(g(f), 1.0, 1e12)) for f in freqs]
        fu, pm, t0 = m.margins(freqs, t)
        fu_x = exact_unity(tf, 1e3, 1e11)
        pm_x = 180 - math.degrees(math.atan(fu_x / f1) + math.atan(fu_x / f2))
        self.assertLess(abs(fu / fu_x - 1), 0.01)
        self.assertLess(abs(pm - pm_x), 0.5)
        self.assertLess(abs(t0 / a0 - 1), 0.01)
        return fu, pm

    def test_two_pole_known_margin(self):
        fu, pm = self.check(1000.0, 1e5, 1e8)
        self.assertAlmostEqual(pm, 51.8, delta=0.5)   # x^4 + x^2 = 1 at f2 = GBW: 51.83 deg
        self.assertAlmostEqual(fu / 1e8, 0.786, delta=0.008)

    def test_other_second_pole(self):
        # a second pole at four times GBW: 76.3 degrees; twice the pole spacing moves it far
        # more than the tolerance
        fu, pm = self.check(1000.0, 1e5, 4e8)
        self.assertAlmostEqual(pm, 76.3, delta=0.5)

    def test_phase_past_minus_180_unwrapped(self):
        # three poles: the phase passes -180 before |T| = 1, so the margin is negative
        g = lambda f: -1e4 / ((1 + 1j * f / 1e4) * (1 + 1j * f / 1e6) ** 2)  # noqa: E731
        freqs = grid(1e2, 1e10, 40)
        t = [-g(f) for f in freqs]
        fu, pm, _ = m.margins(freqs, t)
        fu_x = exact_unity(lambda f: -g(f), 1e2, 1e10)
        pm_x = 180 - math.degrees(math.atan(fu_x / 1e4) + 2 * math.atan(fu_x / 1e6))
        self.assertLess(pm, 0)
        self.assertLess(abs(pm - pm_x), 0.5)

    def test_positive_feedback_refused(self):
        g = two_pole(-1000.0, 1e5, 1e8)  # the sign swapped
        freqs = grid(1e3, 1e11, 20)
        t = [m.tian(*injections(g(f), 1.0, 1e12)) for f in freqs]
        with self.assertRaises(m.MeasError):
            m.margins(freqs, t)

    def test_no_crossing_refused(self):
        freqs = grid(1e3, 1e6, 20)
        t = [complex(100.0 / (1 + 1j * f / 1e9)) for f in freqs]
        with self.assertRaises(m.MeasError):
            m.margins(freqs, t)

    def test_no_gain_refused(self):
        freqs = grid(1e3, 1e6, 20)
        with self.assertRaises(m.MeasError):
            m.margins(freqs, [complex(0.5, 0)] * len(freqs))

    def test_worst_either_order(self):
        self.assertEqual(m.worst({"a": 50.0, "b": 40.0}), ("b", 40.0))
        self.assertEqual(m.worst({"b": 40.0, "a": 50.0}), ("b", 40.0))
        self.assertEqual(m.worst({"a": 40.0, "b": 50.0}), ("a", 40.0))


class TableTest(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.dir.name, "t.txt")
        self.freqs = grid(1e3, 1e11, 20)
        g = two_pole(1000.0, 1e5, 1e8)
        cols = {"va1": [], "vb1": [], "iv1": [], "v2": [], "iv2": []}
        for f in self.freqs:
            va1, vb1, i1, v2, i2 = injections(g(f), 50.0, 200.0)
            cols["va1"].append(va1)
            cols["vb1"].append(vb1)
            cols["iv1"].append(-i1)  # ngspice: the current into Vi's + terminal (b)
            cols["v2"].append(v2)
            cols["iv2"].append(-i2)
        self.cols = [("v(k_va1)", cols["va1"]), ("v(k_vb1)", cols["vb1"]),
                     ("i(vi_k_v)", cols["iv1"]), ("v(k_v2)", cols["v2"]),
                     ("i(vi_k_i)", cols["iv2"])]

    def tearDown(self):
        self.dir.cleanup()

    def run_main(self, *cases):
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            rc = m.main(["bias_loop_meas.py", self.path, *cases])
        return rc, out.getvalue(), err.getvalue()

    def test_end_to_end(self):
        write_table(self.path, self.freqs, self.cols)
        rc, out, _ = self.run_main("k")
        self.assertEqual(rc, 0)
        figs = dict(ln.split(" = ") for ln in out.splitlines() if " = " in ln)
        # driver 50 ohm into a 200 ohm load: T = 0.8 x 1000 / ((1 + jf/1e5)(1 + jf/1e8))
        tf = lambda f: 800.0 / ((1 + 1j * f / 1e5) * (1 + 1j * f / 1e8))  # noqa: E731
        fu_x = exact_unity(tf, 1e3, 1e11)
        pm_x = 180 - math.degrees(math.atan(fu_x / 1e5) + math.atan(fu_x / 1e8))
        self.assertAlmostEqual(float(figs["bias_loop_k_pm_deg"]), pm_x, delta=0.5)
        self.assertLess(abs(float(figs["bias_loop_k_fu_mhz"]) / (fu_x / 1e6) - 1), 0.01)
        self.assertAlmostEqual(float(figs["bias_loop_k_t0_db"]), 20 * math.log10(800), delta=0.1)
        self.assertEqual(figs["bias_loop_pm_min_deg"], figs["bias_loop_k_pm_deg"])

    def test_sign_of_current_matters(self):
        # the current columns with ngspice's sign not undone: a different (wrong) T, refused
        # or far off; the script must read the convention it documents
        cols = [(n, [-x for x in v]) if n.startswith("i(") else (n, v) for n, v in self.cols]
        write_table(self.path, self.freqs, cols)
        rc, out, _ = self.run_main("k")
        if rc == 0:
            figs = dict(ln.split(" = ") for ln in out.splitlines() if " = " in ln)
            self.assertGreater(abs(float(figs["bias_loop_k_t0_db"]) - 20 * math.log10(800)), 1)

    def test_missing_case(self):
        write_table(self.path, self.freqs, self.cols)
        rc, _, err = self.run_main("k", "nope")
        self.assertEqual(rc, 1)
        self.assertIn("missing", err)

    def test_missing_file(self):
        rc, _, _ = self.run_main("k")
        self.assertEqual(rc, 1)

    def test_garbled(self):
        write_table(self.path, self.freqs, self.cols)
        with open(self.path) as f:
            lines = f.readlines()
        lines[5] = lines[5].replace("e", "x", 3)
        with open(self.path, "w") as f:
            f.writelines(lines)
        self.assertEqual(self.run_main("k")[0], 1)

    def test_truncated_row(self):
        write_table(self.path, self.freqs, self.cols)
        with open(self.path) as f:
            lines = f.readlines()
        lines[7] = " ".join(lines[7].split()[:-1]) + "\n"
        with open(self.path, "w") as f:
            f.writelines(lines)
        self.assertEqual(self.run_main("k")[0], 1)

    def test_unpaired_header(self):
        write_table(self.path, self.freqs, self.cols)
        with open(self.path) as f:
            lines = f.readlines()
        lines[0] = lines[0].replace("v(k_vb1) v(k_vb1)", "v(k_vb1) v(k_va1)")
        with open(self.path, "w") as f:
            f.writelines(lines)
        self.assertEqual(self.run_main("k")[0], 1)

    def test_empty(self):
        open(self.path, "w").close()
        self.assertEqual(self.run_main("k")[0], 1)

    def test_falling_frequencies(self):
        write_table(self.path, list(reversed(self.freqs)), self.cols)
        self.assertEqual(self.run_main("k")[0], 1)


if __name__ == "__main__":
    unittest.main()
