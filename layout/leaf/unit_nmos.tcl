# ==============================================================================
# unit_nmos.tcl        unit NMOS leaf cell with end dummies
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

leaf::draw unit_nmos n 5.0 1.0
quit -noprompt
