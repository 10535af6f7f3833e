* Drain junction leakage of one extracted geometry
* The same drain geometry is placed on an nfet and on a pfet, each drain reverse
* biased by reverse_v against its body. Gate and source sit at the drain's voltage,
* so that neither the channel nor GIDL carries current and the drain's source reads
* the drain junction alone. The kit's models and the temperature are added after
* this title by vantil/leakage.py, which also writes the geometry line below.

.param drain_w=0.42 drain_l=10 drain_area=0.1113 drain_perimeter=1.37 fingers=1
.param reverse_v=1

* At the default gmin of 1e-12 S the reverse bias alone would carry 1 pA beside the
* junction, more than a junction of this size leaks (about 0.27 pA at 85 C).
.options gmin=1e-15

* nfet, drain above the substrate
Vnd ndrain 0 {reverse_v}
Vng ngate 0 {reverse_v}
Vns nsource 0 {reverse_v}
Xn ndrain ngate nsource 0 sky130_fd_pr__nfet_01v8 w={drain_w} l={drain_l} nf={fingers}
+ ad={drain_area} pd={drain_perimeter} as={drain_area} ps={drain_perimeter}

* pfet, drain below its n-well
Vwell well 0 {reverse_v}
Vpd pdrain 0 0
Vpg pgate 0 0
Vps psource 0 0
Xp pdrain pgate psource well sky130_fd_pr__pfet_01v8 w={drain_w} l={drain_l} nf={fingers}
+ ad={drain_area} pd={drain_perimeter} as={drain_area} ps={drain_perimeter}

.control
set num_threads=1
op
* current into each drain node from its device, so the nfet's is negative
let nfet_drain = i(Vnd) * 1e15
let pfet_drain = i(Vpd) * 1e15
echo "nfet_drain_fa = $&nfet_drain"
echo "pfet_drain_fa = $&pfet_drain"
.endc
.end
