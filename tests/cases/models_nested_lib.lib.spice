* Test input for tests/test_model_section.py: section ss holds a nested .lib line.
.lib ss
.lib other.lib.spice tt
.endl ss
