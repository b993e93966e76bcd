# Lane: the recovered clock wandered 0.33 UIpp at tt

**Seen.** The first lane run at tt after the start sequence was in (signoff sim, build/signoff/
lane_tt1, schematic) carried 504 bits and 60 word bits without error, but the recovered I
clock's 503 crossings over the compared window spread 0.330 UIpp against the sent bits' grid
(`harx-meas wander`), beyond the 0.2 UIpp of the row clock_wander. vctl swung 136 to 150 mVpp
around 1.405 V through the window; the crossings' deviation moved by about 0.1 UI over a few ns
and by up to 0.3 UI within a few hundred ps.

**Cause.** The bang-bang step was large: Icp * R1 = 200 uA * 500 ohm = 0.1 V on vctl, 100 to
160 MHz with Kvco 1.0 to 1.6 GHz/V (the dissertation, section 5.1: the proportional path sets the
limit cycle). Each PD decision pumps for one 200 ps clock period, a phase step of dF * 200 ps,
about 0.06 UI, and the loop's latency (the PD's retiming, the XORs, the pump's followers: two to
three clock periods) lets two or three more decisions of the same sign pass before the first one
is seen.

**Fix (attempt 1).** R1 from 500 to 200 ohm (rsil 2u x 57.2u), so Icp * R1 = 40 mV and dF = 40
to 65 MHz; C1 is unchanged (R1 C1 = 50 UI). The step still exceeds the start code's frequency
error (the loop settled 12 mV above the start, about 20 MHz, at tt) at a transition density of
one half.

**Result of attempt 1** (whole CI run of commit 8dcad3e, schematic, 503 to 504 crossings over
the compared window): 0.161 UIpp at tt, met; 0.237 UIpp at ss, still over 0.2 (rsil 298 ohm
there, Icp 175 uA, and slower HBTs lengthen the loop's latency); ff gives no figure (its lane
stops in harx_bias). A second attempt (R1 near 150 ohm, or less charge-pump latency) waits for
the link model, which sizes the loop from its jitter tolerance and generation: a smaller step
also slows the tracking of the start code's frequency error.
