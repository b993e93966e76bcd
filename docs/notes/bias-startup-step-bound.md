# startup bench: a 1 ns step bound for ramps of up to 100 us

**Seen.** The startup bench took about 11 CPU minutes a run (nine cases, one corner and
temperature) and runs six times in the specification's check (three corners at -40 and 125 C):
about an hour of CPU for one row. Its largest step was 1 ns because, with 5 to 10 ns steps, the
599-tail stand-in's thermal node went NaN as vbn rose ("timestep too small", tt and ss at 125
and -40 C, vcc first, 10 ns ramps).

**Cause.** The bound held every case at 1 ns steps through its 5 us gap, its ramp of up to 100
us and its 30 us settle (35,000 to 135,000 steps a case) for a numerical trap of the stand-ins'
self-heating networks, not for the circuit's speed (its settling is 0.2 to 0.65 us).

**Fix.** The measured tail and its stand-ins (xqpm, xqm, xqpr, xqr) at a static rise like every
HBT of the cells (selft=0; dtemp 0.89 K for the npn13G2 on sides, 0.79 K for the unit tails:
their thermal nodes at the operating point at tt, 27 C, with self-heating on), and a 10 ns
bound. Measured at tt, 125 C, on the cells with the static rises, the nine cases at 1 ns and at
10 ns: the unit current the same in every case to six digits (97.8471 uA), vbn the same;
settle times within 0.013 us; vce_max within 0.01 V; the surge's peak 0.1 to 2.9 % lower at
10 ns (a surge of tens of ns on the 10 ns and 1 us ramps); 10.5 against 1.2 CPU minutes. Then
`signoff sim signoff/harx.toml startup --corner tt,ss,ff` ran all six runs without a stop
(figures in the bench's header; the row's worst 89.24 uA at ss, 125 C).
