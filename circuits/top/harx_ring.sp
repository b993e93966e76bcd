* harx_ring: four-stage differential multiple-loop ring oscillator with its four clock buffers
*
* Ports: i_p i_n q_p q_n c135_p c135_n (out, L2, 5 GHz: buffers of stages 1, 3, 4), vfine
*        (fine control from the loop filter, 0.7 to 1.7 V; MOS gates only, no DC current),
*        vref (out: the ring's reference, about 1.19 V, for harx_cp's preset switch only; a
*        follower's output, 3 pF on it), b0 b1 b2 (coarse band, 1.2 V CMOS, band = b0 + 2 b1 +
*        4 b2), ring_en (1.2 V CMOS, MOS gates only: high = run, low = hold), vbn, vcc (2.5 V),
*        vdd (1.2 V: only stages 2 to 4's en, tied high; no DC current), vss
*
* Topology: stages Xs1..Xs4 (harx_ring_stage). Stage k's primary input is stage k-1's output,
*   its secondary input stage k-2's output; the one inversion is the crossing at stage 1's
*   inputs (primary from o4 crossed, secondary from o3 crossed) and at stage 2's secondary
*   (o4 crossed). Each stage's output lags its primary input by 45 degrees; the secondary
*   input, two stages back, leads by 45 degrees, so the secondary loop speeds the ring.
*   Every stage output carries the same loads: the next stage's primary pair, the stage
*   after next's secondary pair, one buffer's input and 10 fF of estimated wire. Stages 1, 3
*   and 4 drive a harx_cml_buf (Xb1, Xb3, Xb4: i, q, c135). Stage 2's phase (45 degrees) has
*   no user in the slice, so it has no buffer: XQd1/XQd2 with their tail XQdt and loads XRd1/
*   XRd2 are harx_cml_buf's input pair alone (its devices, sizes and 0.4 mA; no followers),
*   so stage 2's output sees the same input capacitance, Miller share included, as the
*   others (a fixed cap_cmim would not follow the pair's bias-dependent capacitance over the
*   swing and the corners). That saves the followers' 1.2 mA and the unloaded follower that
*   held the lane's least HBT Vce margin (1.196 V at tt).
*   Phases (rising crossings, q lagging i): stage 1 = i at 0, stage 2 at 45, stage 3 = q at
*   90, stage 4 = c135 at 135 degrees, each exact inside the ring; the buffer outputs add the
*   delay of their own load (see the figures).
* Reference: Xref (harx_ring_ref) gives vref, the fine pairs' reference gate (XMB) and the band
*   inverters' supply in all four stages, off both rails (bandgap-referred I x R from vbn); the
*   same node is harx_cp's preset target, so the band search runs where the fine pairs are
*   balanced (vfine = vref).
* Kvco > 0: frequency rises with vfine; frequency rises with the band code.
* Enable: stage 1's en is ring_en; stages 2 to 4 carry the same hold circuit with en tied to
*   vdd, so the four stages keep equal loads and the phases stay equal (kept: its 2.8 fF a
*   node costs about 4 % of the top band's frequency, and without it on stages 2 to 4 stage 1
*   alone would carry it, an I/Q error of the order of a degree before mismatch). With ring_en low,
*   stage 1's outputs are forced apart (o1_p high, o1_n low) and the others follow: stage 2
*   follows o1 (its primary pair, 3 units, outweighs its secondary from o4 crossed), stages 3
*   and 4 then have both inputs of one sign. The held ring has one static state, o1..o4 all
*   positive, in which stage 1's own current goes to o1_p against its hold. The sequencer
*   holds the ring while it presets the loop; at the operating point of a large deck this
*   replaces the ring's balanced DC point (every clocked block behind it balanced, Newton's
*   path chaotic) by a defined one. After release the ring reaches full swing within 0.9 to
*   1.4 periods (benches/blocks/ring_enable.sp).
* Start-up: with ring_en high the ring's DC point is unstable and it starts from it at tt, ss
*   and ff (benches/blocks/ring.sp has no kick); benches/lane/ring_start.sp holds the ring for
*   the operating point and releases it.
* Currents: 4 stages x about 0.47 mA (plus 12 uA each in the hold circuit's gate pull-up),
*   3 buffers x 1.6 mA, stage 2's buffer pair 0.4 mA, the reference 0.42 mA; in hold stage
*   1's sink adds about 0.8 mA.
* Estimated wire loads Cwo*: 10 fF per output node (runs to two stages and a buffer); with the
*   buffers' Cwa (3 fF on each collector node) these are every estimated wire load inside the
*   ring, which benches/blocks/ring_top_wire.sp doubles (see the figures).
* Figures (benches/blocks/ring.sp: band 3, vfine 1.2 V, real loads, ring_en high, no kick;
*   schematic), tt / ss / ff:
*   freq 4.688 / 3.574 / 6.164 GHz (4.689 / 3.566 / 6.185 before the hold circuit); i swing
*   332 / 308 / 341 mV (L2, single-ended p-p), mid 1.49 / 1.44 / 1.56 V; current of the ring
*   and its buffers 8.29 / 7.40 / 9.27 mA; phases after i: c45 39.0 / 38.0 / 39.4, q 89.95 /
*   89.98 / 89.99, c135 130.9 / 130.4 / 131.1 degrees (inside the ring the stages are 45
*   degrees apart; i and q carry equal loads, c45 only 15 fF and c135 a divider, so their
*   buffers run 4 to 7 degrees early); start from the DC point: half amplitude after 1.12 /
*   1.86 / 0.53 ns.
* Enable (benches/blocks/ring_enable.sp, same loads, ring_en from 1.2 V through 1 kohm, low
*   for the operating point, released with a 50 ps edge; schematic), tt / ss / ff: the
*   operating point converges in gmin stepping with no .ic on the ring; held o_p - o_n of
*   stages 1..4: 267 / 160 / 372 / 374 mV at tt, 238 / 150 / 354 / 362 at ss, 270 / 168 /
*   383 / 384 at ff, i held at +0.30 V; worst in hold: Vbc 0.38 / 0.37 / 0.38 V, Vce npn13G2
*   1.21 / 1.12 / 1.27 V, npn13G2v 1.51 / 1.48 / 1.58 V; ring current in hold 9.07 / 8.07 /
*   10.15 mA. From ring_en crossing vdd/2 to the first full swing of o1: 193 / 388 / 143 ps
*   (0.91 / 1.39 / 0.88 periods), of i 172 / 251 / 126 ps; frequency after release 4.690 /
*   3.576 / 6.166 GHz. The start leaves a slow I/Q residue: q 89.17 / 89.31 / 89.13 degrees
*   after i at 2.5 ns, 89.43 / 89.52 / 89.34 at 4.5 ns, about 89.7 at 9.5 ns in a 10 ns run outside the
*   benches at tt; entering the hold (ring_en falling) stops the ring within about 4 ns at tt.
* Tuning (benches/blocks/ring_sweep.sp, ring_en high, schematic; GHz at vfine 0.7 / 1.2 /
*   1.7 V; every point within 0.031 GHz, 0.7 %, of the table before the hold circuit):
*   band   tt                   ss                   ff
*   0      3.30 3.67 4.34       2.54 2.82 3.30       4.31 4.81 5.77
*   1      3.56 3.96 4.67       2.73 3.03 3.54       4.65 5.19 6.21
*   2      3.89 4.32 5.09       2.97 3.30 3.84       5.08 5.67 6.78
*   3      4.23 4.69 5.51       3.23 3.57 4.15       5.53 6.16 7.35
*   4      4.71 5.22 6.13       3.58 3.96 4.60       6.17 6.88 8.19
*   5      5.16 5.71 6.67       3.91 4.32 4.99       6.76 7.52 8.90
*   6      5.73 6.33 7.35       4.34 4.78 5.48       7.50 8.33 9.80
*   7      6.29 6.92 7.97       4.75 5.21 5.93       8.19 9.07 10.58
*   contiguous coverage: tt 3.30 to 7.97, ss 2.54 to 5.93, ff 4.31 to 10.58 GHz.
*   Kvco at tt: band 4 1.02 / 1.81 GHz/V (lower / upper half of vfine), band 3 0.92 / 1.64.
* Pushing (benches/blocks/ring_push.sp, band 4, vfine 1.2 V, vcc 2.375 to 2.625 V, tt,
*   schematic): +18.4 MHz/V (+0.96 MHz/V before the hold circuit: the hold devices' drain
*   junctions, 2.8 fF a node, lose capacitance as vcc rises).
.subckt harx_ring i_p i_n q_p q_n c135_p c135_n vfine vref b0 b1 b2 ring_en vbn vcc vdd vss
* the reference of the fine pairs and the band inverters, and the preset's target (vref out)
Xref vref vbn vcc vss harx_ring_ref
* stage k: primary from stage k-1, secondary from stage k-2; the crossing is at stage 1's inputs
Xs1 o4_n o4_p o3_n o3_p o1_p o1_n vfine b0 b1 b2 ring_en vbn vcc vref vss harx_ring_stage
Xs2 o1_p o1_n o4_n o4_p o2_p o2_n vfine b0 b1 b2 vdd vbn vcc vref vss harx_ring_stage
Xs3 o2_p o2_n o1_p o1_n o3_p o3_n vfine b0 b1 b2 vdd vbn vcc vref vss harx_ring_stage
Xs4 o3_p o3_n o2_p o2_n o4_p o4_n vfine b0 b1 b2 vdd vbn vcc vref vss harx_ring_stage
Xb1 o1_p o1_n i_p i_n vbn vcc vss harx_cml_buf
Xb3 o3_p o3_n q_p q_n vbn vcc vss harx_cml_buf
Xb4 o4_p o4_n c135_p c135_n vbn vcc vss harx_cml_buf
* stage 2's buffer load without the buffer: harx_cml_buf's input pair, its 4-unit tail and its
* collector loads (the same devices, sizes and currents), no followers
XQd1  da_n o2_p dde  vss npn13G2 Nx=1 selft=0 dtemp=1.54
XQd2  da_p o2_n dde  vss npn13G2 Nx=1 selft=0 dtemp=1.54
XQdt  dde  vbn  ddt  vss npn13G2v Nx=1 m=4 selft=0 dtemp=0.72
XRdt  ddt  vss  vss  rppd w=1e-6 l=7e-6 m=4
XRd1  vcc  da_n vss  rppd w=2e-6 l=5.63e-6
XRd2  vcc  da_p vss  rppd w=2e-6 l=5.63e-6
Cwo1p o1_p vss 10f
Cwo1n o1_n vss 10f
Cwo2p o2_p vss 10f
Cwo2n o2_n vss 10f
Cwo3p o3_p vss 10f
Cwo3n o3_n vss 10f
Cwo4p o4_p vss 10f
Cwo4n o4_n vss 10f
.ends harx_ring
