#!/usr/bin/env python3
"""Loop gain by Tian's method, and its unity-gain frequency and phase margin.

Used by benches/blocks/bias_loop.sh (the loops of harx_bias). The bench breaks a loop at one
node into a driver side a and a load side b and inserts there, in two copies of the same
circuit at the same operating point, a voltage source Vi (V(b) - V(a) = vi, dc 0) and a current
source into a:
  copy V  (voltage injection): vi = 1 (ac), no injected current;
  copy I  (current injection): vi = 0, 1 A (ac) into node a.
Measured: copy V  va1 = V(a), vb1 = V(b), i1 = current from a to b through Vi;
          copy I  v2 = V(a) (= V(b)),       i2 = current from a to b through Vi.
With the driver side as va = G vb - Zs id (id the current it sends out of a) and the load side
as i = vb / Zl, the two copies give
  Zl = vb1 / i1,  Zs = v2 (vb1 - va1) / (vb1 (1 - i2) + v2 i1),  G = (va1 + Zs i1) / vb1,
and the loop gain T = -G Zl / (Zs + Zl), for which the loop's characteristic equation is
1 + T = 0 (R. Tian, "Striving for small-signal stability", IEEE Circuits and Devices, 2001;
Middlebrook's general feedback theorem). T is exact for any driver and load impedance.

Figures (margins()): the lowest frequency must carry a negative-feedback loop (T real
positive within 20 degrees, |T| > 1), else the input is refused; the unity-gain frequency is
the first fall of |T| through 1 (interpolated in log f, log |T|); the phase of T is unwrapped
from the lowest frequency, and the phase margin is 180 + phase(T) there. If |T| stays above 1
to the last frequency, the input is refused.

Table: ngspice `wrdata` with wr_singlescale and wr_vecnames: a header line of names (the
scale, then each vector's name twice, real and imaginary parts), then numbers.

Command line:
  bias_loop_meas.py TABLE CASE [CASE ...]
Each CASE names five vectors of the table: v(CASE_va1) v(CASE_vb1) i(vi_CASE_v) v(CASE_v2)
i(vi_CASE_i) (ngspice's i(vi) is the current into Vi's + terminal, node b: the script takes
its negative as the current from a to b). Prints, for each case:
  bias_loop_CASE_pm_deg, bias_loop_CASE_fu_mhz, bias_loop_CASE_t0_db (|T| at the lowest
  frequency)
and bias_loop_pm_min_deg (the least margin of all cases). Exit 1 on any refused input.
"""
import cmath
import math
import sys


class MeasError(Exception):
    pass


def read_table(path):
    """Reads a wrdata table: returns (freqs, {name: [complex]})."""
    try:
        with open(path) as f:
            lines = [ln.split() for ln in f if ln.strip()]
    except OSError as e:
        raise MeasError(f"cannot read {path}: {e}")
    if len(lines) < 2:
        raise MeasError(f"{path}: no data")
    head = lines[0]
    if len(head) < 3 or (len(head) - 1) % 2 != 0:
        raise MeasError(f"{path}: the header is not a scale and pairs of columns")
    names = []
    for k in range(1, len(head), 2):
        if head[k] != head[k + 1]:
            raise MeasError(f"{path}: columns {head[k]} and {head[k + 1]} are not one complex vector")
        names.append(head[k])
    if len(set(names)) != len(names):
        raise MeasError(f"{path}: a vector is named twice")
    freqs = []
    data = {n: [] for n in names}
    for row_no, row in enumerate(lines[1:], start=2):
        if len(row) != len(head):
            raise MeasError(f"{path}: line {row_no} has {len(row)} columns, the header {len(head)}")
        try:
            vals = [float(x) for x in row]
        except ValueError:
            raise MeasError(f"{path}: line {row_no} is not numbers")
        if any(math.isnan(v) or math.isinf(v) for v in vals):
            raise MeasError(f"{path}: line {row_no} holds a NaN or an infinity")
        freqs.append(vals[0])
        for j, n in enumerate(names):
            data[n].append(complex(vals[1 + 2 * j], vals[2 + 2 * j]))
    if len(freqs) < 10:
        raise MeasError(f"{path}: {len(freqs)} frequencies, at least 10 needed")
    if freqs[0] <= 0 or any(b <= a for a, b in zip(freqs, freqs[1:])):
        raise MeasError(f"{path}: the frequencies are not positive and rising")
    return freqs, data


def tian(va1, vb1, i1, v2, i2):
    """Loop gain T at one frequency from the two injections (currents from a to b)."""
    if vb1 == 0 or i1 == 0:
        raise MeasError("voltage injection: V(b) or the current through Vi is zero")
    zl = vb1 / i1
    den = vb1 * (1 - i2) + v2 * i1
    if den == 0:
        raise MeasError("current injection: singular")
    zs = v2 * (vb1 - va1) / den
    g = (va1 + zs * i1) / vb1
    if zs + zl == 0:
        raise MeasError("Zs + Zl is zero")
    return -g * zl / (zs + zl)


def margins(freqs, t):
    """(unity-gain frequency, phase margin in degrees, |T| at the lowest frequency)."""
    if len(freqs) != len(t) or len(freqs) < 2:
        raise MeasError("frequencies and loop gain differ in length")
    t0 = t[0]
    if abs(t0) <= 1:
        raise MeasError(f"|T| = {abs(t0):.3g} at the lowest frequency: no loop gain to judge")
    if abs(math.degrees(cmath.phase(t0))) > 20:
        raise MeasError(f"T at the lowest frequency has phase {math.degrees(cmath.phase(t0)):.1f} "
                        "degrees: not a negative-feedback loop (a sign or the break is wrong)")
    # unwrapped phase from the lowest frequency
    ph = [cmath.phase(t0)]
    for a, b in zip(t, t[1:]):
        d = cmath.phase(b / a)
        ph.append(ph[-1] + d)
    for k in range(1, len(t)):
        if abs(t[k]) <= 1 < abs(t[k - 1]):
            la, lb = math.log(abs(t[k - 1])), math.log(abs(t[k]))
            x = la / (la - lb)  # 0 .. 1 between the two points, in log |T|
            lf = math.log(freqs[k - 1]) + x * (math.log(freqs[k]) - math.log(freqs[k - 1]))
            p = ph[k - 1] + x * (ph[k] - ph[k - 1])
            return math.exp(lf), 180.0 + math.degrees(p), abs(t0)
    raise MeasError("|T| stays above 1 to the last frequency: no unity-gain crossing")


def case_gain(freqs, data, case):
    need = [f"v({case}_va1)", f"v({case}_vb1)", f"i(vi_{case}_v)", f"v({case}_v2)", f"i(vi_{case}_i)"]
    for n in need:
        if n not in data:
            raise MeasError(f"case {case}: vector {n} is missing from the table")
    va1, vb1, iv1, v2, iv2 = (data[n] for n in need)
    return [tian(va1[k], vb1[k], -iv1[k], v2[k], -iv2[k]) for k in range(len(freqs))]


def worst(pms):
    """The least margin of {case: pm}: (case, pm)."""
    if not pms:
        raise MeasError("no case")
    c = min(pms, key=lambda k: pms[k])
    return c, pms[c]


def main(argv):
    if len(argv) < 3:
        print("usage: bias_loop_meas.py TABLE CASE [CASE ...]", file=sys.stderr)
        return 1
    try:
        freqs, data = read_table(argv[1])
        pms = {}
        out = []
        for case in argv[2:]:
            fu, pm, t0 = margins(freqs, case_gain(freqs, data, case))
            pms[case] = pm
            out.append(f"bias_loop_{case}_pm_deg = {pm:.2f}")
            out.append(f"bias_loop_{case}_fu_mhz = {fu / 1e6:.2f}")
            out.append(f"bias_loop_{case}_t0_db = {20 * math.log10(t0):.2f}")
        c, pm = worst(pms)
        out.append(f"bias_loop_pm_min_deg = {pm:.2f}")
        print("\n".join(out))
        print(f"# least margin: case {c}")
        return 0
    except MeasError as e:
        print(f"bias_loop_meas: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
