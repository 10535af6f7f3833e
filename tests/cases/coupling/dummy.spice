* Planted block: a PMOS dummy tied to VDDA with its drain on IN, 2 um wide in 2 fingers
.subckt dummy IN tail VDDA VSSA
X0 IN VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.5 m=2 mult=2
X1 tail VSSA IN VSSA sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.5
Cw0 IN tail 1e-15
.ends dummy
