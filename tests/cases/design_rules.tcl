# ------------------------------------------------------------------------------------------
# design_rules.tcl  OpenSTA max_slew and max_capacitance checks
# ------------------------------------------------------------------------------------------
# design: LIB, NETLIST (module top, instance u1)
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design top
# constraints: LOAD and SLEW in library units
set_load $::env(LOAD) [get_ports y]
set_input_transition $::env(SLEW) [all_inputs]
# worst checks, five digits
report_check_types -max_capacitance -max_slew -verbose -digits 5
