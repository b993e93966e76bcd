#!/usr/bin/env python3
"""Write the datasheet (docs/datasheet.md) from one signoff run's reports.

    python3 tools/gen_datasheet.py RUN [-o docs/datasheet.md] [--ci | --not-ci]
                                   [--commit HASH] [--date TEXT]

RUN is a folder that holds signoff's run folders harx/ and harx_ring/ (build/signoff of a tree:
`make datasheet RUN=build/signoff`). From each it reads report.json (verdict, figures, checks),
spec/table.md and spec/values.csv, and from harx/ also the lane's and the model bench's own
figures (spec/lane/<corner>/command.log, spec/model/<corner>/model_out.txt). From the project it
reads both locked limits files (every row, its limit, its corners), signoff/pending (the open
rows and their reasons), tools/datasheet_sources.tsv (each row's source: model, schematic or
extracted, with its reason), tools/datasheet_risks.md (the hand-written risks),
tools/datasheet_notes.md (the hand-written notes on how the figures were made) and
docs/plots/provenance.tsv (each plot's source run). The commit is RUN's tree's git HEAD unless
--commit names it; the date is report.json's time of writing unless --date gives it; whether
the run is CI's must be said (--ci: `.ci/run` on a clean clone; --not-ci: any other).

It also gives the phase loop's figures at each hand-over (delay, stability factor, dither,
slew-limited bandwidth, damping) by arithmetic on the model bench's printed block figures.

It stops with exit 1 and a message, writing nothing, on: a missing or garbled input; a row of
a locked file with no figure at a corner it is judged at (unless signoff/pending lists the row
and signoff failed it); a figure of a row or a corner that the locked file does not hold; a
value that is not a number; a unit that is not the row's; a row that table.md or the sources
table does not hold; a worst figure that differs from report.json's; a loop line that is not in
the form it reads. Python is for documents only: every figure comes from signoff's reports or
the benches' own printed lines, and the loop's figures are arithmetic on those lines.
"""
import argparse
import csv
import datetime
import hashlib
import io
import json
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIGS = ("harx", "harx_ring")
SOURCES = ("extracted", "schematic", "model", "model+extracted", "rtl", "routed", "channel")
# Benches whose figures come from a transistor run folder per corner under spec/BENCH/.
# The lines of the model bench's model_out.txt that state its assumptions, with a title each.
MODEL_ASSUMPTIONS = [
    ("# blocks:", "block runs read by the model"),
    ("# sampler:", "sampler and supply"),
    ("# pulse:", "front end (superposed pulse)"),
    ("# ring jitter:", "ring noise"),
    ("# bang-bang step at the hand-over:", "loop's proportional step"),
    ("# jitter tolerance, an estimate at 1e-12", "jitter tolerance: per-bit margins"),
    ("# jitter tolerance, the estimate", "jitter tolerance: the estimate"),
    ("# jitter tolerance, what the estimate assumes:", "jitter tolerance: what it assumes"),
    ("# clock wander:", "the model's clock wander at the lane's start"),
]
LANE_KEYS = ["settle_bits", "bits", "errors", "compare_from_ns", "compare_to_ns", "word_bits",
             "word_errors", "power_mw", "energy_pj_per_bit", "term_power_mw",
             "term_energy_pj_per_bit", "demux14_power_mw", "band", "vfine_start_v"]
MODEL_KEYS = ["handover_band", "handover_vctl_v", "bits_simulated", "lock_us", "trim_error_ppm"]


class Fail(Exception):
    pass


def die(msg):
    raise Fail(msg)


# ---- inputs -----------------------------------------------------------------------------------
def read_text(path, what):
    if not os.path.isfile(path):
        die(f"{what}: {path} is missing")
    with open(path, encoding="utf-8") as f:
        return f.read()


def read_limits(path, name):
    try:
        lim = tomllib.loads(read_text(path, f"the locked limits of {name}"))
    except tomllib.TOMLDecodeError as e:
        die(f"{path}: not TOML ({e})")
    corners = [c.get("name") for c in lim.get("corner", [])]
    if not corners or None in corners:
        die(f"{path}: no corners, or a corner without a name")
    rows = lim.get("spec", [])
    if not rows:
        die(f"{path}: no [[spec]] rows")
    seen = set()
    for r in rows:
        for key in ("name", "figure", "unit", "about"):
            if key not in r:
                die(f"{path}: a [[spec]] row without {key}")
        if "min" not in r and "max" not in r:
            die(f"{path}: row {r['name']} has neither min nor max")
        if r["name"] in seen:
            die(f"{path}: row {r['name']} twice")
        seen.add(r["name"])
    return corners, rows


def judged_corners(row, corners):
    """The corners signoff judges a row at: its own list; a sampled row at the typical corner
    (signoff runs a row's samples at the first corner unless the row names its corners); else
    every corner of the file."""
    if "corners" in row:
        return list(row["corners"])
    if "samples" in row:
        return [corners[0]]
    return list(corners)


def read_pending(path):
    """{key: reason} of signoff/pending (comment lines skipped)."""
    out = {}
    for n, line in enumerate(read_text(path, "the open list").splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            die(f"{path}:{n}: a key without a reason")
        out[parts[0]] = parts[1].strip()
    return out


def read_sources(path, limits):
    out = {}
    for n, line in enumerate(read_text(path, "the sources table").splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        f = line.split("\t")
        if len(f) != 4 or not all(x.strip() for x in f):
            die(f"{path}:{n}: not four tab-separated fields")
        cfg, row, src, why = (x.strip() for x in f)
        if cfg not in limits:
            die(f"{path}:{n}: configuration {cfg} is not one of {', '.join(limits)}")
        if row not in {r["name"] for r in limits[cfg][1]}:
            die(f"{path}:{n}: {cfg} has no row {row} in its locked file")
        if src not in SOURCES:
            die(f"{path}:{n}: source {src} is not one of {', '.join(SOURCES)}")
        if (cfg, row) in out:
            die(f"{path}:{n}: {cfg} {row} twice")
        out[(cfg, row)] = (src, why)
    for cfg, (_, rows) in limits.items():
        for r in rows:
            if (cfg, r["name"]) not in out:
                die(f"{path}: no source for {cfg} row {r['name']}")
    return out


def read_report(folder, name):
    path = os.path.join(folder, "report.json")
    try:
        rep = json.loads(read_text(path, f"{name}'s report"))
    except json.JSONDecodeError as e:
        die(f"{path}: not JSON ({e})")
    for key in ("verdict", "figures", "checks"):
        if key not in rep:
            die(f"{path}: no {key}")
    if rep.get("name") != name:
        die(f"{path}: the report of {rep.get('name')!r}, not {name}")
    return rep, os.path.getmtime(path)


def parse_where(where, corners):
    """'tt' / 'tt sample 6' / 'ss temp=125' -> (corner, qualifier)."""
    m = re.fullmatch(r"(\S+)(?: (sample \d+|temp=-?\d+(?:\.\d+)?))?", where)
    if not m or m.group(1) not in corners:
        return None
    return m.group(1), m.group(2) or ""


def read_values(folder, name, corners, rows):
    path = os.path.join(folder, "spec", "values.csv")
    text = read_text(path, f"{name}'s values")
    lines = list(csv.reader(io.StringIO(text)))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        die(f"{path}: the header is not row,where,value,unit,netlist")
    by_name = {r["name"]: r for r in rows}
    out = {}
    for n, f in enumerate(lines[1:], 2):
        if not f:
            continue
        if len(f) != 5:
            die(f"{path}:{n}: {len(f)} fields, not 5")
        row, where, value, unit, _ = f
        if row not in by_name:
            die(f"{path}:{n}: row {row} is not in the locked file of {name}")
        w = parse_where(where, corners)
        if w is None:
            die(f"{path}:{n}: where {where!r} is not a corner of {name}")
        try:
            v = float(value)
        except ValueError:
            die(f"{path}:{n}: value {value!r} is not a number")
        if v != v or v in (float("inf"), float("-inf")):
            die(f"{path}:{n}: value {value!r} is not finite")
        if unit != by_name[row]["unit"]:
            die(f"{path}:{n}: unit {unit!r}, the row's is {by_name[row]['unit']!r}")
        if w[0] not in judged_corners(by_name[row], corners):
            die(f"{path}:{n}: row {row} is not judged at {w[0]}")
        out.setdefault(row, {}).setdefault(w[0], []).append((w[1], v))
    return out


def read_table(folder, name, rows):
    """{about: status} of spec/table.md; every row's about must be there."""
    path = os.path.join(folder, "spec", "table.md")
    text = read_text(path, f"{name}'s table")
    out = {}
    for line in text.splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) == 8 and cells[0] not in ("Row", "---"):
            out[cells[0]] = cells[7]
    for r in rows:
        if r["about"] not in out:
            die(f"{path}: no line for row {r['name']} ({r['about']!r})")
    return out


def read_keyvals(path, keys, what):
    """The last 'key = value' line of each key in a bench's printed figures."""
    text = read_text(path, what)
    vals = {}
    for line in text.splitlines():
        m = re.fullmatch(r"([A-Za-z0-9_.]+) = (\S+)", line.strip())
        if m:
            vals[m.group(1)] = m.group(2)
    missing = [k for k in keys if k not in vals]
    if missing:
        die(f"{path}: no {', '.join(missing)}")
    return vals, text


def git(root, *args):
    try:
        r = subprocess.run(["git", "-C", root] + list(args), capture_output=True, text=True)
    except OSError:
        return None
    return r.stdout.strip() if r.returncode == 0 else None


# ---- figures ----------------------------------------------------------------------------------
def margin(row, v):
    """Distance of v inside the row's limits (negative: outside); the least over both bounds."""
    m = []
    if "min" in row:
        m.append(v - row["min"])
    if "max" in row:
        m.append(row["max"] - v)
    return min(m)


def worst(row, values):
    """The (qualifier, value) of the least margin; ties keep the first."""
    if not values:
        die(f"row {row['name']}: no values to pick a worst from")
    best = values[0]
    for q, v in values[1:]:
        if margin(row, v) < margin(row, best[1]):
            best = (q, v)
    return best


def fmt(v):
    if v == 0:
        return "0"
    a = abs(v)
    if a >= 1000:
        return f"{v:,.0f}"
    if float(v).is_integer() and a < 1000:
        return str(int(v))
    s = f"{v:.4g}"
    if "e" in s:
        return f"{v:.3e}"
    return s


def fmt_limit(row):
    u = row["unit"]
    if "min" in row and "max" in row:
        return f"{fmt(row['min'])} to {fmt(row['max'])} {u}"
    if "min" in row:
        return f">= {fmt(row['min'])} {u}"
    return f"<= {fmt(row['max'])} {u}"


def run_folder(cfg, row, corner, qual):
    bench = row["figure"].split(".")[0]
    sub = corner + ("_" + qual.replace(" ", "_").replace("=", "_") if qual else "")
    return f"{cfg}/spec/{bench}/{sub}/"


def run_folders(run, cfg, row, vals):
    """The run folders behind a row's figures, `CONFIG/spec/BENCH/{A,B}/`; each must exist."""
    subs = []
    for c, lst in vals.items():
        for q, _ in lst:
            rel = run_folder(cfg, row, c, q)
            if not os.path.isdir(os.path.join(run, rel)):
                die(f"{cfg}: row {row['name']}: its run folder {rel} is not in {run}")
            subs.append(rel.rstrip("/").split("/")[-1])
    if not subs:
        return "none"
    base = f"{cfg}/spec/{row['figure'].split('.')[0]}/"
    if len(subs) == 1:
        return f"`{base}{subs[0]}/`"
    if len(subs) > 4 and all(re.fullmatch(r"tt_sample_\d+", x) for x in subs):
        return f"`{base}tt_sample_N/` (N 1 to {len(subs)})"
    return f"`{base}{{{','.join(subs)}}}/`"


def close(a, b):
    return abs(a - b) <= 1e-6 * max(1.0, abs(a), abs(b))


# ---- the page ---------------------------------------------------------------------------------
def build(args):
    proj = args.project
    limits, limits_raw = {}, {}
    for cfg in CONFIGS:
        path = os.path.join(proj, "signoff", f"{cfg}.limits.toml")
        limits[cfg] = read_limits(path, cfg)
        limits_raw[cfg] = tomllib.loads(read_text(path, f"the locked limits of {cfg}"))
    pending = read_pending(os.path.join(proj, "signoff", "pending"))
    sources = read_sources(os.path.join(proj, "tools", "datasheet_sources.tsv"), limits)
    risks = read_text(os.path.join(proj, "tools", "datasheet_risks.md"), "the risks")
    risks = "\n".join(l for l in risks.splitlines() if not l.startswith("<!--")).strip()
    prov = read_provenance(os.path.join(proj, "docs", "plots"))
    notes_text = read_text(os.path.join(proj, "tools", "datasheet_notes.md"), "the figures' notes")
    notes_text = "\n".join(l for l in notes_text.splitlines() if not l.startswith("<!--")).strip()

    run = os.path.abspath(args.run)
    reps, values, tables, mtimes = {}, {}, {}, []
    for cfg in CONFIGS:
        folder = os.path.join(run, cfg)
        reps[cfg], t = read_report(folder, cfg)
        mtimes.append(t)
        corners, rows = limits[cfg]
        values[cfg] = read_values(folder, cfg, corners, rows)
        tables[cfg] = read_table(folder, cfg, rows)

    # the run's commit, date and origin
    tree = os.path.dirname(os.path.dirname(run)) if os.path.basename(run) == "signoff" else run
    commit = args.commit or git(tree, "rev-parse", "HEAD")
    if not commit:
        die(f"{run}: not inside a git tree, and no --commit given")
    if args.date:
        date = args.date
    else:
        date = datetime.datetime.fromtimestamp(max(mtimes), datetime.timezone.utc).strftime(
            "%Y-%m-%d %H:%M UTC")
    origin = ("CI: `.ci/run` on a clean clone (`make test`: the tests beside `signoff run` on "
              "every configuration)" if args.ci else
              "not CI: `signoff run` in a working tree")
    inputs_line = check_inputs(tree, commit, reps, args.commit is not None)

    out = []
    w = out.append
    w("# harx datasheet")
    w("")
    w(f"Generated by `tools/gen_datasheet.py` (`make datasheet RUN={args.run_label}`) from the "
      f"signoff run of commit {commit[:7]}, its reports written {date}; {origin}. Do not edit: make it again "
      "from a run. The README gives the short table; this page gives every row of both locked "
      "files at each corner with its limit, figure, source and run folder.")
    w("")
    w("## The run")
    w("")
    w(f"- commit `{commit}`; {inputs_line}")
    w(f"- run folders under `{args.run_label}/` (`harx/`: `signoff run signoff/harx.toml`; "
      "`harx_ring/`: `signoff run signoff/harx_ring.toml`)")
    for cfg in CONFIGS:
        w(f"- verdict: `SIGNOFF {reps[cfg]['verdict']} {cfg}`; " + checks_line(reps[cfg]))
    w("")

    # rows
    w("## Every row of the specification")
    w("")
    w("The worst figure at each corner, and whether it meets its limit (a corner a row is not "
      "judged at shows `-`; a figure in brackets is outside its limit). The run folders are those "
      "under RUN that signoff's bench made each figure in (one a corner, a sample or a "
      "temperature).")
    w("")
    notes = []
    for cfg in CONFIGS:
        corners, rows = limits[cfg]
        w(f"### {cfg} ({'signoff/harx.limits.toml' if cfg == 'harx' else 'signoff/harx_ring.limits.toml'})")
        w("")
        w("| row | limit | " + " | ".join(corners) + " | source | run folders | signoff says |")
        w("|---|---|" + "---|" * len(corners) + "---|---|---|")
        for row in rows:
            name = row["name"]
            vals = values[cfg].get(name, {})
            judged = judged_corners(row, corners)
            key = f"{cfg}:spec:{name}"
            is_pending = key in pending
            item = spec_item(reps[cfg], name)
            cells, worst_all = [], []
            for c in corners:
                if c not in judged:
                    cells.append("-")
                    continue
                if c not in vals:
                    if is_pending and item == "fail":
                        cells.append("not measured")
                        continue
                    die(f"{cfg}: row {name} has no figure at {c}"
                        + (" (pending, but signoff did not fail it)" if is_pending else ""))
                q, v = worst(row, vals[c])
                worst_all.append((q, v))
                text = fmt(v)
                if len(vals[c]) > 1:
                    text += f" ({q}, worst of {len(vals[c])})"
                if margin(row, v) < 0:
                    text = f"({text})"
                cells.append(text)
            if worst_all:
                q, v = worst(row, worst_all)
                rf = reps[cfg]["figures"].get(f"spec.{name}")
                if rf is None:
                    die(f"{cfg}: report.json has no figure spec.{name}")
                if not close(rf, v):
                    die(f"{cfg}: row {name}: the worst of values.csv is {v}, report.json says {rf}")
            src, _ = sources[(cfg, name)]
            label = name + (" (stretch)" if row.get("stretch") else "")
            folders = run_folders(run, cfg, row, vals)
            w(f"| `{label}`: {row['about']} | {fmt_limit(row)} | " + " | ".join(cells)
              + f" | {src} | {folders} | {tables[cfg][row['about']]} |")
            if "reason" in row and len(judged) < len(corners):
                notes.append(f"`{name}` at {', '.join(judged)} only: {row['reason']}.")
            elif "samples" in row and "corners" not in row:
                notes.append(f"`{name}`: {row['samples']} mismatch samples at {judged[0]} only "
                             "(signoff runs a row's samples at the typical corner unless the row "
                             "names its corners).")
            if is_pending:
                notes.append(f"`{name}` is open (signoff/pending): {pending[key]}")
        w("")
    w("Notes on the rows:")
    w("")
    for n in notes:
        w(f"- {n}")
    w("")

    # sources
    w("## How each row's source is decided")
    w("")
    w("signoff's values.csv names the netlist it handed a bench (`schematic` for every bench of "
      "signoff/harx.toml, `layout` for harx_ring's), not what the bench simulated: the benches "
      "that simulate the whole ring (lane, model, iq) simulate the drawn ring's extraction "
      "themselves. The source therefore comes from the committed table "
      "`tools/datasheet_sources.tsv`, one line a row with its reason:")
    w("")
    w("| configuration | row | source | reason |")
    w("|---|---|---|---|")
    for cfg in CONFIGS:
        for row in limits[cfg][1]:
            src, why = sources[(cfg, row["name"])]
            w(f"| {cfg} | `{row['name']}` | {src} | {why} |")
    w("")

    # lane and model figures
    harx = os.path.join(run, "harx", "spec")
    lane, model, model_text = {}, {}, {}
    for c in limits["harx"][0]:
        lane[c], _ = read_keyvals(os.path.join(harx, "lane", c, "command.log"), LANE_KEYS,
                                  f"the lane's figures at {c}")
        model[c], model_text[c] = read_keyvals(os.path.join(harx, "model", c, "model_out.txt"),
                                               MODEL_KEYS, f"the model bench's figures at {c}")
    corners = limits["harx"][0]
    w("## Bit counts")
    w("")
    w("| figure | " + " | ".join(corners) + " |")
    w("|---|" + "---|" * len(corners))
    w("| lane: settling bits, then compared bits across the eight streams (errors) | "
      + " | ".join(f"{lane[c]['settle_bits']}, then {lane[c]['bits']} ({lane[c]['errors']})"
                   for c in corners) + " |")
    w("| lane: compared window, ns | "
      + " | ".join(f"{fmt(num(lane[c]['compare_from_ns'], 'compare_from_ns'))} to "
                   f"{fmt(num(lane[c]['compare_to_ns'], 'compare_to_ns'))}" for c in corners)
      + " |")
    w("| lane: bits at the one 1:4 stage's output (errors) | "
      + " | ".join(f"{lane[c]['word_bits']} ({lane[c]['word_errors']})" for c in corners) + " |")
    w("| model: bits simulated in the model bench's run (training, jitter tolerance, wander) | "
      + " | ".join(f"{int(float(model[c]['bits_simulated'])):,}" for c in corners) + " |")
    w("")
    w("A lane of a few hundred bits shows that the transistor lane works and proves no error rate;"
      " the error-rate figures (jitter tolerance at 1e-12) are the model's estimates, whose "
      "assumptions follow.")
    w("")
    w("## The hand-over the lane starts from")
    w("")
    w("| figure | " + " | ".join(corners) + " |")
    w("|---|" + "---|" * len(corners))
    w("| the model's hand-over: band, vctl (V) | "
      + " | ".join(f"{model[c]['handover_band']}, {model[c]['handover_vctl_v']}" for c in corners)
      + " |")
    w("| the lane's start: band, vctl (V) | "
      + " | ".join(f"{lane[c]['band']}, {lane[c]['vfine_start_v']}" for c in corners) + " |")
    w("")

    w("## The phase loop at the hand-over")
    w("")
    w("Arithmetic on the model bench's printed block figures (its `# blocks:` and `# bang-bang "
      "step` lines, below), not a simulation; the relations and their reasons are in "
      "harx_loop_filter's header and docs/blocks.md (the dissertation, section 5.1: eq. 5.2 "
      "dF = Icp R1 Kvco, eq. 5.1 a slew-limited bandwidth falling with the jitter's amplitude). "
      f"One PD decision a clock period T = {fmt(T_CLK * 1e12)} ps, transition density DF = "
      f"{DF}; D = T + T/4 (Q's rise to I's fall) + the PD's delay + the pump's latency (mean of "
      "up and dn) + R1 C2; xi = D / (R1 (C1 + C2)); dither 2 (dF / f0) D; f_3dB(A) = 2 DF dF / "
      "(pi A); zeta(A) = 1/2 sqrt(w_c R1 (C1 + C2)), w_c = 16 DF dF / (pi A) (the ideal relay's "
      "describing function).")
    w("")
    loops = {c: loop_dynamics(model_text[c], f"{harx}/model/{c}/model_out.txt",
                              sj_hz_of(limits_raw["harx"], c)) for c in corners}
    w("| figure | " + " | ".join(corners) + " |")
    w("|---|" + "---|" * len(corners))
    for key, title, scale, unit in LOOP_ROWS:
        w(f"| {title} | " + " | ".join(f"{fmt(loops[c][key] * scale)}{unit}" for c in corners)
          + " |")
    w("")

    w("## The model's assumptions, as the model bench printed them")
    w("")
    w("Each line below is copied from the model bench's `model_out.txt` in "
      "`harx/spec/model/<corner>/` of this run (the comment lines that state what the model read "
      "and assumed for each estimate: noise, jitter, ripple, the front end, the sampler).")
    w("")
    for prefix, title in MODEL_ASSUMPTIONS:
        w(f"**{title}**")
        w("")
        for c in corners:
            line = first_line(model_text[c], prefix)
            if line is None:
                die(f"{harx}/model/{c}/model_out.txt: no line starting {prefix!r}")
            w(f"- {c}: {line[1:].strip()}")
        w("")

    w("## Energy at tt")
    w("")
    lt = {k: fmt(num(lane[corners[0]][k], k)) for k in LANE_KEYS}
    w(f"The lane at {corners[0]} (source extracted: every block on its schematic, the ring "
      f"extracted) prints {lt['power_mw']} mW from vcc and vdd together, "
      f"{lt['energy_pj_per_bit']} pJ/bit at 10 Gb/s (`energy`), of which the 50-ohm termination "
      f"takes {lt['term_power_mw']} mW ({lt['term_energy_pj_per_bit']} pJ/bit) and the one 1:4 "
      f"stage it carries {lt['demux14_power_mw']} mW. The lane prints no other split by block; "
      "the blocks' own currents stand in their headers (circuits/), from their block benches.")
    w("")

    w("## The drawn ring")
    w("")
    rf = reps["harx_ring"]["figures"]
    for k in ("harx_ring.area_um2", "harx_ring.wiring_fF"):
        if k not in rf:
            die(f"harx_ring's report.json: no figure {k}")
    w(f"harx_ring (layout/harx_ring.py): area {fmt(rf['harx_ring.area_um2'])} um2, "
      f"{fmt(rf['harx_ring.wiring_fF'])} fF of extracted wiring (`harx_ring.area_um2`, "
      "`harx_ring.wiring_fF` of harx_ring's report; no limit). " + ring_checks(reps["harx_ring"]))
    w("")

    w("## Risks")
    w("")
    w(risks)
    w("")
    parts = ["superposition's check (the model bench's pulse line) "
             + "; ".join(f"{c} {pulse_check(model_text[c])}" for c in corners)]
    harx_rows = {r["name"]: r for r in limits["harx"][1]}
    for name in ("model_agreement", "eye_height"):
        if name in harx_rows:
            vals = values["harx"].get(name, {})
            unit = harx_rows[name]["unit"]
            parts.append(f"`{name}` " + " / ".join(
                fmt(worst(harx_rows[name], vals[c])[1]) + f" {unit}" if c in vals
                else die(f"row {name} has no figure at {c}") for c in corners))
    w("  In this run: " + "; ".join(parts) + f" at {' / '.join(corners)}.")
    w("- **Open items (signoff/pending), each with its reason:**")
    for key, why in pending.items():
        w(f"  - `{key}`: {why}")
    w("")

    w("## Notes on the figures")
    w("")
    w("Hand-written (tools/datasheet_notes.md), each paragraph naming the runs it comes from: "
      "they may name an earlier run than this page's.")
    w("")
    w(notes_text)
    w("")

    w("## Plots")
    w("")
    w("Each plot in docs/plots/ with the script and the run that made it "
      "(docs/plots/provenance.tsv):")
    w("")
    w("| plot | made by | from |")
    w("|---|---|---|")
    for name, (by, src) in prov.items():
        w(f"| `docs/plots/{name}` | {by} | {src} |")
    w("")
    return "\n".join(out)


def read_provenance(folder):
    path = os.path.join(folder, "provenance.tsv")
    out = {}
    for n, line in enumerate(read_text(path, "the plots' provenance").splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        f = line.split("\t")
        if len(f) != 3 or not all(x.strip() for x in f):
            die(f"{path}:{n}: not three tab-separated fields")
        if f[0] in out:
            die(f"{path}:{n}: {f[0]} twice")
        out[f[0].strip()] = (f[1].strip(), f[2].strip())
    pngs = sorted(p for p in os.listdir(folder) if p.endswith(".png"))
    for p in pngs:
        if p not in out:
            die(f"{path}: no line for {p}")
    for p in out:
        if p not in pngs:
            die(f"{path}: {p} is not in {folder}")
    return dict(sorted(out.items()))


T_CLK = 200e-12     # the half-rate clock's period: one PD decision
UI = 100e-12        # 10 Gb/s
F0 = 5e9            # the ring's frequency
DF = 0.5            # transition density of random data at the PD's one compared edge a period
LOOP_ROWS = [
    ("dF", "proportional step dF = Icp R1 Kvco (MHz)", 1e-6, ""),
    ("step_ui", "phase step a decision, dF / f0 x T (UI)", 1, ""),
    ("int_ratio", "integral path a decision against dF, T / (R1 (C1 + C2))", 1, ""),
    ("D", "loop delay D (ps)", 1e12, ""),
    ("xi", "stability factor xi = D / (R1 (C1 + C2))", 1, ""),
    ("dither", "dither of a first-order bang-bang loop, 2 (dF / f0) D (UIpp)", 1, ""),
    ("f015", "slew-limited bandwidth at 0.15 UIpp (MHz)", 1e-6, ""),
    ("f1", "slew-limited bandwidth at 1 UIpp (MHz)", 1e-6, ""),
    ("a_sj", "SJ amplitude where the loop slews at the corner's sj_hz (UIpp)", 1, ""),
    ("fz", "integral zero 1 / (2 pi R1 C1) (MHz)", 1e-6, ""),
    ("z015", "damping zeta at 0.15 UIpp", 1, ""),
    ("z1", "damping zeta at 1 UIpp", 1, ""),
]


def sj_hz_of(raw, corner):
    for c in raw.get("corner", []):
        if c.get("name") == corner:
            v = c.get("params", {}).get("sj_hz")
            if not isinstance(v, (int, float)) or v <= 0:
                die(f"the locked limits give no sj_hz for corner {corner}")
            return float(v)
    die(f"the locked limits have no corner {corner}")


def loop_dynamics(text, where, sj_hz):
    """The loop's figures at the hand-over from the model bench's '# blocks:' and '# bang-bang
    step' lines (the relations in harx_loop_filter's header)."""
    import math
    blocks = first_line(text, "# blocks:")
    bb = first_line(text, "# bang-bang step at the hand-over:")
    if blocks is None or bb is None:
        die(f"{where}: no '# blocks:' or '# bang-bang step' line")
    m1 = re.search(r"R1 (\S+) ohm, C1 (\S+) F, C2 (\S+) F;", blocks)
    m2 = re.search(r"pump latency up (\S+) s, dn (\S+) s, each plus the PD's (\S+) s", blocks)
    m3 = re.search(r"dF = Icp R1 Kvco = (\S+) x (\S+) x (\S+) = (\S+) Hz", bb)
    if not (m1 and m2 and m3):
        die(f"{where}: the blocks or bang-bang step line is not in the form the page reads")
    r1, c1, c2 = (num(x, "R1, C1, C2") for x in m1.groups())
    lat_up, lat_dn, pd = (num(x, "a latency") for x in m2.groups())
    icp, r1b, kv, df = (num(x, "the bang-bang step") for x in m3.groups())
    if min(r1, c1, c2, lat_up, lat_dn, pd, icp, kv, df) <= 0:
        die(f"{where}: a loop figure that is not positive")
    if abs(icp * r1b * kv - df) > 2e-3 * df or abs(r1b - r1) > 2e-3 * r1:
        die(f"{where}: the bang-bang step's product or R1 does not agree with its own figures")
    tau = r1 * (c1 + c2)
    d = T_CLK + T_CLK / 4 + pd + (lat_up + lat_dn) / 2 + r1 * c2
    slew = 2 * DF * df  # UI per second
    zeta = lambda a: 0.5 * math.sqrt(16 * DF * df / (math.pi * a) * tau)
    return {"dF": df, "step_ui": df / F0 * T_CLK / UI, "int_ratio": T_CLK / tau, "D": d,
            "xi": d / tau, "dither": 2 * df / F0 * d / UI, "f015": slew / (math.pi * 0.15),
            "f1": slew / math.pi, "a_sj": slew / (math.pi * sj_hz),
            "fz": 1 / (2 * math.pi * r1 * c1), "z015": zeta(0.15), "z1": zeta(1.0)}


def num(text, what):
    try:
        v = float(text)
    except ValueError:
        die(f"{what} = {text!r} is not a number")
    return v


def first_line(text, prefix):
    for line in text.splitlines():
        if line.startswith(prefix):
            return line
    return None


def pulse_check(text):
    line = first_line(text, "# pulse:") or ""
    m = re.search(r"moves by (\S+ %)", line)
    if not m:
        die("the model bench's pulse line has no 'moves by N %'")
    return m.group(1)


def spec_item(rep, name):
    for item in rep["checks"].get("spec", {}).get("items", []):
        if item.get("name") == name:
            return item.get("status")
    return None


def checks_line(rep):
    parts = []
    for name, chk in rep["checks"].items():
        st = chk.get("status")
        if st in (None, "n/a"):
            continue
        items = chk.get("items", [])
        ok = sum(1 for i in items if i.get("status") == "pass")
        bad = [i["name"] for i in items if i.get("status") not in ("pass", "n/a")]
        s = f"{name} {st} ({ok} of {len(items)} items pass"
        s += f"; not: {', '.join(bad)})" if bad else ")"
        parts.append(s)
    return "; ".join(parts)


def ring_checks(rep):
    parts = []
    for name in ("drc", "lvs", "pex"):
        chk = rep["checks"].get(name)
        if chk is None:
            die(f"harx_ring's report.json: no check {name}")
        texts = "; ".join(i.get("text", "") for i in chk.get("items", []))
        parts.append(f"{name} {chk.get('status')}: {texts}")
    return "; ".join(parts) + "."


def check_inputs(tree, commit, reps, given):
    """Compares the hashes that report.json records for its inputs with the commit's files."""
    # (git's cat-file -e prints nothing: its success is an empty string, its failure None)
    if given and git(tree, "cat-file", "-e", commit) is None:
        return "the run's input hashes were not compared (the commit is not in the run's tree)"
    checked, differ = 0, []
    for cfg in CONFIGS:
        for path, digest in sorted(reps[cfg].get("inputs", {}).items()):
            norm = os.path.normpath(path)
            if norm.startswith("build/"):
                continue
            try:
                blob = subprocess.run(["git", "-C", tree, "show", f"{commit}:{norm}"],
                                      capture_output=True).stdout
            except OSError:
                return "the run's input hashes were not compared (no git)"
            checked += 1
            if hashlib.sha256(blob).hexdigest() != digest:
                differ.append(norm)
    if not checked:
        return "report.json records no source inputs to compare"
    if differ:
        die(f"the run's inputs differ from commit {commit[:7]}: {', '.join(sorted(set(differ)))}")
    return (f"the {checked} source inputs whose hashes the reports record match that commit's "
            "files")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run")
    ap.add_argument("-o", "--out", default=None)
    g = ap.add_mutually_exclusive_group(required=True)
    g.add_argument("--ci", action="store_true")
    g.add_argument("--not-ci", dest="ci", action="store_false")
    ap.add_argument("--commit")
    ap.add_argument("--date")
    ap.add_argument("--project", default=ROOT, help="the project whose locked files are read")
    ap.add_argument("--run-label", default=None, help="RUN as the page names it")
    args = ap.parse_args(argv)
    args.run_label = args.run_label or args.run.rstrip("/")
    try:
        page = build(args)
    except Fail as e:
        sys.stderr.write(f"gen_datasheet: {e}\n")
        return 1
    if args.out:
        tmp = args.out + ".tmp"
        with open(tmp, "w", encoding="utf-8") as f:
            f.write(page)
        os.replace(tmp, args.out)
    else:
        sys.stdout.write(page)
    return 0


if __name__ == "__main__":
    sys.exit(main())
