# ==============================================================================
# common.tcl           shared drawing of the unit MOS leaf cells
# ==============================================================================

namespace eval leaf {
    # --------------------------------------------------------------------------
    # Rule values
    # --------------------------------------------------------------------------
    variable CUT   0.16   ;# contact size
    variable ENC   0.07   ;# Activ and GatPoly enclosure of a contact
    variable GCS   0.11   ;# contact on Activ to gate
    variable VIA   0.20   ;# Via1 to Via4 as Magic draws them: one cut and 5 nm

    # --------------------------------------------------------------------------
    # Unit cell, set by leaf::unit for each drawing
    # --------------------------------------------------------------------------
    variable W     5.00   ;# finger width (at most 10 um)
    variable L     1.00   ;# gate length
    variable NG    4      ;# poly fingers: two active, one dummy at each end
    variable PITCH 0.0
    variable DIFFX 0.0
    variable OUTLINE {}

    # Tie strip below the diffusion, 0.25 um above the cell's lower edge
    variable TIEY0 -1.15
    variable TIEY1 -0.75
}

# ------------------------------------------------------------------------------
# Small helpers
# ------------------------------------------------------------------------------

# Round to the 5 nm grid and give a Magic micron value.
proc leaf::um {v} {
    return [format "%.3fum" [expr {round($v*200.0)/200.0}]]
}

# Paint one rectangle of a Magic type, corners in um.
proc leaf::rect {type x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $type
}

# Label a port on a Metal1 rectangle that is painted at that place.
proc leaf::pin {name index x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint metal1
    label $name c metal1
    port make $index
}

# Left edge of gate i and of contact column j.
proc leaf::gx {i} {
    variable ENC; variable CUT; variable GCS; variable PITCH
    return [expr {$ENC + $CUT + $GCS + $i*$PITCH}]
}
proc leaf::cx {j} {
    variable ENC; variable PITCH
    return [expr {$ENC + $j*$PITCH}]
}

# ------------------------------------------------------------------------------
# leaf::draw CELL KIND WIDTH LENGTH
#   KIND is n (sg13_lv_nmos, ptap tie) or p (sg13_lv_pmos in an n-well,
#   ntap tie); WIDTH and LENGTH of a finger in um. Draws into a new cell
#   CELL and writes ../CELL.gds. The rows of the OTRA, which take any
#   finger count, are drawn by row.tcl.
# ------------------------------------------------------------------------------

# Columns from left to right read B S D S B. Each dummy runs from an outer S
# column to B with its gate on B, so it stays off.
proc leaf::draw {cell kind width length} {
    variable W; variable L; variable NG; variable CUT; variable ENC; variable GCS
    variable PITCH; variable DIFFX; variable TIEY0; variable TIEY1; variable OUTLINE

    # placement of this unit: the outline (prBoundary, and the n-well of the
    # p device) lies 0.31 um round the diffusion and 0.25 um below the tie
    set W $width
    set L $length
    set PITCH [expr {$L + 2*$GCS + $CUT}]
    set DIFFX [expr {2*$ENC + ($NG + 1)*$CUT + $NG*($L + 2*$GCS)}]
    set OUTLINE [list -0.31 -1.40 [expr {$DIFFX + 0.31}] [expr {$W + 1.15}]]

    if {$kind eq "n"} {
        set diff ndiff; set dcon ndc; set tie psd; set tcon psc; set well ""
    } else {
        set diff pdiff; set dcon pdc; set tie nsd; set tcon nsc; set well nwell
    }

    if {[tech name] ne "ihp-sg13g2"} {
        puts stderr "leaf: technology is '[tech name]', not ihp-sg13g2 (set PDK=ihp-sg13g2)"
        quit -noprompt
    }
    load $cell -silent

    # well (p device only): the whole outline
    if {$well ne ""} {
        rect $well {*}$OUTLINE
    }

    # diffusion and gate fingers
    rect $diff 0 0 $DIFFX $W
    for {set i 0} {$i < $NG} {incr i} {
        set x0 [gx $i]
        set x1 [expr {$x0 + $L}]
        if {$i == 0 || $i == $NG - 1} {
            # dummy: poly down to a contact below the diffusion
            rect poly $x0 -0.40 $x1 [expr {$W + 0.18}]
            rect pc [expr {$x0 + $ENC}] -0.30 [expr {$x1 - $ENC}] -0.14
        } else {
            # active: poly up to the gate bar
            rect poly $x0 -0.18 $x1 [expr {$W + 1.00}]
        }
    }

    # contact columns on the diffusion
    for {set j 0} {$j <= $NG} {incr j} {
        set x0 [cx $j]
        rect $dcon $x0 $ENC [expr {$x0 + $CUT}] [expr {$W - $ENC}]
    }

    # gate bar and port G
    set gb0 [gx 1]
    set gb1 [expr {[gx [expr {$NG - 2}]] + $L}]
    rect poly $gb0 [expr {$W + 0.60}] $gb1 [expr {$W + 1.00}]
    rect pc [expr {$gb0 + $ENC}] [expr {$W + 0.72}] [expr {$gb1 - $ENC}] [expr {$W + 0.88}]
    pin G 2 $gb0 [expr {$W + 0.67}] $gb1 [expr {$W + 0.93}]

    # source bus and port S
    set s0 [cx 1]
    set s1 [expr {[cx [expr {$NG - 1}]] + $CUT}]
    foreach j [list 1 [expr {$NG - 1}]] {
        rect metal1 [cx $j] [expr {$W - $ENC}] [expr {[cx $j] + $CUT}] [expr {$W + 0.15}]
    }
    pin S 3 $s0 [expr {$W + 0.15}] $s1 [expr {$W + 0.45}]

    # drain strip and port D
    set dj [expr {$NG / 2}]
    pin D 1 [cx $dj] 1.00 [expr {[cx $dj] + $CUT}] [expr {$W - 1.00}]

    # tie strip, bulk straps and port B
    rect $tie 0 $TIEY0 $DIFFX $TIEY1
    rect $tcon 0.20 [expr {$TIEY0 + 0.12}] [expr {$DIFFX - 0.20}] [expr {$TIEY1 - 0.12}]
    # left: column d0 and dummy gate g0
    rect metal1 [cx 0] -0.09 [expr {[cx 0] + $CUT}] $ENC
    rect metal1 [cx 0] $TIEY1 [expr {[gx 0] + $L - 0.05}] -0.09
    # right: column d4 and dummy gate g3
    set rx [expr {[cx $NG] + $CUT}]
    rect metal1 [expr {$rx - $CUT}] -0.09 $rx $ENC
    rect metal1 [expr {[gx [expr {$NG - 1}]] + 0.05}] $TIEY1 $rx -0.09
    pin B 4 [cx 0] $TIEY0 $rx $TIEY1

    # outline (prBoundary)
    box [um [lindex $OUTLINE 0]] [um [lindex $OUTLINE 1]] \
        [um [lindex $OUTLINE 2]] [um [lindex $OUTLINE 3]]
    property FIXED_BBOX [box values]

    # write
    select top cell
    gds write ../$cell.gds
}
