* an instance line cut short
.subckt probe IN OUT VSS
XA1 IN IN sky130_fd_pr__nfet_01v8
.ends probe
