* harx_cml_xor: HBT CML XOR (Gilbert cell), y = a xor b
*
* Ports: a_p a_n (in, L1), b_p b_n (in, L1), y_p y_n (out, L1, unbuffered),
*        vbn (tail bias from harx_bias), vcc (2.5 V), vss
*
* Topology (two-level CML):
*   level shift: emitter followers XQf1/XQf2 (npn13G2) take b to L2 (bl_p, bl_n), each
*                pulled down by 2 unit tail cells (0.2 mA at tt)
*   L1 top:      two pairs on a: XQa1/XQa2 under bl_p, XQa3/XQa4 under bl_n, collectors
*                crossed, so b high inverts a (y = not a) and b low passes it (y = a)
*   L2 lower:    pair XQb1/XQb2 on bl_p/bl_n steers the tail into one top pair
*   tail:        5 unit tail cells from vbn: 0.5 mA at tt; loads rppd to vcc
*
* Levels at tt: y high vcc, low vcc - 0.30 V (L1); bl at vcc - 0.15 V - 0.83 V, about
* 1.5 V common mode (L2); top-pair emitters near vcc - 1.0 V; lower-pair Vce about
* Vbe(follower) + 0.15 V static, and more as b switches: the lower pair's off device reaches
* 1.22 / 1.11 / 1.30 V at tt / ss / ff (XQb1 as b rises, see the figures), the top pairs
* 0.97 / 0.88 / 1.02 V, the followers 1.11 / 1.02 / 1.17 V (benches/blocks/xor.sp, its
* measures ma1 to ma8 in the run's log; signoff sim benches/blocks/cml.toml xor, 2026-12-20,
* schematic); tail Vce about 0.5 V.
*
* Sizes and reasons:
*   tail K = 5 (0.5 mA) and loads rppd w=2u l=4.35u (600 ohm): 0.30 V single-ended swing,
*     the same levels and load resistance as harx_cml_latch, so either drives the other.
*   switching devices npn13G2 Nx=1: fT 240 GHz at 0.5 mA, smallest input capacitance for
*     the latches that drive a and b.
*   followers K = 2 each (0.2 mA): the follower's falling edge is slewed by its own
*     current into the lower pair's base, its source's collector and the wire, about
*     20 fF, so 0.2 mA gives 10 V/ns (0.3 V in 30 ps at the worst); b changes at
*     most every 200 ps in the phase detector. 0.1 mA would halve that slew.
*   Cwb1/Cwb2 3 fF: estimated wire load of the shifted b nets; Cwy1/Cwy2 5 fF:
*     estimated wire load of the outputs inside the cell.
*
* Figures (benches/blocks/xor.sp: inputs of 20 ps 20-80% through 600 ohm, loaded by an
* npn13G2 pair with 20 fF of wire a side, heavier than the charge pump's followers), at tt:
*   current 0.90 mA (0.5 tail + 2 x 0.2 followers); swing 0.30 V single-ended; delay
*   14.5 ps from a, 19.6 ps from b (the follower adds 5 ps); worst Vce 1.22 V (npn13G2,
*   the lower pair's off device), 1.51 V (npn13G2v, the followers' sources); tail Vbc at
*   most 0.21 V forward. (In the phase detector, benches/blocks/pd.sp, with the rail at its
*   ripple crest, the followers see 1.19 V at tt and 1.24 V at ff, the detector's worst.)
*   ss (2.375 V, 125 C): 0.80 mA; swing 0.29 V; delay 16.8 ps from a, 26.3 ps from b; worst
*     Vce 1.11 V (npn13G2), 1.47 V (npn13G2v).
*   ff (2.625 V, -40 C): 1.00 mA; swing 0.30 V; delay 12.7 ps from a, 15.2 ps from b; worst
*     Vce 1.30 V (npn13G2, XQb1 as b rises: its collector, the idle top pair's emitter, is
*     still high while the tail node dips), 1.58 V (npn13G2v); tail Vbc at most 0.27 V
*     forward. 0.10 V under the npn13G2's 1.4 V: the tightest device of the CML logic.
* Self-heating as a static rise (docs/notes/hbt-static-rise.md): every HBT line carries
* selft=0 dtemp=X, X its mean temperature rise at tt in K above the die temperature,
* measured with the kit's self-heating on from the VBIC thermal node (the periodic steady
* state of rth || cth over the switching window, passes until each rise equals its start)
* by tools/hbt_thermal_blocks.sh and tools/hbt_thermal_cells.py in the runs of 2026-12-20
* (build/thermal) on the netlist of commit 597c90f, from benches/blocks/xor.sp (cml.toml: both
* inputs switching, 0.1 to 1.6 ns), the PD's two XORs in benches/blocks/pd.sp (1.2 to 5.2 ns)
* and the pump bench's two in benches/blocks/cp.sp (0.9 to 12.9 ns).
* The lines of a symmetric pair take one figure (the mean of both sides and of every
* instance); span = the least and greatest figure behind it at tt; swing = the largest
* peak-to-peak excursion of a thermal node over the pattern at tt, so the static figure
* is within half of it of the dynamic one (rth cth: 4.9 ns for npn13G2, 7.6 ns for
* npn13G2v, Nx=1: 50 to 76 bits). ss (125 C) and ff (-40 C) means for the spread.
*   lines                          dtemp tt  span tt       swing  ss     ff
*   XQf1, XQf2                     2.17      1.90 to 2.46  0.06   1.77   2.55
*   XQs1, XQs2                     0.71      0.65 to 0.77  0.02   0.62   0.83
*   XQa1, XQa2, XQa3, XQa4         0.81      0.00 to 2.87  0.24   0.64   0.96
*   XQb1, XQb2                     2.29      0.38 to 4.22  0.34   1.82   2.72
*   XQt                            0.34      0.34 to 0.35  0.00   0.33   0.40
.subckt harx_cml_xor a_p a_n b_p b_n y_p y_n vbn vcc vss
* ---- loads (L1)
XRl1  vcc  y_p  vss rppd w=2e-6 l=4.35e-6
XRl2  vcc  y_n  vss rppd w=2e-6 l=4.35e-6
* ---- b level shift to L2: emitter followers with 2-unit tails
XQf1  vcc  b_p  bl_p vss npn13G2 Nx=1 selft=0 dtemp=2.17
XQf2  vcc  b_n  bl_n vss npn13G2 Nx=1 selft=0 dtemp=2.17
XQs1  bl_p vbn  es1  vss npn13G2v Nx=1 m=2 selft=0 dtemp=0.71
XRs1  es1  vss  vss  rppd w=1e-6 l=7e-6 m=2
XQs2  bl_n vbn  es2  vss npn13G2v Nx=1 m=2 selft=0 dtemp=0.71
XRs2  es2  vss  vss  rppd w=1e-6 l=7e-6 m=2
* ---- top pairs on a (L1): b high -> y = not a, b low -> y = a
XQa1  y_p  a_p  e1   vss npn13G2 Nx=1 selft=0 dtemp=0.81
XQa2  y_n  a_n  e1   vss npn13G2 Nx=1 selft=0 dtemp=0.81
XQa3  y_n  a_p  e2   vss npn13G2 Nx=1 selft=0 dtemp=0.81
XQa4  y_p  a_n  e2   vss npn13G2 Nx=1 selft=0 dtemp=0.81
* ---- lower pair on shifted b (L2)
XQb1  e1   bl_p tail vss npn13G2 Nx=1 selft=0 dtemp=2.29
XQb2  e2   bl_n tail vss npn13G2 Nx=1 selft=0 dtemp=2.29
* ---- tail: 5 unit tail cells
XQt   tail vbn  et   vss npn13G2v Nx=1 m=5 selft=0 dtemp=0.34
XRt   et   vss  vss  rppd w=1e-6 l=7e-6 m=5
* ---- estimated wire loads
Cwb1  bl_p vss 3f
Cwb2  bl_n vss 3f
Cwy1  y_p  vss 5f
Cwy2  y_n  vss 5f
.ends harx_cml_xor
