# Bare MiM units for the extraction's area-term test: the CSA's feedback
# capacitor (6.9 um) and one unit of the VREF filter's middle node (10 um),
# extracted by Magic without the project's extraction
kind = "analog"
kit = "sky130"

[library]
cells = ["csa_input_cf", "csa_vref_cvm"]
layout = "build/gds/{cell}.gds"
schematic = "build/spice/{cell}.spice"
