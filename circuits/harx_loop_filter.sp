* harx_loop_filter: second-order loop filter of the bang-bang phase loop
*
* Ports: vctl (charge-pump output and the ring's fine control vfine, 0.7 to 1.7 V), vss.
*
* Topology: R1 (rsil) in series with C1 (cap_cmim) from vctl to vss, C2 (cap_cmim) from vctl
* to vss. The relations are those of the dissertation, section 5.1: the bang-bang frequency
* step is dF = Icp * R1 * Kvco (eq. 5.2); C1 integrates the frequency offset, C2 only
* smooths the proportional step.
*
* Sizes and their reasons (Icp = 200 uA from harx_cp, Kvco about 1 GHz/V):
*  R1: rsil w=2u l=57.2u, 200 ohm at tt and 27 C (7.0 ohm/sq): Icp * R1 = 40 mV, dF = 40 to
*      65 MHz (Kvco 1.0 to 1.6 GHz/V in the fine range's halves), 0.8 to 1.3 % of 5 GHz.
*      rsil moves with temperature (+0.3 %/K) and corner: about 298 ohm at ss/125 C and 137
*      ohm at ff/-40 C (the first cut's 500 ohm read 744 / 342 ohm there), so dF stays near
*      45 to 55 MHz at those corners with their Icp and Kvco.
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
* the lf bench at tt gives R1 202.8 ohm, zero 31.4 MHz, pole 4.99 GHz (C2 alone), 80 fC
* 3.18 mV. In the cp bench one trim pulse of harx_cp moves vctl by +3.71 / -3.19 mV at tt (its
* switch adds charge to the 80 fC).
.subckt harx_loop_filter vctl vss

* ---- proportional and integral branch: R1 in series with C1 ----------------------------------
XR1 vctl m   vss rsil w=2e-6 l=57.2e-6
XC1 m    vss cap_cmim w=129e-6 l=129e-6

* ---- ripple capacitor C2 -------------------------------------------------------------------
XC2 vctl vss cap_cmim w=10e-6 l=10e-6
.ends harx_loop_filter
