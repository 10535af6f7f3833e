* a cell with no MOS instances
.subckt probe A_P A_N VSS
XA1 A_P A_N VSS sky130_fd_pr__res_xhigh_po W=0.69 L=5.16
.ends probe
