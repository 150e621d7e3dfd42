# ==============================================================================
# table.tcl            gm/ID table lookup and interpolation
# ==============================================================================

namespace eval ::cosine::table {
    namespace export load lookup vgs load_fingers capacitance finger_factor mismatch

    variable columns {
        L VGS VDS VSB ID/W gm/ID gds/ID gmb/gm Cgg/W Cgd/W Cgs/W Cdb/W fT VDSsat
    }
    variable finger_columns {L NG VGS VDS VSB Cgg/W Cgd/W Cgs/W Cdb/W}
    variable pair_columns {
        device W L NG pairs VGS_weak VGS_strong sigma_dVT sigma_dbeta AVT Abeta
    }

    # tolerance of a point that sits on a grid edge
    variable slack 1e-9
}

proc ::cosine::table::fail {message} {
    throw {COSINE TABLE} $message
}

# a point outside the characterised range, which a caller may want to skip
proc ::cosine::table::off_grid {message} {
    throw {COSINE TABLE OFFGRID} $message
}

proc ::cosine::table::micron {metres} {
    return "[format %.6g [expr {$metres * 1e6}]]u"
}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

# Header fields, column names and data lines of a table file.
proc ::cosine::table::read_file {path kind names} {
    set label [file tail $path]
    if {![file isfile $path]} {
        fail "$label: no such table"
    }
    if {[catch {open $path r} channel]} {
        fail "$label: cannot be opened ($channel)"
    }
    set text [read $channel]
    close $channel
    if {[string trim $text] eq {}} {
        fail "$label: file is empty"
    }

    set lines [split [string trimright $text \n] \n]
    set header [dict create]
    set first [lindex $lines 0]
    if {![string match "# *" $first]} {
        fail "$label: line 1 is not a table header"
    }
    foreach field [lrange [split [string range $first 2 end] " "] 0 end] {
        if {$field eq {}} {
            continue
        }
        if {![regexp {^([a-z_]+)=(\S+)$} $field -> key value]} {
            fail "$label: header field \"$field\" is not key=value"
        }
        dict set header $key $value
    }
    if {![dict exists $header generator] || [dict get $header generator] ne "cosine-gain-characterise"} {
        fail "$label: header does not name cosine-gain-characterise as its generator"
    }
    if {![dict exists $header table] || [dict get $header table] ne $kind} {
        fail "$label: not a $kind table"
    }
    if {[split [lindex $lines 1] \t] ne [lrange $names 0 end]} {
        fail "$label: line 2 has columns \"[lindex $lines 1]\", expected \"[join $names { }]\""
    }
    set data [lrange $lines 2 end]
    if {[llength $data] == 0} {
        fail "$label: header only, no data rows"
    }
    return [list $label $header $data]
}

# Fields of one data line, every one a finite number.
proc ::cosine::table::fields {label number line width} {
    set fields [split $line \t]
    if {[llength $fields] != $width} {
        fail "$label: line $number has [llength $fields] fields, expected $width"
    }
    # nan and inf are the only words string is double takes that hold an n
    if {[string match -nocase *n* $line]} {
        fail "$label: line $number holds \"$line\", not numbers alone"
    }
    foreach field $fields {
        if {![string is double -strict $field]} {
            fail "$label: line $number holds \"$field\", not a number"
        }
    }
    return $fields
}

# ------------------------------------------------------------------------------
# gm/ID tables
# ------------------------------------------------------------------------------

# The rows must form the full grid, ordered by L, VSB, VDS and VGS with VGS
# running fastest. Lengths may be restricted to save memory.
proc ::cosine::table::load {path {lengths {}}} {
    variable columns

    lassign [read_file $path gm/ID $columns] label header data
    foreach key {device corner} {
        if {![dict exists $header $key]} {
            fail "$label: header has no $key"
        }
    }
    set width [llength $columns]
    set values [lrange $columns 4 end]

    # axes from the first length block
    set first [fields $label 3 [lindex $data 0] $width]
    set vgs_axis {}
    set vds_axis {}
    set vsb_axis {}
    set number 2
    foreach line $data {
        incr number
        lassign [fields $label $number $line $width] l vgs vds vsb
        if {$l != [lindex $first 0]} {
            break
        }
        foreach name {vgs vds vsb} {
            if {[set $name] ni [set ${name}_axis]} {
                lappend ${name}_axis [set $name]
            }
        }
    }
    foreach name {vgs vds vsb} {
        set axis [set ${name}_axis]
        if {$axis ne [lsort -real $axis]} {
            fail "$label: [string toupper $name] does not rise through the first length"
        }
    }
    set block [expr {[llength $vgs_axis] * [llength $vds_axis] * [llength $vsb_axis]}]
    if {[llength $data] % $block != 0} {
        fail "$label: [llength $data] rows do not fill whole lengths of $block points"
    }

    # blocks of one length each
    set table [dict create label $label header $header \
                   device [dict get $header device] corner [dict get $header corner] \
                   vgs $vgs_axis vds $vds_axis vsb $vsb_axis lengths {} data {}]
    set number 2
    for {set start 0} {$start < [llength $data]} {incr start $block} {
        set length [lindex [split [lindex $data $start] \t] 0]
        if {![string is double -strict $length]} {
            fail "$label: line [expr {$start + 3}] holds \"$length\", not a number"
        }
        if {[dict exists $table data $length]} {
            fail "$label: length [micron $length] appears twice"
        }
        set keep [expr {[llength $lengths] == 0}]
        foreach wanted $lengths {
            if {abs($wanted - $length) <= 1e-6 * $length} {
                set keep 1
            }
        }
        set stacks [dict create]
        foreach name $values {
            dict set stacks $name {}
        }
        set position 0
        foreach line [lrange $data $start [expr {$start + $block - 1}]] {
            set number [expr {$start + $position + 3}]
            set row [fields $label $number $line $width]
            set vgs [lindex $vgs_axis [expr {$position % [llength $vgs_axis]}]]
            set vds [lindex $vds_axis [expr {($position / [llength $vgs_axis]) % [llength $vds_axis]}]]
            set vsb [lindex $vsb_axis [expr {$position / ([llength $vgs_axis] * [llength $vds_axis])}]]
            if {[lrange $row 0 3] ne [list $length $vgs $vds $vsb]} {
                fail "$label: line $number holds the point [join [lrange $row 0 3] {, }]\
                      where L $length, VGS $vgs, VDS $vds, VSB $vsb belongs"
            }
            if {$keep} {
                foreach name $values value [lrange $row 4 end] {
                    dict lappend stacks $name $value
                }
            }
            incr position
        }
        if {$keep} {
            dict lappend table lengths $length
            dict set table data $length $stacks
        }
    }
    if {[llength [dict get $table lengths]] == 0} {
        fail "$label: none of the lengths [join [lmap l $lengths {micron $l}] {, }] is in the table"
    }
    return $table
}

proc ::cosine::table::where {table} {
    return "[dict get $table device] [dict get $table corner]"
}

# The stored length that matches, or an error naming those there are.
proc ::cosine::table::length_key {table length} {
    if {![string is double -strict $length]} {
        fail "L = $length is not a number"
    }
    foreach candidate [dict get $table lengths] {
        if {abs($candidate - $length) <= 1e-6 * $candidate} {
            return $candidate
        }
    }
    fail "[where $table]: L = [micron $length] is not a characterised length\
          ([join [lmap l [dict get $table lengths] {micron $l}] {, }]); lengths are\
          not interpolated"
}

# Index below the value and the fraction towards the next point. A value
# outside the axis is refused, never clamped.
proc ::cosine::table::bracket {axis value name context} {
    variable slack
    if {![string is double -strict $value]} {
        fail "$context: $name = $value is not a number"
    }
    set low [lindex $axis 0]
    set high [lindex $axis end]
    if {$value < $low - $slack || $value > $high + $slack} {
        off_grid "$context: $name = $value is off the grid ($low to $high)"
    }
    if {[llength $axis] == 1} {
        return [list 0 0.0]
    }
    set index 0
    while {$index < [llength $axis] - 2 && $value > [lindex $axis $index+1]} {
        incr index
    }
    set lower [lindex $axis $index]
    set upper [lindex $axis $index+1]
    set fraction [expr {($value - $lower) / double($upper - $lower)}]
    set fraction [expr {min(1.0, max(0.0, $fraction))}]
    return [list $index $fraction]
}

proc ::cosine::table::options {arguments allowed} {
    if {[llength $arguments] % 2 != 0} {
        fail "options come in pairs: $arguments"
    }
    set result [dict create]
    foreach {option value} $arguments {
        set key [string range $option 1 end]
        if {[string index $option 0] ne "-" || $key ni $allowed} {
            fail "unknown option $option (options: -[join $allowed {, -}])"
        }
        dict set result $key $value
    }
    return $result
}

# Trilinear interpolation of a column over VGS, VDS and VSB at one length.
proc ::cosine::table::point {table column length vgs vds vsb} {
    variable columns
    if {$column ni [lrange $columns 4 end]} {
        fail "unknown column $column (columns: [join [lrange $columns 4 end] {, }])"
    }
    set key [length_key $table $length]
    set context "[where $table] L=[micron $key]"
    set axes [list [dict get $table vgs] [dict get $table vds] [dict get $table vsb]]
    lassign [bracket [lindex $axes 0] $vgs VGS $context] ig tg
    lassign [bracket [lindex $axes 1] $vds VDS $context] id td
    lassign [bracket [lindex $axes 2] $vsb VSB $context] ib tb
    set ng [llength [lindex $axes 0]]
    set nd [llength [lindex $axes 1]]
    set nb [llength [lindex $axes 2]]
    set stack [dict get $table data $key $column]

    set sum 0.0
    foreach {dg wg} [list 0 [expr {1.0 - $tg}] 1 $tg] {
        if {$wg == 0.0 || $ig + $dg >= $ng} {
            continue
        }
        foreach {dd wd} [list 0 [expr {1.0 - $td}] 1 $td] {
            if {$wd == 0.0 || $id + $dd >= $nd} {
                continue
            }
            foreach {db wb} [list 0 [expr {1.0 - $tb}] 1 $tb] {
                if {$wb == 0.0 || $ib + $db >= $nb} {
                    continue
                }
                set index [expr {(($ib + $db) * $nd + $id + $dd) * $ng + $ig + $dg}]
                set sum [expr {$sum + $wg * $wd * $wb * [lindex $stack $index]}]
            }
        }
    }
    return $sum
}

# VGS at which gm/ID takes the given value, on the falling side of its peak.
proc ::cosine::table::vgs {table args} {
    set given [options $args {l gmid vds vsb}]
    foreach key {l gmid vds vsb} {
        if {![dict exists $given $key]} {
            fail "vgs needs -$key"
        }
    }
    dict with given {}
    if {![string is double -strict $gmid]} {
        fail "gm/ID = $gmid is not a number"
    }
    set key [length_key $table $l]
    set axis [dict get $table vgs]
    set curve [lmap point $axis {point $table gm/ID $key $point $vds $vsb}]

    set peak 0
    for {set index 1} {$index < [llength $curve]} {incr index} {
        if {[lindex $curve $index] > [lindex $curve $peak]} {
            set peak $index
        }
    }
    set context "[where $table] L=[micron $key] VDS=$vds VSB=$vsb"
    if {$gmid > [lindex $curve $peak]} {
        off_grid [format "%s: gm/ID = %s is above the largest on the grid (%.4g)" \
                  $context $gmid [lindex $curve $peak]]
    }
    if {$gmid < [lindex $curve end]} {
        off_grid [format "%s: gm/ID = %s is below the least on the grid (%.4g at VGS %s)" \
                  $context $gmid [lindex $curve end] [lindex $axis end]]
    }
    for {set index $peak} {$index < [llength $axis] - 1} {incr index} {
        set upper [lindex $curve $index]
        set lower [lindex $curve $index+1]
        if {$gmid <= $upper && $gmid >= $lower} {
            set fraction [expr {$upper == $lower ? 0.0 : ($upper - $gmid) / ($upper - $lower)}]
            return [expr {[lindex $axis $index]
                          + $fraction * ([lindex $axis $index+1] - [lindex $axis $index])}]
        }
    }
    return [lindex $axis $peak]
}

# A column at (L, VGS or gm/ID, VDS, VSB):
#   lookup $table gm/ID -l 1e-6 -vgs 0.5 -vds 0.6 -vsb 0
#   lookup $table ID/W  -l 1e-6 -gmid 15 -vds 0.6 -vsb 0
proc ::cosine::table::lookup {table column args} {
    set given [options $args {l vgs gmid vds vsb}]
    foreach key {l vds vsb} {
        if {![dict exists $given $key]} {
            fail "lookup needs -$key"
        }
    }
    if {[dict exists $given vgs] == [dict exists $given gmid]} {
        fail "lookup needs one of -vgs and -gmid"
    }
    if {[dict exists $given gmid]} {
        set gate [vgs $table -l [dict get $given l] -gmid [dict get $given gmid] \
                      -vds [dict get $given vds] -vsb [dict get $given vsb]]
    } else {
        set gate [dict get $given vgs]
    }
    return [point $table $column [dict get $given l] $gate \
                [dict get $given vds] [dict get $given vsb]]
}

# ------------------------------------------------------------------------------
# Capacitance against finger count
# ------------------------------------------------------------------------------

proc ::cosine::table::load_fingers {path} {
    variable finger_columns
    lassign [read_file $path capacitance $finger_columns] label header data

    set table [dict create label $label device [dict get $header device] \
                   corner [dict get $header corner] points [dict create]]
    set number 2
    foreach line $data {
        incr number
        lassign [fields $label $number $line [llength $finger_columns]] \
            length count vgs vds vsb cgg cgd cgs cdb
        if {![string is integer -strict $count] || $count < 1} {
            fail "$label: line $number has $count fingers"
        }
        if {[dict exists $table points $length $count $vgs]} {
            fail "$label: line $number repeats L $length, NG $count, VGS $vgs"
        }
        dict set table points $length $count $vgs \
            [dict create Cgg/W $cgg Cgd/W $cgd Cgs/W $cgs Cdb/W $cdb]
        dict set table vds $vds
        dict set table vsb $vsb
    }

    # every length at every finger count and VGS
    set counts {}
    set gates {}
    dict for {length byfinger} [dict get $table points] {
        if {$counts eq {}} {
            set counts [lsort -integer [dict keys $byfinger]]
            set gates [lsort -real [dict keys [dict get $byfinger [lindex $counts 0]]]]
        }
        if {[lsort -integer [dict keys $byfinger]] ne $counts} {
            fail "$label: length [micron $length] lacks a finger count of [join $counts {, }]"
        }
        foreach count $counts {
            if {[lsort -real [dict keys [dict get $byfinger $count]]] ne $gates} {
                fail "$label: length [micron $length] at $count fingers lacks a VGS of\
                      [join $gates {, }]"
            }
        }
    }
    if {[lindex $counts 0] != 1} {
        fail "$label: no single-finger rows"
    }
    dict set table counts $counts
    dict set table gates $gates
    return $table
}

# C/W of a device of ng fingers, linear in 1/ng between finger counts (exact
# for a fringe divided by the count) and linear in VGS between the points.
proc ::cosine::table::capacitance {table column args} {
    variable finger_columns
    if {$column ni [lrange $finger_columns 5 end]} {
        fail "unknown capacitance $column (columns: [join [lrange $finger_columns 5 end] {, }])"
    }
    set given [options $args {l ng vgs}]
    foreach key {l ng vgs} {
        if {![dict exists $given $key]} {
            fail "capacitance needs -$key"
        }
    }
    dict with given {}
    set context "[dict get $table device] [dict get $table corner] fingers"
    set key {}
    foreach candidate [dict keys [dict get $table points]] {
        if {[string is double -strict $l] && abs($candidate - $l) <= 1e-6 * $candidate} {
            set key $candidate
        }
    }
    if {$key eq {}} {
        fail "$context: L = $l is not a characterised length"
    }
    if {![string is double -strict $ng] || $ng < 1} {
        fail "$context: ng = $ng is not a finger count"
    }
    set counts [dict get $table counts]
    set inverse [lmap count $counts {expr {1.0 / $count}}]
    if {$ng > [lindex $counts end]} {
        off_grid "$context: ng = $ng is off the grid (1 to [lindex $counts end] fingers)"
    }
    set reversed [lreverse $inverse]
    lassign [bracket $reversed [expr {1.0 / $ng}] 1/ng $context] fi ff
    lassign [bracket [dict get $table gates] $vgs VGS $context] gi gf
    set counts [lreverse $counts]
    set gates [dict get $table gates]

    set sum 0.0
    foreach {df wf} [list 0 [expr {1.0 - $ff}] 1 $ff] {
        if {$wf == 0.0} {
            continue
        }
        foreach {dg wg} [list 0 [expr {1.0 - $gf}] 1 $gf] {
            if {$wg == 0.0} {
                continue
            }
            set value [dict get $table points $key [lindex $counts $fi+$df] \
                           [lindex $gates $gi+$dg] $column]
            set sum [expr {$sum + $wf * $wg * $value}]
        }
    }
    return $sum
}

# Ratio of C/W at ng fingers to C/W of the single finger of the gm/ID table.
proc ::cosine::table::finger_factor {table column args} {
    set given [options $args {l ng vgs}]
    set many [capacitance $table $column {*}$args]
    set one [capacitance $table $column -l [dict get $given l] -ng 1 -vgs [dict get $given vgs]]
    if {$one == 0.0} {
        fail "[dict get $table device]: single-finger $column is zero"
    }
    return [expr {$many / $one}]
}

# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------

# Pair coefficients of one device: the larger AVT and the larger Abeta over
# the areas of the table, so that a design sized with them is covered by
# either area.
proc ::cosine::table::mismatch {path device} {
    variable pair_columns
    lassign [read_file $path mismatch $pair_columns] label header data

    set avt {}
    set abeta {}
    set number 2
    foreach line $data {
        incr number
        set fields [split $line \t]
        if {[llength $fields] != [llength $pair_columns]} {
            fail "$label: line $number has [llength $fields] fields,\
                  expected [llength $pair_columns]"
        }
        if {[lindex $fields 0] ne $device} {
            continue
        }
        fields $label $number [join [lrange $fields 1 end] \t] [expr {[llength $pair_columns] - 1}]
        lassign [lrange $fields 9 10] a b
        if {$avt eq {} || $a > $avt} {
            set avt $a
        }
        if {$abeta eq {} || $b > $abeta} {
            set abeta $b
        }
    }
    if {$avt eq {}} {
        fail "$label: no pairs of $device"
    }
    return [dict create avt $avt abeta $abeta]
}
