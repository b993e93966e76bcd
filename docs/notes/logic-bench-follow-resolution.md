# logic bench: "the ring follows the data" failed on a count of one edge

**Seen.** On the tt tables from the model bench's block runs, harx-logic-bench's lock_band_1 and
lock_band_6 failed their check "the ring follows the data (within 20 ppm)": 5.00025 and
4.99975 GHz against 5 GHz; the other start bands passed at 5 GHz exactly.

**Cause.** The check counted the ring's I edges over 4 us: 20,000 periods at 5 GHz, so one edge
more or less, which the window's phase decides, is 50 ppm, more than the 20 ppm allowed. Both
failures were one edge; the locked loop followed the data.

**Fix.** The window is 40 us (one edge is 5 ppm); the tolerance stays 20 ppm. Both cases read
5.000025 and 4.999975 GHz, one edge, and pass.
