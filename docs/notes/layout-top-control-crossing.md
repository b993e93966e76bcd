# layout: the ring's control buses cannot be joined without crossing a clock net

**Seen.** The stages' control pins (vbn, vfine, vref, b0 to b2, en) are on their vss edges:
under the lower row and over the upper one, two buses. A first join ran up the right side
beyond the loads and closed Q's buffer outputs in: any route to them from outside crossed
a control lane.

**Cause.** The buffers' outputs leave on both outer sides (I and c135 left, Q right), the
ring's links fill the channel and the output lines cross every stage: each path from one
bus to the other meets a clock net.

**Fix.** The buses are joined on both outer sides by Metal4 lanes, and every buffer's
outputs run out under them on Metal2 with a Metal3 vss plate between (tied to the buffer's
rail): the same crossing on I, Q and c135, so the three outputs extract alike (13.4 / 17.7
fF, 2 fF of it at the crossing).
