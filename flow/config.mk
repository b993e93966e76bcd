# harx_ctrl through the stock ORFS flow ($(FLOW_HOME)) on ihp-sg13g2; flow/flow.sh runs it with
# HARX_ROOT (the repository's root) and HARX_RUN (the run folder) set. Each setting's reason is
# in docs/flow.md.
export DESIGN_NAME     = harx_ctrl
export PLATFORM        = ihp-sg13g2
export VERILOG_FILES   = $(addprefix $(HARX_ROOT)/,$(shell cat $(HARX_ROOT)/rtl/harx_ctrl.f))
export SDC_FILE        = $(HARX_ROOT)/flow/harx_ctrl.sdc
export HARX_SDC        = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 3000
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export CORE_UTILIZATION = 40
export PLACE_DENSITY   = 0.60
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_ARGS        = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 -distance_between_buffers 100 -clk_nets {clk_ref clk_word fdiv}
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL    = $(HARX_ROOT)/flow/post_cts.tcl
export MAKE_TRACKS     = $(HARX_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL   = $(HARX_ROOT)/flow/fastroute.tcl
export NUM_CORES       = 2
export WORK_HOME       = $(HARX_RUN)
export FLOW_VARIANT    = base
