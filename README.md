# harx

harx is a 10 Gb/s NRZ receiver slice on IHP SG13G2, from pad to a 64-bit word, for card-to-card
links over a board trace or short cable: a 50-ohm terminated input, two HBT CTLE stages, a
half-rate bang-bang Alexander clock and data recovery around a four-stage multiple-loop CML ring
with coarse bands, two CML 1:2 levels, CML-to-CMOS converters and CMOS 1:4 stages, and the
SystemVerilog logic `harx_ctrl` that trains the ring and checks the data. Above 1.25 Gb/s it is
HBT CML at 2.5 V (vcc); the slower stages are 1.2 V CMOS (vdd).

```
 driver PRBS7 800 mVppd ─ channel (RLGC, 14.25 dB at 5 GHz) ─ package (R, L on vcc, vdd, vss)
   pad_p/pad_n ─ harx_rx_term (50 ohm, ESD) ─ harx_ctle ─ harx_ctle (~8 dB each) ─ din 10 Gb/s
        ┌─ I, Q 5 GHz ─> harx_alexander_pd (8 CML latches, 2 XORs) ─> d0, d1 5 Gb/s ─┐
        │                   │ up, dn                                                   v
   harx_ring (drawn: 4 x harx_ring_stage,  harx_cp ─ harx_loop_filter      harx_demux12 x2, x4
   3-bit bands; harx_ring_ref) <── vctl ──────┘                                        │ 8 x 1.25 Gb/s
        └─ c135 ─ harx_cml_div2 x2 ─ 1.25 GHz ─────────────────────> harx_cml2cmos x9
                    harx_cmos_div2 chain (625 / 312.5 / 156.25 MHz) ─> harx_demux14 x8
                                                                        │ 32 bits at 312.5 MHz
   harx_ctrl (rtl/, clk_ref 156.25 MHz): band search, trim, hand-over, checkers, gearbox, registers
   harx_bias (bandgap-referred vbn) feeds every HBT tail; 300 pF of MOS decoupling on vdd
```

## Results

Worst at each corner, from the whole CI run of d7715ee (2026-12-22, clean clone, empty HOME):
**`SIGNOFF PASS harx`** and **`SIGNOFF PASS harx_ring`**; every row of both locked files is met
at every corner it is judged at. The datasheet, **docs/datasheet.md** (generated from that run's
reports by `make datasheet`), gives every row with its limit, figure, source and run, the bit
counts, the model's assumptions, the energy at tt (the total, the termination's share and the
one 1:4 stage's; the lane prints no other split by block) and the drawn ring's area. Sources: lane =
the transistor lane (schematic blocks, the drawn ring extracted); extracted = the drawn ring's
extraction in the model's block runs or its own benches; model = the link model with the
Verilated logic on that corner's block runs (estimates).

| row (figure) | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| PRBS7 errors / bits, eight streams (`prbs7`, `prbs7_bits`) | 0 / >= 500 | 0 / 504 | 0 / 504 | 0 / 504 | lane |
| word errors / bits after one 1:4 stage (`word_errors`, `word_bits`) | 0 / >= 48 | 0 / 60 | 0 / 60 | 0 / 60 | lane |
| sampler eye height / width (`eye_height`, `eye_width`) | >= 80 mV / 0.45 UI | 466 / 0.79 | 364 / 0.69 | 517 / 0.87 | lane |
| recovered clock's wander (`clock_wander`) | <= 0.2 UIpp | 0.110 | 0.181 | 0.108 | lane |
| model against lane, eye width (`model_agreement`) | <= 20 % | 15.2 | 17.9 | 4.3 | lane |
| energy, all of vcc and vdd (`energy`) | <= 15 pJ/bit | 13.09 | - | - | lane |
| ring coverage (`ring_low` to `ring_high`) | <= 4.5 to >= 5.5 GHz | 3.03-7.48 | 2.33-5.63 | 3.97-9.89 | extracted |
| ring pushing from vcc / vdd (`pushing`, `pushing_vdd`) | <= 100 MHz/V | 12.8 / 9.3 | 58.9 / 28.0 | 8.8 / 31.7 | extracted |
| ring pushing at the ripple's 10 MHz (`pushing_ripple`) | <= 100 MHz/V | 32.3 | 86.9 | 21.2 | extracted |
| lock from reset / trim error (`lock_time`, `trim_error`) | <= 40 us / 1000 ppm | 29.1 / 851 | 29.8 / 497 | 27.5 / 283 | model |
| jitter tolerance at 4 MHz, 1e-12 estimate (`jitter_tolerance`) | >= 0.15 UIpp | 4.41 | 2.72 | 2.77 | model |
| I/Q error, worst of 10 samples (`iq_error`) | <= 5 deg | 1.27 | - | - | extracted |
| the drawn ring's top band (`ring_top`) | >= 5.5 GHz | 7.48 | 5.63 | 9.88 | extracted |

Also met in that run: the HBTs' Vce margin (0.16 V at ff the least), the bias's start-up, the word
stage alone, the channel's loss, the CTLE's boost, the jitter tolerance with 50 mVpp of ripple,
the logic's bench and reset test, the routed logic's timing (worst slack +0.102 ns). Risks: the
CTLE's compression (a margin of about 3 mV, from the design review, not measured), the ss
wander's hold on the lane's start (0.232 UIpp with the ring started free, a scratch run), the
model's jitter tolerance below 0.15 UIpp at 20 to 40 MHz of SJ at tt (0.117 UIpp at 20 MHz;
the row asks 0.15 at 4 MHz, where it is 4.41; docs/plots/jtol.png) and the open list.

## Set-up and the two commands

The project needs, on the machine: ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit in
`$PDK_ROOT/ihp-sg13g2`, CMake and a C++17 compiler, Icarus and Verilator, a Python with klayout
(`$PYTHON_EXE`) for the ring's layout, and **`signoff`**, the sign-off command that judges every
row of the specification (`signoff help`). Its last line is the verdict; only **SIGNOFF PASS**
is signed off (SIGNOFF OPEN means that all that failed stands in `signoff/pending`).

```
make lane     # the main job: the whole transistor lane at the typical corner (CORNER=ss or ff)
make test     # what CI runs: builds the tools, then the tests beside signoff run on every configuration
```

`.ci/run` installs what is missing (Debian packages), then runs `make test`. `make help` lists
every target; `make datasheet RUN=build/signoff` writes docs/datasheet.md from a signoff run's
reports (`RUN_CI=1` for CI's run), `make plots RUN=build/signoff` makes docs/plots/ again from
its run folders (matplotlib), `make lane-perturb` runs the lane at tt, ss and ff on the
committed tree and two perturbed copies (nine lanes, about an hour of CPU each), and `make
logic-tables` writes the logic bench's tables (tests/cases/model_tt, model_ss, model_ff) from
the model bench's block runs at each corner, to be run again whenever a circuit that the block
runs simulate, or the ring's layout, changes.

## How it works

The logic `harx_ctrl` (rtl/, clk_ref 156.25 MHz; docs/logic.md, docs/registers.md, the host's
guide docs/integration.md, the C header include/harx_regs.h; routed by the kit's stock OpenROAD
flow, docs/flow.md) drives the start controls: `ring_en` holds the ring in one static state
(stage 1's hold), `vctl_preset` holds vctl at the ring's reference vref through harx_cp's
switch, `div_rst_n` resets the CMOS dividers and the 1:4 stages; `b0..b2`, `pd_en`, `tup`, `tdn` set the band, close the loop and trim. It
counts fdiv (ring / 32) against clk_ref for the band search and the trim, and takes the 32-bit
word at 312.5 MHz into its gearbox and checkers. In the transistor lane, bench CMOS drivers
(1 kohm, 50 ps edges) give these levels as the logic leaves them at its hand-over on the model.

`docs/blocks.md` gives every block's ports, levels and loads, and the phase loop's bandwidth,
stability factor and damping at each corner's hand-over; each block's file in `circuits/` opens
with its topology, currents and the reasons for its sizes. docs/notes/README.md indexes the
design-failure notes by block.

## Status

Every block of the data path is first-cut transistors, benched alone and together, and the
ring is drawn and simulated as extracted everywhere it runs. The logic
`harx_ctrl` runs Verilated inside the link model, whose every parameter comes from block runs on
transistors at the same corner (the bench `model`); the model trains the ring from reset and
hands over at a band and a loop-filter voltage, and the transistor lane (the bench `lane`)
starts from them at tt, ss and ff and carries a PRBS7 from the far-end bench driver through
the channel, the package and the pads to the eight 1.25 Gb/s streams and, for one stream, on
through its 1:4 stage. The ring's fine pairs, band inverters and the loop's preset take a quiet
reference (harx_ring_ref: a quarter of a unit tail current into rppd behind a follower, 1.20 /
1.16 / 1.20 V at tt / ss / ff, its node vb decoupled and its mirror's output gate low-passed:
at most 0.028 V/V from vcc and 0.036 V/V from vdd at 1, 10 and 100 MHz, schematic, its bench
benches/blocks/ring_ref.sp). The
sequencer hands over within 1,000 ppm by construction at every corner's own pulse steps on the
extracted ring: from a count reading e = 0 (977 ppm at most), or after a one-pulse bracket by a
half pulse with its switch charge (705 / 502 / 950 ppm at tt / ss / ff's steps); this holds for
steps up to about 1,660 ppm, and 2,000 ppm would need a further halving that does not fit the
40 us (open, `trim_step_2000`). It gives up with `cal_fail` after one time-out of 40 us for the
whole training, which a restart inside the training does not reset, and STATUS.cal_cause says
which cause fired (docs/logic.md, docs/registers.md). The ring is drawn by one KLayout script
(layout/harx_ring.py: 242.8 x 240.9 um, four stages in a mirrored 2 x 2 around the links' channel,
contacted substrate ties within 18.1 um of every HBT emitter, 4.1 pF of cap_cmim on its vcc, the
I and Q links' tracks images of each other under the half turn with a vss shield between o1_p and
o3_p) and signed off by its own configuration, signoff/harx_ring.toml: DRC and LVS clean, its
extraction's top band 7.48 / 5.63 / 9.88 GHz at tt / ss / ff against `ring_top`'s 5.5 (2.4 % of
margin at ss; docs/notes/ring-top-layout-attempts.md); a fault in the script (a secondary pair
wired to the wrong stage) is caught by LVS. The release runs on the tree of the CI run of
d7715ee (2026-12-22 15:22 to 16:56, side by side, beside the plots' and the tests' runs): `signoff
run signoff/harx.toml --release` SIGNOFF PASS harx (spec 31 of 31 items, faults 3 of 3; 93.9
minutes) and `signoff run signoff/harx_ring.toml --release` SIGNOFF PASS harx_ring (58,491 um2).
Every bench makes the simulations whose figures it prints, in its own run folder: no result
is shared between benches. harx_bias's XQH (and three other HBTs) see all of vcc while vdd lags:
docs/integration.md requires vdd first, and in that order XQH sees at most 1.61 V (the
ring_powerup bench). Open (`signoff/pending` lists every row and part): the trim's bound at
2,000 ppm steps, the clk_word watchdog timed at the locked rate only, and CI's cost against
the project's own aim (below).

Cost of the whole CI run of d7715ee (this machine, 8 cores, 2026-12-22 13:45 to 15:21; nothing
else ran beside it but reading and editing files): **95.9 minutes of wall and 8.90 CPU-hours**
(user 31,750 s and system 296 s, /usr/bin/time over `.ci/run`), against 109.9 minutes and 9.63
CPU-hours for 80a83e7 and 88.6 and 7.19 for d7fdc51: within the 100 minutes that the release
asks and CI's 120. Benches against their bounds, from their run folders' times: the lanes 61.9 /
59.8 / 66.8 of 100 minutes at tt / ss / ff (their model phase, at nice 19 behind the model
benches, ends 34.8 to 38.9 minutes in; the transistor transient takes the rest), the model bench
19.4 / 19.3 / 21.8 of 40, the flow 29.4 of 75, the word bench 3.2 to 5.1 of 40, the iq samples
1.9 to 2.5 of 10, the start-up runs at most 1.7 of 30, the logic bench 1.6 of 10; the build 0.8
minutes, the spec check 67.0, the faults 28.2 (ring_band_bit runs the model bench at every
corner, two at a time: 14.7, then 14.1 minutes), with the tests (3.7 minutes) and harx_ring.toml's
run beside the spec check. Against 80a83e7: the model bench's runs take idle cores (up to eight
at once where the machine has them, as for the last of the fault's model benches), the lanes' model phase runs no
pushing runs, the flow runs at nice 19 beside the lanes' model runs, and the tests and the
drawn ring's run no longer come before and after the slice's (docs/notes/ci-cost-idle-cores.md).
The project's own aim of 60 minutes and 3.5 CPU-hours is not met (`ci_cost` in signoff/pending,
after three recorded attempts).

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
| `tests/` | the test runner; the logic's Icarus tests (`logic/`); the planted faults (`faults/`, patches); the notes index's check (`docs/`); `cases/` holds the project's own test inputs |
| `tools/` | plot generators (Python, plots only); the HBTs' mean temperature rise from their thermal nodes (`hbt_thermal*.py`, `hbt_thermal_blocks.sh`, with tests); the perturbed lanes (`lane_perturb.sh`, `make lane-perturb`); the logic bench's tables from block runs (`logic_tables.sh`, `make logic-tables`); the register header's generator (`gen_regs_header.py`, with tests); the datasheet's generator (`gen_datasheet.py`, `make datasheet`, with tests, its row-to-source table `datasheet_sources.tsv` and the hand-written risks and notes it copies); the plots from a run folder (`plots.sh`, `make plots`) |
| `docs/` | the datasheet (`datasheet.md`, generated), blocks page, register map, integration guide, the flow's page, measurement page, design-failure notes (`notes/`, indexed by block in `notes/README.md`), plots (`plots/`, each plot's source run in `plots/provenance.tsv`) |

