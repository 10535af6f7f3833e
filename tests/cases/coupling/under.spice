* Planted block: IN's weighted coupling 1.99 fF (0.99 fF to VDDA, 2 fF to rpb at 0.5)
.subckt under IN rpb tail VDDA VSSA
X0 IN tail rpb VDDA sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=1
Cw0 IN VDDA 0.99e-15
Cw1 rpb IN 2e-15
Cw2 IN VSSA 50e-15
.ends under
