* harx_cml2cmos: CML (L1) to 1.2 V CMOS converter: HBT level shift, NMOS differential pair
* with a PMOS mirror load, two CMOS inverters
*
* Ports: in_p in_n (in, L1: vcc and vcc - 0.3 V, 2.35 V common mode at tt, from a CML
*        stage's 600 ohm rppd loads), out (out, 1.2 V CMOS on vdd, high while in_p > in_n),
*        vcc (2.5 V), vdd (1.2 V), vss
*
* Topology:
*   level shift (vcc)  XQfp/XQfn emitter followers (npn13G2, collectors on vcc, bases on
*                      in_p/in_n), each into a diode-connected npn13G2 (XQdp/XQdn) and an
*                      rppd pull-down (XRp/XRn) to vss: lp/ln = in - 2 Vbe, 0.66 to 0.94 V
*                      at tt (0.72 to 1.00 V at ss, 0.65 to 0.94 V at ff; 0.97 to 1.26 V at
*                      ff and 125 C, 0.41 to 0.69 V at ss and -40 C: benches/blocks/
*                      div_probe.sp, schematic, below).
*   amplifier (vdd)    NMOS pair XMn1/XMn2 (gates lp/ln), tail XMnt (gate on vdd), PMOS
*                      mirror XMp1/XMp2: a single-ended output a.
*   output (vdd)       Xi1 sg13g2_inv_1, Xi2 sg13g2_inv_2: full swing on out.
* No HBT tail: the ports carry no vbn, and the followers' pull-downs are plain rppd
* resistors, whose current follows the level (unit tail cells are for switching pairs).
*
* Levels and device stress: XQf Vce = vcc - (in - Vbe) = Vbe to Vbe + 0.3 V (at most
* 1.2 V at ff, -40 C); XQd Vce = Vbe. The nodes above 1.32 V (e1p, e1n, the inputs) touch
* only HBTs. lp/ln, two Vbe below vcc, rise as Vbe falls with temperature: their highest
* value in benches/blocks/div_probe.sp (schematic; runs of the bench's deck with measures of
* lp, ln and the pair's terminals added, outside the benches) is 0.94 V at tt, 1.00 V at ss,
* 0.94 V at ff, and 1.26 V at ff and 125 C (div_probe has no vcc ripple: 1.27 V with vcc at
* its ripple crest, 2.6375 V). On the pair XMn1/XMn2, the only MOS on lp/ln, that is at most
* 1.27 V gate to bulk (vss), 0.89 V gate to source and 0.86 V gate to drain at ff and 125 C:
* every MOS on lp/ln stays within the thin oxide's 1.32 V (the kit's 1.2 V + 10 %), by
* 0.05 V at ff and 125 C with the ripple, so the MOS are thin-oxide.
*
* Sizes and reasons:
*   XQfp/XQfn/XQdp/XQdn npn13G2 Nx=1: the smallest emitter; at 60 uA its base presents a
*     few fF to the 600 ohm source (no visible slowing of the 30 ps input edges).
*   XRp/XRn rppd w=1u l=50u: 260 ohm/sq * 50 sq = 13 kohm; 0.8 V / 13 kohm = 62 uA a side
*     at tt. The falling edge of lp/ln is the resistor discharging about 10 fF (130 ps
*     time constant, 0.28 V swing): both sides see it, so the differential crossing stays
*     symmetric; a larger current buys little delay for 2.5 V current.
*   two Vbe of shift: puts lp/ln at 0.65 to 1.0 V at the three corners, inside the NMOS
*     pair's range (above Vgs + the tail's Vds, below vdd - Vsg(mirror) + Vth). It does not
*     hold at ss and -40 C, a case no corner runs: there lp/ln span 0.41 to 0.69 V and the
*     pair hardly conducts (not met; see the figures below).
*   XMn1 2 um / 0.13 um, XMn2 3 um / 0.13 um: 0.28 V single-ended (0.56 V differential)
*     steers the tail fully; the pair's gates are the 10 fF above. The 3 : 2 ratio is a
*     fail-safe offset (a line receiver's idle bias), an estimated 15 to 30 mV at the gates,
*     a few per cent of the swing: a balanced input (a CML stage at its balanced operating
*     point, before the ring runs) gives a defined CMOS level instead of a mid-rail one that
*     leaves the CMOS flip-flops behind it with no defined state. Without it the whole lane
*     deck's operating point fails (docs/notes/lane-operating-point.md).
*   XMnt 1 um / 0.5 um, gate on vdd: about 80 uA at tt (the ports carry no bias; the tail
*     follows vdd and the process: 65 uA at ss, 110 uA at ff).
*   XMp1/XMp2 2 um / 0.13 um: the mirror gives a about 0.1 to 1.15 V at the tail current.
*   Xi1 inv_1, Xi2 inv_2: square a up into full swing and drive the next block (a
*     harx_demux14 d input or a harx_cmos_div2 ck input, with wire: about 10 fF).
*   Cwlp/Cwln 2 fF: estimated wire load, follower to the pair's gates.
*
* Figures (this cell has no bench of its own: two benches measure it as the lane loads it):
*   as the clock's converter, benches/blocks/div_probe.sp (1.25 GHz L1 clock of 30 ps edges
*   through 600 ohm a side; ckc drives a harx_cmos_div2 and 20 fF of wire); as a stream's,
*   the word bench benches/word/word.sh (PRBS7 at 1.25 Gb/s, L1, 30 ps edges, 600 ohm a
*   side, the corner's vcc ripple; out drives one harx_demux14 d pin). Delays from the
*   input's differential zero crossing to out at vdd/2.
*                            tt            ss            ff
*   clock: rise / fall       195 / 179 ps  260 / 251 ps  147 / 132 ps   (div_probe)
*   clock: ckc duty cycle    48.1 %        48.9 %        48.1 %         (div_probe)
*   stream: delay min..max   140..157 ps   194..206 ps   103..121 ps    (word, 40 edges)
*   vcc current              124 uA        119 uA        139 uA         (word: 0.31 mW at tt)
*   vdd current, stream      87 uA         68 uA         120 uA         (word)
*   vdd current, clock       146 uA        123 uA        183 uA         (div_probe: 1.25 GHz
*                                                                        into the divider)
*   power, stream            414 uW        361 uW        515 uW         (word)
*   least BVCEO - Vce        0.33 V        0.42 V        0.26 V         (word, every HBT)
* The fail-safe offset shows as the rise delay's excess over the fall delay (16 ps at tt on
* the clock) and the 48 % duty cycle: the divider uses only ckc's rising edges, and a stream's
* bit narrows by at most the 17 ps spread above (2 % of 800 ps).
* Outside the corners (div_probe, schematic, the corner with --at temp):
*   ff at 125 C (1.26 V, 2.625 V): clock rise / fall 157 / 159 ps, ckc duty cycle 50.3 %;
*     lp/ln 0.97 to 1.26 V (the highest, above).
*   ss at -40 C (1.14 V, 2.375 V): lp/ln only 0.41 to 0.69 V, so the NMOS pair is nearly
*     off (the vdd current at the bench's operating point 0.26 uA, against 54 uA at tt);
*     clock rise / fall 506 / 281 ps, ckc duty cycle 22.0 %, and the bench fails: the first
*     divider misses a ck2 edge (docs/notes/cmos-c2c-slow-cold-level-shift.md). Not met at
*     ss and -40 C; noted, sizes unchanged.
* Self-heating as a static rise (docs/notes/hbt-static-rise.md): every HBT line carries
* selft=0 dtemp=X, X its mean temperature rise at tt in K above the die temperature,
* measured with the kit's self-heating on from the VBIC thermal node (the periodic steady
* state of rth || cth over the switching window, passes until each rise equals its start)
* by tools/hbt_thermal_blocks.sh and tools/hbt_thermal_cells.py in the runs of 2026-12-20
* (build/thermal) on the netlist of commit 597c90f, from benches/blocks/div_probe.sp (cmos.toml:
* the converter on the 1.25 GHz clock, 10 to 29.2 ns).
* The ss and ff not measured (the runs were ended to leave the machine to the lanes).
* The lines of a symmetric pair take one figure (the mean of both sides and of every
* instance); span = the least and greatest figure behind it at tt; swing = the largest
* peak-to-peak excursion of a thermal node over the pattern at tt, so the static figure
* is within half of it of the dynamic one (rth cth: 4.9 ns for npn13G2, 7.6 ns for
* npn13G2v, Nx=1: 50 to 76 bits). ss (125 C) and ff (-40 C) means for the spread.
*   lines                          dtemp tt  span tt       swing  ss     ff
*   XQfp                           0.63      0.63 to 0.63  0.01   -      -
*   XQfn                           0.63      0.63 to 0.63  0.01   -      -
*   XQdp                           0.55      0.55 to 0.55  0.01   -      -
*   XQdn                           0.55      0.55 to 0.55  0.01   -      -
.subckt harx_cml2cmos in_p in_n out vcc vdd vss
* ---- level shift: emitter followers and diodes on vcc, two Vbe down
XQfp vcc  in_p e1p vss npn13G2 Nx=1 selft=0 dtemp=0.63
XQfn vcc  in_n e1n vss npn13G2 Nx=1 selft=0 dtemp=0.63
XQdp e1p  e1p  lp  vss npn13G2 Nx=1 selft=0 dtemp=0.55
XQdn e1n  e1n  ln  vss npn13G2 Nx=1 selft=0 dtemp=0.55
XRp  lp   vss  vss rppd w=1e-6 l=50e-6
XRn  ln   vss  vss rppd w=1e-6 l=50e-6
* estimated wire load: follower to the pair's gates
Cwlp lp vss 2f
Cwln ln vss 2f
* ---- amplifier: NMOS pair, PMOS mirror load, tail on vdd
XMnt ns   vdd vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
XMn1 m    lp  ns  vss sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
XMn2 a    ln  ns  vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06
XMp1 m    m   vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
XMp2 a    m   vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
* ---- output: two inverters to full swing
Xi1 b   a vdd vss sg13g2_inv_1
Xi2 out b vdd vss sg13g2_inv_2
.ends harx_cml2cmos
