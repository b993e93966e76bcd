# cmos: the converter's two-Vbe level shift starved its NMOS pair at ss and -40 C (fixed)

**Seen.** `signoff sim benches/blocks/cmos.toml div_probe --corner ss --at temp=-40` (schematic,
ss MOS and HBT, vdd 1.14 V, vcc 2.375 V) exits 1 with "div_probe: a ck2 edge is missing": the
`meas` of ck2's first falling edge after 19.2 ns finds none. Before that the bench prints a
converter rise / fall delay of 506 / 281 ps and a ckc duty cycle of 22.0 % (at ss and 125 C:
261 / 250 ps and 48.6 %). The same bench passes at tt, ss and ff, and at ff with `--at temp=125`.

**Cause.** harx_cml2cmos shifts its L1 input down by two Vbe (follower and diode, npn13G2 at
about 60 uA) onto the gates of its NMOS pair XMn1/XMn2. At -40 C each Vbe is about 0.15 V higher
than at 125 C, and at ss vcc is 2.375 V: runs of the bench's deck outside the benches, with
measures of the converter's nodes added, put lp/ln at 0.41 to 0.69 V at ss and -40 C (0.72 to
1.00 V at ss and 125 C, 0.66 to 0.94 V at tt). There the pair, slow thin-oxide NMOS at -40 C,
hardly conducts: the converter's vdd current at the operating point is 0.26 uA (54 uA at tt),
ckc rises 506 ps after the input's crossing and is high for 22 % of the period, and the first
harx_cmos_div2 misses edges. Whether harx_cmos_div2 works at ss and -40 C from a clean clock
was not run.

**State before the fix.** Not a corner of the project (ss runs at 125 C, ff at -40 C), so no
sign-off row saw it; at ff and 125 C the same shift put the pair's gates at 1.27 V with the
ripple's crest, 0.05 V under the thin oxide's 1.32 V.

**Bench.** benches/blocks/c2c_corners.sp (cmos.toml), run at a corner with an explicit
temperature: `signoff sim benches/blocks/cmos.toml c2c_corners --corner ss --at temp=-40` (and
`--corner ff --at temp=125`). A stream's converter on 44 bits of PRBS7 into one 1:4 stage's
input, the clock's converter on 1.25 GHz into two harx_cmos_div2, a third on a balanced input;
L1 with 30 ps edges through 600 ohm a side; vcc at its ripple's trough for function, at its
crest for the gates' stress. On the two-Vbe converter at ss and -40 C: the stream's delays 345
to 499 ps (three transitions past half a bit), and the clock's converter gave no ckc edge after
20 ns (the deck stops there with exit 1).

**Fix.** One Vbe and a divider: each follower into rppd 10.0 kohm over 15.0 kohm to vss
(lp = 0.6 (in - Vbe), about -1.1 mV/K, the way the NMOS threshold moves), a 40.6 fF cmim
across the upper resistor (an edge reaches the gate at about 0.8 of its swing, the level
settles to the divider's in about 0.3 ns), and the fail-safe ratio 2.5 : 2 for the smaller
swing. The divider alone was slow (scratch runs of the deck; tt, XMn2 3u: ckc rise / fall 398 / 237 ps, duty 30 %; ss and -40 C:
a stream's delay up to 376 ps), the cmim is what gives the speed. Figures of the fixed cell
(bench c2c_corners, schematic, 2026-12-20):

| point | stream delay | ckc rise / fall, duty | ck2 | gates, worst (crest) | balanced output |
|---|---|---|---|---|---|
| ss, -40 C | 158 to 181 ps | 236 / 211 ps, 46.9 % | divides | 0.974 V | 0.0 mV (low) |
| ff, 125 C | 108 to 121 ps | 145 / 160 ps, 51.8 % | divides | 1.215 V | 0.2 mV (low) |
| tt | 126 to 137 ps | 180 / 169 ps, 48.6 % | divides | 1.084 V | 0.0 mV (low) |
| ss | 183 to 191 ps | 253 / 246 ps, 49.2 % | divides | 1.071 V | 0.0 mV (low) |
| ff | 92 to 103 ps | 134 / 122 ps, 48.6 % | divides | 1.115 V | 0.0 mV (low) |

The word bench on the fixed cell (`signoff sim signoff/harx.toml word`, schematic): 0 / 160 at
tt, ss and ff, phase 14 of 14; stream delays 126 to 137 / 182 to 192 / 92 to 104 ps (the
two-Vbe cell: 140 to 157 / 194 to 206 / 103 to 121); the first level's late margin 341 / 308 /
365 ps (345 / 318 / 366); the stream converter's power 466 / 353 / 626 uW (414 / 361 /
515: the NMOS tail, gate on vdd, carries more with the gates higher). Not run on the fixed
cell: the thermal rise's measurement (the followers' Vce and current are the
former ones within 2 %), and the lane at ss and ff (the ss lane run beside this work carried the two-Vbe cell; the
tt lane on the fixed cell: 0 / 504, word 0 / 60, energy 13.29 pJ/bit). The word bench at the two points (`--at temp=-40` at ss,
`--at temp=125` at ff): 0 / 160 each, phase as expected, stream delays 156 to 182 / 109 to
121 ps, the first level's late margin 285 / 368 ps.

div_probe, the bench that failed (`signoff sim benches/blocks/cmos.toml div_probe --corner ss
--at temp=-40`), on the fixed cell: passes, ckc rise / fall 236 / 209 ps, duty 46.7 %, fdiv's
periods, the reset hold and the start all ok (506 / 281 ps and 22.0 % before); at ff and 125 C
145 / 160 ps, 51.8 %; at tt, ss and ff 181 / 167, 254 / 245, 134 / 122 ps, all ok.
