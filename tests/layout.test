# ==============================================================================
# layout.test          tiler and GDS read-back
# ==============================================================================

source [file join $root lib sizes.tcl]

variable layout_sizes [file join $root design otra otra.sizes]
variable layout_tiler [file join $root layout otra.tcl]
variable layout_census [file join $root layout census.py]
variable layout_python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# Tiles a sizes file in a fresh folder and returns the folder; the GDS is
# otra.gds there if the tiler wrote one.
proc layout_tile {sizes} {
    variable layout_tiler
    set path [folder]
    set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set origin [pwd]
    cd $path
    catch {exec env PDK=ihp-sg13g2 SIZES=$sizes GDS=otra.gds \
               magic -dnull -noconsole -rcfile $rcfile $layout_tiler < /dev/null >& tiler.log}
    cd $origin
    return $path
}

# Gate count of each cell, read back from the GDS.
proc layout_gates {gds} {
    variable layout_python
    variable layout_census
    set counts [dict create]
    foreach line [split [exec $layout_python $layout_census $gds] \n] {
        dict set counts [lindex $line 0] [lindex $line 1]
    }
    return $counts
}

proc layout_sizes_with {pattern replacement} {
    variable layout_sizes
    set text [slurp $layout_sizes]
    if {[regsub -line $pattern $text $replacement text] != 1} {
        error "otra.sizes has no single line matching $pattern"
    }
    set path [file join [folder] edited.sizes]
    write $path $text
    return $path
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

# M10 at twice its width is drawn as twice the units in the quad: four more
# gates in quad_cc, and none anywhere else.
case layout.size_change_retiles {
    variable layout_sizes
    set before [layout_gates [file join [layout_tile $layout_sizes] otra.gds]]
    set edited [layout_sizes_with {^m10 .*$} \
                    "m10   {model sg13_lv_nmos  w 80e-6   l 5e-6    ng 8}"]
    set after [layout_gates [file join [layout_tile $edited] otra.gds]]
    set quad [expr {[dict get $after quad_cc] - [dict get $before quad_cc]}]
    set total [expr {[dict get $after otra] - [dict get $before otra]}]
    expect {$quad == 4} "quad_cc gained $quad gates, not 4"
    expect {$total == 4} "the block gained $total gates, not 4"
}

# The committed sizes: each row carries its fingers and two dummies.
case layout.row_gates {
    variable layout_sizes
    set sizes [::cosine::sizes::read $layout_sizes]
    set gates [layout_gates [file join [layout_tile $layout_sizes] otra.gds]]
    set fingers 0
    foreach name {m8 m9 m10 m11 m17 m18 m21 m22 m23 m29} {
        incr fingers [dict get $sizes $name ng]
    }
    expect {[dict get $gates quad_cc] == $fingers + 2} \
        "quad_cc has [dict get $gates quad_cc] gates, expected [expr {$fingers + 2}]"
}

case layout.garbled_sizes_refused {
    set edited [layout_sizes_with {^m10 .*$} "m10   \{model sg13_lv_nmos  w 80e-6   l"]
    set path [layout_tile $edited]
    expect {![file exists [file join $path otra.gds]]} "a GDS was written from garbled sizes"
    expect {[string match *otra.tcl:* [slurp [file join $path tiler.log]]]} \
        "the tiler gave no message"
}

case layout.mixed_fingers_refused {
    set edited [layout_sizes_with {^m22 .*$} \
                    "m22   {model sg13_lv_nmos  w 120e-6  l 5e-6    ng 24}"]
    set path [layout_tile $edited]
    expect {![file exists [file join $path otra.gds]]} "a GDS was written with mixed fingers"
    expect {[string match "*row sinks: m22 has fingers of 5 um*" \
                 [slurp [file join $path tiler.log]]]} "the tiler gave no reason"
}

case layout.census_missing_file {
    variable layout_python
    variable layout_census
    set status [catch {exec $layout_python $layout_census [file join [folder] none.gds]} message]
    expect {$status != 0} "census read a missing file"
    expect {[string match "census: cannot read*" $message]} "unexpected message: $message"
}

case layout.census_garbled_file {
    variable layout_python
    variable layout_census
    set path [file join [folder] garbled.gds]
    write $path "not a stream\n"
    set status [catch {exec $layout_python $layout_census $path} message]
    expect {$status != 0} "census read a garbled file"
}

case layout.missing_sizes_refused {
    set path [layout_tile [file join [folder] none.sizes]]
    expect {![file exists [file join $path otra.gds]]} "a GDS was written without sizes"
    expect {[string match *otra.tcl:* [slurp [file join $path tiler.log]]]} \
        "the tiler gave no message"
}

# ------------------------------------------------------------------------------
# EXTBlock and the floorplan view
# ------------------------------------------------------------------------------

# RS and RL are the two rppd bodies of the block.
case layout.extblock_resistors {
    variable layout_sizes
    variable layout_python
    set path [layout_tile $layout_sizes]
    set out [file join $path blocked.gds]
    set said [exec $layout_python [file join $::cosine::test::root layout extblock.py] \
                  [file join $path otra.gds] $out]
    expect {[string match "*2 rppd bodies*" $said]} "extblock said: $said"
    expect {[file size $out] > 0} "no blocked GDS"
}

case layout.extblock_garbled_file {
    variable layout_python
    set path [file join [folder] garbled.gds]
    write $path "not a stream\n"
    set out [file join [folder] out.gds]
    set status [catch {exec $layout_python [file join $::cosine::test::root layout extblock.py] \
                           $path $out} message]
    expect {$status != 0} "extblock read a garbled file"
    expect {![file exists $out]} "extblock left an output"
}

case layout.floorplan_missing_file {
    variable layout_python
    set out [file join [folder] view.png]
    set status [catch {exec $layout_python [file join $::cosine::test::root layout floorplan.py] \
                           [file join [folder] none.gds] $out} message]
    expect {$status != 0} "floorplan read a missing file"
    expect {![file exists $out]} "floorplan left a PNG"
}
