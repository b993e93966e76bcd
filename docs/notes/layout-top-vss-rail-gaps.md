# layout: the stage's vss rail carries only its Metal1 past the control pins

**Seen.** Sizing the top's supplies: the loads and the reference sit beyond the stages on the
rows' outer ends, and a first plan returned their vss current along the stages' lower rails to
one vss port in the channel.

**Cause.** The stage's lower rail (1.6 um of Metal1 under Metal2) has its Metal2 cut at every
control pin (the pins enter through gaps in it), so only the Metal1 runs through: 1.6 mA by the
kit's 1 mA/um, against a buffer's 1.6 mA plus the reference's 0.42 mA and the stage's own.

**Fix.** A vss port at each load's rail end (its rail and two 2 um straps of Metal1 and Metal2)
besides the two in the channel (3 um of Metal2): each stage's current reaches the channel over
its own rail (at most 1.3 mA), each load's reaches its own port; the level above joins them.
