# model: the jitter tolerance's bit lookup ignored the SJ

**Seen.** The first tolerance estimate on the bench tables (tests/cases/model) read 4.78 UIpp
at +100 ppm; the re-run of a trial at that amplitude, with other seeds, read a sampling phase
of -0.889 UI from the eye's centre and an estimated BER of 4e-5, with no decision error.

**Cause.** Each data sample's bit was looked for within two UI of the nominal grid, but SJ
moves the bits by up to A/2 UI (2.4 UI at 4.8 UIpp): the lookup fell on a neighbour, the phase
read a whole UI off while the decision itself was right, and the bisection stopped where the
lookup broke, near the loop's slew limit of the proportional path alone. The re-run used other
seeds, so the passing and the failing trial differed in more than their amplitude.

**Fix.** The bit is found on the nominal grid, then again with that bit's SJ displacement taken
out, then among its neighbours. Every trial of one offset runs with the same seeds, and the
comment line reports the last passing trial itself instead of a re-run. On the bench tables the
estimate then passes at the bisection's top, 16 UIpp, at both offsets (at 4 MHz the integral
path through C1 follows the SJ as well).
