* Planted block: a capacitor line without its value
.subckt garbled IN VDDA VSSA
X0 IN VSSA VDDA VSSA sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=1
Cw0 IN VDDA
.ends garbled
