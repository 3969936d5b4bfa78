* the last subcircuit is never closed
.subckt top a y vdd vss
xinv a y vdd vss inverter
.ends top

.subckt inverter a y vdd vss
x0 y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
x1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
