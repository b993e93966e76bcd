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
yet). Every figure in the table is from the whole CI run of commit aa341ec (`.ci/run` on a
clean clone with an empty HOME, 2026-12-20, 15:47 to 16:53: `signoff run signoff/harx.toml`,
its benches `lane`, `model`, `iq`, `word`, `startup`, `channel`, `logic`), unless the row says
otherwise. The commits after it change notes, this page, signoff/pending's reasons and the plot
script tools/plot_jtol.py (its model runs side by side), nothing that a bench or a test runs. Every HBT of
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
| jitter tolerance at 4 MHz, 1e-12 estimate (`jitter_tolerance`, pending) | >= 0.15 UIpp | 3.62 | 0 (unmet) | 0 (unmet) | model |
| the same with 50 mVpp of ripple (stretch `jitter_tolerance_ripple50`) | >= 0.15 UIpp | 3.56 | 0 (unmet) | 0 (unmet) | model, the same run |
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
of both runs over the bits the deck carried) was 2.93 / 3.33 / 3.10 CPU s a bit at
tt / ss / ff in the CI run, beside the other benches (at ss KLU's own operating point
takes about 9 CPU minutes of it: 547 s). The bit counts are the whole of each
comparison: a transient of a few hundred bits shows that the lane works, and proves no error
rate. The same lane bench carries perturbations of itself: one pass of `make lane-perturb`
(PERTURB_ARGS="--jobs 6 --max-ngspice 10", copies of commit 6cfd319) ran the committed
circuits, the CTLE of the jitter tolerance's attempt 2 and the transient's largest step at 4 ps
at tt, ss and ff, and all nine transients carried their whole windows without a numerical stop,
0 / 504 and 0 / 60 in each (docs/notes/lane-perturb-results.md). One of them, the attempt-2
CTLE at ss, passed through a step of about 1e-16 s at 62.015 ns (where that lane had stopped on
the tree of e14ab66, docs/notes/lane-ss-att2-bias-stop.md) and its 9-digit tables then held two
equal times, so its compare failed; the tables now carry 15 digits, and that lane, run again in
a copy of c83d085, measured 0 / 504, eye 357.2 mV / 0.689 UI, wander 0.176 UIpp
(docs/notes/lane-table-digits.md). The 4 ps step moved the ss wander to 0.206 UIpp, past the
row's 0.2 (the committed lane: 0.158): the loop's margin at ss is about that step's own effect
(docs/notes/lane-perturb-wander-ss.md).

The model's figures are estimates. The jitter tolerance is the largest sinusoidal jitter at
4 MHz at which an estimated bit error rate stays at 1e-12 (docs/notes/model-jitter-tolerance.md,
attempt 5). Its first term is the ordinary stretch's: for every decided bit of 500,000 of
PRBS31, the probability, from the data's random jitter (0.7 ps rms), that the sampling instant
(with the ring's own jitter from a `.noise` run of one stage, the loop's dither, +-100 ppm of
offset and the ripple simulated in it) falls past that bit's own noise-free crossings; it agreed
with the model's own counted errors within 0.94 to 0.99 at 3e-4 and 3e-5 (ctest
`model.estimate`). The second is the loop's slips at PRBS31's longest runs (31 ones, 30 zeros),
which a 1e-12 test meets about 1,400 times each: the runs are placed at 24 phases of the SJ with
both parities of their last bit (96 classes a sign of the offset), each class's slip threshold
found on parts with their own noise, a normal fitted a class (one sd pooled by the classes'
shares of the rate), and each class's slips counted at its rate in PRBS31 (9.7e-12 a bit) times
140 errors a slip (what the slice's PRBS31 checker counts for one bit dropped or repeated,
measured on it in the model: ctest `model.slip`). The worst class is the 31 ones ending on an
even bit near the SJ displacement's extremes (the half-rate PD compares only the transitions at
Q's rising edges). Three seeds at tt agree within 5.9 % on the block runs of a6f4fe6's model
bench (3.66 to 3.87 UIpp) and within 2.9 % on the bench tables; nine seeds there spread 3.52 to
4.01 UIpp (14 %, the pooled sd's own scatter). At ss and ff it prints 0 because the model's
front end, a superposition of the CTLE pair's pulse, does not hold for a limiting pair
(superposition's error 60 and 84 %; at a tenth of the swing the pair is linear but its eye is
0.30 UI at ss against the lane's 0.59): the ordinary stretch fails there without SJ. Every other
input of the model is a block run of the same command at the same corner: the pump's currents at
five vctl levels and its up and down latencies, the preset's resistance, the PD's delay, the
ring's I/Q error and duties; the sampler's offset is 0 by assumption (no mismatch in the block
runs; the iq bench's mismatch samples are the ring's).

Plots: `docs/plots/jtol.png` (the model's jitter tolerance against the SJ frequency at tt, ss
and ff, `tools/plot_jtol.py`, made with attempt 4's trial on the block runs of the CI run of
a6f4fe6; at tt it is 18.4 UIpp at 2 MHz, 4.60 at 4 MHz and 0.14 to 0.18 UIpp from 20 to 200 MHz,
past the loop's tracking, where the specification names no point). Attempt 5's estimate on
aa341ec's block runs gives 64 ("at least") at 1 MHz, 11.24 at 2 MHz, 3.62 at 4 MHz and 0.384 at
10 MHz, and stops at 20 and 40 MHz, where the thresholds fall inside its fixed 0.5 UIpp bracket
(docs/notes/model-jitter-tolerance.md, "Found after attempt 5"): the plot was not made again.
`docs/plots/training.png` (the model's training from reset at tt, `tools/plot_training.py`) and
`docs/plots/lane_eye.png` and `lane_vctl.png` (the tt lane, `tools/plot_lane.py`) were made on
the CI run of a6f4fe6, whose tt hand-over (band 4, 1.05587 V) and tt lane figures aa341ec's run
repeats (eye 460.84 mV / 0.7695 UI, wander 0.1469 UIpp); `docs/plots/channel_loss.png`.

## Status

Every block of the data path is first-cut transistors, benched alone and together. The logic
`harx_ctrl` runs Verilated inside the link model, whose every parameter comes from block runs on
transistors at the same corner (the bench `model`); the model trains the ring from reset and
hands over at a band and a loop-filter voltage, and the transistor lane (the bench `lane`)
starts from them at tt, ss and ff and carries a PRBS7 from the far-end bench driver through
the channel, the package and the pads to the eight 1.25 Gb/s streams and, for one stream, on
through its 1:4 stage. Open (`signoff/pending` lists every row and part): the jitter tolerance
at ss and ff (five attempts recorded; the model's front end is what cannot judge it), the
ring's pushing from vdd (its fine control and band switches still take vdd), the logic's flow,
the ring's layout, the integration package and the datasheet.

Cost of the whole CI run (this machine, 8 cores, nothing else running): 65.8 minutes of wall
and 4.96 CPU-hours (user and system, /usr/bin/time over `.ci/run`) in the run of aa341ec, against
73.3 minutes and 5.40 CPU-hours for a6f4fe6: the build and tests 2 minutes (CTest side by side),
the spec check 47 minutes (the three lanes, 45 to 47 minutes from their start: their block runs
9 to 11 minutes, then ss's KLU operating point 547 CPU s, then each transient 1,673 to 2,073 CPU
s), the faults 17 minutes (the ring_band_bit fault's model bench at the three corners, the
demux14_bit_order fault's word bench at three). The model bench's block runs and its link model
are made once a corner and shared by the benches `model` and `lane`
(docs/notes/model-bench-shared-runs.md): the lanes made them (1,038 to 1,300 CPU s a corner,
the ring's runs at reltol 1e-3, docs/notes/model-bench-cost.md) and the model benches reused
them, ending after 7.7 to 10.0 minutes against their 20-minute bound. Every bench ended within
half of its bound, the model bench at tt at exactly half (600 s of 1,200): the lanes 45 to 47 of
100 minutes, the word bench 6.3 to 6.9 of 40 (its largest step 10 ps,
docs/notes/cmos-word-bench-runtime.md), each iq sample at most 1.4 of 10, each startup set 1.6
of 30. The aims of 60 minutes and 4 CPU-hours (a later machine may have 2 cores) are not met:
the three lane transients and ss's operating point are 1.7 CPU-hours and the spec check's
critical path, and the six block-run sets (three shared, three under the ring_band_bit fault)
another 2.0 (7,049 CPU s).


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
