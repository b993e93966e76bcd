# layout: harx_ring_ref's PMOS too far from their NWell tie (LU.a)

**Seen.** The first harx_ring_ref failed the kit's deck on LU.a (2): the lowest 3.8 um of the
hv PMOS Activ (XPd and XPdc alike, w = 20 um, one finger) lay more than 20 um from an NWell tie.

**Cause.** The only ntap1 was a row above the gates, 23.8 um above the Activ's lower edge; LU.a
allows 20 um from any P+ Activ in an NWell to an nSD NWell tie.

**Fix.** Two more ntap1 (1 um x 20 um) at both ends of the row of ten PMOS, inside the one
NWell, tied to vcc by Metal1 (the right one through the vcc strap). The farthest Activ is now
about 15 um from a tie; the deck and signoff's drc found no violation.
