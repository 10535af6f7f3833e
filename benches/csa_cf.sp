* CSA input block: feedback capacitance between IN and OUT
* The extracted csa_input with IN driven by 1 V of AC and every other port held
* at a DC level near the CSA's operating point; the current that flows into
* OUT's source is the capacitance from IN to OUT, the MiM with the block's own
* wiring between the two nets, which sets the charge gain.

Vin IN 0 dc 0.5 ac 1
Vout OUT 0 dc 0.7
Vfa fa 0 dc 0.3
Vfb fb 0 dc 0.3
Vtail tail 0 dc 1.1
Vvref vref_f 0 dc 0.5
Vss VSSA 0 dc 0
Xin fa IN tail fb vref_f OUT VSSA csa_input

.control
ac lin 1 100k 100k
* current into OUT's source, from IN through the capacitance
let cf_ff = imag(i(Vout)) / (2 * pi * 1e5) * 1e15
print cf_ff
.endc
.end
