#!/usr/bin/env bash
# model: the link model's block runs on transistors at the corner that signoff sets, then the
# link model on their figures.
#
# A command bench of signoff/harx.toml (cell = every leaf block). Its decks include
# $SIGNOFF_HEADER (models, temperature, vdd and the corner's parameters) and $SIGNOFF_NETLIST
# (the leaf cells); the parents in circuits/top/ are included as the decks need them. It works
# in $SIGNOFF_DIR: one folder a run under model_runs/ (each with its own .spiceinit, one
# ngspice thread), NJOBS runs at once (up to NJOBS_MAX on idle cores), and writes the block
# figures into $SIGNOFF_DIR/blocks/ in the forms of docs/model-inputs.md:
#   tuning.txt    the ring with its lane loads (the PD on I and Q, the first CML divider and
#                 its buffer, the charge pump's input followers, harx_cdr's wire loads), free
#                 from its balanced DC point from the start (ring_en high; every ring run of the
#                 bench starts so: RING START in ring_deck, docs/notes/model-bench-running-start.md;
#                 no longer held and released, which drifted by -453 to -615 ppm); one run a band
#                 0..7, vfine through the loop filter's R1 (its rsil) from a source stepping
#                 through 0.7, 0.95, vdd, 1.45, 1.7 V (plateaus; 50 ps ramps); each plateau's f
#                 from the I output's rising crossings over a 1.8 ns window (harx-meas freq:
#                 1.5 to 3.3 ns for the first, then from 0.5 ns after each step; each half of
#                 it holds two periods of the slowest band, band 0 at ss: 2.33 GHz on the
#                 drawn ring's extraction), swing the
#                 single-ended peak-to-peak of ci_p there; each window checked settled (vfine's
#                 mean within 1 mV of its level, its ripple below 20 mV, f over the window's
#                 halves within 0.1 %); a setting whose ci_p swings less than 50 mV there (the
#                 ring does not run) gets f 0, as the model reads it; any other failed
#                 frequency fails the bench (docs/notes/model-bench-cost.md: the settling, and
#                 each plateau against one run a point)
#   pushing.txt   at the band whose f at vfine = vdd lies nearest 5 GHz and the fine voltage
#                 interpolated to 5 GHz on it: f at vcc +- 50 mV and vdd +- 30 mV (every
#                 block's rail; the band bits and ring_en follow vdd), 5.5 ns runs, f over
#                 1.5 to 5.5 ns (20 cycles at 5 GHz, blockmeas freqfit, which gives the
#                 resolution, push_res_*);
#                 and a tuning run at the pick and the corner's rails (its f, stage 1's slope);
#                 the pick (blockmeas pick): on the band's monotone cubic through its plateaus,
#                 the link model's own curve (BandCurve), not the straight line between them
#   ripple.txt    pushing_ripple: at the same band and fine voltage, the ring free with the
#                 corner's ripple on vcc behind the package (benches/lib/harx_supplies.sp, 25 mVpp
#                 at 10 MHz on the board side): two runs of RIP_T side by side (rip_a starting at
#                 the ripple's trough, rip_b RIP_SPAN later in the ripple's phase), each read over
#                 [RIP_SETTLE, RIP_SETTLE + RIP_SPAN]; blockmeas ripple fits a constant and the
#                 ripple's tone to the frequency of every whole period of I and to the die's vcc
#                 over the two windows joined (50 ns, half a ripple period): ripple_hz_per_v
#                 (printed as pushing_ripple_mhz_per_v, the row pushing_ripple) and its phase
#                 (pushing_ripple_phase_deg: the frequency's tone less vcc's, + leads), the die's
#                 vcc against the board side's; no ripple-free run: the ring runs from its
#                 balanced start, settled within RIP_SETTLE; the link model applies this figure
#                 and phase to its ripple (pushing.txt's DC figure stays the row pushing)
#   iq.txt        that run at the pick (push_0): iq_error_deg (Q's rising crossing after I's
#                 less a quarter period, degrees, + Q late), duty_i, duty_q (time above 0 of
#                 each differential output over its whole periods), over 1.5 to 3.5 ns
#   cp.txt        harx_cp driven by two harx_cml_xor (the PD's XORs, 600 ohm, 20 ps edges),
#                 vctl held at 1.2 V by a source through a 10 ohm rsil whose current is read:
#                 static states for the PD and trim currents, an up and a dn step for the
#                 latencies (latency_s up, latency_dn_s dn), preset_v (the preset's target, the
#                 ring's reference harx_ring_ref unloaded) and preset_ohm (pd_en = 0, preset on,
#                 vctl held at preset_v - 0.2 V: (preset_v - vctl) over the current into vctl less
#                 that with the preset off); a second run with harx_loop_filter on vctl (the lane's 20 fF of
#                 wire) for the vctl step of one 6.4 ns tup / tdn pulse (CMOS source, 1 kohm,
#                 50 ps edges)
#   cp_vctl.txt   the same deck, an operating point at each level 0.8, 1.0, 1.2, 1.4, 1.6 V of
#                 the holding source in the none, up and dn states: `vctl icp_up icp_dn`
#                 (magnitudes against none; the 1.2 V row checked against cp.txt's within 1 %)
#   pd.txt        harx_alexander_pd clocked by two harx_cml_buf (the ring's clock buffers, their
#                 inputs from L1 sources through 800 ohm with 50 ps edges, 5 GHz, Q 50 ps after
#                 I), data through 600 ohm, up / dn into harx_cp's input followers (10 fF a
#                 side), d0 / d1 into harx_demux12:
#                 pd_delay_s from I's falling crossing at the PD's clock pins to the up / dn
#                 crossing at the pump's input pins (the mean of up's and dn's rise and fall,
#                 each checked positive and within half a period; pd_delay_up_s, pd_delay_dn_s)
#   lf.txt        harx_loop_filter's admittance (ac, through 1 kohm from a 1.2 V source whose
#                 current is read), R1 in series with C1 and C2 fitted (blockmeas lf)
#   pulse.txt, pulse_info.txt   the lane's far-end driver (harx-meas prbs7: 800 mVppd into a
#                 matched load, 50 ohm a side, linear edges of 25 ps 20-80 %) sending one
#                 bit of +400 mV after the line has idled at -400 mV (from the operating point
#                 for 0.5 ns; the channel's 3.4 ns delay then passes before it arrives), through
#                 channel/harx_channel.sp, the pads (harx_rx_term, 10 fF), two harx_ctle (5 fF
#                 between), the second loaded by the PD's three data latches (harx_cml_latch,
#                 clocks held open through 600 ohm) and their 10 fF of wire; supplies through
#                 the package, no ripple; 1 ps steps; written from the bit's start to 6 ns
#                 after the peak (the channel's slow tail: 3 ns would leave 6 % of the level
#                 out, docs/notes/model-blocks-pulse.md)
#   ctle.txt      the same driver, pads and CTLE pair in ac (no channel): the first stage's
#                 gain from the pads to its output, loaded by the second stage
#   jitter.txt    one harx_ring_stage at its crossing (both inputs balanced, from sources at
#                 its own output level through 800 ohm rppd, the previous stages' loads), with
#                 its lane load (the next stage's primary pair, the stage after next's
#                 secondary pair, a harx_cml_buf, 10 fF a side), band and vfine as pushing.txt;
#                 .noise of its differential output from 1 MHz to 20 GHz (the dec grid's last
#                 point, 19.95 GHz; 0.015 % of the power lies above it at tt) less the four input
#                 resistors' share (the previous stages' noise, which is their own share); the
#                 slope of stage 1's output at its crossings in the run at the pick and the
#                 corner's rails; stage_delay_s = 1 / (8 f) of that run
# Then build/cmake/bin/harx-model --blocks $SIGNOFF_DIR/blocks with the corner's options; a
# model that is not built fails the bench (before the block runs, with the reason on stderr).
# Cost with the running start and the ripple runs (22 runs: the 8 tuning runs 16.5 ns each, the two
# ripple runs 32 ns each; `signoff sim signoff/harx.toml model --corner C` on a machine shared
# with four other sessions, 2026-12-22): block runs 2,135 / 2,082 / 2,792 CPU s and 791 / 752 /
# 1,034 s of wall at tt / ss / ff, the whole bench 15.2 / 15.6 / 19.4 minutes (ss and ff side by
# side, 6 runs at once, ff at nice 5; tt alone beside other sessions' runs); the ripple runs about
# 360 to 480 CPU s each, the tuning runs 120 to 177 s (16.5 ns, against 12.5 ns before the running
# start: the start's own settling, TUNE_FIRST).
# Before them (20 runs, NJOBS at once; signoff sim at one corner, the machine's other load 4 to 8):
# 1,102 CPU s and 429 s of wall for the block runs at tt (1.2 ns tuning windows and 8 ns
# pushing runs), 1,058 s and 398 s at ss (1.6 ns and 5.5 ns, as now), against 1,445 s and
# 560 s at tt with 2 ns and 8 ns (docs/notes/model-bench-shared-runs.md; the earlier history
# in docs/notes/model-bench-cost.md). The 8 tuning runs take about 70 %: two thirds of a tuning
# run is device evaluation at the 2 ps bound (docs/notes/ci-cost-without-store.md). Since then
# the ring runs run under KLU (docs/notes/ci-cost-ring-runs.md). NJOBS 4: the eight tuning runs
# in two waves rather than three. In the whole CI run of 45779a3 (NJOBS 3) the fault
# ring_band_bit's model benches ran two at a time and the last alone on a quiet machine: 20
# minutes at ff, of which three tuning waves took 11 (3.3, 3.8 and 4.2 minutes: 5 of 8 cores
# idle), the ripple runs 6.5 and the link model 2. In a whole run's spec check the cores are
# full either way (the benches `model` and `lane`, the lane's at nice 19, make two sets a corner
# beside the iq, word and startup benches), so a fourth slot there changes the share of the
# CPU, not the work (docs/notes/ci-cost-fault-waves.md). In the CI run of 80a83e7 (NJOBS 4) that
# last one took 16.7 minutes, the tuning in two waves with 4 cores idle; up to NJOBS_MAX runs
# start while cores are idle (idle_core): alone at ff the eight tuning runs then went in one
# wave of 4.4 minutes and the ripple runs took 4.6 after the pick (docs/notes/ci-cost-idle-cores.md).
# Every ngspice run goes through benches/lib/ngspice_run.sh (its .spiceinit, its log checks, and
# for the ring decks under KLU the fallback to their Sparse copies on any refused KLU run);
# ring_runs_klu and ring_runs_sparse count the 15 ring runs (11 with `lane`: no pushing runs) by
# the solver that served.
# Every figure comes from runs made at this corner on these inputs. Any failed run,
# measurement or missing figure exits non-zero. The block figures print as `name = number`.
#
# Benches share no results and write no cache: this script makes every run whose figures it
# prints in its own run folder, each time it is called. The benches `model` and `lane` (whose
# first phase is this script) at one corner each make their own set; an earlier store of block
# runs keyed by their inputs, through which the two took each other's, was removed
# (docs/notes/model-bench-shared-runs.md).
#
# Usage: benches/model/model.sh [lane]. signoff calls it with no argument; benches/lane/lane.sh
# calls it first with `lane` and the same SIGNOFF_* environment: the same block runs, then the
# link model's hand-over and eye alone (about 0.5 CPU s against 2 to 3 minutes for the whole
# model run, most of it the jitter tolerance's searches, which the lane does not read). Nothing
# is read from the environment but what signoff sets.
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
MEAS=$ROOT/build/cmake/bin/harx-meas
MODEL=$ROOT/build/cmake/bin/harx-model
BM=$ROOT/benches/model/blockmeas.py
NJOBS=4               # ngspice runs at once, one thread each (the header: why 4)
NJOBS_MAX=8           # and up to this many while the machine has an idle core (idle_core below)
die() { echo "model: $*" >&2; exit 1; }
# the cores that this process may run on: nproc, without the OpenMP variables that it would obey
# instead (signoff sets OMP_NUM_THREADS=1, and nproc then prints 1)
NCORES=$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
[[ "$NCORES" =~ ^[1-9][0-9]*$ ]] || die "nproc gave no core count ('$NCORES')"
# one optional argument: `lane` (benches/lane/lane.sh's first phase) makes the block runs as
# without it but the four pushing runs (vcc and vdd +- their steps: pushing.txt, the rows pushing
# and pushing_vdd, which are this bench's; neither the training nor the eye reads them) and
# then only the link model's figures that the lane starts from (harx-model --figures lane: the
# hand-over and the eye, by the same code; test model.binary.lane_figures)
[ $# -le 1 ] || { echo "model: usage: model.sh [lane]" >&2; exit 2; }
FIGURES=all
PUSH_RUNS=(push_cc_lo push_cc_hi push_dd_lo push_dd_hi)
if [ $# -eq 1 ]; then
  [ "$1" = lane ] || { echo "model: usage: model.sh [lane], not '$1'" >&2; exit 2; }
  FIGURES=lane
  PUSH_RUNS=()
fi
for v in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VCC SIGNOFF_VDD; do
  [ -n "${!v:-}" ] || die "$v is not set (signoff sets it)"
done
[ -s "$SIGNOFF_HEADER" ] || die "the header $SIGNOFF_HEADER is missing"
[ -s "$SIGNOFF_NETLIST" ] || die "the netlist $SIGNOFF_NETLIST is missing"
[ -x "$MEAS" ] || die "$MEAS is missing: run make tools"
[ -x "$MODEL" ] || die "$MODEL is missing: run make tools (the bench ends in the link model, so it does not start without it)"
command -v ngspice >/dev/null || die "ngspice is not installed"
command -v python3 >/dev/null || die "python3 is not installed"
# the measurements' own tests first: a measurement that fails its known answers measures nothing
python3 -B -m unittest discover -s "$ROOT/benches/model/tests" -p 'test_*.py' > /dev/null 2>&1 ||
  { python3 -B -m unittest discover -s "$ROOT/benches/model/tests" -p 'test_*.py' 2>&1 | tail -20 >&2
    die "the tests of benches/model/blockmeas.py fail"; }
bm() { python3 -B "$BM" "$@"; }
fig() {  # file name: the value printed under name
  local x
  x=$(awk -v n="$2" '$1 == n && $2 == "=" {print $3; exit}' "$1")
  [ -n "$x" ] || die "no $2 in $1"
  echo "$x"
}

VCC=$SIGNOFF_VCC
VDD=$SIGNOFF_VDD
# the ripple's frequency: the runs' source takes the header's ripple_hz; the quarter period
# below (the first ripple run's start at its trough) needs the same number here
[ -n "${SIGNOFF_RIPPLE_HZ:-}" ] || die "SIGNOFF_RIPPLE_HZ is not set (signoff sets it)"
HDR_RIPPLE_HZ=$(awk -F= 'tolower($1) ~ /^\.param ripple_hz *$/ {gsub(/ /, "", $2); print $2; exit}' "$SIGNOFF_HEADER")
[ -n "$HDR_RIPPLE_HZ" ] || die "the header $SIGNOFF_HEADER sets no ripple_hz"
awk -v a="$HDR_RIPPLE_HZ" -v b="$SIGNOFF_RIPPLE_HZ" 'BEGIN{exit !(a > 0 && (a - b) * (a - b) < 1e-6 * a * a)}' ||
  die "the header's ripple_hz $HDR_RIPPLE_HZ is not SIGNOFF_RIPPLE_HZ $SIGNOFF_RIPPLE_HZ"
W=$SIGNOFF_DIR
B=$W/blocks
RUNS=$W/model_runs
rm -rf "$B" "$RUNS"
mkdir -p "$B" "$RUNS"
T_START=$SECONDS

# ---- the kit's compiled models, from the header's model folder (…/libs.tech/ngspice/models)
LIBDIR=$(awk '$1 == ".lib" {print $2; exit}' "$SIGNOFF_HEADER")
[ -n "$LIBDIR" ] || die "the header names no .lib"
OSDI=$(cd "$(dirname "$LIBDIR")/../osdi" 2>/dev/null && pwd) || die "no osdi folder beside $LIBDIR"
for m in psp103 psp103_nqs r3_cmc mosvar; do
  [ -s "$OSDI/$m.osdi" ] || die "$OSDI/$m.osdi is missing"
done
# ngspice: benches/lib/ngspice_run.sh writes each run folder's .spiceinit (one thread, these
# models), runs its deck and checks its log (run_one)
source "$ROOT/benches/lib/ngspice_run.sh"

# ---- the counts (steps, cycles, windows: never seconds of CPU)
TARGET=5e9            # the band search's aim
FINES="0.7 0.95 $VDD 1.45 1.7"
awk -v v="$VDD" 'BEGIN{exit !(v > 0.95 && v < 1.45)}' || die "vdd $VDD lies outside 0.95 to 1.45 V"
TUNE_T=3.5e-9         # the run at the pick: 3.5 ns, I/Q and slope over 1.5 to 3.5 ns (the ring is at
TUNE_FROM=1.5e-9      # full swing within 1.4 periods of its release at every corner, harx_ring)
# tuning runs: one a band, vfine stepping through FINES (rising); plateau k's window is TUNE_WIN
# long (each half of it holds two periods of the slowest band, band 0 at ss at vfine 0.7 V:
# 2.54 GHz on the schematic with its estimated wire, 2.33 GHz extracted, which 1.6 ns no
# longer held: 1 rising crossing in a half) and starts TUNE_SETTLE after its step (the first
# at TUNE_FIRST), a step's ramp
# TUNE_RAMP. The same window for every band: shorter windows for the faster bands were tried
# (docs/notes/ci-cost-ring-runs.md) and moved the later plateaus up by as much as 251 ppm, read
# earlier in the settling of the band-switch nodes after the ring's release (about 7 ns,
# docs/notes/ring-extraction-bench-release.md), so they went.
# The first window starts TUNE_FIRST after the start: from its balanced DC point the ring's
# bias and reference settle for about 5 ns as it starts (vbn's step as every pair begins to
# switch, harx_ring_ref's vb behind it: -474 ppm at 1.5 to 3.5 ns, -161 at 4 to 6, within 15 ppm
# from 6 ns at tt, band 4; docs/notes/model-bench-running-start.md).
TUNE_FIRST=5.5e-9
TUNE_WIN=1.8e-9
TUNE_SETTLE=0.5e-9
TUNE_RAMP=50e-12
PUSH_T=5.5e-9         # pushing runs: f over 1.5 to 5.5 ns, 20 cycles at 5 GHz
PUSH_FROM=1.5e-9
# the ripple runs (pushing_ripple): the ring at the pick, free with the corner's ripple on vcc
# behind the package, two runs side by side, the second's ripple RIP_SPAN later in its phase;
# each read over [RIP_SETTLE, RIP_SETTLE + RIP_SPAN], together one fit over 2 x RIP_SPAN = 50 ns,
# half a period of 10 MHz. RIP_SETTLE: as TUNE_FIRST, the bias and reference's settling after
# the start (within 15 ppm from 6 ns at tt, band 4: docs/notes/model-bench-running-start.md)
RIP_SETTLE=7e-9
RIP_SPAN=25e-9
RIP_T=32e-9
read -r RIP_T0A RIP_T0B <<< "$(awk -v h="$SIGNOFF_RIPPLE_HZ" -v s=$RIP_SPAN -v w=$RIP_SETTLE -v t=$RIP_T \
  'BEGIN{if (!(2 * s >= 0.5 / h * (1 - 1e-9) && s <= t - w + 1e-15)) exit 1; printf "%.9e %.9e", 0.25 / h, 0.25 / h - s}')" ||
  die "the ripple runs' two windows of $RIP_SPAN s do not hold half a period of $SIGNOFF_RIPPLE_HZ Hz"
DVCC=0.05             # vcc +- 50 mV
DVDD=0.03             # vdd +- 30 mV
UI=1e-10
T0=0.5e-9             # the pulse's bit leaves the driver here
PULSE_T=11e-9         # the pulse run: the channel's 3.4 ns, the CTLEs, 6 ns after the peak
CPV_LEVELS=0.8,1.0,1.2,1.4,1.6   # the charge pump's PD currents over vctl

# =============================================================================================
# Decks
# =============================================================================================
# harx_ring itself is a cell (drawn: its extraction comes in $SIGNOFF_NETLIST, or its schematic
# under --schematic); its leaves harx_ring_stage and harx_ring_ref are no cells, and the decks
# that use them alone include their schematics (RING_LEAVES).
PARENTS_RING=(circuits/top/harx_cml_dff.sp circuits/top/harx_cml_div2.sp
              circuits/top/harx_alexander_pd.sp)
RING_LEAVES=(circuits/harx_ring_stage.sp circuits/harx_ring_ref.sp)
includes() {  # parent files ...
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  local p
  for p in "$@"; do echo ".include $ROOT/$p"; done
}
new_run() {  # job: makes its folder, echoes it
  local d=$RUNS/$1
  mkdir -p "$d"
  echo "$d"
}
band_level() {  # band bit-index vdd-offset: the bit's source level
  awk -v b="$1" -v k="$2" -v v="$VDD" -v d="$3" \
    'BEGIN{printf "%.6g", (int(b / 2^k) % 2) * (v + d)}'
}

# The tuning runs' plateaus: level k (0..4) of FINES; its window [tune_from k, tune_to k]; the
# step to level k (k >= 1) starts where window k-1 ends and ramps for TUNE_RAMP.
tune_level() { echo "$FINES" | awk -v k="$1" '{print $(k + 1)}'; }
tune_from() {
  awk -v k="$1" -v f=$TUNE_FIRST -v w=$TUNE_WIN -v s=$TUNE_SETTLE \
    'BEGIN{printf "%.6e", k == 0 ? f : f + w + (k - 1) * (s + w) + s}'
}
tune_to() { awk -v a="$(tune_from "$1")" -v w=$TUNE_WIN 'BEGIN{printf "%.6e", a + w}'; }
tune_stop() { tune_to 4; }
tune_pwl() {  # the stepping source's PWL points
  local k out="0 $(tune_level 0)"
  for k in 1 2 3 4; do
    out="$out $(tune_to $((k - 1))) $(tune_level $((k - 1)))"
    out="$out $(awk -v a="$(tune_to $((k - 1)))" -v r=$TUNE_RAMP 'BEGIN{printf "%.6e", a + r}') $(tune_level $k)"
  done
  echo "$out"
}

# The ring with its lane loads, as lane.sh's tuning deck, with harx_cdr's wire loads on I, Q,
# up, dn and vfine. job band vfine dvcc dvdd tstop [o1|ripple:T0]: `o1` also writes stage 1's
# output; `ripple:T0` puts the corner's ripple on vcc behind the package (benches/lib/
# harx_supplies.sp with t_ripple0 = T0: vcc_b = vcc + ripple_vpp/2 sin(2 pi ripple_hz (t - T0)))
# and writes the die's vcc and the board side's vcc_b.
# Every ring run starts free from its balanced DC point (ring_en high from the start, harx_bias's
# nodes held by .ic for the operating point only), not held and released: see RING START below.
ring_deck() {
  local job=$1 band=$2 vf=$3 dvcc=$4 dvdd=$5 tstop=$6 o1=${7:-} rip="" vcc0
  case $o1 in ripple:*) rip=${o1#ripple:}; o1="" ;; esac
  local d; d=$(new_run "$job")
  {
    if [ "$vf" = steps ]; then
      echo "* harx model block run, corner $SIGNOFF_CORNER: the ring with its lane loads, band $band, vfine stepping through $FINES V, vcc $dvcc, vdd $dvdd"
    elif [ -n "$rip" ]; then
      echo "* harx model block run, corner $SIGNOFF_CORNER: the ring with its lane loads, band $band, vfine $vf V, the corner's ripple on vcc behind the package (t_ripple0 $rip s)"
    else
      echo "* harx model block run, corner $SIGNOFF_CORNER: the ring with its lane loads, band $band, vfine $vf V, vcc $dvcc, vdd $dvdd"
    fi
    includes "${PARENTS_RING[@]}"
    cat <<EOF
.include $ROOT/benches/lib/harx_package.sp
.param dvcc = $dvcc
.param dvdd = $dvdd
* reltol 1e-3 (ngspice's default): against 1e-4, the frequencies of tuning and pushing runs at
* tt, ss and ff agree within 1 ppm and the runs cost 7 to 23 % less CPU; the 2 ps largest
* step sets their accuracy (4 ps moves f by -530 to -880 ppm): docs/notes/model-bench-cost.md
.option reltol=1e-3
* KLU: 12 to 38 % less CPU than Sparse on these decks, every crossing within 4 fs of Sparse's
* (0.1 ppm) at tt, ss and ff; where the KLU run fails or its log fails a check (the held ring
* at ss, band 5: KLU's gmin and source stepping both failed), benches/lib/ngspice_run.sh runs
* deck_sparse.sp, this deck under Sparse (docs/notes/ci-cost-ring-runs.md)
.option klu
* rshunt: 1 pS from every node to ground. On the drawn ring's extraction KLU's operating point
* failed at tt in every ring run (singular matrix at the ring's inner nodes, then gmin and
* source stepping), and the Sparse copies took about 5 times the CPU (610 against 115 s); with
* it KLU's operating point is Sparse's within 2 uV (docs/notes/ring-extracted-klu-rshunt.md)
.option rshunt=1e12
$(if [ -n "$rip" ]; then
  echo "* supplies through the package: the corner's ripple on vcc behind it (the lane's supplies)"
  echo ".param t_ripple0 = $rip"
  echo ".include $ROOT/benches/lib/harx_supplies.sp"
  echo "* vcc at t = 0, for harx_bias's .nodeset below"
  echo ".param vcc0 = {vcc + ripple_vpp / 2 * sin(-2 * 3.14159265358979 * ripple_hz * t_ripple0)}"
else
  echo "* supplies through the package, static: the tuning is the loop's static picture"
  echo "Vsup_cc vcc_b 0 DC {vcc + dvcc}"
  echo "Vsup_dd vdd_b 0 DC {vdd + dvdd}"
  echo "Vsup_ss vss_b 0 DC 0"
  echo ".param vcc0 = {vcc + dvcc}"
fi)
Xpkg vcc_b vdd_b vss_b vcc vdd vss harx_package
Xbias vbn vcc vdd vss harx_bias
* the ring as in harx_cdr: the PD on I and Q (its data input held by a CTLE-like source),
* the first divider on c135 crossed, with its buffer
Xring ci_p ci_n cq_p cq_n c135_p c135_n vfine vref b0 b1 b2 ring_en vbn vcc vdd vss harx_ring
Xpd   din_p din_n ci_p ci_n cq_p cq_n d0_p d0_n d1_p d1_n up_p up_n dn_p dn_n vbn vcc vss
+     harx_alexander_pd
Xdiva c135_n c135_p a_p a_n aq_p aq_n vbn vcc vss harx_cml_div2
Xbufa a_p a_n k_p k_n vbn vcc vss harx_cml_buf
Vdin_p dsp 0 DC {vcc + dvcc}
Vdin_n dsn 0 DC {vcc + dvcc - 0.3}
Rdin_p dsp din_p 600
Rdin_n dsn din_n 600
* up/dn go to the charge pump's input followers: two npn13G2 pairs as their load
Xlup1 vcc up_p upt vss npn13G2 Nx=1
Xlup2 vcc up_n upt vss npn13G2 Nx=1
Xlupt upt vbn upe vss npn13G2v Nx=1 m=2
Xlupr upe vss vss rppd w=1e-6 l=7e-6 m=2
Xldn1 vcc dn_p dnt vss npn13G2 Nx=1
Xldn2 vcc dn_n dnt vss npn13G2 Nx=1
Xldnt dnt vbn dne vss npn13G2v Nx=1 m=2
Xldnr dne vss vss rppd w=1e-6 l=7e-6 m=2
* harx_cdr's estimated wire loads: I and Q to the PD, up and dn to the pump, vctl to the ring,
* vref to the pump's preset switch
Cwci1 ci_p vss 15f
Cwci2 ci_n vss 15f
Cwcq1 cq_p vss 15f
Cwcq2 cq_n vss 15f
Cwup1 up_p vss 10f
Cwup2 up_n vss 10f
Cwdn1 dn_p vss 10f
Cwdn2 dn_n vss 10f
Cwvc  vfine vss 20f
Cwvr  vref vss 20f
* vfine through the loop filter's R1 (harx_loop_filter's rsil) from a static source, or one
* stepping through the fine voltages (plateaus, ramps of $TUNE_RAMP s)
$(if [ "$vf" = steps ]; then echo "Vfine vfs 0 DC $(tune_level 0) PWL($(tune_pwl))"; else echo "Vfine vfs 0 DC $vf"; fi)
XRfine vfs vfine vss rsil w=2e-6 l=48.6e-6
* band bits and ring_en from CMOS drivers on vdd, 1 kohm. RING START: ring_en high from the
* start; the ring's balanced DC point is unstable and it starts from it with no kick (as the
* ring bench, benches/ring/ring.sp), every output at its mid level, so no band switch's node is
* pushed off its level behind its 100 kohm keeper and every pair shares its current as it does
* on average when running. harx_bias's six core and output nodes get a .nodeset (a start for
* Newton only, not held: the operating point is this deck's own), the values of
* benches/blocks/ring_loads.sp as a quadratic in the die's vcc, so that Newton finds the bias's
* on state (docs/notes/ring-op-convergence.md: its off state); the bench checks vbn in every
* ring run. Not .ic: a held vbn 0.44 mV off this deck's solution at tt moved vbn after the
* release, and harx_ring_ref's vb (about 50 kohm) carried it into vref for 10 ns and more
* (+2.4 mV, the ring +226 ppm at 4 to 6 ns). A ring held by ring_en and released drifted by -453
* / -615 / -199 ppm from 5 to 55 ns (tt / ss / ff): the band switches' nodes and self-heating
* (docs/notes/model-bench-running-start.md).
Vb0 b0s 0 DC $(band_level "$band" 0 "$dvdd")
Vb1 b1s 0 DC $(band_level "$band" 1 "$dvdd")
Vb2 b2s 0 DC $(band_level "$band" 2 "$dvdd")
Rb0 b0s b0 1k
Rb1 b1s b1 1k
Rb2 b2s b2 1k
Vren ren_s 0 DC {vdd + dvdd}
Rren ren_s ring_en 1k
.nodeset v(vbn)={0.9486+0.6428*(vcc0-2.5)-1.1488*(vcc0-2.5)*(vcc0-2.5)} v(xbias.a)={0.6949+0.7392*(vcc0-2.5)-1.2224*(vcc0-2.5)*(vcc0-2.5)} v(xbias.b)={0.6945+0.7432*(vcc0-2.5)-1.2416*(vcc0-2.5)*(vcc0-2.5)}
.nodeset v(xbias.pg)={0.5518+0.6176*(vcc0-2.5)+0.9216*(vcc0-2.5)*(vcc0-2.5)} v(xbias.y)={0.7652+0.9932*(vcc0-2.5)-0.5280*(vcc0-2.5)*(vcc0-2.5)} v(xbias.x)={1.7807+1.1416*(vcc0-2.5)-2.1248*(vcc0-2.5)*(vcc0-2.5)}
.control
set wr_singlescale
set numdgt=15
set wr_vecnames
EOF
    if [ -n "$o1" ]; then
      echo "save v(ci_p) v(ci_n) v(cq_p) v(cq_n) v(xring.o1_p) v(xring.o1_n) v(vbn)"
    elif [ -n "$rip" ]; then
      echo "save v(ci_p) v(ci_n) v(vcc) v(vcc_b) v(vbn)"
    elif [ "$vf" = steps ]; then
      echo "save v(ci_p) v(ci_n) v(vfine) v(vbn)"
    else
      echo "save v(ci_p) v(ci_n) v(vbn)"
    fi
    echo "tran 1p $tstop 0 2p"
    echo "let ckdiff = v(ci_p) - v(ci_n)"
    if [ -n "$o1" ]; then
      echo "let qdiff = v(cq_p) - v(cq_n)"
      echo "let o1diff = v(xring.o1_p) - v(xring.o1_n)"
      echo "wrdata ring.txt ckdiff v(ci_p) o1diff qdiff v(vbn)"
    elif [ "$vf" = steps ]; then
      echo "wrdata ring.txt ckdiff v(ci_p) v(vfine) v(vbn)"
    elif [ -n "$rip" ]; then
      echo "wrdata ring.txt ckdiff v(vcc) v(vcc_b) v(vbn)"
    else
      echo "wrdata ring.txt ckdiff v(ci_p) v(vbn)"
    fi
    echo "quit"
    echo ".endc"
    echo ".end"
  } > "$d/deck.sp"
  grep -qx '\.option klu' "$d/deck.sp" || die "ring deck $job: not under KLU"
}

# harx_cp with the PD's XORs as its drivers. cp_dc: vctl held at 1.2 V through a 10 ohm rsil,
# static states (op) and the up / dn steps (latency); cp_trim: vctl on harx_loop_filter, one
# 6.4 ns tup and one tdn pulse.
cp_netlist() {  # dc|trim
  local mode=$1
  includes "${RING_LEAVES[@]}"
  cat <<EOF
.option reltol=1e-4
Vsup_cc vcc 0 DC {vcc}
Vsup_dd vdd 0 DC {vdd}
Xbias vbn vcc vdd 0 harx_bias
* the PD's two XORs: a held low, b from a static level and a step source, 600 ohm a side,
* 20 ps 20-80 % edges (33.3 ps 0-100 %); y = b. Levels L1: vcc and vcc - 0.3 V.
Vua uas_p 0 DC {vcc - 0.3}
Vuan uas_n 0 DC {vcc}
Rua uas_p ua_p 600
Ruan uas_n ua_n 600
Vubp ub0_p 0 DC {vcc - 0.3}
Vubn ub0_n 0 DC {vcc}
Rub ubs_p ub_p 600
Rubn ubs_n ub_n 600
Xxu ua_p ua_n ub_p ub_n up_p up_n vbn vcc 0 harx_cml_xor
Vda das_p 0 DC {vcc - 0.3}
Vdan das_n 0 DC {vcc}
Rda das_p da_p 600
Rdan das_n da_n 600
Vdbp db0_p 0 DC {vcc - 0.3}
Vdbn db0_n 0 DC {vcc}
Rdb dbs_p db_p 600
Rdbn dbs_n db_n 600
Xxd da_p da_n db_p db_n dn_p dn_n vbn vcc 0 harx_cml_xor
* harx_cdr's wire loads: up and dn to the pump, vctl
Cwup1 up_p 0 10f
Cwup2 up_n 0 10f
Cwdn1 dn_p 0 10f
Cwdn2 dn_n 0 10f
Cwvc vctl 0 20f
Rpe pes pd_en 1k
Rtu tus tup 1k
Rtd tds tdn 1k
Rpr prs preset 1k
Vpr prs 0 DC 0
* the preset's target: the ring's reference (harx_ring_ref inside harx_ring), its 20 fF of wire
Xref vref vbn vcc 0 harx_ring_ref
Cwvr vref 0 20f
Xcp up_p up_n dn_p dn_n tup tdn pd_en preset vctl vref vbn vcc vdd 0 harx_cp
EOF
  if [ "$mode" = dc ]; then
    cat <<EOF
* up: b steps up at 1.0 ns and down at 2.5 ns; dn: up at 4.0 ns, down at 5.5 ns (op: 0)
Vusp ubs_p ub0_p DC 0 PWL(0 0 983.35p 0 1016.65p 0.3 2483.35p 0.3 2516.65p 0)
Vusn ubs_n ub0_n DC 0 PWL(0 0 983.35p 0 1016.65p -0.3 2483.35p -0.3 2516.65p 0)
Vdsp dbs_p db0_p DC 0 PWL(0 0 3983.35p 0 4016.65p 0.3 5483.35p 0.3 5516.65p 0)
Vdsn dbs_n db0_n DC 0 PWL(0 0 3983.35p 0 4016.65p -0.3 5483.35p -0.3 5516.65p 0)
* the sequencer's CMOS levels (static), 1 kohm
Vpe pes 0 DC {vdd}
Vtu tus 0 DC 0
Vtd tds 0 DC 0
* vctl held at 1.2 V: a source through rsil 10u x 14.3u (about 10 ohm: 2 mV at Icp)
XRh vctl vh 0 rsil w=10e-6 l=14.3e-6
Vh vh 0 DC 1.2
EOF
  else
    cat <<EOF
Vusp ubs_p ub0_p DC 0
Vusn ubs_n ub0_n DC 0
Vdsp dbs_p db0_p DC 0
Vdsn dbs_n db0_n DC 0
* pd_en low (hold); one tup pulse from 2 ns and one tdn pulse from 22 ns, 6.4 ns each between
* the 50 % points, 50 ps edges, from a CMOS driver through 1 kohm
Vpe pes 0 DC 0
Vtu tus 0 PWL(0 0 1.975n 0 2.025n {vdd} 8.375n {vdd} 8.425n 0)
Vtd tds 0 PWL(0 0 21.975n 0 22.025n {vdd} 28.375n {vdd} 28.425n 0)
Xlf vctl 0 harx_loop_filter
* the loop filter's start at 1.2 V, as the lane's .ic
.ic v(vctl)=1.2 v(xlf.m)=1.2
EOF
  fi
}
cp_decks() {
  local d hi lo
  hi=$(awk -v v="$VCC" 'BEGIN{printf "%.6g", v}')
  lo=$(awk -v v="$VCC" 'BEGIN{printf "%.6g", v - 0.3}')
  d=$(new_run cp_dc)
  {
    echo "* harx model block run, corner $SIGNOFF_CORNER: harx_cp, static states and latency"
    cp_netlist dc
    cat <<EOF
.control
set wr_singlescale
set numdgt=15
set wr_vecnames
setplot const
let vro = 0
op
wrdata cp_none.txt i(vh) v(vctl)
let const.vro = v(vref)
alter vubp dc = $hi
alter vubn dc = $lo
op
wrdata cp_up.txt i(vh) v(vctl)
alter vubp dc = $lo
alter vubn dc = $hi
alter vdbp dc = $hi
alter vdbn dc = $lo
op
wrdata cp_dn.txt i(vh) v(vctl)
alter vdbp dc = $lo
alter vdbn dc = $hi
alter vpe dc = 0
op
wrdata cp_hold.txt i(vh) v(vctl)
alter vtu dc = $VDD
op
wrdata cp_tup.txt i(vh) v(vctl)
alter vtu dc = 0
alter vtd dc = $VDD
op
wrdata cp_tdn.txt i(vh) v(vctl)
alter vtd dc = 0
alter vpe dc = $VDD
tran 1p 6n 0 1p
let iout = i(vh)
let vup = v(up_p) - v(up_n)
let vdn = v(dn_p) - v(dn_n)
wrdata cp_tran.txt iout vup vdn
* the PD currents over vctl (pd_en = 1): none, up and dn, an operating point at each level of
* the holding source (a .dc sweep of it lands on another solution: docs/notes/model-bench-block-decks.md)
$(for st in none up dn; do
    case $st in
      up) echo "alter vubp dc = $hi"; echo "alter vubn dc = $lo" ;;
      dn) echo "alter vubp dc = $lo"; echo "alter vubn dc = $hi"; echo "alter vdbp dc = $hi"; echo "alter vdbn dc = $lo" ;;
    esac
    for lv in ${CPV_LEVELS//,/ }; do
      echo "alter vh dc = $lv"; echo "op"; echo "wrdata cp_vctl_${st}_$lv.txt i(vh) v(vctl)"
    done
  done)
alter vdbp dc = $lo
alter vdbn dc = $hi
* the preset (pd_en = 0, preset = 1) with vctl at vref - 0.2 V, vref the ring's reference with
* no load (vro, from the first operating point, preset off): the holding source set so that
* vctl, behind its 10 ohm, lands there (two corrections), then the preset off at that source;
* vref_open (vro) goes into both tables as the preset's target
alter vpe dc = 0
alter vpr dc = $VDD
let pvt = const.vro - 0.2
set pvs = "\$&pvt"
alter vh dc = \$pvs
op
let vhn = \$pvs + (\$pvs - v(vctl))
set vhs = "\$&vhn"
alter vh dc = \$vhs
op
let vhn = \$vhs + (\$pvs - v(vctl))
set vhs = "\$&vhn"
alter vh dc = \$vhs
op
let vref_open = const.vro
wrdata cp_preset_on.txt i(vh) v(vctl) v(vdd) v(vref) vref_open
alter vpr dc = 0
op
let vref_open = const.vro
wrdata cp_preset_off.txt i(vh) v(vctl) v(vdd) v(vref) vref_open
quit
.endc
.end
EOF
  } > "$d/deck.sp"
  d=$(new_run cp_trim)
  {
    echo "* harx model block run, corner $SIGNOFF_CORNER: harx_cp trim pulses into harx_loop_filter"
    cp_netlist trim
    cat <<EOF
.control
set wr_singlescale
set numdgt=15
set wr_vecnames
tran 10p 42n 0 20p
wrdata cp_trim.txt v(vctl)
quit
.endc
.end
EOF
  } > "$d/deck.sp"
}

# harx_alexander_pd with its lane loads: its I and Q from two harx_cml_buf (the ring's clock
# buffers) with 15 fF of wire a side, the buffers' inputs from L1 sources (high vcc, low
# vcc - 0.3 V) through 800 ohm rppd (a ring stage's output) with 50 ps 0-100 % edges, 5 GHz, Q
# 50 ps after I; the data from an L1 source through 600 ohm, 20 ps 20-80 % edges; d0 and d1
# into one harx_demux12 each (clocks held balanced at L2 through 600 ohm); up and dn into
# harx_cp's input followers (as the ring deck) with 10 fF a side. I's
# source rises at PD_T1 + k x 200 ps; the data rises PD_UP after I's source rises in cycle
# PD_KUP (between I and Q at the latches: the clock late, one up pulse from I's next fall)
# and falls PD_DN after it in cycle PD_KDN (between Q and I falling: one dn pulse).
PD_T1=0.3e-9
PD_KUP=4
PD_KDN=7
PD_UP=40e-12
PD_DN=90e-12
PD_T=2.4e-9
pd_clk() {  # first-rise period ramp cycles hi lo: an L1 square wave as PWL points, balanced
  # (both sides at the mid level) until its first edge: every latch of the PD half open at the
  # operating point
  awk -v t1="$1" -v p="$2" -v r="$3" -v n="$4" -v hi="$5" -v lo="$6" 'BEGIN {
    printf "0 %.6g %.6e %.6g", (hi + lo) / 2, t1 - r / 2, (hi + lo) / 2
    for (k = 0; k < n; k++) {
      a = t1 + k * p; b = a + p / 2
      if (k > 0) printf " %.6e %s", a - r / 2, lo
      printf " %.6e %s %.6e %s %.6e %s", a + r / 2, hi, b - r / 2, hi, b + r / 2, lo
    } }'
}
pd_deck() {
  local d hi lo ta tb; d=$(new_run pd)
  hi=$(awk -v v="$VCC" 'BEGIN{printf "%.6g", v}')
  lo=$(awk -v v="$VCC" 'BEGIN{printf "%.6g", v - 0.3}')
  ta=$(awk -v t=$PD_T1 -v k=$PD_KUP -v x=$PD_UP 'BEGIN{printf "%.6e", t + k * 200e-12 + x}')
  tb=$(awk -v t=$PD_T1 -v k=$PD_KDN -v x=$PD_DN 'BEGIN{printf "%.6e", t + k * 200e-12 + x}')
  {
    echo "* harx model block run, corner $SIGNOFF_CORNER: harx_alexander_pd's delay from its clock to up / dn"
    includes circuits/top/harx_alexander_pd.sp circuits/top/harx_demux12.sp
    cat <<EOF
.option reltol=1e-4
Vsup_cc vcc 0 DC {vcc}
Vsup_dd vdd 0 DC {vdd}
Xbias vbn vcc vdd 0 harx_bias
* the clocks: L1 sources through 800 ohm rppd (a ring stage's output), then the ring's buffers
Vii_p iis_p 0 PWL($(pd_clk $PD_T1 200e-12 50e-12 11 "$hi" "$lo"))
Vii_n iis_n 0 PWL($(pd_clk $PD_T1 200e-12 50e-12 11 "$lo" "$hi"))
Vqq_p qqs_p 0 PWL($(pd_clk "$(awk -v t=$PD_T1 'BEGIN{printf "%.6e", t + 50e-12}')" 200e-12 50e-12 11 "$hi" "$lo"))
Vqq_n qqs_n 0 PWL($(pd_clk "$(awk -v t=$PD_T1 'BEGIN{printf "%.6e", t + 50e-12}')" 200e-12 50e-12 11 "$lo" "$hi"))
XRii1 iis_p ii_p 0 rppd w=2e-6 l=6.02e-6
XRii2 iis_n ii_n 0 rppd w=2e-6 l=6.02e-6
XRqq1 qqs_p qq_p 0 rppd w=2e-6 l=6.02e-6
XRqq2 qqs_n qq_n 0 rppd w=2e-6 l=6.02e-6
Xbi ii_p ii_n ci_p ci_n vbn vcc 0 harx_cml_buf
Xbq qq_p qq_n cq_p cq_n vbn vcc 0 harx_cml_buf
Cwci1 ci_p 0 15f
Cwci2 ci_n 0 15f
Cwcq1 cq_p 0 15f
Cwcq2 cq_n 0 15f
* the data: low, one rise and one fall, 600 ohm a side (33.3 ps 0-100 %)
Vd_p dds_p 0 PWL(0 $lo $(awk -v t="$ta" 'BEGIN{printf "%.6e", t - 16.65e-12}') $lo $(awk -v t="$ta" 'BEGIN{printf "%.6e", t + 16.65e-12}') $hi $(awk -v t="$tb" 'BEGIN{printf "%.6e", t - 16.65e-12}') $hi $(awk -v t="$tb" 'BEGIN{printf "%.6e", t + 16.65e-12}') $lo)
Vd_n dds_n 0 PWL(0 $hi $(awk -v t="$ta" 'BEGIN{printf "%.6e", t - 16.65e-12}') $hi $(awk -v t="$ta" 'BEGIN{printf "%.6e", t + 16.65e-12}') $lo $(awk -v t="$tb" 'BEGIN{printf "%.6e", t - 16.65e-12}') $lo $(awk -v t="$tb" 'BEGIN{printf "%.6e", t + 16.65e-12}') $hi)
Rd_p dds_p din_p 600
Rd_n dds_n din_n 600
Xpd din_p din_n ci_p ci_n cq_p cq_n d0_p d0_n d1_p d1_n up_p up_n dn_p dn_n vbn vcc 0
+   harx_alexander_pd
* d0 and d1 into one harx_demux12 each, their clocks held balanced at L2's mid level through
* 600 ohm rppd (every latch half open: one operating point)
Vckh ckhs 0 DC {vcc - 1.005}
Vckl ckls 0 DC {vcc - 1.005}
XRckh ckhs ckh 0 rppd w=2e-6 l=4.35e-6
XRckl ckls ckl 0 rppd w=2e-6 l=4.35e-6
Xdm0 d0_p d0_n ckh ckl m00_p m00_n m01_p m01_n vbn vcc 0 harx_demux12
Xdm1 d1_p d1_n ckh ckl m10_p m10_n m11_p m11_n vbn vcc 0 harx_demux12
* up and dn into harx_cp's input followers (its XQF* on their unit tails, as the ring deck;
* the whole harx_cp here leaves the operating point without a solution:
* docs/notes/model-bench-block-decks.md), their wire loads
Xlup1 vcc up_p upt 0 npn13G2 Nx=1
Xlup2 vcc up_n upt 0 npn13G2 Nx=1
Xlupt upt vbn upe 0 npn13G2v Nx=1 m=2
Xlupr upe 0 0 rppd w=1e-6 l=7e-6 m=2
Xldn1 vcc dn_p dnt 0 npn13G2 Nx=1
Xldn2 vcc dn_n dnt 0 npn13G2 Nx=1
Xldnt dnt vbn dne 0 npn13G2v Nx=1 m=2
Xldnr dne 0 0 rppd w=1e-6 l=7e-6 m=2
Cwup1 up_p 0 10f
Cwup2 up_n 0 10f
Cwdn1 dn_p 0 10f
Cwdn2 dn_n 0 10f
.control
set wr_singlescale
set numdgt=15
set wr_vecnames
save v(ci_p) v(ci_n) v(cq_p) v(cq_n) v(up_p) v(up_n) v(dn_p) v(dn_n) v(din_p) v(din_n)
tran 1p $PD_T 0 1p
let ckdiff = v(ci_p) - v(ci_n)
let qdiff = v(cq_p) - v(cq_n)
let vup = v(up_p) - v(up_n)
let vdn = v(dn_p) - v(dn_n)
let vdin = v(din_p) - v(din_n)
wrdata pd.txt ckdiff qdiff vup vdn vdin
quit
.endc
.end
EOF
  } > "$d/deck.sp"
}

lf_deck() {
  local d; d=$(new_run lf)
  {
    echo "* harx model block run, corner $SIGNOFF_CORNER: harx_loop_filter ac"
    includes
    cat <<'EOF'
* a 1.2 V source (1 V ac) through 1 kohm rppd; Y = the source's current over v(vctl)
Vs vs 0 DC 1.2 AC 1
XRs vs vctl 0 rppd w=1e-6 l=3.7e-6
Xlf vctl 0 harx_loop_filter
.control
set wr_singlescale
set numdgt=15
set wr_vecnames
ac dec 20 1e3 1e10
let y = -i(vs)/v(vctl)
let yr = real(y)
let yi = imag(y)
wrdata lf_ac.txt yr yi
quit
.endc
.end
EOF
  } > "$d/deck.sp"
}

# The front end from the pads to the second CTLE, loaded as in the lane: pads (harx_rx_term and
# harx_rx_front's 10 fF), CTLE, 5 fF, CTLE, the PD's 10 fF of data wire and its three data
# latches (clocks held open: the data pairs on, the heavier load) with their 5 fF outputs.
front_netlist() {
  cat <<'EOF'
Xterm pad_p pad_n vcc vss harx_rx_term
Cwp1 pad_p vss 10f
Cwp2 pad_n vss 10f
Xctle1 pad_p pad_n c1_p c1_n vbn vcc vss harx_ctle
Cwc1 c1_p vss 5f
Cwc2 c1_n vss 5f
Xctle2 c1_p c1_n din_p din_n vbn vcc vss harx_ctle
Cwdin1 din_p vss 10f
Cwdin2 din_n vss 10f
* the latches' clocks at L2 (high vcc - 0.84 V, low vcc - 1.17 V) through 600 ohm rppd
Vckh ckhs 0 DC {vcc - 0.84}
Vckl ckls 0 DC {vcc - 1.17}
XRckh ckhs ckh vss rppd w=2e-6 l=4.35e-6
XRckl ckls ckl vss rppd w=2e-6 l=4.35e-6
XS0A din_p din_n ckh ckl s0a_p s0a_n vbn vcc vss harx_cml_latch
XEA  din_p din_n ckh ckl ea_p  ea_n  vbn vcc vss harx_cml_latch
XS1A din_p din_n ckh ckl s1a_p s1a_n vbn vcc vss harx_cml_latch
EOF
}
pulse_deck() {
  local d bits; d=$(new_run pulse)
  # seed 64 gives the bits 1, 0: one 1 after the hold at 0, then 0 held to the end
  "$MEAS" prbs7 --bits 2 --seed 64 --ui $UI --t0 $T0 --rise 25e-12 --vod 1.6 --vcm 2.1 \
    --hold -0.8 --out "$d/drv.sp" --bits-out "$d/bits.txt" > "$d/prbs.txt" ||
    die "harx-meas prbs7 failed for the pulse's driver"
  bits=$(tr -d ' \n' < "$d/bits.txt")
  [ "$bits" = 10 ] || die "the pulse's driver sends '$bits', not one 1 then 0"
  {
    echo "* harx model block run, corner $SIGNOFF_CORNER: the CTLE pair's pulse response"
    includes
    cat <<EOF
.include $ROOT/channel/harx_channel.sp
.include $ROOT/benches/lib/harx_package.sp
.option reltol=1e-4
Vsup_cc vcc_b 0 DC {vcc}
Vsup_dd vdd_b 0 DC {vdd}
Vsup_ss vss_b 0 DC 0
Xpkg vcc_b vdd_b vss_b vcc vdd vss harx_package
Xbias vbn vcc vdd vss harx_bias
* the far-end driver: 800 mVppd into a matched load, 50 ohm a side
.include $d/drv.sp
Rdrv_p drv_p ch_ip 50
Rdrv_n drv_n ch_in 50
Xch ch_ip ch_in pad_p pad_n 0 harx_channel
EOF
    front_netlist
    cat <<EOF
.control
set wr_singlescale
set numdgt=15
set wr_vecnames
save v(din_p) v(din_n) v(pad_p) v(pad_n)
tran 1p $PULSE_T 0 1p
let vout = v(din_p) - v(din_n)
let vpad = v(pad_p) - v(pad_n)
wrdata pulse_raw.txt vout vpad
quit
.endc
.end
EOF
  } > "$d/deck.sp"
}
ctle_deck() {
  local d; d=$(new_run ctle)
  {
    echo "* harx model block run, corner $SIGNOFF_CORNER: the CTLE pair in ac"
    includes
    cat <<'EOF'
.option reltol=1e-4
Vsup_cc vcc 0 DC {vcc}
Vsup_dd vdd 0 DC {vdd}
Vsup_ss vss 0 DC 0
Xbias vbn vcc vdd vss harx_bias
* the lane's driver: open-circuit common mode 2.1 V, 50 ohm a side, 1 V differential ac
Vcm_p spc 0 DC 2.1
Vcm_n snc 0 DC 2.1
Vd_p sp spc DC 0 AC 0.5
Vd_n snc sn DC 0 AC 0.5
Rdrv_p sp pad_p 50
Rdrv_n sn pad_n 50
EOF
    front_netlist
    cat <<'EOF'
.control
set wr_singlescale
set numdgt=15
set wr_vecnames
ac dec 100 1 40e9
let g1 = db((v(c1_p) - v(c1_n))/(v(pad_p) - v(pad_n)))
let g2 = db((v(din_p) - v(din_n))/(v(c1_p) - v(c1_n)))
wrdata ctle_ac.txt g1 g2
quit
.endc
.end
EOF
  } > "$d/deck.sp"
}

# One harx_ring_stage at its crossing with its lane load, .noise of its differential output.
# The inputs come from sources at the stage's own balanced output level (set by a first
# operating point) through 800 ohm rppd, the previous stages' loads; their noise is the
# previous stages' share and is taken out of the figure (blockmeas noise --exclude).
noise_deck() {  # band vfine
  local band=$1 vf=$2 d; d=$(new_run noise)
  {
    echo "* harx model block run, corner $SIGNOFF_CORNER: one ring stage's noise at its crossing, band $band, vfine $vf V"
    includes "${RING_LEAVES[@]}"
    cat <<EOF
.include $ROOT/benches/lib/harx_package.sp
* .noise needs the default solver (KLU breaks it)
.option sparse
.option reltol=1e-4
Vsup_cc vcc_b 0 DC {vcc}
Vsup_dd vdd_b 0 DC {vdd}
Vsup_ss vss_b 0 DC 0
Xpkg vcc_b vdd_b vss_b vcc vdd vss harx_package
Xbias vbn vcc vdd vss harx_bias
* the inputs: the previous stages' outputs at the crossing, their loads as source impedance
Vcm_p cms_p 0 DC {vcc - 0.19}
Vcm_n cms_n 0 DC {vcc - 0.19} AC 1
XRpp cms_p pp vss rppd w=2e-6 l=6.02e-6
XRpn cms_n pn vss rppd w=2e-6 l=6.02e-6
XRsp cms_p sp vss rppd w=2e-6 l=6.02e-6
XRsn cms_n sn vss rppd w=2e-6 l=6.02e-6
XRqp cms_p qp vss rppd w=2e-6 l=6.02e-6
XRqn cms_n qn vss rppd w=2e-6 l=6.02e-6
* the stage and its lane load: the next stage (primary), the stage after next (secondary),
* the clock buffer (its outputs with 25 fF a side, as I and Q in the slice), 24 fF of wire a
* side on the stage's outputs (the drawn ring's mean node wire, extracted: layout/harx_ring.py's
* header; the stage's schematic holds none); the stages' reference from harx_ring_ref. The
* stage and buffer here are schematics: .noise of the extracted ring at a crossing is not run
Xref vref vbn vcc vss harx_ring_ref
Xd  pp pn sp sn o_p o_n vfine b0 b1 b2 en vbn vcc vref vss harx_ring_stage
Xn1 o_p o_n qp qn n1_p n1_n vfine b0 b1 b2 en vbn vcc vref vss harx_ring_stage
Xn2 qp qn o_p o_n n2_p n2_n vfine b0 b1 b2 en vbn vcc vref vss harx_ring_stage
Xbf o_p o_n bf_p bf_n vbn vcc vss harx_cml_buf
Cwo_p o_p vss 24f
Cwo_n o_n vss 24f
Cwb_p bf_p vss 25f
Cwb_n bf_n vss 25f
* vfine through R1 from a static source; band and en from CMOS drivers through 1 kohm
Vfine vfs 0 DC $vf
XRfine vfs vfine vss rsil w=2e-6 l=48.6e-6
Vb0 b0s 0 DC $(band_level "$band" 0 0)
Vb1 b1s 0 DC $(band_level "$band" 1 0)
Vb2 b2s 0 DC $(band_level "$band" 2 0)
Ven ens 0 DC {vdd}
Rb0 b0s b0 1k
Rb1 b1s b1 1k
Rb2 b2s b2 1k
Ren ens en 1k
.control
set wr_singlescale
set numdgt=15
set wr_vecnames
op
let vo = v(o_p)
alter vcm_p dc = \$&vo
alter vcm_n dc = \$&vo
op
wrdata noise_op.txt v(o_p) v(o_n) v(pp) v(pn)
* the integrated plot is current after noise, the spectral one before it (plot numbers vary)
noise v(o_p,o_n) vcm_n dec 20 1e6 20e9 1
print all > noise2.txt
setplot previous
wrdata noise_spec.txt onoise_spectrum
quit
.endc
.end
EOF
  } > "$d/deck.sp"
}

# =============================================================================================
# Runs: NJOBS at once, each in its folder, and more, up to NJOBS_MAX, while the machine has an
# idle core when one would start; a failed run stops new starts and fails the bench once the
# running ones are done. Which runs overlap moves no figure: each run is its own ngspice process
# on its own deck, and every measurement waits for the runs that it reads.
# =============================================================================================
# idle_core: true while the machine has half a core or more idle: the share of idle time (idle
# and iowait in /proc/stat's cpu line) over one second, times the cores. With a whole idle core
# as the bar, seven runs started on an idle machine of 8 and not the eighth (what took the rest
# was not measured); a count of runnable tasks at one instant (/proc/loadavg) started no fifth
# run (right after a start the new runs' shells and their helpers may be runnable too). In a
# whole signoff run's spec check the benches fill every core (the lanes' model runs at nice 19
# count as busy): in the CI run of d7715ee no model bench and no lane's model phase ran more
# than NJOBS at once (their runs' start and end files). Where the bench runs beside fewer (the
# fault ring_band_bit's model benches there: 6 at most at tt, and 8 at ff, the last) it takes
# the idle cores (docs/notes/ci-cost-idle-cores.md). The second is the sampling period of this
# one choice, no limit of any run.
cpu_ticks() {  # total (user to steal) and idle (idle, iowait) ticks since boot
  awk '$1 == "cpu" { t = 0; for (i = 2; i <= 9; i++) t += $i; print t, $5 + $6; exit }' /proc/stat
}
idle_core() {
  local t0 i0 t1 i1
  read -r t0 i0 <<< "$(cpu_ticks)"
  sleep 1
  read -r t1 i1 <<< "$(cpu_ticks)"
  [[ "$t0$i0$t1$i1" =~ ^[0-9]+$ ]] || die "/proc/stat gave no cpu ticks"
  awk -v t="$((t1 - t0))" -v i="$((i1 - i0))" -v n="$NCORES" 'BEGIN { exit !(t > 0 && i / t * n >= 0.5) }'
}

run_one() {  # folder: ngspice on deck.sp through benches/lib/ngspice_run.sh
  local d=$1 rc=0 outs=() f
  cd "$d"
  # every table the deck writes must be this run's (wrdata's and print's files)
  for f in $(awk '$1 == "wrdata" {print $2} $1 == "print" && $(NF - 1) == ">" {print $NF}' deck.sp); do
    outs+=(--output "$f")
  done
  # the checks of the runner (a failed run, an error in the log, a singular matrix that dynamic
  # gmin stepping did not resolve: benches/lib/ngspice_singular_check.awk and
  # docs/notes/lane-ff-log-check.md; an analysis that did not finish, a missing table); a ring
  # deck runs under KLU (ring_deck) and, where its KLU run fails or its log fails a check, again
  # as deck_sparse.sp (deck_klu.log and deck_klu_check.txt stay; deck_solver.txt says which ran)
  ngspice_run --name model --osdi "$OSDI" "${outs[@]}" "$d" deck.sp deck.log || rc=$?
  # the CPU seconds of ngspice (this shell's children: user, system; both runs where two ran)
  times > times.txt   # in this shell: a pipe would run `times` in a new one, with no children
  awk 'NR == 2 { n = split($0, w, " "); for (i = 1; i <= 2; i++) {
    split(w[i], p, "m"); sub("s", "", p[2]); printf "%.3f ", p[1] * 60 + p[2] } print "" }' \
    times.txt > cpu.txt
  if [ "$rc" -ne 0 ]; then
    echo "model: the run in $d failed (see deck.log)" >&2; return 1
  fi
}

declare -A PID_JOB=() DONE=()
QUEUE=()
FAILED=()
RUNNING=0
stop_runs() {  # on any exit: the runs still going are stopped, each by its own ids
  local pid f
  for pid in "${!PID_JOB[@]}"; do
    kill -TERM "$pid" 2> /dev/null || true
    f=$RUNS/${PID_JOB[$pid]}/ngspice.pid
    [ ! -s "$f" ] || kill -TERM "$(cat "$f")" 2> /dev/null || true
  done
}
trap stop_runs EXIT
trap 'exit 143' TERM INT
declare -A STARTED=()
launch() {
  local j=$1
  [ -z "${STARTED[$j]:-}" ] || die "the run $j was queued twice"
  STARTED[$j]=1
  ( run_one "$RUNS/$j" ) &
  PID_JOB[$!]=$j
  RUNNING=$((RUNNING + 1))
}
reap() {  # waits for one run; records it; runs the triggers
  local pid="" rc=0
  wait -n -p pid || rc=$?
  [ -n "$pid" ] || die "wait returned no run"
  local j=${PID_JOB[$pid]}
  unset "PID_JOB[$pid]"
  RUNNING=$((RUNNING - 1))
  if [ "$rc" -ne 0 ]; then
    FAILED+=("$j")
    return 0
  fi
  DONE[$j]=1
  case $j in tune_*|push_*|rip_*) bias_check "$j" ;; esac
  case $j in tune_*) tune_measure "$j" ;; esac
  triggers
}

# ---- every ring run: harx_bias in its on state at the operating point and through the run
# (the .nodeset finds it; its off state, vbn near 0, would leave every tail off and the ring
# still: BIAS_VBN_MIN, about 0.85 V at ss, 1.01 V at ff on this deck)
BIAS_VBN_MIN=0.6
bias_check() {  # job
  local d=$RUNS/$1
  [ -s "$d/ring.txt" ] || die "the ring run $1 wrote nothing (see $d/deck.log)"
  bm level --table "$d/ring.txt" --signal "v(vbn)" --from 0 --to "$(awk 'END{print $1}' "$d/ring.txt")" \
    > "$d/vbn.txt" || die "no vbn in the ring run $1"
  awk -v x="$(fig "$d/vbn.txt" min_v)" -v m=$BIAS_VBN_MIN 'BEGIN{exit !(x > m)}' ||
    die "the ring run $1: harx_bias is not on (vbn down to $(fig "$d/vbn.txt" min_v) V, see $d/vbn.txt)"
}

# ---- tuning: job names tune_b<band>, one run a band; each plateau's f and swing as it finishes.
# A plateau counts when vfine's mean over the window sits at its level within TUNE_VTOL and its
# peak-to-peak (the ring's ripple through the gates, about 4 mV at tt) stays below TUNE_VRIP
# (R1 and the ring's gates settle in far less than TUNE_SETTLE), and its f over the window's
# two halves agrees within TUNE_FTOL (the ring has settled on the new level).
TUNE_VTOL=1e-3
TUNE_VRIP=20e-3
TUNE_FTOL=1e-3
tune_job() { echo "tune_b$1"; }
: > "$RUNS/tune_rows.txt"
: > "$RUNS/tune_settle.txt"
tune_measure() {  # job
  local j=$1 d=$RUNS/$1 band k vf a b m f sw lv fa fb
  band=${j#tune_b}
  [ -s "$d/ring.txt" ] || die "tuning run band $band wrote nothing (see $d/deck.log)"
  for k in 0 1 2 3 4; do
    vf=$(tune_level $k); a=$(tune_from $k); b=$(tune_to $k)
    m=$(awk -v a="$a" -v b="$b" 'BEGIN{printf "%.6e", (a + b) / 2}')
    bm level --table "$d/ring.txt" --signal "v(vfine)" --from "$a" --to "$b" > "$d/vfine_$k.txt" ||
      die "no vfine level for band $band, plateau $k (see $d/deck.log)"
    awk -v x="$(fig "$d/vfine_$k.txt" mean_v)" -v lo="$(fig "$d/vfine_$k.txt" min_v)" \
        -v hi="$(fig "$d/vfine_$k.txt" max_v)" -v v="$vf" -v t=$TUNE_VTOL -v r=$TUNE_VRIP \
        'BEGIN{e = x - v; if (e < 0) e = -e; exit !(e < t && hi - lo < r)}' ||
      die "band $band: vfine is not settled at $vf V over [$a, $b] s (see $d/vfine_$k.txt)"
    sw=$(bm swing --table "$d/ring.txt" --signal "v(ci_p)" --from "$a" --to "$b" |
         awk '$1 == "swing_v" {print $3}') || die "no swing for band $band at vfine $vf"
    [ -n "$sw" ] || die "no swing for band $band at vfine $vf"
    if "$MEAS" freq --table "$d/ring.txt" --signal ckdiff --from "$a" --to "$b" \
         --threshold 0 > "$d/freq_$k.txt" 2> "$d/freq_$k.err"; then
      f=$(awk '$1 == "freq_ghz" {printf "%.9e", $3 * 1e9}' "$d/freq_$k.txt")
      # settled: the window's halves agree
      fa=$("$MEAS" freq --table "$d/ring.txt" --signal ckdiff --from "$a" --to "$m" --threshold 0 |
           awk '$1 == "freq_ghz" {printf "%.9e", $3 * 1e9}') || die "no f over the first half of band $band's plateau $k"
      fb=$("$MEAS" freq --table "$d/ring.txt" --signal ckdiff --from "$m" --to "$b" --threshold 0 |
           awk '$1 == "freq_ghz" {printf "%.9e", $3 * 1e9}') || die "no f over the second half of band $band's plateau $k"
      [ -n "$fa" ] && [ -n "$fb" ] || die "no f over the halves of band $band's plateau $k"
      echo "$band $vf $fa $fb" >> "$RUNS/tune_settle.txt"
      awk -v x="$fa" -v y="$fb" -v t=$TUNE_FTOL 'BEGIN{e = (y - x) / (x + y) * 2; if (e < 0) e = -e; exit !(e < t)}' ||
        die "band $band at vfine $vf V: f over the window's halves $fa and $fb Hz differ by $TUNE_FTOL or more: not settled"
    elif awk -v s="$sw" 'BEGIN{exit !(s < 0.05)}'; then
      f=0
      echo "model: band $band at vfine $vf V does not run (ci_p swings $sw V): f 0" >&2
    else
      cat "$d/freq_$k.err" >&2
      die "no frequency for band $band at vfine $vf (see $d/deck.log)"
    fi
    [ -n "$f" ] || die "no frequency for band $band at vfine $vf"
    echo "$band $vf $f $sw" >> "$RUNS/tune_rows.txt"
  done
}
tune_table() {  # rows-filter-band(or "all") out: the table of the rows so far
  { echo "band vfine f_hz swing_v"
    if [ "$1" = all ]; then sort -k1,1n -k2,2g "$RUNS/tune_rows.txt"
    else awk -v b="$1" '$1 == b' "$RUNS/tune_rows.txt" | sort -k2,2g; fi; } > "$2"
}

BAND=""
VFINE=""
triggers() {
  local b v ok
  # 1. every band at vfine = vdd: the band nearest 5 GHz; its other points next
  if [ -z "$BAND" ]; then
    ok=1
    for b in 0 1 2 3 4 5 6 7; do [ -n "${DONE[$(tune_job $b)]:-}" ] || ok=0; done
    if [ $ok = 1 ]; then
      # the pick needs a curve, so band by band: nearest at vdd first
      BAND=$(awk -v v="$VDD" -v t=$TARGET '$2 == v {d = $3 - t; if (d < 0) d = -d; print d, $1}' \
             "$RUNS/tune_rows.txt" | sort -g -k1,1 -k2,2n | head -1 | awk '{print $2}')
      [ -n "$BAND" ] || die "no band at vfine = vdd"
    fi
  fi
  # 2. that band's curve: the fine voltage at 5 GHz; pushing and the stage's noise next
  if [ -n "$BAND" ] && [ -z "$VFINE" ]; then
    if [ -n "${DONE[$(tune_job "$BAND")]:-}" ]; then
      tune_table "$BAND" "$RUNS/tune_band.txt"
      # a band that does not reach 5 GHz (a hole in the coverage) gives its row nearest 5 GHz
      bm pick --table "$RUNS/tune_band.txt" --vdd "$VDD" --target $TARGET --clamp 1 \
        > "$RUNS/pick_band.txt" || die "no pick on band $BAND's curve"
      VFINE=$(awk '$1 == "vfine_v" {printf "%.6f", $3}' "$RUNS/pick_band.txt")
      [ -n "$VFINE" ] || die "no fine voltage picked"
      [ "$(fig "$RUNS/pick_band.txt" reached)" = 1 ] ||
        echo "model: band $BAND, the nearest 5 GHz at vfine = vdd, does not reach 5 GHz: pushing and noise at its row nearest 5 GHz, vfine $VFINE V" >&2
      # the ripple runs first (the longest): the first starts at the ripple's trough (t_ripple0
      # a quarter period), the second RIP_SPAN later in the ripple's phase
      ring_deck rip_a "$BAND" "$VFINE" 0 0 $RIP_T "ripple:$RIP_T0A"
      ring_deck rip_b "$BAND" "$VFINE" 0 0 $RIP_T "ripple:$RIP_T0B"
      ring_deck push_0 "$BAND" "$VFINE" 0 0 $TUNE_T o1
      for j in "${PUSH_RUNS[@]}"; do
        case $j in
          push_cc_lo) ring_deck $j "$BAND" "$VFINE" -$DVCC 0 $PUSH_T ;;
          push_cc_hi) ring_deck $j "$BAND" "$VFINE" $DVCC 0 $PUSH_T ;;
          push_dd_lo) ring_deck $j "$BAND" "$VFINE" 0 -$DVDD $PUSH_T ;;
          push_dd_hi) ring_deck $j "$BAND" "$VFINE" 0 $DVDD $PUSH_T ;;
        esac
      done
      noise_deck "$BAND" "$VFINE"
      QUEUE=(rip_a rip_b push_0 "${PUSH_RUNS[@]}" noise "${QUEUE[@]}")
    fi
  fi
}
promote() {  # jobs: those still waiting in the queue go to its front (running or done ones stay)
  local j k front=() rest=()
  for j in "${QUEUE[@]}"; do
    local hit=0
    for k in "$@"; do [ "$j" = "$k" ] && hit=1; done
    if [ $hit = 1 ]; then front+=("$j"); else rest+=("$j"); fi
  done
  QUEUE=("${front[@]}" "${rest[@]}")
}

# ---- the jobs, in their starting order: every band's tuning run first (the band search), then
# the other block runs; the triggers put pushing and noise at the front once the band is picked
for b in 0 1 2 3 4 5 6 7; do ring_deck "$(tune_job $b)" "$b" steps 0 0 "$(tune_stop)"; done
cp_decks
lf_deck
pulse_deck
ctle_deck
pd_deck
for b in 0 1 2 3 4 5 6 7; do QUEUE+=("$(tune_job $b)"); done
QUEUE+=(cp_dc pulse pd cp_trim ctle lf)
# and, once the band is picked: rip_a, rip_b, push_0, the pushing runs and noise
NRUNS=$(( ${#QUEUE[@]} + 4 + ${#PUSH_RUNS[@]} ))

while :; do
  while [ ${#QUEUE[@]} -gt 0 ] && [ ${#FAILED[@]} -eq 0 ] &&
        { [ "$RUNNING" -lt "$NJOBS" ] || { [ "$RUNNING" -lt "$NJOBS_MAX" ] && idle_core; }; }; do
    launch "${QUEUE[0]}"
    QUEUE=("${QUEUE[@]:1}")
  done
  [ "$RUNNING" -gt 0 ] || break
  reap
done
[ ${#FAILED[@]} -eq 0 ] || die "block runs failed: ${FAILED[*]} (see $RUNS/<run>/deck.log)"
[ -n "$BAND" ] && [ -n "$VFINE" ] || die "the band search did not finish"
for j in rip_a rip_b push_0 "${PUSH_RUNS[@]}" noise cp_dc cp_trim lf pulse ctle pd; do
  [ -n "${DONE[$j]:-}" ] || die "the run $j did not finish"
done
NDONE=${#DONE[@]}
[ "$NDONE" -eq "$NRUNS" ] || die "$NDONE of $NRUNS runs finished"

# =============================================================================================
# Block figures
# =============================================================================================

# ---- tuning.txt: 8 bands x 5 fine voltages
tune_table all "$B/tuning.txt"
NT=$(( $(wc -l < "$B/tuning.txt") - 1 ))
[ "$NT" -eq 40 ] || die "tuning.txt has $NT rows, 40 expected"
bm pick --table "$B/tuning.txt" --vdd "$VDD" --target $TARGET --clamp 1 > "$RUNS/pick_all.txt" ||
  die "no pick on the tuning table"
[ "$(fig "$RUNS/pick_all.txt" band)" = "$BAND" ] || die "the whole table picks another band"
awk -v a="$(fig "$RUNS/pick_all.txt" vfine_v)" -v b="$VFINE" 'BEGIN{d = a - b; exit !(d < 1e-6 && d > -1e-6)}' ||
  die "the whole table picks another fine voltage"
REACHED=$(fig "$RUNS/pick_all.txt" reached)

# ---- pushing.txt (the whole bench; the lane's phase runs no pushing runs and writes none)
for j in "${PUSH_RUNS[@]}"; do
  [ -s "$RUNS/$j/ring.txt" ] || die "the pushing run $j wrote nothing"
  bm freqfit --table "$RUNS/$j/ring.txt" --signal ckdiff --from $PUSH_FROM --to $PUSH_T \
    > "$RUNS/$j/freq.txt" || die "no frequency in the pushing run $j"
done
# the run at the corner's rails, as a tuning run: its f (the pick's check), stage 1's slope
[ -s "$RUNS/push_0/ring.txt" ] || die "the run at the pick wrote nothing"
F0=$("$MEAS" freq --table "$RUNS/push_0/ring.txt" --signal ckdiff --from $TUNE_FROM --to $TUNE_T \
     --threshold 0 | awk '$1 == "freq_ghz" {printf "%.9e", $3 * 1e9}')
[ -n "$F0" ] || die "no frequency in the run at the pick"
if [ "$FIGURES" = all ]; then
read -r DFDVCC DFDVDD RES <<< "$(awk -v a="$(fig "$RUNS/push_cc_lo/freq.txt" freq_hz)" \
  -v b="$(fig "$RUNS/push_cc_hi/freq.txt" freq_hz)" -v c="$(fig "$RUNS/push_dd_lo/freq.txt" freq_hz)" \
  -v d="$(fig "$RUNS/push_dd_hi/freq.txt" freq_hz)" -v ra="$(fig "$RUNS/push_cc_lo/freq.txt" freq_res_hz)" \
  -v rb="$(fig "$RUNS/push_cc_hi/freq.txt" freq_res_hz)" -v rc="$(fig "$RUNS/push_dd_lo/freq.txt" freq_res_hz)" \
  -v rd="$(fig "$RUNS/push_dd_hi/freq.txt" freq_res_hz)" -v dc=$DVCC -v dd=$DVDD \
  'BEGIN { r = ra; if (rb > r) r = rb; if (rc > r) r = rc; if (rd > r) r = rd;
           printf "%.9e %.9e %.6e\n", (b - a) / (2 * dc), (d - c) / (2 * dd), r }')"
{
  echo "# harx_ring pushing at the band and fine voltage nearest 5 GHz (vctl at vdd for the band),"
  echo "# corner $SIGNOFF_CORNER: f at vcc +- $DVCC V and vdd +- $DVDD V, each f to +- $RES Hz (1 sigma)"
  echo "band = $BAND"
  echo "vfine = $VFINE"
  echo "dfdvcc_hz_per_v = $DFDVCC"
  echo "dfdvdd_hz_per_v = $DFDVDD"
} > "$B/pushing.txt"
fi

# ---- ripple.txt: the ring at the pick with the corner's ripple on vcc behind the package, two
# runs side by side (rip_b's ripple RIP_SPAN later in its phase), each over [RIP_SETTLE, RIP_SETTLE
# + RIP_SPAN]: the 10 MHz tone of the ring's frequency (each whole period of I) per volt of the
# die's vcc's tone, and its phase (blockmeas ripple); referred to no ripple-free run: the ring
# runs from its balanced start, settled by RIP_SETTLE (docs/notes/model-bench-running-start.md)
RIPA=$RUNS/rip_a
for j in rip_a rip_b; do [ -s "$RUNS/$j/ring.txt" ] || die "the ripple run $j wrote nothing"; done
RIP_TO=$(awk -v a=$RIP_SETTLE -v b=$RIP_SPAN 'BEGIN{printf "%.9e", a + b}')
bm ripple --table "$RIPA/ring.txt" --table2 "$RUNS/rip_b/ring.txt" --shift2 $RIP_SPAN --signal ckdiff \
  --vcc "v(vcc)" --source "v(vcc_b)" --from $RIP_SETTLE --to "$RIP_TO" --hz "$SIGNOFF_RIPPLE_HZ" \
  > "$RIPA/ripple.txt" || die "no pushing at the ripple's frequency (see $RIPA)"
{
  echo "# harx_ring at the band and fine voltage of pushing.txt, corner $SIGNOFF_CORNER, free from its balanced"
  echo "# start with the corner's ripple ($(awk -v v="$SIGNOFF_RIPPLE_VPP" 'BEGIN{printf "%g", v * 1e3}') mVpp at $SIGNOFF_RIPPLE_HZ Hz) on vcc behind the package: the tone of"
  echo "# its frequency at the ripple's frequency per volt of the die's vcc's tone over 50 ns (two runs),"
  echo "# its phase less vcc's (degrees, + leads), the die's vcc against the board side's (vcc_b)"
  echo "band = $BAND"
  echo "vfine = $VFINE"
  echo "ripple_hz_per_v = $(fig "$RIPA/ripple.txt" ripple_hz_per_v)"
  echo "ripple_phase_deg = $(fig "$RIPA/ripple.txt" ripple_phase_deg)"
  echo "die_per_source = $(fig "$RIPA/ripple.txt" die_per_source)"
  echo "die_phase_deg = $(fig "$RIPA/ripple.txt" die_phase_deg)"
} > "$B/ripple.txt"

# ---- cp.txt
C=$RUNS/cp_dc
bm cp-dc --none "$C/cp_none.txt" --up "$C/cp_up.txt" --dn "$C/cp_dn.txt" --hold "$C/cp_hold.txt" \
  --tup "$C/cp_tup.txt" --tdn "$C/cp_tdn.txt" --col "i(vh)" > "$C/cp_dc_figs.txt" ||
  die "the charge pump's static currents failed"
# the preset's target is the ring's reference vref (harx_ring_ref), unloaded: the column
# vref_open stands where blockmeas preset reads its target (--vdd)
bm preset --off "$C/cp_preset_off.txt" --on "$C/cp_preset_on.txt" --col "i(vh)" --vctl "v(vctl)" \
  --vdd vref_open > "$C/preset.txt" || die "the preset's resistance failed"
awk -v v="$(fig "$C/preset.txt" vctl_v)" -v d="$(fig "$C/preset.txt" vdd_v)" \
  'BEGIN{e = d - 0.2 - v; if (e < 0) e = -e; exit !(e < 1e-4 && d > 0.9 && d < 1.5)}' ||
  die "the preset's state has vctl at $(fig "$C/preset.txt" vctl_v) V, not vref - 0.2 V (vref $(fig "$C/preset.txt" vdd_v) V)"
INONE=$(fig "$C/cp_dc_figs.txt" i_none_a)
IUP=$(fig "$C/cp_dc_figs.txt" icp_up_a)
IDN=$(fig "$C/cp_dc_figs.txt" icp_dn_a)
half_up=$(awk -v a="$INONE" -v b="$IUP" 'BEGIN{printf "%.9e", a + b / 2}')
half_dn=$(awk -v a="$INONE" -v b="$IDN" 'BEGIN{printf "%.9e", a - b / 2}')
bm latency --table "$C/cp_tran.txt" --input vup --output iout --from 0.5e-9 --to 2.4e-9 \
  --edge rise --half "$half_up" --min-step 5e-5 > "$C/lat_up.txt" || die "no up latency"
bm latency --table "$C/cp_tran.txt" --input vdn --output iout --from 3.5e-9 --to 5.4e-9 \
  --edge rise --half "$half_dn" --min-step 5e-5 > "$C/lat_dn.txt" || die "no dn latency"
awk -v s="$(fig "$C/lat_up.txt" step)" 'BEGIN{exit !(s > 0)}' || die "up lowers the current into vctl"
for k in up dn; do
  awk -v x="$(fig "$C/lat_$k.txt" latency_s)" 'BEGIN{exit !(x > 0 && x < 10e-9)}' ||
    die "the $k latency $(fig "$C/lat_$k.txt" latency_s) s lies outside 0 to 10 ns"
done
awk -v s="$(fig "$C/lat_dn.txt" step)" 'BEGIN{exit !(s < 0)}' || die "dn raises the current into vctl"
T=$RUNS/cp_trim
bm step --table "$T/cp_trim.txt" --signal "v(vctl)" --before 1e-9 1.9e-9 --after 18e-9 20e-9 \
  > "$T/dv_up.txt" || die "no vctl step for tup"
bm step --table "$T/cp_trim.txt" --signal "v(vctl)" --before 18e-9 20e-9 --after 40e-9 42e-9 \
  > "$T/dv_dn.txt" || die "no vctl step for tdn"
DVUP=$(fig "$T/dv_up.txt" step_v)
DVDN=$(awk -v x="$(fig "$T/dv_dn.txt" step_v)" 'BEGIN{printf "%.9e", -x}')
awk -v a="$DVUP" -v b="$DVDN" 'BEGIN{exit !(a > 0 && b > 0)}' ||
  die "a trim pulse moves vctl the wrong way (tup $DVUP V, tdn -($DVDN) V)"
{
  echo "# harx_cp at corner $SIGNOFF_CORNER, vctl at 1.2 V; currents and steps are magnitudes:"
  echo "# up and tup raise vctl, dn and tdn lower it. PD currents against the none state (its"
  echo "# offset $INONE A into vctl); latency: up's crossing at the pump's input to the current's"
  echo "# half point"
  echo "icp_up_a = $IUP"
  echo "icp_dn_a = $IDN"
  echo "itrim_up_a = $(fig "$C/cp_dc_figs.txt" itrim_up_a)"
  echo "itrim_dn_a = $(fig "$C/cp_dc_figs.txt" itrim_dn_a)"
  echo "trim_dv_up_v = $DVUP"
  echo "trim_dv_dn_v = $DVDN"
  echo "latency_s = $(fig "$C/lat_up.txt" latency_s)"
  echo "# latency_dn_s: dn's crossing at the pump's input to the current's half point"
  echo "latency_dn_s = $(fig "$C/lat_dn.txt" latency_s)"
  echo "# preset_v: the preset's target, the ring's reference vref (harx_ring_ref) with no load"
  echo "preset_v = $(fig "$C/preset.txt" vdd_v)"
  echo "# preset_ohm: pd_en = 0, preset = 1, vctl held at $(fig "$C/preset.txt" vctl_v) V (preset_v - 0.2 V) by a"
  echo "# source through 10 ohm: (preset_v - vctl) over the current into vctl, less that with the preset"
  echo "# off at the same source ($(fig "$C/preset.txt" preset_i_a) A): the switch and vref's own source"
  echo "# resistance together"
  echo "preset_ohm = $(fig "$C/preset.txt" preset_ohm)"
} > "$B/cp.txt"

# ---- cp_vctl.txt: the PD currents at vctl 0.8 to 1.6 V, the 1.2 V row against cp.txt's
for st in none up dn; do
  { echo "vh i(vh) v(vctl)"
    for lv in ${CPV_LEVELS//,/ }; do
      bm op --table "$C/cp_vctl_${st}_$lv.txt" --cols "i(vh),v(vctl)" > "$C/cp_vctl_op.txt" ||
        die "no operating point of the pump's $st state at vctl $lv V"
      echo "$lv $(fig "$C/cp_vctl_op.txt" "i(vh)") $(fig "$C/cp_vctl_op.txt" "v(vctl)")"
    done; } > "$C/cp_vctl_$st.txt"
done
bm cp-vctl --none "$C/cp_vctl_none.txt" --up "$C/cp_vctl_up.txt" --dn "$C/cp_vctl_dn.txt" \
  --col "i(vh)" --levels "$CPV_LEVELS" --out "$B/cp_vctl.txt" > "$C/cp_vctl_figs.txt" ||
  die "the charge pump's currents over vctl failed"
awk -v a="$(awk '$1 == 1.2 {print $2}' "$B/cp_vctl.txt")" -v b="$(awk '$1 == 1.2 {print $3}' "$B/cp_vctl.txt")" \
    -v u="$IUP" -v d="$IDN" 'BEGIN{ea = (a - u) / u; eb = (b - d) / d; if (ea < 0) ea = -ea;
    if (eb < 0) eb = -eb; exit !(a != "" && b != "" && ea < 0.01 && eb < 0.01)}' ||
  die "cp_vctl.txt's 1.2 V row does not give cp.txt's icp_up_a / icp_dn_a within 1 %"

# ---- lf.txt
bm lf --table "$RUNS/lf/lf_ac.txt" --yr yr --yi yi > "$RUNS/lf/lf_figs.txt" ||
  die "the loop filter's fit failed"
awk -v e="$(fig "$RUNS/lf/lf_figs.txt" fit_error)" 'BEGIN{exit !(e < 0.02)}' ||
  die "the loop filter is not R1 + C1 in parallel with C2 (fit error $(fig "$RUNS/lf/lf_figs.txt" fit_error))"
{
  echo "# harx_loop_filter at corner $SIGNOFF_CORNER, from its ac at 1.2 V"
  for k in r1_ohm c1_f c2_f; do echo "$k = $(fig "$RUNS/lf/lf_figs.txt" $k)"; done
} > "$B/lf.txt"

# ---- pulse.txt, pulse_info.txt
P=$RUNS/pulse
read -r LV0 LV1 <<< "$(awk -v t=$T0 'BEGIN{printf "%.6e %.6e", t + 0.5e-9, t + 3.0e-9}')"
bm pulse --table "$P/pulse_raw.txt" --signal vout --t0 $T0 --ui $UI --step 1e-12 \
  --level-from "$LV0" --level-to "$LV1" --after 6e-9 --out "$B/pulse.txt" \
  --info "$B/pulse_info.txt" > "$P/pulse_figs.txt" || die "the pulse response failed"

# ---- ctle.txt
bm ctle --table "$RUNS/ctle/ctle_ac.txt" --gain g1 > "$RUNS/ctle/ctle1.txt" ||
  die "the first CTLE's ac has no peak"
bm ctle --table "$RUNS/ctle/ctle_ac.txt" --gain g2 > "$RUNS/ctle/ctle2.txt" ||
  die "the second CTLE's ac has no peak"
{
  echo "# one harx_ctle (the first, from the pads, loaded by the second) at corner $SIGNOFF_CORNER"
  echo "boost_db = $(fig "$RUNS/ctle/ctle1.txt" boost_db)"
  echo "peak_hz = $(fig "$RUNS/ctle/ctle1.txt" peak_hz)"
} > "$B/ctle.txt"

# ---- jitter.txt
N=$RUNS/noise
bm op --table "$N/noise_op.txt" --cols "v(o_p),v(o_n),v(pp)" > "$N/op.txt" ||
  die "the stage's operating point is missing"
awk -v a="$(fig "$N/op.txt" "v(o_p)")" -v b="$(fig "$N/op.txt" "v(o_n)")" -v c="$(fig "$N/op.txt" "v(pp)")" \
  'BEGIN{d = a - b; e = a - c; if (d < 0) d = -d; if (e < 0) e = -e; exit !(d < 1e-3 && e < 2e-3)}' ||
  die "the stage is not at its crossing (outputs or inputs apart by 1 mV or more, see $N/op.txt)"
bm noise --print "$N/noise2.txt" --spectrum "$N/noise_spec.txt" --signal onoise_spectrum \
  --fmin 1e6 --fmax 20e9 --exclude "n.xrpp.nr1,n.xrpn.nr1,n.xrsp.nr1,n.xrsn.nr1" \
  > "$N/noise_figs.txt" || die "the stage's noise failed"
bm slope --table "$RUNS/push_0/ring.txt" --signal o1diff --from $TUNE_FROM --to $TUNE_T \
  > "$RUNS/push_0/slope.txt" || die "no slope of stage 1's output"
NOISE_V=$(fig "$N/noise_figs.txt" noise_v)
SLOPE=$(fig "$RUNS/push_0/slope.txt" slope_v_per_s)
{
  echo "# one harx_ring_stage at corner $SIGNOFF_CORNER, band $BAND, vfine $VFINE V: .noise of its"
  echo "# differential output over 1 MHz to 20 GHz without its inputs' source resistors"
  echo "# ($(fig "$N/noise_figs.txt" noise_total_v) V with them); slope of stage 1's output at its crossings in the ring"
  awk -v n="$NOISE_V" -v s="$SLOPE" -v f="$F0" 'BEGIN {
    printf "stage_delay_s = %.9e\n", 1 / (8 * f)
    printf "stage_jitter_s = %.9e\n", n / s
    printf "slope_v_per_s = %.9e\n", s
    printf "noise_v = %.9e\n", n
    printf "stages = 4\n" }'
} > "$B/jitter.txt"

# ---- pd.txt: I's falling crossing at the PD's clock pins to up's / dn's crossing of 0 at the
# pump's input pins, for the up pulse's rise (cycle PD_KUP) and fall (the next cycle) and the dn
# pulse's (cycle PD_KDN); each window holds one I fall, from the source's fall on for 200 ps
Q=$RUNS/pd
[ -s "$Q/pd.txt" ] || die "the PD run wrote nothing"
pd_win() {  # cycle: the window from I's source falling in that cycle
  awk -v t=$PD_T1 -v k="$1" 'BEGIN{a = t + k * 200e-12 + 100e-12; printf "%.6e %.6e", a, a + 200e-12}'
}
pd_one() {  # name cycle output edge
  local a b; read -r a b <<< "$(pd_win "$2")"
  bm delay --table "$Q/pd.txt" --input ckdiff --input-edge fall --output "$3" --output-edge "$4" \
    --from "$a" --to "$b" > "$Q/$1.txt" || die "no PD delay for $1 (see $Q/deck.log)"
  awk -v x="$(fig "$Q/$1.txt" delay_s)" 'BEGIN{exit !(x > 0 && x < 100e-12)}' ||
    die "the PD delay $1 is $(fig "$Q/$1.txt" delay_s) s: not after I's fall within half a period"
}
pd_one up_rise $PD_KUP vup rise
pd_one up_fall $((PD_KUP + 1)) vup fall
pd_one dn_rise $PD_KDN vdn rise
pd_one dn_fall $((PD_KDN + 1)) vdn fall
# the other output stays low through each pulse: up is not dn
read -r a _ <<< "$(pd_win $PD_KUP)"; read -r _ b <<< "$(pd_win $((PD_KUP + 1)))"
bm level --table "$Q/pd.txt" --signal vdn --from "$a" --to "$b" > "$Q/dn_during_up.txt" || die "no dn level"
read -r a _ <<< "$(pd_win $PD_KDN)"; read -r _ b <<< "$(pd_win $((PD_KDN + 1)))"
bm level --table "$Q/pd.txt" --signal vup --from "$a" --to "$b" > "$Q/up_during_dn.txt" || die "no up level"
awk -v a="$(fig "$Q/dn_during_up.txt" max_v)" -v b="$(fig "$Q/up_during_dn.txt" max_v)" \
  'BEGIN{exit !(a < 0 && b < 0)}' || die "dn rises with the up pulse or up with the dn pulse (see $Q)"
{
  echo "# harx_alexander_pd at corner $SIGNOFF_CORNER, clocked through two harx_cml_buf, loaded by harx_cp's"
  echo "# input followers and two harx_demux12: I's falling crossing (ci_p - ci_n through 0 at the PD's"
  echo "# clock pins) to the up / dn crossing of 0 at the pump's input pins; pd_delay_s is the mean of"
  echo "# the four edges (up and dn, rising and falling), each positive"
  awk -v a="$(fig "$Q/up_rise.txt" delay_s)" -v b="$(fig "$Q/up_fall.txt" delay_s)" \
      -v c="$(fig "$Q/dn_rise.txt" delay_s)" -v d="$(fig "$Q/dn_fall.txt" delay_s)" 'BEGIN {
    printf "pd_delay_s = %.9e\n", (a + b + c + d) / 4
    printf "pd_delay_up_s = %.9e\npd_delay_dn_s = %.9e\n", (a + b) / 2, (c + d) / 2 }'
} > "$B/pd.txt"

# ---- iq.txt: the run at the pick and the corner's rails (push_0)
bm iq --table "$RUNS/push_0/ring.txt" --i ckdiff --q qdiff --from $TUNE_FROM --to $TUNE_T \
  > "$RUNS/push_0/iq.txt" || die "no I/Q phase in the run at the pick"
awk -v e="$(fig "$RUNS/push_0/iq.txt" iq_error_deg)" -v a="$(fig "$RUNS/push_0/iq.txt" duty_i)" \
    -v b="$(fig "$RUNS/push_0/iq.txt" duty_q)" 'BEGIN{exit !(e > -45 && e < 45 && a > 0.25 && a < 0.75 && b > 0.25 && b < 0.75)}' ||
  die "the ring's I/Q is not in quadrature (error $(fig "$RUNS/push_0/iq.txt" iq_error_deg) deg) or a duty is off"
{
  echo "# harx_ring with its lane loads at corner $SIGNOFF_CORNER, band $BAND, vfine $VFINE V, the corner's rails:"
  echo "# I = ci_p - ci_n, Q = cq_p - cq_n over $TUNE_FROM to $TUNE_T s after the release; iq_error_deg: Q's"
  echo "# rising crossing after I's less a quarter period, in degrees (+: Q late); duty: time above 0"
  echo "iq_error_deg = $(fig "$RUNS/push_0/iq.txt" iq_error_deg)"
  echo "duty_i = $(fig "$RUNS/push_0/iq.txt" duty_i)"
  echo "duty_q = $(fig "$RUNS/push_0/iq.txt" duty_q)"
} > "$B/iq.txt"

# ---- every file and key of docs/model-inputs.md is there
for f in tuning.txt $([ "$FIGURES" = all ] && echo pushing.txt) ripple.txt cp.txt cp_vctl.txt lf.txt \
         pulse.txt pulse_info.txt ctle.txt jitter.txt pd.txt iq.txt; do
  [ -s "$B/$f" ] || die "$B/$f is missing"
done
need() {  # file key...
  local f=$1 k; shift
  for k in "$@"; do fig "$B/$f" "$k" > /dev/null; done
}
[ "$FIGURES" = lane ] || need pushing.txt band vfine dfdvcc_hz_per_v dfdvdd_hz_per_v
need ripple.txt band vfine ripple_hz_per_v ripple_phase_deg die_per_source die_phase_deg
need cp.txt icp_up_a icp_dn_a itrim_up_a itrim_dn_a trim_dv_up_v trim_dv_dn_v latency_s latency_dn_s \
  preset_ohm preset_v
need lf.txt r1_ohm c1_f c2_f
need pulse_info.txt v_low ui_s
need ctle.txt boost_db peak_hz
need jitter.txt stage_delay_s stage_jitter_s slope_v_per_s noise_v stages
[ "$(head -1 "$B/tuning.txt")" = "band vfine f_hz swing_v" ] || die "tuning.txt's header is wrong"
[ "$(head -1 "$B/pulse.txt")" = "time v" ] || die "pulse.txt's header is wrong"
[ "$(head -1 "$B/cp_vctl.txt")" = "vctl icp_up icp_dn" ] || die "cp_vctl.txt's header is wrong"
[ "$(wc -l < "$B/cp_vctl.txt")" -eq 6 ] || die "cp_vctl.txt has not five rows"
need pd.txt pd_delay_s
need iq.txt iq_error_deg duty_i duty_q

# =============================================================================================
# Print the block figures
# =============================================================================================
awk 'NR > 1 {printf "tune_b%s_v%s_ghz = %.6f\n", $1, $2, $3 / 1e9}' "$B/tuning.txt"
awk 'NR > 1 {if (NR == 2 || $4 < lo) lo = $4; if (NR == 2 || $4 > hi) hi = $4}
     END {printf "tune_swing_min_mv = %.2f\ntune_swing_max_mv = %.2f\n", lo * 1e3, hi * 1e3}' "$B/tuning.txt"
echo "tune_band = $BAND"
echo "tune_vfine_v = $VFINE"
echo "tune_band_reaches_5ghz = $REACHED"
echo "push_f_ghz = $(awk -v f="$F0" 'BEGIN{printf "%.6f", f / 1e9}')"
[ "$FIGURES" = lane ] || awk -v a="$DFDVCC" -v b="$DFDVDD" -v r="$RES" -v dc=$DVCC -v dd=$DVDD 'BEGIN {
  printf "push_dfdvcc_mhz_per_v = %.4f\n", a / 1e6
  printf "push_dfdvdd_mhz_per_v = %.4f\n", b / 1e6
  printf "push_res_vcc_mhz_per_v = %.4f\n", r * sqrt(2) / (2 * dc) / 1e6
  printf "push_res_vdd_mhz_per_v = %.4f\n", r * sqrt(2) / (2 * dd) / 1e6 }'
awk -v a="$(fig "$RIPA/ripple.txt" ripple_hz_per_v)" -v p="$(fig "$RIPA/ripple.txt" ripple_phase_deg)" \
  -v v="$(fig "$RIPA/ripple.txt" vcc_amp_v)" -v s="$(fig "$RIPA/ripple.txt" source_amp_v)" \
  -v g="$(fig "$RIPA/ripple.txt" die_phase_deg)" -v f="$(fig "$RIPA/ripple.txt" f_mean_hz)" \
  -v r="$(fig "$RIPA/ripple.txt" f_resid_rms_hz)" -v n="$(fig "$RIPA/ripple.txt" periods)" 'BEGIN {
  printf "pushing_ripple_mhz_per_v = %.4f\npushing_ripple_phase_deg = %.2f\n", a / 1e6, p
  printf "ripple_vcc_die_mv = %.4f\nripple_vcc_board_mv = %.4f\nripple_die_phase_deg = %.2f\n", v * 1e3, s * 1e3, g
  printf "ripple_f_mean_ghz = %.6f\nripple_f_dev_mhz = %.4f\nripple_f_resid_mhz = %.4f\nripple_periods = %d\n", f / 1e9, a * v / 1e6, r / 1e6, n }'
awk -v a="$IUP" -v b="$IDN" -v c="$(fig "$B/cp.txt" itrim_up_a)" -v d="$(fig "$B/cp.txt" itrim_dn_a)" \
  -v e="$DVUP" -v f="$DVDN" -v g="$(fig "$B/cp.txt" latency_s)" -v h="$(fig "$C/lat_dn.txt" latency_s)" \
  -v i="$INONE" 'BEGIN {
  printf "icp_up_ua = %.3f\nicp_dn_ua = %.3f\nitrim_up_ua = %.4f\nitrim_dn_ua = %.4f\n", a*1e6, b*1e6, c*1e6, d*1e6
  printf "trim_dv_up_mv = %.4f\ntrim_dv_dn_mv = %.4f\n", e*1e3, f*1e3
  printf "cp_latency_ps = %.2f\ncp_latency_dn_ps = %.2f\ncp_i_none_ua = %.4f\n", g*1e12, h*1e12, i*1e6 }'
awk -v r="$(fig "$B/lf.txt" r1_ohm)" -v a="$(fig "$B/lf.txt" c1_f)" -v b="$(fig "$B/lf.txt" c2_f)" 'BEGIN {
  printf "r1_ohm = %.3f\nc1_pf = %.4f\nc2_pf = %.5f\n", r, a*1e12, b*1e12 }'
awk -v l="$(fig "$P/pulse_figs.txt" v_low)" -v p="$(fig "$P/pulse_figs.txt" peak_v)" \
  -v t="$(fig "$P/pulse_figs.txt" peak_s)" -v e="$(fig "$P/pulse_figs.txt" tail_v)" \
  -v r="$(fig "$P/pulse_figs.txt" sum_ripple)" -v q="$(fig "$P/pulse_figs.txt" sum_to_dc)" 'BEGIN {
  printf "pulse_v_low_mv = %.3f\npulse_peak_mv = %.3f\npulse_peak_ns = %.4f\npulse_tail_mv = %.4f\n", l*1e3, p*1e3, t*1e9, e*1e3
  printf "pulse_sum_ripple_pct = %.3f\npulse_sum_to_dc = %.4f\n", r*100, q }'
awk -v b="$(fig "$B/ctle.txt" boost_db)" -v f="$(fig "$B/ctle.txt" peak_hz)" \
  -v b2="$(fig "$RUNS/ctle/ctle2.txt" boost_db)" -v f2="$(fig "$RUNS/ctle/ctle2.txt" peak_hz)" 'BEGIN {
  printf "ctle_ac_boost_db = %.4f\nctle_peak_ghz = %.4f\nctle2_boost_db = %.4f\nctle2_peak_ghz = %.4f\n", b, f/1e9, b2, f2/1e9 }'
awk -v d="$(fig "$B/jitter.txt" stage_delay_s)" -v j="$(fig "$B/jitter.txt" stage_jitter_s)" \
  -v n="$NOISE_V" -v t="$(fig "$N/noise_figs.txt" noise_total_v)" -v s="$SLOPE" 'BEGIN {
  printf "stage_delay_ps = %.4f\nstage_jitter_fs = %.3f\nstage_noise_uv = %.3f\nstage_noise_with_inputs_uv = %.3f\nstage_slope_v_per_ns = %.4f\n", d*1e12, j*1e15, n*1e6, t*1e6, s*1e-9 }'
echo "cp_preset_ohm = $(fig "$B/cp.txt" preset_ohm)"
echo "cp_preset_v = $(fig "$B/cp.txt" preset_v)"
awk 'NR > 1 {printf "cp_vctl_icp_up_ua_v%s = %.3f\ncp_vctl_icp_dn_ua_v%s = %.3f\n", $1, $2 * 1e6, $1, $3 * 1e6}' "$B/cp_vctl.txt"
awk -v a="$(fig "$B/pd.txt" pd_delay_s)" -v b="$(fig "$B/pd.txt" pd_delay_up_s)" -v c="$(fig "$B/pd.txt" pd_delay_dn_s)" 'BEGIN {
  printf "pd_delay_s = %.6e\npd_delay_up_s = %.6e\npd_delay_dn_s = %.6e\n", a, b, c }'
for k in up_rise up_fall dn_rise dn_fall; do
  awk -v k=$k -v x="$(fig "$Q/$k.txt" delay_s)" 'BEGIN{printf "pd_delay_%s_ps = %.3f\n", k, x * 1e12}'
done
for k in iq_error_deg duty_i duty_q; do echo "$k = $(fig "$B/iq.txt" $k)"; done
# the cost: every run's CPU, the wall time so far
awk '{u += $1 + $2} END {printf "block_cpu_s = %.1f\n", u}' "$RUNS"/*/cpu.txt
echo "block_runs = $NDONE"
# the ring runs (their decks under KLU) that KLU served, and those that ran again under Sparse
# after their KLU run failed or its log failed a check (benches/lib/ngspice_run.sh's records)
n_klu=0; n_sp=0
for f in "$RUNS"/*/deck_solver.txt; do
  case $(cat "$f") in klu) n_klu=$((n_klu + 1)) ;; "sparse after klu:"*) n_sp=$((n_sp + 1)) ;; sparse) ;; *) die "unread $f" ;; esac
done
N_RING=$((11 + ${#PUSH_RUNS[@]}))   # 8 tuning runs, rip_a, rip_b, push_0 and the pushing runs
[ $((n_klu + n_sp)) -eq $N_RING ] || die "$((n_klu + n_sp)) ring runs name their solver, not $N_RING"
echo "ring_runs_klu = $n_klu"
echo "ring_runs_sparse = $n_sp"
echo "block_wall_s = $((SECONDS - T_START))"

# =============================================================================================
# The link model
# =============================================================================================
[ -x "$MODEL" ] || die "$MODEL is missing: run make tools (the block runs are done, the model is not run)"
for v in SIGNOFF_OFFSET_PPM SIGNOFF_RJ_PS SIGNOFF_SJ_HZ SIGNOFF_RIPPLE_VPP SIGNOFF_RIPPLE_STRETCH_VPP SIGNOFF_RIPPLE_HZ; do
  [ -n "${!v:-}" ] || die "$v is not set (signoff sets it)"
done
SEED=${SIGNOFF_SEED:-1}
[ -n "$SEED" ] || SEED=1
"$MODEL" --blocks "$B" --vdd "$VDD" --offset-ppm "$SIGNOFF_OFFSET_PPM" --rj-ps "$SIGNOFF_RJ_PS" \
  --sj-hz "$SIGNOFF_SJ_HZ" --ripple-vpp "$SIGNOFF_RIPPLE_VPP" --ripple-hz "$SIGNOFF_RIPPLE_HZ" \
  --ripple-stretch-vpp "$SIGNOFF_RIPPLE_STRETCH_VPP" --seed "$SEED" --figures "$FIGURES" \
  > "$W/model_out.txt" 2> "$W/model_err.txt" ||
  { cat "$W/model_err.txt" >&2; die "harx-model failed (see $W/model_err.txt)"; }
cat "$W/model_out.txt"
