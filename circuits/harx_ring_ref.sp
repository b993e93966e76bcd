* harx_ring_ref: the ring's quiet reference vref (fine pair's reference gate, band inverters'
* supply, the preset's target), a bandgap-referred I x R off both rails
*
* Ports: vref (out, about 1.2 V), vbn (unit tail bias from harx_bias), vcc (2.5 V), vss
*
* (topology, sizes and figures: see below; first cut)
.subckt harx_ring_ref vref vbn vcc vss
* ---- reference current: one unit tail cell on vbn
XQr   n2   vbn  er   vss npn13G2v Nx=1 selft=0 dtemp=0
XRr   er   vss  vss  rppd w=1e-6 l=7e-6
* ---- self-biased cascoded PMOS mirror on vcc (4 : 1)
XPd   pm   n1   vcc  vcc sg13_hv_pmos w=20u l=1u m=4 as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05
XPdc  n1   n2   pm   vcc sg13_hv_pmos w=20u l=0.5u m=4 as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05
XRb   n1   n2   vss  rppd w=1e-6 l=6e-6
XPo   om   n1   vcc  vcc sg13_hv_pmos w=20u l=1u m=1 as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05
XPoc  vb   n2   om   vcc sg13_hv_pmos w=20u l=0.5u m=1 as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05
* ---- I x R with a diode above it; the follower takes the diode's Vbe off again
XQd   vb   vb   vr   vss npn13G2v Nx=1 selft=0 dtemp=0
XRv   vr   vss  vss  rppd w=1e-6 l=191e-6
XQf   vcc  vb   vref vss npn13G2v Nx=1 m=12 selft=0 dtemp=0
XQft  vref vbn  eft  vss npn13G2v Nx=1 m=3 selft=0 dtemp=0
XRft  eft  vss  vss  rppd w=1e-6 l=7e-6 m=3
XCv   vref vss  cap_cmim w=45e-6 l=45e-6
.ends harx_ring_ref
