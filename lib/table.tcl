# ==============================================================================
# table.tcl            device and passive table lookup
# ==============================================================================

namespace eval ::cosine::table {
    namespace export load lookup vgs load_fingers capacitance finger_factor mismatch \
        load_passives resistance capacitor passive_fit

    variable columns {
        L VGS VDS VSB ID/W gm/ID gds/ID gmb/gm Cgg/W Cgd/W Cgs/W Cdb/W fT VDSsat
    }
    variable finger_columns {L NG VGS VDS VSB Cgg/W Cgd/W Cgs/W Cdb/W}
    variable pair_columns {
        device W L NG pairs VGS_weak VGS_strong sigma_dVT sigma_dbeta AVT Abeta
    }
    variable passive_columns {corner device W L value}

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

# Header fields and lines of a generated table: the first line is a # header
# of key=value fields naming the generator and the table kind. The sizer's
# prediction shares this form.
proc ::cosine::table::read_text {path generator kind} {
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
    foreach field [split [string range $first 2 end] " "] {
        if {$field eq {}} {
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_.]*)=(\S+)$} $field -> key value]} {
            fail "$label: header field \"$field\" is not key=value"
        }
        dict set header $key $value
    }
    if {![dict exists $header generator]} {
        fail "$label: header has no generator, expected generator=$generator"
    }
    if {[dict get $header generator] ne $generator} {
        fail "$label: header has generator=[dict get $header generator],\
              expected generator=$generator"
    }
    if {![dict exists $header table] || [dict get $header table] ne $kind} {
        fail "$label: not a $kind table (expected table=$kind)"
    }
    return [list $label $header $lines]
}

# Header fields, column names and data lines of a table file.
proc ::cosine::table::read_file {path kind names} {
    lassign [read_text $path cosine-gain-characterise $kind] label header lines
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

# ------------------------------------------------------------------------------
# Passives
# ------------------------------------------------------------------------------

# Every corner that the header lists must hold rows of rppd and cap_cmim, and
# both are fitted as they are read, so that a table that cannot be fitted is
# refused at once.
proc ::cosine::table::load_passives {path} {
    variable passive_columns
    lassign [read_file $path passives $passive_columns] label header data
    if {![dict exists $header corners]} {
        fail "$label: header has no corners"
    }
    set names [split [dict get $header corners] ,]

    # rows by corner and device
    set rows [dict create]
    set number 2
    foreach line $data {
        incr number
        set fields [split $line \t]
        if {[llength $fields] != [llength $passive_columns]} {
            fail "$label: line $number has [llength $fields] fields,\
                  expected [llength $passive_columns]"
        }
        lassign $fields corner device
        if {$corner ni $names} {
            fail "$label: line $number is at corner $corner, which the header does not list"
        }
        if {$device ni {rppd cap_cmim}} {
            fail "$label: line $number holds device $device, not rppd or cap_cmim"
        }
        lassign [fields $label $number [join [lrange $fields 2 end] \t] 3] width length value
        foreach name {width length value} {
            if {!([set $name] > 0)} {
                fail "$label: line $number has $name [set $name], not above zero"
            }
        }
        set key [list $corner $device]
        if {[dict exists $rows $key]} {
            foreach row [dict get $rows $key] {
                lassign $row other_width other_length
                if {abs($other_width - $width) <= 1e-6 * $width
                    && abs($other_length - $length) <= 1e-6 * $length} {
                    fail "$label: line $number repeats $device [micron $width] x\
                          [micron $length] at $corner"
                }
            }
        }
        dict lappend rows $key [list $width $length $value]
    }

    set table [dict create label $label header $header corners [dict create]]
    foreach corner $names {
        foreach device {rppd cap_cmim} {
            if {![dict exists $rows [list $corner $device]]} {
                fail "$label: corner $corner has no $device rows"
            }
        }
        dict set table corners $corner [dict create \
            rppd     [resistor_fit "$label: rppd $corner" [dict get $rows [list $corner rppd]]] \
            cap_cmim [capacitor_fit "$label: cap_cmim $corner" \
                          [dict get $rows [list $corner cap_cmim]]]]
    }
    return $table
}

# R = Rsh L / W + Rend at each width. A width with two lengths or more gets
# the least-squares line through them, which is exact for two. A width with a
# single length takes the end resistance of the narrowest fitted width scaled
# by 1/W, as the kit scales its head resistance, and its own Rsh through its
# point. Lengths are accepted from the shortest to the longest in the table.
proc ::cosine::table::resistor_fit {context rows} {
    set groups [dict create]
    foreach row $rows {
        lassign $row width length value
        set key $width
        foreach candidate [dict keys $groups] {
            if {abs($candidate - $width) <= 1e-6 * $candidate} {
                set key $candidate
            }
        }
        dict lappend groups $key [list $length $value]
    }

    # lines through widths of two lengths or more
    set widths [dict create]
    set reference {}
    foreach width [lsort -real [dict keys $groups]] {
        set points [dict get $groups $width]
        set count [llength $points]
        if {$count < 2} {
            continue
        }
        set sx 0.0
        set sy 0.0
        set sxx 0.0
        set sxy 0.0
        foreach point $points {
            lassign $point length value
            set sx [expr {$sx + $length}]
            set sy [expr {$sy + $value}]
            set sxx [expr {$sxx + $length * $length}]
            set sxy [expr {$sxy + $length * $value}]
        }
        set slope [expr {($count * $sxy - $sx * $sy) / ($count * $sxx - $sx * $sx)}]
        set rend [expr {($sy - $slope * $sx) / $count}]
        if {!($slope > 0)} {
            fail "$context: the resistance at W = [micron $width] does not rise with L"
        }
        dict set widths $width [dict create rsh [expr {$slope * $width}] rend $rend]
        if {$reference eq {}} {
            set reference $width
        }
    }
    if {$reference eq {}} {
        fail "$context: no width has two lengths, so Rsh and Rend cannot be fitted"
    }

    # widths of a single length
    set contact [expr {[dict get $widths $reference rend] * $reference}]
    dict for {width points} $groups {
        if {[llength $points] != 1} {
            continue
        }
        lassign [lindex $points 0] length value
        set rend [expr {$contact / $width}]
        set rsh [expr {($value - $rend) * $width / $length}]
        if {!($rsh > 0)} {
            fail "$context: the row at W = [micron $width] lies below the end resistance"
        }
        dict set widths $width [dict create rsh $rsh rend $rend]
    }

    set lengths [lsort -real [lmap row $rows {lindex $row 1}]]
    return [dict create widths $widths shortest [lindex $lengths 0] longest [lindex $lengths end]]
}

# C = Ca W L + Cf 2 (W + L), fitted by least squares in relative error. Every
# row must lie within 0.1 % of the fit, and sides are accepted from the
# smallest to the largest in the table.
proc ::cosine::table::capacitor_fit {context rows} {
    set a11 0.0
    set a12 0.0
    set a22 0.0
    set b1 0.0
    set b2 0.0
    foreach row $rows {
        lassign $row width length value
        set area [expr {$width * $length / $value}]
        set edge [expr {2.0 * ($width + $length) / $value}]
        set a11 [expr {$a11 + $area * $area}]
        set a12 [expr {$a12 + $area * $edge}]
        set a22 [expr {$a22 + $edge * $edge}]
        set b1 [expr {$b1 + $area}]
        set b2 [expr {$b2 + $edge}]
    }
    set determinant [expr {$a11 * $a22 - $a12 * $a12}]
    if {!($determinant > 1e-9 * $a11 * $a22)} {
        fail "$context: area and perimeter cannot be told apart, two shapes of\
              different aspect or size are needed"
    }
    set ca [expr {($b1 * $a22 - $b2 * $a12) / $determinant}]
    set cf [expr {($a11 * $b2 - $a12 * $b1) / $determinant}]

    foreach row $rows {
        lassign $row width length value
        set fitted [expr {$ca * $width * $length + $cf * 2.0 * ($width + $length)}]
        if {abs($fitted - $value) > 1e-3 * $value} {
            fail [format "%s: %s x %s holds %.6g F, the area and perimeter fit gives %.6g F" \
                      $context [micron $width] [micron $length] $value $fitted]
        }
    }

    set sides [lsort -real [concat {*}[lmap row $rows {lrange $row 0 1}]]]
    return [dict create ca $ca cf $cf smallest [lindex $sides 0] largest [lindex $sides end]]
}

proc ::cosine::table::passive_corner {table corner} {
    if {![dict exists $table corners $corner]} {
        fail "[dict get $table label]: unknown corner $corner\
              (corners: [join [dict keys [dict get $table corners]] {, }])"
    }
    return [dict get $table corners $corner]
}

proc ::cosine::table::passive_options {name arguments} {
    set given [options $arguments {corner w l}]
    foreach key {corner w l} {
        if {![dict exists $given $key]} {
            fail "$name needs -$key"
        }
    }
    foreach key {w l} {
        if {![string is double -strict [dict get $given $key]]} {
            fail "$name: [string toupper $key] = [dict get $given $key] is not a number"
        }
    }
    return $given
}

# Fitted values of one corner: rppd widths with rsh (ohm) and rend (ohm),
# cap_cmim ca (F/m2) and cf (F/m), and the accepted ranges.
proc ::cosine::table::passive_fit {table args} {
    set given [options $args {corner}]
    if {![dict exists $given corner]} {
        fail "passive_fit needs -corner"
    }
    return [passive_corner $table [dict get $given corner]]
}

# Resistance of rppd in ohm, W and L in metres:
#   resistance $table -corner tt -w 1e-6 -l 90e-6
proc ::cosine::table::resistance {table args} {
    set given [passive_options resistance $args]
    dict with given {}
    set fit [dict get [passive_corner $table $corner] rppd]
    set context "rppd $corner"

    set key {}
    dict for {width values} [dict get $fit widths] {
        if {abs($width - $w) <= 1e-6 * $width} {
            set key $width
        }
    }
    if {$key eq {}} {
        off_grid "$context: W = [micron $w] is not a characterised width\
                  ([join [lmap width [lsort -real [dict keys [dict get $fit widths]]] {micron $width}] {, }]);\
                  widths are not interpolated"
    }
    dict with fit {}
    if {$l < $shortest * (1.0 - 1e-6) || $l > $longest * (1.0 + 1e-6)} {
        off_grid "$context: L = [micron $l] is outside the characterised lengths\
                  ([micron $shortest] to [micron $longest])"
    }
    dict with widths $key {}
    return [expr {$rsh * $l / $key + $rend}]
}

# Capacitance of cap_cmim in farad, W and L in metres:
#   capacitor $table -corner tt -w 10e-6 -l 10e-6
proc ::cosine::table::capacitor {table args} {
    set given [passive_options capacitor $args]
    dict with given {}
    set fit [dict get [passive_corner $table $corner] cap_cmim]
    dict with fit {}
    foreach name {w l} {
        set side [set $name]
        if {$side < $smallest * (1.0 - 1e-6) || $side > $largest * (1.0 + 1e-6)} {
            off_grid "cap_cmim $corner: [string toupper $name] = [micron $side] is outside the\
                      characterised sides ([micron $smallest] to [micron $largest])"
        }
    }
    return [expr {$ca * $w * $l + $cf * 2.0 * ($w + $l)}]
}
