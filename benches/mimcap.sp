* MiM array ratio bench
* Each array appears twice, driven at A_TOP in one copy and at B_TOP in the other,
* with every other port grounded, so that each figure includes its routing.

Vdd vdd 0 {vdd}

Vsa a_sa 0 dc 0 ac 1
Xsa a_sa 0 0 0 0 mimcap_small
Vsb b_sb 0 dc 0 ac 1
Xsb 0 0 b_sb 0 0 mimcap_small

Vla a_la 0 dc 0 ac 1
Xla a_la 0 0 0 0 mimcap_large
Vlb b_lb 0 dc 0 ac 1
Xlb 0 0 b_lb 0 0 mimcap_large

.control
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let small_ca = -imag(i(Vsa)) / omega * 1e15
let small_cb = -imag(i(Vsb)) / omega * 1e15
let large_ca = -imag(i(Vla)) / omega * 1e15
let large_cb = -imag(i(Vlb)) / omega * 1e15
let small_error = abs(small_ca / small_cb - 1) * 100
let large_error = abs(large_ca / large_cb - 1) * 100
echo "small_ca_ff = $&small_ca"
echo "small_cb_ff = $&small_cb"
echo "large_ca_ff = $&large_ca"
echo "large_cb_ff = $&large_cb"
echo "small_ratio_error_pct = $&small_error"
echo "large_ratio_error_pct = $&large_error"
.endc
.end
