* Planted block: IN's weighted coupling 2.01 fF (1.01 fF to VDDA, 2 fF to rpb at 0.5)
.subckt past IN rpb tail VDDA VSSA
X0 IN tail rpb VDDA sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=1
Cw0 VDDA IN 1.01e-15
Cw1 IN rpb 2e-15
Cw2 IN VSSA 50e-15
.ends past
