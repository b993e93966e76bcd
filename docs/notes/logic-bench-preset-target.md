# logic bench: the first band count's expected value taken at vdd after the preset moved to vref

**Seen.** On the tables of the ring with harx_ring_ref (tests/cases/model_ff from the block runs
of commit fdcb425), the logic bench failed one check at ff: `band_count` read N = 85 where it
expected 86.27 (W_BAND f / 5 GHz at start band 3) within one edge. tt and ss passed.

**Cause.** The bench computed the start band's frequency at vctl = the corner's vdd, where the
pump's preset used to hold it. The preset now holds vctl at the ring's reference vref (cp.txt's
preset_v: 1.198 V at ff against vdd 1.26 V; at tt and ss the two are within 12 mV, so the
error stayed under one edge there). The sequencer and the model were right; the bench's
expectation was not. The cal_fail cases' slices were scaled from the same wrong voltage.

**Fix.** benches/logic/logic_bench.cpp takes the preset's vctl from the tables (cp.preset_v) for
the band count's expectation and the cal_fail slices: 0 failures in 84 cases at tt, ss and ff.
