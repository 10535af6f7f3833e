* Differential pair drain capacitance and offset bench
* Each pair appears twice for the capacitance, driven at DA in one copy and at DB in
* the other, and once more for the offset, with GA servoed until the halves are equal.

Vdd vdd 0 {vdd}

* Small NMOS pair, 10 uA in each half
Vg_s g_s 0 1.0
Isa_tail cs_sa 0 20u
Isb_tail cs_sb 0 20u
Vda_sa da_sa 0 dc 1.2 ac 1
Vdb_sa db_sa 0 dc 1.2
Xsa da_sa db_sa g_s g_s cs_sa 0 diffpair_small
Vda_sb da_sb 0 dc 1.2
Vdb_sb db_sb 0 dc 1.2 ac 1
Xsb da_sb db_sb g_s g_s cs_sb 0 diffpair_small

* Large PMOS pair, 50 uA in each half
Vg_l g_l 0 0.5
Ila_tail vdd cs_la 100u
Ilb_tail vdd cs_lb 100u
Vda_la da_la 0 dc 0.3 ac 1
Vdb_la db_la 0 dc 0.3
Xla da_la db_la g_l g_l cs_la diffpair_large
Vda_lb da_lb 0 dc 0.3
Vdb_lb db_lb 0 dc 0.3 ac 1
Xlb da_lb db_lb g_l g_l cs_lb diffpair_large

* Offset copies: GB at the common-mode voltage, GA set by a loop of 1e8 V/A that
* equalises the drain currents. The sign is negative feedback for either device type.
* GA is held within 0.2 V of GB, because an unbounded loop let some samples of the
* large pair settle with GA thousands of volts away.
Iso_tail cs_so 0 20u
Vda_so da_so 0 1.2
Vdb_so db_so 0 1.2
Bga_so ga_so 0 v = 1.0 + 0.2 * tanh(5e8 * (i(Vda_so) - i(Vdb_so)))
Xso da_so db_so ga_so g_s cs_so 0 diffpair_small

Ilo_tail vdd cs_lo 100u
Vda_lo da_lo 0 0.3
Vdb_lo db_lo 0 0.3
Bga_lo ga_lo 0 v = 0.5 + 0.2 * tanh(5e8 * (i(Vda_lo) - i(Vdb_lo)))
Xlo da_lo db_lo ga_lo g_l cs_lo diffpair_large

.control
op
let small_offset = (v(ga_so) - v(g_s)) * 1e3
let large_offset = (v(ga_lo) - v(g_l)) * 1e3
let small_residual = abs(i(Vda_so) - i(Vdb_so)) / 10e-6 * 100
let large_residual = abs(i(Vda_lo) - i(Vdb_lo)) / 50e-6 * 100
echo "small_offset_mv = $&small_offset"
echo "large_offset_mv = $&large_offset"
echo "small_offset_residual_pct = $&small_residual"
echo "large_offset_residual_pct = $&large_residual"

ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let small_cda = -imag(i(Vda_sa)) / omega * 1e15
let small_cdb = -imag(i(Vdb_sb)) / omega * 1e15
let large_cda = -imag(i(Vda_la)) / omega * 1e15
let large_cdb = -imag(i(Vdb_lb)) / omega * 1e15
let small_mismatch = abs(small_cda - small_cdb) / ((small_cda + small_cdb) / 2) * 100
let large_mismatch = abs(large_cda - large_cdb) / ((large_cda + large_cdb) / 2) * 100
echo "small_cda_ff = $&small_cda"
echo "small_cdb_ff = $&small_cdb"
echo "large_cda_ff = $&large_cda"
echo "large_cdb_ff = $&large_cdb"
echo "small_cap_mismatch_pct = $&small_mismatch"
echo "large_cap_mismatch_pct = $&large_mismatch"
.endc
.end
