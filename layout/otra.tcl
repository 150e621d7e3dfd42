# ==============================================================================
# otra.tcl             OTRA layout tiled from the sizes
# ==============================================================================
# Run by Magic from a build folder (make layout). SIZES names the sizes
# file and GDS the file to write; both default to the committed design.
# Every cell is stacked in one column, right-aligned on the routing
# channel, where each net has one vertical Metal3 trunk. The tracks of the
# cells run out to the right on Metal2 and drop a Via2 on their own trunk.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach file {sizes netlist otra_b writer floorplan} {
    source [file join $root lib $file.tcl]
}
source [file join $here leaf row.tcl]
source [file join $here leaf passive.tcl]

namespace eval tiler {
    variable GAP     1.00   ;# between stacked cells
    variable CHANNEL 1.00   ;# cell edge to the first trunk
    variable PITCH   0.80   ;# trunk pitch
    variable TRUNK   0.30   ;# trunk width

    # trunks from the cells outwards: the high-impedance nets first and
    # OUT last, so that only Cc joins Z to OUT
    variable order {
        Z F D1 G X P2 P VBC VNC XR PB R IBIAS INN INP VREF VSS VDD OUT
    }

    # cells from the bottom up: rows of floorplan.tcl and the passives
    variable stack {
        sinks cascode input cc output fold mirror cs rs shift feed level rl
    }

    variable ports {INP INN OUT VREF IBIAS VDD VSS}
    variable inner {G D1 F Z X P P2 VBC VNC XR R PB}
}

proc tiler::fail {message} {
    puts stderr "otra.tcl: $message"
    quit -noprompt
    exit 1
}

# ------------------------------------------------------------------------------
# Leaf cells
# ------------------------------------------------------------------------------

# Nets that one contact column holds alone need no track (the inner nodes
# of a series stack).
proc tiler::local {sizes} {
    set count [dict create]
    foreach row [dict keys [::cosine::floorplan::rows]] {
        foreach item [::cosine::floorplan::columns $row $sizes] {
            switch -exact -- [lindex $item 0] {
                column  { dict incr count [lindex $item 1] }
                finger  { dict incr count [lindex $item 2] 2 }
            }
        }
    }
    foreach {name pins} [::cosine::floorplan::nets] {
        if {[::cosine::sizes::kind $name] in {rppd cmim}} {
            foreach net $pins {
                dict incr count $net 2
            }
        }
    }
    set result {}
    dict for {net number} $count {
        if {$number == 1} {
            lappend result $net
        }
    }
    return $result
}

# Draws every cell of the stack; returns for each its outline and tracks.
proc tiler::leaves {sizes} {
    variable stack
    set rows [::cosine::floorplan::rows]
    set nets [::cosine::floorplan::nets]
    set local [local $sizes]
    set cells [dict create]
    foreach name $stack {
        if {[dict exists $rows $name]} {
            set spec [dict get $rows $name]
            set kind [dict get $spec kind]
            set rail [dict get $::cosine::floorplan::rails $kind]
            set leaf [dict get $spec leaf]
            set cell [expr {$leaf eq "quad_cc" ? $leaf : "${leaf}_$name"}]
            set items [::cosine::floorplan::columns $name $sizes]
            set geometry [leaf::row $cell $kind $items $rail $local]
        } else {
            set entry [dict get $sizes $name]
            set w [expr {[dict get $entry w] * 1e6}]
            set l [expr {[dict get $entry l] * 1e6}]
            set cell ${name}_[dict get $entry model]
            if {[::cosine::sizes::kind $name] eq "cmim"} {
                set drawn [leaf::cmim $cell $w $l]
            } else {
                set drawn [leaf::rppd $cell $w $l]
            }
            set pins [dict get $nets $name]
            set tracks {}
            foreach {side y} [dict get $drawn bars] {
                lappend tracks [lindex $pins [dict get {plus 0 minus 1 bulk 2} $side]] $y
            }
            set geometry [dict create \
                outline [list 0 0 [dict get $drawn width] [dict get $drawn height]] \
                tracks $tracks]
        }
        dict set geometry cell $cell
        dict set cells $name $geometry
    }
    return $cells
}

# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------

proc tiler::tile {sizes gds} {
    variable GAP; variable CHANNEL; variable PITCH; variable TRUNK
    variable order; variable stack; variable ports; variable inner

    set cells [leaves $sizes]
    load otra -silent

    # stack the cells, right edges on the channel at x = 0
    set y 0.0
    set vias [dict create]
    foreach name $stack {
        set geometry [dict get $cells $name]
        lassign [dict get $geometry outline] x0 y0 x1 y1
        box 0 0 0 0
        getcell [dict get $geometry cell] child [leaf::um $x1] [leaf::um $y0] \
            parent 0um [leaf::um $y]
        foreach {net ty} [dict get $geometry tracks] {
            dict lappend vias $net [expr {$y + $ty - $y0}]
        }
        set y [expr {$y + ($y1 - $y0) + $GAP}]
    }

    # trunk of every net, in the fixed order and then by name
    set names [concat [lmap net $order {expr {[dict exists $vias $net] ? $net : [continue]}}] \
                   [lsort [lmap net [dict keys $vias] {expr {$net in $order ? [continue] : $net}}]]]
    set k 0
    foreach net $names {
        set x [expr {$CHANNEL + $PITCH * $k}]
        set ys [lsort -real [dict get $vias $net]]
        foreach ty $ys {
            leaf::rect metal2 -0.10 [expr {$ty - 0.15}] [expr {$x + 0.15}] [expr {$ty + 0.15}]
            leaf::via2 $x $ty
        }
        set bottom [expr {[lindex $ys 0] - 0.15}]
        set top [expr {max([lindex $ys end] + 0.15, $bottom + 0.60)}]
        leaf::rect metal3 [expr {$x - $TRUNK / 2.0}] $bottom [expr {$x + $TRUNK / 2.0}] $top

        # label at the trunk's foot, a port where the block has one
        if {$net in $ports || $net in $inner} {
            box [leaf::um [expr {$x - $TRUNK / 2.0}]] [leaf::um $bottom] \
                [leaf::um [expr {$x + $TRUNK / 2.0}]] [leaf::um [expr {$bottom + 0.30}]]
            label $net c metal3
            if {$net in $ports} {
                port make [expr {[lsearch -exact $ports $net] + 1}]
            }
        }
        incr k
    }
    foreach net [concat $ports $inner] {
        if {![dict exists $vias $net]} {
            fail "net $net has no track in any cell"
        }
    }

    select top cell
    gds write $gds
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

if {[tech name] ne "ihp-sg13g2"} {
    tiler::fail "technology is '[tech name]', not ihp-sg13g2 (set PDK=ihp-sg13g2)"
}
set sizes_path [expr {[info exists env(SIZES)] ? $env(SIZES) : [file join $root design otra otra.sizes]}]
set gds_path [expr {[info exists env(GDS)] ? $env(GDS) : "otra.gds"}]
if {[catch {::cosine::sizes::read $sizes_path} sizes]} {
    tiler::fail $sizes
}
if {[catch {tiler::tile $sizes $gds_path} message]} {
    file delete -- $gds_path
    tiler::fail $message
}
quit -noprompt
