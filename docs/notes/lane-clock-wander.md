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

**Attempt 2: the loop's sizing on the link model** (harx-model on the block runs of
build/signoff/h3, h3ss and h3ff, the bench's own tables at tt, ss and ff; the model's
model_clock_wander figures over the lane's 504-bit window after its 120-bit settle, from the
lane's start code, printed as the lane's own start and the median and worst of 16 releases
12.5 ps apart). With the present loop (R1 200 ohm, C1 25 pF, Icp 200 uA at tt): 0.169 tt,
0.233 ss (median 0.213, worst 0.271), 0.304 ff (median 0.32, worst 0.438); the transistor lane
gave 0.161 at tt and 0.237 at ss, so the model follows the lane where both exist. Sizings tried
(R1, C1 and Icp overridden in the model, each at the corner's own scale of rsil):

| sizing (tt values) | tt | ss median / worst | ff median / worst |
|---|---|---|---|
| present: R1 200, C1 25 pF, Icp 200 uA | 0.169 | 0.213 / 0.271 | 0.32 / 0.438 |
| R1 135, C1 45 pF | 0.117 | 0.174 / 0.517 | - |
| R1 135, C1 45 pF, Icp 140 uA | 0.077 | 0.165 / 0.575 | - |
| R1 100 (ss 150) | - | 0.191 / 0.399 | - |
| R1 93 at ff, C1 40 pF | - | - | 0.283 / 0.530 |
| C1 45 pF alone | 0.156 | - | 0.246 / 0.503 |
| no pump latency (ss) | - | 0.222 / 0.269 | - |

**Result of attempt 2.** No sizing in that range brings ss and ff under 0.2 UIpp: a smaller
step lowers the median a little and raises the worst (the loop no longer acquires the start's
phase within the 120-bit settle), and taking the pump's latency away entirely leaves ss at 0.22.
The wander's floor at ss and ff follows the data's own crossings at the sampler: the eye there
is 0.59 UI (ss) and 0.72 UI (ff, model) against 0.90 at tt, so the pattern-dependent crossings
that the bang-bang detector follows spread 0.3 to 0.4 UI. The loop is left as it is; the next
attempt is the front end's equalisation at ss and ff (the CTLE's zero against the corners'
bandwidth), which narrows those crossings.
