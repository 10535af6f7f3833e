* case cells with a resistor that lost a node
.subckt csa IN OUT VDDA VSSA
XR3 VSSA sa sky130_fd_pr__res_xhigh_po W=1.41 L=18 mult=8 m=8
.ends
