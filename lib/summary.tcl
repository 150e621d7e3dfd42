# ==============================================================================
# summary.tcl          characterisation summary for doc/characterisation.rst
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] limits.tcl]
source [file join [file dirname [file normalize [info script]]] grid.tcl]
source [file join [file dirname [file normalize [info script]]] table.tcl]
source [file join [file dirname [file normalize [info script]]] writer.tcl]

namespace eval ::cosine::summary {
    namespace export write text extremes rst_table

    variable gmid_points {5 10 15 20 25}
    variable operating   {vds 0.6 vsb 0}

    # pair coefficients that the design review worked with (finding 7)
    variable review {sg13_lv_nmos 5.5 sg13_lv_pmos 3.1}
}

proc ::cosine::summary::fail {message} {
    throw {COSINE SUMMARY} $message
}

# ------------------------------------------------------------------------------
# Formatting
# ------------------------------------------------------------------------------

# A simple reStructuredText table. Columns are right-aligned unless the
# alignment list says l for them; the first column is left-aligned.
proc ::cosine::summary::rst_table {headers rows {align {}}} {
    if {$align eq {}} {
        set align [lrepeat [llength $headers] r]
        lset align 0 l
    }
    set widths [lmap header $headers {string length $header}]
    foreach row $rows {
        if {[llength $row] != [llength $headers]} {
            fail "a table row has [llength $row] cells for [llength $headers] columns"
        }
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule [line $headers $widths [lrepeat [llength $headers] l]] $rule]
    foreach row $rows {
        lappend lines [line $row $widths $align]
    }
    lappend lines $rule
    return [join $lines \n]
}

proc ::cosine::summary::line {cells widths align} {
    set parts {}
    foreach cell $cells width $widths side $align {
        if {$side eq "l"} {
            lappend parts [format "%-*s" $width $cell]
        } else {
            lappend parts [format "%*s" $width $cell]
        }
    }
    return [string trimright [join $parts "  "]]
}

# Words filled to lines of 79 characters at most.
proc ::cosine::summary::paragraph {words} {
    set lines {}
    set current {}
    foreach word [regexp -all -inline {\S+} [join $words " "]] {
        if {$current ne {} && [string length "$current $word"] > 79} {
            lappend lines $current
            set current $word
        } elseif {$current eq {}} {
            set current $word
        } else {
            append current " " $word
        }
    }
    if {$current ne {}} {
        lappend lines $current
    }
    return [join $lines \n]
}

proc ::cosine::summary::heading {number title} {
    set text "$number. $title"
    return "$text\n[string repeat = [string length $text]]"
}

proc ::cosine::summary::micron {metres} {
    return [format %.6g [expr {$metres * 1e6}]]
}

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# The slow, cold and low-supply corner and the fast, hot and high-supply one.
proc ::cosine::summary::extremes {corners} {
    set slow {}
    set fast {}
    foreach corner $corners {
        set process [dict get $corner process]
        set key [list [dict get $corner vdd] [dict get $corner temp]]
        if {$process eq "ss" && ($slow eq {} || [lindex $key 0] < [lindex $slow 1 0]
                                  || ([lindex $key 0] == [lindex $slow 1 0]
                                      && [lindex $key 1] < [lindex $slow 1 1]))} {
            set slow [list [dict get $corner name] $key]
        }
        if {$process eq "ff" && ($fast eq {} || [lindex $key 0] > [lindex $fast 1 0]
                                  || ([lindex $key 0] == [lindex $fast 1 0]
                                      && [lindex $key 1] > [lindex $fast 1 1]))} {
            set fast [list [dict get $corner name] $key]
        }
    }
    if {$slow eq {} || $fast eq {}} {
        fail "the limits have no ss or no ff corner to show beside tt"
    }
    return [list [lindex $slow 0] [lindex $fast 0]]
}

# ------------------------------------------------------------------------------
# Sections
# ------------------------------------------------------------------------------

proc ::cosine::summary::grid_section {grid kit_header} {
    lassign [dict get $grid vgs_sweep] gstart gstop gstep
    lassign [dict get $grid vds_sweep] dstart dstop dstep
    set rows [list \
        [list L "[join [dict get $grid lengths_um] {, }] um"] \
        [list VGS [format "%s to %s V in steps of %g mV" $gstart $gstop [expr {$gstep * 1e3}]]] \
        [list VDS [format "%s to %s V in steps of %g mV" $dstart $dstop [expr {$dstep * 1e3}]]] \
        [list VSB "[join [dict get $grid vsb_values] {, }] V"]]
    set columns [list \
        {L        m    {channel length}} \
        {VGS      V    {gate-source voltage}} \
        {VDS      V    {drain-source voltage}} \
        {VSB      V    {reverse bias of the body}} \
        {ID/W     A/m  {drain current per width}} \
        {gm/ID    1/V  {transconductance efficiency}} \
        {gds/ID   1/V  {output conductance over current (lambda)}} \
        {gmb/gm   {}   {body transconductance over gm}} \
        {Cgg/W    F/m  {[cgg] + [cgsol] + [cgdol], the whole gate}} \
        {Cgd/W    F/m  {[cgd] + [cgdol]}} \
        {Cgs/W    F/m  {[cgs] + [cgsol]}} \
        {Cdb/W    F/m  {[cbd] + [cjd], intrinsic and junction}} \
        {fT       Hz   {gm / (2 pi Cgg)}} \
        {VDSsat   V    {[vdss]}}]

    set text [heading 1 Tables]
    append text "\n\n" [paragraph [list \
        "\`\`cosine-gain characterise\`\` sweeps [join [dict get $grid devices] { and }] in ngspice at" \
        "every corner of the specification and writes one gm/ID table per device and" \
        "corner into \`\`build/tables/\`\`. Each device is one finger of" \
        "[dict get $grid finger_um] um. The kit is [dict get $kit_header kit] (change log" \
        "[dict get $kit_header kit_version], model checksum [dict get $kit_header models])." \
        "Voltages are magnitudes, so a PMOS row holds VSG, VSD and VBS. The grid is" \
        "given below."]]
    append text "\n\n" [rst_table {Axis Points} $rows {l l}]
    append text "\n\n" [paragraph [list \
        "The columns are listed below, in SI units. Names in brackets are the PSP" \
        "operating-point values that ngspice reports; \[cgd\] and \[cgs\] alone are the" \
        "intrinsic parts, and the overlaps \[cgdol\] and \[cgsol\] are added to them."]]
    append text "\n\n" [rst_table {Column Unit Definition} \
                           [lmap column $columns {lmap cell $column {expr {$cell eq {} ? {1} : $cell}}}] \
                           {l l l}]
    append text "\n\n" [paragraph [list \
        "Lengths are not interpolated. The lookup package (\`\`lib/table.tcl\`\`)" \
        "interpolates linearly in VGS, VDS and VSB, finds VGS from gm/ID on the" \
        "falling side of its peak, and refuses a point off the grid."]]
    return $text
}

proc ::cosine::summary::timing_section {records} {
    set text [heading 2 {Run time}]
    append text "\n\n" [paragraph [list \
        "A full run builds the gm/ID and capacitance tables of both devices at all" \
        "corners of the limits and the mismatch table. Its wall time on this machine is" \
        "given below for each recorded run, with the number of cores that" \
        "\`\`nproc\`\` gave and the commit that was run."]]
    set rows {}
    foreach record $records {
        lappend rows [list [dict get $record cores] [dict get $record jobs] \
                          [dict get $record runs] "[dict get $record seconds] s" \
                          [dict get $record commit]]
    }
    append text "\n\n" [rst_table {Cores Jobs Runs {Wall time} Commit} $rows]
    return $text
}

proc ::cosine::summary::gmid_section {tables devices lengths corners} {
    variable gmid_points
    variable operating

    set text [heading 3 {Current density and intrinsic gain}]
    append text "\n\n" [paragraph [list \
        "The tables below give ID/W and the intrinsic gain gm/gds at a few values of" \
        "gm/ID, at VDS = [dict get $operating vds] V and VSB = [dict get $operating vsb] V, for the" \
        "typical corner and the two extreme corners ([join [lrange $corners 1 end] { and }])." \
        "A dash marks a gm/ID that the device does not reach on the grid."]]
    foreach device $devices {
        foreach length $lengths {
            append text "\n\n" "$device, L = [micron $length] um:"
            set headers {gm/ID}
            foreach corner $corners {
                lappend headers "ID/W $corner"
            }
            foreach corner $corners {
                lappend headers "gm/gds $corner"
            }
            set rows {}
            foreach gmid $gmid_points {
                set density {}
                set gain {}
                foreach corner $corners {
                    set table [dict get $tables $device $corner]
                    try {
                        set current [::cosine::table::lookup $table ID/W -l $length -gmid $gmid \
                                         -vds [dict get $operating vds] \
                                         -vsb [dict get $operating vsb]]
                    } trap {COSINE TABLE OFFGRID} {} {
                        lappend density --
                        lappend gain --
                        continue
                    }
                    set lambda [::cosine::table::lookup $table gds/ID -l $length -gmid $gmid \
                                    -vds [dict get $operating vds] -vsb [dict get $operating vsb]]
                    lappend density [format %.4g $current]
                    lappend gain [format %.4g [expr {$gmid / $lambda}]]
                }
                lappend rows [list $gmid {*}$density {*}$gain]
            }
            append text "\n\n" [rst_table $headers $rows]
        }
    }
    append text "\n\n" "ID/W is in A/m, which is the same number in uA/um."
    return $text
}

proc ::cosine::summary::finger_section {fingers devices corner grid} {
    set gates [dict get $grid cap_vgs]
    set vgs [lindex $gates [expr {[llength $gates] / 2}]]
    set counts [lrange [dict get $grid fingers] 1 end]

    set text [heading 4 {Capacitance against finger count}]
    append text "\n\n" [paragraph [list \
        "The kit divides the outer fringe by the finger count, so a capacitance per" \
        "width read from the single finger of the gm/ID table is high for a device" \
        "of many fingers. The tables below give C/W at NG fingers of" \
        "[dict get $grid finger_um] um over C/W of one finger, at VGS = $vgs V," \
        "VDS = [dict get $grid cap_vds] V and VSB = [dict get $grid cap_vsb] V at $corner." \
        "The capacitance tables hold every length at" \
        "[join [dict get $grid cap_vgs] {, }] V. Cdb/W drops at the first step and" \
        "then holds, as expected of a drain on the inner diffusions, each shared by" \
        "two fingers."]]
    foreach device $devices {
        set table [dict get $fingers $device]
        set headers {{L (um)}}
        foreach column {Cgd/W Cdb/W} {
            foreach count $counts {
                lappend headers "$column x$count"
            }
        }
        set rows {}
        foreach length [lmap l [dict get $grid lengths_um] {expr {$l * 1e-6}}] {
            set row [list [micron $length]]
            foreach column {Cgd/W Cdb/W} {
                foreach count $counts {
                    lappend row [format %.3f [::cosine::table::finger_factor $table $column \
                                                  -l $length -ng $count -vgs $vgs]]
                }
            }
            lappend rows $row
        }
        append text "\n\n" "$device:" "\n\n" [rst_table $headers $rows]
    }
    return $text
}

proc ::cosine::summary::mismatch_section {path devices grid kit} {
    variable review

    lassign [::cosine::table::read_file $path mismatch $::cosine::table::pair_columns] \
        label header data
    set rows {}
    foreach line $data {
        lassign [split $line \t] device width length count pairs weak strong \
            sigma_vt sigma_beta avt abeta
        lappend rows [list $device "[micron $width]/[micron $length]" $count $pairs \
                          [format %.3f [expr {$sigma_vt * 1e3}]] \
                          [format %.3f [expr {$sigma_beta * 1e2}]] \
                          [format %.2f [expr {$avt * 1e9}]] \
                          [format %.2f [expr {$abeta * 1e8}]]]
    }

    set text [heading 5 {Pair mismatch}]
    append text "\n\n" [paragraph [list \
        "Matched pairs are drawn from the kit's mismatch models with a fixed seed" \
        "([dict get $header seed]) at [dict get $header corner]. Each pair is biased at" \
        "VDS = [dict get $grid pair_vds] V and two gate voltages, one near weak inversion and one in strong" \
        "inversion, and the relative current difference r = dbeta/beta - (gm/ID) dVT" \
        "at the two points gives the threshold and current-factor mismatch of the" \
        "pair. The coefficients are A = sigma sqrt(WL) for the pair." \
        "Their figures are given below."]]
    append text "\n\n" [rst_table {Device {W/L (um)} NG Pairs {sigma dVT (mV)} \
                                       {sigma dbeta (%)} {AVT (mV um)} {Abeta (% um)}} $rows]

    set compare {}
    foreach device $devices {
        set coefficients [::cosine::table::mismatch $path $device]
        set measured [expr {[dict get $coefficients avt] * 1e9}]
        set model [expr {sqrt(2.0) * [kit_delvto $kit $device] * 1e3}]
        set planned [dict get $review $device]
        lappend compare [list $device [format %.2f $measured] [format %.2f $model] $planned \
                             [format %.2f [expr {$measured / $planned}]]]
    }
    append text "\n\n" [paragraph [list \
        "The kit draws the threshold of each device with a sigma of A/sqrt(WL), so" \
        "its mismatch parameters imply sqrt(2) A for a pair. \"Design review of the" \
        "OTRA plan\", finding 7, sized the offset budget with pair coefficients of 5.5 mV um for" \
        "NMOS and 3.1 mV um for PMOS. The lookup package gives the sizer the larger" \
        "coefficient of the two areas, which is compared with both below."]]
    append text "\n\n" [rst_table {Device {AVT used (mV um)} {Kit model (mV um)} \
                                       {Design review (mV um)} {Ratio to review}} $compare]
    return $text
}

# Threshold mismatch parameter of one device in the kit's model file, in
# V um.
proc ::cosine::summary::kit_delvto {kit device} {
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) $kit libs.tech ngspice models sg13g2_moslv_mismatch.lib]
    if {![file isfile $path]} {
        fail "kit $kit has no [file tail $path]"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set name [string map {sg13_ sg13g2_} $device]_delvto_mm
    if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\S+)" $text -> value]
        || ![string is double -strict $value]} {
        fail "[file tail $path] has no $name"
    }
    return $value
}

# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

# Settings: tables (folder), timing (run records), limits, grid.
proc ::cosine::summary::text {settings} {
    set folder [dict get $settings tables]
    set limits [::cosine::limits::load [dict get $settings limits]]
    set grid [::cosine::grid::load [dict get $settings grid]]
    set devices [dict get $grid devices]
    lassign [extremes [::cosine::limits::corners $limits]] slow fast
    set typical [dict get [lindex [::cosine::limits::corners $limits] 0] name]
    set corners [list $typical $slow $fast]

    set all [lmap l [dict get $grid lengths_um] {expr {$l * 1e-6}}]
    set lengths [lsort -unique -real [list [lindex $all 0] \
                     [lindex $all [expr {[llength $all] / 2}]] [lindex $all end]]]

    set tables [dict create]
    foreach device $devices {
        foreach corner $corners {
            dict set tables $device $corner [::cosine::table::load \
                [file join $folder $device.$corner.tsv] $lengths]
        }
    }
    set fingers [dict create]
    foreach device $devices {
        dict set fingers $device [::cosine::table::load_fingers \
                                      [file join $folder $device.$typical.fingers.tsv]]
    }
    set first [dict get $tables [lindex $devices 0] $typical]

    set records {}
    foreach path [dict get $settings timing] {
        lappend records [record $path]
    }
    if {[llength $records] == 0} {
        fail "no run record to give the run time"
    }

    set title "Characterisation of the lv devices"
    set parts [list \
        ".. Generated by \`\`cosine-gain summary\`\` (lib/summary.tcl) from the tables" \
        ".. of \`\`cosine-gain characterise\`\`. Edit the generator, not this file." \
        {} \
        [string repeat = [string length $title]] $title [string repeat = [string length $title]] \
        {} \
        [grid_section $grid [dict get $first header]] {} \
        [timing_section $records] {} \
        [gmid_section $tables $devices $lengths $corners] {} \
        [finger_section $fingers $devices $typical $grid] {} \
        [mismatch_section [file join $folder mismatch.tsv] $devices $grid \
                             [dict get $first header kit]]]
    return "[join $parts \n]\n"
}

proc ::cosine::summary::record {path} {
    set label [file tail $path]
    if {![file isfile $path]} {
        fail "$label: no such run record"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set record [dict create]
    foreach line [split [string trim $text] \n] {
        if {[llength $line] != 2} {
            fail "$label: line \"$line\" is not a key and a value"
        }
        dict set record {*}$line
    }
    foreach key {runs jobs cores commit seconds} {
        if {![dict exists $record $key]} {
            fail "$label: no $key"
        }
    }
    return $record
}

proc ::cosine::summary::write {settings path} {
    ::cosine::writer::write [dict create $path [text $settings]] 0
}
