# ==============================================================================
# passive.tcl          cap_cmim and rppd leaf cells
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval leaf {
    # --------------------------------------------------------------------------
    # Shared values
    # --------------------------------------------------------------------------
    variable LAND   0.40   ;# Metal3 and Metal4 landing pad
    variable BAR    0.40   ;# Metal2 terminal bar height
    variable M2GAP  0.24   ;# Metal2 bar to bar (M2.e)

    # --------------------------------------------------------------------------
    # MIM capacitor
    # --------------------------------------------------------------------------
    variable MIMM5  0.60   ;# Metal5 around the MIM (MIM.c)
    variable TV1    0.62   ;# TopVia1 cell, one 0.42 cut
    variable TM1    1.64   ;# least TopMetal1 width
    variable TM1TV  0.32   ;# TopMetal1 past the TopVia1 cell
    variable CCTV   1.15   ;# top plate contact to TopVia1 (1.117)
    variable V4MIM  0.85   ;# Via4 to MIM (MIM.i, 0.81)

    # --------------------------------------------------------------------------
    # rppd resistor
    # --------------------------------------------------------------------------
    variable RGAP   0.48   ;# leg to leg
    variable RCUT   0.28   ;# body end to the contact row centre
    variable RHEAD  0.15   ;# half height of the poly head (Cnt.d)
    variable RVIA   0.18   ;# contact row to Via1 centre
    variable RHALO  0.20   ;# SalBlock, pSD and EXTBlock past the poly
    variable TAPW   0.80   ;# substrate tie length
}

# ------------------------------------------------------------------------------
# Small helpers
# ------------------------------------------------------------------------------

# Open a new cell CELL, refusing another kit.
proc leaf::newcell {cell} {
    if {[tech name] ne "ihp-sg13g2"} {
        error "leaf: technology is '[tech name]', not ihp-sg13g2 (set PDK=ihp-sg13g2)"
    }
    if {[cellname list exists $cell]} {
        error "leaf: cell $cell exists already"
    }
    load $cell -silent
}

# A value on the 5 nm grid, as a number.
proc leaf::snap {v} {
    return [expr {round($v*200.0)/200.0}]
}

# Square via cell of side s centred on (x, y).
proc leaf::cut {type x y {s 0.20}} {
    set h [expr {$s / 2.0}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Rectangle between two y in either order.
proc leaf::span {type x0 ya x1 yb} {
    rect $type $x0 [expr {min($ya, $yb)}] $x1 [expr {max($ya, $yb)}]
}

# Fix the outline; the caller writes the library.
proc leaf::outline {w h} {
    box 0 0 [um $w] [um $h]
    property FIXED_BBOX [box values]
    select clear
}

# ------------------------------------------------------------------------------
# leaf::cmim CELL W L
# ------------------------------------------------------------------------------

# Bottom plate on the left, both stacks on its right: the bottom plate's below,
# the top plate's at mid height. The top plate leaves by a TopMetal1 tab.
proc leaf::cmim {cell w l} {
    variable VIA; variable LAND; variable BAR
    variable MIMM5; variable TV1; variable TM1; variable TM1TV
    variable CCTV; variable V4MIM

    newcell $cell

    set x1     [expr {$MIMM5 + $w}]
    set plate  [expr {$x1 + $MIMM5}]
    set top    [expr {$l + 2*$MIMM5}]
    set ytab   [expr {max($top / 2.0, 1.40)}]
    set tv0    [expr {$x1 + $CCTV}]
    set tv1    [expr {$tv0 + $TV1}]
    set width  [expr {$tv1 + $TM1TV}]
    set height [expr {max($top, $ytab + $TM1/2)}]

    # plates
    # The contact takes the whole MIM. Inset, it leaves the tab's TopMetal1 over
    # bare MIM, which Magic's MIM.e check then takes for unrelated metal.
    rect metal5 0 0 $plate $top
    rect mimcap $MIMM5 $MIMM5 $x1 [expr {$MIMM5 + $l}]
    rect mimcc $MIMM5 $MIMM5 $x1 [expr {$MIMM5 + $l}]

    # top plate tab, TopVia1 and stack
    set xp [expr {($tv0 + $tv1) / 2.0}]
    set yp [expr {$ytab - $TV1/2 - 0.05 - $VIA/2}]
    rect metal6 $x1 [expr {$ytab - $TM1/2}] $width [expr {$ytab + $TM1/2}]
    rect via5 $tv0 [expr {$ytab - $TV1/2}] $tv1 [expr {$ytab + $TV1/2}]
    rect metal5 $tv0 [expr {$yp - $VIA/2 - 0.05}] $tv1 [expr {$ytab - $TV1/2}]
    stack $xp $yp

    # bottom plate tab and stack
    set xm [expr {$x1 + $V4MIM + $VIA/2}]
    set ym [expr {$BAR/2 + 0.10}]
    rect metal5 [expr {$plate - 0.05}] [expr {$ym - $BAR/2}] \
        [expr {$xm + $VIA/2 + 0.05}] [expr {$ym + $BAR/2}]
    stack $xm $ym

    # bars
    rect metal2 [expr {$xp - $LAND/2}] [expr {$yp - $BAR/2}] $width [expr {$yp + $BAR/2}]
    rect metal2 [expr {$xm - $LAND/2}] [expr {$ym - $BAR/2}] $width [expr {$ym + $BAR/2}]

    outline $width $height
    return [dict create width [snap $width] height [snap $height] \
        bars [list plus [snap $yp] minus [snap $ym]]]
}

# Via4 down to Via2 on one spot, with square Metal3 and Metal4 pads.
proc leaf::stack {x y} {
    variable LAND
    foreach type {via4 via3 via2} pad {metal4 metal3 ""} {
        if {$pad ne ""} {
            cut $pad $x $y $LAND
        }
        cut $type $x $y
    }
}

# ------------------------------------------------------------------------------
# leaf::rppd CELL W L ?LEGS?
# ------------------------------------------------------------------------------

# Legs stand upright, joined by turns outside their ends as the kit's bent
# rppd has them. Plus is the foot of the first leg; minus is the far end of the
# last, at the top for an odd count and at the foot for an even one, where plus
# takes the outer bar. The bulk bar lies below both.
proc leaf::rppd {cell w l {legs 1}} {
    variable BAR; variable M2GAP
    variable RGAP; variable RCUT; variable RVIA; variable RHALO; variable TAPW

    if {$legs < 1} {
        error "leaf: rppd needs at least one leg"
    }
    newcell $cell

    set bends  [expr {$legs - 1}]
    set leg    [stripe $w $l $bends]
    set pitch  [expr {$w + $RGAP}]
    set even   [expr {$legs % 2 == 0}]
    set drop   [expr {$even ? $BAR + $M2GAP : 0}]
    set foot   [expr {$RCUT + $RVIA + $BAR/2}]
    set turn   [expr {$w + $RHALO}]
    set y0     [expr {$BAR + $M2GAP + max($foot + $drop, $legs > 2 ? $turn : 0)}]
    set y1     [expr {$y0 + $leg}]
    set height [expr {$y1 + max($even ? 0 : $foot, $legs > 1 ? $turn : 0)}]
    set width  [expr {max($legs*$w + $bends*$RGAP, $TAPW) + 2*$RHALO}]

    # legs and turns
    for {set i 0} {$i < $legs} {incr i} {
        set x [expr {$RHALO + $i*$pitch}]
        rect pres $x $y0 [expr {$x + $w}] $y1
        if {$i == $bends} {
            continue
        }
        if {$i % 2 == 0} {
            rect pres $x $y1 [expr {$x + $pitch + $w}] [expr {$y1 + $w}]
        } else {
            rect pres $x [expr {$y0 - $w}] [expr {$x + $pitch + $w}] $y0
        }
    }

    # heads and bars
    set xl [expr {$RHALO + $bends*$pitch}]
    set yp [head $RHALO $w $y0 -1 $drop $width]
    if {$even} {
        set ym [head $xl $w $y0 -1 0 $width]
    } else {
        set ym [head $xl $w $y1 1 0 $width]
    }

    # substrate tie
    set yb [tie $RHALO $width]

    outline $width $height
    set params [list w $w l $leg]
    if {$bends > 0} {
        lappend params b $bends ps $RGAP
    }
    return [dict create width [snap $width] height [snap $height] \
        bars [list plus [snap $yp] minus [snap $ym] bulk [snap $yb]] params $params]
}

# Leg length of a resistor that the kit's model takes as a straight one of
# length l. The model counts each bend as 2/1.85 of (w + 6 nm) plus the gap.
proc leaf::stripe {w l bends} {
    variable RGAP
    set bend [expr {2.0/1.85*($w + 0.006) + $RGAP}]
    return [snap [expr {($l - $bends*$bend)/($bends + 1)}]]
}

# Poly head, contact row, Metal1 and Via1 at the end of the leg at x whose
# body edge is at y, on side s (-1 below, 1 above), and a bar out to the
# right edge. A drop moves the bar further out. Gives the bar's centre.
proc leaf::head {x w y s drop width} {
    variable CUT; variable ENC; variable VIA; variable BAR
    variable RCUT; variable RHEAD; variable RVIA

    set yc [expr {$y + $s*$RCUT}]
    set yv [expr {$yc + $s*($RVIA + $drop)}]
    set xc [expr {$x + $w/2.0}]
    set x1 [expr {$x + $w}]

    span poly $x $y $x1 [expr {$yc + $s*$RHEAD}]
    rect pc [expr {$x + $ENC}] [expr {$yc - $CUT/2}] [expr {$x1 - $ENC}] [expr {$yc + $CUT/2}]
    set near [expr {$yc - $s*$CUT/2}]
    set far  [expr {$yv + $s*($VIA/2 + 0.05)}]
    span metal1 $x $near $x1 $far
    cut via1 $xc $yv
    rect metal2 $x [expr {$yv - $BAR/2}] $width [expr {$yv + $BAR/2}]
    return $yv
}

# Small ptap under the first leg on the bottom bar. The body's only other
# connection is the substrate, so the bulk pin has no metal without it.
proc leaf::tie {x width} {
    variable CUT; variable ENC; variable VIA; variable BAR; variable TAPW

    set yc [expr {$BAR / 2.0}]
    set x1 [expr {$x + $TAPW}]
    rect psd $x [expr {$yc - $CUT/2 - $ENC}] $x1 [expr {$yc + $CUT/2 + $ENC}]
    rect psc [expr {$x + $ENC}] [expr {$yc - $CUT/2}] [expr {$x + $ENC + $CUT}] [expr {$yc + $CUT/2}]
    rect metal1 [expr {$x + 0.02}] [expr {$yc - $VIA/2 - 0.05}] [expr {$x1 - 0.05}] [expr {$yc + $VIA/2 + 0.05}]
    cut via1 [expr {$x1 - 0.20}] $yc
    rect metal2 $x 0 $width $BAR
    return $yc
}
