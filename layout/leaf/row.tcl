# ==============================================================================
# row.tcl              transistor row with tracks and tie ring
# ==============================================================================
# The rows of the OTRA (quad_cc, pair_ring and plain rows) are drawn here
# from the finger order of lib/floorplan.tcl. Every finger has its own gate
# contact below the diffusion, taken down in Metal1 to a Metal2 track of its
# gate net; every contact column goes up in Metal1 to a Metal2 track of its
# net. The tracks run out through the right side of the ring, where the
# tiler joins them to its trunks.

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval leaf {
    variable BREAK  0.40   ;# diffusion gap between islands
    variable ENDCAP 0.18   ;# poly past the diffusion
    variable TRACK  0.30   ;# Metal2 track height
    variable STEP   0.60   ;# track pitch
    variable PAD    0.30   ;# Metal1 and Metal2 round a via
    variable TIE    0.40   ;# ring width
    variable MARGIN 1.00   ;# ring to the nearest shape inside
    variable WELL   0.40   ;# n-well past the ring
}

# ------------------------------------------------------------------------------
# Small parts
# ------------------------------------------------------------------------------

# A via with its pads on both metals, centred on a point.
proc leaf::via {below above cut x y} {
    variable VIA; variable PAD
    set h [expr {$PAD / 2.0}]
    set v [expr {$VIA / 2.0}]
    rect $below [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect $above [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect $cut [expr {$x - $v}] [expr {$y - $v}] [expr {$x + $v}] [expr {$y + $v}]
}

proc leaf::via1 {x y} {
    via metal1 metal2 m2c $x $y
}

proc leaf::via2 {x y} {
    via metal2 metal3 m3c $x $y
}

# ------------------------------------------------------------------------------
# leaf::row CELL KIND ITEMS RAIL LOCAL
#   KIND nmos or pmos; ITEMS as floorplan::columns gives them; RAIL the net
#   of the ring and of the dummies; LOCAL the nets that need no track.
#   Returns the outline {x0 y0 x1 y1}, and the centre of every track as
#   tracks {NET Y ...} (a net may have one below and one above), in um.
# ------------------------------------------------------------------------------

proc leaf::row {cell kind items rail local} {
    variable CUT; variable ENC; variable GCS
    variable BREAK; variable ENDCAP; variable TRACK; variable STEP
    variable PAD; variable TIE; variable MARGIN; variable WELL

    if {$kind eq "nmos"} {
        set diff ndiff; set dcon ndc; set tie psd; set tcon psc
    } else {
        set diff pdiff; set dcon pdc; set tie nsd; set tcon nsc
    }
    load $cell -silent

    # places along the row
    set width {}
    set columns {}
    set fingers {}
    set islands {}
    set cursor 0.0
    set start 0.0
    foreach item $items {
        switch -exact -- [lindex $item 0] {
            column {
                set x [expr {$cursor + ($cursor == $start ? $ENC : 0.0)}]
                lappend columns [list [lindex $item 1] $x]
                set cursor [expr {$x + $CUT}]
            }
            finger {
                lassign $item - instance gate length finger
                set length [expr {$length * 1e6}]
                set width [expr {$finger * 1e6}]
                set x0 [expr {$cursor + $GCS}]
                lappend fingers [list $gate $x0 [expr {$x0 + $length}]]
                set cursor [expr {$x0 + $length + $GCS}]
            }
            break {
                set end [expr {$cursor + $ENC}]
                lappend islands [list $start $end]
                set cursor [expr {$end + $BREAK}]
                set start $cursor
            }
        }
    }
    set end [expr {$cursor + $ENC}]
    lappend islands [list $start $end]

    # tracks: gate nets below, column nets above, the rail outermost
    set below {}
    foreach finger $fingers {
        set net [lindex $finger 0]
        if {$net ni $below && $net ne $rail} {
            lappend below $net
        }
    }
    lappend below $rail
    set above {}
    foreach column $columns {
        set net [lindex $column 0]
        if {$net ni $above && $net ni $local && $net ne $rail} {
            lappend above $net
        }
    }
    if {[lsearch -exact [lmap column $columns {lindex $column 0}] $rail] >= 0} {
        lappend above $rail
    }
    set tracks {}
    set k 0
    foreach net $below {
        dict lappend tracks $net [expr {-1.0 - $STEP * $k}]
        incr k
    }
    set k 0
    foreach net $above {
        dict lappend tracks $net [expr {$width + 0.9 + $STEP * $k}]
        incr k
    }
    set lowest [expr {-1.0 - $STEP * ([llength $below] - 1)}]
    set highest [expr {$width + 0.9 + $STEP * max(0, [llength $above] - 1)}]

    # diffusion
    foreach island $islands {
        rect $diff [lindex $island 0] 0 [lindex $island 1] $width
    }

    # gates, each with a contact and a Metal1 drop to its track
    foreach finger $fingers {
        lassign $finger net x0 x1
        set centre [expr {($x0 + $x1) / 2.0}]
        set half [expr {max(($x1 - $x0) / 2.0, 0.15)}]
        rect poly $x0 -0.45 $x1 [expr {$width + $ENDCAP}]
        rect poly [expr {$centre - $half}] -0.64 [expr {$centre + $half}] -0.30
        rect pc [expr {$centre - 0.08}] -0.55 [expr {$centre + 0.08}] -0.39
        set y [lindex [dict get $tracks $net] 0]
        rect metal1 [expr {$centre - 0.08}] $y [expr {$centre + 0.08}] -0.34
        via1 $centre $y
    }

    # contact columns, each with a Metal1 rise to its track
    foreach column $columns {
        lassign $column net x
        rect $dcon $x $ENC [expr {$x + $CUT}] [expr {$width - $ENC}]
        if {$net in $local} {
            continue
        }
        set y [lindex [dict get $tracks $net] end]
        set centre [expr {$x + $CUT / 2.0}]
        rect metal1 $x [expr {$width - $ENC}] [expr {$x + $CUT}] $y
        via1 $centre $y
    }

    # ring
    set left [expr {-$MARGIN - $TIE}]
    set right [expr {[lindex $islands end 1] + $MARGIN}]
    set bottom [expr {$lowest - $TRACK / 2.0 - $MARGIN + 0.4 - $TIE}]
    set top [expr {$highest + $TRACK / 2.0 + $MARGIN - 0.4}]
    foreach {x0 y0 x1 y1} [list \
            $left $bottom [expr {$left + $TIE}] [expr {$top + $TIE}] \
            $right $bottom [expr {$right + $TIE}] [expr {$top + $TIE}] \
            $left $bottom [expr {$right + $TIE}] [expr {$bottom + $TIE}] \
            $left $top [expr {$right + $TIE}] [expr {$top + $TIE}]] {
        rect $tie $x0 $y0 $x1 $y1
        rect metal1 $x0 $y0 $x1 $y1
    }
    foreach {x0 y0 x1 y1} [list \
            $left $bottom [expr {$left + $TIE}] [expr {$top + $TIE}] \
            $right $bottom [expr {$right + $TIE}] [expr {$top + $TIE}]] {
        rect $tcon [expr {$x0 + 0.12}] [expr {$y0 + 0.30}] [expr {$x1 - 0.12}] [expr {$y1 - 0.30}]
    }
    foreach {x0 y0 x1 y1} [list \
            $left $bottom [expr {$right + $TIE}] [expr {$bottom + $TIE}] \
            $left $top [expr {$right + $TIE}] [expr {$top + $TIE}]] {
        rect $tcon [expr {$x0 + 0.70}] [expr {$y0 + 0.12}] [expr {$x1 - 0.70}] [expr {$y1 - 0.12}]
    }

    # tracks out through the right side of the ring, the rail's tied to it
    set edge [expr {$right + $TIE + 0.60}]
    set ring [expr {$right + $TIE / 2.0}]
    dict for {net ys} $tracks {
        foreach y $ys {
            set first $edge
            foreach finger $fingers {
                lassign $finger gate x0 x1
                if {$gate eq $net && $y < 0} {
                    set first [expr {min($first, ($x0 + $x1) / 2.0)}]
                }
            }
            foreach column $columns {
                lassign $column column x
                if {$column eq $net && $y > 0} {
                    set first [expr {min($first, $x + $CUT / 2.0)}]
                }
            }
            rect metal2 [expr {$first - $PAD / 2.0}] [expr {$y - $TRACK / 2.0}] \
                $edge [expr {$y + $TRACK / 2.0}]
            if {$net eq $rail} {
                via1 $ring $y
            }
        }
    }

    # n-well round the ring of a p row
    set outline [list $left $bottom $edge [expr {$top + $TIE}]]
    if {$kind eq "pmos"} {
        rect nwell [expr {$left - $WELL}] [expr {$bottom - $WELL}] \
            [expr {$right + $TIE + $WELL}] [expr {$top + $TIE + $WELL}]
        set outline [list [expr {$left - $WELL}] [expr {$bottom - $WELL}] \
                         $edge [expr {$top + $TIE + $WELL}]]
    }

    set flat {}
    dict for {net ys} $tracks {
        foreach y $ys {
            lappend flat $net $y
        }
    }
    return [dict create outline $outline tracks $flat]
}
