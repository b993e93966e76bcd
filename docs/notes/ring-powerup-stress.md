# ring: the hold sink and the band switches at power-up; harx_bias's XQH above its BVCEO

**Run.** benches/blocks/ring_powerup.sh (`signoff sim benches/blocks/ring.toml ring_powerup
--corner C`, tt, ss, ff, 2026-12-20, schematic): harx_ring (four harx_ring_stage, four
buffers) and harx_bias from zero supplies through the package, 600 unit tails on vbn; vcc
first with a 10 ns and a 1 ns ramp and vdd 1 us later (10 ns), and both together in 10 ns.
The CMOS controls are the sequencer's reset state on vdd (0 V until vdd is up, then ring_en
low, band 3, vfine preset). It was run on two netlists: that of commit 22b301a (band inverters
and XMB's gate on vdd, vfine preset to vdd) and, on 2026-12-21, that of commit aa18c57 (band
inverters, the fine pairs' reference and the preset on harx_ring_ref's vref, from vcc; stage
2's buffer its input pair alone). The figures below are 22b301a's where the two differ, with
aa18c57's beside them; the bench's header has aa18c57's table.

**What it shows.**
- The ring's hold sink XQh (npn13G2v, BVCEO 2.2 V) is not at risk: with vdd off its base bh
  floats (XPh and XNh are off) and the cascode XMh's gate hg sits at vcc through XRg, so its
  collector xh rises to vcc less XMh's threshold: Vce at most 1.55 / 1.41 / 1.71 V (tt / ss
  / ff), 0.49 V under BVCEO at ff. It leaks a little while vdd is off: 2 mV on its emitter
  resistors (about 9 uA) after a 10 ns ramp, 20 to 24 mV (about 90 uA) for a moment on a
  1 ns ramp. Once vdd is up the ring holds (o1 at +240 to +267 mV; aa18c57: +237 to +271 mV). The hold
  sink's figures on aa18c57 are within 10 mV of these.
- The band switches' drains (lv NMOS, off while vdd is off, each tied to vss by its 100 kohm
  keeper) follow the ring's outputs through their capacitors: at most 0.83 / 0.81 / 0.77 V on
  a 10 ns vcc ramp (aa18c57: 0.85 / 0.83 / 0.81 V), 0.56 V when both rails ramp together
  (aa18c57: 0.85 / 0.83 / 0.81 V, since vref, the inverters' supply, now rises with vcc), and
  1.35 to 1.41 V on a 1 ns ramp (aa18c57: 1.34 to 1.40 V), past the 1.32 V (vdd + 10 %) of a 1.2 V
  device, for about a keeper's time constant (100 kohm x 39 fF, 4 ns). Drain to gate at most
  1.03 V. The kit's MOS models carry no breakdown, so nothing here says whether such an edge
  harms the device; the kit's process specification gives thin-oxide BVDSS from 2.0 V.
- harx_bias's XQH is the device at risk: while vdd is off (and during a common ramp), vbn is
  near 0 V and XQH's Vce is the whole of vcc, 2.50 / 2.375 / 2.625 V, 0.30 / 0.175 / 0.425 V
  above npn13G2v's 2.2 V, with no current through it (its base held low by XMX). Its header
  says so; nothing in the netlist prevents it.

**What it does not check.** Breakdown or leakage of the lv switches at the drain voltages
found; the ring released during or after the ramp; a vdd ramp while the ring runs; vdd
falling while vcc stays up (power-down); temperatures other than the corner's; the buffer
loads beyond 25 fF a pin.

**Open.** XQH needs a supply sequencing rule for the integration package (vdd up no later
than vcc) or a circuit change (a cascode on XQH's collector, or a vcc-referred start that
lifts vbn before vdd). The 1 ns ramp case gives the integration package a slew limit on vcc
(10 ns or slower keeps the switches' drains under 0.85 V).

**A trap on the way.** With `.tran ... uic` ngspice's first time point is 1 ps, not 0, and
`harx-meas vce-script` refuses a window that starts before the first point ("window ... lies
outside the transient"); the bench's window starts at 1 ns (the supplies are 0 V until 10 ns).
