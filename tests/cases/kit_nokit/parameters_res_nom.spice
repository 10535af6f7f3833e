* Resistor corner file written for the passives tests, without the head factor
.param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*0.0}
