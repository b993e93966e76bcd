# harx

harx is a 10 Gb/s NRZ receiver slice on IHP SG13G2, from pad to word, for card-to-card links
over a board trace or short cable: a 50-ohm terminated input, two HBT CTLE stages, a half-rate
bang-bang Alexander clock and data recovery around a four-stage multiple-loop CML ring with
coarse bands, two CML 1:2 levels, CML-to-CMOS converters and CMOS 1:4 stages, and the
SystemVerilog logic `harx_ctrl` that trains the ring and checks the data. Everything above
1.25 Gb/s is HBT CML at 2.5 V; the slower stages are 1.2 V CMOS.

## Block diagram

```
           channel (RLGC ladder, 14.25 dB at 5 GHz) + package (R, L on vcc, vdd, vss)
 driver ───────────────────────────────┐
 PRBS7, 800 mVppd, 50 ohm a side       │
                                       v
  pad_p/pad_n ─ harx_rx_term ─ harx_ctle ─ harx_ctle ─ din (10 Gb/s, L1)
                (50 ohm, ESD,   (~8 dB; R_E rsil + rppd + rsil)
                 200 fF)                                │
                                                        v
                          ┌──────────── harx_alexander_pd (8 CML latches, 2 XORs) ─ d0, d1 (5 Gb/s)
                          │  I, Q 5 GHz        │ up, dn                               │
                          │                    v                                      v
      harx_ring (drawn: 4 x harx_ring_stage, harx_cp ─ harx_loop_filter ─ vctl  harx_demux12 x2 (2.5 GHz)
      split secondary pairs, 3-bit bands) <──────────── vfine                        │ 4 x 2.5 Gb/s
      harx_ring_ref: vref from vbn on vcc ───────> fine pairs' reference,            │
        band inverters' supply, the preset's target                                  │
                          │ c135                                                     v
                          └─ harx_cml_div2 ─ 2.5 GHz ─ harx_cml_div2 ─ 1.25 GHz ─ harx_demux12 x4
                                                                                     │ 8 x 1.25 Gb/s
                                                                                     v
                                                           harx_cml2cmos x8 (+1 for the clock ckc)
                                                                                     │
                                  harx_cmos_div2 chain: 625 MHz, 312.5 MHz, 156.25 MHz (ring / 32)
                                                                                     v
                                                 harx_demux14 x8 ─ 32 bits at 312.5 MHz
        harx_bias (bandgap-referred vbn for every unit tail) feeds every HBT tail
        300 pF of on-die MOS decoupling on vdd (harx_rx_front)
```

The logic `harx_ctrl` (rtl/, clk_ref 156.25 MHz; docs/logic.md, docs/registers.md, the host's
guide docs/integration.md, the C header include/harx_regs.h; routed by the kit's stock OpenROAD
flow, docs/flow.md) drives
the start controls: `ring_en` holds the ring in one static state (stage 1's hold),
`vctl_preset` holds vctl at the ring's reference vref through harx_cp's switch, `div_rst_n` resets the CMOS dividers
and the 1:4 stages; `b0..b2`, `pd_en`, `tup`, `tdn` set the band, close the loop and trim. It
counts fdiv (ring / 32) against clk_ref for the band search and the trim, and takes the 32-bit
word at 312.5 MHz into its gearbox and checkers. In the transistor lane, bench CMOS drivers
(1 kohm, 50 ps edges) give these levels as the logic leaves them at its hand-over on the model.

`docs/blocks.md` gives every block's ports, levels and loads; each block's file in `circuits/`
opens with its topology, currents and the reasons for its sizes.

## Results

Every figure names its source: **model** (the C++ link model with the Verilated logic, fed by
that corner's block runs on transistors), **schematic** (transistors) or **extracted**: the ring
is drawn (layout/harx_ring.py), and every bench that simulates the whole ring simulates its
capacitance-only extraction (Magic, through signoff), with every other block on its schematic;
"lane" below is that mix. Two of the model's block runs use ring leaves alone, on their
schematics: the .noise of one stage (24 fF of wire a side, the drawn node's mean) and the ring's
reference as the preset's target. Every figure in the table is from the whole CI run of commit d7fdc51 (`.ci/run` on
a clean clone with an empty HOME, 2026-12-21, 20:58 to 22:27: `signoff run signoff/harx.toml`, its
benches `lane`, `model`, `iq`, `word`, `startup`, `channel`, `logic`, `flow`, and `signoff run
signoff/harx_ring.toml`, its drc, lvs, pex and bench `ring`), unless the row says otherwise.
That run's verdicts: `SIGNOFF OPEN harx` (spec 30 of 31 items, the one open pushing_ripple, pending; faults 3 of 3) and `SIGNOFF PASS harx_ring`.
Every HBT of the schematic cells sits at a static temperature rise (`selft=0` with `dtemp` at
its mean rise in the lane's operation: docs/notes/hbt-static-rise.md; harx_ring_ref's four HBTs
from its own bench's operating point); the extraction drops those parameters, so the drawn
ring's HBTs run at the kit's self-heating (on its top band +0.4 / +1.0 / -1.9 MHz at tt / ss /
ff: docs/notes/ring-extraction-self-heating.md).

| row (figure) | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| PRBS7 errors / bits, eight 1.25 Gb/s streams (`prbs7_tt`, `prbs7`, `prbs7_bits`) | 0 / >= 500 | 0 / 504 | 0 / 504 | 0 / 504 | lane (extracted ring) |
| word errors / bits at the 1:4 outputs (`word_errors`, `word_bits`) | 0 / >= 48 | 0 / 60 | 0 / 60 | 0 / 64 | lane (extracted ring) |
| sampler-input eye height / width, against the sent bits (`eye_height`, `eye_width`) | >= 80 mV / >= 0.45 UI | 469 mV / 0.79 UI | 365 mV / 0.69 UI | 520 mV / 0.87 UI | lane (extracted ring) |
| recovered I clock's wander against the sent bits' grid (`clock_wander`) | <= 0.2 UIpp | 0.140 | 0.189 | 0.112 | lane (extracted ring) |
| energy a bit, all of vcc and vdd (`energy`, tt only) | <= 15 pJ/bit | 13.12 | (10.68) | (15.93) | lane (extracted ring) |
| least HBT Vce margin below BVCEO (`hbt_stress`) | >= 0 V | 0.202 V | 0.280 V | 0.158 V | lane (extracted ring) |
| model against lane, sampler eye width (`model_agreement`) | <= 20 % | 15.3 % | 18.0 % | 4.3 % | model and lane (extracted ring) |
| ring coverage around 5 GHz (`ring_low` / `ring_high`) | <= 4.5 / >= 5.5 GHz | 3.03 to 7.51 | 2.33 to 5.65 | 3.97 to 9.92 | extracted ring's block runs, model |
| ring pushing from vcc at the locked band (`pushing`) | <= 100 MHz/V | 11.3 (band 4) | 60.9 (band 7) | 12.3 (band 1) | extracted ring's block runs, model |
| ring pushing from vdd at the locked band (`pushing_vdd`) | <= 100 MHz/V | 8.0 | 27.5 | 31.9 | extracted ring's block runs, model |
| lock from reset, worst of eight start bands and both offsets (`lock_time`) | <= 40 us | 26.9 us | 36.4 us | 34.3 us | model |
| ring error at the hand-over, worst (`trim_error`) | <= 1000 ppm | 856 ppm | 308 ppm | 500 ppm | model |
| jitter tolerance at 4 MHz, 1e-12 estimate (`jitter_tolerance`) | >= 0.15 UIpp | 4.37 | 2.86 | 2.92 | model |
| the same with 50 mVpp of ripple (stretch `jitter_tolerance_ripple50`) | >= 0.15 UIpp | 4.13 | 2.67 | 2.82 | model, the same run |
| CTLE boost, one stage (stretch `ctle_boost`) | 7 to 9 dB | 7.83 dB | 7.30 dB | 8.47 dB | schematic block runs, model |
| I/Q error, worst of ten mismatch samples (`iq_error`) | <= 5 deg | 1.20 deg | (1.67 deg) | (1.23 deg) | extracted ring, bench `iq` (signoff runs the samples at tt; ss and ff by hand on the circuits of d044555, below) |
| word stage alone, errors (`word_stage`) | 0 | 0 / 160 | 0 / 160 | 0 / 160 | schematic, bench `word` |
| unit tail current after power-up ramps, worst of nine (`bias_startup`, -40 / 125 C) | >= 70 uA | 100.15 / 97.85 uA | 90.43 / 89.24 uA | 111.05 / 108.40 uA | schematic, bench `startup` |
| channel loss at 5 GHz (`channel_loss`) | 14.0 to 14.5 dB | 14.25 dB | - | - | channel model, bench `channel` |
| logic routed by the stock OpenROAD flow: router violations; setup / hold slack at the slow and the fast Liberty, 5 % derate (`flow_routed`, `setup_slow`, `hold_slow`, `setup_fast`, `hold_fast`) | 0; >= 0 ns | 0; slow +0.349 / +0.248 ns, fast +0.518 / +0.102 ns | - | - | routed block, bench `flow` (0 unconstrained endpoints; 6,653 cells; docs/flow.md) |
| logic bench failures / cases, reset unknowns (`logic_bench`, `logic_cases`, `logic_reset`) | 0 / >= 4 / 0 | 0 / 90 / 0 | - | - | RTL: Verilator around the model on the tables of tt, ss and ff (the extracted ring's block runs of 647b173), Icarus |
| the drawn ring's top band (band 7, vfine 1.7 V, the slice's loads; `ring_top`, signoff/harx_ring.toml) | >= 5.5 GHz | 7.51 GHz | 5.65 GHz | 9.92 GHz | extracted, bench `ring` |
| the drawn ring's area and wire (`harx_ring.area_um2`, `harx_ring.wiring_fF`; no limit) | - | 57,864 um2, 2,196 fF | - | - | layout, signoff/harx_ring.toml's lvs and pex |

The ring, schematic against extracted (tt / ss / ff). Schematic: circuits of commit be59068,
with the estimated wire loads that the extraction replaced (Cwo 10 fF on each stage output,
Cwa 3 fF on each buffer collector) and one-finger band switches; its figures are the whole CI
run of fba13bd (the ring bench's by hand the same day, its header). Extracted: this table's run.

| figure | schematic (estimated wire) | extracted |
|---|---|---|
| top band, band 7 at vfine 1.7 V (`ring_top`), GHz | 9.12 / 6.78 / 12.14 | 7.51 / 5.65 / 9.92 |
| coverage (`ring_low` to `ring_high`), GHz | 3.31-9.11 / 2.54-6.78 / 4.35-12.14 | 3.03-7.51 / 2.33-5.65 / 3.97-9.92 |
| the model's hand-over (band, vctl), where the lane starts | 3, 1.238 V / 6, 0.907 V / 0, 1.256 V | 4, 1.278 V / 7, 1.236 V / 1, 1.290 V |
| pushing from vcc / vdd at that band, MHz/V | 11.3 / 39.5 / 30.8; 20.7 / 34.1 / 44.8 | 11.3 / 60.9 / 12.3; 8.0 / 27.5 / 31.9 |
| I/Q error, worst of ten samples, deg | 1.65 / not run / not run | 1.20 / 1.67 / 1.23 (by hand) |
| wire a ring node, fF | 10 (estimate) | 22.5 to 25.6 |

The I/Q error on the extraction, by hand: `signoff sim signoff/harx.toml iq --corner C --samples
10` (tt: 1.202 deg, sample 6, with the iq bench's Sparse fallback of the commit after the CI
run, sample 9 under Sparse; ss: 1.665 deg, sample 6; ff: 1.228 deg, sample 1; one sample at
each of ss and ff under Sparse, where KLU's operating point failed; the circuits of commit
d044555, those of the CI run). In the CI run of a778546 the iq bench stopped on tt sample 9: KLU's
operating point there came from true gmin stepping, which the bench's log check does not
accept, and the fallback then covered only a failed operating point (docs/notes/iq-klu-fallback.md);
since then every bench runs ngspice through benches/lib/ngspice_run.sh, whose KLU-to-Sparse
fallback takes any refused KLU run, and this table's run gave 10 of 10 at tt, worst 1.202 deg.

Lane details (the CI run; every block schematic but the ring, extracted): the model handed
over at band 4 / vctl 1.275 V (tt), band 7 / 1.236 V (ss), band 1 / 1.288 V (ff); each lane
settled 120 bits and compared 504
across the eight streams, with 25 mVpp of 10 MHz ripple on vcc and the slice's 300 pF of
on-die decoupling on vdd. The far-end driver's edges are linear ramps of 25 ps 20-80 %
(harx-meas prbs7; the model's pulse run and the word bench use the same source). The lane's
transient runs under KLU from a Sparse operating point (KLU's own operating point by gmin
stepping from the start, `.option noopiter`: docs/notes/ci-cost-without-store.md); the lane's
`lane_cpu_s_per_bit` (ngspice's "Total analysis time" of both runs over the bits the deck
carried, which ngspice counts as elapsed time, not CPU) was 2.34 / 2.03 / 2.57 s a bit at tt /
ss / ff in the CI run. With the linear edges the recovered clock's wander rose from 0.144 /
0.149 / 0.115 UIpp (the CI run of 73fead9, raised-cosine edges) to 0.167 / 0.164 / 0.169 (the
schematic ring): the bang-bang loop takes another path from another step sequence, and that
spread is the figure's own uncertainty at this bit count (docs/notes/ci-cost-ring-runs.md). On
the extracted ring the ss hand-over moved to band 7, whose Kvco there (1.35 GHz/V) is 1.7 times
the schematic's band 6: the wander at ss read 0.2007 UIpp with R1 at 200 ohm and 0.173 with the
present 170 (docs/notes/lane-clock-wander-extracted-ss.md). The bit counts are the whole
of each comparison: a transient of a few hundred bits shows that the lane works, and proves no
error rate. The same lane bench carries perturbations of itself (`make lane-perturb`: the lane
at tt, ss and ff on the committed tree, on harx_ctle with its former degeneration, rsil alone,
and with a 4 ps largest step); its one recorded pass (docs/notes/lane-perturb-results.md, copies
of commit 6cfd319) ran the circuits of that commit, before the ring's reference, the ring's
resizing and the present CTLE: it has not been run on the present circuits.

The model's figures are estimates. The jitter tolerance is the largest sinusoidal jitter at
4 MHz at which an estimated bit error rate stays at 1e-12 (docs/notes/model-jitter-tolerance.md,
attempt 5). Its first term is the ordinary stretch's: for every decided bit of 500,000 of
PRBS31, the probability, from the data's random jitter (0.7 ps rms), that the sampling instant
(with the ring's own jitter from a `.noise` run of one stage, the loop's dither, +-100 ppm of
offset and the ripple simulated in it) falls past that bit's own noise-free crossings. On the
ripple-free tables of ctest `model.estimate` it agreed with the model's own counted errors
within 0.94 to 0.99 at 3e-4 and 3e-5; that agreement holds for those tables only. On a corner's
own block runs the CTLE pair's superposed step keeps a ripple to the end of its table, so the
sampler voltage carries the random jitter of many past edges while the per-bit margins have no
voltage term: the estimate is untested on such tables, and its agreement is claimed for none
of them. The second term is the loop's slips at
PRBS31's longest runs (31 ones, 30 zeros), which a 1e-12 test meets about 1,400 times each: the
runs are placed at 24 phases of the SJ with both parities of their last bit (96 classes a sign
of the offset), each class's slip threshold found on parts with their own noise, a normal fitted
a class (one sd pooled by the classes' shares of the rate), and each class's slips counted at its
rate in PRBS31 (9.7e-12 a bit) times 140 errors a slip (what the slice's PRBS31 checker counts
for one bit dropped or repeated, measured on it in the model: ctest `model.slip`). The worst
class is the 31 ones ending on an even bit near the SJ displacement's extremes (the half-rate PD
compares only the transitions at Q's rising edges). The seeds' spread was measured on the former
circuits (three seeds at tt within 5.9 % on the block runs of a6f4fe6's model bench, nine within
14 %) and not again. With harx_ctle's degeneration R_E = rsil + rppd + rsil (the jitter
tolerance's attempt 2, now the committed cell: its spread +22 / -16 % against +49 / -32 % for
rsil alone) the model's front end, one superposed pulse of the CTLE pair, judges ss and ff
where it printed 0 before; the pair still limits on long runs (the first stage 3.0 to 4.2 dB
compressed at the channel's DC level, benches/blocks/ctle_dc.sp), and at ss the model's eye
width stays 18 % above the lane's (`model_agreement`, 18.7 % (0.816 / 0.687)). Every other input of the model
is a block run of the same command at the same corner: the pump's currents at five vctl levels,
its up and down latencies, the preset's resistance and target (the ring's reference), the PD's
delay, the ring's I/Q error and duties; the sampler's offset is 0 by assumption (no mismatch in
the block runs; the iq bench's mismatch samples are the ring's).

Plots: `docs/plots/ring_layout.png` (the drawn ring, layout/harx_ring.py as committed);
`docs/plots/lane_eye.png` and `lane_vctl.png` (the tt lane of the CI run of 73fead9,
`tools/plot_lane.py`, schematic, raised-cosine driver edges: not made again on the linear ones); `docs/plots/training.png` (the model's training from reset at
tt, `tools/plot_training.py`) was made on the CI run of a6f4fe6, on the former ring, sequencer
and CTLE, and not again; `docs/plots/channel_loss.png`; `docs/plots/jtol.png` (the model's jitter
tolerance against the SJ frequency, `tools/plot_jtol.py`) was made with attempt 4's trial on the
block runs of the CI run of a6f4fe6, on the former ring and CTLE, and not again.

## Status

Every block of the data path is first-cut transistors, benched alone and together, and the
ring is drawn and simulated as extracted everywhere it runs. The logic
`harx_ctrl` runs Verilated inside the link model, whose every parameter comes from block runs on
transistors at the same corner (the bench `model`); the model trains the ring from reset and
hands over at a band and a loop-filter voltage, and the transistor lane (the bench `lane`)
starts from them at tt, ss and ff and carries a PRBS7 from the far-end bench driver through
the channel, the package and the pads to the eight 1.25 Gb/s streams and, for one stream, on
through its 1:4 stage. The ring's fine pairs, band inverters and the loop's preset take a quiet
reference (harx_ring_ref: a quarter of a unit tail current into rppd behind a follower, 1.19 /
1.15 / 1.20 V at tt / ss / ff, 0.008 to 0.023 V/V from vcc and 0.035 to 0.074 V/V from vdd). The
sequencer hands over within 1,000 ppm by construction at every corner's own pulse steps on the
extracted ring: from a count reading e = 0 (977 ppm at most), or after a one-pulse bracket by a
half pulse with its switch charge (705 / 502 / 950 ppm at tt / ss / ff's steps); this holds for
steps up to about 1,660 ppm, and 2,000 ppm would need a further halving that does not fit the
40 us (open, `trim_step_2000`). It gives up with `cal_fail` after one time-out of 40 us for the
whole training, which a restart inside the training does not reset, and STATUS.cal_cause says
which cause fired (docs/logic.md, docs/registers.md). The ring is drawn by one KLayout script (layout/harx_ring.py: 241.2 x
239.9 um, four stages in a mirrored 2 x 2 around the links' channel) and signed off by its own
configuration, signoff/harx_ring.toml: DRC and LVS clean, its extraction's top band 7.51 / 5.65 / 9.92
GHz at tt / ss / ff against `ring_top`'s 5.5 (the third attempt, each band switch under its own
plate: docs/notes/ring-top-layout-attempts.md); a fault in the script (a secondary pair wired to
the wrong stage) is caught by LVS.
Every bench makes the simulations whose figures it prints, in its own run folder: no result
is shared between benches. Open (`signoff/pending` lists every row and part): the ring's pushing at
the ripple's frequency (`pushing_ripple`), the datasheet, the trim's bound at 2,000 ppm steps,
harx_bias's XQH across vcc while vdd lags (docs/integration.md requires vdd first), and CI's
cost (below).

Cost of the whole CI run of d7fdc51 (this machine, 8 cores, nothing else running, 20:58 to
22:27): **88.6 minutes of wall and 7.19 CPU-hours** (user 25,614 s and system 281 s,
/usr/bin/time over `.ci/run`; a778546, before the logic's flow joined: 89.3 minutes and 6.86
CPU-hours; the review before release measured that tree at 60.0 minutes and 4.48 CPU-hours on a
host of this kind: the same work's CPU seconds grow on a shared host). Benches against their
bounds, from their run folders' times: the lanes 56.4 / 52.2 / 60.4 of 100 minutes at tt / ss /
ff, the model bench 14.0 / 13.6 / 15.5 of 20 (past half), the flow 25.4 of 75 (the stock flow
1,409 s of wall and 2,490 CPU s inside it), the iq samples 1.5 to 4.8 minutes each (sample 9
under Sparse), word 3.3 to 3.8, startup about 1 a run, logic 1.7; the spec check 60.5 minutes,
the faults 23.7, harx_ring 1.7. Not met (`ci_cost` in signoff/pending, after three recorded
attempts): 3.5 CPU-hours, and on 2 cores this run would need about 215 minutes.

## Set-up and the two commands

The project needs, on the machine: ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit in
`$PDK_ROOT/ihp-sg13g2`, CMake and a C++17 compiler, and **`signoff`**, the sign-off command that
judges every row of the specification (`signoff help`). Its last line is the verdict; only
**SIGNOFF PASS** is signed off (SIGNOFF OPEN means that all that failed stands in
`signoff/pending`).

```
make lane     # the whole transistor lane at the typical corner (CORNER=ss or ff for the others)
make test     # what CI runs: builds the tools, runs the tests, signoff run on every configuration
```

`.ci/run` installs what is missing (Debian packages), then runs `make test`. `make help` lists
every target; `make lane-perturb` runs the lane at tt, ss and ff on the committed tree and two
perturbed copies (nine lanes, about an hour of CPU each); `make logic-tables` writes the logic
bench's tables (tests/cases/model_tt, model_ss, model_ff) from the model bench's block runs at
each corner, and is run again whenever a circuit that the block runs simulate, or the ring's
layout, changes.

## Tree

| folder | what it holds |
|---|---|
| `circuits/` | the leaf blocks, one hand-written SPICE subcircuit a file |
| `circuits/top/` | parents: flip-flop, dividers, 1:2, phase detector, ring, CDR, slice |
| `channel/` | the channel model (RLGC ladder with skin and dielectric branches, T line) |
| `benches/` | the lane bench, the model bench's block runs (`model/`), the iq bench, the logic bench (`logic/`), block benches (`blocks/`), the driver's package and supplies and the one ngspice runner that every bench uses (`lib/`: ngspice_run.sh, its .spiceinit, log checks and KLU-to-Sparse fallback), the behavioural lane (`behavioural/`, never a row), the word bench, the bias's start-up bench (`startup/`), the drawn ring's bench `ring` (`ring/`, signoff/harx_ring.toml's) |
| `layout/` | `harx_ring.py`: the ring's layout, one KLayout script (`make layout`, which `make test` runs first: GDS under build/layout/, never committed; `docs/plots/ring_layout.png`) |
| `rtl/` | the logic, harx_ctrl: sequencer, frequency count, checkers, gearbox, registers (SystemVerilog) |
| `flow/` | the logic through the kit's stock OpenROAD flow (`flow.sh`, the bench `flow`, `make flow`): config.mk, the SDC, one timing run a corner, the report reader with its tests (docs/flow.md) |
| `include/` | `harx_regs.h`, the register map's C header, generated from rtl/harx_regs_pkg.sv by tools/gen_regs_header.py (`make regs-header`; CTest checks it is fresh and compiles) |
| `model/` | the C++17 link model (`harx-model`) with the Verilated logic inside, and its tests |
| `src/` | C++17 measurement code (`harx-meas`) and the channel's pulse check, with CTest tests |
| `signoff/` | the two configurations (`harx.toml`, the slice, kind models; `harx_ring.toml`, the drawn ring, kind analog), the locked limits (byte-for-byte copies) and the open list |
| `tests/` | the test runner; the logic's Icarus tests (`logic/`); the planted faults (`faults/`, patches); `cases/` holds the project's own test inputs |
| `tools/` | plot generators (Python, plots only); the HBTs' mean temperature rise from their thermal nodes (`hbt_thermal*.py`, `hbt_thermal_blocks.sh`, with tests); the perturbed lanes (`lane_perturb.sh`, `make lane-perturb`); the logic bench's tables from block runs (`logic_tables.sh`, `make logic-tables`); the register header's generator (`gen_regs_header.py`, with tests) |
| `docs/` | blocks page, register map, integration guide, the flow's page, measurement page, design-failure notes (`notes/`), plots |
