* Test input for tests/test_model_section.py: a model library whose section ss never ends.
.lib ss
.param a=1
