# harx

harx is a 10 Gb/s NRZ receiver slice on IHP SG13G2, from pad to word, for card-to-card links
over a board trace or short cable: a 50-ohm terminated input, two HBT CTLE stages, a half-rate
bang-bang Alexander clock and data recovery around a four-stage multiple-loop CML ring with
coarse bands, two CML 1:2 levels, CML-to-CMOS converters and CMOS 1:4 stages. Everything above
1.25 Gb/s is HBT CML at 2.5 V; the slower stages are 1.2 V CMOS.

**Status:** every block of the data path is first-cut transistors, each benched on its own,
and the lane bench carries a PRBS7 from the far-end bench driver through the channel, the
package and the pads to the eight 1.25 Gb/s streams and, for one stream, on through its 1:4
stage. The slice starts as silicon would: the ring held by its enable, vctl preset to vdd, the
CMOS dividers and 1:4 stages in reset, released by the sequencer's levels (from bench drivers
until the logic is in), so the whole lane's operating point has one solution
(docs/notes/lane-operating-point.md). One corner of the lane costs 50 to 80 minutes. The link
model, the logic (sequencer, checkers, registers) and the ring's layout come next;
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

The sequencer's start controls (CMOS, bench drivers until the logic is in): `ring_en` holds the
ring in one static state (stage 1's hold), `vctl_preset` holds vctl at vdd through harx_cp's
switch, `div_rst_n` resets the CMOS dividers and the 1:4 stages; `b0..b2`, `pd_en`, `tup`,
`tdn` set the band, close the loop and trim.

`docs/blocks.md` gives every block's ports, levels and loads; each block's file in `circuits/`
opens with its topology, currents and the reasons for its sizes.

## Results

Every figure is from the schematic (no block is drawn yet) and names the run that made it. The
lane's, the word stage's and the start-up's figures are from the whole CI run of commit 8dcad3e
(`.ci/run` on a clean clone: `signoff run signoff/harx.toml`, benches `lane`, `word`,
`startup`); the block figures are from the block benches in `benches/blocks/` (`signoff sim
benches/blocks/GROUP.toml BENCH --corner C`), which are design aids and feed no row.

| row / figure | limit | tt | ss | ff | from |
|---|---|---|---|---|---|
| PRBS7 errors / bits compared, eight 1.25 Gb/s streams (`prbs7_tt`, `prbs7`, `prbs7_bits`) | 0 / >= 500 | 0 / 504 | 0 / 504 | no figure: the transient stopped at 20.26 ns in harx_bias (docs/notes/lane-ff-bias-timestep.md) | lane bench |
| word errors / bits at the 1:4 outputs (`word_errors`, `word_bits`) | 0 / >= 48 | 0 / 60 | 0 / 60 | no figure | same |
| sampler-input eye height / width against the sent bits (`eye_height`, `eye_width`) | >= 80 mV / >= 0.45 UI | 459 mV / 0.77 UI | 303 mV / 0.59 UI | no figure | same |
| recovered I clock's wander against the sent bits' grid (`clock_wander`) | <= 0.2 UIpp | 0.161 UIpp | 0.237 UIpp (unmet) | no figure | same |
| energy a bit, all of vcc and vdd (`energy`, tt only) | <= 15 pJ/bit | 13.26 pJ/bit (the termination 1.91 of it) | (10.85; tt is the row) | - | same |
| least HBT Vce margin below BVCEO (`hbt_stress`) | >= 0 V | 0.208 V | 0.289 V | no figure | same |
| word stage alone, errors / bits (`word_stage`) | 0 | 0 / 160 | 0 / 160 | 0 / 160 | bench `word` |
| unit tail current after power-up, worst of nine ramps (`bias_startup`, -40 / 125 C) | >= 70 uA | 100.13 / 97.89 uA | 90.37 / 89.22 uA | 111.10 / 108.52 uA | bench `startup` |
| channel loss at 5 GHz (`channel_loss`) | 14.0 to 14.5 dB | 14.25 dB | - | - | channel model, bench `channel` |
| CTLE boost, one stage (stretch `ctle_boost`, model bench not built) | 7 to 9 dB | 8.35 dB | 8.79 dB | 7.96 dB | schematic, block bench `ctle` |
| ring coverage, all bands (`ring_low` / `ring_high`, model bench not built) | <= 4.5 / >= 5.5 GHz | 3.30 to 7.97 GHz | 2.54 to 5.93 GHz | 4.31 to 10.58 GHz | schematic, block bench `ring_sweep` |
| ring pushing from vcc, band 4 (`pushing`, model bench not built) | <= 100 MHz/V | +18.4 MHz/V | not run | not run | schematic, block bench `ring_push` |
| I/Q phase without mismatch (`iq_error` needs ten mismatch samples) | 90 +/- 5 deg | 89.95 deg | 89.98 deg | 89.99 deg | schematic, block bench `ring` |
| charge-pump current up / dn | (design 200 uA) | 197.8 / 197.8 uA | 175.2 / 175.7 uA | 220.7 / 220.6 uA | schematic, block bench `cp` |

The tt lane started from band 3 at vfine 1.393 V and the ss lane (125 C, vcc 2.375 V, vdd
1.14 V, worst-case resistors, capacitors and HBTs) from band 6 at 1.356 V, both with 25 mVpp of
10 MHz ripple on vcc phased to the compared window's middle; each settled 120 bits and compared
504 bits across the eight streams and 60 at the carried stream's 1:4 outputs. The bit counts are
the whole of each comparison: a transient of a few hundred bits shows that the lane works, and
proves no error rate. The tt lane's eye at the sampler input and its loop voltage are in
`docs/plots/lane_eye.png` and `docs/plots/lane_vctl.png` (drawn by `tools/plot_lane.py` from
that run's folder). Known and open: the recovered clock's wander at ss, the ff lane's stop in
harx_bias, the overshoot of harx_bias's start-up node on 10 ns vdd ramps
(docs/notes/bias-startup-s-overshoot.md), and harx_cml2cmos at slow MOS and -40 C
(docs/notes/cmos-c2c-slow-cold-level-shift.md), a case that no corner of the specification runs.
Rows not listed here (the model's, the logic's, the flow's) are not built yet and stand in
`signoff/pending` with their reasons.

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
| `benches/` | the lane bench, block benches (`blocks/`), the driver's package and supplies (`lib/`), the behavioural lane (`behavioural/`, never a row), the word bench, the bias's start-up bench (`startup/`) |
| `src/` | C++17 measurement code (`harx-meas`) and the channel's pulse check, with CTest tests |
| `signoff/` | the configuration, the locked limits (a byte-for-byte copy) and the open list |
| `tests/` | the test runner; `cases/` holds the project's own test inputs |
| `tools/` | plot generators (Python, plots only) |
| `docs/` | blocks page, measurement page, design-failure notes (`notes/`), plots |
