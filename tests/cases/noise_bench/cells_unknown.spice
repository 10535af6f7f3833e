* case cells with a variant that the case kit does not define
.subckt csa IN OUT VDDA VSSA
XR3 VSSA sa VSSA sky130_fd_pr__res_xhigh_po_0p35 L=18 mult=1 m=1
.ends
