# OpenSTA reads the written design rules (tests/test_rules_sta.py): one cell instance "u1" in a
# module "top", its output port loaded with LOAD and every input driven with slew SLEW (library
# units), then the worst max_slew and max_capacitance checks with five digits.
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design top
set_load $::env(LOAD) [get_ports y]
set_input_transition $::env(SLEW) [all_inputs]
report_check_types -max_capacitance -max_slew -verbose -digits 5
