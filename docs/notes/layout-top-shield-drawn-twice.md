# layout: the channel's second vss shield was drawn on top of the first

**Seen.** In the second attempt at ring_top (docs/notes/ring-top-layout-attempts.md) signoff
extract gave o3_n and o4_p about 1.1 fF more to vss than their images under the half turn,
o1_n and o2_p, and 1.27 fF between o1_n and o2_p (45 and 180 degrees: 135 apart) where o3_n and
o4_p, the same pair's images, had a shield between them.

**Cause.** draw_top placed each channel track at track_x(net), which finds a net's first place
in TRACKS; the list holds "vss" twice (places 2 and 7), so both shields went to place 2. The
drawn channel had one shield, not the two that the header described, and it was not its own
image under the half turn.

**Fix.** The tracks are placed by their index in TRACKS (track_x still serves the links, each
on one track). Both shields drawn: the nodes that are images under the half turn (o1 and
o3, o2 and o4) then carry the same wire in all to within 0.1 fF. The ring bench at ss on the two extractions (the same
stage otherwise): 5.421 GHz with the one shield, 5.411 GHz with both, 5.429 GHz with none
(empty places instead; 135-degree neighbours 3.2 um apart).
