* a cell without ports
.subckt probe
XA1 IN IN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2
.ends probe
