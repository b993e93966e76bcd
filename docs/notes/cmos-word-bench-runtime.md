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
