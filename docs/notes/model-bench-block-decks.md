# model bench: the PD deck's operating point and the charge pump's .dc over vctl

Two decks of the model bench's new block runs (benches/model/model.sh: pd.txt and
cp_vctl.txt) failed as first written; ngspice-45, tt, the committed circuits, decks run by hand
from the script's own deck writer (the signoff header and cells of a model bench run at tt).

## The PD deck with the whole harx_cp: no operating point

**Seen.** harx_alexander_pd clocked by two harx_cml_buf from L1 sources, its data from an L1
source, d0 and d1 into one harx_demux12 each, up and dn into a whole harx_cp (pd_en = 1, vctl
held at 1.2 V through 10 ohm as the cp_dc deck): "Dynamic gmin stepping failed", "True gmin
stepping failed", "source stepping failed", then "Timestep too small; initial timepoint:
trouble with xbias.xq1" and no transient. The kit's HBT model printed "The temperature limiting
function received NaN" first. The same failure with the clocks held at I low and Q low, with
them balanced (both sides of each at the mid level), and with a .nodeset of every PD latch
and XOR output at the state that the static data gives.

Operating points alone (the same deck, `op` in place of the transient, clocks balanced):

| up / dn load | d0 / d1 load | operating point |
|---|---|---|
| harx_cp | none | fails (gmin and source stepping) |
| harx_cp's input followers (as the ring deck) | two harx_demux12 | converges (dynamic gmin) |
| harx_cp's input followers | none | converges (dynamic gmin) |

**Cause.** Not found: the whole pump with the PD's XORs is what takes the solution away (the
cp_dc deck, the same pump behind two lone harx_cml_xor, converges). The NaN in harx_bias's
core diode is the same message as in docs/notes/lane-ff-bias-timestep.md; whether it is the
same cause was not run.

**Fix.** The PD deck loads up and dn with harx_cp's input stage (its four npn13G2 followers on
unit tails, as the ring deck does), 10 fF a side: the load that the PD's XORs see. The
delay is measured at those pins. The PD's clocks start balanced, so that every latch is half
open at the operating point.

## The charge pump's .dc over vctl lands on another solution

**Seen.** In the cp_dc deck (after its operating points and its transient), `dc vh 0.8 1.6
0.2` in the none, up and dn states gave the same current in all three, i(vh) = -0.905 mA at
0.8 V to -1.725 mA at 1.6 V (-1.387 mA at 1.2 V), where the operating point at 1.2 V gives
+0.94 uA (none), +198.8 uA (up) and -196.9 uA (dn).

**Cause.** The sweep converged to a DC solution in which the up and dn pairs do not reach vctl
(the three states alike) and vctl sinks a millampere; the deck's `op` at the same source level
finds the pump's working point. Why the sweep's first point starts there was not looked into.

**Fix.** An operating point at each level of the holding source (5 levels x 3 states); the
1.2 V row is checked against cp.txt's icp_up_a and icp_dn_a (within 1 %: it gives them to the
last digit at tt) and every current against its sign.

## ngspice control: a `let` vector does not outlive the next `op`

**Seen.** The preset's second correction (`let vhn = vhn + ...` after an `op`) stopped with
"vector vhn is not available" and "&vhn: no such variable": each analysis makes a new current
plot, and `let` vectors belong to the plot they were made in.

**Fix.** The value is carried in a `set` variable (`set vhs = "$&vhn"`) across the analyses.
