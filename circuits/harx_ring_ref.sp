* harx_ring_ref: the ring's quiet reference vref, off both rails: the fine pairs' reference gate,
* the band inverters' supply and the preset's target
*
* Ports: vref (out, about 1.19 V: harx_ring_stage's XMB gates and band inverters, harx_cp's preset
*        switch), vbn (unit tail bias from harx_bias), vcc (2.5 V), vss
*
* Why: with XMB's gate and the band inverters on vdd, the ring followed vdd by about -1 GHz/V
* (tt, band 4: -713 MHz/V through XMB, -418 through the inverters). vref must move by less than
* 0.1 V for each volt of either rail, hold its level over the corners near the fine range's
* middle, and take the preset's current (the loop filter's charge, up to about 1 mA) without
* leaving its level for long.
*
* Topology (bandgap-referred I x R, as every swing of the slice):
*   1. XQr/XRr: one unit tail cell on vbn (harx_bias: I x R_rppd is bandgap-referred) sinks the
*      unit current from a cascoded thick-oxide PMOS mirror on vcc.
*   2. Mirror: XPd (m=4) with its cascode XPdc and the bias resistor XRb between their gates
*      (a self-biased wide-swing cascode: XPd's Vsd is about I x XRb, 0.16 V); the output pair
*      XPo/XPoc (m=1) gives a quarter of the unit current, 25 uA, into vb.
*   3. I x R: vb feeds the diode XQd (npn13G2v) and the rppd XRv in series to vss: vr = 25 uA x
*      XRv = (unit current x 1.87 kohm) x XRv / (4 x 1.87 kohm), a multiple of the tails' own
*      bandgap-referred drop, and vb = vr + Vbe(XQd).
*   4. Follower: XQf (npn13G2v, 12 in parallel) from vcc, base at vb, emitter vref, on a 3-unit
*      tail XQft: vref = vb - Vbe(XQf) = vr, the two Vbe at the same current density (25 uA a
*      device) cancelling over temperature and corner. It sources the preset's current from vcc
*      (130 to 350 ohm), its tail sinks up to 3 units (0.27 to 0.33 mA); XCv (3 pF) decouples
*      vref.
*   Feed-forward only (no loop): its one state follows vbn, and its start is harx_bias's.
*
* Sizes and reasons:
*   XQr / XRr: the unit tail cell (docs/blocks.md), so the reference current is every tail's.
*   XPd, XPdc, XPo, XPoc: hv PMOS 20u/1u (mirror) and 20u/0.5u (cascodes): vcc nodes need the
*     thick oxide; at 25 uA a device XPd's Vsg is 0.93 V (tt), XPo sits at Vsd 0.20 V and XPoc
*     at 0.40 V: vb lies 0.61 / 0.62 / 0.66 V below vcc at tt / ss / ff. The cascode is there
*     for vcc: vref follows vcc by 1.5 % of a volt a volt (figures below), the tail XQr's and
*     the follower's Early effect included.
*   XRb: rppd 1u x 6u (1.6 kohm): 0.16 V at the unit current, XPd's Vsd, above its overdrive.
*   XRv: rppd 1u x 191u (about 48 kohm): vref 1.19 V at tt, the fine range's middle (0.7 to
*     1.7 V); rppd, the tails' material, so that 25 uA x XRv follows the tails' bandgap.
*   XQd: npn13G2v Nx=1 diode at 25 uA; XQf: npn13G2v Nx=1 m=12 at 25 uA each (300 uA in all):
*     the same density as XQd, so vref = vr; npn13G2v because XQf's Vce (vcc - vref, up to
*     1.45 V at ff with ripple) is above the npn13G2's 1.4 V BVCEO.
*   XQft / XRft: 3 unit tail cells (0.3 mA): the preset's sink side (vctl above vref) is the
*     tail; with 2 units the reference gave way at 200 uA at tt (11 kohm against 218 ohm).
*   XCv: cap_cmim 45u x 45u (about 3 pF): vref's decoupling (4 XMB gates, 12 band inverters,
*     the preset switch's junction hang on it).
* Currents: vcc 0.42 mA (unit 0.1, output 0.025, follower 0.3 mA), nothing from vdd.
*
* Figures (benches/blocks/ring_ref.sp, schematic: harx_bias and 600 unit tails on vbn, the four
* XMB gates on vref; every rail moved with all that is on it), tt / ss / ff:
*   vref 1.1926 / 1.1520 / 1.1982 V;
*   dvref/dvcc +0.0153 / +0.0225 / +0.0078 V/V (vcc +-0.125 V), dvref/dvdd +0.0354 / +0.0744 /
*   +0.0409 V/V (vdd +-0.06 V: harx_bias's own current follows vdd by that much, vbn
*   carries it, the cell adds nothing);
*   output resistance for 200 uA taken from vref 138 / 343 / 65 ohm, given into it 218 / 491 /
*   111 ohm; vcc current 420 / 375 / 467 uA; worst Vce 1.43 / 1.35 / 1.55 V at vcc + 0.125 V
*   (npn13G2v, BVCEO 2.2 V).
* In the ring (model bench block runs, schematic): see harx_ring's header for the pushing. Those
* runs, the lane and the figures above had dtemp=0 on this cell's four HBT lines; with the rises
* below, benches/blocks/ring_ref.sp at tt gave vref 1.1967 V (+4.1 mV; the other figures there
* within 0.5 mV/V and 0.5 ohm of those above).
* Self-heating as a static rise (docs/notes/hbt-static-rise.md): every HBT line carries
* selft=0 dtemp=X, X its rise at tt in K above the die temperature, from the VBIC thermal node
* at the operating point of benches/blocks/ring_ref.sp with the kit's self-heating on for this
* cell's HBTs (tools/hbt_thermal.py run --after op, then measure; runs of 2026-12-21 in
* build/explore, the cell is static: no swing). ss (125 C) and ff (-40 C) from the same
* operating point at those corners.
*   lines                          dtemp tt  ss     ff
*   XQr                            0.70      0.64   0.79
*   XQd                            0.093     0.068  0.115
*   XQf (each of 12)               0.19      0.17   0.21
*   XQft (each of 3)               0.53      0.46   0.59
.subckt harx_ring_ref vref vbn vcc vss
* ---- reference current: one unit tail cell on vbn
XQr   n2   vbn  er   vss npn13G2v Nx=1 selft=0 dtemp=0.70
XRr   er   vss  vss  rppd w=1e-6 l=7e-6
* ---- self-biased cascoded PMOS mirror on vcc (4 : 1)
XPd   pm   n1   vcc  vcc sg13_hv_pmos w=20u l=1u m=4 as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05
XPdc  n1   n2   pm   vcc sg13_hv_pmos w=20u l=0.5u m=4 as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05
XRb   n1   n2   vss  rppd w=1e-6 l=6e-6
XPo   om   n1   vcc  vcc sg13_hv_pmos w=20u l=1u m=1 as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05
XPoc  vb   n2   om   vcc sg13_hv_pmos w=20u l=0.5u m=1 as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05
* ---- I x R with a diode above it; the follower takes the diode's Vbe off again
XQd   vb   vb   vr   vss npn13G2v Nx=1 selft=0 dtemp=0.093
XRv   vr   vss  vss  rppd w=1e-6 l=191e-6
XQf   vcc  vb   vref vss npn13G2v Nx=1 m=12 selft=0 dtemp=0.19
XQft  vref vbn  eft  vss npn13G2v Nx=1 m=3 selft=0 dtemp=0.53
XRft  eft  vss  vss  rppd w=1e-6 l=7e-6 m=3
XCv   vref vss  cap_cmim w=45e-6 l=45e-6
.ends harx_ring_ref
