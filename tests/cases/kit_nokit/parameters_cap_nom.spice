* Cap corner file written for the passives tests, with a garbled MiM line
.param sw_cap_mim_ca = 2e-15
.param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0}
