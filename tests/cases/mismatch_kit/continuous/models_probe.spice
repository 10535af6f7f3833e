* Subcircuits for the mismatch tests

.subckt probe_cap c0 c1 mult=1
+ w=1 l=1
.param carea = {sw_cap_ca*w*l*(1+mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)*sw_mm_cap/sqrt(w*l*mult))}
c1 c0 c1 c = {carea}
.ends probe_cap

.subckt probe_res r0 r1 mult=1
.param rhead = {100*(1+sw_mm_head*MC_MM_SWITCH*AGAUSS(0,1.0,1))}
+ rbody = {1000*(1+sw_mm_body*MC_MM_SWITCH*AGAUSS(0,1.0,1))} ;  independent of the heads
rend1 r0 t1 r = {rhead}
rbody t1 t2 r = {rbody}
rend2 t2 r1 r = {rhead}
.ends probe_res

.subckt probe_fet d g s b mult=1
.param l = 1 w = 1
+ swx_vth = {sw_mm_cap*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
Mprobe_fet d g s b probe_model l = {l} w = {w}
+ delvto = {swx_vth*(0.5/l+0.5)}
.ends probe_fet

.subckt broken_cap c0 c1 mult=1
.param carea = {sw_cap_ca*w*l*(1+MC_MM_SWITCH*AGAUSS(0,1.0,1)*sw_mm_lost)}
c1 c0 c1 c = {carea}
.ends broken_cap

.subckt garbled_cap c0 c1 mult=1
.param carea = {sw_cap_ca*w*l*(1+MC_MM_SWITCH*AGAUSS(0,1.0,1)*sw_mm_cap/sqrt(w*l*)}
c1 c0 c1 c = {carea}
.ends garbled_cap
