# ==============================================================================
# unit_nmos.tcl        unit NMOS leaf cell with end dummies
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

leaf::draw unit_nmos n
quit -noprompt
