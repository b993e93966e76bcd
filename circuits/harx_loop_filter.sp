* harx_loop_filter: second-order loop filter of the bang-bang phase loop
*
* Ports: vctl (charge-pump output and the ring's fine control vfine, 0.7 to 1.7 V), vss.
*
* Topology: R1 (rsil) in series with C1 (cap_cmim) from vctl to vss, C2 (cap_cmim) from vctl
* to vss. The relations are those of the dissertation, section 5.1: the bang-bang frequency
* step is dF = Icp * R1 * Kvco (eq. 5.2); C1 integrates the frequency offset, C2 only
* smooths the proportional step.
*
* Sizes and their reasons (Icp = 200 uA from harx_cp; Kvco from the ring's tuning table).
* The Kvco spans and bang-bang steps quoted here are those of the ring before harx_ring_ref and
* its resizing (commit 22b301a's ring); harx_ring's header has the present tuning table and Kvco
* (tt band 3 0.98 / 1.77 GHz/V), and these steps were not computed again from it:
*  R1: rsil w=2u l=48.6u, 170 ohm at tt and 27 C (7.0 ohm/sq; 24.3 squares): Icp * R1 = 34 mV.
*      Until the ring was drawn R1 was 57.2u, 200 ohm: on the drawn ring's extraction the lane
*      at ss hands over in band 7 at 1.23 V, where Kvco is 1.35 GHz/V (the schematic's band 6
*      at 0.91 V: 0.78), and with R1 at 301 ohm there dF was 71 MHz and the recovered clock
*      wandered 0.2007 UIpp, past the specification's 0.2 (docs/notes/lane-clock-wander-extracted-ss.md):
*      15 % less R1 takes dF at the extraction's hand-overs to about 56 / 60 / 49 MHz at tt /
*      ss / ff (from 66 / 71 / 58), still above twice the start code's error. The figures below
*      that name 200 ohm are of the former length. rsil moves
*      with temperature (+0.3 %/K) and corner: the lf bench gives R1 202.8 / 301.2 / 138.9 ohm
*      at tt / ss (125 C) / ff (-40 C). Kvco is not one figure: harx_ring's tuning table
*      (benches/blocks/ring_sweep.sp, schematic, the GHz at vfine 0.7 / 1.2 / 1.7 V) gives,
*      over the lower and upper half of the fine range, 0.74 to 2.10 GHz/V at tt over the
*      eight bands, 0.56 to 1.44 at ss and 1.00 to 3.02 at ff, the upper half 1.6 to 1.9 times
*      the lower. (The bench at tt, run again on 2026-12-20 on the ring of commit 22b301a,
*      signoff sim benches/blocks/ring.toml ring_sweep, 799 CPU s: every point of the table
*      to its two decimals; band 4 1.024 / 1.812 GHz/V, band 0's lower half 0.73, band 7's
*      upper 2.11. ss and ff were not run again.) The step dF = Icp * R1 * Kvco (Icp at vctl = 1.2 V, signoff sim
*      benches/blocks/cp.toml cp, 2026-12-20, schematic: 198.0 / 175.4 / 220.8 uA at tt / ss
*      / ff):
*        tt, band 4 (the CI lane's hand-over, vctl 1.056 V, lower half, 1.02 GHz/V): 41.0
*          MHz, 0.82 % of 5 GHz; in the upper half (1.81 GHz/V) 72.7 MHz;
*        ss, band 7 (1.028 V, lower half, 0.92 GHz/V): 48.6 MHz; upper half (1.44) 76.1 MHz;
*        ff, band 0 (1.311 V, upper half, 1.92 GHz/V): 58.9 MHz; lower half (1.00) 30.7 MHz;
*      over every band, half and corner 30 to 93 MHz (ss band 0 lower half to ff band 7
*      upper half). (The first text said 40 to 65 MHz for Kvco 1.0 to 1.6 GHz/V, and 45 to
*      55 MHz at ss and ff: Kvco is wider than that.)
*      Why 200 ohm: the first cut's 500 ohm (dF 100 to 160 MHz) let the recovered clock wander
*      0.33 UIpp at tt over the lane's compared window (each PD decision pumps for one 200 ps
*      clock period and the loop's latency adds two or three more of the same sign), beyond
*      the specification's 0.2 UIpp; the wander scales with dF. The step must still exceed
*      the start code's frequency error (about 20 MHz at tt) at a transition density of
*      one half, so it is not made smaller (docs/notes/lane-clock-wander.md).
*      Width 2u carries the 200 uA pulses at 0.1 mA/um.
*  C1: cap_cmim 129u x 129u (16,641 um2), 25 pF. R1*C1 = 5 ns = 50 UI, so the integral
*      path per unit interval (Icp * 100 ps / C1 = 0.8 mV, 0.8 MHz) is 1/50 of the
*      proportional step (the dissertation, section 5.1: the control voltage tracks Icp*R1
*      when C1 is large). A trim pulse of harx_cp (12.5 uA for 6.4 ns, 80 fC) leaves
*      80 fC / 25.2 pF = 3.2 mV on vctl: 3.2 MHz, 640 ppm at 5 GHz, inside the 1000 ppm window.
*  C2: cap_cmim 10u x 10u, 0.15 pF of area (0.168 pF with its fringe, lf bench). With the
*      charge pump's own output capacitance and the ring's vfine input (about 0.1 to 0.2 pF
*      more, estimated) the pole 1/(2 pi R1 C2) stays near 2.5 GHz (4.7 GHz for C2 alone), so
*      the proportional step arrives within one UI.
*
* Figures of the first cut (R1 500 ohm; benches/blocks/lf.sp, ac, tt / ss / ff): R1 500 / 744
* / 342 ohm; C1 25.0 / 27.5 / 22.5 pF; C2 0.168 / 0.183 / 0.153 pF; zero 12.7 / 7.8 / 20.7 MHz;
* pole 1.91 / 1.18 / 3.06 GHz; 80 fC moves vctl by 3.18 / 2.89 / 3.53 mV. With R1 at 200 ohm
* (signoff sim benches/blocks/cp.toml lf, 2026-12-20, schematic, tt / ss / ff): R1 202.8 /
* 301.2 / 138.9 ohm; C1 24.99 / 27.50 / 22.49 pF; C2 0.158 / 0.173 / 0.143 pF; zero 31.4 /
* 19.2 / 50.9 MHz; pole 4.99 / 3.07 / 8.05 GHz (C2 alone); 80 fC 3.18 / 2.89 / 3.54 mV. In the
* cp bench (the same day, tt) one trim pulse of harx_cp moves vctl by +3.69 / -3.16 mV (its
* switch adds charge to the 80 fC).
.subckt harx_loop_filter vctl vss

* ---- proportional and integral branch: R1 in series with C1 ----------------------------------
XR1 vctl m   vss rsil w=2e-6 l=48.6e-6
XC1 m    vss cap_cmim w=129e-6 l=129e-6

* ---- ripple capacitor C2 -------------------------------------------------------------------
XC2 vctl vss cap_cmim w=10e-6 l=10e-6
.ends harx_loop_filter
