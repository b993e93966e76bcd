# decap: the die's vdd rang at 0.6 to 6 GHz behind the package; 300 pF on vdd

**Seen.** No netlist had on-die decoupling, and the die's vdd carried 29.7 mVpp in the tt lane
with no ripple put on vdd (the design review "before the ring is drawn", item 10). The decap
bench (benches/blocks/decap.sh; `signoff sim benches/blocks/cmos.toml decap --corner tt`,
2026-12-20, schematic) puts the slice's CMOS blocks on vdd (harx_bias's core, nine
harx_cml2cmos, the three harx_cmos_div2 and all eight harx_demux14, fed by PRBS7 streams and a
1.25 GHz clock at L1 through 600 ohm) and its 600 unit tails on vcc behind
benches/lib/harx_package.sp, with the board's 25 mVpp of 10 MHz on vcc. Without decoupling,
over 40 ns about the ripple's steepest slope: the die's vdd 51.5 mVpp (more than the lane's
29.7, which switches one 1:4 stage and a load of seven), in lines at the harmonics of 625 MHz
from 625 MHz to 6.25 GHz (2.3 to 4.4 mV each, the largest at 1.9 to 3.8 GHz); the die's vcc
36.9 mVpp, of which the board's ripple is 23.8 in that window; a unit tail's current 3.2 %pp.

**Cause.** The vdd wires (0.55 nH) against the blocks' own small capacitance: every edge of
the clock chain and the 1:4 stages rings the rail. vcc moves beyond the board's ripple because
the tails' current follows vbn, and vbn follows vdd at these frequencies
(docs/notes/bias-vdd-ac-sensitivity.md): 3.2 % of 60 mA through the vcc wires.

**Fix.** circuits/top/harx_rx.sp carries 300 pF of lv NMOS gate capacitance on vdd (4622
fingers of 5u / 1u, gate area 23,110 um2, about 0.05 mm2 drawn, an estimate). The same deck
with it (case mos300): the die's vdd 4.4 mVpp, the die's vcc 24.1 mVpp (the board's 23.8 and
0.9 of its own), a unit tail 0.39 %pp. The capacitor makes a resonance with the vdd wires at
392 MHz, which the blocks' current hardly holds (the undecoupled rail's spectrum, from the
case's rail table: 0.17 mV at 312.5 MHz, 0.03 mV at 468.75 MHz, against 2.3 to 4.4 mV from
625 MHz up). Two checks of it: (1) the clock moved to 1568 MHz, so that ck4 sits on the
resonance, as the band search can run the ring (case mos300_f1568, bench decap_f1568): 3.2
mVpp; (2) the capacitor behind 1.35 ohm of rsil, sqrt(0.55 nH / 300 pF), to damp the
resonance (mos300d, bench decap_damped; mos300d_f1568): 8.7 and 8.5 mVpp, a unit tail 0.67 and
0.60 %pp: the series resistance costs more at the edges' gigahertz than the damping gains, so
the capacitor goes in undamped.
No decoupling on vcc: its ripple is the board's 10 MHz, which no on-die capacitor of this
size reduces (the package is 0.035 ohm at 10 MHz, 300 pF is 53 ohm).

**Carried by the lane.** benches/lane/lane.sh instantiates harx_rx_front, one harx_demux14
and harx_demux14_load7, not harx_rx; a decoupling in harx_rx alone would have left the lane's
figures without it. It therefore sits in harx_rx_front (XMdcd), which harx_rx and the lane both
instantiate. The lane's seven loading 1:4 stages do not switch, so its die vdd still carries
less of the CMOS blocks' current than the whole slice's. In the lanes of the CI run of commit
73fead9 (schematic) the die's vdd (the lane's power table, column vd14: the 1:4 stage's branch
behind its 0 V ammeter, read peak to peak over the compared window, 17.5 to 67.9 ns, by a
one-off reading of the table, not a figure the bench prints) was 9.4 / 5.9 / 8.1 mVpp at tt /
ss / ff; the same reading of a tt lane of the same circuits without the decoupling (a run
outside CI on 2026-12-21) gave 30.9 mVpp.

**Not run.** ss and ff; the CML blocks' own switching currents (the deck's tails are static);
the logic harx_ctrl on the same vdd; the drawn decoupling's own wiring resistance.
