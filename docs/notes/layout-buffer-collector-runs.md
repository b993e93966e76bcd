# layout: harx_cml_buf's first floor plan put 9 fF on each collector node

**Seen.** The first harx_cml_buf (pair XQ1 XQ2 on the left, followers XQf1 XQf2 to their right,
each over its tail) passed DRC and LVS, but signoff extract (Magic, c only) gave a_n and a_p
9.2 fF each, 4.2 fF of it between them, where the schematic estimates 3 fF (Cwa1/Cwa2). On a
differential swing the 4.2 fF counts twice: about 13 fF on a 765 ohm node.

**Cause.** a_n (XQ1's collector) had to reach XQf2 past XQf1: its Metal2 run crossed the
followers' row and ran beside a_p's for about 33 um, 0.4 um apart.

**Fix.** One row XQf2 XQ1 XQ2 XQf1 at 6.7 um: each collector node runs 6.7 um on Metal1 to the
follower beside it, without crossing the other; out_n goes to the right edge over the pair on
Metal2; the inputs' tracks 2.4 um apart. Extracted: a_n / a_p 3.0 fF each (0.03 fF between),
in_p / in_n 2.1 / 2.5 fF (0.3 fF between), out_p / out_n 11.2 / 15.5 fF (after XQtf1 moved to
the upper right, which brought the cell from 64 to 48.8 um wide, the stage's pitch). The tails'
emitter drops were narrowed to 1.5 um (emitter to vbn 7.9 fF, was 9.4; the rest is the
npn13G2V's own emitter Metal2 over its base Metal1).
