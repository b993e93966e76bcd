* harx_cml_buf: HBT CML clock buffer, L1 in, L2 out
*
* Ports: in_p in_n (in, L1), out_p out_n (out, L2, out follows in), vbn (tail bias from
*        harx_bias), vcc (2.5 V), vss
*
* Topology: one npn13G2 pair (bases at L1, collectors a_p/a_n on rppd loads) on a 4-unit
* tail, then an npn13G2 emitter follower per side on a 6-unit tail: out = a - Vbe (L2).
*
* Levels at tt: a high vcc, low vcc - 0.31 V; out high vcc - Vbe (about 1.65 V), low about
* 1.32 V, mid 1.49 V (benches/blocks/ring.sp, schematic). Pair emitters near vcc - 0.15 - Vbe = 1.5 V.
* Worst Vce: follower at the low output, vcc - (a_low - Vbe) = 0.31 V + Vbe, 1.23 V at ff
* (2.625 V, -40 C) in benches/blocks/ring.sp, below 1.4 V with the 12.5 mV ripple peak.
*
* Currents: pair 0.4 mA, followers 2 x 0.6 mA: 1.6 mA from vcc.
*
* Sizes and reasons:
*   pair npn13G2 Nx=1: the smallest input capacitance (it loads a ring stage, one of three
*     bases on each ring node).
*   loads rppd 2u x 5.63u (765 ohm): 260 ohm/sq * 5.63 / 2.006 sq (the kit widens w by
*     6 nm) + 2 heads of 17.5 ohm = 765 ohm; 0.4 mA x 765 ohm = 0.31 V, the L2 swing. A run
*     of the load alone outside the benches (the schematic's rppd, the kit's model at
*     0.4 mA, res_typ) gave 762 ohm at 27 C (758 ohm at -40 C, 774 ohm at 125 C).
*   followers npn13G2 Nx=1 on 6 unit tails (0.6 mA): the worst load is the PD's I input, six
*     latch clock pairs (npn13G2 Nx=1 bases at 0.5 mA) plus 15 fF wire a side, about 90 fF;
*     at 5 GHz and 0.31 V the peak slope of the clock needs about 0.45 mA, and 0.6 mA keeps the
*     falling edge (the one the tail discharges) as fast as the rising one (follower on).
*   No estimated wire in this file: the buffer is drawn (harx_cml_buf in layout/harx_ring.py),
*     and the ring's three simulate as extracted, where each collector node carries 3.0 fF of
*     wire (signoff's extraction of harx_ring, 2026-12-21; the 3 fF estimate that stood here
*     until then). The front's three buffers (harx_rx_front, not drawn) therefore carry no wire
*     on these inner nodes, 3 fF a node short at 2.5 and 1.25 GHz.
*
* Figures (benches/blocks/ring.sp, buffer of ring stage 1 into six latch clock pairs and
* 15 fF a side; band 3, vfine 1.2 V): out_p swing 332 / 308 / 341 mV peak to peak
* single-ended at tt / ss / ff (4.69 / 3.57 / 6.19 GHz), mid level 1.49 / 1.44 / 1.56 V,
* 20-80 % rise 38.9 / 52.4 / 29.1 ps and fall 31.4 / 43.3 / 24.2 ps; worst Vce 1.18 / 1.09 /
* 1.23 V together with ring stage 1 (the follower's, at ff). Schematic; a run of the bench at
* tt with these loads gave the tt figures again (332 mV, 1.486 V mid, 38.9 / 31.4 ps).
* Self-heating as a static rise (docs/notes/hbt-static-rise.md): every HBT line carries
* selft=0 dtemp=X, X its mean temperature rise at tt in K above the die temperature,
* measured with the kit's self-heating on from the VBIC thermal node (the periodic steady
* state of rth || cth over the switching window, passes until each rise equals its start)
* by tools/hbt_thermal_blocks.sh and tools/hbt_thermal_cells.py in the runs of 2026-12-20
* (build/thermal) on the netlist of commit 597c90f, from benches/blocks/ring.sp (ring.toml: the
* ring's four buffers and the divider's, 4 to 6 ns).
* The ss figures from each device's dissipation (rth x mean power, tools/hbt_thermal.py power)
* in the ring bench's ss deck of signoff sim on the static-rise netlist
* (docs/notes/hbt-static-rise.md says why).
* The lines of a symmetric pair take one figure (the mean of both sides and of every
* instance); span = the least and greatest figure behind it at tt; swing = the largest
* peak-to-peak excursion of a thermal node over the pattern at tt, so the static figure
* is within half of it of the dynamic one (rth cth: 4.9 ns for npn13G2, 7.6 ns for
* npn13G2v, Nx=1: 50 to 76 bits). ss (125 C) and ff (-40 C) means for the spread.
*   lines                          dtemp tt  span tt       swing  ss     ff
*   XQ1, XQ2                       1.54      1.21 to 1.63  0.04   1.22   1.82
*   XQt                            0.72      0.70 to 0.76  0.00   0.62   0.84
*   XQf1, XQf2                     6.78      6.70 to 6.86  0.06   5.62   7.87
*   XQtf1, XQtf2                   0.69      0.68 to 0.69  0.00   0.59   0.81
.subckt harx_cml_buf in_p in_n out_p out_n vbn vcc vss
* ---- loads
XRl1  vcc  a_n  vss rppd w=2e-6 l=5.63e-6
XRl2  vcc  a_p  vss rppd w=2e-6 l=5.63e-6
* ---- pair (L1 inputs)
XQ1   a_n  in_p e    vss npn13G2 Nx=1 selft=0 dtemp=1.54
XQ2   a_p  in_n e    vss npn13G2 Nx=1 selft=0 dtemp=1.54
XQt   e    vbn  et   vss npn13G2v Nx=1 m=4 selft=0 dtemp=0.72
XRt   et   vss  vss  rppd w=1e-6 l=7e-6 m=4
* ---- emitter followers (L2 outputs)
XQf1  vcc  a_p  out_p vss npn13G2 Nx=1 selft=0 dtemp=6.78
XQf2  vcc  a_n  out_n vss npn13G2 Nx=1 selft=0 dtemp=6.78
XQtf1 out_p vbn ef1  vss npn13G2v Nx=1 m=6 selft=0 dtemp=0.69
XRtf1 ef1  vss  vss  rppd w=1e-6 l=7e-6 m=6
XQtf2 out_n vbn ef2  vss npn13G2v Nx=1 m=6 selft=0 dtemp=0.69
XRtf2 ef2  vss  vss  rppd w=1e-6 l=7e-6 m=6
.ends harx_cml_buf
