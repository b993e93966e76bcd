* harx_cdr: the half-rate bang-bang clock and data recovery of harx
*
* Ports: din_p din_n (in, L1, 10 Gb/s from the second CTLE), d0_p d0_n d1_p d1_n (out, L1,
*        even and odd bits at 5 Gb/s, aligned), c135_p c135_n (out, L2, the ring's 135-degree
*        phase for the divider), vctl (the loop's control voltage, observable),
*        b0 b1 b2 (coarse band, CMOS), pd_en tup tdn (CMOS, from the sequencer), ring_en
*        (CMOS, from the sequencer: low holds the ring stopped in its defined state),
*        preset (CMOS, from the sequencer: high holds vctl at the pump's preset reference,
*        vref, the ring's own reference from harx_ring_ref), vbn, vcc (2.5 V), vdd (1.2 V), vss
*
* Topology: harx_alexander_pd samples din on I and Q from harx_ring; its XOR early/late outputs
* drive harx_cp, which pumps harx_loop_filter; the filter's voltage vctl is the ring's fine
* control. The ring's I and Q buffers drive the PD (six latch clock pairs each, the PD balances
* them); c135 leaves for the divider chain (stage 2's phase has no buffer, harx_ring). The ring's
* reference vref (harx_ring_ref inside harx_ring) goes to the pump's preset switch.
* Start: while ring_en is low the ring stands in one defined static state (harx_ring_stage's
* hold on stage 1), and while preset is high vctl is held at vref, the fine pairs' balance
* point; every node of the loop then has one DC solution. The sequencer releases both.
* Loop (from the blocks' own figures, see their headers): the bang-bang frequency step is
* Icp * R1 * Kvco; the PD updates once a clock period (200 ps) on one transition in two.
* Estimated wire loads: the I and Q runs from the ring to the PD (15 fF a side each, equal), the
* up/dn runs to the charge pump (10 fF a side), vctl from the filter to the ring's four stages
* (20 fF), vref from the ring to the pump's preset switch (20 fF).
.subckt harx_cdr din_p din_n d0_p d0_n d1_p d1_n c135_p c135_n vctl b0 b1 b2
+ pd_en tup tdn ring_en preset vbn vcc vdd vss
Xpd   din_p din_n ci_p ci_n cq_p cq_n d0_p d0_n d1_p d1_n up_p up_n dn_p dn_n vbn vcc vss
+     harx_alexander_pd
Xcp   up_p up_n dn_p dn_n tup tdn pd_en preset vctl vref vbn vcc vdd vss harx_cp
Xlf   vctl vss harx_loop_filter
Xring ci_p ci_n cq_p cq_n c135_p c135_n vctl vref b0 b1 b2 ring_en vbn vcc vdd vss harx_ring
* ---- estimated wire loads
Cwci1 ci_p vss 15f
Cwci2 ci_n vss 15f
Cwcq1 cq_p vss 15f
Cwcq2 cq_n vss 15f
Cwup1 up_p vss 10f
Cwup2 up_n vss 10f
Cwdn1 dn_p vss 10f
Cwdn2 dn_n vss 10f
Cwvc  vctl vss 20f
Cwvr  vref vss 20f
.ends harx_cdr
