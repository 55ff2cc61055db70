# ----------------------------------------------------------------------
# xschemrc  project library path on top of the PDK's settings
# ----------------------------------------------------------------------
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
