# The synthesised netlist in OpenSTA at the flow's corners, with the flow's corner report

define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}

read_verilog $::env(NETLIST)
link_design $::env(DESIGN_NAME)
read_sdc $::env(SDC_FILE)

source [file join [file dirname [file normalize [info script]]] flow.tcl]
