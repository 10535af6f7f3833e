* A low-threshold nfet, whose junctions the leakage figures do not cover
.subckt leakage_unknown_model IN VSSA
X0 IN VSSA VSSA VSSA sky130_fd_pr__nfet_01v8_lvt ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=10
.ends
