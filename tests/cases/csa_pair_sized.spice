* CSA input pair
.subckt csa IN OUT VDDA VSSA
XM1 fa IN tail tail sky130_fd_pr__pfet_01v8 L=0.25 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ sa=0 sb=0 sd=0 mult=28 m=28
XM2 fb vref_f tail tail sky130_fd_pr__pfet_01v8 L=0.25 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ sa=0 sb=0 sd=0 mult=28 m=28
XCF OUT IN sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
.ends
