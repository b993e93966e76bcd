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
                (50 ohm, ESD,   (~8 dB)    (~8 dB)      │
                 200 fF)                                v
                          ┌──────────── harx_alexander_pd (8 CML latches, 2 XORs) ─ d0, d1 (5 Gb/s)
                          │  I, Q 5 GHz        │ up, dn                               │
                          │                    v                                      v
      harx_ring (4 x harx_ring_stage,     harx_cp ─ harx_loop_filter ─ vctl    harx_demux12 x2 (2.5 GHz)
      split secondary pairs, 3-bit bands) <──────────── vfine                        │ 4 x 2.5 Gb/s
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
```

The logic `harx_ctrl` (rtl/, clk_ref 156.25 MHz; docs/logic.md, docs/registers.md) drives
the start controls: `ring_en` holds the ring in one static state (stage 1's hold),
`vctl_preset` holds vctl at vdd through harx_cp's switch, `div_rst_n` resets the CMOS dividers
and the 1:4 stages; `b0..b2`, `pd_en`, `tup`, `tdn` set the band, close the loop and trim. It
counts fdiv (ring / 32) against clk_ref for the band search and the trim, and takes the 32-bit
word at 312.5 MHz into its gearbox and checkers. In the transistor lane, bench CMOS drivers
(1 kohm, 50 ps edges) give these levels as the logic leaves them at its hand-over on the model.

`docs/blocks.md` gives every block's ports, levels and loads; each block's file in `circuits/`
opens with its topology, currents and the reasons for its sizes.

## Results

Every figure names its source: **model** (the C++ link model with the Verilated logic, fed by
that corner's block runs on transistors) or **schematic** (transistors; no block is drawn
yet). Every figure in the table is from the whole CI run of commit a6f4fe6 (`.ci/run` on a
clean clone with an empty HOME, 2026-12-20, 10:51 to 12:05: `signoff run signoff/harx.toml`,
its benches `lane`, `model`, `iq`, `word`, `startup`, `channel`, `logic`), unless the row says
otherwise. The commits after it change notes, plots and this page, and once the model bench's
scripts: the store of its block runs moved into signoff's own folder for the run (commit
3ae4738, checked by its tests and one model bench at tt, whose figures matched this run's to the
digit; no whole CI run was made after it). Every HBT of
the cells sits at a static temperature rise (`selft=0` with `dtemp` at its mean rise in the
lane's operation: docs/notes/hbt-static-rise.md).

| row (figure) | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| PRBS7 errors / bits, eight 1.25 Gb/s streams (`prbs7_tt`, `prbs7`, `prbs7_bits`) | 0 / >= 500 | 0 / 504 | 0 / 504 | 0 / 504 | schematic, lane |
| word errors / bits at the 1:4 outputs (`word_errors`, `word_bits`) | 0 / >= 48 | 0 / 60 | 0 / 60 | 0 / 60 | schematic, lane |
| sampler-input eye height / width, against the sent bits (`eye_height`, `eye_width`) | >= 80 mV / >= 0.45 UI | 461 mV / 0.77 UI | 299 mV / 0.59 UI | 512 mV / 0.88 UI | schematic, lane |
| recovered I clock's wander against the sent bits' grid (`clock_wander`) | <= 0.2 UIpp | 0.147 | 0.158 | 0.135 | schematic, lane |
| energy a bit, all of vcc and vdd (`energy`, tt only) | <= 15 pJ/bit | 13.25 (termination 1.91) | (10.83) | (16.04) | schematic, lane |
| least HBT Vce margin below BVCEO (`hbt_stress`) | >= 0 V | 0.204 V | 0.283 V | 0.164 V | schematic, lane |
| model against lane, sampler eye width (`model_agreement`) | <= 20 % | 15.3 % (0.887 / 0.770) | 5.7 % (0.558 / 0.592) | 11.1 % (0.786 / 0.884) | model and schematic, lane |
| ring coverage around 5 GHz (`ring_low` / `ring_high`) | <= 4.5 / >= 5.5 GHz | 3.30 to 7.97 | 2.54 to 5.93 | 4.31 to 10.58 | schematic block runs, model |
| ring pushing from vcc at the locked band (`pushing`) | <= 100 MHz/V | 7.1 (band 4) | 53.7 (band 7) | 19.1 (band 0) | schematic block runs, model |
| ring pushing from vdd at the locked band (`pushing_vdd`, pending) | <= 100 MHz/V | 953 (unmet) | 387 (unmet) | 1312 (unmet) | schematic block runs, model |
| lock from reset, worst of eight start bands and both offsets (`lock_time`) | <= 40 us | 34.0 us | 28.4 us | 29.9 us | model |
| ring error at the hand-over, worst (`trim_error`) | <= 1000 ppm | 524 ppm | 372 ppm | 890 ppm | model |
| jitter tolerance at 4 MHz, 1e-12 estimate (`jitter_tolerance`, pending) | >= 0.15 UIpp | 4.60 | 0 (unmet) | 0 (unmet) | model |
| the same with 50 mVpp of ripple (stretch `jitter_tolerance_ripple50`) | >= 0.15 UIpp | 4.63 | 0 (unmet) | 0 (unmet) | model, the same run |
| CTLE boost, one stage (stretch `ctle_boost`) | 7 to 9 dB | 8.09 dB | 8.62 dB | 7.57 dB | schematic block runs, model |
| I/Q error, worst of ten mismatch samples (`iq_error`) | <= 5 deg | 1.23 deg | - | - | schematic, bench `iq` (signoff runs the samples at tt) |
| word stage alone, errors (`word_stage`) | 0 | 0 / 160 | 0 / 160 | 0 / 160 | schematic, bench `word` |
| unit tail current after power-up ramps, worst of nine (`bias_startup`, -40 / 125 C) | >= 70 uA | 100.15 / 97.85 uA | 90.43 / 89.24 uA | 111.05 / 108.40 uA | schematic, bench `startup` |
| channel loss at 5 GHz (`channel_loss`) | 14.0 to 14.5 dB | 14.25 dB | - | - | channel model, bench `channel` |
| logic bench failures / cases, reset unknowns (`logic_bench`, `logic_cases`, `logic_reset`) | 0 / >= 4 / 0 | 0 / 22 / 0 | - | - | RTL: Verilator around the model, Icarus |

Lane details (schematic, the CI run): the model handed over at band 4 / vctl 1.056 V (tt),
band 7 / 1.028 V (ss), band 0 / 1.311 V (ff); each lane settled 120 bits and compared 504
across the eight streams, with 25 mVpp of 10 MHz ripple on vcc. The lane's transient runs
under KLU from a Sparse operating point; its own cost (`lane_cpu_s_per_bit`, ngspice's rusage
of both runs over the bits the deck carried) was 2.66 / 3.19 / 2.87 CPU s a bit at
tt / ss / ff in the CI run, beside the other benches (at ss KLU's own operating point
takes about 8 CPU minutes of it). The bit counts are the whole of each
comparison: a transient of a few hundred bits shows that the lane works, and proves no error
rate. In one pass of `make lane-perturb` on the circuits of commit 7b483c2 the same lane bench
carried the committed circuits at tt, ss and ff and the CTLE of the jitter tolerance's attempt 2
at tt through their whole windows, and the 4 ps largest step at tt ended too; four lanes of that
pass were removed while still running by a leftover process of the pass's stopped controller, none
of them stopped numerically (docs/notes/lane-perturb-results.md, lane-perturb-direct-runs.md). The
attempt-2 CTLE at ss, which stopped at 62.0 ns on the tree of e14ab66 (and does again from that
tree's start), carried its whole window from the present model's hand-over (0 / 504, eye 0.689
UI; docs/notes/lane-ss-att2-bias-stop.md); the cause of the old stop is not found, and a clean
pass of all nine lanes is still to be made.

The model's figures are estimates. The jitter tolerance is the largest sinusoidal jitter at
4 MHz whose estimated error rate holds 1e-12. For every decided bit the estimate takes the
probability, from the data's random jitter (0.7 ps rms), that the sampling instant (with the
ring's own jitter from a `.noise` run of one stage, the loop's dither, +-100 ppm of offset and
the ripple simulated in it) falls past that bit's own noise-free crossings; it agreed with the
model's own counted errors within 0.94 to 0.99 at 3e-4 and 3e-5 (ctest `model.estimate`). A
trial averages it over 500,000 decided bits of PRBS31 and, in 144 parts of their own, over
1,000 bits after each of PRBS31's longest runs (31 ones, 30 zeros) placed at 24 phases of the
SJ with both parities (a 1e-12 test meets them about 1,400 times each); the figure is the least
over the parts (docs/notes/model-jitter-tolerance.md, attempt 4). Where the runs fall decides
it: the worst phases lie near the SJ displacement's extremes, and a run ending on one parity
halves the figure, since the half-rate PD compares only the transitions at Q's rising edges.
Three seeds at tt on the block runs of a model bench spread 4.18 to 4.73 UIpp (13 %) and the
stretch figure 4.30 to 4.66 (8 %): the figure is the low tail of the loop's state when the worst
run arrives, and three seeds do not yet agree within 10 %. At ss and ff it prints 0 because the model's
front end, a superposition of the CTLE pair's pulse, does not hold for a limiting pair
(superposition's error 58 and 109 %; at a tenth of the swing the pair is linear but its eye is
0.30 UI at ss against the lane's 0.59): attempt 3. Every other input of the model is a block
run of the same command at the same corner: the pump's currents at five vctl levels and its up
and down latencies, the preset's resistance, the PD's delay, the ring's I/Q error and duties;
the sampler's offset is 0 by assumption (no mismatch in the block runs; the iq bench's mismatch
samples are the ring's).

Plots: `docs/plots/jtol.png` (the model's jitter tolerance against the SJ frequency at tt, ss
and ff, on the block runs of the CI run, `tools/plot_jtol.py`; at tt it is 18.4 UIpp at 2 MHz,
4.60 at 4 MHz and 0.14 to 0.18 UIpp from 20 to 200 MHz, past the loop's tracking, where the
specification names no point), `docs/plots/training.png` (the
model's training from reset at tt on the same block runs, `tools/plot_training.py`),
`docs/plots/lane_eye.png` and `lane_vctl.png` (the tt lane of the CI run, `tools/plot_lane.py`),
`docs/plots/channel_loss.png`.

## Status

Every block of the data path is first-cut transistors, benched alone and together. The logic
`harx_ctrl` runs Verilated inside the link model, whose every parameter comes from block runs on
transistors at the same corner (the bench `model`); the model trains the ring from reset and
hands over at a band and a loop-filter voltage, and the transistor lane (the bench `lane`)
starts from them at tt, ss and ff and carries a PRBS7 from the far-end bench driver through
the channel, the package and the pads to the eight 1.25 Gb/s streams and, for one stream, on
through its 1:4 stage. Open (`signoff/pending` lists every row and part): the jitter tolerance
at ss and ff (four attempts recorded; the model's front end is what cannot judge it), the
ring's pushing from vdd (its fine control and band switches still take vdd), the logic's flow,
the ring's layout, the integration package and the datasheet.

Cost of the whole CI run (this machine, 8 cores): 73.3 minutes of wall and 5.40 CPU-hours (user
and system, /usr/bin/time over `.ci/run`) in the run of a6f4fe6, with one other lane transient
(a note's run) beside it from about 11:00: the build and tests 3 minutes, the spec check 49
minutes (the three lanes' transients last, 44 to 49 minutes from their start), the faults 21
minutes (most of it the ring_band_bit fault's model bench at the three corners). The model
bench's block runs and its link model are made once a corner and shared by the benches `model` and `lane` (docs/notes/model-bench-shared-runs.md): in this run
the lanes made them (12 to 15 minutes of wall, 1,313 to 1,620 CPU s a corner) and the model
benches reused them, ending after 10.2 to 12.2 minutes against their 20-minute bound; the lanes
took 44 to 49 minutes against 100. The aims are 60 minutes, 4 CPU-hours and every bench within
half of its bound (a later machine may have 2 cores); the model benches are over half of theirs
(the lanes' at most 49 of 100 minutes, each iq sample's at most 2.1 of 10, the word bench's 9.2 of 40).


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
perturbed copies (nine lanes, about an hour of CPU each).

## Tree

| folder | what it holds |
|---|---|
| `circuits/` | the leaf blocks, one hand-written SPICE subcircuit a file |
| `circuits/top/` | parents: flip-flop, dividers, 1:2, phase detector, ring, CDR, slice |
| `channel/` | the channel model (RLGC ladder with skin and dielectric branches, T line) |
| `benches/` | the lane bench, the model bench's block runs (`model/`), the iq bench, the logic bench (`logic/`), block benches (`blocks/`), the driver's package and supplies (`lib/`), the behavioural lane (`behavioural/`, never a row), the word bench, the bias's start-up bench (`startup/`) |
| `rtl/` | the logic, harx_ctrl: sequencer, frequency count, checkers, gearbox, registers (SystemVerilog) |
| `model/` | the C++17 link model (`harx-model`) with the Verilated logic inside, and its tests |
| `src/` | C++17 measurement code (`harx-meas`) and the channel's pulse check, with CTest tests |
| `signoff/` | the configuration, the locked limits (a byte-for-byte copy) and the open list |
| `tests/` | the test runner; the logic's Icarus tests (`logic/`); the planted faults (`faults/`, patches); `cases/` holds the project's own test inputs |
| `tools/` | plot generators (Python, plots only); the HBTs' mean temperature rise from their thermal nodes (`hbt_thermal*.py`, `hbt_thermal_blocks.sh`, with tests); the perturbed lanes (`lane_perturb.sh`, `make lane-perturb`) |
| `docs/` | blocks page, measurement page, design-failure notes (`notes/`), plots |
