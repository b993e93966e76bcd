# The model's tuning runs on the extracted ring: a longer window, and vfine coupled into vref

**Seen.** The first model bench on the drawn ring's extraction (`signoff sim signoff/harx.toml
model --corner ss`, harx_ring a cell with its layout as of commit be59068, 2026-12-21) stopped
twice: first "harx-meas freq: 1 rising crossings of 0 V in the window" on band 0's first
plateau (vfine 0.7 V); then, with a 2.2 ns window, "band 0 at vfine 1.45 V: f over the window's
halves 2.7798 and 2.7837 GHz differ by 1e-3 or more: not settled".

**Causes.**
1. Each tuning plateau's window was 1.6 ns, sized so that each half holds two periods of the
   slowest setting on the schematic with its estimated wire (band 0 at ss, 2.54 GHz). The
   extraction runs band 0 at ss at 2.33 GHz (vfine 0.7 V), and a half of 0.8 ns held one
   rising crossing.
2. The f drift after each vfine step: the extraction has 72 fF between vfine and vref (their
   lines side by side in the control bus and in each stage), and vref is a follower's output
   on 3 pF: each vfine step kicks vref by about 2 % of itself, which relaxes over several ns,
   and vref is the fine pairs' reference gate. Runs of band 0's tuning deck at ss (copies
   outside the project, 14.5 ns): with vfine held at 1.45 V the extraction reads 2.7861 to
   2.7854 GHz over 1.5 to 14.5 ns (the schematic with its estimated wire 3.0508 to 3.0503):
   settled; with the steps and that one capacitor removed, the halves of the 1.45 V plateau
   differ by 6.4e-4 (1.41e-3 with it), the 1.7 V plateau's by 3.7e-4 (9.5e-4), the lower
   three by under 6e-5 (to 3.5e-4). With every HBT at selft=0 the drift stayed (1.41e-3):
   not the kit's self-heating.

**Fixes.** TUNE_WIN 1.8 ns (each half two periods down to 2.22 GHz; a tuning run 12.5 ns,
was 11.5). The layout shields vref from vfine (layout/harx_ring.py); in the slice the
coupling also took about 2 % off the fine pair's response to the loop's fast moves.
