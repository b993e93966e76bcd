#!/usr/bin/env python3
"""Tests of tools/gen_regs_header.py on the packages of tests/cases/regs_header (no RTL tools).

    python3 -B -m unittest discover -s tools -p 'test_gen_regs_header.py'

A known answer (good.sv: every literal form, a two-bit field, a bit field at 31), the project's
own package, and every garbled package of the folder, each of which must make the generator
exit 1 with a message and write nothing.
"""
import os
import re
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
GEN = os.path.join(HERE, "gen_regs_header.py")
CASES = os.path.join(ROOT, "tests", "cases", "regs_header")
PKG = os.path.join(ROOT, "rtl", "harx_regs_pkg.sv")


def run(args, cwd=None):
    return subprocess.run([sys.executable, "-B", GEN] + args, capture_output=True, text=True,
                          cwd=cwd)


def macros(text):
    """{name: literal} of every #define NAME VALUE line."""
    out = {}
    for m in re.finditer(r"^#define (\w+) (\S+)$", text, re.M):
        if m.group(1) in out:
            raise AssertionError(f"{m.group(1)} defined twice in the output")
        out[m.group(1)] = m.group(2)
    return out


class KnownAnswer(unittest.TestCase):
    def setUp(self):
        r = run([os.path.join(CASES, "good.sv")])
        self.assertEqual(r.returncode, 0, r.stderr)
        self.text = r.stdout
        self.m = macros(r.stdout)

    def test_values(self):
        want = {
            "HARX_REG_ADDR": "0x05u",
            "HARX_REG_MODE_LSB": "9u",
            "HARX_REG_MODE_WIDTH": "2u",
            "HARX_REG_GO_BIT": "31u",
            "HARX_REG_RESET": "0x000007ffu",
            "HARX_SMALL_HEX": "0x3fu",
            "HARX_BIN": "10u",
            "HARX_DEC_SIZED": "12u",
            "HARX_OCT": "15u",
            "HARX_BIG_DEC": "1000000u",
            "HARX_TOP": "0xffffffffu",
        }
        for k, v in want.items():
            self.assertEqual(self.m.get(k), v, k)

    def test_masks(self):
        # a two-bit field at 9 (not one bit, not at 8 or 10) and a bit at 31
        self.assertEqual(self.m.get("HARX_REG_MODE_MASK"), "0x00000600u")
        self.assertEqual(self.m.get("HARX_REG_GO_MASK"), "0x80000000u")
        masks = sorted(k for k in self.m if k.endswith("_MASK"))
        self.assertEqual(masks, ["HARX_REG_GO_MASK", "HARX_REG_MODE_MASK"])

    def test_says_generated(self):
        head = self.text.split("#ifndef", 1)[0]
        self.assertIn("GENERATED FILE", head)
        self.assertIn("tools/gen_regs_header.py", head)
        self.assertIn("tests/cases/regs_header/good.sv", head)
        self.assertIn("good_pkg", head)

    def test_comments_and_order(self):
        # the package's comments inside it come over; its header does not
        self.assertIn("/* ---- a register", self.text)
        self.assertNotIn("mentions localparam", self.text)
        names = re.findall(r"^#define HARX_(\w+) ", self.text, re.M)
        self.assertLess(names.index("REG_ADDR"), names.index("TOP"))
        self.assertTrue(self.text.rstrip().endswith("#endif /* HARX_REGS_H */"))

    def test_same_from_any_directory(self):
        with tempfile.TemporaryDirectory() as d:
            r = run([os.path.join(CASES, "good.sv")], cwd=d)
            self.assertEqual(r.returncode, 0, r.stderr)
            self.assertEqual(r.stdout, self.text)
            r = run([os.path.relpath(os.path.join(CASES, "good.sv"), ROOT)], cwd=ROOT)
            self.assertEqual(r.stdout, self.text)

    def test_output_file(self):
        with tempfile.TemporaryDirectory() as d:
            out = os.path.join(d, "h.h")
            r = run([os.path.join(CASES, "good.sv"), "-o", out])
            self.assertEqual(r.returncode, 0, r.stderr)
            with open(out, encoding="utf-8") as f:
                self.assertEqual(f.read(), self.text)


class ProjectPackage(unittest.TestCase):
    def test_map(self):
        r = run([PKG])
        self.assertEqual(r.returncode, 0, r.stderr)
        m = macros(r.stdout)
        self.assertEqual(m["HARX_ID_VALUE"], "0x48525801u")
        self.assertEqual(m["HARX_CTRL_RESET"], "0x07u")
        self.assertEqual(m["HARX_ERRORS_ADDR"], "0x04u")
        self.assertEqual(m["HARX_BITS_ADDR"], "0x05u")
        self.assertEqual(m["HARX_STATUS_STATE_MASK"], "0x0000000fu")
        self.assertEqual(m["HARX_CTRL_LOOP_MODE_MASK"], "0x00000600u")
        self.assertEqual(m["HARX_COUNT_W_MASK"], "0xffff0000u")
        self.assertIn("from rtl/harx_regs_pkg.sv.", r.stdout)


class Garbled(unittest.TestCase):
    BAD = ["bad_expression", "bad_type", "bad_no_semicolon", "bad_two_on_a_line", "duplicate",
           "missing_value", "missing_value_no_equals", "overflow_sized", "overflow_32",
           "bad_digit", "negative", "lsb_without_width", "field_past_32", "bit_past_31",
           "mask_defined_twice", "unread_line", "outside_package", "no_endpackage",
           "no_package", "empty_package", "two_packages"]

    def test_every_case_is_listed(self):
        on_disk = {f[:-3] for f in os.listdir(CASES) if f.endswith(".sv")} - {"good"}
        self.assertEqual(on_disk, set(self.BAD))

    def test_each_fails(self):
        for name in self.BAD:
            with self.subTest(name=name), tempfile.TemporaryDirectory() as d:
                out = os.path.join(d, "h.h")
                r = run([os.path.join(CASES, name + ".sv"), "-o", out])
                self.assertEqual(r.returncode, 1, f"{name}: exit {r.returncode}, {r.stdout!r}")
                self.assertTrue(r.stderr.startswith("gen_regs_header: "), r.stderr)
                self.assertFalse(os.path.exists(out), f"{name}: wrote a header")
                self.assertEqual(r.stdout, "")

    def test_messages(self):
        # the three garblings that matter most say what they found, with the line
        for name, text in [("bad_expression", ":3: value '1 + 2' is not a number literal"),
                           ("duplicate", "OK_A is defined twice (first at line 2)"),
                           ("missing_value", "EMPTY has no value")]:
            r = run([os.path.join(CASES, name + ".sv")])
            self.assertIn(text, r.stderr, name)

    def test_missing_file(self):
        r = run([os.path.join(CASES, "no_such_file.sv")])
        self.assertEqual(r.returncode, 1)
        self.assertIn("no_such_file.sv", r.stderr)

    def test_usage(self):
        self.assertNotEqual(run([]).returncode, 0)
        self.assertNotEqual(run([PKG, "--bogus"]).returncode, 0)


if __name__ == "__main__":
    unittest.main()
