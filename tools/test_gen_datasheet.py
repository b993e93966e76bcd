#!/usr/bin/env python3
"""Tests of tools/gen_datasheet.py on the small run of tests/cases/datasheet (no simulator).

    python3 -B -m unittest discover -s tools -p 'test_gen_datasheet.py'

A known answer: the case's run and project give expected.md exactly (its worst picks: ss's
start-up current at -40 C, 89.24 against 90.43 at 125 C, where tt's worst is at 125 C; the
middle one of three I/Q samples; the pending row with no figure). The picking of a worst in both
orders of unequal values, on a min row, a max row and a two-sided row. Then copies of the case,
each with one input broken, each of which must make the generator exit 1 with a message and
write nothing: a missing row, a missing corner, a garbled value, a short line, a wrong unit, a
where that names no corner, a missing report, a report figure that is not the worst, a row with
no source, a plot with no provenance, a missing assumption line of the model bench, a
missing run folder, a garbled or inconsistent loop line of the model bench, a corner with no
sj_hz.
"""
import hashlib
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
GEN = os.path.join(HERE, "gen_datasheet.py")
CASE = os.path.join(ROOT, "tests", "cases", "datasheet")
COMMIT = "1234567890abcdef1234567890abcdef12345678"
DATE = "2026-12-22 00:00 UTC"

sys.path.insert(0, HERE)
import gen_datasheet  # noqa: E402


def run(case, out=None):
    args = [sys.executable, "-B", GEN, os.path.join(case, "run"), "--not-ci", "--commit", COMMIT,
            "--date", DATE, "--project", os.path.join(case, "project"), "--run-label", "RUN"]
    if out:
        args += ["-o", out]
    return subprocess.run(args, capture_output=True, text=True)


class KnownAnswer(unittest.TestCase):
    def test_page(self):
        r = run(CASE)
        self.assertEqual(r.returncode, 0, r.stderr)
        with open(os.path.join(CASE, "expected.md")) as f:
            self.assertEqual(r.stdout, f.read())

    def test_worst_picks(self):
        page = run(CASE).stdout
        self.assertIn("| 97.85 (temp=125, worst of 2) | 89.24 (temp=-40, worst of 2) |", page)
        self.assertIn("| 1.202 (sample 2, worst of 3) | - |", page)
        self.assertIn("| not measured | not measured |", page)
        self.assertIn("`SIGNOFF OPEN harx`", page)
        self.assertIn("area 57,864 um2", page)


class Loop(unittest.TestCase):
    """The loop's figures from the CI run of d7fdc51's tt lines (typed into the case): D =
    200 + 50 + 32.68 + (193.0 + 209.7) / 2 + 173 x 0.1599 pF = 511.7 ps; xi = D / (173 x
    25.149 pF) = 0.1176; the dither 2 x 0.011046 x 5.117 UI = 0.113; zeta at 0.15 UIpp 1.01."""
    def test_figures(self):
        page = run(CASE).stdout
        for line in ("| loop delay D (ps) | 511.7 |", "| stability factor xi = D / (R1 (C1 + C2)) | 0.1176 |",
                     "| dither of a first-order bang-bang loop, 2 (dF / f0) D (UIpp) | 0.113 |",
                     "| slew-limited bandwidth at 0.15 UIpp (MHz) | 117.2 |",
                     "| SJ amplitude where the loop slews at the corner's sj_hz (UIpp) | 4.395 |",
                     "| damping zeta at 0.15 UIpp | 1.01 |", "| integral zero 1 / (2 pi R1 C1) (MHz) | 36.81 |"):
            self.assertIn(line, page)


class Worst(unittest.TestCase):
    def check(self, row, a, b, want):
        self.assertEqual(gen_datasheet.worst(row, [("x", a), ("y", b)])[1], want)
        self.assertEqual(gen_datasheet.worst(row, [("y", b), ("x", a)])[1], want)

    def test_min_row(self):
        self.check({"name": "r", "min": 70}, 89.2, 90.4, 89.2)

    def test_max_row(self):
        self.check({"name": "r", "max": 5}, 1.2, 0.5, 1.2)

    def test_two_sided_row(self):
        self.check({"name": "r", "min": 7, "max": 9}, 7.3, 8.8, 8.8)
        self.check({"name": "r", "min": 7, "max": 9}, 7.3, 8.6, 7.3)

    def test_outside_is_worst(self):
        self.check({"name": "r", "min": 0}, -0.1, 0.2, -0.1)


class Broken(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.mkdtemp()
        self.case = os.path.join(self.tmp, "case")
        shutil.copytree(CASE, self.case)

    def tearDown(self):
        shutil.rmtree(self.tmp)

    def edit(self, rel, old, new, count=1):
        path = os.path.join(self.case, rel)
        with open(path) as f:
            text = f.read()
        self.assertIn(old, text, f"{rel}: the test's edit does not apply")
        with open(path, "w") as f:
            f.write(text.replace(old, new, count))

    def fails(self, words):
        out = os.path.join(self.tmp, "page.md")
        r = run(self.case, out)
        self.assertEqual(r.returncode, 1, r.stdout[:300])
        self.assertIn(words, r.stderr)
        self.assertFalse(os.path.exists(out), "a page was written")

    def test_missing_row(self):
        self.edit("run/harx/spec/values.csv", "eye,tt,468.558433,mV,schematic\n"
                  "eye,ss,365.085022,mV,schematic\n", "")
        self.fails("row eye has no figure at tt")

    def test_missing_corner(self):
        self.edit("run/harx/spec/values.csv", "errs,ss,0.0,bits,schematic\n", "")
        self.fails("row errs has no figure at ss")

    def test_missing_corner_of_samples_row(self):
        self.edit("run/harx/spec/values.csv", "start,ss temp=-40,89.2357,uA,schematic\n"
                  "start,ss temp=125,90.4318,uA,schematic\n", "")
        self.fails("row start has no figure at ss")

    def test_garbled_value(self):
        self.edit("run/harx/spec/values.csv", "468.558433", "468.55x")
        self.fails("is not a number")

    def test_short_line(self):
        self.edit("run/harx/spec/values.csv", "loss,tt,14.2513,dB,configured", "loss,tt,14.2513")
        self.fails("3 fields, not 5")

    def test_wrong_unit(self):
        self.edit("run/harx/spec/values.csv", "boost,ss,7.29796,dB", "boost,ss,7.29796,mV")
        self.fails("unit 'mV'")

    def test_unknown_corner(self):
        self.edit("run/harx/spec/values.csv", "boost,ss,", "boost,fs,")
        self.fails("is not a corner")

    def test_corner_not_judged(self):
        self.edit("run/harx/spec/values.csv", "loss,tt,14.2513,dB,configured\n",
                  "loss,tt,14.2513,dB,configured\nloss,ss,14.2513,dB,configured\n")
        self.fails("row loss is not judged at ss")

    def test_bad_header(self):
        self.edit("run/harx/spec/values.csv", "row,where,value,unit,netlist", "row,value,where")
        self.fails("the header is not")

    def test_missing_report(self):
        os.remove(os.path.join(self.case, "run", "harx_ring", "report.json"))
        self.fails("harx_ring's report: ")

    def test_garbled_report(self):
        self.edit("run/harx/report.json", '"verdict": "OPEN",', '"verdict": "OPEN"')
        self.fails("not JSON")

    def test_report_not_the_worst(self):
        self.edit("run/harx/report.json", '"spec.eye": 365.085022', '"spec.eye": 468.558433')
        self.fails("row eye: the worst of values.csv is 365.085022")

    def test_pending_row_not_failed(self):
        self.edit("run/harx/report.json", '{"name": "ripple", "status": "fail"}',
                  '{"name": "ripple", "status": "pass"}')
        self.fails("row ripple has no figure at tt (pending, but signoff did not fail it)")

    def test_unpending_row_missing(self):
        self.edit("project/signoff/pending", "harx:spec:ripple      not measured yet\n", "")
        self.fails("row ripple has no figure at tt")

    def test_row_without_source(self):
        self.edit("project/tools/datasheet_sources.tsv", "harx\tboost\tschematic\tone CTLE\n", "")
        self.fails("no source for harx row boost")

    def test_unknown_source(self):
        self.edit("project/tools/datasheet_sources.tsv", "boost\tschematic", "boost\tguess")
        self.fails("source guess is not one of")

    def test_missing_table_line(self):
        self.edit("run/harx/spec/table.md", "| CTLE boost |", "| CTLE gain |")
        self.fails("no line for row boost")

    def test_plot_without_provenance(self):
        with open(os.path.join(self.case, "project", "docs", "plots", "b.png"), "w") as f:
            f.write("x")
        self.fails("no line for b.png")

    def test_missing_assumption_line(self):
        self.edit("run/harx/spec/model/ss/model_out.txt", "# ring jitter: stage 7.819e-14 s rms\n", "")
        self.fails("no line starting '# ring jitter:'")

    def test_missing_run_folder(self):
        shutil.rmtree(os.path.join(self.case, "run", "harx", "spec", "iq", "tt_sample_2"))
        self.fails("its run folder harx/spec/iq/tt_sample_2/ is not in")

    def test_garbled_blocks_line(self):
        self.edit("run/harx/spec/model/tt/model_out.txt", "C1 2.499e-11 F", "C1 2.499e-11")
        self.fails("not in the form the page reads")

    def test_bang_bang_product_disagrees(self):
        self.edit("run/harx/spec/model/ss/model_out.txt", "= 5.523e+07 Hz", "= 1.105e+08 Hz")
        self.fails("does not agree with its own figures")

    def test_missing_sj_hz(self):
        self.edit("project/signoff/harx.limits.toml", "params = { sj_hz = 4e6 }\n[[spec]]", "[[spec]]")
        self.fails("no sj_hz for corner ss")

    def test_missing_lane_figure(self):
        self.edit("run/harx/spec/lane/tt/command.log", "settle_bits = 120\n", "")
        self.fails("no settle_bits")


class Inputs(unittest.TestCase):
    """check_inputs: the report's input hashes against a commit's files in a git tree."""

    def setUp(self):
        self.tree = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.tree)
        g = ["git", "-C", self.tree, "-c", "user.name=t", "-c", "user.email=t@t"]
        subprocess.run(g[:3] + ["init", "-q"], check=True)
        with open(os.path.join(self.tree, "a.txt"), "w") as f:
            f.write("one\n")
        subprocess.run(g + ["add", "a.txt"], check=True)
        subprocess.run(g + ["commit", "-q", "-m", "one"], check=True)
        self.first = subprocess.run(g[:3] + ["rev-parse", "HEAD"], capture_output=True, text=True,
                                    check=True).stdout.strip()
        with open(os.path.join(self.tree, "a.txt"), "w") as f:
            f.write("two\n")
        subprocess.run(g + ["commit", "-q", "-am", "two"], check=True)
        self.sha = {"one": hashlib.sha256(b"one\n").hexdigest(),
                    "two": hashlib.sha256(b"two\n").hexdigest()}

    def reps(self, digest):
        return {c: {"inputs": {"a.txt": digest, "build/x": "0" * 64}} for c in gen_datasheet.CONFIGS}

    def test_a_given_commit_is_compared(self):
        # an earlier commit, given: its files are compared (build/ is not a source)
        line = gen_datasheet.check_inputs(self.tree, self.first, self.reps(self.sha["one"]), True)
        self.assertIn("the 2 source inputs", line)
        with self.assertRaises(gen_datasheet.Fail):
            gen_datasheet.check_inputs(self.tree, self.first, self.reps(self.sha["two"]), True)
        # the head, not given: the same check
        line = gen_datasheet.check_inputs(self.tree, "HEAD", self.reps(self.sha["two"]), False)
        self.assertIn("match", line)

    def test_a_commit_not_in_the_tree(self):
        line = gen_datasheet.check_inputs(self.tree, "1" * 40, self.reps(self.sha["one"]), True)
        self.assertIn("not compared", line)


if __name__ == "__main__":
    unittest.main()
