* two buffers in series, written the way extracted netlists are
.SUBCKT top in out
+ vdd vss
XBUF in mid vdd vss buffer
xload mid out vdd vss Buffer
.ENDS top

.subckt buffer A Z VPWR VGND
X0 Z A VGND VGND sky130_fd_pr__nfet_01v8
* size on the continuation line
+W=0.65 L=0.15
X1 Z A VPWR VPWR sky130_fd_pr__pfet_01v8 W=1 L=0.15 m=4
x2 inner Z 0 0 sky130_fd_pr__special_nfet_01v8 w=0.42 l=0.15 m=1
.ends
