#!/usr/bin/env bash
# iq bench (row iq_error): the ring with its lane loads, alone, under the kit's mismatch; its
# untrimmed I/Q phase error.
#
#   signoff sim signoff/harx.toml iq --corner C [--samples N]
#
# A command bench, not a deck bench: the setting is the corner's (band and fine voltage, below)
# and a deck is not told its corner; the operating point needs a run of harx_bias alone first
# (below); and the figures come from build/cmake/bin/harx-meas (freq and iq, each with its own
# tests) through benches/iq/iq_measure.sh (tested by benches/iq/test_iq_measure.sh). signoff
# gives SIGNOFF_HEADER (the corner's models; in a sample's run the kit's *_mismatch sections
# of every device library and `.option seed=N`, N = SIGNOFF_SEED = the sample's number),
# SIGNOFF_NETLIST (the leaf cells), SIGNOFF_DIR, SIGNOFF_CORNER and SIGNOFF_VDD. Each sample
# is one run of this script: two ngspice runs one after the other (harx_bias's operating
# point, then the ring deck's transient). It exits non-zero when either run fails or reports
# an error, when the bias leaves its own operating point, and when a measurement cannot be
# made: a ring that stops, never starts or swings short fails, and so does a window of fewer
# than MIN_CYCLES cycles. Nothing is read from the environment but what signoff sets.
#
# Mismatch (the kit's *_mismatch sections, read here): every HBT's emitter area is
# agauss(1, 0.1) (1 sigma: Is, the junction capacitances and currents scale with it, the
# resistances inversely); MOS w, l, delvto and factuo, rppd/rhigh sheet resistance and size,
# cap_cmim area are drawn too. Each kit subcircuit instance draws its own; by the library's
# text (not run) an instance with m= (the tails' m=3) draws once for all its copies. A run of the kit's devices outside the
# benches (tt, seeds 1 and 2) gave three npn13G2 areas 0.886 / 1.090 / 1.110 and 0.925 /
# 0.844 / 1.098, the same again for seed 1, and 1 without the _mismatch sections.
#
# The deck: the ring as the lane carries it (circuits/top/harx_cdr.sp; the tuning deck of
# benches/lane/lane.sh section 1):
#   supplies  the corner's vcc and vdd, DC, no ripple, through benches/lib/harx_package.sp;
#             harx_bias on the die's rails gives vbn to every tail
#   i, q      the PD (harx_alexander_pd: six latch clock pairs on each), its data input held
#             at L1 levels through 600 ohm (a CTLE's output, static), its up/dn outputs into
#             a charge pump's input followers (two npn13G2 pairs on 2-unit tails), and the
#             wire loads of harx_cdr (15 fF on each of ci/cq, 10 fF on each of up/dn)
#   c135      the first harx_cml_div2 (crossed, as in harx_rx_front) and its harx_cml_buf
#   vref      the ring's reference (harx_ring_ref, inside harx_ring), 20 fF of wire to the
#             pump's preset switch
#   controls  the band from CMOS levels through 1 kohm, vfine from a source through 500 ohm
#             (the loop filter's impedance), ring_en low through 1 kohm at the operating point
#             (the ring held in its one static state, benches/lane/ring_start.sp) and released
#             at 20 ps with a 50 ps edge, as in the lane's tuning runs
# The operating point: with the ring held and no other aid, the deck's operating point failed
# in 9 of 10 samples at tt (direct Newton, gmin and source stepping and the transient
# operating point, "trouble with xbias.xq1"; without mismatch it converged), the failure of
# docs/notes/ring-op-convergence.md. So harx_bias runs alone first (same header, package and
# supplies; its operating point, which converges), and the ring deck holds the bias's core and
# output nodes (vbn, a, b, pg, y, x: those of benches/blocks/ring_loads.sp) at those values
# with .ic, for the operating point only (docs/notes/iq-mismatch-operating-point.md). The
# bias is the first instance in both decks whose devices draw, so it gets the same draws in
# both (seen: the areas of its xq1, xqs, xqh and the delvto of its xpa, xn1, xnsu agreed to
# six digits, tt seed 1); only vbn's load differs. Check: vbn's mean over the window must lie
# within VBN_SHIFT_MAX of the bias run's vbn, and the bias run's vbn above 0.5 V (its off
# state is near 0 V).
# The setting: 5 GHz at the corner, by a fixed rule that costs no tuning run. The band is the
# one whose range holds 5 GHz farthest from its ends in the model bench's tuning table of the
# drawn ring, extracted (its block runs at 0.7, 0.95, vdd, 1.45 and 1.7 V, lane loads;
# `signoff sim signoff/harx.toml model --corner C`, 2026-12-21, the layout with the third band
# section: circuits/top/harx_ring.sp's header), and vfine is that table's straight line
# between the two points around 5.00 GHz, read there:
#   tt  band 4  4.879 GHz at 1.2 V / 5.291 at 1.45 V    vfine 1.27 V
#   ss  band 7  4.877 GHz at 1.14 V / 5.294 at 1.45 V   vfine 1.23 V
#   ff  band 1  4.951 GHz at 1.26 V / 5.309 at 1.45 V   vfine 1.29 V
# (the schematic with its estimated wire took tt band 3 at 1.23 V, ss band 5 at 1.38 V, ff
# band 0 at 1.25 V)
# Mismatch and the lane's loads (the PD's latches and harx_cdr's wires against ring_loads.sp)
# move the frequency a little; freq_ghz prints where each sample ran.
#
# Time: TEND of transient (1 ps steps, 2 ps at most, the ring benches' settings); the figures
# over [T_FROM, TEND], 23 or 24 whole cycles at 5 GHz. benches/lane/ring_start.sp reports a slow
# I/Q residue after the release on rising crossings alone (q 0.6 degrees short of 90 at
# 4.5 ns, 0.3 at 9.5 ns at tt). On both edges this deck without mismatch (tt, 12 ns) read
# 0.079 degrees over 1 to 2 ns, 0.062 over 5 to 6 and 0.053 over 11 to 12 (1 ns windows,
# each with about 0.01 degree of the 2 ps step's noise); a 22 ns run of tt sample 4 read
# 1.253 over 2 to 4 ns and 1.243 to 1.248 in every 2 ns window from 4 to 20 ns, against
# 1.250 over this bench's window. So the window starts at 2 ns.
# Figures (iq_measure.sh, over the window):
#   iq_error_deg    |phase of q behind i - 90|, degrees: harx-meas iq on v(ci_p) - v(ci_n) and
#                   v(cq_p) - v(cq_n) at 0 V, every rising and every falling crossing of i
#                   with a whole cycle in the window, the mean on the circle (the row's figure)
#   iq_signed_deg   the same, signed: positive when q lags i by more than 90 degrees
#   iq_early_deg    the signed figure over the first half of the window, iq_late_deg over the
#                   second. A half (about 12 cycles) can hold one rising pair more than
#                   falling ones, or one fewer, and harx-meas iq weights every pair alike, so
#                   where q's rising and falling crossings sit at different phases the halves
#                   part by up to about that difference over 23 (tt sample 4: 1.09 and 1.41,
#                   while every 2 ns window of its 22 ns run read 1.24 to 1.25); over the
#                   whole window the weights part by at most one pair in about 47
#   freq_ghz        from i's rising zero crossings (harx-meas freq)
#   cycles          i's whole cycles in the window (at least MIN_CYCLES, else a failure)
#   band, vfine_v   the setting
#   vbn_v           vbn's mean over the window; vbn_shift_mv: that less the bias run's vbn
# Oscillation check (a failure, never a figure; iq_measure.sh): i and q must each cross
# +SWING_MIN and -SWING_MIN (differential) rising as many times as 0 V, to within one, in each
# half of the window, and twice or more within its last three periods.
#
# FIGURES on the ring with harx_ring_ref, the new band caps and stage 2's buffer pair (this
# script, signoff sim signoff/harx.toml iq --corner tt -j 1, the row's ten samples, schematic):
#   tt  0.849 0.456 1.191 0.161 0.101 1.655 1.569 0.130 0.281 0.173    worst 1.655 (sample 6)
# signed -1.569 to +1.655 degrees; freq_ghz 4.895 to 5.025. ss and ff were not run on it.
# The first cut's FIGURES (signoff sim ... iq --corner C --samples 10 -j 2, schematic; seeds 1
# to 10, the same seed for a sample at every corner, and a sample's sign mostly holds across
# corners). iq_error_deg by sample 1..10:
#   tt  0.786 0.847 0.902 1.250 0.114 0.839 0.474 0.512 0.369 1.108    worst 1.250 (sample 4)
#   ss  1.056 1.066 0.996 2.164 0.065 1.234 0.849 0.964 0.054 1.716    worst 2.164 (sample 4)
#   ff  0.247 0.727 0.835 0.589 0.174 0.561 0.160 0.219 0.502 0.560    worst 0.835 (sample 3)
# signed: tt -0.902 to +1.250, ss -1.066 to +2.164, ff -0.835 to +0.589 degrees; freq_ghz tt
# 4.936 to 5.012, ss 4.939 to 5.051, ff 4.935 to 4.997; 23 or 24 cycles; vbn_shift_mv tt
# +0.33 to +0.36, ss -0.67 to -0.55, ff +0.43 to +0.46. Without mismatch (--samples 0, tt):
# 4.980 GHz, iq_error_deg 0.062 (benches/blocks/ring.sp, other loads and rising crossings
# alone: q 89.95 degrees after i). A sample costs 40 to 65 s of CPU (both runs); 10 samples
# with -j 2 took 5.7 / 3.8 / 3.5 minutes at tt / ss / ff on a shared machine.
# The ring deck with ring_en never released (tt, no mismatch): ngspice ran, iq_measure.sh
# failed ("0 rising crossings of 0 V in the window"), as a stopped ring must.
set -euo pipefail

ROOT=$(pwd)
MEAS=$ROOT/build/cmake/bin/harx-meas
for v in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD; do
  [ -n "${!v:-}" ] || { echo "iq: $v is not set (signoff sets it)" >&2; exit 1; }
done
[ $# -eq 0 ] || { echo "iq: takes no arguments" >&2; exit 2; }
[ -x "$MEAS" ] || { echo "iq: $MEAS is missing: run make tools" >&2; exit 1; }
command -v ngspice >/dev/null || { echo "iq: ngspice is not installed" >&2; exit 1; }
for f in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST"; do
  [ -s "$f" ] || { echo "iq: $f is missing or empty" >&2; exit 1; }
done

# ---- the setting at this corner (see the header)
case "$SIGNOFF_CORNER" in
  tt) BAND=4; VFINE=1.27 ;;
  ss) BAND=7; VFINE=1.23 ;;
  ff) BAND=1; VFINE=1.29 ;;
  *) echo "iq: no setting for corner '$SIGNOFF_CORNER' (tt, ss and ff have one)" >&2; exit 1 ;;
esac

# ---- counts (steps and cycles, never seconds of CPU)
TEND=7e-9             # transient length
T_FROM=2e-9           # window start, 1.93 ns after the release: about 24 cycles at 5 GHz
MIN_CYCLES=20         # whole cycles of i that the window must hold
VBN_SHIFT_MAX=3       # mV: vbn over the window against harx_bias's run alone (see the header)
SWING_MIN=0.1         # V, differential: the oscillation check's level (i and q swing about
                      # +-0.3 V differential at every corner, benches/blocks/ring.sp)

W=$SIGNOFF_DIR
mkdir -p "$W"
cd "$W"

# ---- ngspice runs: benches/lib/ngspice_run.sh writes the run folder's .spiceinit (one thread,
# the kit's compiled models) and checks each log: a failed run, an error in the log, a singular
# matrix that dynamic gmin stepping did not resolve, an analysis that did not finish or a
# missing table fails the bench; the ring deck under KLU falls back to Sparse (below)
source "$ROOT/benches/lib/ngspice_run.sh"
OSDI=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi

read -r B0 B1 B2 <<< "$(echo "$(( BAND & 1 )) $(( (BAND >> 1) & 1 )) $(( (BAND >> 2) & 1 ))" |
  awk -v vdd="$SIGNOFF_VDD" '{printf "%g %g %g", $1*vdd, $2*vdd, $3*vdd}')"

# ---- 1. harx_bias alone, on the same package and supplies: its operating point with this
# sample's mismatch, for the hold of the ring deck's operating point (see the header)
BIAS_NODES="vbn xbias.a xbias.b xbias.pg xbias.y xbias.x"
{
  echo "* harx iq bench, corner $SIGNOFF_CORNER, seed ${SIGNOFF_SEED:-none}: harx_bias alone"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo ".include $ROOT/benches/lib/harx_package.sp"
  echo "Vsup_cc vcc_b 0 DC {vcc}"
  echo "Vsup_dd vdd_b 0 DC {vdd}"
  echo "Vsup_ss vss_b 0 DC 0"
  echo "Xpkg vcc_b vdd_b vss_b vcc vdd vss harx_package"
  echo ".option reltol=1e-4"
  echo "Xbias vbn vcc vdd vss harx_bias"
  echo ".control"
  echo "op"
  k=0
  for n in $BIAS_NODES; do
    k=$((k + 1))
    echo "let bias$k = v($n)"
    echo "echo \"bias_node $n \$&bias$k\""
  done
  echo "quit"
  echo ".endc"
  echo ".end"
} > bias.sp
ngspice_run --name iq --osdi "$OSDI" "$W" bias.sp bias.log || exit 1
: > bias_ic.inc
for n in $BIAS_NODES; do
  v=$(awk -v n="$n" '$1 == "bias_node" && $2 == n {print $3}' bias.log)
  [[ "$v" =~ ^-?[0-9.]+(e[-+]?[0-9]+)?$ ]] ||
    { echo "iq: the bias run gave no value for v($n) (see $W/bias.log)" >&2; exit 1; }
  echo ".ic v($n)=$v" >> bias_ic.inc
done
VBN_OP=$(awk '$1 == "bias_node" && $2 == "vbn" {print $3}' bias.log)
awk -v v="$VBN_OP" 'BEGIN{exit !(v > 0.5)}' ||
  { echo "iq: harx_bias alone sits in its off state (vbn = $VBN_OP V, see $W/bias.log)" >&2; exit 1; }

# ---- 2. the ring deck
cat > iq.sp <<EOF
* harx iq bench, corner $SIGNOFF_CORNER, seed ${SIGNOFF_SEED:-none}: the ring with its lane loads
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/top/harx_cml_div2.sp
.include $ROOT/circuits/top/harx_alexander_pd.sp
.include $ROOT/benches/lib/harx_package.sp
.option reltol=1e-4
* KLU with 1 pS from every node to ground, as the model bench's ring decks: on the drawn
* ring's extraction Sparse took about seven times the CPU of a sample on the schematic
* (docs/notes/ring-extracted-klu-rshunt.md)
.option klu
.option rshunt=1e12
* supplies through the package, no ripple
Vsup_cc vcc_b 0 DC {vcc}
Vsup_dd vdd_b 0 DC {vdd}
Vsup_ss vss_b 0 DC 0
Xpkg vcc_b vdd_b vss_b vcc vdd vss harx_package
Xbias vbn vcc vdd vss harx_bias
* the ring as in harx_cdr, with harx_cdr's wire loads on ci, cq, up, dn and vref
Xring ci_p ci_n cq_p cq_n c135_p c135_n vfine vref b0 b1 b2 ring_en vbn vcc vdd vss harx_ring
Cwvr  vref vss 20f
Cwci1 ci_p vss 15f
Cwci2 ci_n vss 15f
Cwcq1 cq_p vss 15f
Cwcq2 cq_n vss 15f
Xpd   din_p din_n ci_p ci_n cq_p cq_n d0_p d0_n d1_p d1_n up_p up_n dn_p dn_n vbn vcc vss
+     harx_alexander_pd
Cwup1 up_p vss 10f
Cwup2 up_n vss 10f
Cwdn1 dn_p vss 10f
Cwdn2 dn_n vss 10f
* the PD's data input: a CTLE's output held at L1 levels through 600 ohm
Vdin_p dsp 0 DC {vcc}
Vdin_n dsn 0 DC {vcc - 0.3}
Rdin_p dsp din_p 600
Rdin_n dsn din_n 600
* up/dn into a charge pump's input followers: two npn13G2 pairs on 2-unit tails
Xlup1 vcc up_p upt vss npn13G2 Nx=1
Xlup2 vcc up_n upt vss npn13G2 Nx=1
Xlupt upt vbn upe vss npn13G2v Nx=1 m=2
Xlupr upe vss vss rppd w=1e-6 l=7e-6 m=2
Xldn1 vcc dn_p dnt vss npn13G2 Nx=1
Xldn2 vcc dn_n dnt vss npn13G2 Nx=1
Xldnt dnt vbn dne vss npn13G2v Nx=1 m=2
Xldnr dne vss vss rppd w=1e-6 l=7e-6 m=2
* c135: the first divider, crossed as in harx_rx_front, and its buffer
Xdiva c135_n c135_p a_p a_n aq_p aq_n vbn vcc vss harx_cml_div2
Xbufa a_p a_n k_p k_n vbn vcc vss harx_cml_buf
* the controls through a real source impedance (CMOS drivers 1 kohm, the loop filter 500 ohm)
Vfine vfs 0 DC $VFINE
Rfine vfs vfine 500
Vb0 b0s 0 DC $B0
Vb1 b1s 0 DC $B1
Vb2 b2s 0 DC $B2
Rb0 b0s b0 1k
Rb1 b1s b1 1k
Rb2 b2s b2 1k
* ring_en: held low for the operating point, released at 20 ps with a 50 ps edge
Vren ren_s 0 PWL(0 0 20p 0 70p {vdd})
Rren ren_s ring_en 1k
* harx_bias's operating point with this sample's mismatch (its run alone, above), held for the
* operating point only: released at t = 0
.include bias_ic.inc
.control
set wr_singlescale
set numdgt=15
set wr_vecnames
save v(ci_p) v(ci_n) v(cq_p) v(cq_n) v(vbn)
tran 1p $TEND 0 2p
let di = v(ci_p) - v(ci_n)
let dq = v(cq_p) - v(cq_n)
wrdata iq_wave.txt di dq
let vbn_avg = -1
meas tran vbn_avg avg v(vbn) from=$T_FROM to=$TEND
echo "bias_avg \$&vbn_avg"
quit
.endc
.end
EOF

# Under KLU first; where the KLU run fails or its log does not pass the checks (seen on the
# extraction: ss sample 4, KLU's operating point failed through gmin and source stepping; tt
# sample 9, a singular matrix that only true gmin stepping resolved, which the singular-matrix
# reading does not accept), benches/lib/ngspice_run.sh runs the same deck again under Sparse
# (iq_sparse.sp, which must pass every check; iq_klu.log and iq_klu_check.txt stay) and
# iq_solver.txt says which ran.
ngspice_run --name iq --osdi "$OSDI" --output iq_wave.txt "$W" iq.sp iq.log || exit 1
[ -s iq_wave.txt ] || { echo "iq: the transient wrote no table (see $W/iq.log)" >&2; exit 1; }
# the bias after its release: it must stay where its own run put it (its draws are this
# sample's in both decks, so only vbn's load differs)
# (vbn_avg starts at -1: a failed measure keeps it there)
VBN_AVG=$(awk '$1 == "bias_avg" {print $2}' iq.log)
[[ "$VBN_AVG" =~ ^[0-9.]+(e[-+]?[0-9]+)?$ ]] ||
  { echo "iq: the ring deck's measure of vbn failed or printed nothing (see $W/iq.log)" >&2; exit 1; }
VBN_SHIFT=$(awk -v a="$VBN_AVG" -v b="$VBN_OP" 'BEGIN{printf "%.4f", (a - b)*1e3}')
awk -v d="$VBN_SHIFT" -v m="$VBN_SHIFT_MAX" 'BEGIN{exit !(d <= m && d >= -m)}' ||
  { echo "iq: vbn moved $VBN_SHIFT mV from harx_bias's own operating point ($VBN_OP V) over the" \
      "window: the held bias was not this sample's (more than $VBN_SHIFT_MAX mV)" >&2; exit 1; }

# ---- 3. the figures (benches/iq/iq_measure.sh: the oscillation check, then harx-meas freq and
# iq over the window)
bash "$ROOT/benches/iq/iq_measure.sh" "$MEAS" iq_wave.txt "$T_FROM" "$TEND" "$MIN_CYCLES" \
  "$SWING_MIN" > measure.txt
echo "band = $BAND"
echo "vfine_v = $VFINE"
cat measure.txt
echo "vbn_v = $VBN_AVG"
echo "vbn_shift_mv = $VBN_SHIFT"
