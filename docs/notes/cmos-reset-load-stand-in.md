# cmos: a wide MOS of many fingers is not that many cells' MOS in parallel

**Seen.** The first cut of harx_demux14_load7 (benches/lane/harx_demux14_input.sp) took the seven
stages' ck4 load as one sg13g2_buf_2 with every MOS seven times as wide and seven times the
fingers (ng = 7 and 14), into seven times 24.5 fF. Against seven harx_demux14_input at tt
(benches/blocks/dmx14_load.sp, from the schematic) ck4's edges came 3 to 4 % fast and its rising
delay 3 to 10 ps early, whatever the ck2 stand-in did. A scratch run at tt of seven buf_2 against
that merged buffer, both on one driver, showed it: the merged buffer's input loaded its driver
less (1.9 ps earlier) and its output rose 9.4 ps earlier.

**Cause.** The kit's sg13_lv_nmos / sg13_lv_pmos pass ng to the PSP model as NF: a device of 14
fingers is one transistor of 14 fingers, with the model's finger-count effects, not 14 separate
transistors. The ck2 stand-in (one inverter of 28 fingers for 28 clock pins, harx_demux14_clk7's
earlier form) had the same fault, hidden by its calibrated capacitors: with the same devices and
capacitances recalibrated it missed ck2's 20-80 % rise by 18 ps (10 %).

**Fix.** Every stand-in device is the cell's own device (its width, fingers and junctions) with
m = the number of copies: the kit's MOS subcircuits take m and pass it to the model as the
multiplier, which is exactly that many in parallel (seven buf_2 against the buffer of m = 7: 0.0
ps on both nets). The kit's standard cells take no m, which is why the stand-ins are written at
MOS level. With m, the ck2 stand-in (each pin's two clock inverters, the other gates on the inner
clock nets at 1.5 fF a um of gate) matched seven harx_demux14_input with its first-estimate
capacitances: every delay within 0.6 ps and every edge within 1.1 % at tt (dmx14_load), and the
load costs 30 MOS against 728. (docs/notes/cmos-word-bench-runtime.md says MOS instances take
widths and fingers, not m: that holds for the standard cells only.)

**Counting MOS in a deck.** ngspice's `inventory` prints one PSP103VA line for the circuit; the
bench runs it on a copy of the circuit that holds only the load (an `.if` on a parameter,
`alterparam` and `reset`) and turns the line into `mos_full7 = N` with sed. `shell` in a control
block drops quotes and backslashes, so the sed script is written by `echo ... > file` and read
with `sed -f`.
