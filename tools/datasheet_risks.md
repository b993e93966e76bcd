<!-- Hand-written: tools/gen_datasheet.py copies this list into docs/datasheet.md's risks. -->
- **CTLE compression (harx_ctle, the first stage from the pads).** Its static transfer (bench
  `ctle_dc`, schematic, the driver's open-circuit swing swept through the channel at DC, so that
  R_E degenerates the pair) puts the channel's DC level past the stage's 1 dB compression point
  at every corner: the first stage is 3.68 / 3.02 / 4.22 dB compressed there at tt / ss / ff
  (1 dB points +-249 / +-275 / +-229 mV at the pads against 384 / 403 / 366 mV of DC level),
  and the second stage is then 1.06 / 0.67 / 1.62 dB compressed. Above the degeneration's zero
  (0.56 GHz) C_E shorts the emitters, and the undegenerated pair has about +-80 mV of linear
  range against about +-77 mV of 5 GHz signal at its input: a margin of about 3 mV, 4 % (the
  design review before release, section 8; not measured by a bench of the project). Long runs
  are limited by the first stage, and the model's superposed pulse does not hold for that
  limiting: the figures of this run that bear on it follow (superposition's check from the
  model bench's pulse line, the model's agreement with the lane, the lane's eye). A channel of
  less loss, a stronger driver or a first stage with a larger linear range moves this margin;
  none is simulated.
- **The recovered clock's wander at ss hangs on the lane's start.** The ss lane of the CI run of
  80a83e7 wanders 0.181 UIpp (limit 0.2) with the ring held and released at 0.1 ns, the lane's
  start. A scratch copy of that lane that started the ring free from its balanced DC point (the
  model bench's start), on the same blocks and hand-over, wandered 0.232 UIpp: the bang-bang
  loop's path over 504 bits moves with the start's details, and the margin at ss is smaller than
  one such change. The lane's ring also settles 2 to 5 mV of vctl above the model's hand-over
  (about 1,500 ppm at ss), a pull-in the loop makes inside the compared window; its cause is
  open (docs/notes/lane-ss-clock-wander-reference-filter.md).
- **The jitter tolerance dips below 0.15 UIpp above the loop's bandwidth (the model).** The
  specification's point is 0.15 UIpp at 4 MHz, where the model's estimate is 4.41 UIpp at tt.
  The margin scan (docs/plots/jtol.png: tools/plot_jtol.py on the model bench's tt block runs of
  the CI run of d7715ee, the same estimate, search and seeds at each SJ frequency) falls to
  0.117 UIpp at 20 MHz and 0.131 at 40 MHz at tt before rising to 0.165 and 0.177 at 100 and
  200 MHz: sinusoidal jitter of 20 to 40 MHz, which the loop no longer tracks and the eye's
  margin alone must take, is tolerated below the figure asked at 4 MHz. No row judges it; a
  channel or a source whose jitter lies there is outside what the specification's row shows.
