# harx

harx is a 10 Gb/s NRZ receiver slice on IHP SG13G2, from pad to word, for card-to-card links
over a board trace or short cable: a 50-ohm terminated input, two HBT CTLE stages, a half-rate
bang-bang Alexander clock and data recovery around a four-stage multiple-loop CML ring with
coarse bands, two CML 1:2 levels, CML-to-CMOS converters and CMOS 1:4 stages. Everything above
1.25 Gb/s is HBT CML at 2.5 V; the slower stages are 1.2 V CMOS.

**Status:** every block of the data path is first-cut transistors, benched alone and together.
The SystemVerilog logic `harx_ctrl` (sequencer, frequency count, PRBS7/PRBS31 checkers,
gearbox, registers) runs Verilated inside a bit-by-bit C++ link model whose every parameter
comes from block runs on transistors at the same corner (the bench `model`); the model trains
the ring from reset and hands over at a band and a loop-filter voltage, and the transistor lane
(the bench `lane`) starts from them at tt, ss and ff and carries a PRBS7 from the far-end bench
driver through the channel, the package and the pads to the eight 1.25 Gb/s streams and, for
one stream, on through its 1:4 stage. Open: the jitter tolerance at ss and ff (the model's
estimate; a CTLE that meets it in the model is not yet carried through the transistor lane at
every corner), the logic's flow, the ring's layout, the integration package and the datasheet;
`signoff/pending` lists every row and part still open.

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
yet). Every figure in the table is from the whole CI run of commit c7c55f8 (`.ci/run` on a clean
clone: `signoff run signoff/harx.toml`, its benches `lane`, `model`, `iq`, `word`, `startup`,
`channel`, `logic`), unless the row says otherwise; its circuits and benches are those of commit
e193691, whose whole CI run printed the same figures to the last digit, as did the integration
runs of the lane bench before it (`signoff sim signoff/harx.toml lane --corner C`).

| row (figure) | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| PRBS7 errors / bits, eight 1.25 Gb/s streams (`prbs7_tt`, `prbs7`, `prbs7_bits`) | 0 / >= 500 | 0 / 504 | 0 / 504 | 0 / 504 | schematic, lane |
| word errors / bits at the 1:4 outputs (`word_errors`, `word_bits`) | 0 / >= 48 | 0 / 60 | 0 / 60 | 0 / 64 | schematic, lane |
| sampler-input eye height / width, against the sent bits (`eye_height`, `eye_width`) | >= 80 mV / >= 0.45 UI | 460 mV / 0.77 UI | 299 mV / 0.59 UI | 514 mV / 0.88 UI | schematic, lane |
| recovered I clock's wander against the sent bits' grid (`clock_wander`) | <= 0.2 UIpp | 0.147 | 0.196 | 0.119 | schematic, lane |
| energy a bit, all of vcc and vdd (`energy`, tt only) | <= 15 pJ/bit | 13.26 (termination 1.91) | (10.83) | (16.04) | schematic, lane |
| least HBT Vce margin below BVCEO (`hbt_stress`) | >= 0 V | 0.204 V | 0.282 V | 0.164 V | schematic, lane |
| model against lane, sampler eye width (`model_agreement`) | <= 20 % | 17.6 % (0.904 / 0.769) | 0.35 % (0.590 / 0.592) | 19.0 % (0.716 / 0.884) | model and schematic, lane |
| ring coverage around 5 GHz (`ring_low` / `ring_high`) | <= 4.5 / >= 5.5 GHz | 3.30 to 7.98 | 2.54 to 5.94 | 4.31 to 10.59 | schematic block runs, model |
| ring pushing from vcc at the locked band (`pushing`) | <= 100 MHz/V | 10.4 (band 4) | 56.6 (band 7) | 17.2 (band 0) | schematic block runs, model |
| lock from reset, worst of eight start bands (`lock_time`) | <= 40 us | 28.4 us | 36.4 us | 23.8 us | model |
| ring error at the hand-over, worst (`trim_error`) | <= 1000 ppm | 984 ppm | 376 ppm | 669 ppm | model |
| jitter tolerance at 4 MHz, 1e-12 estimate (`jitter_tolerance`) | >= 0.15 UIpp | 16 (top of the search) | 0 (unmet) | 0 (unmet) | model |
| CTLE boost, one stage (stretch `ctle_boost`) | 7 to 9 dB | 8.34 dB | 8.77 dB | 7.97 dB | schematic block runs, model |
| I/Q error, worst of ten mismatch samples (`iq_error`) | <= 5 deg | 1.25 deg | 2.16 deg | 0.84 deg | schematic, bench `iq` (signoff runs the samples at tt; ss and ff from `signoff sim ... iq --corner C --samples 10`) |
| word stage alone, errors (`word_stage`) | 0 | 0 / 160 | 0 / 160 | 0 / 160 | schematic, bench `word` |
| unit tail current after power-up ramps, worst of nine (`bias_startup`, -40 / 125 C) | >= 70 uA | 100.15 / 97.91 uA | 90.39 / 89.24 uA | 111.12 / 108.55 uA | schematic, bench `startup` |
| channel loss at 5 GHz (`channel_loss`) | 14.0 to 14.5 dB | 14.25 dB | - | - | channel model, bench `channel` |
| logic bench failures / cases, reset unknowns (`logic_bench`, `logic_cases`, `logic_reset`) | 0 / >= 4 / 0 | 0 / 22 / 0 | - | - | RTL: Verilator around the model, Icarus |

Lane details (schematic, the CI run): the model handed over at band 4 / vctl 1.052 V
(tt), band 7 / 1.025 V (ss), band 0 / 1.311 V (ff); each lane settled 120 bits and compared 504
across the eight streams, with 25 mVpp of 10 MHz ripple on vcc. The lane deck's own cost
(ngspice's analysis time over the bits it carried, `lane_cpu_s_per_bit`): 2.74 / 2.40 / 2.75
CPU s a bit at tt / ss / ff in the CI run, 2.52 / 2.24 / 2.71 in the integration runs on a less
loaded machine, both under Sparse (the bench runs Sparse); the lane's transient under KLU from
a Sparse operating point, as a change to the bench, took 1.59 / 1.63 s a bit at tt / ff in
whole runs, with the same figures but the ff eye height, 0.1 mV lower, and is not in the bench:
with the CTLE of the jitter tolerance's attempt 2 it met the lane's numerical stop at tt (docs/notes/lane-runtime.md,
docs/notes/lane-ff-bias-timestep.md). The bit counts are
the whole of each comparison: a transient of a few hundred bits shows that the lane works, and
proves no error rate. The model's figures are estimates: the jitter tolerance assumes the
data's random jitter of 0.7 ps rms, the ring's own jitter from a `.noise` run of one stage
(76 / 46 / 93 fs a stage), the ripple, +-100 ppm of offset, and Gaussian tails from the eye of
the pulse response (its assumptions print with the figure). The ring's pushing from vdd,
which no row holds, is -952 / -384 / -1313 MHz/V (model bench; the review's risk 10, open).
Plots: `docs/plots/lane_eye.png` and `lane_vctl.png` (tt lane, `tools/plot_lane.py`),
`docs/plots/training.png` (the model's training from reset at tt, `tools/plot_training.py`),
`docs/plots/jtol.png` (the model's jitter tolerance against the SJ frequency at tt, ss and ff,
an estimate, on the block runs of the committed circuits, `tools/plot_jtol.py`), `docs/plots/channel_loss.png`.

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
every target.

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
| `tools/` | plot generators (Python, plots only) |
| `docs/` | blocks page, measurement page, design-failure notes (`notes/`), plots |
