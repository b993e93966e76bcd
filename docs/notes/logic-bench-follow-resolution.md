# logic bench: "the ring follows the data" failed on a count of one edge

**Seen.** On the tt tables from the model bench's block runs, harx-logic-bench's lock_band_1 and
lock_band_6 failed their check "the ring follows the data (within 20 ppm)": 5.00025 and
4.99975 GHz against 5 GHz; the other start bands passed at 5 GHz exactly.

**Cause.** The check counted the ring's I edges over 4 us: 20,000 periods at 5 GHz, so one edge
more or less, which the window's phase decides, is 50 ppm, more than the 20 ppm allowed. Both
failures were one edge; the locked loop followed the data.

**Fix.** The window is 40 us (one edge is 5 ppm); the tolerance stays 20 ppm. Both cases read
5.000025 and 4.999975 GHz, one edge, and pass.

**Also met on the corners' tables.** Two more cases written for the typed-in table did not
hold on the block runs' tables and were rewritten for them: cal_fail_fast scaled every band by
1.6, which at ss left band 0 below 5 GHz, so the slice locked instead of failing (now each
corner's band 0 at the preset is put 60 % fast, band 7 40 % slow for cal_fail_slow); and
loss_of_lock moved every band up 5 %, which at ff the phase loop followed within band 0, so
lock never dropped (now the locked band is scaled so that no vctl reaches 5 GHz in it, its
slowest point 5 % fast or, in band 0, its fastest 5 % slow; lock returns in a neighbouring
band, band 3 after 32.4 us at ff).
