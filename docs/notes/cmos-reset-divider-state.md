# cmos: with the clocks static, the dividers and the 1:4 stages had no defined state

**Seen.** At the lane deck's operating point the ring sits balanced, so ckc is static; the
harx_cml2cmos fail-safe offset (docs/notes/lane-operating-point.md) gives ckc a level, but the
CMOS storage behind it still had none: harx_cmos_div2's TSPC nodes (x, y, qn) are dynamic and
held only by leakage with ck static, and every latch of harx_demux14 that a static clock leaves
closed is a bistable loop. The DC problem had several solutions, and which one the solver found
set the dividers' phase and with it which four bits formed a word (docs/notes/cmos-div2-start-up.md).

**Cause.** No reset: the blocks' ports carried none, and harx_demux14's falling-edge masters were
sg13g2_dlhq_1, a latch without a reset pin.

**Fix.** An active-low rst_n on both blocks, the sequencer's div_rst_n.
- harx_cmos_div2 (ports `ck rst_n q qb vdd vss`): an inverter makes rst; XP6 (on rst, in series
  with y's precharge device) and XN7 (y to vss) hold y low, so XP4 holds qn high: q = 0, qb = 1,
  x low. benches/blocks/div_rst.sp at tt: every logic node within 20 mV of its rail with ck static
  low or high, and q within 0.6 mV with ck toggling. q's first rising edge after the release comes
  on the first ck rising edge at least 368 ps (tt) after rst_n crosses vdd/2; the three dividers of
  the chain start on one ckc edge. The reset devices move the divider's delays by under 2 ps.
- harx_demux14 (ports `d ck2 ck4 rst_n q0 q1 q2 q3 vdd vss`): rst_n on the RESET_B pins of all
  thirteen storage cells; the three dlhq_1 became sg13g2_dlhrq_1 (the same clock and data input
  devices, a reset pin, two more MOS), so no latch holds a state of its own while rst_n is low,
  the closed ones included; q0..q3 = 0.
- With the reset the word has a defined boundary: the word bench's compare finds the phase that
  the release predicts (phase_ok = 1), where it used to search for an arbitrary one.
