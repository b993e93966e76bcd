* harx_alexander_pd: half-rate Alexander (bang-bang) phase detector, HBT CML
*
* Ports: din_p din_n (in, L1, 10 Gb/s), ci_p ci_n cq_p cq_n (in, L2, 5 GHz, Q 50 ps after
*        I), d0_p d0_n d1_p d1_n (out, L1, the even and odd bits at 5 Gb/s, aligned),
*        up_p up_n dn_p dn_n (out, L1, to the charge pump), vbn, vcc (2.5 V), vss
*
* Topology: eight harx_cml_latch, two harx_cml_xor, four dummy clock pairs.
*   S0: XS0A (open while I low), XS0B (open while I high): a flip-flop on I rising, which
*       samples bit n; then XS0C (open while I low) holds it from I falling.
*   E:  XEA (open while Q low), XEB (open while Q high): a flip-flop on Q rising, which
*       samples the edge between bits n and n+1; then XEC (open while I low).
*   S1: XS1A (open while I high), XS1B (open while I low): a flip-flop on I falling, which
*       samples bit n+1.
*   S0, E and S1 all change just after I falls and then hold for a whole clock period.
*   XUP: up = S0 xor E (the edge sample equals the later bit: the clock is late);
*   XDN: dn = S1 xor E (the edge sample equals the earlier bit: the clock is early).
*   E drives the b input (the level-shifted, slower one) of both XORs, so that the two
*   outputs see the same input delays and their glitches match.
*   d0 = S0 (the bit sampled at I rising), d1 = S1 (the bit sampled at I falling).
*   Clock loads: I carries six latch clock pairs (XS0A/B/C, XEC, XS1A/B); Q carries the
*   two of XEA/XEB and four dummy clock pairs here, so both see six equal pairs.
* Sampling points: the PD examines only the transitions at Q's rising edge, from the even
*   bit (S0, at I rising) to the odd bit after it (S1, at I falling); the loop puts Q's
*   rising crossing on those transitions, and nothing places I's falling crossing or Q's
*   falling one. With s the I-to-Q delay (50 ps nominal) and h I's high time (100 ps at 50 %
*   duty), an even bit is sampled 50 ps - s after its middle and an odd bit h - s - 50 ps
*   after its middle. So I's duty cycle and the I/Q skew set the odd bits' sampling point,
*   1 ps for each ps of error (1 % of I's duty is 2 ps), with no correction from the loop;
*   the skew moves the even bits' point by the same amount, the duty cycle the odd bits'
*   alone. benches/blocks/pd.sp (schematic) drives I and Q from sources of 50 % duty, 50 ps
*   apart: it gives the I-to-Q delay at the pins (50.15 ps at tt, below) but no duty cycle
*   of I at the pins, and so does not measure the odd bits' offset from mid-bit; nor does
*   benches/blocks/ring.sp, which gives the ring's I-to-Q phase (89.95 deg at 4.69 GHz at
*   tt, schematic: 0.03 ps from a quarter period) and no duty cycle.
* Dummy clock pair: an npn13G2 pair on cq with a 5-unit tail (the same current, so the
*   same diffusion capacitance, as a latch's clock pair); each collector goes to a
*   diode-connected npn13G2 from vcc, which holds it one Vbe below vcc as a latch's data
*   or hold pair does (clock-pair Vce about 0.85 V, as in the latch).
* Currents at tt: 8 latches x 0.5 mA + 2 XORs x 0.9 mA + 4 dummies x 0.5 mA = 7.8 mA.
* Wire loads (estimated): din forks to three data pairs (10 fF a side), the I and Q nets
* run to six clock pairs each (10 fF a side on both, kept equal), E runs to two XORs
* (5 fF a side).
* Loads it is built for: d0 and d1 each drive one harx_demux12 input (two data pairs); up
* and dn each drive harx_cp's input followers (XQFUP.., npn13G2 bases) and 10 fF a side.
* Figures (benches/blocks/pd.sp: 10 Gb/s PRBS7 of 20 ps 20-80% through 600 ohm; I and Q
* at 5 GHz, 30 ps 20-80%, from kit emitter followers on 1 mA; d0/d1 loaded by a demux12
* input, up/dn by a copy of harx_cp's input stage and 10 fF a side; the whole bench at the
* rail's ripple crest, vcc + 12.5 mV; averages over 20 clock periods, 12 transitions
* examined), at tt:
*   polarity: average of up - dn (differential) -345 mV with the clock 20 or 10 ps early
*     and on time, +339 mV 10 or 20 ps late (0.96 and 0.94 of a fully decided detector);
*     early: up -290 mV, dn +56 mV; late: up +55 mV, dn -284 mV;
*   lock point (sign change of up - dn) with the clock 6.6 +- 0.3 ps late of the data's
*     transitions at the Q crossings: the latches decide about 6.6 ps before their clock
*     crossing, the same for S0, E and S1, so at lock S0 samples mid-bit, and S1 too
*     with the bench's 50 % duty of I (its duty at the pins is not printed);
*   d0 and d1: 0 errors in 40 bits at each of the 9 clock phases run;
*   delays from the I falling crossing: d0 18.1 ps, d1 18.3 ps, dn 29.1 ps, up 31.8 ps;
*   I to Q delay at the pins 50.15 ps for 50 ps at the sources (equal I/Q loads);
*   current 7.77 mA; worst Vce 1.19 V (npn13G2: a latch's clock pair, XEA; the XORs'
*     level-shift followers 1.19 V too), 1.53 V (npn13G2v, the followers' sources); tail
*     Vbc at most 0.28 V forward.
*   ss (2.3875 V, 125 C): -335 / +323 mV (0.93 / 0.90), lock 8.4 ps late, 0 bit errors,
*     d0 23.7 ps, dn 44.0 ps, up 43.9 ps, 6.94 mA, Vce 1.13 / 1.49 V.
*   ff (2.6375 V, -40 C): -350 / +347 mV (0.97 / 0.96), lock 5.3 ps late, 0 bit errors,
*     d0 14.0 ps, dn 23.0 ps, up 23.6 ps, 8.64 mA; worst Vce 1.242 V (npn13G2, the XOR
*     followers; the latches' clock pairs 1.223 V), limit 1.4 V; 1.596 V (npn13G2v, the
*     XOR followers' sources), limit 2.2 V; tail Vbc at most 0.32 V forward.
* Self-heating as a static rise (docs/notes/hbt-static-rise.md): every HBT line carries
* selft=0 dtemp=X, X its mean temperature rise at tt in K above the die temperature,
* measured with the kit's self-heating on from the VBIC thermal node (the periodic steady
* state of rth || cth over the switching window, passes until each rise equals its start)
* by tools/hbt_thermal_blocks.sh and tools/hbt_thermal_cells.py in the runs of 2026-12-20
* (build/thermal) on the netlist of commit 597c90f, from benches/blocks/pd.sp (cml.toml: 1.2 to
* 5.2 ns of its nominal run).
* The lines of a symmetric pair take one figure (the mean of both sides and of every
* instance); span = the least and greatest figure behind it at tt; swing = the largest
* peak-to-peak excursion of a thermal node over the pattern at tt, so the static figure
* is within half of it of the dynamic one (rth cth: 4.9 ns for npn13G2, 7.6 ns for
* npn13G2v, Nx=1: 50 to 76 bits). ss (125 C) and ff (-40 C) means for the spread.
*   lines                          dtemp tt  span tt       swing  ss     ff
*   XQy1a, XQy1b, XQy2a, XQy2b, XQy3a, XQy3b, XQy4a, XQy4b 2.58      2.54 to 2.62  0.02   2.15   3.00
*   XQd1a, XQd1b, XQd2a, XQd2b, XQd3a, XQd3b, XQd4a, XQd4b 2.40      2.36 to 2.44  0.02   1.94   2.82
*   XQy1t, XQy2t, XQy3t, XQy4t     0.30      0.30 to 0.30  0.00   0.28   0.35
.subckt harx_alexander_pd din_p din_n ci_p ci_n cq_p cq_n d0_p d0_n d1_p d1_n
+ up_p up_n dn_p dn_n vbn vcc vss
* ---- S0: flip-flop on I rising, then a latch open while I is low
XS0A din_p din_n ci_n ci_p s0a_p s0a_n vbn vcc vss harx_cml_latch
XS0B s0a_p s0a_n ci_p ci_n s0b_p s0b_n vbn vcc vss harx_cml_latch
XS0C s0b_p s0b_n ci_n ci_p d0_p  d0_n  vbn vcc vss harx_cml_latch
* ---- E: flip-flop on Q rising, then a latch open while I is low
XEA  din_p din_n cq_n cq_p ea_p  ea_n  vbn vcc vss harx_cml_latch
XEB  ea_p  ea_n  cq_p cq_n eb_p  eb_n  vbn vcc vss harx_cml_latch
XEC  eb_p  eb_n  ci_n ci_p e_p   e_n   vbn vcc vss harx_cml_latch
* ---- S1: flip-flop on I falling
XS1A din_p din_n ci_p ci_n s1a_p s1a_n vbn vcc vss harx_cml_latch
XS1B s1a_p s1a_n ci_n ci_p d1_p  d1_n  vbn vcc vss harx_cml_latch
* ---- early/late XORs, E on b in both
XUP  d0_p d0_n e_p e_n up_p up_n vbn vcc vss harx_cml_xor
XDN  d1_p d1_n e_p e_n dn_p dn_n vbn vcc vss harx_cml_xor
* ---- four dummy clock pairs on Q (load balance of I and Q)
XQy1a y1a cq_p y1t vss npn13G2 Nx=1 selft=0 dtemp=2.58
XQy1b y1b cq_n y1t vss npn13G2 Nx=1 selft=0 dtemp=2.58
XQd1a vcc vcc y1a vss npn13G2 Nx=1 selft=0 dtemp=2.40
XQd1b vcc vcc y1b vss npn13G2 Nx=1 selft=0 dtemp=2.40
XQy1t y1t vbn y1e vss npn13G2v Nx=1 m=5 selft=0 dtemp=0.30
XRy1t y1e vss vss rppd w=1e-6 l=7e-6 m=5
XQy2a y2a cq_p y2t vss npn13G2 Nx=1 selft=0 dtemp=2.58
XQy2b y2b cq_n y2t vss npn13G2 Nx=1 selft=0 dtemp=2.58
XQd2a vcc vcc y2a vss npn13G2 Nx=1 selft=0 dtemp=2.40
XQd2b vcc vcc y2b vss npn13G2 Nx=1 selft=0 dtemp=2.40
XQy2t y2t vbn y2e vss npn13G2v Nx=1 m=5 selft=0 dtemp=0.30
XRy2t y2e vss vss rppd w=1e-6 l=7e-6 m=5
XQy3a y3a cq_p y3t vss npn13G2 Nx=1 selft=0 dtemp=2.58
XQy3b y3b cq_n y3t vss npn13G2 Nx=1 selft=0 dtemp=2.58
XQd3a vcc vcc y3a vss npn13G2 Nx=1 selft=0 dtemp=2.40
XQd3b vcc vcc y3b vss npn13G2 Nx=1 selft=0 dtemp=2.40
XQy3t y3t vbn y3e vss npn13G2v Nx=1 m=5 selft=0 dtemp=0.30
XRy3t y3e vss vss rppd w=1e-6 l=7e-6 m=5
XQy4a y4a cq_p y4t vss npn13G2 Nx=1 selft=0 dtemp=2.58
XQy4b y4b cq_n y4t vss npn13G2 Nx=1 selft=0 dtemp=2.58
XQd4a vcc vcc y4a vss npn13G2 Nx=1 selft=0 dtemp=2.40
XQd4b vcc vcc y4b vss npn13G2 Nx=1 selft=0 dtemp=2.40
XQy4t y4t vbn y4e vss npn13G2v Nx=1 m=5 selft=0 dtemp=0.30
XRy4t y4e vss vss rppd w=1e-6 l=7e-6 m=5
* ---- estimated wire loads
Cwdin1 din_p vss 10f
Cwdin2 din_n vss 10f
Cwci1  ci_p  vss 10f
Cwci2  ci_n  vss 10f
Cwcq1  cq_p  vss 10f
Cwcq2  cq_n  vss 10f
Cwe1   e_p   vss 5f
Cwe2   e_n   vss 5f
.ends harx_alexander_pd
