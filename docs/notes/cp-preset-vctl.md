# cp: vctl had no DC path; the preset switch and two bench traps met adding it

**Seen.** harx_cp's output vctl (the loop filter and the ring's vfine) had no DC path in any
mode: a current source into capacitors. The cp bench defined it only by `.ic` and a 1e12 ohm
hold resistor; on silicon it would start anywhere in 0 to 2.5 V, and the sequencer's band
search would run at an unknown point of the fine control.

**Cause.** The pump was designed for pd_en = 1 (loop) and pd_en = 0 (hold and trim pulses),
both of which leave vctl floating by intent; nothing put it at a known voltage before the
band search.

**Fix.** A new input preset (1.2 V CMOS, port order `up_p up_n dn_p dn_n tup tdn pd_en preset
vctl vbn vcc vdd vss`): an lv inverter, a cross-coupled level shifter to 0 / vcc and one hv
NMOS 20u/0.5u (XPRS) from vctl to vdd, the fine pair's balance point. The cp bench at tt / ss
/ ff (schematic): switch resistance at vctl = vdd 388 / 726 / 222 ohm; from preset rising to
within 5 mV of vdd 83 / 149 / 48 ns from 0.7 V and 92 / 187 / 48 ns from 1.7 V; with preset
low the switch adds 0.3 pA at ss (total -0.202 nA at 1.7 V with the hold path, 0.0073
mV/us into 27.7 pF); preset falling steps vctl by -0.88 / -0.71 / -1.11 mV.

**Bench traps met on the way (benches/blocks/cp.sp).**
- `meas ... when dvs=5m fall=last` over the whole run found 500.8 ns, not the settling: the
  switch's channel charge at preset falling kicks vctl (on C2, before R1 shares it with C1)
  by more than 5 mV for a moment. Fix: `from=1n to=495n`, inside the time preset is high.
- The first cut took the switch's current with preset and pd_en both high from the ammeter
  vmo and read 1e-13 A: the pump's current goes from o through the output gate into the
  switch inside xcp, and vmo only sees what leaves the block. Fix: the switch's current is
  the change of xcp's vdd current (vmdd) against the none state, 197.6 uA (up) at tt.
