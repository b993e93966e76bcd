# bias: the startup bench stopped on "timestep too small" with steps above 2 ns

**Seen.** Early runs of benches/startup/startup.sh with a largest step of 10 ns stopped with
"The temperature limiting function received NaN" and "Timestep too small ... trouble with
xqr" about 0.1 us after vdd came up (vcc first, 10 ns ramps; ss at -40 C with the trapezoidal
rule, tt at 125 C with gear as well). xqr is the bench's stand-in for 599 unit tails (m=599).

**Cause.** While vbn is low and vcc is up, the tails are off and their collectors (the emitters
of the pairs above them, whose bases are at vcc) float up to about vcc - 0.1 V. When the bias
starts, vbn rises in about 0.1 us and the tails turn on at a Vce of about 2.3 V, with the kit
model's avalanche and self-heating both active. With steps of 5 to 10 ns the Newton iterations
of that device overshoot and its thermal node goes NaN; with 2 ns and 1 ns steps the same
case runs, with gear and with the trapezoidal rule, and gives the same final current.

**Fix.** The bench's transient uses gear integration and a largest step of 1 ns (a margin of two
on the largest step that ran), `.save` only the vectors it measures, and checks that every
transient reached its stop time. A 100 us ramp's case (235 us) then takes about 3 minutes.
That the slice's tails turn on at a Vce above the npn13G2v's 2.2 V BVCEO when vcc comes up
first is a property of every CML gate, not of the bias; the bench does not change it.
