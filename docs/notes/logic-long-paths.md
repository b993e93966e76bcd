# logic: the checker and the sequencer had paths of 15 and 9 ns at the slow corner

**Seen.** A quick estimate before the flow (yosys mapped to sg13g2_stdcell_slow_1p08V_125C,
OpenROAD repair_design and repair_timing without placement or wires, clk_ref and fdiv at 6.4 ns,
clk_word at 3.2 ns): the worst fdiv path took 15.4 ns (slack -9.2 ns) and the worst clk_ref path
9 ns (slack -2.8 ns).

**Cause.** In harx_prbs_chk, each own-predicted bit was the recurrence written bit by bit (an xor
chain through the word's earlier bits), the word's errors were summed in a chain of 64 adders,
and the 32-bit saturating add of the counters followed in the same cycle. In harx_seq, a count
was judged in the cycle it ended: e = N - W, abs(e), then the search and trim decisions, and the
train's length (a negation, a 7 x 7 multiplication and a limit) in one cycle.

**Fix.** harx_prbs_chk: each own-predicted bit is one xor tree over the history (masks unrolled
at elaboration), the popcount is a balanced tree registered after its third level, the counters
add one word later, as a low byte adder beside an incrementer of the upper bits. harx_seq: e,
then abs(e), are registered before the count is judged; the division's operands, the gain, the
product and the train's length each take a cycle. The same estimate then gave slacks of
+1.66 ns (clk_ref), +1.08 ns (fdiv) and +0.56 ns (clk_word, a write enable driving 68 flops that
the estimate left unbuffered). The behaviour is unchanged but for timing: a checker drops its
sync two words later than it did, and each trim decision takes a few cycles more. The flow's own
figures (rows setup_slow and others) are not from this estimate.
