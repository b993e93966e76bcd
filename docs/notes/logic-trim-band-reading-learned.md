# logic: the coarse trim learned its gain from the band's reading

**Seen.** In tb_seq's case virt (band 4 at -6 %, band 5 at +9 %, start band 0) the CALC after
the first coarse count took a learned gain (learn_q at its gain step with trim counts 1): the
train before that count was the band's first train, whose reading is the error's lower bound
((abs(e) - 1) x 4 counts of W_COARSE), not a count. The check failed on the code before the
mend (1 learned gain) and passes after it.

**Cause.** tr_virt_q (the last train came from the band's reading) was set in CALC's last step
from `state_q == S_BAND`, but the band search's end had already moved the state to
TRIM_COARSE, so tr_virt_q was always 0: the next coarse count learned gain = P / D with D
measured from the bound, which overstates the gain whenever the bound is below the error.

**Fix.** calc_virt_q is set where the band's reading starts CALC and cleared where a count
does; CALC's last step copies it into tr_virt_q. The coarse trim learns only from two counts.
