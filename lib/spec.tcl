# ==============================================================================
# spec.tcl             OTRA design intent from spec/otra.tcl
# ==============================================================================

source [file join [file dirname [info script]] grid.tcl]

namespace eval ::cosine::spec {
    namespace export load

    # key, least, greatest
    # The bench conditions are those of the limits file, which the
    # post-processors assume too, so they are held to exactly that value.
    variable numbers {
        ib                1e-6     400e-6
        bias_unit         1e-6     100e-6
        finger            0.15e-6  10e-6
        headroom          0.0      0.3
        bw_margin         1.0      3.0
        ratio_margin      1.0      2.0
        offset_budget     0.1e-6   2.5e-6
        rin_budget        50       2.86e3
        rf                20e3     20e3
        r1_gain1          20e3     20e3
        r1_gain10         2e3      2e3
        rload             10e3     10e3
        cload             1e-12    1e-12
        cload_most        1e-12    10e-12
        peaking_budget    0.0      3.0
        thd_budget        -80      -40
        input_range       1e-6     200e-6
        mirror_headroom   0.0      0.4
        rl_width          0.5e-6   10e-6
        swing             0.2      0.2
        rf_top            1e3      1e6
        r1_top            100      1e5
        vos_target        0.0      20e-3
        topgain_target    0.0      6.0
        cc_share_target   0.0      1.0
        cascode_headroom  0.0      0.4
        rs_width          0.5e-6   10e-6
        cs_side           2e-6     40e-6
    }

    # groups of each table key, with the range of their values
    variable groups {
        length {{input bias mirror feed cascode shift ncascode}  0.13e-6  5e-6}
        gmid   {{input mirror feed cascode shift ncascode}       3.0      32.0}
        units  {{feed replica sink load shift vnc}               0.1      20.0}
    }
}

proc ::cosine::spec::fail {message} {
    throw {COSINE SPEC} $message
}

# ------------------------------------------------------------------------------
# Loading
# ------------------------------------------------------------------------------

proc ::cosine::spec::load {path} {
    variable numbers
    variable groups

    set keys [concat [lmap {key least most} $numbers {set key}] [dict keys $groups] \
                  output_fingers output_lengths replica_series replica_lengths]
    set spec [::cosine::grid::evaluate $path $keys [list ::cosine::spec::fail]]
    set label [dict get $spec label]

    # plain numbers
    foreach {key least most} $numbers {
        number $label $key [dict get $spec $key] $least $most
    }

    # group tables
    foreach {key range} $groups {
        lassign $range names least most
        set table [dict get $spec $key]
        if {[catch {dict size $table}] || [llength $table] % 2 != 0} {
            fail "$label: $key is not a table of group and value"
        }
        foreach name [dict keys $table] {
            if {$name ni $names} {
                fail "$label: $key names an unknown group $name (groups: [join $names {, }])"
            }
        }
        foreach name $names {
            if {![dict exists $table $name]} {
                fail "$label: $key has no value for $name"
            }
            number $label "$key of $name" [dict get $table $name] $least $most
        }
    }

    # M14 finger range
    set range [dict get $spec output_fingers]
    if {[catch {llength $range} count] || $count != 2} {
        fail "$label: output_fingers wants the least and the most finger count"
    }
    lassign $range least most
    foreach value $range {
        if {![string is integer -strict $value] || $value < 1} {
            fail "$label: output_fingers holds \"$value\", not a finger count"
        }
    }
    if {$most < $least} {
        fail "$label: output_fingers runs from $least down to $most"
    }

    # M14 lengths, M33 lengths and counts
    set lengths [dict get $spec output_lengths]
    if {[catch {llength $lengths} count] || $count < 1} {
        fail "$label: output_lengths wants at least one channel length"
    }
    foreach value $lengths {
        number $label "output_lengths" $value 0.13e-6 5e-6
    }
    set lengths [dict get $spec replica_lengths]
    if {[catch {llength $lengths} count] || $count < 1} {
        fail "$label: replica_lengths wants at least one channel length"
    }
    foreach value $lengths {
        number $label "replica_lengths" $value 0.13e-6 5e-6
    }
    set counts [dict get $spec replica_series]
    if {[catch {llength $counts} count] || $count != 2} {
        fail "$label: replica_series wants the least and the greatest count"
    }
    foreach value $counts {
        if {![string is integer -strict $value] || $value < 1 || $value > 20} {
            fail "$label: replica_series holds \"$value\", not a count from 1 to 20"
        }
    }
    if {[lindex $counts 1] < [lindex $counts 0]} {
        fail "$label: replica_series runs from [lindex $counts 0] down to [lindex $counts 1]"
    }

    # cross checks
    set ratio [expr {[dict get $spec ib] / [dict get $spec bias_unit]}]
    if {abs($ratio - round($ratio)) > 1e-6} {
        fail "$label: ib = [dict get $spec ib] is not a whole number of bias units of\
              [dict get $spec bias_unit]"
    }
    if {[dict get $spec units shift] >= [dict get $spec units sink]} {
        fail "$label: the shift current ([dict get $spec units shift] units) leaves M16 no\
              current from the sink ([dict get $spec units sink] units)"
    }
    set fold [expr {2 * int(ceil([dict get $spec input_range] / [dict get $spec bias_unit] / 2.0
                                 - 1e-9))}]
    if {$fold <= [dict get $spec units sink]} {
        fail "$label: input_range [dict get $spec input_range] A makes a fold of $fold units,\
              not above the sink's [dict get $spec units sink], so M28 would feed F with nothing"
    }
    if {[dict get $spec cload_most] < [dict get $spec cload]} {
        fail "$label: cload_most is below the bench's cload"
    }
    if {[dict get $spec r1_gain10] >= [dict get $spec r1_gain1]} {
        fail "$label: r1_gain10 must be below r1_gain1"
    }
    if {[dict get $spec r1_top] >= [dict get $spec rf_top]} {
        fail "$label: r1_top must be below rf_top, for a gain above 1"
    }
    return $spec
}

proc ::cosine::spec::number {label key value least most} {
    if {![string is double -strict $value] || $value != $value} {
        fail "$label: $key holds \"$value\", not a number"
    }
    if {$least == $most && abs($value - $least) > 1e-9 * abs($least)} {
        fail "$label: $key = $value, but the bench condition of the limits is $least"
    }
    if {$value < $least || $value > $most} {
        fail "$label: $key = $value lies outside $least to $most"
    }
}
