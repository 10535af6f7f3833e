* Planted block: IN couples to a net that the ripple table lacks
.subckt unknown IN VDDA VSSA
X0 IN VSSA nowhere VSSA sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=1
Cw0 IN nowhere 1e-15
.ends unknown
