* case cells
.subckt csa IN OUT VDDA VSSA
XR3 VSSA sa VSSA sky130_fd_pr__res_xhigh_po W=1.41 L=18 mult=8 m=8
XRV VSSA vref VSSA sky130_fd_pr__res_xhigh_po W=0.35 L=34 mult=1 m=1
.ends
