* Poly resistor array ratio bench
* Both group strings carry 0.1 V, P end high, with the substrate ring at 0 V.

Vdd vdd 0 {vdd}

Vsap sap 0 0.1
Vsan san 0 0
Vsbp sbp 0 0.1
Vsbn sbn 0 0
Xs sap san sbp sbn 0 resistor_small

Vlap lap 0 0.1
Vlan lan 0 0
Vlbp lbp 0 0.1
Vlbn lbn 0 0
Xl lap lan lbp lbn 0 resistor_large

.control
op
let small_ra = 0.1 / i(Vsan)
let small_rb = 0.1 / i(Vsbn)
let large_ra = 0.1 / i(Vlan)
let large_rb = 0.1 / i(Vlbn)
let small_error = abs(small_ra / small_rb - 1) * 100
let large_error = abs(large_ra / large_rb - 1) * 100
echo "small_ra_ohm = $&small_ra"
echo "small_rb_ohm = $&small_rb"
echo "large_ra_ohm = $&large_ra"
echo "large_rb_ohm = $&large_rb"
echo "small_ratio_error_pct = $&small_error"
echo "large_ratio_error_pct = $&large_error"
let small_signed = (small_ra / small_rb - 1) * 100
let large_signed = (large_ra / large_rb - 1) * 100
echo "small_mismatch_pct = $&small_signed"
echo "large_mismatch_pct = $&large_signed"
.endc
.end
