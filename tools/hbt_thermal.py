#!/usr/bin/env python3
"""hbt_thermal: the HBTs' mean temperature rise from the kit's VBIC thermal node.

The kit's npn13G2, npn13G2l and npn13G2v subcircuits carry a VBIC device with a thermal node
(node `t` inside the subcircuit, in kelvin above the device's temperature) loaded by rth in
parallel with cth from the model card (a single pole). Over a window [t0, t1] of a transient
whose power P(t) is what the device sees in operation, the periodic steady state of that pole
is the simulated trace plus a decaying term:

    v_ss(t) = v(t) + c exp(-(t - t0)/tau),  c = (v(t1) - v(t0)) / (1 - exp(-T/tau)),

with tau = rth cth and T = t1 - t0 (the difference between two solutions of one linear pole
under one input decays as exp(-t/tau); c makes v_ss(t0) = v_ss(t1)). Its mean,

    mean(v_ss) = mean(v) + tau (v(t1) - v(t0)) / T  =  rth x mean(P),

is the device's mean rise in that operation, whatever the thermal node's start (a bench
starts from the operating point's rise and runs for about one tau); max - min of v_ss is the
swing of the thermal node over the window's pattern. An operating point (one point) gives
the static rise.

    hbt_thermal.py run --deck RUN.sp --spiceinit FILE --work DIR [--after tran|op|run] [--nth N]
        copies RUN.sp's directory into DIR and runs a copy of the deck that, right after its
        N-th analysis command (1 by default) in the .control block, writes every saved vector
        (thermal.raw, binary), the expanded netlist (thermal.lst) and quits.
    hbt_thermal.py measure --raw FILE --listing FILE [--from T0 --to T1] [--match REGEX]
        one row per self-heated VBIC device (rth > 0 on its expanded model card) whose name
        matches: device, rth, cth, tau, the window's mean of v(t), the steady-state mean rise
        dtemp_k, the steady-state swing swing_k, and v(t)'s min and max over the window.

Any missing file, vector, model value or window outside the run fails (exit 1).
"""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np


class ThermalError(Exception):
    pass


# ---------------------------------------------------------------------------------------------
# ngspice raw files (binary or ascii, real)
# ---------------------------------------------------------------------------------------------
def read_raw(path):
    """Returns (names, data[npoints, nvars]) of the last plot in an ngspice raw file."""
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise ThermalError(f"raw file {path} is missing or empty")
    with open(path, "rb") as f:
        blob = f.read()
    plots = []
    pos = 0
    while pos < len(blob):
        header = {}
        names = []
        while True:
            end = blob.find(b"\n", pos)
            if end < 0:
                raise ThermalError(f"{path}: header not closed")
            line = blob[pos:end].decode("latin-1")
            pos = end + 1
            if line.startswith("Variables:"):
                nvar = int(header.get("No. Variables", "-1"))
                if nvar <= 0:
                    raise ThermalError(f"{path}: no variable count")
                for _ in range(nvar):
                    end = blob.find(b"\n", pos)
                    fields = blob[pos:end].decode("latin-1").split()
                    pos = end + 1
                    if len(fields) < 3:
                        raise ThermalError(f"{path}: variable line not read")
                    names.append(fields[1].lower())
                continue
            if line.startswith("Binary:") or line.startswith("Values:"):
                kind = line.split(":")[0]
                break
            if ":" in line:
                key, val = line.split(":", 1)
                header[key.strip()] = val.strip()
        if "complex" in header.get("Flags", ""):
            raise ThermalError(f"{path}: a complex plot (an ac analysis), not a transient or op")
        npts = int(header.get("No. Points", "-1"))
        if npts <= 0 or not names:
            raise ThermalError(f"{path}: no points")
        if kind == "Binary":
            nbytes = npts * len(names) * 8
            if pos + nbytes > len(blob):
                raise ThermalError(f"{path}: binary data short ({len(blob) - pos} of {nbytes} bytes)")
            data = np.frombuffer(blob[pos:pos + nbytes], dtype="<f8").reshape(npts, len(names))
            pos += nbytes
        else:
            vals = []
            need = npts * len(names)
            while len(vals) < need:
                end = blob.find(b"\n", pos)
                if end < 0:
                    end = len(blob)
                fields = blob[pos:end].decode("latin-1").split()
                pos = end + 1
                if not fields:
                    if pos >= len(blob):
                        break
                    continue
                if len(vals) % len(names) == 0:
                    fields = fields[1:]          # the point's index
                vals.extend(float(x) for x in fields)
            if len(vals) != need:
                raise ThermalError(f"{path}: ascii data short ({len(vals)} of {need} values)")
            data = np.array(vals).reshape(npts, len(names))
        plots.append((header.get("Plotname", ""), names, data.copy()))
        while pos < len(blob) and blob[pos:pos + 1] in (b"\n", b"\r"):
            pos += 1
    if not plots:
        raise ThermalError(f"{path}: no plot")
    return plots[-1]


# ---------------------------------------------------------------------------------------------
# the expanded netlist: VBIC devices, their thermal nodes and their model cards' rth and cth
# ---------------------------------------------------------------------------------------------
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_listing(path):
    """Returns {device: (thermal node, rth, cth, dtemp)} for every VBIC device in `listing e`."""
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise ThermalError(f"listing {path} is missing or empty")
    models = {}
    devices = []
    with open(path, encoding="latin-1") as f:
        for raw in f:
            line = re.sub(r"^\s*\d+\s*:\s*", "", raw.rstrip("\n")).lower()
            fields = line.split()
            if not fields:
                continue
            if fields[0] == ".model" and len(fields) >= 3 and fields[2] in ("npn", "pnp"):
                text = " ".join(fields[3:])
                text = re.sub(r"=\s+", "=", text)
                params = dict(re.findall(r"(\w+)=(" + NUM + r")", text))
                if params.get("level") not in ("4", "9"):
                    continue
                models[fields[1]] = params
            elif fields[0].startswith("q") and len(fields) >= 7:
                devices.append(fields)
    out = {}
    for fields in devices:
        name, tnode, model = fields[0], fields[5], fields[6]
        if model not in models:
            continue                              # not a VBIC device
        params = models[model]
        for key in ("rth", "cth"):
            if key not in params:
                raise ThermalError(f"model {model} of {name}: no {key} on its card")
        text = re.sub(r"=\s+", "=", " ".join(fields[7:]))
        m = re.search(r"\bdtemp=(" + NUM + ")", text)
        mult = 1.0                                # the instance's own m and its subcircuit's
        for x in re.findall(r"\bm=(" + NUM + ")", text):
            mult *= float(x)
        out[name] = (tnode, float(params["rth"]), float(params["cth"]),
                     float(m.group(1)) if m else 0.0, mult)
    if not out:
        raise ThermalError(f"{path}: no VBIC device with a model card")
    return out


# ---------------------------------------------------------------------------------------------
# the measurement
# ---------------------------------------------------------------------------------------------
def window_stats(t, v, t0, t1, tau):
    """(mean of v, steady-state mean, steady-state swing, min, max) over [t0, t1]."""
    if t1 <= t0:
        raise ThermalError(f"window {t0:g} to {t1:g} is empty")
    if t0 < t[0] - 1e-18 or t1 > t[-1] + 1e-18:
        raise ThermalError(f"window {t0:g} to {t1:g} s is outside the run ({t[0]:g} to {t[-1]:g} s)")
    if not np.all(np.isfinite(v)):
        raise ThermalError("the thermal node holds a value that is not a number")
    inner = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inner], [t1]))
    vw = np.concatenate(([np.interp(t0, t, v)], v[inner], [np.interp(t1, t, v)]))
    span = t1 - t0
    mean = float(np.sum(0.5 * (vw[1:] + vw[:-1]) * np.diff(tw))) / span
    c = (vw[-1] - vw[0]) / (1.0 - math.exp(-span / tau))
    vss = vw + c * np.exp(-(tw - t0) / tau)
    return mean, mean + tau * (vw[-1] - vw[0]) / span, vss.max() - vss.min(), vw.min(), vw.max()


def measure(raw, listing, t0=None, t1=None, match=None):
    plotname, names, data = read_raw(raw)
    devs = read_listing(listing)
    idx = {n: i for i, n in enumerate(names)}
    rows = []
    static = data.shape[0] == 1
    if not static:
        if "time" not in idx:
            raise ThermalError(f"{raw}: a plot of {data.shape[0]} points without time")
        t = data[:, idx["time"]]
        if t0 is None or t1 is None:
            raise ThermalError("a transient needs --from and --to")
    for dev in sorted(devs):
        if match and not re.search(match, dev):
            continue
        tnode, rth, cth, dtemp, _ = devs[dev]
        if rth <= 0:
            continue                              # no thermal network (selft=0)
        key = f"v({tnode})"
        if key not in idx:
            raise ThermalError(f"{raw}: no vector {key} (thermal node of {dev})")
        v = data[:, idx[key]]
        tau = rth * cth
        if static:
            x = float(v[0])
            if not math.isfinite(x):
                raise ThermalError(f"{dev}: the thermal node is not a number")
            rows.append((dev, rth, cth, tau, x, x, 0.0, x, x, dtemp, tnode))
        else:
            rows.append((dev, rth, cth, tau) + window_stats(t, v, t0, t1, tau) + (dtemp, tnode))
    if not rows:
        raise ThermalError("no self-heated VBIC device matched")
    return plotname, rows


def read_rows(path, what):
    """The rows of a `measure` table as {column: field} dicts (its header line starts with
    `device`; `#` lines and blank lines skipped). A missing file, a row before the header or of
    another width, or no row at all is an error."""
    if not os.path.isfile(path):
        raise ThermalError(f"{what} {path} is missing")
    rows, cols = [], None
    with open(path) as f:
        for line in f:
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if fields[0] == "device":
                cols = fields
                continue
            if cols is None or len(fields) != len(cols):
                raise ThermalError(f"{path}: a row before its header or of the wrong width")
            rows.append(dict(zip(cols, fields)))
    if not rows:
        raise ThermalError(f"{path}: no row")
    return rows


def read_ic(path):
    """{thermal node: rise} from a `measure` table (its dtemp_k and thermal_node columns)."""
    out = {}
    rows = read_rows(path, "start table")
    if any(c not in rows[0] for c in ("dtemp_k", "thermal_node")):
        raise ThermalError(f"{path}: no dtemp_k or thermal_node column")
    for r in rows:
        x = float(r["dtemp_k"])
        if not math.isfinite(x):
            raise ThermalError(f"{path}: {r['device']} has no rise")
        out[r["thermal_node"]] = x
    return out


def read_table(path):
    """[(device, rth, cth, thermal node)] of a measure table."""
    rows = read_rows(path, "table")
    if any(c not in rows[0] for c in ("rth_k_per_w", "cth_j_per_k", "thermal_node")):
        raise ThermalError(f"{path}: no rth_k_per_w, cth_j_per_k or thermal_node column")
    return [(r["device"], float(r["rth_k_per_w"]), float(r["cth_j_per_k"]), r["thermal_node"])
            for r in rows]


def thermal_response(t, p, rth, cth, t0, t1):
    """The periodic steady state over [t0, t1] of rth || cth driven by the power p(t):
    (mean, swing, min, max) of the rise."""
    if t0 < t[0] - 1e-18 or t1 > t[-1] + 1e-18 or t1 <= t0:
        raise ThermalError(f"window {t0:g} to {t1:g} s is outside the run ({t[0]:g} to {t[-1]:g} s)")
    if not np.all(np.isfinite(p)):
        raise ThermalError("a power value is not a number")
    inner = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inner], [t1]))
    pw = np.concatenate(([np.interp(t0, t, p)], p[inner], [np.interp(t1, t, p)]))
    tau = rth * cth
    span = t1 - t0
    pmean = float(np.sum(0.5 * (pw[1:] + pw[:-1]) * np.diff(tw))) / span
    v = np.empty_like(tw)
    v[0] = rth * pmean
    for k in range(1, len(tw)):
        a = math.exp(-(tw[k] - tw[k - 1]) / tau)
        v[k] = v[k - 1] * a + rth * 0.5 * (pw[k] + pw[k - 1]) * (1 - a)
    c = (v[-1] - v[0]) / (1.0 - math.exp(-span / tau))
    vss = v + c * np.exp(-(tw - t0) / tau)
    return rth * pmean, vss.max() - vss.min(), vss.min(), vss.max()


def measure_power(raw, table, t0, t1, listing):
    """Rows as measure's, from each device's dissipation @dev[p] in a run without thermal
    networks (selft=0): the rise is rth x mean(p / m), rth and cth from a table of the same
    devices measured with their networks on (the kit's cards: selft scales rth only), m the
    device's multiplier in the run's listing (@dev[p] is the power of all m units; the
    thermal node is one unit's)."""
    plotname, names, data = read_raw(raw)
    devs = read_listing(listing)
    idx = {n: i for i, n in enumerate(names)}
    if "time" not in idx or data.shape[0] < 2:
        raise ThermalError(f"{raw}: not a transient")
    t = data[:, idx["time"]]
    rows = []
    for dev, rth, cth, node in read_table(table):
        key = f"@{dev}[p]"
        if key not in idx:
            raise ThermalError(f"{raw}: no vector {key}")
        if dev not in devs:
            raise ThermalError(f"{listing}: no device {dev}")
        x, sw, lo, hi = thermal_response(t, data[:, idx[key]] / devs[dev][4], rth, cth, t0, t1)
        rows.append((dev, rth, cth, rth * cth, x, x, sw, lo, hi, 0.0, node))
    return plotname, rows


def insert_write(deck_text, after="tran", nth=1, ic=None, power=None):
    """The deck with write/listing/quit right after its nth `after` command in .control, and
    with `.ic` on the thermal nodes of `ic` ({node: rise}) before its .control block."""
    lines = deck_text.splitlines()
    out, inside, count, done, seen_control = [], False, 0, False, False
    pat = re.compile(r"^\s*" + re.escape(after) + r"(\s|$)", re.I)
    for line in lines:
        low = line.strip().lower()
        if low == ".control":
            if ic and not seen_control:
                out += [f".ic v({n})={x:.6g}" for n, x in sorted(ic.items())]
            inside, seen_control = True, True
            out.append(line)
            continue
        if low == ".endc":
            inside = False
        if inside and not done and pat.match(line) and count + 1 == nth:
            # the saves right before the analysis (a `reset` earlier in the block clears them)
            ind = re.match(r"^\s*", line).group(0)
            out.append(ind + "save all")
            out += [ind + f"save @{dev}[p]" for dev in power or []]
        out.append(line)
        if inside and not done and pat.match(line):
            count += 1
            if count == nth:
                ind = re.match(r"^\s*", line).group(0)
                out += [ind + "set filetype=binary", ind + "write thermal.raw",
                        ind + "listing e > thermal.lst", ind + "quit"]
                done = True
    if not seen_control:
        raise ThermalError("the deck has no .control block")
    if not done:
        raise ThermalError(f"the deck's .control block has {count} '{after}' commands, not {nth}")
    return "\n".join(out) + "\n"


def with_header(deck_text, header_path):
    """The deck with every line before its `.include cells.spice` (signoff's corner header:
    models, temperature, supplies) replaced by the lines of another run's header file."""
    lines = deck_text.splitlines()
    cut = [i for i, l in enumerate(lines) if l.strip().lower() == ".include cells.spice"]
    if len(cut) != 1:
        raise ThermalError("the deck has no single '.include cells.spice' after its header")
    with open(header_path) as f:
        head = f.read().splitlines()
    hcut = [i for i, l in enumerate(head) if l.strip().lower() == ".include cells.spice"]
    if len(hcut) != 1 or not head[0].startswith("* run at"):
        raise ThermalError(f"{header_path} is not a signoff run deck with a corner header")
    # signoff repeats the corner's .param lines (vdd, vcc, ...) at the deck's end: those too
    params = {}
    for l in head[:hcut[0]]:
        m = re.match(r"^\.param\s+(\w+)\s*=", l, re.I)
        if m:
            params[m.group(1).lower()] = l
    body = []
    for l in lines[cut[0]:]:
        m = re.match(r"^\.param\s+(\w+)\s*=\s*\S+\s*$", l, re.I)
        body.append(params[m.group(1).lower()] if m and m.group(1).lower() in params else l)
    return "\n".join(head[:hcut[0]] + body) + "\n"


def run(deck, spiceinit, work, after, nth, ic_table=None, header=None, power_of=None):
    if not os.path.isfile(deck):
        raise ThermalError(f"deck {deck} is missing")
    if not os.path.isfile(spiceinit):
        raise ThermalError(f"spice start-up file {spiceinit} is missing")
    src = os.path.dirname(os.path.abspath(deck))
    os.makedirs(work, exist_ok=True)
    for f in os.listdir(src):
        p = os.path.join(src, f)
        if os.path.isfile(p) and not f.startswith("thermal."):
            shutil.copy(p, os.path.join(work, f))
    shutil.copy(spiceinit, os.path.join(work, ".spiceinit"))
    with open(deck) as f:
        text = f.read()
    if header:
        text = with_header(text, header)
    text = insert_write(text, after, nth, read_ic(ic_table) if ic_table else None,
                        [r[0] for r in read_table(power_of)] if power_of else None)
    for f in ("thermal.raw", "thermal.lst"):
        if os.path.exists(os.path.join(work, f)):
            os.remove(os.path.join(work, f))
    with open(os.path.join(work, "thermal.sp"), "w") as f:
        f.write(text)
    with open(os.path.join(work, "thermal.log"), "w") as log:
        rc = subprocess.call(["ngspice", "-b", "thermal.sp"], cwd=work, stdout=log,
                             stderr=subprocess.STDOUT)
    with open(os.path.join(work, "thermal.log")) as f:
        bad = [l for l in f if re.search(r"timestep too small|^error|fatal|op failed", l, re.I)]
    if rc != 0 or bad:
        raise ThermalError(f"ngspice failed in {work} (rc {rc}): {''.join(bad[:3])}")
    for f in ("thermal.raw", "thermal.lst"):
        if not os.path.isfile(os.path.join(work, f)):
            raise ThermalError(f"the run wrote no {f} (see {work}/thermal.log)")


def write_table(path, plotname, t0, t1, rows, note=""):
    with open(path, "w") as f:
        f.write(f"# {plotname}; window {t0} to {t1} s; rises in K{note}\n")
        f.write("device rth_k_per_w cth_j_per_k tau_ns mean_k dtemp_k swing_k min_k max_k "
                "dtemp_set_k thermal_node\n")
        for dev, rth, cth, tau, mean, x, sw, lo, hi, dt, node in rows:
            f.write(f"{dev} {rth:.1f} {cth:.4e} {tau * 1e9:.3f} {mean:.4f} {x:.4f} {sw:.4f} "
                    f"{lo:.4f} {hi:.4f} {dt:g} {node}\n")


def start_values(raw, rows):
    """Each device's thermal node at the run's first point (its operating point, or the .ic
    that held it)."""
    _, names, data = read_raw(raw)
    idx = {n: i for i, n in enumerate(names)}
    return {r[0]: float(data[0, idx[f"v({r[10]})"]]) for r in rows}


def next_start(s_prev, r_prev, s_cur, r_cur):
    """The next pass's start for one device: a secant step on the residual r(s) = rise - start
    (r = 0 where a run started at s gives s back), or the plain iterate s + r where the secant
    is not defined or would step more than three times the plain one."""
    plain = s_cur + r_cur
    if s_prev is None or abs(r_cur - r_prev) < 1e-9 or abs(s_cur - s_prev) < 1e-9:
        return plain
    step = -r_cur * (s_cur - s_prev) / (r_cur - r_prev)
    if not math.isfinite(step) or abs(step) > 3 * abs(r_cur) or step * r_cur < 0:
        return plain
    return s_cur + step


def iterate(deck, spiceinit, work, after, nth, t0, t1, passes, tol, header=None, start=None):
    """Runs and measures until every device's rise equals the start its run was given, within
    tol (at most `passes` runs). Each pass after the first holds the thermal nodes, during its
    operating point, at a start computed from the passes before (next_start). Why passes: a
    pair's devices share their current through the degeneration or the tail, so a hotter
    device takes more current (electro-thermal feedback) and a temperature difference settles
    slower than rth cth; one run from an operating point at a static bit over-states it.
    Returns the last table's path and the largest residual |rise - start|."""
    hist = {}                                     # device -> [(start, residual)]
    table, resid, k = start, float("inf"), 0
    for k in range(1, passes + 1):
        wd = os.path.join(work, f"pass{k}")
        run(deck, spiceinit, wd, after, nth, table, header)
        raw = os.path.join(wd, "thermal.raw")
        plotname, rows = measure(raw, os.path.join(wd, "thermal.lst"), t0, t1)
        s0 = start_values(raw, rows)
        resid = max(abs(r[5] - s0[r[0]]) for r in rows)
        nxt = []
        for r in rows:
            h = hist.setdefault(r[0], [])
            h.append((s0[r[0]], r[5] - s0[r[0]]))
            sp, rp = h[-2] if len(h) > 1 else (None, None)
            x = next_start(sp, rp, h[-1][0], h[-1][1])
            nxt.append(r[:5] + (x,) + r[6:])
        table = os.path.join(wd, "table.txt")
        write_table(table, plotname, t0, t1, rows,
                    f"; pass {k}, largest |rise - start| {resid:.4f} K")
        if resid < tol:
            break
        table = os.path.join(wd, "next_start.txt")
        write_table(table, plotname, t0, t1, nxt, f"; the start of pass {k + 1}")
    final = os.path.join(work, "table.txt")
    shutil.copy(os.path.join(work, f"pass{k}", "table.txt"), final)
    with open(final, "a") as f:
        f.write(f"# passes {k}, largest |rise - start| in the last pass {resid:.4f} K "
                f"({'within' if resid < tol else 'NOT within'} {tol} K)\n")
    if resid >= tol:
        raise ThermalError(f"{work}: the rises still differ from their starts by {resid:.4f} K "
                           f"after {passes} passes")
    return final, resid


def group(table, match):
    """(count, mean, min, max of dtemp_k, largest swing_k) over a table's matching rows."""
    if not os.path.isfile(table):
        raise ThermalError(f"table {table} is missing")
    vals, swings, cols = [], [], None
    with open(table) as f:
        for line in f:
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if fields[0] == "device":
                cols = {c: i for i, c in enumerate(fields)}
                continue
            if cols is None:
                raise ThermalError(f"{table}: a row before its header")
            if re.search(match, fields[0]):
                vals.append(float(fields[cols["dtemp_k"]]))
                swings.append(float(fields[cols["swing_k"]]))
    if not vals:
        raise ThermalError(f"{table}: no device matches {match}")
    return len(vals), sum(vals) / len(vals), min(vals), max(vals), max(swings)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run")
    r.add_argument("--deck", required=True)
    r.add_argument("--spiceinit", required=True)
    r.add_argument("--work", required=True)
    r.add_argument("--after", default="tran", choices=["tran", "op", "run"])
    r.add_argument("--nth", type=int, default=1)
    r.add_argument("--start", help="a measure table: its rises held on the thermal nodes by .ic "
                   "during the operating point, so that the transient starts near its steady state")
    r.add_argument("--header", help="a signoff run deck of another corner: its header replaces "
                   "the deck's")
    r.add_argument("--power-of", help="a measure table: save each of its devices' @dev[p]")
    pw = sub.add_parser("power")
    pw.add_argument("--raw", required=True)
    pw.add_argument("--table", required=True, help="the devices, their rth and cth")
    pw.add_argument("--listing", required=True, help="the run's listing (each device's m)")
    pw.add_argument("--from", dest="t0", type=float, required=True)
    pw.add_argument("--to", dest="t1", type=float, required=True)
    it = sub.add_parser("iterate")
    for opt in ("--deck", "--spiceinit", "--work"):
        it.add_argument(opt, required=True)
    it.add_argument("--after", default="tran", choices=["tran", "op", "run"])
    it.add_argument("--nth", type=int, default=1)
    it.add_argument("--from", dest="t0", type=float)
    it.add_argument("--to", dest="t1", type=float)
    it.add_argument("--passes", type=int, default=6)
    it.add_argument("--start", help="a measure table: the first pass's start (as run --start)")
    it.add_argument("--tol", type=float, default=0.05)
    it.add_argument("--header")
    g = sub.add_parser("group")
    g.add_argument("--table", required=True)
    g.add_argument("--match", required=True, action="append",
                   help="NAME=REGEX (repeatable): one line of output per group")
    m = sub.add_parser("measure")
    m.add_argument("--raw", required=True)
    m.add_argument("--listing", required=True)
    m.add_argument("--from", dest="t0", type=float)
    m.add_argument("--to", dest="t1", type=float)
    m.add_argument("--match")
    a = ap.parse_args(argv)
    try:
        if a.cmd == "run":
            run(a.deck, a.spiceinit, a.work, a.after, a.nth, a.start, a.header, a.power_of)
            return 0
        if a.cmd == "power":
            plotname, rows = measure_power(a.raw, a.table, a.t0, a.t1, a.listing)
            write_table("/dev/stdout", plotname + " (from @dev[p])", a.t0, a.t1, rows)
            return 0
        if a.cmd == "iterate":
            iterate(a.deck, a.spiceinit, a.work, a.after, a.nth, a.t0, a.t1, a.passes, a.tol,
                    a.header, a.start)
            with open(os.path.join(a.work, "table.txt")) as f:
                sys.stdout.write(f.read())
            return 0
        if a.cmd == "group":
            print("group devices mean_k min_k max_k swing_max_k")
            for spec in a.match:
                name, _, rx = spec.partition("=")
                if not rx:
                    raise ThermalError(f"--match {spec}: NAME=REGEX")
                n, mean, lo, hi, sw = group(a.table, rx)
                print(f"{name} {n} {mean:.3f} {lo:.3f} {hi:.3f} {sw:.3f}")
            return 0
        plotname, rows = measure(a.raw, a.listing, a.t0, a.t1, a.match)
    except (ThermalError, OSError, ValueError) as e:
        print(f"hbt_thermal: {e}", file=sys.stderr)
        return 1
    print(f"# {plotname}; window {a.t0} to {a.t1} s; rises in K")
    print("device rth_k_per_w cth_j_per_k tau_ns mean_k dtemp_k swing_k min_k max_k dtemp_set_k "
          "thermal_node")
    for dev, rth, cth, tau, mean, x, sw, lo, hi, dt, node in rows:
        print(f"{dev} {rth:.1f} {cth:.4e} {tau * 1e9:.3f} {mean:.4f} {x:.4f} {sw:.4f} "
              f"{lo:.4f} {hi:.4f} {dt:g} {node}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
