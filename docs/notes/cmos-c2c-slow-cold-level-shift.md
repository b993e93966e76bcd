# cmos: div_probe fails at ss and -40 C: the converter's level shift starves its NMOS pair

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

**State.** Not a corner of the project (ss runs at 125 C, ff at -40 C), so no sign-off row sees
it. Noted in the header of circuits/harx_cml2cmos.sp; no size was changed. Ways out, none tried:
one Vbe of shift with a resistive drop, a shift that tracks the NMOS threshold, or a PMOS-input
pair.
