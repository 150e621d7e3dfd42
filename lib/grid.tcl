# ==============================================================================
# grid.tcl             characterisation grid from spec/devices.tcl
# ==============================================================================

namespace eval ::cosine::grid {
    namespace export load axis

    variable keys {
        devices lengths_um finger_um vgs_sweep vds_sweep vsb_values
        fingers cap_vgs cap_vds cap_vsb
        pair_sizes pair_vgs pair_vds pairs seed
    }

    # devices whose models the characteriser knows, with their polarity
    variable known {sg13_lv_nmos nmos sg13_lv_pmos pmos}
}

proc ::cosine::grid::fail {message} {
    throw {COSINE GRID} $message
}

# ------------------------------------------------------------------------------
# Loading
# ------------------------------------------------------------------------------

proc ::cosine::grid::load {path} {
    variable keys
    set grid [evaluate $path $keys [list ::cosine::grid::fail]]
    check $grid
    return $grid
}

# Runs a settings file of set commands and returns its variables with the
# file's name under the key label. Only set, list and expr stay visible, so
# that no loop can run: an empty loop body runs no commands and would pass a
# command limit. The spec reader shares this.
proc ::cosine::grid::evaluate {path keys failure} {
    set label [file tail $path]

    if {![file isfile $path]} {
        {*}$failure "$label: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq {}} {
        {*}$failure "$label: file is empty"
    }

    set sandbox [interp create -safe]
    interp limit $sandbox command -value 10000
    try {
        foreach command [$sandbox eval {info commands}] {
            if {$command ni {set list expr}} {
                interp hide $sandbox $command
            }
        }
        set builtin [interp invokehidden $sandbox info vars]
        if {[catch {$sandbox eval $text} message]} {
            {*}$failure "$label: [lindex [split $message \n] 0]"
        }
        set values [dict create label $label]
        foreach name [interp invokehidden $sandbox info vars] {
            if {$name in $builtin} {
                continue
            }
            if {$name ni $keys} {
                {*}$failure "$label: unknown key $name"
            }
            if {[interp invokehidden $sandbox array exists $name]} {
                {*}$failure "$label: $name is an array"
            }
            dict set values $name [$sandbox eval [list set $name]]
        }
    } finally {
        interp delete $sandbox
    }
    foreach name $keys {
        if {![dict exists $values $name]} {
            {*}$failure "$label: no $name"
        }
    }
    return $values
}

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

proc ::cosine::grid::number {grid name value {least {}} {most {}}} {
    set label [dict get $grid label]
    if {![string is double -strict $value]} {
        fail "$label: $name holds \"$value\", not a number"
    }
    if {$least ne {} && $value < $least} {
        fail "$label: $name = $value is below $least"
    }
    if {$most ne {} && $value > $most} {
        fail "$label: $name = $value is above $most"
    }
}

proc ::cosine::grid::ascending {grid name values {least {}} {most {}}} {
    set label [dict get $grid label]
    if {[catch {llength $values}] || [llength $values] == 0} {
        fail "$label: $name is not a list of numbers"
    }
    set previous {}
    foreach value $values {
        number $grid $name $value $least $most
        if {$previous ne {} && $value <= $previous} {
            fail "$label: $name is not in rising order at $value"
        }
        set previous $value
    }
}

proc ::cosine::grid::sweep {grid name} {
    set label [dict get $grid label]
    set values [dict get $grid $name]
    if {[catch {llength $values}] || [llength $values] != 3} {
        fail "$label: $name wants start, stop and step"
    }
    lassign $values start stop step
    foreach value $values {
        number $grid $name $value 0
    }
    if {$step <= 0 || $stop <= $start} {
        fail "$label: $name runs from $start to $stop in steps of $step"
    }
    set count [expr {($stop - $start) / $step}]
    if {abs($count - round($count)) > 1e-6} {
        fail "$label: $name does not reach $stop in whole steps of $step"
    }
}

proc ::cosine::grid::check {grid} {
    variable known
    set label [dict get $grid label]

    foreach device [dict get $grid devices] {
        if {![dict exists $known $device]} {
            fail "$label: unknown device $device (known: [join [dict keys $known] {, }])"
        }
    }
    if {[llength [dict get $grid devices]] == 0} {
        fail "$label: no device"
    }
    ascending $grid lengths_um [dict get $grid lengths_um] 0.13 10
    number $grid finger_um [dict get $grid finger_um] 0.15 10
    sweep $grid vgs_sweep
    sweep $grid vds_sweep
    ascending $grid vsb_values [dict get $grid vsb_values] 0

    ascending $grid fingers [dict get $grid fingers] 1
    foreach count [dict get $grid fingers] {
        if {![string is integer -strict $count]} {
            fail "$label: fingers holds $count, not a whole number"
        }
    }
    ascending $grid cap_vgs [dict get $grid cap_vgs] 0
    number $grid cap_vds [dict get $grid cap_vds] 0
    number $grid cap_vsb [dict get $grid cap_vsb] 0

    foreach size [dict get $grid pair_sizes] {
        if {[llength $size] != 3} {
            fail "$label: pair_sizes wants width, length and fingers, not \"$size\""
        }
        lassign $size width length count
        number $grid pair_sizes $width 0.15
        number $grid pair_sizes $length 0.13 10
        if {![string is integer -strict $count] || $count < 1} {
            fail "$label: pair_sizes has $count fingers"
        }
        if {$width / $count > 10.0 + 1e-9} {
            fail "$label: pair_sizes has a finger of [expr {$width / $count}] um, over 10 um"
        }
    }
    if {[llength [dict get $grid pair_sizes]] < 2} {
        fail "$label: pair_sizes wants two areas"
    }
    if {[catch {dict size [dict get $grid pair_vgs]}]} {
        fail "$label: pair_vgs is not a device and gate-voltage list"
    }
    foreach device [dict get $grid devices] {
        if {![dict exists [dict get $grid pair_vgs] $device]} {
            fail "$label: pair_vgs has no entry for $device"
        }
        set voltages [dict get $grid pair_vgs $device]
        ascending $grid pair_vgs $voltages 0
        if {[llength $voltages] != 2} {
            fail "$label: pair_vgs of $device wants two gate voltages"
        }
    }
    number $grid pair_vds [dict get $grid pair_vds] 0
    foreach name {pairs seed} {
        set value [dict get $grid $name]
        if {![string is integer -strict $value] || $value < 1} {
            fail "$label: $name holds \"$value\", not a positive whole number"
        }
    }
    if {[dict get $grid pairs] < 10} {
        fail "$label: pairs = [dict get $grid pairs] is too few for a sigma"
    }
}

# ------------------------------------------------------------------------------
# Axes
# ------------------------------------------------------------------------------

proc ::cosine::grid::polarity {device} {
    variable known
    return [dict get $known $device]
}

# The points of a sweep, rounded to the micro-volt so that every table and
# deck writes them alike.
proc ::cosine::grid::axis {grid name} {
    if {$name eq "vsb_values"} {
        return [dict get $grid vsb_values]
    }
    lassign [dict get $grid $name] start stop step
    set count [expr {round(($stop - $start) / $step)}]
    set points {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend points [format %.6g [expr {round(($start + $index * $step) * 1e6) / 1e6}]]
    }
    return $points
}
