# ring: the fine pair's reference and the band inverters on vdd moved the ring by -1 GHz/V

**Seen.** The model bench printed `pushing_vdd` 953 / 387 / 1312 MHz/V at tt / ss / ff (the
row allows 100). Split by path at tt, band 4, vfine 1.2 V, vdd +-60 mV: XMB's gate (the fine
pair's reference, on vdd) -713 MHz/V, the band inverters' supply (the switches' gate drive)
-418 MHz/V, harx_bias +78 MHz/V.

**Cause.** Both paths set the ring's frequency directly from the rail: the fine pair steers its
current by vfine - vdd, and the switches' on-resistance follows their gate voltage.

**Fix.** One reference for both and for the preset: harx_ring_ref, the unit tail current (bandgap
referred through harx_bias) mirrored by a quarter into rppd (I x R, about 1.19 V), buffered by an
npn13G2v follower whose Vbe cancels a diode's under the resistor, 3 pF of cap_cmim. It sits
inside harx_ring (vref out), and harx_cp's preset switch now pulls vctl to it, so the band
search still runs where the fine pair is balanced. Its own sensitivity (benches/blocks/ring_ref.sp,
schematic): 0.015 / 0.023 / 0.008 V/V of vcc and 0.035 / 0.074 / 0.041 V/V of vdd at tt / ss /
ff (the vdd share is harx_bias's: its unit current follows vdd by about 3 % a volt). The model
bench then gave `pushing_vdd` 20.9 MHz/V at tt and 34.0 at ss, `pushing` 10.9 and 39.7 MHz/V
(ff: see harx_ring's header).

**Found on the way.** With a 2-unit tail on the follower, vref gave way when the preset sank
200 uA into it at tt (11 kohm, the follower cut off); 3 units hold it at 218 ohm. The preset's
current now flows through vref, so the model reads the preset's target (`preset_v`) and its
resistance (switch and vref's source resistance together) from the pump's block run (cp.txt)
instead of taking the corner's vdd.
