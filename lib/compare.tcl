# ==============================================================================
# compare.tcl          sizer prediction against schematic simulation
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] table.tcl]
source [file join [file dirname [file normalize [info script]]] writer.tcl]

namespace eval ::cosine::compare {
    namespace export command judge read_prediction find_line parse_line measurements

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corner tt
    variable pdk ihp-sg13g2
    variable benches {dc ac rin offset topgain}
    variable samples 30

    # figure      column          bench     field                 sense
    # Sense turns a figure positive for its ratio: - for a gain error that
    # must read low, sign for one whose sign the prediction gives. A sense
    # or side that differs then fails as a value that is not positive.
    variable figures {
        Ro          ro              dc        rm_db                 +
        Cp          cp              dc        cp                    +
        fo          fo              dc        rm_fo                 +
        bw_gain1    bw_gain1        ac        bw_gain1              +
        bw_gain10   bw_gain10       ac        bw_gain10             +
        rin_inp     rin_inp         rin       rin_inp               +
        rin_inn     rin_inn         rin       rin_inn               +
        vos_sys     vos_sys         offset    vos                   sign
        vos_worst   vos_worst       mismatch  vos                   +
        ioff_sigma  offset_sigma    sigma     ioffset               +
        top_error   topgain_err_db  topgain   gain_err_centred_db   -
    }

    variable limit [expr {sqrt(2.0)}]
}

proc ::cosine::compare::fail {message} {
    throw {COSINE COMPARE} $message
}

proc ::cosine::compare::usage {message} {
    throw {COSINE USAGE} $message
}

# Plain decimal numbers only, so nan, inf and hexadecimal are refused.
proc ::cosine::compare::number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# path relative to the repository root where it lies inside it
proc ::cosine::compare::shown {path} {
    variable root
    set path [file normalize $path]
    set parts [file split $path]
    set base [file split $root]
    if {[lrange $parts 0 [llength $base]-1] eq $base && [llength $parts] > [llength $base]} {
        return [file join {*}[lrange $parts [llength $base] end]]
    }
    return $path
}

proc ::cosine::compare::columns {} {
    variable figures
    set names {}
    foreach {figure column bench field sense} $figures {
        lappend names $column
    }
    return $names
}

# Multiplier of a figure's sense for a predicted value.
proc ::cosine::compare::factor {sense predicted} {
    switch -exact -- $sense {
        +    {return 1.0}
        -    {return -1.0}
        sign {return [expr {$predicted < 0 ? -1.0 : 1.0}]}
    }
    fail "sense \"$sense\" is not +, - or sign"
}

# ------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------

# A value that is not positive has no meaningful ratio and always fails,
# with an empty ratio.
proc ::cosine::compare::judge {predicted measured} {
    variable limit
    foreach value [list $predicted $measured] {
        if {![number $value]} {
            fail "judge: \"$value\" is not a number"
        }
    }
    if {$predicted <= 0 || $measured <= 0} {
        return [dict create ratio {} verdict FAIL]
    }

    set ratio [expr {double($predicted) / $measured}]
    if {$ratio >= 1.0 / $limit && $ratio <= $limit} {
        set verdict PASS
    } else {
        set verdict FAIL
    }
    return [dict create ratio $ratio verdict $verdict]
}

# ------------------------------------------------------------------------------
# Prediction
# ------------------------------------------------------------------------------

# Values of the needed columns in the tt row, by column name.
proc ::cosine::compare::read_prediction {path} {
    variable corner
    set label [file tail $path]

    # The default path is named in full, since the file is usually not given.
    if {![file isfile $path]} {
        fail "$label: no such prediction file ([shown $path])"
    }
    lassign [::cosine::table::read_text $path cosine-gain-size prediction] label header lines

    # column names
    if {[llength $lines] < 2} {
        fail "$label: no column names"
    }
    set names [split [lindex $lines 1] \t]
    if {[lindex $names 0] ne "corner"} {
        fail "$label: first column is \"[lindex $names 0]\", expected corner"
    }
    foreach name $names {
        if {[llength [lsearch -all -exact $names $name]] > 1} {
            fail "$label: column $name appears twice"
        }
    }
    foreach name [columns] {
        if {$name ni $names} {
            fail "$label: no column $name"
        }
    }

    # rows
    set rows [lrange $lines 2 end]
    if {[llength $rows] == 0} {
        fail "$label: header only, no rows"
    }
    set width [llength $names]
    set found {}
    set number 2
    foreach line $rows {
        incr number
        set fields [split $line \t]
        if {[llength $fields] != $width} {
            fail "$label: line $number has [llength $fields] fields, expected $width"
        }
        if {[lindex $fields 0] ne $corner} {
            continue
        }
        if {$found ne {}} {
            fail "$label: $corner appears twice, on lines [lindex $found 0] and $number"
        }
        set found [list $number $fields]
    }
    if {$found eq {}} {
        fail "$label: no $corner row"
    }

    # values, each on the side that its sense expects
    variable figures
    lassign $found number fields
    set values [dict create]
    foreach {figure name bench field sense} $figures {
        set value [lindex $fields [lsearch -exact $names $name]]
        if {![number $value]} {
            fail "$label: $name on line $number is \"$value\", not a number"
        }
        if {[factor $sense $value] * $value <= 0} {
            set side [expr {$sense eq "-" ? "negative" : $sense eq "+" ? "positive" : "non-zero"}]
            fail "$label: $name on line $number is $value, not $side"
        }
        dict set values $name $value
    }
    return $values
}

# ------------------------------------------------------------------------------
# Simulation output
# ------------------------------------------------------------------------------

# The one "BENCH tt:" line of a signoff sim output, or "BENCH tt mismatch:".
proc ::cosine::compare::find_line {bench output {where {}}} {
    variable corner
    if {$where eq {}} {
        set where $corner
    }
    set prefix "$bench $where: "
    set found {}
    foreach line [split $output \n] {
        if {[string equal -length [string length $prefix] $prefix $line]} {
            lappend found [string trimright $line]
        }
    }
    if {[llength $found] == 0} {
        fail "$bench: signoff sim printed no \"$bench $where:\" line"
    }
    if {[llength $found] > 1} {
        fail "$bench: signoff sim printed [llength $found] \"$bench $where:\" lines, expected one"
    }
    return [lindex $found 0]
}

# Fields of a line that starts with "BENCH WHERE: ", split at its commas.
proc ::cosine::compare::fields {bench line where} {
    set prefix "$bench $where: "
    if {![string equal -length [string length $prefix] $prefix $line]} {
        fail "$bench: line \"$line\" does not start with \"$prefix\""
    }
    set rest [string trim [string range $line [string length $prefix] end]]
    if {$rest eq {}} {
        fail "$bench: the $bench $where line holds no figure"
    }
    return [lmap field [split $rest ,] {string trim $field}]
}

# Figures of a line such as "dc tt: rm_db=127.48, rm_fo=1.5375e+05", at the
# comparison's corner unless another is named.
proc ::cosine::compare::parse_line {bench line {where {}}} {
    variable corner
    if {$where eq {}} {
        set where $corner
    }
    set figures [dict create]
    foreach field [fields $bench $line $where] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $field -> name value]
            || ![number $value]} {
            fail "$bench: field \"$field\" of the $bench $where line is not name=number"
        }
        if {[dict exists $figures $name]} {
            fail "$bench: figure $name appears twice on the $bench $where line"
        }
        dict set figures $name $value
    }
    return $figures
}

# Sigma of every figure of a mismatch line such as
# "offset tt mismatch: ioffset=-1.5e-08..9.9e-07(sigma 2.5e-07), vos=...".
proc ::cosine::compare::parse_mismatch {bench line} {
    variable corner
    set sigmas [dict create]
    foreach field [fields $bench $line "$corner mismatch"] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)\.\.(\S+)\(sigma (\S+)\)$} $field \
                  -> name low high sigma]
            || ![number $low] || ![number $high] || ![number $sigma]} {
            fail "$bench: field \"$field\" of the $bench $corner mismatch line is not\
                  name=low..high(sigma value)"
        }
        if {[dict exists $sigmas $name]} {
            fail "$bench: figure $name appears twice on the $bench $corner mismatch line"
        }
        dict set sigmas $name $sigma
    }
    return $sigmas
}

# Measured value of every figure, from the parsed lines of each bench.
# Ro comes back from the dB value of the dc bench. A mismatch figure is the
# statistic of its row, |nominal| + 3 sigma, from the nominal run of its
# bench and the sigma of the mismatch run; a sigma figure is that sigma.
proc ::cosine::compare::measurements {lines} {
    variable figures
    variable corner
    set values [dict create]
    foreach {figure column bench field sense} $figures {
        set source [expr {$bench in {mismatch sigma} ? "offset" : $bench}]
        set kind [expr {$bench eq "sigma" ? "mismatch" : $bench}]
        if {![dict exists $lines $kind]} {
            fail "$source: no $source $corner $kind line, so $figure is missing"
        }
        set parsed [dict get $lines $kind]
        if {![dict exists $parsed $field]} {
            fail "$source: figure $field is missing from the $source $corner line, so $figure cannot be compared"
        }
        set value [dict get $parsed $field]
        if {$figure eq "Ro"} {
            set value [expr {10.0 ** ($value / 20.0)}]
        }
        if {$bench eq "mismatch"} {
            if {![dict exists $lines offset $field]} {
                fail "offset: figure $field is missing from the offset $corner line, so $figure cannot be compared"
            }
            set value [expr {abs([dict get $lines offset $field]) + 3.0 * $value}]
        }
        dict set values $figure $value
    }
    return $values
}

# ------------------------------------------------------------------------------
# Running signoff
# ------------------------------------------------------------------------------

# The line that best explains a failed run: an error, a missed row or the
# bench line. The closing line is the last resort, as it only names the
# run folder.
proc ::cosine::compare::reason {bench output} {
    variable corner
    set lines [split [string trim $output] \n]
    foreach pattern [list {^SIGNOFF ERROR} {^row \S+, missed} "^$bench $corner: "] {
        set index [lsearch -regexp $lines $pattern]
        if {$index >= 0} {
            return [lindex $lines $index]
        }
    }
    return [lindex $lines end]
}

# Exit status and output of "signoff sim ARGUMENTS" run from the project's
# root. A missing signoff or a run that did not start fails; the caller
# judges the exit status.
proc ::cosine::compare::signoff_sim {label arguments} {
    variable root
    variable pdk

    if {[auto_execok signoff] eq {}} {
        fail "$label: signoff is not on PATH"
    }
    set origin [pwd]
    cd $root
    try {
        set status [catch {exec env PDK=$pdk signoff sim {*}$arguments 2>@1} output options]
    } finally {
        cd $origin
    }
    if {!$status} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    set output [string trimright [regsub {\n?child process exited abnormally$} $output {}]]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        fail "$label: signoff sim did not run: $output"
    }
    return [list [lindex $code 2] $output]
}

# The nominal run of a bench, or with samples its mismatch run.
proc ::cosine::compare::simulate {config bench {samples 0}} {
    variable corner

    lassign [signoff_sim $bench [list $config $bench --schematic --corner $corner \
                                     --samples $samples]] status output
    if {$status != 0} {
        fail "$bench: signoff sim exited $status: [reason $bench $output]"
    }
    if {$samples > 0} {
        return [parse_mismatch $bench [find_line $bench $output "$corner mismatch"]]
    }
    return [parse_line $bench [find_line $bench $output]]
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

# Rows of figure, predicted, measured, ratio and verdict.
proc ::cosine::compare::table {prediction measured} {
    variable figures
    set rows {}
    foreach {figure column bench field sense} $figures {
        set predicted [dict get $prediction $column]
        set value [dict get $measured $figure]
        set factor [factor $sense $predicted]
        set result [judge [expr {$factor * $predicted}] [expr {$factor * $value}]]
        set ratio [dict get $result ratio]
        if {$ratio ne {}} {
            set ratio [format %.4g $ratio]
        } else {
            set ratio -
        }
        lappend rows [list $figure [format %.5g $predicted] [format %.5g $value] \
                          $ratio [dict get $result verdict]]
    }
    return $rows
}

proc ::cosine::compare::print {rows} {
    set all [linsert $rows 0 {figure predicted measured ratio verdict}]
    set widths {0 0 0 0 0}
    foreach row $all {
        set i 0
        foreach cell $row {
            lset widths $i [expr {max([lindex $widths $i], [string length $cell])}]
            incr i
        }
    }
    foreach row $all {
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format %-*s $width $cell]
        }
        puts [string trimright [join $cells "  "]]
    }
}

# Written through the writer's all-or-nothing write, so an interrupted
# write leaves no table.
proc ::cosine::compare::save {rows path} {
    variable corner
    set lines [list "# generator=cosine-gain-compare table=compare corner=$corner limit=sqrt2" \
                   [join {figure predicted measured ratio verdict} \t]]
    foreach row $rows {
        lappend lines [join $row \t]
    }
    ::cosine::writer::write [dict create $path "[join $lines \n]\n"] 0
}

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

proc ::cosine::compare::command {arguments} {
    variable root
    variable benches
    variable samples

    set prediction [file join $root design otra prediction.tsv]
    set config     [file join $root signoff otra.toml]
    set out        [file join $root build otra compare.tsv]
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        if {[llength $arguments] == 0} {
            usage "option $option needs a value"
        }
        set arguments [lassign $arguments value]
        switch -exact -- $option {
            --prediction {set prediction $value}
            --config     {set config $value}
            --out        {set out $value}
            default      {usage "unknown option $option"}
        }
    }
    set prediction [file normalize $prediction]
    set config     [file normalize $config]
    set out        [file normalize $out]

    # A table from an earlier run is removed first, so a run that fails
    # part way leaves no table to be mistaken for its result.
    file delete $out
    if {![file isfile $config]} {
        fail "[file tail $config]: no such signoff configuration ([shown $config])"
    }
    set predicted [read_prediction $prediction]

    # measurement
    set lines [dict create]
    foreach bench $benches {
        dict set lines $bench [simulate $config $bench]
    }
    dict set lines mismatch [simulate $config offset $samples]
    set measured [measurements $lines]

    # verdict
    set rows [table $predicted $measured]
    print $rows
    set total [llength $rows]
    set missed [lmap row $rows {
        if {[lindex $row end] eq "PASS"} continue
        lindex $row 0
    }]
    puts "compare: [expr {$total - [llength $missed]}] of $total figures within sqrt(2)"
    save $rows $out

    if {[llength $missed] > 0} {
        throw {COSINE COMPARE MISS} "outside sqrt(2) of the simulation: [join $missed {, }]"
    }
}
