# project xschemrc: the kit's set-up, then our own cells
# The kit's file sources more files through $PDK, so pin it to this kit first.
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
set netlist_dir [file normalize [file dirname [info script]]/../build/netlist]
