source [file join [file dirname [info script]] padding.tcl]

# CLOCK NETS
# The logic is small enough for the clock pin and each clock gate to drive their
# flip-flops directly. A tree balanced across the gates put up to six buffers
# ahead of a flip-flop, 1.4 ns at the slow view, more than the plate outputs
# can spare.
set clock_nets [list [[[ord::get_db_block] findBTerm clk] getNet]]
foreach instance [[ord::get_db_block] getInsts] {
  if {[string match sky130_fd_sc_hd__dlclkp_* [[$instance getMaster] getName]]} {
    lappend clock_nets [[$instance findITerm GCLK] getNet]
  }
}
set_cts_config -skip_nets [lmap net $clock_nets {$net getName}]
