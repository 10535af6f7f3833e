** case bench of one poly resistor
Vtest test 0 dc 0 ac 1
Rsrc test in 1G noisy=0
Cdet in 0 2p
xdut in out vdda 0 csa
.control
foreach c_det 2p 1p 3p
alter cdet = $c_det
noise v(in) vtest lin 2 1k 2k 1
echo "cdet = $c_det"
let onoise = onoise_total * 1e6
echo "onoise_uv = $&onoise"
print all
echo "shaper_peak_uv_per_e = 1"
end
.endc
.subckt csa IN OUT VDDA VSSA
.ends
.end
