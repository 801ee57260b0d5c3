* startup bench deck, cut to its parameter lines (a test input of doc/sweeps.py)
.param ibias_source=20u
.param ibias_source=16u
