* Two fingers and a wire, written for the drain capacitance estimate tests
.subckt probe DA G CS VSS
X0 DA G CS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.5
X1 CS G DA VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.5
Cw0 DA VSS 1e-15
Cw1 G DA 2e-15
Cw2 G CS 5e-15
.ends probe
