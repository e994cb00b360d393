* Test input for tests/test_model_section.py: section ss includes a file that does not exist.
.lib ss
.include nowhere/models_none.spice
.endl ss
