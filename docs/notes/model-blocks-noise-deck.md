# model blocks: the ring stage's noise deck

**Seen (1).** The first run of the `model` bench's noise deck (benches/model/model.sh, one
harx_ring_stage at its crossing) stopped on `Error: no such vector onoise_spectrum` after
`setplot noise1`, and `print all` after `setplot noise2` wrote the spectral plot (83,519 lines)
in place of the integrated one. A `display` in a copy of the deck listed the plots op1, op2,
noise2 (spectral) and noise3 (integrated): the two operating points before the `noise` line
(the second sets the inputs to the stage's own output level) moved the noise plots' numbers.
A small RC deck with one `noise` line and no `op` had given noise1 and noise2.

**Cause.** ngspice numbers the plots of an analysis from a counter that earlier analyses in the
same run have moved; the names are not fixed.

**Fix.** No plot named by number: `print all` straight after `noise` (the integrated plot is
then current), then `setplot previous` for the spectrum's `wrdata`. blockmeas noise refuses a
print file with a line that is not `name = number`, so a spectral table in its place fails.

**Seen (2).** At tt (band 4, vfine 1.040 V) the stage's differential output noise over 1 MHz to
19.95 GHz (the dec 20 grid's last point below 20 GHz; the slice to 20 GHz is 0.015 % of the power)
is 1.349 mV rms, of which 1.284 mV comes from the four 800 ohm rppd resistors through which the
bench drives the stage's inputs (0.849 mV from each of the primary pair's two, 0.324 mV from each
of the secondary's): the stage amplifies its source's thermal noise.

**Cause.** Those resistors stand for the previous stages' loads. In the ring that noise is the
previous stages' output noise, which their own figure already holds.

**Fix.** noise_v in jitter.txt is the total less those four resistors' share (0.414 mV at tt),
each of the four read by its name from ngspice's per-device integrated noise (a missing name
fails the run); the total with them is printed beside it (stage_noise_with_inputs_uv). Every
per-device value and the spectrum are checked finite and not negative.
