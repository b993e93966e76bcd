# logic: after a restart the gearbox read its holding registers 0.2 ns after their write

**Seen.** In an Icarus run of harx_ctrl with fdiv rising 1.8 to 3.0 ns after clk_word (the
datapath bench in the logic's run folder, not in tests/ yet: a monitor of the time between each
holding register's write and its read),
every read was 3.4 ns or more clear of the writes until a CTRL write restarted the sequence;
for the six fdiv cycles after the dividers restarted, the reads came 0.2 to 1.4 ns after the
register's write.

**Cause.** A restart holds div_rst_n low for 8 cycles: fdiv and clk_word stop, and start again
from the dividers' reset state, so the phase between fdiv and the gearbox's clk_word side can
change by one clk_word period. The read index kept running and the flag's synchroniser still
held the value from before the stop, so the read agreed with a stale flag for two cycles, then
needed four disagreeing cycles to realign, while data_valid stayed high.

**Fix.** harx_ctrl resets the gearbox's two domains while div_rst_n is low (two more
harx_reset_sync, on rst_n & div_rst_n): after the dividers start it aligns from scratch, with
data_valid low until the read index has agreed with the flag for 4 cycles. The checker and the
frequency counter keep rst_n alone, so a restart clears neither ERRORS nor BITS. Over fdiv
delays of 0.1 to 3.0 ns the reads are now at least 3.4 ns clear of every write.
