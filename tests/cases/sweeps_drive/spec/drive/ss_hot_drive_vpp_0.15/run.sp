* drive bench deck, cut to its parameter lines (a test input of doc/sweeps.py)
.param drive_vpp=0.4
.param drive_vpp=150m
