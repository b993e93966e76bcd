# logic: three Icarus bench traps met writing the sequencer's tests

**A zero-delay loop at time 0.** The behavioural ring toggled fdiv after `#(16.0 / f_ring())`
whenever ring_en was not 0. At time 0 ring_en is x and the band table is still empty, so the
delay was 16 / 0: vvp spun at time 0 and the test never ended. Fix: the ring runs only when
ring_en and div_rst_n are exactly 1 (`!== 1'b1` holds it) and its frequency is above 0.1 GHz.

**A 1 ps time precision moved the ring.** The sweep reported a hand-over error of -991 ppm, above
the 977 ppm that e = 0 at W_FINE guarantees. The ring's half period, 3.2032 ns, was rounded by
`timescale 1ns / 1ps` to 3.203 ns: the simulated ring ran 60 ppm from the frequency the bench
printed (up to 300 ppm at other frequencies), and the count was right for the ring simulated.
Fix: the benches run at `timescale 1ns / 1fs` (0.3 ppm); the errors are now within their bounds.

**Outputs one cycle behind the state.** The first run checked lock and pd_en in the cycle the
state became LOCKED and found them low, and a lock time of -544 cycles. harx_seq registers every
output from the state of the cycle before, as designed. Fix: the bench waits one cycle after a
state change before it judges the outputs, and its per-cycle rules compare the outputs with the
state of the cycle before.
