* cells file whose included netlist is missing
.include slice_nowhere.spice
