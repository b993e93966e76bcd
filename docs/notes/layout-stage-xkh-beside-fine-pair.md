# layout: xh's keeper at the band's left edge touched the fine pair's gate pad

**Seen.** The third attempt's first band section (each switch under its own plate, its keeper
below its drain) moved XKh (the hold's 100 kohm rhigh on xh) out of the band's keeper row to
the band's left edge, x 33.8, body from y 38.9 to 72.9. signoff's drc (the kit's deck) on the
stage alone failed 8 rules there: Rhi.a and Rhi.f (XKh's bottom head merged with XMB's gate
pad poly at y 38.7 to 39.2), Gat.b and M1.b (its head against that pad and the vref stub),
Sal.e, and Sal.b, Sal.d and pSD.d (0.75 um from S0n's keeper's salicide block, too close to
S0n's diffusion at x 34.64).

**Cause.** The 34 um body leaves little room between XMB's gate pad (the fine pair's gates
end at x 33.7) and the vcc rail (y 74.4), and the band's first track stands 1.25 um to its
right.

**Fix.** XKh at x 33.6 (0.95 um from S0n's keeper, 0.36 um from S0n's diffusion), its body
from y 39.8 to 73.8 (its bottom poly 0.18 um over the pad), a bare Via1 in its top head onto
the xh line (a padded one stood 0.12 um from the vcc rail's Metal1): drc no violation, lvs
"48 devices and 15 ports match".
