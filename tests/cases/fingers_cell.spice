* Finger-split case: one NMOS of 3 fingers, a resistor of 2 strips and 4 MiM units (test input)
.subckt cell A Y VDD VSS
XN1 Y A s VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
+ mult=3 m=3
XR1 s VSS VSS sky130_fd_pr__res_xhigh_po W=0.35 L=5 mult=2 m=2
XC1 Y VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=4 m=4
.ends
