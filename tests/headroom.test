# ==============================================================================
# headroom.test        saturation margins of the extracted OTRA
# ==============================================================================

source [file join $::cosine::test::root lib headroom.tcl]

namespace eval ::cosine::test {
    variable headroom_schematic [file join $cases headroom_otra.spice]
    variable headroom_extracted [file join $cases headroom_extracted.spice]
    variable headroom_split     [file join $cases headroom_split.spice]
    variable headroom_bench     [file join $cases headroom_op.sp]
    variable headroom_models    [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc ::cosine::test::headroom_groups {} {
    variable headroom_schematic
    return [::cosine::headroom::groups [::cosine::headroom::schematic $headroom_schematic]]
}

# Fingers of a netlist written from lines of the case extraction, changed
# by a script that gets and returns them as $lines.
proc ::cosine::test::headroom_fingers {{script {}}} {
    variable headroom_extracted
    set lines [split [string trimright [slurp $headroom_extracted] \n] \n]
    if {$script ne {}} {
        set lines [apply [list lines $script ::cosine::test] $lines]
    }
    set path [file join [folder] cells.spice]
    write $path "[join $lines \n]\n"
    return $path
}

proc ::cosine::test::headroom_match {path} {
    return [::cosine::headroom::match [headroom_groups] [::cosine::headroom::transistors $path]]
}

# Message of a script that must throw a COSINE error matching pattern.
proc ::cosine::test::headroom_error {script pattern} {
    if {![catch {uplevel 1 $script} message options]} {
        error "no error"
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

# Lines of the case extraction for one finger width and length on the
# given four nets, in either diffusion order.
proc ::cosine::test::headroom_lines {lines drain gate source bulk} {
    set found {}
    foreach line $lines {
        set nets [lrange [regexp -all -inline {\S+} $line] 1 4]
        if {$nets eq [list $drain $gate $source $bulk]
            || $nets eq [list $source $gate $drain $bulk]} {
            lappend found $line
        }
    }
    return $found
}

# A line of the extraction with one parameter changed.
proc ::cosine::test::headroom_set {line key value} {
    return [regsub " $key=\\S+" $line " $key=$value"]
}

# The case schematic with lines replaced, as a new file.
proc ::cosine::test::headroom_schematic_with {changes} {
    variable headroom_schematic
    set path [file join [folder] otra.spice]
    write $path [string map $changes [slurp $headroom_schematic]]
    return $path
}

# Environment of a signoff command bench at tt, kept for one script.
proc ::cosine::test::headroom_signoff {netlist script} {
    variable headroom_models
    set folder [folder]
    set header [file join $folder header.spice]
    write $header [join [list "* tt" \
        ".lib [file join $headroom_models models cornerMOSlv.lib] mos_tt" \
        ".lib [file join $headroom_models models cornerRES.lib] res_typ" \
        ".lib [file join $headroom_models models cornerCAP.lib] cap_typ" \
        ".temp 27" ".param vdd=1.2" {}] \n]
    set init [folder]
    file copy [file join $headroom_models .spiceinit] $init

    set saved [dict create]
    set names {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SPICE_USERINIT_DIR}
    foreach name $names {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
    }
    array set ::env [list SIGNOFF_DIR $folder SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist \
                         SIGNOFF_CORNER tt SPICE_USERINIT_DIR $init]
    try {
        set result [uplevel 1 $script]
    } finally {
        foreach name $names {
            unset -nocomplain ::env($name)
        }
        array set ::env $saved
    }
    return [list $folder $result]
}

proc ::cosine::test::headroom_tool {args} {
    variable headroom_schematic
    variable headroom_bench
    return [tool headroom --schematic $headroom_schematic --bench $headroom_bench {*}$args]
}

# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

# 26 groups of 27 saturated devices: the dummies and the M33 stack are out,
# and M18 and M29 are one group.
case headroom.schematic_groups {
    set groups [headroom_groups]
    expect {[llength $groups] == 26} "[llength $groups] groups"
    set names [lmap group $groups {dict get $group name}]
    expect {"m18_m29" in $names} "no group m18_m29: $names"
    foreach name $names {
        expect {![string match m33* $name] && ![string match d* $name]} "group $name"
    }
    set group [lindex $groups [lsearch -exact $names m18_m29]]
    near w [dict get $group w] 20e-6 1e-9
    expect {[dict get $group members] eq {xm18 xm29}} "members [dict get $group members]"
}

# M29 with its diffusions the other way round is still in parallel with
# M18, whichever of the two lists X first.
case headroom.parallel_either_order {
    foreach changes {
        {"xm29  X     IBIAS VSS" "xm29  VSS   IBIAS X  "}
        {"xm18  X     IBIAS VSS" "xm18  VSS   IBIAS X  "}
    } {
        set groups [::cosine::headroom::groups \
                        [::cosine::headroom::schematic [headroom_schematic_with $changes]]]
        set names [lmap group $groups {dict get $group name}]
        expect {"m18_m29" in $names} "no group m18_m29 after $changes: $names"
    }
}

# M29 at 0.9 % longer than M18 is in its group, at 1.1 % it is not.
case headroom.parallel_length_limit {
    foreach {length together} {5.045u 1 5.055u 0} {
        set path [headroom_schematic_with [list \
            "xm29  X     IBIAS VSS  VSS  sg13_lv_nmos w=10u  l=5u " \
            "xm29  X     IBIAS VSS  VSS  sg13_lv_nmos w=10u  l=$length "]]
        set names [lmap group [::cosine::headroom::groups [::cosine::headroom::schematic $path]] \
                       {dict get $group name}]
        expect {("m18_m29" in $names) == $together} "l $length: $names"
    }
}

case headroom.dummy_on {
    set path [headroom_schematic_with {"xd_sinks_right  OUT VSS VSS VSS" "xd_sinks_right  OUT X   VSS VSS"}]
    headroom_error {::cosine::headroom::schematic $path} "*dummy xd_sinks_right is not off*"
}

case headroom.schematic_missing {
    set missing [file join [folder] none.spice]
    lassign [headroom_signoff [headroom_fingers] {refused 1 headroom --schematic $missing}] \
        folder reason
    expect {[string match "*no such netlist*none.spice" $reason]} "unexpected reason: $reason"
}

case headroom.schematic_garbled {
    set path [headroom_schematic_with {"w=40u  l=5u   ng=4" "w=40uu l=5u   ng=4"}]
    headroom_error {::cosine::headroom::schematic $path} "*line * xm8: w: *"
}

# ------------------------------------------------------------------------------
# Matching
# ------------------------------------------------------------------------------

# 332 fingers in shuffled order, every third of a device with its
# diffusions swapped, and two dummies and four inner M33 nets under Magic's
# names.
case headroom.match_extracted {
    variable headroom_extracted
    set matched [headroom_match $headroom_extracted]
    expect {[dict size $matched] == 26} "[dict size $matched] groups matched"
    foreach {name count} {m1 23 m2 23 m3 23 m12 39 m13 39 m22 12 m18_m29 2 m14 4} {
        set fingers [dict get $matched $name]
        expect {[llength $fingers] == $count} "$name has [llength $fingers] fingers: $fingers"
    }

    # X9 is a finger of M1 the other way round, D1 as its source
    set lines [split [slurp $headroom_extracted] \n]
    set swapped [lsearch -inline [headroom_lines $lines INP G D1 VSS] X*]
    expect {$swapped ne {}} "no swapped finger of M1 in the case"
    expect {[string tolower [lindex $swapped 0]] in [dict get $matched m1]} "$swapped not in m1"
}

# An rc extraction names the pieces of a net D1__1, D1__2 ...
case headroom.net_pieces {
    set path [headroom_fingers {
        foreach line [headroom_lines $lines D1 G INP VSS] {
            set index [lsearch -exact $lines $line]
            set words [regexp -all -inline {\S+} $line]
            set words [lmap word $words {expr {$word eq "D1" ? "D1__$index" : $word}}]
            lset lines $index [join $words { }]
        }
        set lines
    }]
    expect {[string first " D1__" [slurp $path]] > 0} "no net piece in the case"
    set matched [headroom_match $path]
    expect {[llength [dict get $matched m1]] == 23} "m1 has [dict get $matched m1]"
}

case headroom.missing_device {
    set path [headroom_fingers {
        set gone [headroom_lines $lines PB IBIAS VSS VSS]
        lmap line $lines {expr {$line in $gone ? [continue] : $line}}
    }]
    headroom_error {headroom_match $path} "xm23 (*) not found in the extraction"
}

# All of M17's one finger again, under a new name.
case headroom.duplicate {
    set path [headroom_fingers {
        set line [lindex [headroom_lines $lines P2 IBIAS VSS VSS] 0]
        linsert $lines end-1 "X9999 [lrange $line 1 end]"
    }]
    headroom_error {headroom_match $path} "xm17 (*) found twice*2 fingers of 20 um*10 um"
}

case headroom.short {
    set path [headroom_fingers {
        set line [lindex [headroom_lines $lines D1 G INP VSS] 0]
        lsearch -all -inline -exact -not $lines $line
    }]
    headroom_error {headroom_match $path} "xm1 (*) short: 22 fingers of 220 um*230 um"
}

# M23's one finger 1.1 % longer is not M23, 0.9 % longer it is.
case headroom.length_limit {
    foreach {length fits} {5.045u 1 5.055u 0} {
        set path [headroom_fingers [string map [list LENGTH $length] {
            set line [lindex [headroom_lines $lines PB IBIAS VSS VSS] 0]
            set index [lsearch -exact $lines $line]
            lreplace $lines $index $index [headroom_set $line l LENGTH]
        }]]
        if {$fits} {
            headroom_match $path
        } else {
            headroom_error {headroom_match $path} "xm23 (*) not found in the extraction"
        }
    }
}

# M23's one finger of 10 um at 0.9 % and 1.1 % off, wider and narrower.
case headroom.width_limit {
    foreach {width pattern} {10.09u {} 10.11u "xm23 (*) found twice*" \
                             9.91u  {} 9.89u  "xm23 (*) short*"} {
        set path [headroom_fingers [string map [list WIDTH $width] {
            set line [lindex [headroom_lines $lines PB IBIAS VSS VSS] 0]
            set index [lsearch -exact $lines $line]
            lreplace $lines $index $index [headroom_set $line w WIDTH]
        }]]
        if {$pattern eq {}} {
            headroom_match $path
        } else {
            headroom_error {headroom_match $path} $pattern
        }
    }
}

# M29 at 5.07 um is a group of its own, 1.4 % longer than M18, and one
# finger left at 5.035 um is within 1 % of both.
case headroom.finger_fits_two {
    set schematic [headroom_schematic_with [list \
        "xm29  X     IBIAS VSS  VSS  sg13_lv_nmos w=10u  l=5u " \
        "xm29  X     IBIAS VSS  VSS  sg13_lv_nmos w=10u  l=5.07u "]]
    set groups [::cosine::headroom::groups [::cosine::headroom::schematic $schematic]]
    set path [headroom_fingers {
        lassign [headroom_lines $lines X IBIAS VSS VSS] gone line
        set lines [lsearch -all -inline -exact -not $lines $gone]
        set index [lsearch -exact $lines $line]
        lreplace $lines $index $index [headroom_set $line l 5.035u]
    }]
    headroom_error {::cosine::headroom::match $groups [::cosine::headroom::transistors $path]} \
        "x261 fits both xm18 and xm29"
}

case headroom.garbled_width {
    set path [headroom_fingers {
        set index [lsearch -glob $lines "X5 *"]
        lreplace $lines $index $index [headroom_set [lindex $lines $index] w 10x]
    }]
    headroom_error {::cosine::headroom::transistors $path} "*line 8: X5: w: *"
}

case headroom.garbled_nets {
    set path [headroom_fingers {
        set index [lsearch -glob $lines "X5 *"]
        set words [regexp -all -inline {\S+} [lindex $lines $index]]
        lreplace $lines $index $index [join [lreplace $words 4 4] { }]
    }]
    headroom_error {::cosine::headroom::transistors $path} "*line 8: X5 does not have four nets*"
}

case headroom.garbled_parameter {
    set path [headroom_fingers {
        set index [lsearch -glob $lines "X5 *"]
        lreplace $lines $index $index "[lindex $lines $index] nf"
    }]
    headroom_error {::cosine::headroom::transistors $path} "*X5: \"nf\" is not name=value"
    set path [headroom_fingers {
        set index [lsearch -glob $lines "X5 *"]
        lreplace $lines $index $index [headroom_set [lindex $lines $index] ad 1.9q]
    }]
    headroom_error {::cosine::headroom::transistors $path} "*X5: ad: *"
}

case headroom.no_subckt {
    set path [headroom_fingers {lrange $lines 2 end-1}]
    headroom_error {::cosine::headroom::transistors $path} "*no .subckt otra"
}

case headroom.netlist_missing {
    variable headroom_extracted
    lassign [headroom_signoff [file join [folder] cells.spice] {headroom_tool}] folder result
    expect {[dict get $result status] == 1} "exit [dict get $result status]"
    expect {[dict get $result stdout] eq {}} "stdout: [dict get $result stdout]"
    set reason [string trim [dict get $result stderr]]
    expect {[string match "cosine-gain: no such netlist: *cells.spice" $reason]} "reason: $reason"
    expect {[glob -nocomplain -directory $folder *] eq [list [file join $folder header.spice]]} \
        "run folder holds [glob -nocomplain -directory $folder *]"
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

proc ::cosine::test::headroom_deck {{changes {}}} {
    variable headroom_bench
    variable headroom_extracted
    set groups [headroom_groups]
    set matched [::cosine::headroom::match $groups \
                     [::cosine::headroom::transistors $headroom_extracted]]
    set text [string map $changes [slurp $headroom_bench]]
    return [::cosine::headroom::deck op.sp $text $groups $matched /run/header.spice /run/cells.spice]
}

case headroom.deck {
    set lines [split [headroom_deck] \n]
    expect {[lrange $lines 1 2] eq {{.include "/run/header.spice"} {.include "/run/cells.spice"}}} \
        "includes: [lrange $lines 1 2]"
    expect {[lsearch -regexp $lines {@n\.x\w+\.xm}] < 0} "a probe of a schematic device is left"
    expect {[lsearch -regexp $lines {^let (id|gm)_}] < 0} "a current or gm probe is left"

    set wrdata [regexp -all -inline {\S+} [lsearch -inline -regexp $lines {^wrdata }]]
    foreach column {sat_low_m18_m29 sat_mid_m18_m29 sat_high_m18_m29 sat_high_m1 v_pb vref} {
        expect {[llength [lsearch -all -exact $wrdata $column]] == 1} "wrdata lacks $column"
    }
    foreach column {sat_low_m18 sat_low_m29 id_m1 gm_m1} {
        expect {$column ni $wrdata} "wrdata has $column"
    }
    set group [lsearch -all -inline -glob $lines "let sat_mid_m18_m29*"]
    expect {[llength $group] == 4} "m18_m29 at mid: $group"
    expect {[lindex $group end] eq "let sat_mid_m18_m29 = vecmin(sat_mid_m18_m29)"} \
        "m18_m29 at mid ends [lindex $group end]"
}

case headroom.bench_other_probe {
    headroom_error {headroom_deck {"let id_m1   =" "let vth_m1  = @n.xlow.xm1.nsg13_lv_nmos\[vth\]\nlet id_m1   ="}} \
        "op.sp: line * probe into a cell that the extraction renumbers*"
}

case headroom.bench_linear_probe {
    headroom_error {headroom_deck {"let sat_low_m32  =" "let sat_low_m33_1 = @n.xlow.xm33_1.nsg13_lv_nmos\[vsat\]\nlet sat_low_m32  ="}} \
        "op.sp: line *: sat_low_m33_1 reads xm33_1, which has no margin in the schematic"
}

case headroom.bench_missing_margin {
    headroom_error {headroom_deck {"let sat_mid_m9   = @n.xmid.xm9.nsg13_lv_nmos\[vsat\]\n" {}}} \
        "op.sp: no margin of xm9 under xmid"
}

case headroom.bench_missing {
    set netlist [headroom_fingers]
    lassign [headroom_signoff $netlist {headroom_tool --bench [file join [folder] none.sp]}] \
        folder result
    expect {[dict get $result status] == 1} "exit [dict get $result status]"
    expect {[string match "cosine-gain: no such bench: *none.sp\n" [dict get $result stderr]]} \
        "stderr: [dict get $result stderr]"
}

# ------------------------------------------------------------------------------
# Least margin in ngspice
# ------------------------------------------------------------------------------

# The least of two fingers at unequal margins, either finger the lesser.
case headroom.least_either_finger {
    variable cases
    variable headroom_models
    foreach {da db} {0.3 0.6 0.6 0.3} {
        set folder [folder]
        file copy [file join $headroom_models .spiceinit] $folder
        set least [::cosine::headroom::least least xa sg13_lv_nmos {x1 x2}]
        write [file join $folder headroom.sp] [string map [list @MODELS@ \
            [file join $headroom_models models] @DA@ $da @DB@ $db @LEAST@ [join $least \n]] \
            [slurp [file join $cases headroom_least.sp]]]
        ::cosine::headroom::simulate $folder
        set table [::cosine::wrdata::load [file join $folder op.dat]]
        lassign [lmap name {one two least} {lindex [::cosine::wrdata::column $table $name] 0}] \
            one two least
        expect {abs($one - $two) > 0.1} "margins $one and $two are not unequal"
        near least $least [expr {min($one, $two)}] 1e-9
    }
}

# ------------------------------------------------------------------------------
# Failing ngspice
# ------------------------------------------------------------------------------

foreach mode {crash error silent} {
    case headroom.ngspice_$mode [string map [list MODE $mode] {
        variable cases
        set bin [folder]
        file copy [file join $cases headroom_ngspice.sh] [file join $bin ngspice]
        file attributes [file join $bin ngspice] -permissions 0755
        set path $::env(PATH)
        set ::env(PATH) "$bin:$path"
        set ::env(COSINE_FAKE_NGSPICE) MODE
        try {
            lassign [headroom_signoff [headroom_fingers] {headroom_tool}] folder result
        } finally {
            set ::env(PATH) $path
            unset ::env(COSINE_FAKE_NGSPICE)
        }
        set reason [string trim [dict get $result stderr]]
        expect {[dict get $result status] == 1} "exit [dict get $result status] ($reason)"
        expect {[dict get $result stdout] eq {}} "stdout: [dict get $result stdout]"
        expect {[string match "cosine-gain: ngspice*" $reason] && [llength [split $reason \n]] == 1} \
            "reason: $reason"
        expect {![file exists [file join $folder op.dat]]} "op.dat left behind"
    }]
}

case headroom.no_signoff {
    set saved {}
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set saved $::env(SIGNOFF_DIR)
        unset ::env(SIGNOFF_DIR)
    }
    try {
        set reason [refused 1 headroom]
    } finally {
        if {$saved ne {}} {
            set ::env(SIGNOFF_DIR) $saved
        }
    }
    expect {[string match "*SIGNOFF_DIR is not set" $reason]} "reason: $reason"
}

case headroom.unknown_option {
    refused 2 headroom --corner tt
}

# ------------------------------------------------------------------------------
# Whole run
# ------------------------------------------------------------------------------

# M1 in 23 fingers, every other one swapped, against the case schematic run
# as its own extraction. The two differ only in how M1 is cut.
case headroom.run_split {
    variable headroom_split
    variable headroom_schematic
    set runs {}
    foreach netlist [list $headroom_split $headroom_schematic] {
        lassign [headroom_signoff $netlist {headroom_tool}] folder result
        expect {[dict get $result status] == 0} \
            "[file tail $netlist]: exit [dict get $result status]: [string trim [dict get $result stderr]]"
        expect {![dict exists $result odd]} "[file tail $netlist]: a line that is no figure"
        lappend runs [dict get $result figures]
    }
    lassign $runs split whole
    foreach name {sat_min sat_min_low sat_min_mid sat_min_high sat_low_m1 sat_high_m18_m29} {
        within $name [dict get $split $name] [dict get $whole $name] 1e-4
    }
    above sat_min [dict get $split sat_min] 0.0
    expect {![dict exists $split id_m1] && ![dict exists $split sat_low_m18]} "figures of the schematic"
}
