# Expected topology of the six cells (architecture, Topology; Shepard and Narayanan, §3.2.2).
#
# Labelled by reading each netlist in sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
# and each cell's shipped function, independently of what topology.py derives. The own checks take
# their side-input levels from this file, never from topology.py.
#
# [CELL.PIN]     states: every sensitising side state ("A2=1,B1=0", "" for none), from the function;
#                for a three-state output, less the states in which the output is disabled.
# [CELL.PIN.VL]  VL: the input quiet low, the pulse rising (NMOS pull-down in question);
# [CELL.PIN.VH]  VH: quiet high, the pulse falling (PMOS pull-up in question).
#   state     preconditioned levels of the other inputs
#   path      the path in question, gate nets of its devices from the output to the rail
#             (parallel fingers with one gate between the same two nodes count as one device)
#   paths     every path in question, where there is more than one (path is the first)
#   parallel  every other path of that network, whole; its device nearest the output is held off
#             and noise-equivalent, the rest of its unshared part held on
#   class     the noise equivalence class
#   derived   false where topology.py raises "not derived" or a conflict; note says how the
#             expected result was read from the netlist.
# Internal nets keep their netlist names: mux2i_1 a_283_205# = !S (X0, X6); ebufn_2
# a_27_47# = !A (X3, X7) and a_214_47# = !TE_B (X0, X2).

# ---------------------------------------------------------------------------------------------
# inv_8: Y = !A. NMOS Y-A-VGND (8 fingers), PMOS Y-A-VPWR (8 fingers).
[sky130_fd_sc_hd__inv_8.A]
states = [""]

[sky130_fd_sc_hd__inv_8.A.VL]
state = ""
path = ["A"]
parallel = []
class = ["A"]

[sky130_fd_sc_hd__inv_8.A.VH]
state = ""
path = ["A"]
parallel = []
class = ["A"]

# ---------------------------------------------------------------------------------------------
# a21oi_1: Y = !((A1&A2)|B1).
# NMOS: Y-A1(X5)-a_199_47#-A2(X0)-VGND; Y-B1(X3)-VGND.
# PMOS: Y-B1(X2)-a_113_297#-{A1(X1), A2(X4)}-VPWR.
[sky130_fd_sc_hd__a21oi_1.A1]
states = ["A2=1,B1=0"]

[sky130_fd_sc_hd__a21oi_1.A1.VL]
state = "A2=1,B1=0"
path = ["A1", "A2"]
parallel = [["B1"]]
class = ["A1", "B1"]

[sky130_fd_sc_hd__a21oi_1.A1.VH]
state = "A2=1,B1=0"
path = ["B1", "A1"]
parallel = [["B1", "A2"]]
class = ["A1", "A2"]

[sky130_fd_sc_hd__a21oi_1.A2]
states = ["A1=1,B1=0"]

[sky130_fd_sc_hd__a21oi_1.A2.VL]
state = "A1=1,B1=0"
path = ["A1", "A2"]
parallel = [["B1"]]
class = ["A2", "B1"]

[sky130_fd_sc_hd__a21oi_1.A2.VH]
state = "A1=1,B1=0"
path = ["B1", "A2"]
parallel = [["B1", "A1"]]
class = ["A1", "A2"]

[sky130_fd_sc_hd__a21oi_1.B1]
states = ["A1=0,A2=0", "A1=0,A2=1", "A1=1,A2=0"]

[sky130_fd_sc_hd__a21oi_1.B1.VL]
state = "A1=0,A2=1"
path = ["B1"]
parallel = [["A1", "A2"]]
class = ["A1", "B1"]

[sky130_fd_sc_hd__a21oi_1.B1.VH]
state = "A1=0,A2=0"
path = ["B1", "A1"]
paths = [["B1", "A1"], ["B1", "A2"]]
parallel = []
class = ["B1"]

# ---------------------------------------------------------------------------------------------
# a22oi_2: Y = !((A1&A2)|(B1&B2)).
# NMOS: Y-A1(X1,X7)-a_467_47#-A2(X0,X5)-VGND; Y-B1(X3,X6)-a_27_47#-B2(X8,X11)-VGND.
# PMOS: Y-{B1(X9,X15), B2(X12,X13)}-a_109_297#-{A1(X2,X4), A2(X10,X14)}-VPWR.
[sky130_fd_sc_hd__a22oi_2.A1]
states = ["A2=1,B1=0,B2=0", "A2=1,B1=0,B2=1", "A2=1,B1=1,B2=0"]

[sky130_fd_sc_hd__a22oi_2.A1.VL]
state = "A2=1,B1=0,B2=1"
path = ["A1", "A2"]
parallel = [["B1", "B2"]]
class = ["A1", "B1"]

[sky130_fd_sc_hd__a22oi_2.A1.VH]
state = "A2=1,B1=0,B2=0"
path = ["B1", "A1"]
paths = [["B1", "A1"], ["B2", "A1"]]
parallel = [["B1", "A2"], ["B2", "A2"]]
class = ["A1", "A2"]

[sky130_fd_sc_hd__a22oi_2.A2]
states = ["A1=1,B1=0,B2=0", "A1=1,B1=0,B2=1", "A1=1,B1=1,B2=0"]

[sky130_fd_sc_hd__a22oi_2.A2.VL]
state = "A1=1,B1=0,B2=1"
path = ["A1", "A2"]
parallel = [["B1", "B2"]]
class = ["A2", "B1"]

[sky130_fd_sc_hd__a22oi_2.A2.VH]
state = "A1=1,B1=0,B2=0"
path = ["B1", "A2"]
paths = [["B1", "A2"], ["B2", "A2"]]
parallel = [["B1", "A1"], ["B2", "A1"]]
class = ["A1", "A2"]

[sky130_fd_sc_hd__a22oi_2.B1]
states = ["A1=0,A2=0,B2=1", "A1=0,A2=1,B2=1", "A1=1,A2=0,B2=1"]

[sky130_fd_sc_hd__a22oi_2.B1.VL]
state = "A1=0,A2=1,B2=1"
path = ["B1", "B2"]
parallel = [["A1", "A2"]]
class = ["A1", "B1"]

[sky130_fd_sc_hd__a22oi_2.B1.VH]
state = "A1=0,A2=0,B2=1"
path = ["B1", "A1"]
paths = [["B1", "A1"], ["B1", "A2"]]
parallel = [["B2", "A1"], ["B2", "A2"]]
class = ["B1", "B2"]

[sky130_fd_sc_hd__a22oi_2.B2]
states = ["A1=0,A2=0,B1=1", "A1=0,A2=1,B1=1", "A1=1,A2=0,B1=1"]

[sky130_fd_sc_hd__a22oi_2.B2.VL]
state = "A1=0,A2=1,B1=1"
path = ["B1", "B2"]
parallel = [["A1", "A2"]]
class = ["A1", "B2"]

[sky130_fd_sc_hd__a22oi_2.B2.VH]
state = "A1=0,A2=0,B1=1"
path = ["B2", "A1"]
paths = [["B2", "A1"], ["B2", "A2"]]
parallel = [["B1", "A1"], ["B1", "A2"]]
class = ["B1", "B2"]

# ---------------------------------------------------------------------------------------------
# nand3_2: Y = !(A&B&C).
# NMOS: Y-A(X6,X8)-a_27_47#-B(X2,X4)-a_277_47#-C(X0,X5)-VGND.
# PMOS: Y-A(X9,X10)-VPWR, Y-B(X7,X11)-VPWR, Y-C(X1,X3)-VPWR.
[sky130_fd_sc_hd__nand3_2.A]
states = ["B=1,C=1"]

[sky130_fd_sc_hd__nand3_2.A.VL]
state = "B=1,C=1"
path = ["A", "B", "C"]
parallel = []
class = ["A"]

[sky130_fd_sc_hd__nand3_2.A.VH]
state = "B=1,C=1"
path = ["A"]
parallel = [["B"], ["C"]]
class = ["A", "B", "C"]

[sky130_fd_sc_hd__nand3_2.B]
states = ["A=1,C=1"]

[sky130_fd_sc_hd__nand3_2.B.VL]
state = "A=1,C=1"
path = ["A", "B", "C"]
parallel = []
class = ["B"]

[sky130_fd_sc_hd__nand3_2.B.VH]
state = "A=1,C=1"
path = ["B"]
parallel = [["A"], ["C"]]
class = ["A", "B", "C"]

[sky130_fd_sc_hd__nand3_2.C]
states = ["A=1,B=1"]

[sky130_fd_sc_hd__nand3_2.C.VL]
state = "A=1,B=1"
path = ["A", "B", "C"]
parallel = []
class = ["C"]

[sky130_fd_sc_hd__nand3_2.C.VH]
state = "A=1,B=1"
path = ["C"]
parallel = [["A"], ["B"]]
class = ["A", "B", "C"]

# ---------------------------------------------------------------------------------------------
# mux2i_1: Y = !((A0&!S)|(A1&S)). Two stages: the S inverter (X0, X6) driving a_283_205#, and
# the output stage (X1..X5, X7..X9).
# NMOS: Y-A0(X9)-a_27_47#-a_283_205#(X5)-VGND; Y-A1(X8)-a_193_47#-S(X3)-VGND.
# PMOS: Y-A0(X2)-a_27_297#-S(X1)-VPWR; Y-A1(X7)-a_204_297#-a_283_205#(X4)-VPWR.
# For A0 and A1 the rule conflicts: the path in question holds S (or a_283_205# = !S) on to select
# the input, and the parallel path asks the opposite level of S. What the netlist gives instead:
# S selects the input, the parallel path is off at its far (S or a_283_205#) device, so the other
# data input is not noise-equivalent and takes the first sensitising state's level.
[sky130_fd_sc_hd__mux2i_1.A0]
states = ["A1=0,S=0", "A1=1,S=0"]

[sky130_fd_sc_hd__mux2i_1.A0.VL]
derived = false
note = "rule conflicts: path [A0, a_283_205#] asks a_283_205#=1 (S=0), parallel [A1, S] asks S=1. S=0 selects A0; Y-A1-S-VGND is then off at X3 (S), so A1 is not noise-equivalent; A1=0 from the first sensitising state."
state = "A1=0,S=0"
path = ["A0", "a_283_205#"]
parallel = [["A1", "S"]]
class = ["A0"]

[sky130_fd_sc_hd__mux2i_1.A0.VH]
derived = false
note = "rule conflicts: path [A0, S] asks S=0, parallel [A1, a_283_205#] asks a_283_205#=0 (S=1). S=0 selects A0; Y-A1-a_283_205#-VPWR is then off at X4 (a_283_205#=1), so A1 is not noise-equivalent; A1=0 from the first sensitising state."
state = "A1=0,S=0"
path = ["A0", "S"]
parallel = [["A1", "a_283_205#"]]
class = ["A0"]

[sky130_fd_sc_hd__mux2i_1.A1]
states = ["A0=0,S=1", "A0=1,S=1"]

[sky130_fd_sc_hd__mux2i_1.A1.VL]
derived = false
note = "rule conflicts: path [A1, S] asks S=1, parallel [A0, a_283_205#] asks a_283_205#=1 (S=0). S=1 selects A1; Y-A0-a_283_205#-VGND is then off at X5 (a_283_205#=0), so A0 is not noise-equivalent; A0=0 from the first sensitising state."
state = "A0=0,S=1"
path = ["A1", "S"]
parallel = [["A0", "a_283_205#"]]
class = ["A1"]

[sky130_fd_sc_hd__mux2i_1.A1.VH]
derived = false
note = "rule conflicts: path [A1, a_283_205#] asks a_283_205#=0 (S=1), parallel [A0, S] asks S=0. S=1 selects A1; Y-A0-S-VPWR is then off at X1 (S=1), so A0 is not noise-equivalent; A0=0 from the first sensitising state."
state = "A0=0,S=1"
path = ["A1", "a_283_205#"]
parallel = [["A0", "S"]]
class = ["A1"]

# S gates X1 and X3 of the output stage directly and the inverter X0/X6. Its two states (F9):
# A0=0,A1=1 is one inverting stage (Y = !S) through S's own devices; A0=1,A1=0 is non-inverting
# (Y = S), the pulse acting through the inverter on a_283_205# with the opposite noise type.
# The tables below give the direct state; via_inverter gives the other.
[sky130_fd_sc_hd__mux2i_1.S]
states = ["A0=0,A1=1", "A0=1,A1=0"]

[sky130_fd_sc_hd__mux2i_1.S.VL]
derived = false
note = "S also drives the inverter X0/X6. Direct: rising S turns on X3, path Y-A1-a_193_47#-S-VGND with A1=1; parallel Y-A0-a_283_205#-VGND held on at a_283_205# (=1 at S quiet low) and off at A0, the nearest device, so A0 is noise-equivalent."
state = "A0=0,A1=1"
path = ["A1", "S"]
parallel = [["A0", "a_283_205#"]]
class = ["A0", "S"]

[sky130_fd_sc_hd__mux2i_1.S.VL.via_inverter]
note = "rising S makes a_283_205# fall (VH on the output stage): X4 on, path Y-A1-a_204_297#-a_283_205#-VPWR with A1=0; parallel Y-A0-a_27_297#-S-VPWR held on at S (=0 quiet) and off at A0=1, so A0 is noise-equivalent."
state = "A0=1,A1=0"
path = ["A1", "a_283_205#"]
parallel = [["A0", "S"]]
class = ["A0", "S"]

[sky130_fd_sc_hd__mux2i_1.S.VH]
derived = false
note = "S also drives the inverter X0/X6. Direct: falling S turns on X1, path Y-A0-a_27_297#-S-VPWR with A0=0; parallel Y-A1-a_204_297#-a_283_205#-VPWR held on at a_283_205# (=0 at S quiet high) and off at A1=1, the nearest device, so A1 is noise-equivalent."
state = "A0=0,A1=1"
path = ["A0", "S"]
parallel = [["A1", "a_283_205#"]]
class = ["A1", "S"]

[sky130_fd_sc_hd__mux2i_1.S.VH.via_inverter]
note = "falling S makes a_283_205# rise (VL on the output stage): X5 on, path Y-A0-a_27_47#-a_283_205#-VGND with A0=1; parallel Y-A1-a_193_47#-S-VGND held on at S (=1 quiet) and off at A1=0, so A1 is noise-equivalent."
state = "A0=1,A1=0"
path = ["A0", "a_283_205#"]
parallel = [["A1", "S"]]
class = ["A1", "S"]

# ---------------------------------------------------------------------------------------------
# ebufn_2: Z = A, high impedance when TE_B = 1. Three stages: A inverter X3/X7 -> a_27_47#,
# TE_B inverter X0/X2 -> a_214_47#, output stage:
# NMOS: Z-a_27_47#(X1,X11)-a_392_47#-a_214_47#(X5,X9)-VGND.
# PMOS: Z-a_27_47#(X4,X8)-a_320_309#-TE_B(X6,X10)-VPWR.
# With TE_B=1 both X6/X10 and X5/X9 are off and Z follows nothing, so A has one state.
[sky130_fd_sc_hd__ebufn_2.A]
states = ["TE_B=0"]

[sky130_fd_sc_hd__ebufn_2.A.VL]
derived = false
note = "A reaches Z only through the inverter X3/X7: rising A makes a_27_47# fall (VH on the output stage), turning on X4/X8, path Z-a_27_47#-a_320_309#-TE_B-VPWR, held on by TE_B=0; no parallel path."
state = "TE_B=0"
path = ["a_27_47#", "TE_B"]
parallel = []
class = ["A"]

[sky130_fd_sc_hd__ebufn_2.A.VH]
derived = false
note = "A reaches Z only through the inverter X3/X7: falling A makes a_27_47# rise (VL on the output stage), turning on X1/X11, path Z-a_27_47#-a_392_47#-a_214_47#-VGND, held on by a_214_47#=1, i.e. TE_B=0; no parallel path."
state = "TE_B=0"
path = ["a_27_47#", "a_214_47#"]
parallel = []
class = ["A"]

# TE_B is the enable: Z does not follow it in the function, so it has no sensitising state. Its
# noise is read with the bus fixture holding Z at the rail opposite A (architecture, Capacitance
# and the bus fixture); A=1 is the state in which TE_B acts on the output stage directly (X6/X10).
[sky130_fd_sc_hd__ebufn_2.TE_B]
states = []

[sky130_fd_sc_hd__ebufn_2.TE_B.VL]
derived = false
note = "TE_B also drives the inverter X0/X2 and gates no NMOS of the output stage. Quiet low, the driver is on; rising TE_B turns off X6/X10 in Z-a_27_47#-a_320_309#-TE_B-VPWR (a_27_47#=0, A=1) and the fixture pulls Z low. With A=0 the same happens through the inverter a_214_47# and X5/X9."
state = "A=1"
path = ["a_27_47#", "TE_B"]
parallel = []
class = ["TE_B"]

[sky130_fd_sc_hd__ebufn_2.TE_B.VH]
derived = false
note = "TE_B also drives the inverter X0/X2. Quiet high, the driver is off and the fixture holds Z low (A=1); falling TE_B turns on X6/X10, path Z-a_27_47#-a_320_309#-TE_B-VPWR held on by a_27_47#=0 (A=1); no parallel path. With A=0 the pulse acts through the inverter a_214_47# on X5/X9."
state = "A=1"
path = ["a_27_47#", "TE_B"]
parallel = []
class = ["TE_B"]
