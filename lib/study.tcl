# ==============================================================================
# study.tcl            share of Cp that Cc sets, from the dc bench with and without Cc
# ==============================================================================
# The dc bench measures Cp = 1/(2 pi fo Ro) at every corner. Run once on the
# schematic and once on a copy without Cc, it gives the share of Cp that Cc
# sets as 1 - Cp(without Cc) / Cp. The sizer predicts the same share from its
# model (the cc_share column of the prediction); this is the measured one.

source [file join [file dirname [file normalize [info script]]] compare.tcl]
source [file join [file dirname [file normalize [info script]]] limits.tcl]

namespace eval ::cosine::study {
    namespace export command without_cc shares least verdict

    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc ::cosine::study::fail {message} {
    throw {COSINE STUDY} $message
}

proc ::cosine::study::usage {message} {
    throw {COSINE USAGE} $message
}

# ------------------------------------------------------------------------------
# Netlist without Cc
# ------------------------------------------------------------------------------

# The schematic text with its xcc instance left out. A schematic without
# exactly one xcc line is refused, since then the copy would not be the
# design without Cc.
proc ::cosine::study::without_cc {text label} {
    set kept {}
    set found 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^xcc\s} $line]} {
            incr found
            continue
        }
        lappend kept $line
    }
    if {$found != 1} {
        fail "$label: $found xcc lines, expected the one instance of Cc"
    }
    return [join $kept \n]
}

# ------------------------------------------------------------------------------
# Shares
# ------------------------------------------------------------------------------

# Rows of corner, Cp with Cc, Cp without Cc and the share, for every corner
# of the list. with and without are dicts of corner and Cp in farads.
proc ::cosine::study::shares {with without corners} {
    if {[llength $corners] == 0} {
        fail "no corner to judge"
    }
    set rows {}
    foreach corner $corners {
        foreach {label table} [list "with Cc" $with "without Cc" $without] {
            if {![dict exists $table $corner]} {
                fail "the dc run $label has no Cp at $corner"
            }
            set value [dict get $table $corner]
            if {![string is double -strict $value] || $value != $value || $value <= 0
                || $value > 1e-6} {
                fail "the dc run $label gives Cp = \"$value\" at $corner, not a capacitance"
            }
        }
        set cp [dict get $with $corner]
        set bare [dict get $without $corner]
        lappend rows [list $corner $cp $bare [expr {1.0 - $bare / $cp}]]
    }
    return $rows
}

# The row of the least share; of equal shares the first.
proc ::cosine::study::least {rows} {
    if {[llength $rows] == 0} {
        fail "no share to judge"
    }
    set found [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {[lindex $row 3] < [lindex $found 3]} {
            set found $row
        }
    }
    return $found
}

# met when the least share reaches the target, else missed
proc ::cosine::study::verdict {rows target} {
    if {[lindex [least $rows] 3] >= $target} {
        return met
    }
    return missed
}

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

# Cp at every corner from one signoff sim run of the dc bench. The run may
# exit 1 for a missed row, which the study expects without Cc; its figures
# are then still read. Any other failure, or a corner without its line, fails.
proc ::cosine::study::cp_run {config schematic corners} {
    set shown [::cosine::compare::shown $schematic]
    lassign [::cosine::compare::signoff_sim dc [list $config dc --schematic \
                                                    -D schematic=$shown]] status output
    if {$status ni {0 1}} {
        fail "dc: signoff sim exited $status on $shown: [lindex [split $output \n] end]"
    }
    set result [dict create]
    foreach corner $corners {
        set figures [::cosine::compare::parse_line dc \
                         [::cosine::compare::find_line dc $output $corner] $corner]
        if {![dict exists $figures cp]} {
            fail "dc: the dc $corner line holds no cp"
        }
        dict set result $corner [dict get $figures cp]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

proc ::cosine::study::table {rows} {
    set lines [list [format "%-14s %12s %12s %9s" corner "Cp with Cc" "Cp without" "Cc share"]]
    foreach row $rows {
        lassign $row corner cp bare share
        lappend lines [format "%-14s %9.1f fF %9.1f fF %7.1f %%" \
                           $corner [expr {$cp * 1e15}] [expr {$bare * 1e15}] [expr {100.0 * $share}]]
    }
    return $lines
}

proc ::cosine::study::save {rows path} {
    file mkdir [file dirname $path]
    set lines [list [join {corner cp cp_without_cc cc_share} \t]]
    foreach row $rows {
        lassign $row corner cp bare share
        lappend lines [join [list $corner [format %.6g $cp] [format %.6g $bare] \
                                 [format %.4f $share]] \t]
    }
    set temporary $path.part
    set channel [open $temporary w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $temporary $path
}

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

# cosine-gain share otra [--schematic FILE] [--without FILE] [--config FILE]
#                        [--spec FILE] [--limits FILE] [--out FILE]
proc ::cosine::study::command {arguments} {
    variable root

    set schematic [file join $root design otra otra.spice]
    set without   [file join $root build study otra_nocc.spice]
    set config    [file join $root signoff otra.toml]
    set spec      [file join $root spec otra.tcl]
    set limits    [file join $root signoff otra.limits.toml]
    set out       [file join $root build study cc_share.tsv]
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        if {[llength $arguments] == 0} {
            usage "option $option needs a value"
        }
        set arguments [lassign $arguments value]
        switch -exact -- $option {
            --schematic {set schematic $value}
            --without   {set without $value}
            --config    {set config $value}
            --spec      {set spec $value}
            --limits    {set limits $value}
            --out       {set out $value}
            default     {usage "unknown option $option"}
        }
    }
    foreach name {schematic without config spec limits out} {
        set $name [file normalize [set $name]]
    }

    # An earlier table and copy are removed first, so a run that fails part
    # way leaves nothing to be mistaken for its result.
    file delete $out $without
    if {![file isfile $config]} {
        fail "[file tail $config]: no such signoff configuration"
    }
    if {![file isfile $schematic]} {
        fail "[file tail $schematic]: no such schematic"
    }
    set target [dict get [::cosine::spec::load $spec] cc_share_target]
    set corners [lmap corner [::cosine::limits::corners [::cosine::limits::load $limits]] {
        dict get $corner name
    }]

    set channel [open $schematic r]
    set text [read $channel]
    close $channel
    set copy [without_cc $text [file tail $schematic]]
    file mkdir [file dirname $without]
    set channel [open $without w]
    puts -nonewline $channel $copy
    close $channel

    try {
        set with [cp_run $config $schematic $corners]
        set bare [cp_run $config $without $corners]
        set rows [shares $with $bare $corners]
    } on error {message options} {
        file delete $without
        return -options $options $message
    }

    foreach line [table $rows] {
        puts $line
    }
    save $rows $out
    lassign [least $rows] corner - - share
    set summary [format "share: Cc sets %.1f %% of Cp at least, at %s (cc_share_target %.0f %%)" \
                     [expr {100.0 * $share}] $corner [expr {100.0 * $target}]]
    puts $summary
    if {[verdict $rows $target] ne "met"} {
        throw {COSINE STUDY MISS} "Cc sets less of Cp than cc_share_target at $corner"
    }
}
