# layout: harx_ring's netlist cannot be the drawn ring's LVS schematic as it stands

**Seen.** A scratch configuration with `schematic = "circuits/top/harx_ring.sp"` for the drawn
harx_ring can't pass lvs: the netlist holds the estimated wire loads Cwo1p..Cwo4n (10 fF
each, ideal capacitors that no drawn device matches), and harx_cml_buf.sp, which it uses,
holds Cwa1/Cwa2 (the same as the buffer's own check met). With a copy stripped of them,
signoff stopped at "the schematic of harx_ring has no .subckt harx_ring_ref, which harx_ring
uses": the file includes none of its leaves.

**Cause.** The netlist serves the schematic benches, which include the leaves themselves and
need the estimates; the drawn block replaces both.

**Fix for the check.** build/layout/sch/: harx_ring.sp without the Cwo lines and with
`.include` lines for harx_ring_stage, harx_cml_buf (without Cwa1/Cwa2) and harx_ring_ref;
lvs then matched 247 devices and 16 ports. Open: the sign-off configuration of the drawn
ring needs a schematic without the estimates (or signoff's way of naming them).
