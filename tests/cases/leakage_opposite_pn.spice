* One node with an nfet drain and a larger pfet drain, pfet first
.subckt leakage_opposite node g VDDA VSSA
X1 node g VDDA VDDA sky130_fd_pr__pfet_01v8 ad=1.06 pd=8.53 as=0.56 ps=4.28 w=4 l=2
X0 node g VSSA VSSA sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=10
.ends
