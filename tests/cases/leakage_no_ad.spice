* A MOS line without its drain area
.subckt leakage_no_ad IN VSSA
X0 IN VSSA VSSA VSSA sky130_fd_pr__nfet_01v8 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=10
.ends
