# harx_regs: ERRORS and BITS from two moments

**Symptom.** The register map said that ERRORS and BITS are "both from the same moment", but a
host reading ERRORS and then BITS got values of two moments. tests/logic/regs/tb_regs.sv (the
checker's counters driven so that a pair of one moment has BITS = 64 x ERRORS) on the block of
the commit before the fix: 24 and 22 of its checks failed at fdiv 6.1 and 7.3 ns, BITS 320 to
10,944 bits past the ERRORS read's moment, one-cycle reads included.

**Cause.** The handshake copies both counters into the clk_ref mirrors on one edge, about
every 6 cycles; ERRORS and BITS were two reads of the mirrors, and a refresh between the two
reads gave the second one a later moment. The bus has no read strobe, so nothing told the block
that the two reads belonged together.

**First fix, not kept.** A hold of the BITS mirror loaded in every cycle with reg_addr on
ERRORS. It failed the same bench's reads, which take the value one cycle after setting the
address and leave the address one cycle more (as tests/logic/datapath/tb_datapath.sv does): the
hold was then loaded a cycle after the ERRORS value that the host took, and a refresh in that
cycle broke the pair (1 and 4 checks failed).

**Fix.** The hold is loaded in the first cycle of a read of ERRORS only (reg_addr changing to
ERRORS: a one-bit flag of the previous address), the value a host takes one cycle after it
sets the address; the first cycle of the next read of BITS returns the hold, every other BITS
cycle the running count, so a BITS read alone, or a second one, still gives the running count
(tb_datapath's BITS-only reads pass unchanged). tb_regs: 0 failures at both fdiv periods; its
rules are in docs/registers.md (ERRORS and BITS). The logic bench's registers case (ERRORS, 2 us,
BITS twice) reads 20,160 bits between the two BITS at tt on this block and 0 on the former one
(the bench built by hand on the former block's RTL, HARX_RTL_DIR).
