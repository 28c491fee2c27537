# ----------------------------------------------------------------------------
# xschemrc   hensd leaf cells on the sky130A symbols
# ----------------------------------------------------------------------------

source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]

# leaf cells are netlisted as subcircuits
set top_is_subckt 1
