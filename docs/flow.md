# harx_ctrl through the stock OpenROAD flow

`flow/flow.sh` (the signoff bench `flow`, `make flow`) runs the logic (rtl/, file list
rtl/harx_ctrl.f, top harx_ctrl) through the stock ORFS flow of this machine ($FLOW_HOME) on the
platform ihp-sg13g2 to a routed block, then times the routed block at the slow and the fast
Liberty corner, one OpenSTA run a corner (flow/time_corner.tcl: 6_final.odb and its SPEF, that
corner's Liberty alone, flow/harx_ctrl.sdc with the clocks propagated and its 5 % derate), runs
the platform's KLayout DRC deck on 6_final.gds, and prints the figures that
flow/flow_report.py reads from the router's log, the two timing reports, the flow's times and
the DRC database. The rows flow_routed, setup_slow, hold_slow, setup_fast and hold_fast judge
them. ORFS's `make lvs` is not run: it fails as installed on this machine (Tool notes: signoff,
ngspice and the kits on this machine, "The kits"), and the platform's config leaves its LVS deck
commented out.

## Settings (flow/config.mk)
| setting | value | why |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the stock front end stops on harx_seq's package import in its module header |
| CORNERS, SLOW_ / FAST_LIB_FILES | slow fast: sg13g2_stdcell_slow_1p08V_125C, _fast_1p32V_m40C | the stock flow repairs one corner only otherwise |
| HOLD_SLACK_MARGIN | 0.05 ns | hold repaired with room at both corners |
| ABC_CLOCK_PERIOD_IN_PS | 3000 | set by hand: the platform reads the SDC's first `-period` as text; 3.0 ns is clk_word's, the shortest clock on more than a handful of flops |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the Liberty's fanout limit of 8 binds the clock tree too |
| CTS_ARGS | the stock options with `-clk_nets {clk_ref clk_word fdiv}` | two clocks on the fdiv port: TritonCTS stops with CTS-0114 unless it is given the clock nets |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | after the tree: the SDC read again with the tree built (clocks propagated), then repair_timing and legalisation |
| MAKE_TRACKS | flow/make_tracks.tcl | the platform's tracks swap the pitches; x 0.48, y 0.42 on Metal1 to Metal5 follow the cells' grid |
| FASTROUTE_TCL | flow/fastroute.tcl | a layer adjustment of 0.3 on Metal2 to Metal5 |
| CORE_UTILIZATION, PLACE_DENSITY | 40 %, 0.60 | |
| NUM_CORES | 2 | |
| WORK_HOME | $SIGNOFF_DIR/orfs (build/flow/orfs by hand) | every product in the bench's run folder, none in $FLOW_HOME or the source tree; XDG_RUNTIME_DIR there too |

## Clocks (flow/harx_ctrl.sdc)
| clock | port | period | why |
|---|---|---|---|
| clk_ref | clk_ref | 6.4 ns | the 156.25 MHz reference, at its own rate whatever the ring does |
| fdiv_srch | fdiv | 2.6 ns | the fastest fdiv the band search can give at any corner: the top band / 32, 12.14 GHz on the schematic ring at ff (2.64 ns; the drawn ring's extraction at ff 9.92 GHz, 3.22 ns). Times the Gray counter, the fdiv reset synchroniser and the Gray bits into their first stage in clk_ref: the part that works during the search |
| fdiv | fdiv (-add) | 6.0 ns | the locked 156.25 MHz with 6.7 % margin, more than twice the 3 % at which a lock is given up. The rest of the fdiv domain: the gearbox's 64-bit side (held in reset until the hand-over), the checker (no valid word before the hand-over: its counters and sync stand still), the register block's fdiv side |
| clk_word | clk_word | 3.0 ns | the locked 312.5 MHz with the same margin; during the search (about 620 MHz at ff extracted) the gearbox's word side is held in reset, but harx_seq's clk_word watchdog (its clk_ref synchroniser, quiet count and kill) runs and is timed at this locked rate only (below) |

Not covered at the search rate: the checker's counters take a CTRL.clear (and its sync a change
of CTRL.prbs_sel) through paths timed at fdiv alone, so a clear written while the search runs the
ring fast is not timed; clear the counters once locked, as the logic bench does.

fdiv_srch and fdiv are physically exclusive (`set_clock_groups -physically_exclusive`); paths
from fdiv_srch to any register but the search part's and to the outputs are false, as are paths
from clk_ref and clk_word into fdiv_srch (none ends in the search part). Crossings are max
delays on their data paths with `-ignore_clock_latency` and a hold false path on the same
clocks (OpenSTA has no `-datapath_only`): fdiv_srch to clk_ref 2.6 ns (the Gray bits' skew below
one fastest fdiv period), fdiv to clk_ref 6.4 ns, clk_ref to fdiv 6.0 ns, clk_ref to clk_word
3.0 ns (pd_en and div_rst_n into the gearbox's reset synchronisers), clk_word to fdiv 3.0 ns
(the gearbox's T / 2 at the locked rate with margin); rst_n (asynchronous, into the reset
synchronisers only) has an input delay of 0, a max delay of 3.2 ns and no hold check. Every
other port has an input or output delay with its reason in the SDC: word 0 to 1.0 ns after
clk_word rises (read on its falling edge), the register port 0 to 2.0 ns on clk_ref, the
clk_ref outputs 2.0 ns (tup and tdn 1.0 ns: their falling-edge flops have half a period), data
and data_valid 2.0 ns on fdiv. The derate is `set_timing_derate -early 0.95 -late 1.05` (the
platform has no derate file).

Not timed at the search rate: harx_seq's clk_word watchdog, which ends a trim pulse that a
stopped clk_ref leaves high, runs from the reset on, through the search, at up to about 620 MHz
(760 MHz on the schematic ring), and the SDC times it at clk_word's 3.0 ns. No pulse is sent
during the search, and its quiet count and kill restart on every change of clk_ref's
synchronised toggle, so a state it took wrongly at the search's rate is cleared within a few
edges of the rate's return; the trims that follow the search run the ring within its chosen
band, whose clk_word rate this clock's margin was not shown to cover. Open as
`flow_word_watchdog` (signoff/pending): a search clock on clk_word for the watchdog, as fdiv_srch
is for the Gray counter, or the watchdog on fdiv under fdiv_srch.

## The gearbox during the band search
Held in reset from the reset through the band search and the trim until the hand-over (pd_en),
rtl/harx_ctrl.sv; docs/logic.md (the gearbox) gives the reasons, tests/logic/datapath the test.

## Figures
From the routed block (6_final.odb with its SPEF, and 6_final.gds) of the bench `flow` in the
whole CI run of commit d7fdc51 (2026-12-21, 20:58 to 22:27, beside the run's other benches; the
SDC with the watchdog's crossing of docs/notes/flow-trim-watchdog-output-paths.md). The rows
judge the first five; the rest are recorded. The earlier run of 68e52de, before the sequencer's
watchdog and the ERRORS / BITS hold joined, gave +0.301 / +0.262 / +0.440 / +0.084 ns on 6,462
cells.

| figure | value | row |
|---|---|---|
| detailed router's violations after its last pass (`route_violations`) | 0 | flow_routed, at most 0 |
| worst setup slack, slow Liberty (1.08 V, 125 C), 5 % derate (`setup_slack_slow_ns`) | +0.349 ns | setup_slow, at least 0 |
| worst hold slack, slow (`hold_slack_slow_ns`) | +0.248 ns | hold_slow, at least 0 |
| worst setup slack, fast Liberty (1.32 V, -40 C) (`setup_slack_fast_ns`) | +0.518 ns | setup_fast, at least 0 |
| worst hold slack, fast (`hold_slack_fast_ns`) | +0.102 ns | hold_fast, at least 0 |
| unconstrained endpoints, both corners (`unconstrained_endpoints`) | 0 | |
| cells (all instances but fillers and decaps) | 6,653 | |
| the stock flow's wall / CPU (`flow_wall_s`, `flow_cpu_s`, /usr/bin/time over make) | 1,409 s / 2,490 s | |
| the platform's DRC deck on 6_final.gds (`drc_violations`, `drc_non_density_violations`) | 10 / 0: one whole-die item each of M2.j/k to M5.j/k, M2Fil.h/k to M5Fil.h/k, TM1.c/d and TM2.c/d (metal density and coverage); no fill is inserted | |

