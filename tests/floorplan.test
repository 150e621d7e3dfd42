# ==============================================================================
# floorplan.test       layout rows, finger order and dummies
# ==============================================================================

source [file join $root lib writer.tcl]

variable plan_sizes [file join $root design otra otra.sizes]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# A row written as text: nets of the columns, <instance> for a finger and |
# for a break in the diffusion.
proc plan_text {items} {
    set words {}
    foreach item $items {
        switch -exact -- [lindex $item 0] {
            column { lappend words [lindex $item 1] }
            finger { lappend words <[lindex $item 1]> }
            break  { lappend words | }
        }
    }
    return [join $words { }]
}

proc plan_sizes_with {name entry} {
    variable plan_sizes
    set sizes [::cosine::sizes::read $plan_sizes]
    dict set sizes $name $entry
    return $sizes
}

proc plan_rejects {pattern script} {
    if {![catch {uplevel 1 $script} message options]} {
        error "accepted: [string trim $script]"
    }
    set code [lrange [dict get $options -errorcode] 0 1]
    expect {$code eq {COSINE FLOORPLAN}} "error code $code ($message)"
    expect {[string match $pattern $message]} "unexpected message: $message"
}

proc plan_fingers {items instance} {
    set count 0
    foreach item $items {
        if {[lindex $item 0] eq "finger" && [lindex $item 1] eq $instance} {
            incr count
        }
    }
    return $count
}

# ------------------------------------------------------------------------------
# Units and order
# ------------------------------------------------------------------------------

# Five fingers: two units of S D S and one single finger, turned to share
# the source with the unit before it.
case floorplan.units_odd {
    set units [::cosine::floorplan::units m14 \
                   {model sg13_lv_pmos w 50e-6 l 0.5e-6 ng 5} {OUT Z VDD VDD}]
    expect {[llength $units] == 3} "[llength $units] units, not 3"
    expect {[llength [lindex $units 0]] == 5} "first unit is not S D S"
    expect {[plan_text [lindex $units 2]] eq "VDD <xm14> OUT"} \
        "single unit reads [plan_text [lindex $units 2]]"
}

case floorplan.stack_series {
    set units [::cosine::floorplan::units m33 \
                   {model sg13_lv_nmos w 10e-6 l 4e-6 ng 1 series 3} {XR VNC VSS VSS}]
    set text [plan_text [lindex $units 0]]
    expect {$text eq "VSS <xm33_1> XR_1 <xm33_2> XR_2 <xm33_3> XR"} "stack reads $text"
}

case floorplan.stack_fingers_refused {
    plan_rejects {*series stack*one finger*} {
        ::cosine::floorplan::units m33 \
            {model sg13_lv_nmos w 20e-6 l 4e-6 ng 2 series 3} {XR VNC VSS VSS}
    }
}

# Each device keeps half of its pairs on each side, the first-listed
# device next to the centre, whichever device has more units.
case floorplan.centroid_mirror {
    foreach names {{a b} {b a}} {
        set units [dict create \
            a [lrepeat 4 [list {column S} {finger xa G 1e-6 1e-5} {column A} \
                              {finger xa G 1e-6 1e-5} {column S}]] \
            b [lrepeat 2 [list {column S} {finger xb G 1e-6 1e-5} {column B} \
                              {finger xb G 1e-6 1e-5} {column S}]]]
        set order [lmap unit [::cosine::floorplan::order centroid $names $units] {
            string range [lindex $unit 1 1] 1 end
        }]
        expect {$order eq [lreverse $order]} "order $order is not mirrored"
        set first [lindex $names 0]
        expect {[lindex $order 2] eq $first && [lindex $order 3] eq $first} \
            "order $order does not put $first at the centre"
    }
}

case floorplan.unknown_order {
    plan_rejects {unknown row order*} {
        ::cosine::floorplan::order spiral {a} [dict create a {}]
    }
}

# ------------------------------------------------------------------------------
# Rows of the committed design
# ------------------------------------------------------------------------------

case floorplan.rows_cover_transistors {
    variable plan_sizes
    set sizes [::cosine::sizes::read $plan_sizes]
    set placed {}
    dict for {row spec} [::cosine::floorplan::rows] {
        lappend placed {*}[dict get $spec devices]
    }
    set transistors [lmap name [::cosine::sizes::devices] {
        expr {[::cosine::sizes::kind $name] in {rppd cmim} ? [continue] : $name}
    }]
    expect {[lsort $placed] eq [lsort $transistors]} "rows place [lsort $placed]"
}

case floorplan.finger_count {
    variable plan_sizes
    set sizes [::cosine::sizes::read $plan_sizes]
    set items [::cosine::floorplan::columns input $sizes]
    foreach name {m1 m2 m3} {
        set count [plan_fingers $items x$name]
        set ng [dict get $sizes $name ng]
        expect {$count == $ng} "$name has $count fingers, not $ng"
    }
}

# The ends of every row are a dummy on the rail.
case floorplan.row_ends {
    variable plan_sizes
    set sizes [::cosine::sizes::read $plan_sizes]
    dict for {row spec} [::cosine::floorplan::rows] {
        set rail [dict get $::cosine::floorplan::rails [dict get $spec kind]]
        set text [plan_text [::cosine::floorplan::columns $row $sizes]]
        expect {[string match "$rail <xd_${row}_left> *" $text]} "$row starts $text"
        expect {[string match "* <xd_${row}_right> $rail" $text]} "$row ends $text"
    }
}

# M10 at twice its width adds four fingers to the quad and nothing else.
case floorplan.quad_follows_sizes {
    variable plan_sizes
    set before [::cosine::floorplan::columns sinks [::cosine::sizes::read $plan_sizes]]
    set after [::cosine::floorplan::columns sinks \
                   [plan_sizes_with m10 {model sg13_lv_nmos w 80e-6 l 5e-6 ng 8}]]
    expect {[plan_fingers $before xm10] == 4} "M10 has [plan_fingers $before xm10] fingers"
    expect {[plan_fingers $after xm10] == 8} "M10 has [plan_fingers $after xm10] fingers"
    expect {[plan_fingers $after xm8] == 4} "M8 has [plan_fingers $after xm8] fingers"
}

case floorplan.mixed_fingers_refused {
    plan_rejects {row sinks: m22 has fingers of 5 um, the row 10 um} {
        ::cosine::floorplan::columns sinks \
            [plan_sizes_with m22 {model sg13_lv_nmos w 120e-6 l 5e-6 ng 24}]
    }
}

case floorplan.wrong_model_refused {
    plan_rejects {row sinks: m8 is sg13_lv_pmos, not sg13_lv_nmos} {
        ::cosine::floorplan::columns sinks \
            [plan_sizes_with m8 {model sg13_lv_pmos w 40e-6 l 5e-6 ng 4}]
    }
}

case floorplan.missing_size_refused {
    variable plan_sizes
    set sizes [dict remove [::cosine::sizes::read $plan_sizes] m30]
    plan_rejects {row cascode: no size for m30} {
        ::cosine::floorplan::columns cascode $sizes
    }
}

case floorplan.unknown_row_refused {
    variable plan_sizes
    plan_rejects {unknown row nokit} {
        ::cosine::floorplan::columns nokit [::cosine::sizes::read $plan_sizes]
    }
}

# ------------------------------------------------------------------------------
# Dummies
# ------------------------------------------------------------------------------

# A dummy on the rail is shorted and left out; the others take the net of
# the end column as drain.
case floorplan.dummies {
    variable plan_sizes
    set dummies [::cosine::floorplan::dummies [::cosine::sizes::read $plan_sizes]]
    expect {![dict exists $dummies xd_sinks_left]} "the shorted sinks dummy is emitted"
    expect {[dict get $dummies xd_fold_left nets] eq {D1 VDD VDD VDD}} \
        "xd_fold_left on [dict get $dummies xd_fold_left nets]"
    expect {[dict get $dummies xd_fold_right nets] eq {F VDD VDD VDD}} \
        "xd_fold_right on [dict get $dummies xd_fold_right nets]"
    near "xd_input_left l" [dict get $dummies xd_input_left l] 2e-6 1e-9
    near "xd_cascode_right l" [dict get $dummies xd_cascode_right l] 1e-6 1e-9
}

case floorplan.netlist_has_dummies {
    variable plan_sizes
    set text [::cosine::writer::netlist [::cosine::sizes::read $plan_sizes]]
    set dummies [::cosine::floorplan::dummies [::cosine::sizes::read $plan_sizes]]
    foreach name [dict keys $dummies] {
        expect {[regexp -line "^$name +[join [dict get $dummies $name nets] { +}] " $text]} \
            "netlist has no line for $name"
    }
}

# A one-finger unit is turned only where that shares a column, whichever
# end matches.
case floorplan.turn_both_ends {
    set unit {{column VDD} {finger xm14 Z 5e-7 1e-5} {column OUT}}
    expect {[plan_text [::cosine::floorplan::turn $unit VDD]] eq "VDD <xm14> OUT"} \
        "turned though the first column matches"
    expect {[plan_text [::cosine::floorplan::turn $unit OUT]] eq "OUT <xm14> VDD"} \
        "not turned though the last column matches"
    expect {[plan_text [::cosine::floorplan::turn $unit F]] eq "VDD <xm14> OUT"} \
        "turned though no column matches"
}
