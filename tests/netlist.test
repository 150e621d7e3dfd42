# ==============================================================================
# netlist.test         finger width check of kit MOS devices
# ==============================================================================

source [file join $::cosine::test::root lib netlist.tcl]

proc ::cosine::test::deck {lines} {
    set path [file join [folder] check.spice]
    write $path "* finger check case\n[join $lines \n]\n"
    return $path
}

# ------------------------------------------------------------------------------
# Committed netlists
# ------------------------------------------------------------------------------

case fingers.committed {
    variable root
    set result [tool fingers [file join $root design otra otra.spice] \
                    [file join $root layout leaf unit_nmos.spice] \
                    [file join $root layout leaf unit_pmos.spice]]
    expect {[dict get $result status] == 0} \
        "exit [dict get $result status]: [string trim [dict get $result stderr]]"
}

# ------------------------------------------------------------------------------
# Limit
# ------------------------------------------------------------------------------

case fingers.at_limit {
    set path [deck {
        "xa d g s b sg13_lv_nmos w=10u l=1u ng=1"
        "xb d g s b sg13_lv_pmos w=40u l=1u ng=4"
    }]
    set result [tool fingers $path]
    expect {[dict get $result status] == 0} [string trim [dict get $result stderr]]
}

case fingers.just_over {
    set path [deck {"xa d g s b sg13_lv_nmos w=10.05u l=1u"}]
    set reason [refused 1 fingers $path]
    expect {[string match *xa* $reason]} "reason names no device: $reason"
}

# 40 um in three fingers is 13.3 um each; the same width in four is legal.
case fingers.split_too_coarse {
    set path [deck {
        "xgood d g s b sg13_lv_pmos w=40u l=1u ng=4"
        "xbad  d g s b sg13_lv_pmos w=40u l=1u ng=3"
    }]
    set reason [refused 1 fingers $path]
    expect {[string match *xbad* $reason]} "reason names the wrong device: $reason"
}

case fingers.continuation_line {
    set path [deck {"xa d g s b sg13_lv_nmos l=1u" "+ w=12u ng=1"}]
    refused 1 fingers $path
}

case fingers.values {
    near 10u   [::cosine::netlist::value 10u]   1e-5  1e-12
    near 1.5meg [::cosine::netlist::value 1.5meg] 1.5e6 1e-12
    near 2e-6  [::cosine::netlist::value 2e-6]  2e-6  1e-12
    near 0.2U  [::cosine::netlist::value 0.2U]  2e-7  1e-12
}

# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

case fingers.missing_file {
    refused 1 fingers [file join [folder] none.spice]
}

case fingers.no_device {
    set path [deck {"r1 a b 1k"}]
    refused 1 fingers $path
}

case fingers.no_width {
    set path [deck {"xa d g s b sg13_lv_nmos l=1u ng=2"}]
    refused 1 fingers $path
}

case fingers.garbled_width {
    set path [deck {"xa d g s b sg13_lv_nmos w={win} l=1u"}]
    refused 1 fingers $path
}

case fingers.broken_ng {
    refused 1 fingers [deck {"xa d g s b sg13_lv_nmos w=10u l=1u ng=0"}]
    refused 1 fingers [deck {"xa d g s b sg13_lv_nmos w=10u l=1u ng=2.5"}]
}

case fingers.no_argument {
    refused 2 fingers
}
