* case cells with an unreadable multiplier
.subckt csa IN OUT VDDA VSSA
XR3 VSSA sa VSSA sky130_fd_pr__res_xhigh_po W=1.41 L=18 m=eight
.ends
