* CSA feedback capacitor with an unreadable width
.subckt csa IN OUT VDDA VSSA
XCF OUT IN sky130_fd_pr__cap_mim_m3_1 W=six L=6.9 MF=1 m=1
.ends
