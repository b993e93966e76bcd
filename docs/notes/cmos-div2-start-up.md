# cmos: harx_cmos_div2 has no reset, so the word's phase is set at power-up

**Seen.** harx_cmos_div2 (a TSPC flip-flop with its inverted output fed back) has no reset: the
operating point leaves qn where leakage puts it, and the first rising ck edge makes every node
static. Which of two ckc rising edges ck2 rises on, and which of two ck2 rising edges ck4 rises on,
is therefore arbitrary after power-up (the word bench's compare finds some phase; a different
start state gives another).

**Cause.** A reset would need a reset input on the block's binding ports (ck q qb vdd vss) and a
sequencer output; the lane's word alignment does not need it.

**Fix (by design, not in the block).** harx_demux14 always gives four consecutive bits with q0 the
earliest (its header's timing contract), whatever the dividers' phase; only which bit starts a
word is arbitrary. The logic aligns words (it searches the word boundary, as harx-meas compare
searches the phase). Benches compare with a phase search (`--period 127`), never with a fixed
phase.

**Superseded.** The arbitrary start state also left the lane deck's operating point ill posed
(docs/notes/lane-operating-point.md). harx_cmos_div2 and harx_demux14 now have an active-low
reset (rst_n, from the sequencer's div_rst_n): in reset q = 0 and every storage node is driven,
and q first rises on the first ck rising edge a recovery time after the release
(docs/notes/cmos-reset-divider-state.md). The word boundary then follows from the release; the
word bench predicts the word's phase from it and checks that the compare finds that phase.
