# VANTIL xschem setup
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# Add the project's symbols and testbenches
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :[file join [file dirname [file dirname [file normalize [info script]]]] benches]
