# ==============================================================================
# passives.test        rppd and cap_cmim tables against the kit
# ==============================================================================

source [file join $root lib table.tcl]

variable passive_grid   [file join $cases grid_small.tcl]
variable passive_limits [file join $root signoff otra.limits.toml]
variable passive_path   {}
variable passive_log    {}

variable passive_header "# generator=cosine-gain-characterise  table=passives  corners=tt"
variable passive_names  [join {corner device W L value} \t]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# The passives at the wcs and bcs corners, run once and shared by the cases
# below.
proc passive_table {} {
    variable passive_path
    variable passive_log
    variable passive_grid
    variable passive_limits

    if {$passive_path eq {}} {
        set out [file join [folder] tables]
        set result [tool characterise --grid $passive_grid --limits $passive_limits \
                        --out $out --work [file join [folder] work] --jobs 2 \
                        --device passives --corner ss_cold_low --corner ff_hot_high]
        if {[dict get $result status] != 0} {
            error "passive characterisation exited [dict get $result status]:\
                   [string trim [dict get $result stderr]]"
        }
        set passive_path [file join $out passives.tsv]
        set passive_log [dict get $result stdout]
    }
    return $passive_path
}

# A lookup that must fail, with its error code and message.
proc passive_refusal {script} {
    if {![catch {uplevel 1 $script} message options]} {
        error "accepted: [string trim $script]"
    }
    return [list [dict get $options -errorcode] $message]
}

proc passive_file {lines} {
    variable passive_header
    variable passive_names
    set path [file join [folder] passives.tsv]
    write $path "[join [list $passive_header $passive_names {*}$lines] \n]\n"
    return $path
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

case passives.characterise {
    variable passive_log
    set path [passive_table]
    set out [file dirname $path]
    set lines [split [string trimright $passive_log \n] \n]
    expect {[llength $lines] == 3} "[llength $lines] lines of output, expected 3"
    foreach line [lrange $lines 0 1] {
        expect {[regexp {^[12]/2 passives (ss_cold_low|ff_hot_high)$} $line]} \
            "progress line \"$line\""
    }
    set names [lsort [lmap file [glob -directory $out *] {file tail $file}]]
    expect {$names eq {characterise.run passives.tsv}} "the run wrote $names"

    set text [split [string trimright [slurp $path] \n] \n]
    set fields [lsearch -all -inline -not -exact [split [string range [lindex $text 0] 2 end] " "] {}]
    foreach field {generator=cosine-gain-characterise table=passives
                   corners=ss_cold_low,ff_hot_high kit=ihp-sg13g2} {
        expect {$field in $fields} "header lacks $field: [lindex $text 0]"
    }
    expect {[regexp {models=[0-9a-f]{12}} [lindex $text 0]]} "no model checksum"
    expect {[lindex $text 1] eq [join {corner device W L value} \t]} \
        "columns \"[lindex $text 1]\""
    expect {[llength $text] == 16} "[expr {[llength $text] - 2}] rows, expected 14"

    # the fits pass through every characterised point
    set table [::cosine::table::load_passives $path]
    foreach line [lrange $text 2 end] {
        lassign [split $line \t] corner device width length value
        set lookup [expr {$device eq "rppd" ? "resistance" : "capacitor"}]
        near "$device $corner $width x $length" \
            [::cosine::table::$lookup $table -corner $corner -w $width -l $length] $value 1e-5
    }
}

# ------------------------------------------------------------------------------
# Values against a second simulation and the kit
# ------------------------------------------------------------------------------

# Other geometries at ss_cold_low, driven by current instead of voltage. The
# 2u wide resistor at 20u tests the line drawn through the single 2u point.
case passives.simulation {
    set table [::cosine::table::load_passives [passive_table]]
    set folder [simulate passives {w1 1u l1 90u w2 2u l2 20u cw1 3u cl1 3u cw2 10u cl2 10u} rppd]
    set log [slurp [file join $folder ngspice.log]]
    if {[regexp -line -nocase {^\s*error.*$} $log line]} {
        error "ngspice on passives.sp: $line"
    }
    set figures [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] {
        dict set figures $name $value
    }
    foreach name {res1 res2 cap1 cap2} {
        expect {[dict exists $figures $name]} "ngspice printed no $name"
    }
    dict with figures {}

    set corner {-corner ss_cold_low}
    near "rppd 1u x 90u" [::cosine::table::resistance $table {*}$corner -w 1e-6 -l 90e-6] $res1 0.002
    near "rppd 2u x 20u" [::cosine::table::resistance $table {*}$corner -w 2e-6 -l 20e-6] $res2 0.002
    near "cap_cmim 3u x 3u" [::cosine::table::capacitor $table {*}$corner -w 3e-6 -l 3e-6] $cap1 0.002
    near "cap_cmim 10u x 10u" [::cosine::table::capacitor $table {*}$corner -w 10e-6 -l 10e-6] \
        $cap2 0.002
}

# Sheet resistance from cornerRES.lib (286 and 234 ohm in wcs and bcs) over
# the width that the kit widens twice by 6 nm, with tc1 170e-6 and tc2 0.4e-6
# about 27 C. Area and fringe capacitance from cornerCAP.lib (1.1 and 0.9
# times 1.5 fF/um2) and capacitors_mod.lib (40 aF/um), with tc1 3.6e-6 and
# tc2 2e-9. Each corner section differs from the next by 10 % or more.
case passives.kit {
    set table [::cosine::table::load_passives [passive_table]]
    foreach {corner temp sheet area} {ss_cold_low -20 286.0 1.65e-3 ff_hot_high 85 234.0 1.35e-3} {
        set fit [::cosine::table::passive_fit $table -corner $corner]
        set rise [expr {$temp - 27.0}]
        set resistor [expr {1.0 + 170e-6 * $rise + 0.4e-6 * $rise ** 2}]
        set capacitor [expr {1.0 + 3.6e-6 * $rise + 2e-9 * $rise ** 2}]
        near "Rsh $corner" [dict get $fit rppd widths 1e-06 rsh] \
            [expr {$sheet / 1.012 * $resistor}] 0.001
        near "Ca $corner" [dict get $fit cap_cmim ca] [expr {$area * $capacitor}] 0.001
        near "Cf $corner" [dict get $fit cap_cmim cf] [expr {40e-12 * $capacitor}] 0.01
    }

    set wcs [::cosine::table::resistance $table -corner ss_cold_low -w 1e-6 -l 90e-6]
    set bcs [::cosine::table::resistance $table -corner ff_hot_high -w 1e-6 -l 90e-6]
    above "rppd wcs over bcs" [expr {$wcs / $bcs}] 1.1
    set wcs [::cosine::table::capacitor $table -corner ss_cold_low -w 10e-6 -l 10e-6]
    set bcs [::cosine::table::capacitor $table -corner ff_hot_high -w 10e-6 -l 10e-6]
    above "cap_cmim wcs over bcs" [expr {$wcs / $bcs}] 1.1
}

# ------------------------------------------------------------------------------
# Ranges
# ------------------------------------------------------------------------------

# rppd is accepted at widths 1u and 2u and lengths 5u to 200u, cap_cmim at
# sides 2u to 40u.
case passives.edges {
    set table [::cosine::table::load_passives [passive_table]]
    set corner {-corner ff_hot_high}
    foreach {width length} {1e-6 5e-6 1e-6 200e-6 2e-6 5e-6 2e-6 200e-6} {
        above "rppd $width x $length" \
            [::cosine::table::resistance $table {*}$corner -w $width -l $length] 0
    }
    foreach {width length} {2e-6 2e-6 40e-6 40e-6 2e-6 40e-6} {
        above "cap_cmim $width x $length" \
            [::cosine::table::capacitor $table {*}$corner -w $width -l $length] 0
    }

    set refused {
        resistance {-w 1e-6 -l 4.99e-6} resistance {-w 1e-6 -l 200.1e-6}
        resistance {-w 0.99e-6 -l 50e-6} resistance {-w 1.5e-6 -l 50e-6}
        resistance {-w 2.01e-6 -l 50e-6}
        capacitor {-w 1.99e-6 -l 10e-6} capacitor {-w 40.1e-6 -l 10e-6}
        capacitor {-w 10e-6 -l 1.99e-6} capacitor {-w 10e-6 -l 40.1e-6}
    }
    foreach {lookup size} $refused {
        lassign [passive_refusal [list ::cosine::table::$lookup $table {*}$corner {*}$size]] \
            code message
        expect {$code eq {COSINE TABLE OFFGRID}} "$lookup $size: error code $code ($message)"
    }
}

# ------------------------------------------------------------------------------
# Bad tables and corners
# ------------------------------------------------------------------------------

case passives.unknown_corner {
    set table [::cosine::table::load_passives [passive_table]]
    foreach lookup {resistance capacitor} {
        lassign [passive_refusal [list ::cosine::table::$lookup $table \
                                      -corner nocorner -w 2e-6 -l 40e-6]] code message
        expect {$code eq {COSINE TABLE}} "$lookup: error code $code"
        expect {[string match "*unknown corner nocorner (corners: ss_cold_low, ff_hot_high)" \
                     $message]} "$lookup: unexpected message: $message"
    }
}

case passives.garbled {
    set good {
        "tt\trppd\t1e-06\t5e-06\t1354.59" "tt\trppd\t1e-06\t0.0001\t25761.7"
        "tt\trppd\t2e-06\t5e-05\t6496.24" "tt\tcap_cmim\t2e-06\t2e-06\t6.32e-15"
        "tt\tcap_cmim\t4e-05\t4e-05\t2.4064e-12" "tt\tcap_cmim\t5e-06\t2e-05\t1.52e-13"
    }
    set table [::cosine::table::load_passives [passive_file $good]]
    near "rppd 1u x 90u at tt" [::cosine::table::resistance $table -corner tt -w 1e-6 -l 90e-6] \
        23192.5 1e-5

    set cases [list \
        "*line 4 holds \"25761.7x\", not a number" [lreplace $good 1 1 "tt\trppd\t1e-06\t0.0001\t25761.7x"] \
        "*line 3 has 4 fields, expected 5" [lreplace $good 0 0 "tt\trppd\t1e-06\t5e-06"] \
        "*line 5 is at corner ss, which the header does not list" \
            [lreplace $good 2 2 "ss\trppd\t2e-06\t5e-05\t6496.24"] \
        "*corner tt has no cap_cmim rows" [lrange $good 0 2] \
        "*no width has two lengths*" [lreplace $good 1 1] \
        "*the area and perimeter fit gives*" [lreplace $good 5 5 "tt\tcap_cmim\t5e-06\t2e-05\t1.6e-13"]]
    foreach {pattern lines} $cases {
        lassign [passive_refusal {::cosine::table::load_passives [passive_file $lines]}] code message
        expect {$code eq {COSINE TABLE}} "error code $code ($message)"
        expect {[string match $pattern $message]} "unexpected message: $message"
    }
}

case passives.header_only {
    lassign [passive_refusal {::cosine::table::load_passives [passive_file {}]}] code message
    expect {$code eq {COSINE TABLE}} "error code $code"
    expect {[string match "*header only, no data rows" $message]} "unexpected message: $message"
    set path [file join [folder] passives.tsv]
    write $path ""
    lassign [passive_refusal {::cosine::table::load_passives $path}] code message
    expect {[string match "*file is empty" $message]} "unexpected message: $message"
}

# ------------------------------------------------------------------------------
# Failing runs
# ------------------------------------------------------------------------------

# A run that stops and a run whose data file is cut short must both end with
# status 1, and the old passive table must be gone with no part left.
foreach {script mode} {fake_ngspice.sh exit garble_ngspice.sh garble} {
    case passives.ngspice_$mode [string map [list SCRIPT $script MODE $mode] {
        variable passive_grid
        variable passive_limits
        variable cases
        set bin [folder]
        file copy [file join $cases SCRIPT] [file join $bin ngspice]
        file attributes [file join $bin ngspice] -permissions 0755
        set out [folder]
        write [file join $out passives.tsv] "old table\n"

        set path $::env(PATH)
        set ::env(COSINE_FAKE_NGSPICE) MODE
        set ::env(COSINE_REAL_NGSPICE) [auto_execok ngspice]
        set ::env(PATH) "$bin:$path"
        try {
            set result [tool characterise --grid $passive_grid --limits $passive_limits \
                             --out $out --work [folder] --corner tt --device passives]
        } finally {
            set ::env(PATH) $path
            unset ::env(COSINE_FAKE_NGSPICE) ::env(COSINE_REAL_NGSPICE)
        }
        set reason [string trim [dict get $result stderr]]
        expect {[dict get $result status] == 1} "exit [dict get $result status] ($reason)"
        expect {[string match "cosine-gain: passives tt*" $reason]} "reason names no run: $reason"
        set left [glob -nocomplain -directory $out *]
        expect {$left eq {}} "left behind: [lmap file $left {file tail $file}]"
    }]
}

case passives.length {
    variable passive_grid
    variable passive_limits
    set reason [refused 1 characterise --grid $passive_grid --limits $passive_limits \
                    --out [folder] --work [folder] --device passives --length 1u]
    expect {[string match "*passives are characterised over whole corners*" $reason]} \
        "unexpected reason: $reason"
}
