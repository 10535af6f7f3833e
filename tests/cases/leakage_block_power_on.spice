* Power-on switches of a second block on the shared ports IN and vref_f
.subckt leakage_block_power_on IN hold vref_f vref VDDA VSSA
X0 vref_f hold IN VSSA sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.5
X1 vref hold vref_f VSSA sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.5
X2 VDDA hold VSSA VSSA sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=1
.ends leakage_block_power_on
