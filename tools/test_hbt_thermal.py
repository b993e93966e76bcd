#!/usr/bin/env python3
"""Tests of tools/hbt_thermal.py on signals with known answers (no ngspice).

    python3 -B -m unittest discover -s tools -p 'test_hbt_thermal.py'
"""
import math
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import hbt_thermal as ht  # noqa: E402
import hbt_thermal_cells as hc  # noqa: E402

RTH, CTH = 11352.0, 4.287e-13            # the kit's npn13G2 Nx=1 card: tau = 4.87 ns
TAU = RTH * CTH


def write_raw(path, names, data, binary=True, plotname="Transient Analysis"):
    npts, nvar = data.shape
    head = [f"Title: test", f"Plotname: {plotname}", "Flags: real",
            f"No. Variables: {nvar}", f"No. Points: {npts}", "Variables:"]
    head += [f"\t{i}\t{n}\t{'time' if n == 'time' else 'voltage'}" for i, n in enumerate(names)]
    with open(path, "wb") as f:
        if binary:
            f.write(("\n".join(head) + "\nBinary:\n").encode())
            f.write(np.asarray(data, dtype="<f8").tobytes())
        else:
            f.write(("\n".join(head) + "\nValues:\n").encode())
            for k in range(npts):
                f.write(f" {k}\t{data[k, 0]:.16e}\n".encode())
                for j in range(1, nvar):
                    f.write(f"\t{data[k, j]:.16e}\n".encode())


def write_listing(path, devices):
    """devices: [(name, tnode, model, rth, cth, dtemp)]"""
    with open(path, "w") as f:
        f.write("* test\n")
        for n, (name, tnode, model, rth, cth, dt) in enumerate(devices):
            f.write(f"  {100 + n} : {name} c b e s {tnode} {model} dtemp=    {dt:.15e}     m=1\n")
            f.write(f"  {200 + n} : .model {model} npn level=9 vbe_max=1.6 cth=    {cth:.15e}"
                    f"     rth=    {rth:.15e}     ea=1.056\n")
        f.write("  300 : .model other npn level=1 is=1e-16\n")
        f.write("  301 : q.other c b e s other\n")


def square_power_trace(p_lo, p_hi, period, n_periods, v0, dt=1e-12):
    """Exact response of rth || cth to a 50 % square wave of power, from v(0) = v0."""
    t = np.arange(0.0, n_periods * period + dt / 2, dt)
    v = np.empty_like(t)
    v[0] = v0
    for k in range(1, len(t)):
        tm = 0.5 * (t[k - 1] + t[k])
        p = p_hi if (tm % period) < period / 2 else p_lo
        vinf = RTH * p
        v[k] = vinf + (v[k - 1] - vinf) * math.exp(-dt / TAU)
    return t, v


class Measure(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.d = self.tmp.name

    def tearDown(self):
        self.tmp.cleanup()

    def files(self, t, cols, devices, binary=True):
        raw = os.path.join(self.d, "t.raw")
        lst = os.path.join(self.d, "t.lst")
        names = ["time"] + [c[0] for c in cols]
        write_raw(raw, names, np.column_stack([t] + [c[1] for c in cols]), binary)
        write_listing(lst, devices)
        return raw, lst

    def test_square_wave_mean_and_swing(self):
        # 0.1 mW to 0.3 mW, 2 ns period, from the 'on' operating point (3.4 K): the run lasts
        # 3 ns of window, under one tau, so the plain mean is far from the steady state
        p_lo, p_hi, per = 1e-4, 3e-4, 2e-9
        t, v = square_power_trace(p_lo, p_hi, per, 3, RTH * p_hi)
        raw, lst = self.files(t, [("v(x1.xq1.t)", v)],
                              [("q.x1.xq1.qnpn13g2", "x1.xq1.t", "x1.xq1:m", RTH, CTH, 0)])
        _, rows = ht.measure(raw, lst, 2e-9, 6e-9)
        self.assertEqual(len(rows), 1)
        dev, rth, cth, tau, mean, x, swing, lo, hi, dt, node = rows[0]
        self.assertEqual(node, "x1.xq1.t")
        want = RTH * 0.5 * (p_lo + p_hi)                       # 2.270 K
        self.assertAlmostEqual(x, want, delta=2e-3 * want)
        self.assertGreater(mean - want, 0.2)                  # the plain mean still runs hot
        want_sw = RTH * (p_hi - p_lo) * math.tanh(per / (4 * TAU))
        self.assertAlmostEqual(swing, want_sw, delta=0.01 * want_sw)
        self.assertAlmostEqual(tau, TAU, delta=1e-3 * TAU)
        self.assertLess(lo, hi)

    def test_ascii_raw_and_two_devices_and_match(self):
        t = np.linspace(0, 4e-9, 401)
        raw, lst = self.files(t, [("v(a.t)", np.full_like(t, 1.5)), ("v(b.t)", np.full_like(t, 0.25))],
                              [("q.a.q", "a.t", "a:m", RTH, CTH, 0),
                               ("q.b.q", "b.t", "b:m", 5250.0, 1.45e-12, 0)], binary=False)
        _, rows = ht.measure(raw, lst, 1e-9, 3e-9)
        got = {r[0]: r for r in rows}
        self.assertAlmostEqual(got["q.a.q"][5], 1.5, places=9)
        self.assertAlmostEqual(got["q.b.q"][5], 0.25, places=9)
        self.assertAlmostEqual(got["q.b.q"][6], 0.0, places=12)
        _, rows = ht.measure(raw, lst, 1e-9, 3e-9, match=r"^q\.b")
        self.assertEqual([r[0] for r in rows], ["q.b.q"])

    def test_rising_trace_is_not_its_end_value(self):
        # a constant power from a cold start: the steady-state rise is rth * P, the window's
        # end value and plain mean are both lower (a sign or factor slip shows)
        p = 2e-4
        t = np.linspace(0, 3e-9, 3001)
        v = RTH * p * (1 - np.exp(-t / TAU))
        raw, lst = self.files(t, [("v(x.t)", v)], [("q.x", "x.t", "x:m", RTH, CTH, 0)])
        _, rows = ht.measure(raw, lst, 0.5e-9, 3e-9)
        self.assertAlmostEqual(rows[0][5], RTH * p, delta=1e-3 * RTH * p)
        self.assertLess(rows[0][4], 0.5 * RTH * p)

    def test_operating_point_and_selft_off(self):
        raw = os.path.join(self.d, "op.raw")
        lst = os.path.join(self.d, "op.lst")
        write_raw(raw, ["v(a.t)", "v(b.t)"], np.array([[0.75, 0.0]]), plotname="Operating Point")
        write_listing(lst, [("q.a.q", "a.t", "a:m", RTH, CTH, 0),
                            ("q.b.q", "b.t", "b:m", 0.0, CTH, 0.03)])
        _, rows = ht.measure(raw, lst)
        self.assertEqual([r[0] for r in rows], ["q.a.q"])     # rth = 0: no network, no row
        self.assertAlmostEqual(rows[0][5], 0.75)

    def test_failures(self):
        t = np.linspace(0, 2e-9, 201)
        raw, lst = self.files(t, [("v(a.t)", np.ones_like(t))], [("q.a.q", "a.t", "a:m", RTH, CTH, 0)])
        with self.assertRaises(ht.ThermalError):
            ht.measure(raw, lst, 1e-9, 3e-9)                  # window beyond the run
        with self.assertRaises(ht.ThermalError):
            ht.measure(raw, lst)                               # a transient without a window
        with self.assertRaises(ht.ThermalError):
            ht.measure(raw, lst, 1e-9, 0.5e-9)                 # empty window
        with self.assertRaises(ht.ThermalError):
            ht.measure(os.path.join(self.d, "none.raw"), lst, 0, 1e-9)
        write_listing(lst, [("q.z.q", "z.t", "z:m", RTH, CTH, 0)])
        with self.assertRaises(ht.ThermalError):
            ht.measure(raw, lst, 0, 1e-9)                      # no thermal vector for q.z.q
        with open(raw, "r+b") as f:                            # truncated binary data
            f.truncate(os.path.getsize(raw) - 100)
        with self.assertRaises(ht.ThermalError):
            ht.read_raw(raw)
        v = np.ones_like(t)
        v[50] = np.nan
        raw, lst = self.files(t, [("v(a.t)", v)], [("q.a.q", "a.t", "a:m", RTH, CTH, 0)])
        with self.assertRaises(ht.ThermalError):
            ht.measure(raw, lst, 0, 1e-9)
        with open(lst, "w") as f:
            f.write("  1 : q.a.q c b e s a.t a:m\n  2 : .model a:m npn level=9 cth=1e-12\n")
        with self.assertRaises(ht.ThermalError):
            ht.read_listing(lst)                               # a card without rth
        self.assertEqual(ht.main(["measure", "--raw", raw, "--listing", lst]), 1)

    def test_with_header_replaces_the_repeated_params(self):
        with tempfile.TemporaryDirectory() as d:
            h = os.path.join(d, "h.sp")
            with open(h, "w") as f:
                f.write("* run at ss, 1.14 V, 125 C\n.lib a ss\n.temp 125\n.param vdd=1.14\n"
                        ".param vcc=2.375\n.include cells.spice\nx\n.end\n")
            deck = ("* run at tt\n.lib a tt\n.temp 27\n.param vdd=1.2\n.param vcc=2.5\n"
                    ".include cells.spice\nx1 a b\n.control\ntran 1p 1n\n.endc\n"
                    ".param vdd=1.2\n.param vcc=2.5\n.param other=3\n.end\n")
            out = ht.with_header(deck, h).splitlines()
            self.assertIn(".temp 125", out)
            self.assertEqual(out.count(".param vcc=2.375"), 2)
            self.assertNotIn(".param vcc=2.5", out)
            self.assertNotIn(".param vdd=1.2", out)
            self.assertIn(".param other=3", out)

    def test_insert_write(self):
        deck = ("* d\nx1 a b c\n.control\nop\nif 1\n  tran 1p 2n\nend\ntran 1p 3n\n"
                "print v(a)\n.endc\n.end\n")
        out = ht.insert_write(deck, "tran", 2).splitlines()
        i = out.index("tran 1p 3n")
        self.assertEqual(out[i + 1:i + 5], ["set filetype=binary", "write thermal.raw",
                                            "listing e > thermal.lst", "quit"])
        self.assertEqual(out[i - 1], "save all")              # after any reset before it
        out = ht.insert_write(deck, "tran", 1, power=["q.x1.q"]).splitlines()
        k = out.index("  tran 1p 2n")
        self.assertEqual(out[k - 2:k], ["  save all", "  save @q.x1.q[p]"])
        self.assertEqual(out[k + 2], "  write thermal.raw")
        with self.assertRaises(ht.ThermalError):
            ht.insert_write(deck, "tran", 3)
        with self.assertRaises(ht.ThermalError):
            ht.insert_write("* no control\n.end\n", "op", 1)


class Power(unittest.TestCase):
    def test_square_power_gives_rise_and_swing(self):
        with tempfile.TemporaryDirectory() as d:
            per, p_lo, p_hi = 2e-9, 1e-4, 3e-4
            t = np.arange(0, 8e-9 + 0.5e-12, 1e-12)
            p = np.where((t % per) < per / 2, p_hi, p_lo)
            raw = os.path.join(d, "p.raw")
            write_raw(raw, ["time", "@q.x1.xq1.q[p]"], np.column_stack([t, p]))
            tab = os.path.join(d, "t.txt")
            ht.write_table(tab, "p", 0, 1, [("q.x1.xq1.q", RTH, CTH, TAU, 0, 0, 0, 0, 0, 0,
                                             "x1.xq1.t")])
            lst = os.path.join(d, "p.lst")
            write_listing(lst, [("q.x1.xq1.q", "x1.xq1.t", "x1.xq1:m", 0.0, CTH, 0.0)])
            _, rows = ht.measure_power(raw, tab, 2e-9, 8e-9, lst)
            x, sw = rows[0][5], rows[0][6]
            # the same power from an m=4 device is four units' power: the rise is a unit's
            with open(lst) as f:
                txt = f.read().replace("m=1", "m=1 m=    4.000000000000000e+00")
            with open(lst, "w") as f:
                f.write(txt)
            write_raw(raw, ["time", "@q.x1.xq1.q[p]"], np.column_stack([t, 4 * p]))
            _, rows4 = ht.measure_power(raw, tab, 2e-9, 8e-9, lst)
            self.assertAlmostEqual(rows4[0][5], x, delta=1e-9)
            self.assertAlmostEqual(x, RTH * 2e-4, delta=2e-3 * RTH * 2e-4)
            want = RTH * (p_hi - p_lo) * math.tanh(per / (4 * TAU))
            self.assertAlmostEqual(sw, want, delta=0.02 * want)
            ht.write_table(tab, "p", 0, 1, [("q.x9.q", RTH, CTH, TAU, 0, 0, 0, 0, 0, 0, "x9.t")])
            with self.assertRaises(ht.ThermalError):
                ht.measure_power(raw, tab, 2e-9, 8e-9, lst)    # no @q.x9.q[p] in the run


class Group(unittest.TestCase):
    def test_group_mean_and_span(self):
        with tempfile.TemporaryDirectory() as d:
            t = os.path.join(d, "t.txt")
            rows = [("q.x1.xq1.q", 1, 1, 1, 0, 5.0, 0.6, 0, 0, 0, "x1.xq1.t"),
                    ("q.x1.xq2.q", 1, 1, 1, 0, 4.0, 0.5, 0, 0, 0, "x1.xq2.t"),
                    ("q.x1.xqt1.q", 1, 1, 1, 0, 0.7, 0.01, 0, 0, 0, "x1.xqt1.t")]
            ht.write_table(t, "p", 0, 1, rows)
            n, mean, lo, hi, sw = ht.group(t, r"\.xq[12]\.")
            self.assertEqual((n, lo, hi), (2, 4.0, 5.0))
            self.assertAlmostEqual(mean, 4.5)
            self.assertAlmostEqual(sw, 0.6)
            with self.assertRaises(ht.ThermalError):
                ht.group(t, r"xnone")
            self.assertEqual(ht.main(["group", "--table", t, "--match", "bad"]), 1)


class Cells(unittest.TestCase):
    def test_lines_of_two_instances_and_a_pair(self):
        with tempfile.TemporaryDirectory() as d:
            cdir = os.path.join(d, "circuits")
            os.mkdir(cdir)
            with open(os.path.join(cdir, "harx_ctle.sp"), "w") as f:
                f.write("* a pair and its tails\n.subckt harx_ctle a b c\n"
                        "XQ1 a b e1 vss npn13G2 Nx=1\nXQ2 a b e2 vss npn13G2 Nx=1\n"
                        "XQt1 e1 v t1 vss npn13G2v Nx=1 m=6\nXQt2 e2 v t2 vss npn13G2v Nx=1 m=6\n"
                        "XRe e1 e2 vss rsil w=1 l=1\n.ends harx_ctle\n")
            t = os.path.join(d, "tt.txt")
            rows = [("q.x1.xq1.q", 1, 1, 1, 0, 6.0, 0.7, 0, 0, 0, "x1.xq1.t"),
                    ("q.x1.xq2.q", 1, 1, 1, 0, 4.0, 0.6, 0, 0, 0, "x1.xq2.t"),
                    ("q.x2.xq1.q", 1, 1, 1, 0, 5.5, 0.5, 0, 0, 0, "x2.xq1.t"),
                    ("q.x2.xq2.q", 1, 1, 1, 0, 4.5, 0.5, 0, 0, 0, "x2.xq2.t"),
                    ("q.x1.xqt1.q", 1, 1, 1, 0, 0.7, 0.0, 0, 0, 0, "x1.xqt1.t"),
                    ("q.xl.xqz.q", 1, 1, 1, 0, 9.0, 0.0, 0, 0, 0, "xl.xqz.t"),
                    ("q.xqbench.q", 1, 1, 1, 0, 9.0, 0.0, 0, 0, 0, "xqbench.t")]
            ht.write_table(t, "p", 0, 1, rows)
            out = {(r[0], r[1]): r for r in hc.summarize([cdir], {"tt": [t]})}
            xq1 = out[("harx_ctle", "xq1")]
            self.assertEqual(xq1[2], 2)                        # two instances
            self.assertAlmostEqual(xq1[3], 5.0)                # both sides, both instances
            self.assertEqual((xq1[4], xq1[5]), (4.0, 6.0))
            self.assertAlmostEqual(xq1[6], 0.7)
            self.assertAlmostEqual(out[("harx_ctle", "xq2")][3], 5.0)
            self.assertAlmostEqual(out[("harx_ctle", "xqt1")][3], 0.7)
            self.assertNotIn(("harx_ctle", "xqz"), out)        # xl: no cell's instance
            out = hc.summarize([cdir], {"tt": [t]}, skip=r"^q\.x2\.")
            self.assertAlmostEqual(out[[r[:2] for r in out].index(("harx_ctle", "xq1"))][3], 5.0)
            with self.assertRaises(ht.ThermalError):
                hc.summarize([os.path.join(d, "none")], {"tt": [t]})


class Secant(unittest.TestCase):
    def test_next_start_on_a_linear_map(self):
        # a run started at s gives m = a + g s (electro-thermal feedback g = 0.6): the fixed
        # point is a / (1 - g) = 5; the plain iterate gets there slowly, the secant at once
        a, g = 2.0, 0.6
        s1 = 9.0
        r1 = a + g * s1 - s1
        s2 = ht.next_start(None, None, s1, r1)
        self.assertAlmostEqual(s2, a + g * s1)                 # the first step is plain
        r2 = a + g * s2 - s2
        s3 = ht.next_start(s1, r1, s2, r2)
        self.assertAlmostEqual(s3, 5.0, places=9)
        # a secant that would step backwards falls back to the plain iterate
        self.assertAlmostEqual(ht.next_start(1.0, 1.0, 2.0, 2.0), 2.0 + 2.0)


if __name__ == "__main__":
    unittest.main()
