* A block whose own vm is internal, another node than the vm port of leakage_block
.subckt leakage_block_internal_vm IN nrg VSSA
X0 vm nrg IN VSSA sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=10
.ends leakage_block_internal_vm
