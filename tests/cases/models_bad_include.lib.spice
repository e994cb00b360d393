* Test input for tests/test_model_section.py: section ss holds an .include with no file name.
.lib ss
.include
.endl ss
