* Leakage block: devices on the high-impedance nets and off them. X0 to X2 are the
* lines that Magic extracts from a 0.42 x 10 um nfet row with its end dummies.
.subckt leakage_block IN vref_f vm rt nrg pbl hold VDDA VSSA
X0 VSSA VSSA vm VSSA sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=10
X1 vref_f VSSA VSSA VSSA sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=10
X2 vm nrg vref_f VSSA sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=10
X3 rt pbl VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37
+ as=0.1113 ps=1.37 w=0.42 l=10
X4 IN hold vref_f VSSA sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.5
X5 nrg pbl VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=10
X6 rt rt rt rt sky130_fd_pr__pfet_01v8 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=2
X7 VSSA VSSA VSSA sky130_fd_pr__res_xhigh_po_1p41 l=18
X8 vref_f VSSA sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 IN VSSA 1.2f
C1 vref_f rt 0.05f
.ends
