.subckt leak_nfet_01v8 d g s b
X0 d g s b sky130_fd_pr__nfet_01v8 w={{ w }} l={{ l }}
.ends leak_nfet_01v8
.subckt leak_pfet_01v8 d g s b
X0 d g s b sky130_fd_pr__pfet_01v8 w={{ w }} l={{ l }}
.ends leak_pfet_01v8
