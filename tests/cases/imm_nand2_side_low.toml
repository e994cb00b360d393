# Noise classes for tests/test_check_immunity_inputs.py: nand2_1 (Y = !(A & B)) with A pulsed and
# its side input B held low for both noise types. B = 0 holds Y high whatever A does, so the
# state does not sensitise A; the own noise checks must refuse it (architecture, Own checks).
["sky130_fd_sc_hd__nand2_1".A.VL]
state = "B=0"

["sky130_fd_sc_hd__nand2_1".A.VH]
state = "B=0"
