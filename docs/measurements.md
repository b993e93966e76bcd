# harx measurements: `harx-meas`

`harx-meas` (source `src/meas/`, built by `make tools` into `build/cmake/bin/harx-meas`) makes
every measurement the benches take from ngspice results. It reads tables as ngspice writes them
with

```
set wr_singlescale
set wr_vecnames
wrdata FILE vec1 vec2 ...
```

(`src/common/table.hpp`: one header line of names, the scale first, then one finite number a
column a row, the scale strictly increasing). Column names are the names ngspice writes:
`v(out_p)`, `i(vvcc)`, or the name of a `let` vector (`let d = v(p) - v(n)` then
`wrdata f d`: the column is `d`).

Rules common to every subcommand:

- Each figure prints as `name = number` on stdout (`%.9g`; counts as integers), and only once
  the whole measurement has been made. Comment lines begin with `#`.
- A missing, garbled or empty input, an unknown or repeated option, an option without its
  value, a number that does not parse whole (`1ns` is refused: write `1e-9`), or a measurement
  that cannot be made (no clock edges, no crossings, a window outside the data) exits non-zero
  with a message on stderr and prints no figure: 1 for an input or a measurement, 2 for a usage
  error. There is never a zero or a silent skip in place of a figure.
- Units: seconds, volts, amperes, GHz where the name says so. Every window `[from, to]` must lie
  inside the table's time (from < to, from >= the first time, to <= the last).
- A crossing of a threshold: a sample is *above* when `y > threshold`; a rising crossing lies
  between a sample not above and the next one above, at the linearly interpolated time where
  `y = threshold`; falling the other way. Crossings count when their time lies in the window.
- Values between samples are linearly interpolated (the table's own interpolation).

`harx-meas help` prints the whole reference; the sections below add the reasons and the tests.
Tests are CTest programs in `src/meas/tests/` (one a subcommand, each in its own scratch folder
under `build/cmake/src/meas/`), with committed inputs in `tests/cases/meas/`. They run with
`ctest` in `build/cmake` after `make tools`.

## prbs7

```
harx-meas prbs7 --bits N --seed S --ui SEC --t0 SEC --rise SEC --vod VPP --vcm V
                --out FILE --bits-out FILE [--hold V]
```

**Sequence.** PRBS7, x^7 + x^6 + 1, as a Fibonacci LFSR: the 7-bit register holds the last seven
bits, bit 0 the newest; each step's new bit is `bit6 xor bit5`, i.e. `a[n] = a[n-7] xor
a[n-6]`; it is shifted in at bit 0 and is the output bit. The seed (1..127; 0 locks the LFSR and
is refused) is the register before the first bit. From seed 1 (a[-1] = 1, the rest 0) the
sequence starts `000001100001010001111001`. Period 127, 64 ones a period.

**Waveform.** The include holds

```
Vdrv_p drv_p 0 PWL(
+ t v t v t v t v
...
+ )
Vdrv_n drv_n 0 PWL(
...
```

the open-circuit voltages of a 50 ohm-a-side driver (the bench adds the two 50 ohm source
resistors): `vcm + vod/4` and `vcm - vod/4` for a 1 on drv_p (drv_n the complement), so `vod`
is the open-circuit differential peak-to-peak swing; into a matched 50 ohm termination the pads
see half of it. Bit k occupies `[t0 + k*ui, t0 + (k+1)*ui)`. Each edge is a linear ramp (two PWL
points, constant slew) centred on the bit boundary (the 50 % point is on the boundary), its
duration `te = rise / 0.6` so that its 20-80 % time equals `--rise`. A ramp has two PWL corners
an edge where the first cut's raised cosine of 9 points had nine: each corner is a breakpoint
that ngspice lands on and then cuts its step after, which cost the lane 15 to 23 % of its time
points (docs/notes/lane-driver-edges.md; the code keeps the raised cosine for more segments,
`kEdgeSegments` in meas.hpp). Edges may not overlap: `--rise` at most 0.6 ui. Equal successive bits have no points between them. Before
t0 the sources hold `--hold`, the open-circuit differential voltage p - n in volts (`--hold 0`:
both at vcm, an idle line), by default the first bit's level (then no edge at t0); an edge from
the hold level to the first bit is centred on t0, so t0 must be at least te/2. After the last bit
the level holds. `--bits-out` gets the bits as one line of `0`/`1`. Prints `bits` and `ones`.

**Tests** (`meas.prbs7`): the first 24 bits from seed 1 and the first 8 from seed 127, written
from the recurrence; the period is 127, with 64 ones and every non-zero 7-bit word once;
the include's format (`PWL(` then `+` lines); at every bit centre drv_p = vcm +/- vod/4 and
drv_p + drv_n = 2 vcm; on the edge between bits 4 and 5 the 20-80 % time is `--rise` to 0.1 fs,
the 50 % point on the boundary, 9 points; `--hold 0` holds both sources at vcm and centres the
first edge on t0; seeds 0 and 128, a too-long edge, `30ps`, `1x`, an unknown option, a missing
option and an edge before time 0 fail. Then the include runs in ngspice (a plain resistive deck:
50 ohm sources, 50 ohm terminations to 2.3 V, no device): `compare` finds all 64 bits at phase 0
(63 at phase 1 with a one-UI delay) and `eye` reads 400 mV (vod/2 after the divider), 1.0 UI
wide, centred at 0.5 UI.

## compare

```
harx-meas compare --ref FILE --table FILE --clock COL --edge rise|fall [--delay SEC]
                  --cols C1,C2,... --stride S --threshold V --from SEC --to SEC
                  [--period P] [--phase PH] [--clock-threshold V]
```

**Definition.** The clock column's crossings of the threshold (`--clock-threshold`, default
`--threshold`) in the `--edge` direction, at interpolated times t_k in [from, to], are the
sampling instants; every data column is interpolated at `t_k + delay` and a sample above
`--threshold` is a 1. Column c (in the order of `--cols`) at sample k carries reference bit

    (S * (ncols * k + c) + phase) mod P

P is `--period`, by default the reference's length: **pass `--period 127` for PRBS7** (a
reference of N bits from `prbs7` is one period only when N = 127). The phase is searched over
0..P-1 and the one with the fewest errors is taken (the smallest on a tie); `--phase` fixes it
instead. The polarity is never inverted to find a better count. Prints `errors`, `bits`
(ncols times the number of samples) and `phase`.

Uses: the lane's eight 1.25 Gb/s streams, `--stride 1 --cols s0,...,s7` (stream j carries bit
8m + j); a 1:4 stage's outputs, `--stride 8 --cols q0,q1,q2,q3` (q0 the earliest).

**Inverted streams.** With the phase searched, an inverted PRBS7 stream does not count all its
bits as errors: an m-sequence agrees with every other shift of itself in 63 of 127 places, so
the best phase of an inverted stream errs in 63 of each 127 bits (about half, never near 0).
With `--phase` set to the true phase it errs in every bit. Either way it never passes.

Fails on: no clock edge in the window, a window outside the data, a sample time (edge + delay)
outside the data, a missing column, an edge other than rise/fall, a period beyond the reference,
a reference that holds anything but 0/1 and white space or is empty.

**Tests** (`meas.compare`), on synthetic tables (a 1.25 GHz sine clock; NRZ columns flat over
80 % of each interval): the lane's eight streams over 127 samples (1016 bits, eight periods)
give 0 errors at phase 37; one planted error counts 1; the streams one bit late give phase 38
and 0 errors; the inverted streams give 504 = 8 x 63 errors searched, and 1016 (all) at the fixed
true phase; an inverted clock passes with `--edge fall` and fails (> 100 errors) with rise; data
200 ps after the clock pass with `--delay 200e-12`; a clock 1 V up passes with its own threshold
and fails without; the 1:4 outputs at stride 8 give phase 5 and 0 errors, in reversed order
> 50 errors; the default period is the reference's length; every failure above, plus a garbled
and a missing table.

## eye

```
harx-meas eye --table FILE --signal COL --ui SEC --t0 SEC --from SEC --to SEC
              [--threshold V] [--ref FILE [--period P]]
```

**Definition.** Every crossing of the threshold (default 0 V: a differential waveform; both
directions) in [from, to] is folded on the unit interval from t0: its phase is
`frac((t - t0) / ui)`. `eye_width_ui` is the largest gap between successive phases on the unit
circle (the wrap from the last phase to the first included), i.e. 1 - the crossing spread; one
crossing alone gives 1. `eye_phase_ui` is the middle of that gap. `eye_height_mv`: at that
phase, one sample a unit interval (times `t0 + (m + phase) * ui` in the window, interpolated),
the least sample of a 1 minus the greatest sample of a 0, in mV.

A sample's bit is, by default, its side of the threshold; then the height can never be negative
(every 1 lies above, every 0 below), and a closed eye shows as a narrow width and a small height.
With `--ref` (the bits, e.g. from `prbs7 --bits-out`; `--period` as in compare) a sample's bit is
the reference bit it carries: sample j (in time order) carries bit `(j + p) mod P`, p the
alignment with the fewest decision errors; a 1 below the highest 0 then makes the height negative
(a closed eye), and `eye_ref_errors` prints the decision errors. Fails on no crossings, no sample
of a 1 or of a 0, a window outside the data, `--ui` not positive, `--period` without `--ref`.

**Tests** (`meas.eye`): a PRBS7 waveform with one post-cursor of ISI, bit k flat at
`A s_k + B s_(k-1)` (A = 0.25 V, B = 0.05 V) over [k + 0.25, k + 0.75] UI and linear between:
crossings at phases 0 and 0.05, so the eye is 0.95 UI wide, centred at 0.525 UI and 2 (A - B) =
400 mV high, all three checked to 1e-6 UI and 1 uV; t0 30 ps later moves the middle to 0.225 UI;
a copy 1 V up with `--threshold 1.0` gives the same eye; with `--ref` the same 400 mV and no
decision error; an isolated 1 pulled to -0.35 V (no crossing) still reads 400 mV by the threshold
but -150 mV with `--ref` (one decision error); no crossings, a window outside the data, a missing
column, ui 0, `--period` alone and a header-only table fail.

## freq

```
harx-meas freq --table FILE --signal COL --from SEC --to SEC [--threshold V]
```

**Definition.** The rising crossings of the threshold in the window (default threshold: the
signal's time mean over the window, the middle of a clock): `freq_ghz = (count - 1) / (last -
first)` in GHz, `cycles = count - 1`. Only rising crossings count, so a clock's duty cycle does
not matter and its frequency is not doubled. Fails with fewer than two rising crossings.

**Tests** (`meas.freq`): a 5 GHz trapezoid clock of 30 % duty from 1.9 to 2.5 V reads 5.0 GHz
(1e-6) and 39 cycles over 1..9 ns, by its mean and with `--threshold 2.4`; a 2.5 GHz one reads
2.5 GHz and 19 cycles; a threshold never crossed, a window with one rising crossing, a window
outside the data, a missing column, `1ns` and a missing table fail.

## iq

```
harx-meas iq --table FILE --i COL --q COL --from SEC --to SEC [--threshold V]
```

**Definition.** For each rising crossing of i in the window that has a next rising crossing of
i in the window, the local period is the distance to it, and the phase of q behind i is the
delay from it to the next rising crossing of q (at or after it) over that period, times 360
degrees; the same for the falling crossings of both. Crossings of q beyond the cycle (the window's
end) are not paired. The mean over all these phases is taken on the circle (each phase unwrapped
around the circular mean, then averaged, so that phases spread across 0/360 do not average to
the opposite side); minus 90 degrees it is `iq_signed_deg`, in (-180, 180]: positive when q lags
i by more than 90 degrees. `iq_error_deg` is its magnitude. Rising and falling edges both count,
so a duty-cycle difference between I and Q averages out. Thresholds: `--threshold` for both, by
default each signal's own time mean over the window. Fails when no cycle of i holds an edge of q.

**Tests** (`meas.iq`): 5 GHz squares with 10 ps edges around 2.35 V: q's rising edges 53 ps
and falling edges 51 ps after i's read +3.6 degrees (rising alone would read 5.4, falling alone
1.8); 47 ps reads -5.4; 50 ps reads 0; q leading by 50 ps (I and Q swapped) reads 180; q
inverted reads 180; an explicit threshold gives the same; a flat q, a window without a whole
cycle, a window outside the data, a missing column and an unknown option fail.

## wander

```
harx-meas wander --table FILE --signal COL --ui SEC --t0 SEC --from SEC --to SEC
                 [--threshold V]
```

**Definition.** The figure of the lane's `clock_wander` row (`lane.clock_wander_uipp`): the
peak-to-peak wander of the recovered I clock's crossings against the sent bits' grid, bit k
leaving the driver over `[t0 + k*ui, t0 + (k+1)*ui)`. The I clock runs at half the bit rate, so
its rising and its falling crossings each sit at a fixed place in the unit interval. Every
crossing of the threshold (default 0 V: a differential clock such as `vci`; both directions) in
[from, to] gets its phase `phi = frac((t - t0) / ui)`; the phases' mean is taken on the circle
(the angle of the sum of `exp(2 pi i phi)`), and each crossing's deviation from it is wrapped
into (-0.5, 0.5], so that phases on both sides of the 0/1 boundary (0.97 and 0.03) lie 0.06 UI
apart, not 0.94. Prints

- `clock_wander_uipp`: the greatest deviation minus the least, in UI;
- `clock_crossings`: the crossings counted;
- `clock_phase_ui`: the circular mean, in [0, 1) (a mean within 1e-9 UI below 1 reads 0);
- `clock_rise_fall_ui`: the rising crossings' mean deviation minus the falling ones' (the
  duty-cycle part of the wander; negative when the rising crossings sit earlier in the unit
  interval than the falling ones).

The channel's delay is unknown and constant, so t0 (the grid's offset) moves `clock_phase_ui`
only, never the wander. Fails on fewer than 8 crossings in the window, no crossing of one
direction, a window outside the data, a missing column, a garbled table and `--ui` not
positive; and on deviations that span more than 0.5 UI, where the phase is ambiguous: a clock
that slips cycles has no wander figure.

**Tests** (`meas.wander`), on a grid of 100 ps from t0 = 0.237 ns; apart from the first, the
clocks are trapezoids whose 20 ps linear edges are centred on crossings the test places: a
5 GHz sine sampled every 1 ps, crossing at 0.3 UI, reads 0 (within 0.002 UI), phase 0.3, 30
crossings over 1..4 ns, and rise-fall 0; t0 20 ps later reads phase 0.1; a copy 1 V up with
`--threshold 1.0` reads the same; 8 crossings are enough and 7 fail. Crossings phase-modulated
by a sine of 0.30 UIpp read 0.30 within 0.01 (not 0.15 or 0.60). Rising crossings at 0.40 UI
and falling at 0.55 read 0.15 with rise-fall -0.15 and phase 0.475; swapped, and the first
clock inverted, rise-fall +0.15. Rising at 0.97 and falling at 0.03 read 0.06 with rise-fall
-0.06 and phase 0; the other way round +0.06. One crossing 0.12 UI late and one 0.05 UI early,
in both orders and on different edges, read 0.17 (rise-fall -0.17/80 and +0.17/80); a slow drift
of 0.447 UI reads 0.447. A drift of 0.89 UI and a clock that slips whole cycles fail, as do a
window outside the data, an empty window, a missing `--to`, a missing column, ui 0, -1e-10 and
`100ps`, a flat signal, a garbled, a header-only and a missing table, and an unknown option.

## energy

```
harx-meas energy --table FILE --supply VCOL:ICOL [--supply VCOL:ICOL ...] --from SEC
                 --to SEC --bitrate BPS [--add-watts W]
```

**Convention.** Each supply is a V source's voltage column and its current column as ngspice
gives it (`i(vvcc)`, `vvcc#branch`): positive flowing into the source's + terminal, so negative
while the source delivers power. The delivered power of a supply is `-v * i`, positive for a
supply that feeds the circuit. **Definition.** The sum over the supplies of the trapezoid mean of
`-v*i` over [from, to] (end points interpolated), plus `--add-watts` (e.g. a model's share):
`power_mw`, and `energy_pj_per_bit` = that power over `--bitrate`. The mean is of the product
(not of v and i apart), so ripple that moves with the current counts. The `:` is split where both
sides name columns of the table. A supply that absorbs power on the mean gets a warning on
stderr; a total that absorbs power fails (the current's sign is then not ngspice's).

**Tests** (`meas.energy`): vcc = 2.5 + 0.1 sin V with i = -(10 + 2 sin) mA in phase: 25.1 mW
(25 mW would be the product of the means); vdd = 1.2 V with a current ramping from 4 mA by 1 mA/ns:
10.8 mW over 2..8 ns; both plus 4.1 mW read 40.0 mW and 4.0 pJ/bit at 10 Gb/s; the current's sign
reversed fails; a supply without the colon, a missing column, no supply, a zero bit rate, a window
outside the data and a garbled `--add-watts` fail.

## pick and coverage

```
harx-meas pick --table FILE --target GHZ
harx-meas coverage --table FILE --around GHZ
```

**Table.** Columns named `band`, `vfine`, `freq_ghz` (any column order, rows in any order; the
first column need not increase), one row a point of a band's tuning curve. Each band needs two
points or more at distinct vfine.

**pick.** A band holds the target when it lies within [least, greatest] of the band's
frequencies. Of those, the band whose range holds the target farthest from its ends, the margin
being `min(target - low, high - target)` in GHz (the lower band on a tie within 1e-9 GHz); its
curve must be strictly monotonic in vfine (rising or falling), and vfine is interpolated linearly
on the segment that holds the target. Prints `band`, `vfine_v`, `pick_freq_ghz` (the curve's
frequency at that vfine, the target up to rounding). Fails if no band holds the target.

**coverage.** The bands' ranges are merged where they overlap or touch; the merged span that
holds `--around` prints as `ring_low_ghz`, `ring_high_ghz` (a band's range here is its least to
greatest frequency, monotonic or not). Fails if no band holds it.

**Tests** (`meas.pick`): four bands in shuffled rows (4.0-4.6, 4.4-5.2, 5.8-5.0 falling, 6.0-6.5
GHz): 5.0 GHz picks band 1 at vfine 0.75 (band 2 holds it at its end); 4.5 GHz ties bands 0 and
1 at 0.1 GHz and picks band 0 at vfine 5/6; 5.5 picks band 2 at 0.375 on its falling curve; 6.1
picks band 3 at 0.2; coverage around 5.0 is 4.0-5.8 and around 6.2 is 6.0-6.5; 5.9 and 3.0 fail,
so do a one-point band, a curve that turns back, a missing `freq_ghz` column and a garbled value.

## hbt-list

```
harx-meas hbt-list --deck FILE [--include FILE ...] [--out FILE]
```

**Reading.** The deck's first line is its title (never an element). Comment lines begin with
`*`; `;` anywhere and `$` after white space start an inline comment; `+` lines continue the line
before (comment lines between them are dropped first). `.control` ... `.endc` blocks are
skipped whole (so an `.include` of a file a bench writes later, inside .control, is never read),
`.lib` and `.endl` lines are skipped, `.end` ends a file. `.include`/`.inc FILE` (quotes
optional) is read in place; a relative path is looked up from the including file's folder, then
the deck's folder, then the current folder, and a file found nowhere fails. `--include FILE`
files are read before the deck, as if included at its top: a bench deck that instantiates cells
that signoff supplies gets their files this way (`--include circuits/harx_bias.sp ...`).
Everything is case-insensitive and lower-cased, as ngspice does.

**Hierarchy.** `.subckt NAME PORTS... [params:] [p=v ...]` ... `.ends`; nested definitions are
local to their parent and looked up from the inside out. The same definition read twice (a file
included twice) counts once; two different definitions of one name fail. An X line is `XNAME
NODES... SUBCKT [params:] [p=v ...]` (parameters may be `{expressions}` and `p = v` with
spaces). The hierarchy is expanded from the top level; inside an instance, a port takes the
parent's net, `0`, `gnd` and `.global` nets stay as they are, and any other net becomes
`PREFIX.net`, PREFIX the instance path (`x1.x2`). An instance's path is `x1.x2.xq1`.

**Listed.** Every X instance of `npn13G2`, `npn13G2l`, `npn13G2v` (four nodes `c b e bn`, or it
fails), and every bare Q element of one of those models, `QNAME C B E [S] MODEL ...` (the model
the fifth word, or the sixth after a substrate node; a positional area and parameters may
follow), as `PATH TYPE NODE_C NODE_E`, TYPE spelled as the kit does, in the order of the expanded
netlist. The X instances are never expanded, even when a file defines them. A Q element's path
is ngspice's: `q5` at the top level, `q.x1.x2.q5` inside the instance `x1.x2` (its letter, the
instance path, its name). The kit's other cells (MOS, resistors, capacitors, diodes, ...) are
skipped; the five-terminal HBTs (`npn13G2_5t`, ...) fail, as their stress would go unlisted, and
so does a Q element of any other model (or of none) once it is expanded: a list that leaves a
bipolar device out is never written. An X instance of any other undefined subcircuit fails, as
do a node count that differs from the ports, a subcircuit that instantiates itself, an
unterminated `.subckt` or `.control`, and a deck with no HBT.

**Tests** (`meas.hbt_list`): `tests/cases/meas/hbt/deck.sp` against `expected.txt` (written
from the deck's subcircuits): a title line that looks like an HBT, an `.include` with and one without quotes,
`.INCLUDE` upper case, an include relative to the including file's folder (`cells/pair.sp`
includes `lvl2/tail.sp`), a nested definition (`ef` inside `harx_buf`), `.global vdd`, `gnd` and
`0`, `;` and `$` comments, a comment between a line and its continuation, `Nx = 1 m = 1` with
spaces, `params:`, `m={K}`, an upper-case `NPN13G2L`, a kit `rppd`, a bare Q element of
npn13G2v with a substrate node and `area=1`, a `.lib` line, a `.control` block including a
missing file, and an HBT after `.end`: ten HBTs over two levels. Also `--out`; a bench deck that
needs `--include`; a file included twice; two different definitions; bare Q elements inside a
subcircuit two levels down and at the top level (three nodes and four, a positional area, `m=2`,
upper case) listed as `q.x1.x2.q1`, `q.x1.q3`, `qt` with their instances' nets; a five-terminal
npn13G2_5t as an X instance or as a Q's model (refused: its stress would go unlisted); a Q of
another model (three nodes, four, inside a subcircuit) and a Q with no model, which fail; and
the failures above plus a missing include and a missing deck. The X instances' names are
checked against ngspice itself in `meas.vce` below; the Q elements' form (`q5`, `q.x1.q8`) is
the one ngspice 45's `show` prints.

## vce-script

```
harx-meas vce-script --list FILE --from SEC --to SEC --out FILE [--result FILE]
```

**Definition.** From hbt-list's output, writes ngspice control lines that compute each HBT's
worst `v(c) - v(e)` over the transient's samples with time in [from, to] and write `PATH TYPE
VCE_MAX` lines to `--result` (default `hbt_vce.txt`, relative to ngspice's folder). Use it in the
bench as

```
.control
tran ...
.include vce.ctl        (the --out file: read textually when the deck is read)
...
.endc
```

after the transient, while its plot is current. The lines:

```
let harx_vce_w = (time ge FROM) and (time le TO)
if (time[0] gt FROM) or (vecmax(time) lt TO) or (vecmax(harx_vce_w) lt 0.5)
echo "error: window FROM to TO s lies outside the transient" > RESULT
else
echo "# PATH TYPE VCE_MAX: worst Vce from FROM to TO s" > RESULT
let harx_vce_m = 0
unlet harx_vce_m
let harx_vce_m = vecmax((v(C) - v(E)) * harx_vce_w - 1e30 * (1 - harx_vce_w))
echo "PATH TYPE $&harx_vce_m" >> RESULT
unlet harx_vce_m
...                      (three lines a device)
end
unlet harx_vce_w
```

A ground node (`0`, `gnd`) is written as `0` (ngspice has no vector `v(0)`). Paths and nodes
must be letters, digits, `_` and `.`, or vce-script fails (an ngspice expression would misread
`a-b`). Found in ngspice 45 (docs/notes/meas-ngspice-control-lines.md): `vecmax`, comparisons
`ge`/`le`/`gt`/`lt` with `and`/`or`, `if/else/end`, `echo ... > file` and `>> file`, `$&vec`
(six significant digits whatever `numdgt` says), `.include` inside `.control`, and slicing of a
linearized vector (`linearize`, then `vec[i0,i1]` with index vectors) all work. The window mask
over the raw samples is used rather than the slice: `linearize` makes a new plot current (the
bench's later commands would run on it) and resamples on the `tran` step, which can cut a peak
between grid points; the mask keeps every simulated point. A `let` that fails (a node that does
not exist) keeps its old value in ngspice, so the value is `unlet` after each device: a failed
device then echoes an empty field and `vce` refuses the line.

## vce

```
harx-meas vce --list FILE
```

**Definition.** Reads `PATH TYPE VCE_MAX` lines (blank and `#` lines skipped) and prints
`vce_margin_v`, the least over the devices of `BVCEO_min(TYPE) - VCE_MAX` (negative when a device
is over its limit), and `# worst: PATH` (the first on a tie). BVCEO minimum, from the kit's
process specification: 1.4 V for npn13G2 and npn13G2l, 2.2 V for npn13G2v (type matched
case-insensitively). Fails on an unknown type, an empty list, a line without three fields (a
device ngspice could not measure), a value that is not a number or beyond 1 kV, a path twice,
and an `error:` line (vce-script's window outside the transient).

**Tests** (`meas.vce`): npn13G2 at 1.2 V, npn13G2v at 2.1 V and npn13G2l at 0.9 V in two orders
give 0.1 V at the npn13G2v either way; npn13G2 at 1.35 V and npn13G2v at 2.1 V in both orders
give 0.05 V at the npn13G2; upper-case `NPN13G2L` at 1.5 V gives -0.1 V; every failure above.
vce-script refuses a node `a-b`, an unknown type and an empty list. Then, through ngspice: a deck
of the hbt-list test cells with resistive stand-ins for the kit's HBTs and rppd
(`tests/cases/meas/hbt/standin.sp`, plain resistors, no device model) runs the generated lines:
all nine devices are measured, the top-level collector's PWL peak in the window reads exactly
1.0 V (its 1.3 V after the window does not count), every hierarchical device matches the maximum
taken independently from a `wrdata` table of the same run (to six digits), `vce` reads the file;
a window beyond the transient's end writes an `error:` line and `vce` fails.

## The command line itself

**Tests** (`meas.cli`, `meas.binary.*`): `help` lists every subcommand and exits 0; no
subcommand, `help` with an argument, an unknown subcommand, an unknown option, an option without
a value (at the end or followed by another option), a repeated option, a bare word, an empty
window, a table whose time goes back, a short row and a header-only table fail with a message and
no figure; the built binary prints its help and exits non-zero on an unknown option and on a
missing table.
