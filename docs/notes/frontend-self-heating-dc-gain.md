# frontend: the CTLE's gain steps by 0.4 dB near 30 MHz (HBT self-heating)

**Seen.** The first CTLE stage's gain read -0.36 dB at 1 Hz and 1 MHz, -0.27 dB at 10 MHz and
+0.03 dB at 100 MHz (tt). Taking "DC" at 100 MHz made the boost read 0.4 dB low (7.97 dB
against 8.35 dB from true DC).

**Cause.** The kit's npn13G2 model has self-heating: Rth = 3260 K/W * (4/Nx)^0.9 = 11.3 kK/W
and Cth = 1.6 pJ/K * (Nx/4)^0.95 = 0.43 pJ/K for Nx = 1, a thermal pole at
1/(2 pi Rth Cth) = 33 MHz. Below it, the pair's temperature follows the signal and its Vbe
shift adds to the degeneration.

**Fix.** benches/blocks/ctle.sp reads the DC gain at 1 MHz, under the thermal pole, where it
equals the operating point's gain, and also prints the gain at 100 MHz (ctle_gain_100mhz_db).
For 10 Gb/s data the 100 MHz figure is the one that a PRBS7 run sees (its longest run, 0.7 ns,
is far shorter than the 4.9 ns thermal time constant).

**Since the static rises** (docs/notes/hbt-static-rise.md): every HBT of the cells carries
selft=0 with dtemp at its mean rise, so the thermal pole and the step it put between the DC and
the 100 MHz gain are gone from the simulated CTLE (gain at 1 MHz -0.36 dB before, -0.10 dB
after; the 100 MHz and 5 GHz gains unchanged: circuits/harx_ctle.sp's header). The silicon's thermal step is not in the netlist any more: below the
thermal poles (a few tens of MHz) the simulated gain misses it, as the static-rise note says of
slow supply changes; data at 10 Gb/s (its longest PRBS7 run 0.7 ns) lies far above them.
