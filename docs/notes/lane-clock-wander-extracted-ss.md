# The recovered clock's wander at ss on the extracted ring: 0.2007 UIpp, past 0.2

**Seen.** The lane at ss with the drawn ring's extraction (`signoff sim signoff/harx.toml lane
--corner ss`, 2026-12-21, commit 8322cd8's circuits) carried its 504 bits and 64 word bits with
no error and met every row but one: clock_wander 0.2007 UIpp (at most 0.2; the schematic
lane of the CI run of fba13bd: 0.164). Eye 364.7 mV / 0.694 UI, energy 10.68 pJ/bit, model
agreement 17.8 %, Vce margin 0.280 V.

**Cause.** The bang-bang frequency step dF = Icp x R1 x Kvco at the hand-over (harx_loop_filter's
header): on the extraction the ss hand-over is band 7 at 1.23 V, where Kvco is 1.35 GHz/V, while
the schematic ring's was band 6 at 0.91 V, 0.78 GHz/V; with Icp 175 uA and R1 301 ohm (rsil at
125 C) dF rose from about 41 to 71 MHz. The wander scales with dF (docs/notes/lane-clock-wander.md:
500 ohm gave 0.33 UIpp at tt); tt's and ff's steps on the extraction are 66 and 58 MHz.

**Fix.** R1 15 % shorter: rsil 2u x 48.6u, 170 ohm at tt (Icp x R1 34 mV), dF about 56 / 60 / 49
MHz at tt / ss / ff, still above twice the start code's frequency error (about 20 MHz at a
transition density of one half). The tuning decks' vfine source resistor follows R1.

**Result.** The lane at ss again (`signoff sim signoff/harx.toml lane --corner ss`, commit
d044555): clock_wander 0.173 UIpp; 0 errors in 504 bits and in 60 word bits; eye 365.1 mV /
0.693 UI; energy 10.68 pJ/bit; model agreement 17.9 %; Vce margin 0.280 V. tt and ff were not
run by hand on it (the whole CI run has them).
