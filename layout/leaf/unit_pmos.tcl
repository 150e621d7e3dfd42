# ==============================================================================
# unit_pmos.tcl        unit PMOS leaf cell with end dummies
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

leaf::draw unit_pmos p 5.0 1.0
quit -noprompt
