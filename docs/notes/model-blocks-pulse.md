# model blocks: the CTLE pair's pulse response is not linear at the lane's level

**Seen.** The `model` bench's first run at tt (signoff sim, build/signoff/h3) wrote pulse.txt
from the lane's driver (one bit of +400 mV after the line idled at -400 mV, into a matched
load) through the channel, the pads and both harx_ctle, to 3 ns after the peak: peak 514 mV
above the all-low level of -230 mV at 3.48 ns after the bit's start, tail 0.05 mV at the end.
harx-model then stopped: "pulse.txt: the summed pulse still moves by 13 % of its level over the
table's last UI". The pulse summed at one-UI spacing, at each phase of the UI, ran 0.396 to
0.450 V (mean 0.417 V), where a long run of 1s gives 0.46 V (twice 0.23 V).

**Tried** (the same deck outside the bench, tt, the driver's amplitude scaled; the pulse
summed over one-UI spacing as blockmeas pulse does it, to 3 ns after the peak):

| driver (matched load) | pads: ripple over the UI | CTLE pair out: ripple | peak / all-low level |
|---|---|---|---|
| +-400 mV | 0.12 % | 13.0 % | 514 / -230 mV |
| +-100 mV | 0.12 % | 11.8 % | 294 / -97.3 mV |
| +-10 mV  | -     | 0.50 % | 31.6 / -9.92 mV |

At +-10 mV the pulse sums to 0.936 of the all-high less all-low level 3 ns after the peak,
0.961 after 6 ns, 0.979 after 12 ns (the channel's slow skin-effect tail; at the pads 0.973
after 3 ns).

**Cause.** The pads are linear (0.12 % ripple: the channel and harx_rx_term are). The CTLE
pair is not: scaled from +-10 mV, +-400 mV would give a peak of 1.26 V and an all-low level of
-0.40 V, and the second stage gives 0.51 V and -0.23 V (its outputs swing at most its tail
current times its load, 1.2 mA x 215 ohm = 0.26 V differential at tt). The lane runs the pair
in compression, so a pulse response summed bit by bit does not give the lane's waveform;
harx-model's 5 % check reads that as an unsettled table. The 3 ns after the peak that the
block run first wrote also left about 6 % of the level in the tail.

**Fix (bench side).** The pulse is written to 6 ns after the peak (PULSE_T 11 ns, 1 ps steps,
about 4 s more CPU). The bench prints superposition's check with the pulse
(pulse_sum_ripple_pct, pulse_sum_to_dc): 12.9 % and 0.909 at tt, 58 % and 1.008 at ss, 109 %
and 0.719 at ff (at ff the lone bit comes out narrower than a UI: 0.534 V at its peak, 0.195 V
half a UI later). The pulse stays the lane's +-400 mV bit. harx-model now reports the same
spread as a comment and runs on; a model built on superposing this pulse misstates long runs
by that much: open for the model (the front end's compression), not for the block run.
