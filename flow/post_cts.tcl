# POST_CTS_TCL of flow/config.mk (with SKIP_CTS_REPAIR_TIMING = 1): once the clock tree is
# built, read the SDC again with ::clock_tree_built set (it then propagates the clocks, so the
# ports' and crossings' budgets count with the tree's latency), then repair setup and hold at
# both corners and legalise. The stock flow has unset SDC_FILE by now: HARX_SDC names it.
set ::clock_tree_built 1
source $::env(HARX_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
