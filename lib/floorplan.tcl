# ==============================================================================
# floorplan.tcl        OTRA device rows, finger order and dummies
# ==============================================================================
# The layout and the netlist share this file. The tiler draws each row
# exactly as columns lists it, and the netlist writer emits the dummies
# that the rows carry, so that LVS matches device for device.
#
# A row is one strip of diffusion, broken where two neighbouring columns
# are on different nets. Every device is cut into units of two fingers
# with the drain in the middle (S D S) and, for an odd finger count, one
# unit of a single finger. Each row ends in a dummy finger whose gate and
# outer column are on the row's rail.

package require Tcl 8.6

namespace eval ::cosine::floorplan {
    namespace export rows columns dummies nets

    # Rows of the layout, each drawn inside a closed tie ring; the tiler
    # stacks them in its own order. order is centroid (units of each device
    # split evenly about the centre, the devices listed first nearest to
    # it, odd units in the centre), interleave (the same, for a matched
    # group) or side (each device's units together, in list order, a single
    # finger in the middle of its device so that the row ends on the
    # sources). leaf names the cell that the tiler draws.
    variable rows {
        sinks    {kind nmos order centroid   leaf quad_cc
                  devices {m8 m9 m10 m11 m22 m21 m17 m18 m29 m23}}
        cascode  {kind nmos order side       leaf row
                  devices {m33 m30 m32}}
        input    {kind nmos order interleave leaf pair_ring
                  devices {m1 m2 m3}}
        output   {kind pmos order side       leaf row
                  devices {m14}}
        fold     {kind pmos order side       leaf pair_ring
                  devices {m16 m27}}
        level    {kind pmos order side       leaf row
                  devices {m20}}
        mirror   {kind pmos order interleave leaf pair_ring
                  devices {m12 m13}}
        feed     {kind pmos order side       leaf row
                  devices {m24 m15 m31 m28}}
        shift    {kind pmos order side       leaf row
                  devices {m25 m26}}
    }

    # rails of each kind: the dummies' gate and outer column, and the ring
    variable rails {nmos VSS pmos VDD}
}

proc ::cosine::floorplan::fail {message} {
    throw {COSINE FLOORPLAN} $message
}

proc ::cosine::floorplan::rows {} {
    variable rows
    return $rows
}

# ------------------------------------------------------------------------------
# Devices and units
# ------------------------------------------------------------------------------

# Nets of every device in kit pin order, from the topology's sections.
proc ::cosine::floorplan::nets {} {
    set nets [dict create]
    foreach {title text devices} $::cosine::topology::sections {
        foreach {name pins} $devices {
            dict set nets $name $pins
        }
    }
    return $nets
}

# Units of one device: each a list of columns and fingers, left to right,
# {column NET} and {finger INSTANCE GATE L W}.
proc ::cosine::floorplan::units {name entry pins} {
    lassign $pins drain gate source bulk
    set model [dict get $entry model]
    set length [dict get $entry l]
    set fingers [dict get $entry ng]
    set finger [expr {[dict get $entry w] / $fingers}]

    # series stack: one unit, source to drain, one finger a transistor
    if {[dict exists $entry series]} {
        if {$fingers != 1} {
            fail "$name: a series stack is drawn with one finger a transistor, not $fingers"
        }
        set unit [list [list column $source]]
        foreach {instance nets} [::cosine::writer::stack $name $pins [dict get $entry series]] {
            lassign $nets above
            lappend unit [list finger $instance $gate $length $finger] [list column $above]
        }
        return [list $unit]
    }

    set units {}
    set pair [list [list column $source] [list finger x$name $gate $length $finger] \
                  [list column $drain] [list finger x$name $gate $length $finger] \
                  [list column $source]]
    for {set k 0} {$k < $fingers / 2} {incr k} {
        lappend units $pair
    }
    if {$fingers % 2} {
        lappend units [list [list column $source] [list finger x$name $gate $length $finger] \
                           [list column $drain]]
    }
    return $units
}

# ------------------------------------------------------------------------------
# Finger order
# ------------------------------------------------------------------------------

# Units of each device in the row's order, from left to right.
proc ::cosine::floorplan::order {order names units} {
    if {$order eq "side"} {
        set result {}
        foreach name $names {
            set own [dict get $units $name]
            if {[llength $own] > 1 && [llength [lindex $own end]] == 3} {
                set middle [expr {([llength $own] - 1) / 2}]
                set own [linsert [lrange $own 0 end-1] $middle [lindex $own end]]
            }
            lappend result {*}$own
        }
        return $result
    }
    if {$order ni {centroid interleave}} {
        fail "unknown row order $order"
    }

    # half of each device's two-finger units to each side, the rest central
    set half [dict create]
    set centre {}
    foreach name $names {
        set pairs {}
        set singles {}
        foreach unit [dict get $units $name] {
            if {[llength $unit] == 5} {
                lappend pairs $unit
            } else {
                lappend singles $unit
            }
        }
        set count [expr {[llength $pairs] / 2}]
        dict set half $name [lrange $pairs 0 $count-1]
        lappend centre {*}[lrange $pairs [expr {2 * $count}] end] {*}$singles
    }

    # the left side from the centre outwards, one unit a device a pass
    set inward {}
    set more 1
    while {$more} {
        set more 0
        foreach name $names {
            set rest [dict get $half $name]
            if {[llength $rest] > 0} {
                lappend inward [lindex $rest 0]
                dict set half $name [lrange $rest 1 end]
                set more 1
            }
        }
    }
    set left [lreverse $inward]
    return [concat $left $centre $inward]
}

# A unit that is not symmetric is turned where that lets it share its first
# column with the last column of the row so far.
proc ::cosine::floorplan::turn {unit previous} {
    set first [lindex $unit 0 1]
    set last [lindex $unit end 1]
    if {$first ne $previous && $last eq $previous} {
        return [lreverse $unit]
    }
    return $unit
}

# ------------------------------------------------------------------------------
# Columns of a row
# ------------------------------------------------------------------------------

# The row as drawn, left to right: {column NET}, {finger INSTANCE GATE L W}
# and {break} where the diffusion stops. Dummy fingers are named
# xd_ROW_left and xd_ROW_right.
proc ::cosine::floorplan::columns {row sizes} {
    variable rows
    variable rails
    if {![dict exists $rows $row]} {
        fail "unknown row $row"
    }
    set spec [dict get $rows $row]
    set kind [dict get $spec kind]
    set rail [dict get $rails $kind]
    set nets [nets]

    # units of each device
    set units [dict create]
    set width {}
    foreach name [dict get $spec devices] {
        if {![dict exists $sizes $name]} {
            fail "row $row: no size for $name"
        }
        set entry [dict get $sizes $name]
        set model [dict get $entry model]
        if {$model ne "sg13_lv_$kind"} {
            fail "row $row: $name is $model, not sg13_lv_$kind"
        }
        set finger [expr {[dict get $entry w] / [dict get $entry ng]}]
        if {$width eq {}} {
            set width $finger
        } elseif {abs($finger - $width) > 1e-12} {
            fail [format "row %s: %s has fingers of %.6g um, the row %.6g um" \
                      $row $name [expr {$finger * 1e6}] [expr {$width * 1e6}]]
        }
        dict set units $name [units $name $entry [dict get $nets $name]]
    }

    # units in order, joined where the columns agree
    set items {}
    set previous {}
    foreach unit [order [dict get $spec order] [dict get $spec devices] $units] {
        set unit [turn $unit $previous]
        if {$previous eq {}} {
            lappend items {*}$unit
        } elseif {[lindex $unit 0 1] eq $previous} {
            lappend items {*}[lrange $unit 1 end]
        } else {
            lappend items {break} {*}$unit
        }
        set previous [lindex $unit end 1]
    }

    # end dummies of the length of their neighbour
    set first [lindex $items 1]
    set last [lindex $items end-1]
    set left [list [list column $rail] \
                  [list finger xd_${row}_left $rail [lindex $first 3] $width]]
    set right [list [list finger xd_${row}_right $rail [lindex $last 3] $width] \
                   [list column $rail]]
    return [concat $left $items $right]
}

# ------------------------------------------------------------------------------
# Dummies
# ------------------------------------------------------------------------------

# Every dummy finger with its nets in kit pin order: the inner column as
# drain, gate, source and bulk on the rail. A dummy whose inner column is
# the rail too is shorted, which LVS drops on both sides, so it is left out.
proc ::cosine::floorplan::dummies {sizes} {
    variable rows
    variable rails
    set result {}
    dict for {row spec} $rows {
        set kind [dict get $spec kind]
        set rail [dict get $rails $kind]
        set items [columns $row $sizes]
        foreach {side inner finger} [list left 2 1 right end-2 end-1] {
            set net [lindex $items $inner 1]
            if {$net eq $rail} {
                continue
            }
            lassign [lindex $items $finger] - instance gate length width
            lappend result $instance [dict create model sg13_lv_$kind \
                                         nets [list $net $rail $rail $rail] \
                                         w $width l $length]
        }
    }
    return $result
}
