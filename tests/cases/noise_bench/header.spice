* case header
.param sw_sky130_fd_pr__res_xhigh_po_rs=2000 sw_polycd=0 sw_poly_head_res=1
.include models.spice
