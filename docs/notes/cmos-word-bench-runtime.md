# cmos: the word bench ran past signoff's 30-minute limit

**Seen.** With the seven other 1:4 stages as seven harx_demux14_input bench loads (d, ck2, ck4;
their d from one more harx_cml2cmos) and 258 ns of PRBS7, `signoff sim benches/blocks/cmos.toml
word --corner tt` stopped at the 30-minute time-out with ngspice at 161 ns. A 20 ns copy took 216 s
with the loads and 72 s without them: the loads are about 730 more PSP transistors.
`m=7` on one harx_demux14_input instance fails ("Mismatch: 0 formal but 1 actual params"): ngspice
passes m down as a parameter, and the kit's standard-cell subcircuits take none.

**Cause.** Seven full copies of level 1 and the delay cell cost twice the rest of the bench, for
nothing the DUT sees but the clock nets' load.

**Fix.** harx_demux14_clk7 (benches/lane/harx_demux14_input.sp): the clock pins of seven stages
only, ck2's 28 pins as one inverter of 28 fingers (a first stand-in used fingers; MOS instances do take m, and fingers proved not equivalent in this kit: docs/notes/cmos-reset-load-stand-in.md)
into 84 fF, 28 fF on ck2, seven buf_2 into 24.5 fF on ck4. Against seven harx_demux14_input
(a scratch run at tt: two divider chains on one ckc) ck2 rises 1.5 ps and falls 0.6 ps later, its 20-80% rise is 167 ps
against 169 ps, ck4 within 2 ps. The word bench compares 160 bits after a 16 ns settle (148 ns):
8.5 minutes at tt, 10 at ss and ff. benches/blocks/dmx14.sp uses the same load (13 runs of 45 ns,
23 minutes at tt; `minutes = 60` in cmos.toml). div_probe keeps the eight real input loads.

## The largest step: 10 ps

**Seen.** The word bench cost about 600 CPU s a corner at tt (its deck of the whole CI run of
commit a6f4fe6, build/signoff/harx/spec/word/tt, run alone) and runs six times in CI (three
corners, and again under the demux14_bit_order fault), about 0.9 CPU-hours in all.

**Measured** (that deck, run alone, only its `.tran` step changed; figures as ngspice's measures
print them):

| largest step | CPU s | sample_margin_ps | ck4_to_q_ps | c2c_delay_max_ps | ck_delay_ps | demux14_idd_ua | largest move of any delay |
|---|---|---|---|---|---|---|---|
| 5 ps (as it was) | 600.6 | 345.43 | 313.64 | 157.43 | 192.92 | 156.248 | - |
| 10 ps | 384.6 | 346.11 | 314.13 | 157.74 | 193.27 | 156.344 | 0.7 ps |
| 20 ps | 254.8 | 347.37 | 316.29 | 158.71 | 194.15 | 156.633 | 2.7 ps |

**Fix.** 10 ps: every delay and margin within 0.7 ps of the 5 ps run, every current within
0.1 %, 36 % less CPU. The compare's figures (errors, bits, phase) were not run at 10 ps here:
the next whole CI run gives them.

## The largest step: 20 ps

**Seen.** With the store of block runs gone, CI's run grows by about 3,300 CPU s
(docs/notes/ci-cost-without-store.md); the word bench runs six times in it (three corners, and
again under the demux14_bit_order fault). At 10 ps, its tt deck (a copy, `rusage everything`)
took 19,942 steps over 148 ns, 7.4 ps on the mean, 3.4 Newton iterations each, and 88 % of its
time in device evaluation: a faster solver can take at most 7 % off, the step bound more.

**Measured** (`signoff sim signoff/harx.toml word --corner C` on copies of the same tree, the
committed script at 10 ps against the same at 20 ps; user + system CPU of the whole command,
`/usr/bin/time`; four other sessions on the machine, load 10 to 16; the 10 ps and 20 ps runs of
ss and ff ran side by side, tt's at different times):

| corner | CPU s at 10 ps | CPU s at 20 ps | largest move of a delay or margin | largest move of a current | errors / bits, phase |
|---|---|---|---|---|---|
| tt | 375.9 (load about 10) | 199.1 (about 15) | +2.16 ps (ck4_to_q 314.13 -> 316.29) | +0.19 % (demux14 156.34 -> 156.63 uA) | 0 / 160, 14, the same |
| ss | 266.2 | 206.2 | +1.86 ps (rst_first 529.96 -> 531.82; ck4_to_q +1.64) | +0.16 % | 0 / 160, 14, the same |
| ff | 292.2 | 207.1 | -3.72 ps (early 426.17 -> 422.45; ck4_to_q +2.99) | +0.48 % (demux14 169.63 -> 170.44 uA) | 0 / 160, 14, the same |

Every delay and margin moves by at most 3.7 ps or 1.3 % (ck4_to_q at ff), every current by at
most 0.5 %, vce_margin_v by 0.1 mV, and the margins that the coarser step moves most (early)
move down, not up. rst_q_max_mv (1e-4 mV and less, the outputs held at 0 by the reset) moves
within its own noise.

**Fix.** 20 ps (benches/word/word.sh; its header's figures are the 20 ps runs above).
