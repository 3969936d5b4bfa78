* cells file that holds its netlist by include
.include "slice_small.spice"
