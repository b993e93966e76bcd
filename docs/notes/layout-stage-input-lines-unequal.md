# layout: the ring nodes' p and n sides differ by the stage's input lines

**Seen.** signoff extract on the drawn harx_ring: o1_p 25.8 fF against o1_n 29.1, o2 24.4 / 28.9,
o3 28.7 / 27.3, o4 29.1 / 25.4, while the top's wiring of each node is the same on both sides
but for its stubs (a node's share of the top, 7.6 to 9.4 fF, varies by about 1 fF).

**Cause.** Inside harx_ring_stage all four inputs enter at the left edge and run on Metal1 to
bases at 5.4 (s_p), 12.1 (p_p), 18.8 (p_n) and 25.5 um (s_n): extracted alone s_p 1.4, p_p 2.3,
p_n 3.3, s_n 4.2 fF (s_n also 1.3 fF to es beside it). A node whose links are not crossed
takes p_p + s_p on its p side and p_n + s_n on its n side: 3.8 fF apart. The crossed links
mix them (o3: 6.6 / 4.7 fF).

**Fix.** Not made. The lines' order is forced (a line to a farther base must run lower, under
the nearer bases' stubs). Equal sides need the inputs fed from the pairs' middle (x 15.4, where
ep's Metal2 and XMB's drain run now) or lines of one length, which adds about 3.8 fF to the
p sides; both belong to the stage's next redraw.

**Second attempt (docs/notes/ring-top-layout-attempts.md).** The lines now run on Metal3 to
Metal5, 1.8 um apart, each base's stub on its line's metal: s_p 1.18, p_p 1.67, p_n 2.25, s_n
2.86 fF extracted alone, 2.3 fF more on the n side (3.8 before). On upper metals the order is
free (a line crosses other stubs on other metals); with the farthest base's line highest the
nodes' sides came within 1.7 fF, but the long s_n line then runs just under the bases, next
to the stage's collectors, and the ring ran 0.2 % slower at ss: not kept.
