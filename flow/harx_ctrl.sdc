# harx_ctrl's constraints for the stock OpenROAD flow (flow/config.mk) and for flow/flow.sh's
# timing runs on the routed block. Ports and leaf cells only: the routed block is flat.
# Sourced again after the clock tree is built (flow/post_cts.tcl sets ::clock_tree_built): the
# clocks are then propagated. Times in ns, loads in pF.

# ---- clocks ----------------------------------------------------------------------------------
# clk_ref: the 156.25 MHz reference (6.4 ns): the sequencer, the register block, the frequency
# counter's windows. It comes from outside at its own rate, whatever the ring does.
create_clock -name clk_ref -period 6.4 [get_ports clk_ref]

# fdiv (the ring / 32) carries two clocks, physically exclusive (one port, one rate at a time):
# fdiv_srch, 2.6 ns: the fastest fdiv the band search can give at any corner, the top band
# (band 7 at vfine 1.7 V) / 32: 12.14 GHz on the schematic ring at ff is 2.64 ns; the drawn
# ring reaches 9.92 GHz at ff extracted, 3.22 ns. It times the part of the fdiv domain that
# works during the search: the frequency counter's Gray counter, the fdiv reset synchroniser
# that releases it, and the Gray bits into their first synchroniser stage in clk_ref.
create_clock -name fdiv_srch -period 2.6 [get_ports fdiv]
# fdiv, 6.0 ns: the locked rate (156.25 MHz, 6.4 ns) with 6.7 % margin, more than twice the
# 3 % (LOCK_OUT) at which a lock is given up. It times the rest of the fdiv domain, which
# works only once the ring is trimmed or locked: the gearbox's 64-bit side is held in reset
# from the search to the hand-over (rtl/harx_ctrl.sv: its reset follows pd_en); the checker
# sees no valid word then (data and data_valid are 0), so its counters and its sync stand still
# whatever fdiv does; the register block's fdiv side copies those still counters, and its
# copies are refreshed every few cycles once fdiv is at its rate again.
create_clock -name fdiv -period 6.0 -add [get_ports fdiv]
set_clock_groups -physically_exclusive -group [get_clocks fdiv_srch] -group [get_clocks fdiv]

# clk_word (the ring / 16, the 1:4 stages' word clock; the gearbox's word side is on its
# falling edge), 3.0 ns: the locked 312.5 MHz (3.2 ns) with the same 6.7 % margin. During the
# search it reaches about 620 MHz (the drawn ring's extraction at ff; 760 MHz on the schematic
# ring), while the gearbox's word side and its reset synchroniser are held in reset. Not held:
# harx_seq's clk_word watchdog (a two-flop synchroniser of clk_ref's toggle, a 4-bit quiet
# count and kill, which ends a trim pulse that a stopped clk_ref leaves high) runs from the reset
# on, and this clock times it at the locked rate only. During the search no pulse is sent, and
# the count and kill restart on every change of the synchronised toggle, so a wrong state taken
# at the search's rate is cleared within a few edges once the ring runs at its rate again; that
# argument, not timing, covers it (signoff/pending: flow_word_watchdog).
create_clock -name clk_word -period 3.0 [get_ports clk_word]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  # After the tree: every clock arrives through it.
  set_propagated_clock [all_clocks]
}

# The platform has no derate file: 5 % on every cell and net, early and late.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- the fdiv_srch part --------------------------------------------------------------------
# Cells found by the nets their outputs drive (synthesis leaves some of these flops unnamed).
proc harx_drivers {pattern} {
  set nets [get_nets -quiet $pattern]
  if {[llength $nets] == 0} { error "harx_ctrl.sdc: no net $pattern" }
  return [get_cells -of_objects [get_pins -of_objects $nets -filter "direction == output"]]
}
proc harx_names {objs} {
  set names {}
  foreach o $objs { lappend names [get_full_name $o] }
  return $names
}
# The Gray counter (4 flops), the fdiv reset synchroniser (2), the first synchroniser stage (4).
set harx_gray  [harx_drivers {u_count.gray_fdiv*}]
set harx_rsync [harx_drivers {u_rst_fdiv.stage rst_fdiv_n}]
set harx_meta  [harx_drivers {u_count.u_gray_sync.meta*}]
set harx_keep  [concat [harx_names $harx_gray] [harx_names $harx_rsync] [harx_names $harx_meta]]
foreach {set n} [list $harx_gray 4 $harx_rsync 2 $harx_meta 4] {
  if {[llength $set] != $n} {
    error "harx_ctrl.sdc: the search part has [llength $set] cells where $n are expected"
  }
}
# Every other register is timed at fdiv alone (the reasons at the clocks above).
set harx_rest {}
set harx_regs {}
foreach r [all_registers] {
  lappend harx_regs [get_full_name $r]
  if {[lsearch -exact $harx_keep [get_full_name $r]] < 0} { lappend harx_rest $r }
}
foreach c $harx_keep {
  if {[lsearch -exact $harx_regs $c] < 0} { error "harx_ctrl.sdc: $c is not a register" }
}
# Paths from fdiv_srch to any register but the search part's, or to an output port, are not
# timed at the search rate.
set_false_path -from [get_clocks fdiv_srch] -to $harx_rest
set_false_path -from [get_clocks fdiv_srch] -to [all_outputs]
# No path from clk_ref or clk_word ends in the search part (the Gray counter runs free; its
# reset synchroniser takes rst_n alone): what fdiv_srch captures from them is timed at fdiv.
set_false_path -from [get_clocks {clk_ref clk_word}] -to [get_clocks fdiv_srch]

# ---- crossings: a max delay on each data path (clock latency left out) and no hold check -----
# OpenSTA has no -datapath_only: -ignore_clock_latency, and the hold check cut apart.
# The Gray bits into their first stage in clk_ref: their skew below one period of the
# fastest fdiv, so that each sample is the old or the new count (harx_freq_count).
set_max_delay 2.6 -ignore_clock_latency -from [get_clocks fdiv_srch] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks fdiv_srch] -to [get_clocks clk_ref]
# fdiv to clk_ref: the Gray bits at the locked rate, the checker's sync and the handshake's
# answer into harx_sync, and the handshake's snap into the clk_ref mirrors, which need one
# period of the receiving clock (harx_regs).
set_max_delay 6.4 -ignore_clock_latency -from [get_clocks fdiv] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks fdiv] -to [get_clocks clk_ref]
# clk_ref to fdiv: CTRL.prbs_sel, the clear toggle and the handshake's request into harx_sync,
# and pd_en / div_rst_n into the gearbox's fdiv reset synchroniser (asserted at once, released
# by the synchroniser): one period of the receiving clock.
set_max_delay 6.0 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks fdiv]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks fdiv]
# clk_ref to clk_word: pd_en / div_rst_n into the gearbox's word-side reset synchroniser.
set_max_delay 3.0 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks clk_word]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks clk_word]
# clk_word to fdiv: the holding registers and their pair numbers into data and seq_q, and the
# flag `last` into its harx_sync: T / 2 (harx_gearbox), here at the locked rate with margin.
set_max_delay 3.0 -ignore_clock_latency -from [get_clocks clk_word] -to [get_clocks fdiv]
set_false_path -hold -from [get_clocks clk_word] -to [get_clocks fdiv]

# ---- ports -----------------------------------------------------------------------------------
set harx_in_data  [get_ports {word[*]}]
set harx_in_reg   [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set harx_out_ref  [get_ports {band[*] pd_en ring_en vctl_preset div_rst_n lock cal_fail reg_rdata[*]}]
set harx_out_trim [get_ports {tup tdn}]
set harx_out_fdiv [get_ports {data[*] data_valid}]
# Inputs come from cells the size of a 4x buffer; outputs drive 10 fF of wire and input pins.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [concat $harx_in_data $harx_in_reg [get_ports rst_n]]
set_load 0.010 [all_outputs]
# word: harx_demux14's word changes after ck4 (clk_word) rises, 0.3 ns in the transistor
# bench, and is read on clk_word's falling edge: up to 1.0 ns with its wire, at least 0.
set_input_delay -clock clk_word -max 1.0 $harx_in_data
set_input_delay -clock clk_word -min 0.0 $harx_in_data
# The register port: a host register on clk_ref, up to a third of the period with its wire.
set_input_delay -clock clk_ref -max 2.0 $harx_in_reg
set_input_delay -clock clk_ref -min 0.0 $harx_in_reg
# rst_n is asynchronous: it reaches only the reset synchronisers' asynchronous clears (asserted
# at once, released on each domain's clock). An input delay of 0 gives it a start; half a
# clk_ref period bounds its wire; no hold check.
set_input_delay -clock clk_ref 0.0 [get_ports rst_n]
set_max_delay 3.2 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
# Outputs on clk_ref: the analog's controls (band, pd_en, ring_en, vctl_preset, div_rst_n, which
# the analog takes as levels) and the host's lock, cal_fail and reg_rdata: a third of the period
# for the wire and the receiver, at least 0.
set_output_delay -clock clk_ref -max 2.0 $harx_out_ref
set_output_delay -clock clk_ref -min 0.0 $harx_out_ref
# tup and tdn: trim pulses of 6.4 and 3.2 ns into harx_cp, each the AND of a rising-edge flop
# and a falling-edge flop (the half pulse's end, half a period after the start). The pump takes
# their length, not their arrival; 1.0 ns for the wire keeps the falling-edge flop's path within
# the rest of its half period.
set_output_delay -clock clk_ref -max 1.0 $harx_out_trim
set_output_delay -clock clk_ref -min 0.0 $harx_out_trim
# tup and tdn also pass two terms of clk_word flops (rtl/harx_seq.sv): kill, the clk_ref
# watchdog's, which changes only once clk_ref has stopped for QUIET_MAX + 1 clk_word edges, or on
# its return, so it bears no relation to a clk_ref edge; and the quarter pulse (qtr_r, qtr_f),
# never sent while HALF_COUNT is 0, as built. Timed against clk_ref they gave -2.5 ns, a path
# between unrelated clocks. Each is bounded instead as a crossing: a max delay from its clock
# pin to the port, with the ports' 1.0 ns output delay inside it (2.5 - 1.0 = 1.5 ns, a
# small part of the 44 ns that a stuck pulse may last), and no hold check.
set_max_delay 2.5 -ignore_clock_latency -from [get_clocks clk_word] -to $harx_out_trim
set_false_path -hold -from [get_clocks clk_word] -to $harx_out_trim
# data and data_valid to the integration on fdiv (locked): a third of the period, at least 0.
set_output_delay -clock fdiv -max 2.0 $harx_out_fdiv
set_output_delay -clock fdiv -min 0.0 $harx_out_fdiv
