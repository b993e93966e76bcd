#!/usr/bin/env bash
# lane: the harx receiver lane on transistors at the corner that signoff sets.
#
# A command bench of signoff/harx.toml (cell = every leaf block). It includes $SIGNOFF_HEADER
# (models, temperature, vdd and the corner's parameters) and $SIGNOFF_NETLIST (the leaf cells)
# in its own decks, works in $SIGNOFF_DIR, and:
#   1. runs the model bench's script (benches/model/model.sh: the block runs at this corner and
#      the link model with the Verilated logic), whose training from reset gives the band and
#      the loop filter's voltage at the hand-over: the lane starts from them;
#   2. writes the far-end driver's PRBS7 (seeded PWL, real edges);
#   3. runs the whole lane deck (driver, channel, package with the 2.5 V ripple, pads, two
#      CTLEs, the CDR with its loop closed from that start, both 1:2 levels, the eight
#      CML-to-CMOS converters, one stream through its 1:4 stage, seven 1:4 inputs as loads).
#      The transistor lane's transient runs under KLU (`.option klu`), which costs about a
#      third less an iteration than ngspice's default Sparse solver on this matrix; KLU's own
#      operating point of this deck fails, so it starts from Sparse's: first the same deck
#      under Sparse with a 100 ps transient (lane_op.sp), whose first point is the operating
#      point with the deck's .ic, written as an ascii raw file with its expanded netlist;
#      from them lane_ic.inc holds every circuit node at that point but the nodes that only
#      r3_cmc resistors touch (KLU cannot hold them), every node of an inductor, a voltage
#      source or a transmission line (their branch currents would be lost) and the HBTs'
#      substrate and thermal nodes (each held node costs every Newton iteration a pass over
#      the node list), about 958 nodes with the deck's own .ic; the lane deck then runs
#      under KLU with that include (docs/notes/lane-runtime-klu-start.md), its operating
#      point by dynamic gmin stepping from the start (`.option noopiter`: a failed first Newton
#      attempt sent ss's into 1,500 iterations and more, about 514 CPU s, against 157
#      iterations and 62 s without it; docs/notes/ci-cost-without-store.md). The behavioural
#      lane (its B and E sources are not what that start reads) runs under Sparse as before.
#      KLU left this bench once (commit c7c55f8) because the lane stopped with "timestep too
#      small" whenever its step sequence moved (a self-heated HBT's temperature turning NaN in
#      a Newton iterate); every HBT of the cells now sits at a static rise (selft=0 with its
#      measured dtemp, docs/notes/hbt-static-rise.md) and KLU is back. Measured cost of the
#      transistor lane (both decks' CPU over the 680 bits the deck carries,
#      lane_cpu_s_per_bit): docs/notes/lane-perturb-results.md (the perturbed lanes' table);
#      before the static rise, 1.59 s/bit at tt and 1.63 at ff under KLU, 2.2 to 2.7 under
#      Sparse (docs/notes/lane-runtime.md);
#   4. measures, with build/cmake/bin/harx-meas, over the compared window after the settle:
#      errors and bits across the eight 1.25 Gb/s streams, word_errors and word_bits at the
#      carried stream's 1:4 outputs, the eye at the sampler input (second CTLE's output),
#      the energy a bit, the least HBT Vce margin below BVCEO, the recovered clock's wander,
#      and the model's eye width against the lane's (eye_width_error_pct).
# Every figure comes from simulations made in this run, at this corner. Any failed simulation
# or measurement exits non-zero, and so do a missing or empty operating-point file and a node
# that the start cannot read. Every ngspice run goes through benches/lib/ngspice_run.sh: where
# the lane deck's KLU run fails or its log fails a check (KLU's "cannot create a new element"
# among them: a held node without a diagonal element, after which ngspice runs no transient
# and still exits 0), its Sparse copy runs from the same start and must pass every check.
#
# Usage: lane.sh [transistors|behavioural]. signoff/harx.toml calls it with no argument: the
# transistor cells. `behavioural` (benches/behavioural/behavioural.toml only) puts the leaf
# blocks of benches/behavioural/harx_behavioural.sp in place of the cells and prints no HBT
# stress figure; such a run debugs the bench and never feeds a row. Nothing is read from the
# environment but what signoff sets.
set -euo pipefail

ROOT=$(pwd)
MEAS=$ROOT/build/cmake/bin/harx-meas
for v in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VCC SIGNOFF_VDD; do
  [ -n "${!v:-}" ] || { echo "lane: $v is not set (signoff sets it)" >&2; exit 1; }
done
[ -x "$MEAS" ] || { echo "lane: $MEAS is missing: run make tools" >&2; exit 1; }
command -v ngspice >/dev/null || { echo "lane: ngspice is not installed" >&2; exit 1; }
[ $# -le 1 ] || { echo "lane: usage: lane.sh [transistors|behavioural]" >&2; exit 2; }
MODELS=${1:-transistors}
BEHAVIOURAL=""
if [ "$MODELS" = behavioural ]; then
  BEHAVIOURAL=$ROOT/benches/behavioural/harx_behavioural.sp   # never feeds a row
elif [ "$MODELS" != transistors ]; then
  echo "lane: the argument must be transistors or behavioural, not '$MODELS'" >&2; exit 2
fi
W=$SIGNOFF_DIR
mkdir -p "$W"
cd "$W"

# ---- The lane's counts (bits, never seconds)
UI=100e-12            # 10 Gb/s
T0=0.5e-9             # the first bit leaves the driver here; the line idles before it
SETTLE_BITS=120       # bits through the sampler before the compared window (at least 100)
# The sequencer's start, as the logic hands over (bench CMOS drivers, 1 kohm, 50 ps edges): at
# the operating point the ring is held (ring_en low), the loop is off, the CMOS dividers and 1:4
# stages are in reset, and the preset is off (low): the loop filter holds the trimmed voltage
# (the deck's .ic), as at the logic's hand-over, where preset fell before the first trim pulse
# (harx_cp's header). At T_GO the ring runs and the loop closes from the loop filter's start
# code; at T_RST, once the CML dividers run, the CMOS dividers and the 1:4 stages leave reset.
# The preset was high at the operating point until the CI run of 45779a3: against the .ic's
# vctl its switch pulled harx_ring_ref's output up by 24 mV at ss, vb (behind its capacitor,
# about 120 ns) started 14.5 mV high, and the ring ran slow for the whole lane; the ss lane's
# clock wandered past half a UI (docs/notes/lane-ss-clock-wander-reference-filter.md).
T_GO=0.1e-9
T_RST=1.5e-9
T_GO_E=0.15e-9        # T_GO and T_RST plus the drivers' 50 ps edges
T_RST_E=1.55e-9
CMP_EDGES=63          # 1.25 GHz clock edges compared: 8 x 63 = 504 bits across the streams
CH_DELAY=3.4e-9       # the channel's delay (channel/harx_channel.sp), to count the settle from
PIPE=1.6e-9           # sampler to the 1.25 Gb/s streams, an estimate from the blocks' benches
                      # (PD about 20 ps after I falls, then up to 0.4 + 0.8 ns in the two 1:2
                      # levels, converter 0.15 ns): about 1.2 ns, taken as 1.6 ns so that the
                      # settle counted at the sampler is never shorter than SETTLE_BITS
SEED=${SIGNOFF_SEED:-1}
[ -n "$SEED" ] || SEED=1
PRBS_SEED=$(( (SEED % 127) + 1 ))     # the PRBS7 register's start, from the run's seed
T_CMP0=$(awk -v t0=$T0 -v d=$CH_DELAY -v p=$PIPE -v n=$SETTLE_BITS -v ui=$UI \
  'BEGIN{printf "%.6e", t0+d+p+n*ui}')
T_CMP1=$(awk -v a=$T_CMP0 -v n=$CMP_EDGES 'BEGIN{printf "%.6e", a+n*800e-12}')
T_END=$(awk -v a=$T_CMP1 'BEGIN{printf "%.6e", a+0.4e-9}')
T_MID=$(awk -v a=$T_CMP0 -v b=$T_CMP1 'BEGIN{printf "%.6e", (a+b)/2}')
NBITS=$(awk -v te=$T_END -v t0=$T0 -v ui=$UI 'BEGIN{printf "%d", (te-t0)/ui + 2}')

# ---- ngspice runs: benches/lib/ngspice_run.sh writes the run folder's .spiceinit (one thread,
# the kit's compiled models), runs each deck and checks its log: a failed run, an error in the
# log (KLU's "cannot create a new element" among them: a held node without a diagonal element,
# after which ngspice runs no analysis and still exits 0), a singular matrix that dynamic gmin
# stepping did not resolve (benches/lib/ngspice_singular_check.awk, which also says how it
# reads the log's stdout lines; docs/notes/lane-ff-log-check.md), an analysis that did not
# finish or a missing table fails the run. The lane deck under KLU falls back to its Sparse
# copy where its KLU run fails or its log fails a check (section 3c).
source "$ROOT/benches/lib/ngspice_run.sh"
OSDI=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi

band_bits() {  # band -> "b0 b1 b2" in volts at vdd
  local b=$1
  echo "$(( b & 1 )) $(( (b >> 1) & 1 )) $(( (b >> 2) & 1 ))" |
    awk -v vdd="$SIGNOFF_VDD" '{printf "%g %g %g", $1*vdd, $2*vdd, $3*vdd}'
}

PARENTS=(circuits/top/harx_cml_dff.sp circuits/top/harx_cml_div2.sp circuits/top/harx_demux12.sp
         circuits/top/harx_alexander_pd.sp circuits/top/harx_cdr.sp circuits/top/harx_rx_front.sp)
# harx_ring is a cell (drawn): its extraction comes in $SIGNOFF_NETLIST (its schematic under
# --schematic).
includes() {
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  [ -z "$BEHAVIOURAL" ] || echo ".include $BEHAVIOURAL"
  for p in "${PARENTS[@]}"; do echo ".include $ROOT/$p"; done
}

# =============================================================================================
# 1. The model bench first (benches/model/model.sh lane, the script of the bench `model`): the
#    block runs at this corner, then the link model with the Verilated logic, which trains the
#    ring from reset and hands over at a band and a loop-filter voltage. The lane starts there.
#    With `lane` the script runs no pushing runs (the four of vcc and vdd +- their steps, about
#    240 CPU s at tt: the rows pushing and pushing_vdd, which are the bench `model`'s, and which
#    neither the training nor the eye reads) and the link model makes only what the lane reads
#    (harx-model --figures lane: the training from start band 3 and the eye, by the same code as
#    its whole run; the other start bands and the jitter tolerance's searches, 2 to 3 minutes at
#    the end of this phase, are the bench `model`'s).
#    The script makes its block runs and its model run here, in the lane's own run folder
#    ($SIGNOFF_DIR/blocks, model_runs/): the bench `model` at the same corner makes its own,
#    and neither reads the other's (benches share no results and write no cache).
#    It runs at nice 19: in a whole signoff run the bench `model` (bound 40 minutes) and this
#    phase (the lane's bound is 100 minutes, most of it the one transient after it) make the
#    same runs side by side, and the bench `model` takes the CPU first; nothing but the order
#    of CPU sharing changes (docs/notes/ci-bench-schedule.md). At nice 19 this phase's runs
#    wait for the model benches' almost wholly instead of time-sharing the cores with them:
#    eight ngspice runs beside eight at nice 19 cost 8.5 % more CPU seconds each than one run
#    alone, 18 at one priority 47 % more (docs/notes/ci-cost-ring-runs.md).
# =============================================================================================
nice -n 19 bash "$ROOT/benches/model/model.sh" lane | tee model_figures.txt
BAND=$(awk '$1=="handover_band"{print $3}' model_figures.txt)
VFINE=$(awk '$1=="handover_vctl_v"{print $3}' model_figures.txt)
MODEL_EYE=$(awk '$1=="model_eye_width_ui"{print $3}' model_figures.txt)
[ -n "$BAND" ] && [ -n "$VFINE" ] && [ -n "$MODEL_EYE" ] ||
  { echo "lane: the model gave no hand-over band, fine voltage or eye width" >&2; exit 1; }
case "$BAND" in [0-7]) ;; *) echo "lane: the model's hand-over band '$BAND' is not 0..7" >&2; exit 1;; esac

# =============================================================================================
# 2. The far-end driver: PRBS7, 800 mVppd into a matched load (1.6 Vpp open circuit), 50 ohm
#    a side, 20-80% edges of 25 ps: a transmitter's last stage driving its pad and package has
#    about a quarter unit interval; a sharper edge would make the channel's and the CTLE's job
#    easier than the link's.
# =============================================================================================
"$MEAS" prbs7 --bits "$NBITS" --seed "$PRBS_SEED" --ui $UI --t0 $T0 --rise 25e-12 --vod 1.6 \
  --vcm 2.1 --hold 0 --out drv.sp --bits-out sent.txt > prbs.txt

# =============================================================================================
# 3. The lane deck
# =============================================================================================
read -r B0 B1 B2 <<< "$(band_bits "$BAND")"
lane_netlist() {  # the lane's circuit, its options and its one .ic (both decks below)
  echo "* harx lane, corner $SIGNOFF_CORNER: driver, channel, package, every data-path block"
  includes
  cat <<EOF
.include $ROOT/channel/harx_channel.sp
.include $ROOT/benches/lib/harx_package.sp
.include $ROOT/benches/lane/harx_demux14_input.sp
.param t_ripple0 = $T_MID
.include $ROOT/benches/lib/harx_supplies.sp
Xpkg vcc_b vdd_b vss_b vcc vdd vss harx_package
* ---- the far-end driver and the channel
.include drv.sp
Rdrv_p drv_p ch_ip 50
Rdrv_n drv_n ch_in 50
Xch ch_ip ch_in ch_op ch_on 0 harx_channel
* ammeters at the pads (the termination's share of the supply power is printed beside the total)
Vam_p ch_op pad_p DC 0
Vam_n ch_on pad_n DC 0
* ---- the slice from the pads to the eight CMOS streams
Xfront pad_p pad_n b0 b1 b2 pd_en tup tdn ring_en preset div_rst_n vctl s0 s1 s2 s3 s4 s5 s6 s7
+      ckc ck2 ck4 fdiv vcc vdd vss harx_rx_front
* ---- stream 0 through its 1:4 stage (its own vdd branch, for its power); the other seven
* streams and the clocks carry the input load of seven 1:4 stages (benches/lane/
* harx_demux14_input.sp: harx_demux14_load7, calibrated against seven full inputs)
Vam14 vdd vdd14 DC 0
Xw0 s0 ck2 ck4 div_rst_n w0 w1 w2 w3 vdd14 vss harx_demux14
Xl7 s1 s2 s3 s4 s5 s6 s7 ck2 ck4 div_rst_n vdd vss harx_demux14_load7
* ---- the sequencer's levels through a CMOS driver's 1 kohm: band from the start code, no trim;
* ring_en, pd_en and div_rst_n step as the logic hands over (T_GO, T_RST above); preset is low
Vb0 b0s 0 DC $B0
Vb1 b1s 0 DC $B1
Vb2 b2s 0 DC $B2
Vtup tus 0 DC 0
Vtdn tds 0 DC 0
Vren ren_s 0 PWL(0 0 $T_GO 0 $T_GO_E {vdd})
Vpre pre_s 0 DC 0
Vpden pds 0 PWL(0 0 $T_GO 0 $T_GO_E {vdd})
Vrst rst_s 0 PWL(0 0 $T_RST 0 $T_RST_E {vdd})
Rb0 b0s b0 1k
Rb1 b1s b1 1k
Rb2 b2s b2 1k
Rtup tus tup 1k
Rtdn tds tdn 1k
Rren ren_s ring_en 1k
Rpre pre_s preset 1k
Rpden pds pd_en 1k
Rrst rst_s div_rst_n 1k
.option reltol=1e-4
* ---- the loop filter's start code: the picked fine voltage on both of its capacitors. This is
* the deck's one .ic: with the ring held, vctl held here (the preset is off, and the filter has
* no other DC path) and the CMOS stages in reset, every other node has one DC solution.
.ic v(vctl)=$VFINE v(xfront.xcdr.xlf.m)=$VFINE
EOF
}

KLU=""
if [ "$MODELS" = transistors ]; then
  KLU=1
  # ---- 3a. Sparse's operating point: the deck with a 100 ps transient at the lane's step
  # settings (tran 1p ... 5p: a first step of 0.1 ps, as the lane's; a 2 fs transient, whose
  # first step is 2e-18 s, failed its first time point at ss, docs/notes/lane-op-run-first-step.md)
  # and no more is read of it than its first point, the
  # operating point with the deck's .ic. The raw file is ascii (16 significant digits); the
  # expanded listing names every element's nodes (ngspice warns "output of command 'listing'
  # will be truncated" for each card longer than 4 kB, model cards and the driver's PWL:
  # the nodes come first on each line and are all there).
  rm -f lane_op.raw lane_op.lst lane_ic.inc
  {
    lane_netlist
    echo ".control"
    echo "set filetype=ascii"
    echo "tran 1p 100p 0 5p"
    echo "rusage everything"
    echo "write lane_op.raw"
    echo "listing e > lane_op.lst"
    echo "quit"
    echo ".endc"
    echo ".end"
  } > lane_op.sp
  # (no KLU in this deck: the runner requires Sparse in its log)
  ngspice_run --name lane --osdi "$OSDI" --output lane_op.raw --output lane_op.lst "$W" lane_op.sp lane_op.log ||
    exit 1
  for f in lane_op.raw lane_op.lst; do
    [ -s "$f" ] || { echo "lane: the operating-point run wrote no $f (or an empty one; see $W/lane_op.log)" >&2; exit 1; }
  done
  # ---- 3b. lane_ic.inc: .ic at that point on every circuit node but (1) the nodes that only
  # r3_cmc resistors touch (the ring stages' sf, the resistors' thermal nodes dt: no diagonal
  # element in KLU's matrix), (2) every node of an inductor, a voltage source or a transmission
  # line (held at both ends, a branch's current would go to the holding conductances: the
  # operating point solves them), (3) the 4th and 5th nodes of each VBIC element (substrate
  # and thermal: each held node costs each Newton iteration a pass over the node list), and
  # the deck's own .ic nodes (kept as the deck sets them). Any card, node or value that it
  # cannot read fails the run.
  awk -v out=lane_ic.inc -v dig="[0-9][0-9][0-9][0-9][0-9][0-9][0-9][0-9][0-9][0-9][0-9][0-9][0-9][0-9][0-9]" '
    function fail(msg) { print "lane: lane_ic: " msg > "/dev/stderr"; bad = 1; exit 1 }
    FNR == 1 { file++ }
    file == 1 {                                   # the expanded listing
      line = tolower($0)
      if (line ~ /^[ \t]*(\*.*)?$/) next           # the title, blank lines
      if (!sub(/^ *[0-9]+ : /, "", line)) fail("listing line " FNR " is not a numbered card: " substr($0, 1, 80))
      n = split(line, f, /[ \t]+/)
      if (f[1] == ".model") {
        if (n < 3) fail("listing line " FNR ": a .model card without a type")
        mtype[f[2]] = f[3]
        if (f[3] == "npn" || f[3] == "pnp")
          for (i = 4; i <= n; i++) if (f[i] ~ /^level=(4|9)$/) vbic[f[2]] = 1
        next
      }
      if (f[1] == ".ic") {                        # the deck own .ic
        for (i = 2; i <= n; i++) {
          if (f[i] !~ /^v\([^()=]+\)=/) fail("listing line " FNR ": an .ic term not read: " f[i])
          s = f[i]; sub(/^v\(/, "", s); sub(/\)=.*$/, "", s); own[s] = 1
        }
        next
      }
      if (f[1] ~ /^\./) next                      # .option, .end: no nodes
      ne++; card[ne] = line; where[ne] = FNR
      next
    }
    file == 2 && !invals {                        # the raw file: its header
      if ($1 == "Flags:" && $2 != "real") fail("the raw file is not real (" $2 ")")
      if ($1 " " $2 == "No. Variables:") nvar = $3 + 0
      if ($1 " " $2 == "No. Points:") npts = $3 + 0
      if ($1 == "Variables:") { invars = 1; next }
      if ($1 == "Values:") { invars = 0; invals = 1; k = 0; next }
      if (invars) { vname[$1] = $2; vtype[$1] = $3 }
      next
    }
    file == 2 && invals {                         # its first point, the operating point
      if (k >= nvar) exit 0
      v = (k == 0) ? $2 : $1
      if (k == 0 && ($1 != "0" || v + 0 != 0)) fail("the raw file first point is not at time 0")
      if (v !~ ("^[-+]?[0-9][.]" dig "e[-+][0-9]+$")) fail("raw value " k " not read (16 digits): " $0)
      if (vtype[k] == "voltage") {
        s = tolower(vname[k])
        if (s !~ /^v\(.+\)$/) fail("raw variable " k " not read: " vname[k])
        val[substr(s, 3, length(s) - 3)] = v
      }
      k++
      next
    }
    function touch(nd, r3) {
      if (nd == "" || nd ~ /[=(),]/) fail("listing line " where[e] ": node \"" nd "\" not read in " substr(card[e], 1, 120))
      if (nd == "0" || nd == "gnd") return
      node[nd] = 1
      if (!r3) other[nd] = 1
    }
    END {
      if (bad) exit 1
      if (file < 2) fail("the raw file is missing or empty")
      if (nvar < 2 || npts < 1 || k < nvar) fail("the raw file holds no whole first point (" k + 0 " of " nvar " values)")
      if (ne == 0) fail("the listing holds no element")
      for (e = 1; e <= ne; e++) {
        n = split(card[e], f, /[ \t]+/)
        t = substr(f[1], 1, 1)
        if (t ~ /[rcldvi]/) nn = 2
        else if (t == "t") nn = 4
        else if (t == "q" || t == "n") {          # nodes up to the model name
          nn = 0
          for (i = 2; i <= n; i++) if (f[i] in mtype) { nn = i - 2; break }
          if (nn < 2) fail("listing line " where[e] ": no model after the nodes of " f[1])
        } else fail("listing line " where[e] ": element type " t " not handled (" f[1] ")")
        if (n < nn + 2) fail("listing line " where[e] ": " f[1] " has fewer than " nn " nodes and a value")
        r3 = (t == "n" && mtype[f[nn + 2]] == "r3_cmc")
        for (i = 2; i <= nn + 1; i++) {
          touch(f[i], r3)
          if (t ~ /[lvt]/) branch[f[i]] = 1
        }
        if (t == "q" && (f[nn + 2] in vbic)) {
          if (nn != 5) fail("listing line " where[e] ": the VBIC element " f[1] " has " nn " nodes, not 5")
          st[f[5]] = 1; st[f[6]] = 1
        }
      }
      printf "" > out
      for (nd in node) {
        total++
        if (!(nd in other)) { nr3++; continue }
        if (nd in branch)   { nbr++; continue }
        if (nd in st)       { nst++; continue }
        if (nd in own)      { nown++; continue }
        if (!(nd in val)) fail("node " nd " has no value in the raw file")
        held++
        print ".ic v(" nd ")=" val[nd] > out
      }
      close(out)
      if (held == 0) fail("no node to hold")
      printf "%d %d %d %d %d %d\n", total, held, nr3, nbr, nst, nown
    }' lane_op.lst lane_op.raw > lane_ic_counts.txt ||
    { echo "lane: lane_ic.inc not written (the operating point's listing or raw file not read)" >&2; exit 1; }
  read -r IC_TOTAL IC_HELD IC_R3 IC_BRANCH IC_ST IC_OWN < lane_ic_counts.txt
  [ -s lane_ic.inc ] && [ "$(wc -l < lane_ic.inc)" = "$IC_HELD" ] ||
    { echo "lane: lane_ic.inc does not hold the $IC_HELD nodes counted" >&2; exit 1; }
fi

# ---- 3c. the lane deck: under KLU from that point (transistors), under Sparse (behavioural)
{
  lane_netlist
  if [ -n "$KLU" ]; then
    echo "* KLU for the transient, every node but the free ones held at Sparse's operating point"
    echo ".option klu"
    # KLU's operating point with the held nodes goes straight to dynamic gmin stepping: a first
    # Newton attempt that fails (at ss) leaves a start from which gmin stepping took 1,500 to
    # 2,700 iterations at about 0.2 to 0.35 CPU s each (every held node costs each iteration a
    # pass over the node list); without it, 157 iterations and the same point within 4e-7
    # (docs/notes/ci-cost-without-store.md)
    echo ".option noopiter"
    echo ".include lane_ic.inc"
  fi
  echo ".control"
  echo "set wr_singlescale"
  # 15 digits: a step of 1e-16 s near 62 ns still gives a rising time column (docs/notes/lane-table-digits.md)
  echo "set numdgt=15"
  echo "set wr_vecnames"
  # largest step 5 ps (20 a unit interval; the accuracy control takes about 3 ps on the mean)
  echo "tran 1p $T_END 0 5p"
  echo "rusage everything"
  cat <<EOF
let vdin = v(xfront.din_p) - v(xfront.din_n)
let vci = v(xfront.xcdr.ci_p) - v(xfront.xcdr.ci_n)
wrdata eye.txt vdin
wrdata streams.txt v(ckc) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7)
wrdata word.txt v(ck4) v(w0) v(w1) v(w2) v(w3)
let icc = i(vsup_cc)
let idd = i(vsup_dd)
let iterm = i(vam_p) + i(vam_n)
let i14 = -i(vam14)
let vd14 = v(vdd14)
wrdata power.txt v(vcc_s) icc v(vdd_s) idd iterm vd14 i14
wrdata loop.txt v(vctl) vci
EOF
  [ "$MODELS" = transistors ] && echo ".include vce.inc"
  echo "quit"
  echo ".endc"
  echo ".end"
} > lane.sp
if [ "$MODELS" = transistors ]; then
  "$MEAS" hbt-list --deck lane.sp --out hbts.txt > /dev/null
  "$MEAS" vce-script --list hbts.txt --from "$T_CMP0" --to "$T_CMP1" --out vce.inc \
    --result hbt_vce.txt > /dev/null
  # keep only what the measurements read: the HBTs' terminals and the tables' signals
  {
    printf 'save'
    awk '{print $3; print $4}' hbts.txt | sort -u | awk '$1!="0"{printf " v(%s)", $1}'
    echo
  } > save.inc
  echo "save v(xfront.din_p) v(xfront.din_n) v(xfront.xcdr.ci_p) v(xfront.xcdr.ci_n) v(ckc)" \
    "v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7) v(ck4) v(w0) v(w1) v(w2) v(w3)" \
    "v(vcc_s) v(vdd_s) v(vdd14) v(vctl) i(vsup_cc) i(vsup_dd) i(vam_p) i(vam_n) i(vam14)" \
    >> save.inc
  sed -i "/^set wr_vecnames$/r save.inc" lane.sp
fi
# Under KLU (transistors): where the KLU run fails or its log fails a check, the runner runs
# lane_sparse.sp, this deck without `.option klu` (from the same held start), which must pass
# every check; lane_klu.log and lane_klu_check.txt stay, lane_solver.txt says which ran, and
# the figures below are read from the run that served (lane.log).
ngspice_run --name lane --osdi "$OSDI" --output eye.txt --output streams.txt --output word.txt \
  --output power.txt --output loop.txt "$W" lane.sp lane.log || exit 1

# =============================================================================================
# 4. Measurements over the compared window
# =============================================================================================
echo "band = $BAND"
echo "vfine_start_v = $VFINE"
# the decks' own cost: ngspice's CPU time (the Sparse operating-point run's, lane_sparse_op_cpu_s,
# and the lane deck's, its operating point lane_op_cpu_s and transient lane_tran_cpu_s) over
# the bits the lane deck carried
rusage_of() {  # log field -> the value of rusage's line "field = value"
  awk -v k="$2" 'index($0, k " = ") == 1 {v = $NF} END {if (v != "") print v}' "$1"
}
CPU=$(rusage_of lane.log "Total analysis time (seconds)")
TRAN_CPU=$(rusage_of lane.log "Transient analysis time")
TPOINTS=$(rusage_of lane.log "Transient timepoints")
TITER=$(rusage_of lane.log "Transient iterations")
[ -n "$CPU" ] && [ -n "$TRAN_CPU" ] && [ -n "$TPOINTS" ] && [ -n "$TITER" ] ||
  { echo "lane: lane.log holds no analysis time, time points or iterations (rusage)" >&2; exit 1; }
OP_CPU=0
if [ -n "$KLU" ]; then
  OP_CPU=$(rusage_of lane_op.log "Total analysis time (seconds)")
  [ -n "$OP_CPU" ] || { echo "lane: lane_op.log holds no analysis time (rusage)" >&2; exit 1; }
  echo "lane_ic_nodes = $IC_HELD"
  echo "lane_ic_free_nodes = $(( IC_TOTAL - IC_HELD - IC_OWN ))"
  echo "lane_sparse_op_cpu_s = $OP_CPU"
fi
echo "lane_tran_points = $TPOINTS"
echo "lane_tran_iterations = $TITER"
awk -v c="$CPU" -v t="$TRAN_CPU" -v o="$OP_CPU" -v n="$NBITS" 'BEGIN{
  printf "lane_op_cpu_s = %.1f\nlane_tran_cpu_s = %.1f\n", c - t, t
  printf "lane_cpu_s = %.1f\nlane_cpu_s_per_bit = %.3f\n", c + o, (c + o) / n }'
echo "settle_bits = $SETTLE_BITS"
awk -v a="$T_CMP0" -v b="$T_CMP1" 'BEGIN{printf "compare_from_ns = %.4f\ncompare_to_ns = %.4f\n", a*1e9, b*1e9}'
VT=$(awk -v v="$SIGNOFF_VDD" 'BEGIN{print v/2}')
"$MEAS" compare --ref sent.txt --period 127 --table streams.txt --clock "v(ckc)" --edge rise \
  --cols "v(s0),v(s1),v(s2),v(s3),v(s4),v(s5),v(s6),v(s7)" --stride 1 --threshold "$VT" \
  --from "$T_CMP0" --to "$T_CMP1" | sed 's/^phase /stream_phase /'
"$MEAS" compare --ref sent.txt --period 127 --table word.txt --clock "v(ck4)" --edge fall \
  --cols "v(w0),v(w1),v(w2),v(w3)" --stride 8 --threshold "$VT" \
  --from "$T_CMP0" --to "$T_CMP1" | sed 's/^errors /word_errors /; s/^bits /word_bits /; s/^phase /word_phase /'
# the sampler-input eye over the bits that the compared window carries (PIPE earlier), its
# samples classified by the sent bits: a reference error there means the eye is closed
E0=$(awk -v a="$T_CMP0" -v p=$PIPE 'BEGIN{printf "%.6e", a-p}')
E1=$(awk -v a="$T_CMP1" -v p=$PIPE 'BEGIN{printf "%.6e", a-p}')
awk -v a="$E0" -v b="$E1" 'BEGIN{printf "eye_from_ns = %.4f\neye_to_ns = %.4f\n", a*1e9, b*1e9}'
"$MEAS" eye --table eye.txt --signal vdin --ui $UI --t0 $T0 --from "$E0" --to "$E1" \
  --ref sent.txt --period 127 | tee eye_figures.txt
EYE_REF_ERR=$(awk '$1=="eye_ref_errors"{print $3}' eye_figures.txt)
[ -n "$EYE_REF_ERR" ] || { echo "lane: the eye printed no eye_ref_errors" >&2; exit 1; }
# the recovered I clock's crossings against the sent bits' grid over the same bits
"$MEAS" wander --table loop.txt --signal vci --ui $UI --t0 $T0 --from "$E0" --to "$E1"
# energy a bit: every watt drawn from vcc and vdd (the termination's DC current through the
# pads included; its share is printed beside it), plus seven times the carried 1:4 stage's power
# for the seven stages that the lane loads by their inputs only (harx_demux14_load7's own draw
# stays in the vdd total, so that share is counted twice: the figure errs high)
P14=$("$MEAS" energy --table power.txt --supply "vd14:i14" --from "$T_CMP0" --to "$T_CMP1" \
      --bitrate 10e9 | awk '$1=="power_mw"{print $3}')
[ -n "$P14" ] || { echo "lane: no power for the 1:4 stage" >&2; exit 1; }
echo "demux14_power_mw = $P14"
"$MEAS" energy --table power.txt --supply "v(vcc_s):icc" --supply "v(vdd_s):idd" \
  --from "$T_CMP0" --to "$T_CMP1" --bitrate 10e9 \
  --add-watts "$(awk -v p="$P14" 'BEGIN{print 7*p*1e-3}')"
"$MEAS" energy --table power.txt --supply "v(vcc_s):iterm" --from "$T_CMP0" --to "$T_CMP1" \
  --bitrate 10e9 | sed 's/^energy_pj_per_bit /term_energy_pj_per_bit /; s/^power_mw /term_power_mw /'
if [ "$MODELS" = transistors ]; then
  "$MEAS" vce --list hbt_vce.txt
fi
# the model against the transistors on the sampler's eye width, as a share of the transistors'
LANE_EYE=$(awk '$1=="eye_width_ui"{print $3}' eye_figures.txt)
[ -n "$LANE_EYE" ] || { echo "lane: the eye printed no eye_width_ui" >&2; exit 1; }
awk -v m="$MODEL_EYE" -v l="$LANE_EYE" 'BEGIN{ if (l <= 0) { print "lane: no lane eye width" > "/dev/stderr"; exit 1 }
  d = m - l; if (d < 0) d = -d; printf "eye_width_error_pct = %.2f\n", 100 * d / l }'
if [ "$EYE_REF_ERR" != 0 ]; then
  echo "lane: the sampler-input eye has $EYE_REF_ERR decision errors against the sent bits" >&2
  exit 1
fi
