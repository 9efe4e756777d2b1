# Ducaro control cell delays
read_liberty $::env(LOGIC_LIBERTY)
read_verilog $::env(LOGIC_NETLIST)
link_design ducaro_ctrl

# Constrain the ports
# A routed block takes the flow's constraints and wires. The flow's derate is
# removed, so that the delays are the cells' nominal ones.
if {[info exists ::env(LOGIC_SPEF)]} {
  read_sdc $::env(LOGIC_SDC)
  unset_timing_derate
  read_spef $::env(LOGIC_SPEF)
} else {
  create_clock -name clk_xo -period 25 [get_ports CLK_XO]
  set_input_transition 0.1 [all_inputs]
  set_load 0.1 [get_ports CLK]
  set_load 0.02 [get_ports {READY CODE[*]}]
}

write_sdf -divider . -include_typ -no_timestamp $::env(LOGIC_SDF)
