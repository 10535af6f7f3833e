* Model library written for the mismatch tests, in the kit's layout
.lib tt_mm
.param MC_MM_SWITCH=1
.param mismatch_factor=1
.include continuous/models_global.spice
.include continuous/models_probe.spice
.endl tt_mm

.lib tt
.param MC_MM_SWITCH=0
.param mismatch_factor=1
.include continuous/models_global.spice
.include continuous/models_probe.spice
.endl tt

.lib ss_mm
.param MC_MM_SWITCH=1
.param mismatch_factor=1
.include continuous/models_missing.spice
.endl ss_mm
