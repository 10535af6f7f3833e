* two cells of one name
.subckt probe IN OUT VSS
.ends probe
.subckt probe IN OUT
.ends probe
