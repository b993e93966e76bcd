# layout: harx_ring_ref's 191 um rppd drawn in segments adds heads

**Seen.** XRv (rppd 1u x 191u, vref = 25 uA x XRv) was first drawn as ten 19.1 um segments that
the PCell joins in series. LVS matched (signoff merges series resistors), but the extracted
netlist carries ten rppd, each with the model's two heads.

**Cause.** The kit gives each head 35e-6 ohm m / w, 35 ohm at w = 1 um: ten segments have 18
heads more than the schematic's one resistor, +630 ohm on about 49.4 kohm (+1.27 %), about
+16 mV on vref by that arithmetic. Straight, XRv would be 192 um long, beyond the cell's 67 um.

**Fix.** Four segments of 47.75 um (a 6.46 x 49 um column beside the capacitor): six heads
more, +210 ohm, +0.42 %, about +5 mV on vref at tt by the same arithmetic (not simulated). The
extraction carries it as drawn; exact agreement needs a straight resistor (a cell about 195 um
wide) or a schematic drawn with the segments.
