# layout: the hold cascode's drain came off o_n

**Seen.** After the output straps were narrowed (to cut the output nodes' wire), signoff's lvs
of harx_ring_stage failed: 36 nets in the layout against 35, "port o_n lacks 1 sg13_hv_nmos
source/drain", an unmatched net at XMh's drain.

**Cause.** XMh's drain (the middle strip of its two fingers) dropped onto the o_n strap at
x 4.73 to 5.03 um, and the narrowed strap began at 5.05 um.

**Fix.** The o_n strap starts at x 4.6 um, under the drain; lvs: 48 devices and 15 ports match.
