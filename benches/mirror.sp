* Current mirror matching bench
* Both mirrors at their design current with the output held at the input voltage.
* The signed figures carry the random mismatch of the one instance of each size.

Vdd vdd 0 {vdd}

* Small NMOS mirror, 10 uA
Ismall vdd in_s 10u
Xsmall in_s out_s 0 mirror_small
Es force_s 0 in_s 0 1
Vsense_s force_s out_s 0

* Large PMOS mirror, 100 uA
Ilarge in_l 0 100u
Xlarge in_l out_l vdd mirror_large
El force_l 0 in_l 0 1
Vsense_l out_l force_l 0

.control
op
let small = abs(i(Vsense_s) / 10e-6 - 1) * 100
let large = abs(i(Vsense_l) / 100e-6 - 1) * 100
echo "small_error_pct = $&small"
echo "large_error_pct = $&large"
let small_signed = (i(Vsense_s) / 10e-6 - 1) * 100
let large_signed = (i(Vsense_l) / 100e-6 - 1) * 100
echo "small_mismatch_pct = $&small_signed"
echo "large_mismatch_pct = $&large_signed"
.endc
.end
