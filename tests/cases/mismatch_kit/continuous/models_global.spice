* Global parameters for the mismatch tests
.param
+ sw_cap_ca = 2e-15
* matching constants
+ sw_mm_cap = 1.0e-02 ;  per um
+ sw_mm_head = 5.0e-02
+ sw_mm_body = 2.0e-02
