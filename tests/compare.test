# ==============================================================================
# compare.test         sizer prediction against schematic simulation
# ==============================================================================

source [file join $root lib compare.tcl]

namespace eval ::cosine::test {
    # canned output of signoff sim at tt, from the hand-sized schematic
    variable compare_lines {
        dc  "dc tt: rm_db=127.48, rm_fo=1.5375e+05, cp=4.3738e-13, idd=0.00029621"
        ac  "ac tt: gain_gain1=0.9825, bw_gain1=2.4054e+07, peaking_gain1=0, gain_gain10=9.5492, bw_gain10=1.6222e+07, peaking_gain10=0, bw_ratio=1.4828"
        rin "rin tt: rin_inp=823.85, rin_inn=1265.2, rin_1mhz=1265.2"
        offset "offset tt: ioffset=4.8676e-07, vos=0.0015837"
        topgain "topgain tt: ideal_db=36.124, gain_err_db=-1.4927, gain_err_centred_db=-1.6488, out_offset=0.072878"
    }

    # the mismatch run of the offset bench
    variable compare_mismatch "offset tt mismatch: ioffset=-1.5242e-08..9.8952e-07(sigma 2.5e-07), vos=0.001029..0.0023193(sigma 0.000312)"

    # a prediction within sqrt(2) of every canned figure
    variable compare_columns {
        corner        tt
        ro            2.0e6
        cp            5.0e-13
        fo            1.4e5
        bw_gain1      2.2e7
        bw_gain10     1.5e7
        rin_inp       700
        rin_inn       1100
        bw_ratio      1.47
        idd           3.1e-4
        offset_sigma  2.8e-7
        rm_textbook   1.9e6
        vos_sys       1.56e-3
        vos_worst     2.76e-3
        topgain_err_db -1.647
    }

    variable compare_figures [list Ro Cp fo bw_gain1 bw_gain10 rin_inp rin_inn vos_sys vos_worst \
                                  ioff_sigma top_error]
    variable compare_header "# generator=cosine-gain-size table=prediction kit=ihp-sg13g2"
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# Prediction file with the tt row changed by the given columns, followed by
# any extra lines.
proc ::cosine::test::compare_prediction {{changes {}} {extra {}} {header {}}} {
    variable compare_columns
    variable compare_header
    if {$header eq {}} {
        set header $compare_header
    }
    set row [dict merge $compare_columns $changes]
    set ff [dict merge $row {corner ff}]
    set lines [list $header [join [dict keys $row] \t] \
                   [join [dict values $ff] \t] [join [dict values $row] \t] {*}$extra]
    set path [file join [folder] prediction.tsv]
    write $path "[join $lines \n]\n"
    return $path
}

# Error message of a script that must throw a COSINE error matching pattern.
proc ::cosine::test::compare_error {script pattern} {
    if {![catch {uplevel 1 $script} message options]} {
        error "no error, returned \"$message\""
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "COSINE"} {
        error "error code $code, not COSINE: $message"
    }
    if {![string match $pattern $message]} {
        error "message does not match $pattern: $message"
    }
    return $message
}

# Folder holding the stand-in signoff, with lines and exit statuses by bench.
proc ::cosine::test::compare_stand_in {{changes {}} {statuses {}}} {
    variable cases
    variable compare_lines
    variable compare_mismatch
    set bin [folder]
    file copy [file join $cases fake_signoff.sh] [file join $bin signoff]
    file attributes [file join $bin signoff] -permissions 0755
    set lines [dict merge $compare_lines [list offset "[dict get $compare_lines offset]\n$compare_mismatch"]]
    dict for {bench line} [dict merge $lines $changes] {
        write [file join $bin $bench.out] [join [list $line \
            "row $bench, met on the schematic: canned at tt" \
            "Not a sign-off. Schematic of otra; runs in build/signoff/otra.sim.$bench/spec" \
            {}] \n]
    }
    dict for {bench status} $statuses {
        write [file join $bin $bench.status] $status\n
    }
    return $bin
}

# Script run with the given folder at the head of PATH.
proc ::cosine::test::compare_on_path {bin script} {
    set path $::env(PATH)
    set ::env(PATH) "$bin:$path"
    try {
        return [uplevel 1 $script]
    } finally {
        set ::env(PATH) $path
    }
}

# Table rows of the printed output, by figure.
proc ::cosine::test::compare_rows {stdout} {
    set rows [dict create]
    foreach line [split $stdout \n] {
        if {[llength $line] == 5 && [lindex $line 0] ne "figure"} {
            dict set rows [lindex $line 0] [lrange $line 1 end]
        }
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------

case compare.judge.equal {
    set result [::cosine::compare::judge 4.3738e-13 4.3738e-13]
    near  ratio [dict get $result ratio] 1.0 1e-12
    expect {[dict get $result verdict] eq "PASS"} "equal values: $result"
}

case compare.judge.just_inside {
    foreach ratio [list 1.41 [expr {1.0 / 1.41}]] {
        set result [::cosine::compare::judge [expr {$ratio * 2.5e6}] 2.5e6]
        near ratio [dict get $result ratio] $ratio 1e-9
        expect {[dict get $result verdict] eq "PASS"} "ratio $ratio: $result"
    }
}

case compare.judge.just_outside {
    foreach ratio [list 1.42 [expr {1.0 / 1.42}]] {
        set result [::cosine::compare::judge [expr {$ratio * 2.5e6}] 2.5e6]
        near ratio [dict get $result ratio] $ratio 1e-9
        expect {[dict get $result verdict] eq "FAIL"} "ratio $ratio: $result"
    }
}

case compare.judge.factor_two {
    foreach {predicted measured} {2e7 1e7 1e7 2e7} {
        set result [::cosine::compare::judge $predicted $measured]
        expect {[dict get $result verdict] eq "FAIL"} "$predicted against $measured: $result"
    }
}

case compare.judge.two_pi {
    set pi [expr {acos(-1.0)}]
    foreach {predicted measured} [list [expr {2 * $pi * 4.3738e-13}] 4.3738e-13 \
                                       4.3738e-13 [expr {2 * $pi * 4.3738e-13}]] {
        set result [::cosine::compare::judge $predicted $measured]
        expect {[dict get $result verdict] eq "FAIL"} "$predicted against $measured: $result"
    }
}

case compare.judge.not_positive {
    foreach {predicted measured} {0 1e6 1e6 0 -1e6 1e6 1e6 -1e6 -1e6 -1e6} {
        set result [::cosine::compare::judge $predicted $measured]
        expect {[dict get $result verdict] eq "FAIL"} "$predicted against $measured: $result"
        expect {[dict get $result ratio] eq {}} "$predicted against $measured has a ratio"
    }
}

case compare.judge.not_a_number {
    compare_error {::cosine::compare::judge nan 1e6} *nan*
    compare_error {::cosine::compare::judge 1e6 abc} *abc*
}

# ------------------------------------------------------------------------------
# Simulation output
# ------------------------------------------------------------------------------

case compare.parse.good_line {
    variable compare_lines
    set figures [::cosine::compare::parse_line dc [dict get $compare_lines dc]]
    expect {[dict keys $figures] eq {rm_db rm_fo cp idd}} "figures [dict keys $figures]"
    near rm_db [dict get $figures rm_db] 127.48 1e-12
    near rm_fo [dict get $figures rm_fo] 1.5375e5 1e-12
    near cp    [dict get $figures cp] 4.3738e-13 1e-12

    set figures [::cosine::compare::parse_line ac [dict get $compare_lines ac]]
    expect {[dict size $figures] == 7} "ac figures [dict keys $figures]"
    near bw_gain10 [dict get $figures bw_gain10] 1.6222e7 1e-12
}

case compare.parse.not_a_number {
    foreach field {rm_fo=none rm_fo=nan rm_fo=1.5e+05x rm_fo rm_fo=} {
        set line "dc tt: rm_db=127.48, $field, cp=4.3738e-13"
        compare_error [list ::cosine::compare::parse_line dc $line] "dc: *$field*"
    }
    compare_error {::cosine::compare::parse_line dc \
                       "dc tt: no line 'name = number' was printed"} "dc: *"
    compare_error {::cosine::compare::parse_line dc "ac tt: bw_gain1=2e7"} "dc: *"
}

case compare.parse.missing_figure {
    variable compare_lines
    set lines [dict create]
    dict for {bench line} $compare_lines {
        dict set lines $bench [::cosine::compare::parse_line $bench $line]
    }
    dict set lines dc [::cosine::compare::parse_line dc \
                           "dc tt: rm_db=127.48, rm_fo=1.5375e+05, idd=0.00029621"]
    compare_error {::cosine::compare::measurements $lines} "dc: *cp*"
}

# Ro is 10^(127.48/20) ohm. vos_worst is |1.5837 mV| + 3 x 0.312 mV, and
# ioff_sigma the sigma of ioffset in the mismatch line.
case compare.parse.measurements {
    variable compare_lines
    variable compare_mismatch
    variable compare_figures
    set lines [dict create]
    dict for {bench line} $compare_lines {
        dict set lines $bench [::cosine::compare::parse_line $bench $line]
    }
    dict set lines mismatch [::cosine::compare::parse_mismatch offset $compare_mismatch]
    set values [::cosine::compare::measurements $lines]
    expect {[dict keys $values] eq $compare_figures} "figures [dict keys $values]"
    near Ro        [dict get $values Ro] 2.36593e6 1e-5
    near fo        [dict get $values fo] 1.5375e5 1e-12
    near rin_inn   [dict get $values rin_inn] 1265.2 1e-12
    near vos_sys   [dict get $values vos_sys] 1.5837e-3 1e-12
    near vos_worst [dict get $values vos_worst] 2.5197e-3 1e-9
    near top_error [dict get $values top_error] -1.6488 1e-12
    near ioff_sigma [dict get $values ioff_sigma] 2.5e-7 1e-12

    # a negative offset counts by its size
    dict set lines offset vos -0.0015837
    near "vos_worst of a negative offset" \
        [dict get [::cosine::compare::measurements $lines] vos_worst] 2.5197e-3 1e-9
}

case compare.parse.mismatch {
    variable compare_mismatch
    set sigmas [::cosine::compare::parse_mismatch offset $compare_mismatch]
    expect {[dict keys $sigmas] eq {ioffset vos}} "figures [dict keys $sigmas]"
    near vos [dict get $sigmas vos] 0.000312 1e-12
    foreach line {
        "offset tt mismatch: vos=0.001..0.002(sigma none)"
        "offset tt mismatch: vos=0.001..0.002"
        "offset tt mismatch: vos=0.001(sigma 0.0003)"
        "offset tt mismatch: "
        "offset ff mismatch: vos=0.001..0.002(sigma 0.0003)"
        "offset tt mismatch: vos=0.001..0.002(sigma 0.0003), vos=0.001..0.002(sigma 0.0003)"
        "offset tt mismatch: ioffset=garbled, vos=0.001..0.002(sigma 0.0003)"
    } {
        compare_error [list ::cosine::compare::parse_mismatch offset $line] "offset: *"
    }
}

# The sense of a figure turns it positive before the ratio. A gain error
# that reads high, or an offset of the other sign, fails however close.
case compare.sense {
    foreach {predicted measured verdict} {
        -1.647 -1.6488 PASS
        -1.647 1.6488  FAIL
        -3.4   -1.6488 FAIL
    } {
        set rows [::cosine::compare::table \
            [dict create ro 2e6 cp 5e-13 fo 1.4e5 bw_gain1 2.2e7 bw_gain10 1.5e7 rin_inp 700 \
                 rin_inn 1100 vos_sys 1.56e-3 vos_worst 2.76e-3 offset_sigma 2.8e-7 \
                 topgain_err_db $predicted] \
            [dict create Ro 2.36593e6 Cp 4.3738e-13 fo 1.5375e5 bw_gain1 2.4054e7 \
                 bw_gain10 1.6222e7 rin_inp 823.85 rin_inn 1265.2 vos_sys 1.5837e-3 \
                 vos_worst 2.5197e-3 ioff_sigma 2.5e-7 top_error $measured]]
        set row [lsearch -index 0 -inline $rows top_error]
        expect {[lindex $row end] eq $verdict} "top_error $predicted against $measured: $row"
    }
    foreach {predicted measured verdict} {
        1.56e-3  1.5837e-3  PASS
        -1.56e-3 -1.5837e-3 PASS
        1.56e-3  -1.5837e-3 FAIL
        -1.56e-3 1.5837e-3  FAIL
    } {
        set rows [::cosine::compare::table \
            [dict create ro 2e6 cp 5e-13 fo 1.4e5 bw_gain1 2.2e7 bw_gain10 1.5e7 rin_inp 700 \
                 rin_inn 1100 vos_sys $predicted vos_worst 2.76e-3 offset_sigma 2.8e-7 \
                 topgain_err_db -1.647] \
            [dict create Ro 2.36593e6 Cp 4.3738e-13 fo 1.5375e5 bw_gain1 2.4054e7 \
                 bw_gain10 1.6222e7 rin_inp 823.85 rin_inn 1265.2 vos_sys $measured \
                 vos_worst 2.5197e-3 ioff_sigma 2.5e-7 top_error -1.6488]]
        set row [lsearch -index 0 -inline $rows vos_sys]
        expect {[lindex $row end] eq $verdict} "vos_sys $predicted against $measured: $row"
    }
}

case compare.parse.find_line {
    set output [join {
        "dc tt: rm_db=127.48, rm_fo=1.5375e+05, cp=4.3738e-13"
        "row rm_dc, met on the schematic: 127.483 dBohm (at least 100) at tt"
        "Not a sign-off. Schematic of otra"} \n]
    set line [::cosine::compare::find_line dc $output]
    expect {[string match "dc tt: rm_db=*" $line]} "found $line"
    compare_error {::cosine::compare::find_line ac $output} "ac: *no*ac tt:*"
    compare_error {::cosine::compare::find_line dc "$output\n$output"} "dc: *2*"
}

# ------------------------------------------------------------------------------
# Prediction file
# ------------------------------------------------------------------------------

# Unknown columns and other corners are accepted, and only the tt row is read.
case compare.prediction.good {
    variable compare_columns
    set other [list ss]
    for {set i 1} {$i < [dict size $compare_columns]} {incr i} {
        lappend other $i
    }
    set values [::cosine::compare::read_prediction \
                    [compare_prediction {} [list [join $other \t]]]]
    expect {[lsort [dict keys $values]]
            eq [lsort {ro cp fo bw_gain1 bw_gain10 rin_inp rin_inn vos_sys vos_worst offset_sigma
                       topgain_err_db}]} \
        "columns [dict keys $values]"
    near ro [dict get $values ro] 2.0e6 1e-12
    near cp [dict get $values cp] 5.0e-13 1e-12
}

case compare.prediction.missing_column {
    variable compare_columns
    variable compare_header
    set names [dict keys [dict remove $compare_columns cp]]
    set values [dict values [dict remove $compare_columns cp]]
    set path [file join [folder] prediction.tsv]
    write $path "$compare_header\n[join $names \t]\n[join $values \t]\n"
    compare_error {::cosine::compare::read_prediction $path} "*column cp*"
}

case compare.prediction.missing_tt {
    set path [compare_prediction {corner sf}]
    compare_error {::cosine::compare::read_prediction $path} "*no tt row*"
}

case compare.prediction.duplicate_tt {
    variable compare_columns
    set path [compare_prediction {} [list [join [dict values $compare_columns] \t]]]
    compare_error {::cosine::compare::read_prediction $path} "*tt appears twice*"
}

case compare.prediction.garbled_number {
    foreach value {1.5e+O5 nan inf 0x10 {}} {
        set path [compare_prediction [list fo $value]]
        compare_error {::cosine::compare::read_prediction $path} "*fo on line 4*not a number*"
    }
}

case compare.prediction.not_positive {
    foreach value {0 -2e6 0.0} {
        set path [compare_prediction [list ro $value]]
        compare_error {::cosine::compare::read_prediction $path} "*ro on line 4*not positive*"
    }
}

# A gain error must be predicted low, and an offset must have a sign.
case compare.prediction.wrong_side {
    foreach value {0 1.647 0.0} {
        set path [compare_prediction [list topgain_err_db $value]]
        compare_error {::cosine::compare::read_prediction $path} \
            "*topgain_err_db on line 4*not negative*"
    }
    set path [compare_prediction [list vos_sys 0]]
    compare_error {::cosine::compare::read_prediction $path} "*vos_sys on line 4*not non-zero*"
    set values [::cosine::compare::read_prediction [compare_prediction [list vos_sys -1.2e-3]]]
    near "negative vos_sys" [dict get $values vos_sys] -1.2e-3 1e-12
}

case compare.prediction.wrong_generator {
    set path [compare_prediction {} {} "# generator=cosine-gain-characterise table=prediction"]
    compare_error {::cosine::compare::read_prediction $path} "*generator=cosine-gain-size*"
    set path [compare_prediction {} {} "# table=prediction"]
    compare_error {::cosine::compare::read_prediction $path} "*no generator*"
    set path [compare_prediction {} {} "corner generator=cosine-gain-size"]
    compare_error {::cosine::compare::read_prediction $path} "*header*"
}

case compare.prediction.wrong_table {
    set path [compare_prediction {} {} "# generator=cosine-gain-size table=sizes"]
    compare_error {::cosine::compare::read_prediction $path} "*table=prediction*"
}

case compare.prediction.empty_file {
    set path [file join [folder] prediction.tsv]
    write $path {}
    compare_error {::cosine::compare::read_prediction $path} "*empty*"
}

case compare.prediction.no_rows {
    variable compare_columns
    variable compare_header
    set path [file join [folder] prediction.tsv]
    write $path "$compare_header\n[join [dict keys $compare_columns] \t]\n"
    compare_error {::cosine::compare::read_prediction $path} "*no rows*"
}

case compare.prediction.short_row {
    set path [compare_prediction {} [list [join {ss 1 2 3} \t]]]
    compare_error {::cosine::compare::read_prediction $path} "*line 5*fields*"
}

case compare.prediction.missing_file {
    set path [file join [folder] prediction.tsv]
    compare_error {::cosine::compare::read_prediction $path} "*no such*"
}

# ------------------------------------------------------------------------------
# Command with a stand-in signoff
# ------------------------------------------------------------------------------

# Every bench is run once, in order, from the repository root with the kit
# set, on the schematic at tt.
case compare.command.pass {
    variable root
    variable compare_figures
    set bin [compare_stand_in]
    set out [file join [folder] otra compare.tsv]
    set result [compare_on_path $bin {
        tool compare otra --prediction [compare_prediction] --out $out
    }]
    set stdout [dict get $result stdout]
    expect {[dict get $result status] == 0} \
        "exit [dict get $result status] ([string trim [dict get $result stderr]])"
    expect {[dict get $result stderr] eq {}} "stderr: [dict get $result stderr]"

    set rows [compare_rows $stdout]
    expect {[dict keys $rows] eq $compare_figures} "table rows [dict keys $rows]"
    dict for {figure row} $rows {
        expect {[lindex $row end] eq "PASS"} "$figure: $row"
    }
    near Cp.ratio [lindex [dict get $rows Cp] 2] [expr {5.0e-13 / 4.3738e-13}] 0.001
    near vos_worst.ratio [lindex [dict get $rows vos_worst] 2] [expr {2.76e-3 / 2.5197e-3}] 0.001
    near top_error.ratio [lindex [dict get $rows top_error] 2] [expr {1.647 / 1.6488}] 0.001
    expect {[lindex [split [string trim $stdout] \n] end]
            eq "compare: 11 of 11 figures within sqrt(2)"} "last line of $stdout"

    expect {[file isfile $out]} "no compare.tsv"
    set lines [split [string trim [slurp $out]] \n]
    expect {[string match "# generator=cosine-gain-compare table=compare *" [lindex $lines 0]]} \
        "header [lindex $lines 0]"
    expect {[lindex $lines 1] eq "figure\tpredicted\tmeasured\tratio\tverdict"} \
        "columns [lindex $lines 1]"
    expect {[llength $lines] == 13} "[llength $lines] lines in compare.tsv"

    set calls [split [string trim [slurp [file join $bin calls]]] \n]
    set config [file join $root signoff otra.toml]
    set expected [lmap bench {dc ac rin offset topgain} {
        string cat "$root|ihp-sg13g2|sim $config $bench --schematic --corner tt --samples 0"
    }]
    lappend expected "$root|ihp-sg13g2|sim $config offset --schematic --corner tt --samples 30"
    expect {$calls eq $expected} "signoff calls: [join $calls {; }]"
}

# A Cp prediction 2 pi too high, as from f written in place of omega. The
# table of a miss holds every figure, so it is printed and written, and the
# exit status is 1.
case compare.command.miss {
    set bin [compare_stand_in]
    set out [file join [folder] compare.tsv]
    set prediction [compare_prediction [list cp [expr {2 * acos(-1.0) * 4.3738e-13}]]]
    set result [compare_on_path $bin {
        tool compare otra --prediction $prediction --out $out
    }]
    set stderr [string trim [dict get $result stderr]]
    expect {[dict get $result status] == 1} "exit [dict get $result status] ($stderr)"
    expect {[string match "cosine-gain: *Cp*" $stderr]} "reason names no figure: $stderr"

    set rows [compare_rows [dict get $result stdout]]
    expect {[llength [dict keys $rows]] == 11} "table rows [dict keys $rows]"
    dict for {figure row} $rows {
        set verdict [expr {$figure eq "Cp" ? "FAIL" : "PASS"}]
        expect {[lindex $row end] eq $verdict} "$figure: $row"
    }
    near Cp.ratio [lindex [dict get $rows Cp] 2] [expr {2 * acos(-1.0)}] 0.001
    expect {[string match "*compare: 10 of 11 figures within sqrt(2)*" [dict get $result stdout]]} \
        "no summary line"

    expect {[file isfile $out]} "no compare.tsv for a miss"
    expect {[string match "*Cp\t*\tFAIL*" [slurp $out]]} "compare.tsv holds no failed Cp"
}

# A failing case must leave no table, not even one from an earlier run.
apply {{} {
    foreach {name changes statuses pattern} {
        signoff_fails  {}
                       {ac 1}
                       "cosine-gain: ac: signoff sim exited 1*"
        missing_figure {rin "rin tt: rin_inp=823.85, rin_1mhz=1265.2"}
                       {}
                       "cosine-gain: rin: *rin_inn*"
        garbled_line   {dc "dc tt: rm_db=127.48, rm_fo=none, cp=4.3738e-13, idd=0.00029621"}
                       {}
                       "cosine-gain: dc: *rm_fo=none*"
        signoff_error  {dc "SIGNOFF ERROR: there is no bench dc"}
                       {dc 2}
                       "cosine-gain: dc: signoff sim exited 2: SIGNOFF ERROR: *"
        no_line        {ac "ac tt2: bw_gain1=2.4054e+07"}
                       {}
                       "cosine-gain: ac: *no \"ac tt:\" line*"
        no_mismatch    {offset "offset tt: ioffset=4.8676e-07, vos=0.0015837"}
                       {}
                       "cosine-gain: offset: *no \"offset tt mismatch:\" line*"
        no_vos         {topgain "topgain tt: ideal_db=36.124, gain_err_db=-1.4927"}
                       {}
                       "cosine-gain: topgain: *gain_err_centred_db*"
    } {
        case compare.command.$name [list apply {{changes statuses pattern} {
            set bin [compare_stand_in $changes $statuses]
            set out [file join [folder] compare.tsv]
            write $out "stale table\n"
            set prediction [compare_prediction]
            set reason [compare_on_path $bin {
                refused 1 compare otra --prediction $prediction --out $out
            }]
            expect {[string match $pattern $reason]} "unexpected reason: $reason"
            expect {![file exists $out]} "compare.tsv left behind"
        } ::cosine::test} $changes $statuses $pattern]
    }
} ::cosine::test}

case compare.command.no_signoff {
    set out [file join [folder] compare.tsv]
    set prediction [compare_prediction]
    set path $::env(PATH)
    set ::env(PATH) [folder]
    try {
        set reason [refused 1 compare otra --prediction $prediction --out $out]
    } finally {
        set ::env(PATH) $path
    }
    expect {[string match "*signoff is not on PATH*" $reason]} "unexpected reason: $reason"
    expect {![file exists $out]} "compare.tsv left behind"
}

case compare.command.no_config {
    set bin [compare_stand_in]
    set out [file join [folder] compare.tsv]
    set prediction [compare_prediction]
    set config [file join [folder] otra.toml]
    set reason [compare_on_path $bin {
        refused 1 compare otra --prediction $prediction --config $config --out $out
    }]
    expect {[string match "*otra.toml: no such signoff configuration*" $reason]} \
        "unexpected reason: $reason"
    expect {![file exists [file join $bin calls]]} "signoff was run"
}

# A bad prediction stops the command before any simulation.
case compare.command.bad_prediction {
    set bin [compare_stand_in]
    set out [file join [folder] compare.tsv]
    set prediction [compare_prediction {} {} "# generator=cosine-gain-size table=sizes"]
    set reason [compare_on_path $bin {
        refused 1 compare otra --prediction $prediction --out $out
    }]
    expect {[string match "cosine-gain: prediction.tsv: *" $reason]} "unexpected reason: $reason"
    expect {![file exists [file join $bin calls]]} "signoff was run"
    expect {![file exists $out]} "compare.tsv left behind"
}

case compare.command.usage {
    refused 2 compare otra --prediction
    refused 2 compare otra --predict [folder]
    refused 2 compare otra extra
    refused 2 compare
    refused 2 compare vga
}

# ------------------------------------------------------------------------------
# Committed design
# ------------------------------------------------------------------------------

# The sizer's prediction against the real simulation of the committed
# schematic, with every default path.
case compare.committed {
    variable root
    variable compare_figures
    set result [tool compare otra]
    set stderr [string trim [dict get $result stderr]]
    expect {[dict get $result status] == 0} "exit [dict get $result status] ($stderr)"
    set rows [compare_rows [dict get $result stdout]]
    expect {[dict keys $rows] eq $compare_figures} "table rows [dict keys $rows]"
    expect {[file isfile [file join $root build otra compare.tsv]]} "no build/otra/compare.tsv"
}
