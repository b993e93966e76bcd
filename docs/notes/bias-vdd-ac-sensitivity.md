# bias: the unit current follows vdd at 10 MHz to 1 GHz far more than at DC

**Seen.** The bias_loop bench (benches/blocks/bias_loop.sh; `signoff sim benches/blocks/cp.toml
bias_loop --corner C`, schematic, the committed harx_bias with 600 unit tails) drives the
cell's vdd with an ac source and reads a probe tail's current. The unit current moves by
3.06 / 6.42 / 3.50 %/V at DC (tt / ss / ff, over vdd +-5 %; 2.39 %/V at tt as the small-signal
slope, the same at 0.01 Hz in ac), but by 36.6 / 33.5 / 40.0 %/V at 10 MHz, 74.8 / 46.2 /
83.2 %/V at 156 MHz (peak near 100 to 300 MHz) and 22.5 / 12.6 / 38.8 %/V at 1.25 GHz. The
header had called vdd "the rail without ripple"; the die's vdd carried 29.7 mVpp in the tt
lane, which at 156 MHz would be 2.2 %pp of every tail current.

**Cause.** Not traced. At tt the figure rises from 2.4 %/V below 10 kHz through 2.7 at
100 kHz and 11.6 at 1 MHz, below the core loop's unity gain (1.5 to 3.8 MHz over the
corners, bias_loop bench); above that pg is held to vdd by XCC and the gate capacitance of
the PMOS (whose sources are on vdd), which should hold their Vsg; yet the current moves. Moving single groups of devices onto a quiet copy of vdd in a copy of the deck
(outside the benches, tt) did not isolate one path: XNKA and XNSK together changed nothing
(35.9 / 77.1 %/V at 10 / 156 MHz); XPC alone, XPE alone, XPA/XPB/XCC together and the OTA
each changed the figures by a factor of 0.5 to 9, i.e. the paths cancel in part.

**State.** Measured and stated in circuits/harx_bias.sp's header; no change to the cell. The
die's vdd ripple is what this multiplies: in the decap bench a unit tail moved 3.2 %pp with
the die's vdd at 51.5 mVpp, and on-die decoupling of vdd lowers both
(docs/notes/decap-die-rails.md). Tracing the path and referring the core's gate line to a
quiet node is open.
