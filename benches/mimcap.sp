* MiM array ratio bench
* One copy of each array, with A_TOP driven in a first AC run and B_TOP in a second,
* every other port grounded, so that each figure includes its routing and both
* groups carry the same sample's mismatch.

Vdd vdd 0 {vdd}

Vsa a_s 0 dc 0 ac 1
Vsb b_s 0 dc 0 ac 0
Xs a_s 0 b_s 0 0 mimcap_small

Vla a_l 0 dc 0 ac 1
Vlb b_l 0 dc 0 ac 0
Xl a_l 0 b_l 0 0 mimcap_large

.control
* drive A_TOP
ac lin 1 1meg 1meg
set driven_a = $curplot
let omega = 2 * pi * 1e6
let small_ca = -imag(i(Vsa)) / omega * 1e15
let large_ca = -imag(i(Vla)) / omega * 1e15

* drive B_TOP; the run keeps its mismatch across alter
alter @Vsa[acmag] = 0
alter @Vla[acmag] = 0
alter @Vsb[acmag] = 1
alter @Vlb[acmag] = 1
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let small_cb = -imag(i(Vsb)) / omega * 1e15
let large_cb = -imag(i(Vlb)) / omega * 1e15
let small_ca = {$driven_a}.small_ca
let large_ca = {$driven_a}.large_ca

let small_error = abs(small_ca / small_cb - 1) * 100
let large_error = abs(large_ca / large_cb - 1) * 100
echo "small_ca_ff = $&small_ca"
echo "small_cb_ff = $&small_cb"
echo "large_ca_ff = $&large_ca"
echo "large_cb_ff = $&large_cb"
echo "small_ratio_error_pct = $&small_error"
echo "large_ratio_error_pct = $&large_error"
let small_signed = (small_ca / small_cb - 1) * 100
let large_signed = (large_ca / large_cb - 1) * 100
echo "small_mismatch_pct = $&small_signed"
echo "large_mismatch_pct = $&large_signed"
.endc
.end
