# stray-pulse manifest: every corner x cell x arc x table that the specification asks for (design
# review F6, S4, R7). The manifest check (src/stray_pulse/manifest.py; architecture, Own checks)
# fails on any entry missing from the written Liberty of its corner, unless its cell is left out of
# that corner and signoff/pending lists `stray-pulse:liberty:CELL/CORNER/present`.
#
# Where each entry comes from:
# - corners: the locked sign-off configuration (architecture, Sign-off configuration): the shipped
#   tt_025C_1v80, built as a validation run, and the missing ss_125C_1v60;
# - cells, pins and arcs: requirement 2; pins, functions and timing groups as the kit's
#   sky130_fd_sc_hd__tt_025C_1v80 Liberty lists them (related_pin, output, timing_type,
#   timing_sense); mux2i_1 S has two groups, one per sense (design review F9; architecture, NLDM);
#   ebufn_2 has A->Z combinational and TE_B->Z three_state_enable and three_state_disable;
# - NLDM tables cell_rise, cell_fall, rise_transition, fall_transition (architecture, NLDM); the
#   three_state_disable arc carries cell_rise and cell_fall only, since the architecture defines
#   its delay (TE_B's threshold to the output current falling to a stated fraction of its on-state
#   value, architecture, Capacitance and the bus fixture) and no transition;
# - noise_immunity_high/low per arc (requirement 4; architecture, Noise immunity);
# - propagated_noise_height_high/low and propagated_noise_width_high/low per arc (requirement 5;
#   architecture, Propagated noise);
# - per input pin capacitance, rise_capacitance, fall_capacitance (architecture, Capacitance) and
#   its input_voltage reference, per output its output_voltage reference (requirement 3;
#   architecture, DC noise margins); ebufn_2 Z's capacitance, measured with the driver off
#   (requirement 2);
# - the class figures file build/noise/CORNER/classes.csv (requirement 6; architecture, Classes
#   and stability): a row whose `cell` column names the cell, per corner and cell.
# ebufn_2 TE_B's noise tables sit in its three_state_enable group, the arc a TE_B glitch sets off
# (the driver turning on); the disable group carries its delays only.

[[corner]]
name = "tt_025C_1v80"
validate = true       # shipped by the kit: built only as a validation run (build/validate/)

[[corner]]
name = "ss_125C_1v60"
validate = false      # missing from the kit (build/lib/)

# Table sets: Liberty names, named once here and used by the arcs and pins below.
[sets]
arc = ["cell_rise", "cell_fall", "rise_transition", "fall_transition",
       "noise_immunity_high", "noise_immunity_low",
       "propagated_noise_height_high", "propagated_noise_height_low",
       "propagated_noise_width_high", "propagated_noise_width_low"]
disable = ["cell_rise", "cell_fall"]
input = ["capacitance", "rise_capacitance", "fall_capacitance", "input_voltage"]
output = ["output_voltage"]
three_state_output = ["capacitance", "output_voltage"]

[classes]
path = "build/noise/{corner}/classes.csv"
cells = ["sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__a22oi_2", "sky130_fd_sc_hd__nand3_2",
         "sky130_fd_sc_hd__mux2i_1", "sky130_fd_sc_hd__ebufn_2", "sky130_fd_sc_hd__inv_8"]

# Y = (!A1&!B1) | (!A2&!B1)
[cell.sky130_fd_sc_hd__a21oi_1]
pins = [{ name = "A1", tables = "input" }, { name = "A2", tables = "input" },
        { name = "B1", tables = "input" }, { name = "Y", tables = "output" }]
arcs = [
  { related_pin = "A1", output = "Y", timing_type = "combinational", timing_sense = "negative_unate", tables = "arc" },
  { related_pin = "A2", output = "Y", timing_type = "combinational", timing_sense = "negative_unate", tables = "arc" },
  { related_pin = "B1", output = "Y", timing_type = "combinational", timing_sense = "negative_unate", tables = "arc" },
]

# Y = (!A1&!B1) | (!A1&!B2) | (!A2&!B1) | (!A2&!B2)
[cell.sky130_fd_sc_hd__a22oi_2]
pins = [{ name = "A1", tables = "input" }, { name = "A2", tables = "input" },
        { name = "B1", tables = "input" }, { name = "B2", tables = "input" },
        { name = "Y", tables = "output" }]
arcs = [
  { related_pin = "A1", output = "Y", timing_type = "combinational", timing_sense = "negative_unate", tables = "arc" },
  { related_pin = "A2", output = "Y", timing_type = "combinational", timing_sense = "negative_unate", tables = "arc" },
  { related_pin = "B1", output = "Y", timing_type = "combinational", timing_sense = "negative_unate", tables = "arc" },
  { related_pin = "B2", output = "Y", timing_type = "combinational", timing_sense = "negative_unate", tables = "arc" },
]

# Y = (!A) | (!B) | (!C)
[cell.sky130_fd_sc_hd__nand3_2]
pins = [{ name = "A", tables = "input" }, { name = "B", tables = "input" },
        { name = "C", tables = "input" }, { name = "Y", tables = "output" }]
arcs = [
  { related_pin = "A", output = "Y", timing_type = "combinational", timing_sense = "negative_unate", tables = "arc" },
  { related_pin = "B", output = "Y", timing_type = "combinational", timing_sense = "negative_unate", tables = "arc" },
  { related_pin = "C", output = "Y", timing_type = "combinational", timing_sense = "negative_unate", tables = "arc" },
]

# Y = (!A0&!S) | (!A1&S); S inverts with A0=0, A1=1 and is non-inverting with A0=1, A1=0 (F9)
[cell.sky130_fd_sc_hd__mux2i_1]
pins = [{ name = "A0", tables = "input" }, { name = "A1", tables = "input" },
        { name = "S", tables = "input" }, { name = "Y", tables = "output" }]
arcs = [
  { related_pin = "A0", output = "Y", timing_type = "combinational", timing_sense = "negative_unate", tables = "arc" },
  { related_pin = "A1", output = "Y", timing_type = "combinational", timing_sense = "negative_unate", tables = "arc" },
  { related_pin = "S", output = "Y", timing_type = "combinational", timing_sense = "negative_unate", tables = "arc" },
  { related_pin = "S", output = "Y", timing_type = "combinational", timing_sense = "positive_unate", tables = "arc" },
]

# Z = (A), three_state (TE_B): Z is off while TE_B is high
[cell.sky130_fd_sc_hd__ebufn_2]
pins = [{ name = "A", tables = "input" }, { name = "TE_B", tables = "input" },
        { name = "Z", tables = "three_state_output" }]
arcs = [
  { related_pin = "A", output = "Z", timing_type = "combinational", timing_sense = "positive_unate", tables = "arc" },
  { related_pin = "TE_B", output = "Z", timing_type = "three_state_enable", timing_sense = "negative_unate", tables = "arc" },
  { related_pin = "TE_B", output = "Z", timing_type = "three_state_disable", timing_sense = "positive_unate", tables = "disable" },
]

# Y = (!A)
[cell.sky130_fd_sc_hd__inv_8]
pins = [{ name = "A", tables = "input" }, { name = "Y", tables = "output" }]
arcs = [
  { related_pin = "A", output = "Y", timing_type = "combinational", timing_sense = "negative_unate", tables = "arc" },
]

# The CI subset (architecture, CI and budgets; design review F7, S4, R7): a selection over the
# list above by cells, corners and kinds. Kinds: nldm (the four delay and slew tables),
# capacitance (the three pin capacitances), margins (input_voltage, output_voltage), immunity
# (noise_immunity_high/low), propagated (the four propagated_noise tables), classes (classes.csv).
# First: every built cell at both corners; a cell built later is one more word in its cells.
# Second: the fixed noise sample at ss_125C_1v60 only (no noise table is built at tt).
[[subset.ci.select]]
cells = ["sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__a22oi_2"]
corners = ["tt_025C_1v80", "ss_125C_1v60"]
kinds = ["nldm", "capacitance", "margins"]

[[subset.ci.select]]
cells = ["sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__a21oi_1"]
corners = ["ss_125C_1v60"]
kinds = ["immunity"]
