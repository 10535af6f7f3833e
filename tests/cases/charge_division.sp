* Charge division around an ideal amplifier of gain -A
* A falling step on the test capacitor injects Q = -CT STEP into the detector node.

.param cdet = 10p
.param cf = 1p
.param gain = 1000
.param ct = 50f
.param step = 1

Vstep drive 0 pwl(0 {step} 10n {step} 11n 0)
Ct drive in {ct}
Cdet in 0 {cdet}
Cf in out {cf}
Eamp out 0 in 0 {-gain}

.control
option reltol=1e-6 vntol=1e-12
tran 0.05n 200n
meas tran vin0 find v(in) at=5n
meas tran vin1 find v(in) at=150n
let charge = -@ct[capacitance] * 1
let ratio = 1 - @cdet[capacitance] * (vin1 - vin0) / charge
echo "charge_c = $&charge"
echo "ratio = $&ratio"
.endc
.end
