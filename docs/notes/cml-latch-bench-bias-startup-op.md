# cml: the latch bench's operating point fails with harx_bias's XNSU start-up

**Seen.** `signoff sim benches/blocks/cml.toml latch --corner C` at tt, ss and ff, on the
schematic with the harx_bias whose start-up pulls pg through the NMOS XNSU (gated by sb from
the inverter XPSI/XNSI), stops on "The temperature limiting function received NaN", failed
gmin and source stepping, "Transient op failed, timestep too small": every node of harx_bias
is NaN and no figure is printed. A later run at tt, with the capacitor XCS on s added to that
start-up, fails the same way. benches/blocks/ring.sp at tt converges with the XNSU
harx_bias before XCS (the ring's figures as before: 4.69 GHz, 332 mV, I to Q 89.95 deg).

**Tried (runs of the bench's deck outside the benches).**
- The same decks with harx_bias's earlier start-up (the PMOS pull XPS2 from s to pg) in place
  of XPSI/XNSI/XNSU: they converge at tt, ss and ff and give the figures in the header of
  circuits/harx_cml_latch.sp (tt: clock-to-q 11.96 ps, setup 28.54 ps, hold 5.18 ps, tail Vce
  0.50 to 0.63 V, Vbc 0.26 V; ss: tail 0.55 to 0.66 V, Vbc 0.12 V; ff: tail 0.52 to 0.66 V,
  Vbc 0.30 V).
- The XNSU harx_bias (before XCS) with the bench's `.nodeset` (xb.a, xb.b = 0.69 V, xb.pg = 0.55 V,
  vbn = 0.95 V) commented out: tt converges and gives the same figures to four digits; ff
  converges for its nominal run (the same tail figures) and fails the operating point of every
  later run (setup, hold, regeneration); ss fails every run.

**Cause.** Not found. The bench's hints were set for the earlier start-up's state and set
neither s nor sb; taking them out is enough at tt but not at ss or ff.

**State.** The bench is unchanged. The latch header's figures stand on the runs with the earlier
start-up; the latch bench needs another operating-point aid (a `.nodeset` on s and sb was not
tried) before it runs with the new harx_bias.

**Since the static rises** (docs/notes/hbt-static-rise.md): with every HBT of the cells at a
static rise (no thermal network), the latch bench's operating point converges at tt on the
committed harx_bias (signoff sim benches/blocks/cml.toml latch --corner tt, 2026-12-20: the
figures in circuits/harx_cml_latch.sp's header); ss and ff were not rerun.

**Runs of 2026-12-20 for the headers** (`signoff sim benches/blocks/cml.toml latch`, the
committed cells): tt converges in every run (figures as in the header, worst Vce 1.153 V);
ff converges for the nominal run only (0.549 mA, worst Vce 1.190 V) and its setup and hold
runs fail their operating point; ss fails every run ("timestep too small; initial timepoint:
trouble with xb.xq1"). A copy of the ss deck with `.nodeset` on s (1.08 V) and sb (0 V) added
to the bench's hints failed the same way. The latch header's ss figures stay those of the
earlier start-up's runs, and say so.
