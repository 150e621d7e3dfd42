# ==============================================================================
# characterise.test    device tables against second simulations
# ==============================================================================

source [file join $root lib characterise.tcl]
source [file join $root lib table.tcl]

variable small_grid [file join $cases grid_small.tcl]
variable limits     [file join $root signoff otra.limits.toml]
variable small      {}
variable small_log  {}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# The small grid at the typical and the two extreme corners, run once and
# shared by the cases below.
proc small_tables {} {
    variable small
    variable small_log
    variable small_grid
    variable limits

    if {$small eq {}} {
        set out [file join [folder] tables]
        set result [tool characterise --grid $small_grid --limits $limits --out $out \
                        --work [file join [folder] work] --jobs 2 \
                        --corner tt --corner ss_cold_low --corner ff_hot_high]
        if {[dict get $result status] != 0} {
            error "small characterisation exited [dict get $result status]:\
                   [string trim [dict get $result stderr]]"
        }
        set small $out
        set small_log [dict get $result stdout]
    }
    return $small
}

# One row of a gm/ID table as a column dictionary, read straight from the
# file rather than through the lookup package.
proc table_row {path length vgs vds vsb} {
    set lines [split [slurp $path] \n]
    set names [split [lindex $lines 1] \t]
    foreach line [lrange $lines 2 end] {
        set fields [split $line \t]
        if {[llength $fields] != [llength $names]} {
            continue
        }
        lassign $fields l g d b
        if {abs($l - $length) < 1e-12 && abs($g - $vgs) < 1e-9
            && abs($d - $vds) < 1e-9 && abs($b - $vsb) < 1e-9} {
            set row [dict create]
            foreach name $names field $fields {
                dict set row $name $field
            }
            return $row
        }
    }
    error "[file tail $path] has no row at L $length, VGS $vgs, VDS $vds, VSB $vsb"
}

# Figures that a deck run on a kit device printed as name = value.
proc kit_simulate {deck device parameters} {
    set log [slurp [file join [simulate $deck $parameters $device] ngspice.log]]
    if {[regexp -line -nocase {^\s*error.*$} $log line]} {
        error "ngspice on $deck.sp: $line"
    }
    set figures [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] {
        dict set figures $name $value
    }
    return $figures
}

# Bias of the second simulation: the source is lifted off ground, so no node
# voltage matches the characteriser's deck.
proc bias {device vgs vds vsb} {
    if {[::cosine::grid::polarity $device] eq "nmos"} {
        return [dict create vs 0.2 sign 1 vgs $vgs vds $vds vsb $vsb]
    }
    return [dict create vs 1.1 sign -1 vgs $vgs vds $vds vsb $vsb]
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

case characterise.progress {
    set out [small_tables]
    variable small_log
    set lines [split [string trimright $small_log \n] \n]
    set total 22
    expect {[llength $lines] == $total + 1} "[llength $lines] lines, expected [expr {$total + 1}]"
    set count 0
    foreach line [lrange $lines 0 end-1] {
        incr count
        if {![regexp {^(\d+)/(\d+) (sg13_lv_[np]mos) (tt|ss_cold_low|ff_hot_high) (L=\S+u|fingers|pairs \S+)$} \
                  $line -> done all]} {
            error "progress line \"$line\""
        }
        expect {$done == $count && $all == $total} "progress line \"$line\" out of order"
    }
    expect {[string match "characterise: 22 runs in * s on 2 jobs, 13 tables in $out" [lindex $lines end]]} \
        "last line \"[lindex $lines end]\""
    foreach name {sg13_lv_nmos.tt.tsv sg13_lv_pmos.ff_hot_high.fingers.tsv mismatch.tsv
                  characterise.run} {
        expect {[file isfile [file join $out $name]]} "$name is missing"
    }
    expect {[glob -nocomplain -directory $out *.part] eq {}} "a .part file is left"
}

case characterise.header {
    set path [file join [small_tables] sg13_lv_pmos.ss_cold_low.tsv]
    set first [lindex [split [slurp $path] \n] 0]
    set fields [lsearch -all -inline -not -exact [split [string range $first 2 end] " "] {}]
    foreach field {generator=cosine-gain-characterise table=gm/ID device=sg13_lv_pmos
                   corner=ss_cold_low process=ss vdd=1.14 temp=-20 kit=ihp-sg13g2} {
        expect {$field in $fields} "header lacks $field: $first"
    }
    expect {[regexp {kit_version=\S+  models=[0-9a-f]{12}} $first]} "no kit version: $first"
}

# ------------------------------------------------------------------------------
# Each column against a second simulation
# ------------------------------------------------------------------------------

# Drain current and its slopes by finite differences of 5 mV about the point,
# at a source lifted off ground.
foreach device {sg13_lv_nmos sg13_lv_pmos} {
    case characterise.dc.$device [string map [list DEVICE $device] {
        set path [file join [small_tables] DEVICE.tt.tsv]
        set row [table_row $path 1e-6 0.6 0.5 0.3]
        set step 0.005
        set figures [kit_simulate device_dc DEVICE \
                         [dict merge [bias DEVICE 0.6 0.5 0.3] \
                              [dict create step $step w 10u l 1u ng 1 rl 1]]]
        dict with figures {}
        set gm  [expr {($id_gate_up - $id_gate_down) / (2 * $step)}]
        set gds [expr {($id_drain_up - $id_drain_down) / (2 * $step)}]
        set gmb [expr {($id_body_down - $id_body_up) / (2 * $step)}]

        near ID/W   [dict get $row ID/W]   [expr {$id0 / 10e-6}] 0.002
        near gm/ID  [dict get $row gm/ID]  [expr {$gm / $id0}] 0.01
        near gds/ID [dict get $row gds/ID] [expr {$gds / $id0}] 0.03
        near gmb/gm [dict get $row gmb/gm] [expr {$gmb / $gm}] 0.03
        near VDSsat [dict get $row VDSsat] $vdsat 0.002
    }]
}

# Gate, drain and source driven at 1 MHz in turn. The capacitances come from
# the imaginary terminal currents and fT from the current gain.
foreach device {sg13_lv_nmos sg13_lv_pmos} {
    case characterise.ac.$device [string map [list DEVICE $device] {
        set path [file join [small_tables] DEVICE.tt.tsv]
        set row [table_row $path 1e-6 0.6 0.5 0.3]
        set figures [kit_simulate device_ac DEVICE \
                         [dict merge [bias DEVICE 0.6 0.5 0.3] [dict create w 10u l 1u]]]
        dict with figures {}

        near Cgg/W [dict get $row Cgg/W] [expr {$cgg / 10e-6}] 0.01
        near Cgd/W [dict get $row Cgd/W] [expr {$cgd / 10e-6}] 0.02
        near Cgs/W [dict get $row Cgs/W] [expr {$cgs / 10e-6}] 0.02
        near Cdb/W [dict get $row Cdb/W] [expr {$cdb / 10e-6}] 0.02
        near fT    [dict get $row fT]    $ft 0.01
    }]
}

# Saturation, so the slope between VDS 0.3 and 0.7 V stands for the slope at
# 0.5 V to well under a quarter.
case characterise.gds_hand {
    set path [file join [small_tables] sg13_lv_nmos.tt.tsv]
    set low    [table_row $path 1e-6 0.6 0.3 0]
    set middle [table_row $path 1e-6 0.6 0.5 0]
    set high   [table_row $path 1e-6 0.6 0.7 0]
    set hand [expr {([dict get $high ID/W] - [dict get $low ID/W])
                    / (0.4 * [dict get $middle ID/W])}]
    above "gds/ID by hand" $hand 0
    near gds/ID [dict get $middle gds/ID] $hand 0.25
}

# A common-source stage of 16 fingers measures Cgd from the Miller effect,
# without reading a model capacitance. The single-finger row would be 40 %
# high.
case characterise.miller {
    set table [::cosine::table::load_fingers \
                   [file join [small_tables] sg13_lv_nmos.tt.fingers.tsv]]
    set figures [kit_simulate miller sg13_lv_nmos \
                     [dict merge [bias sg13_lv_nmos 0.7 0.6 0] \
                          [dict create w 160u l 0.5u ng 16 rl 500]]]
    dict with figures {}
    below "gain" $gain -5
    set many [expr {160e-6 * [::cosine::table::capacitance $table Cgd/W -l 0.5e-6 -ng 16 -vgs 0.7]}]
    set one  [expr {160e-6 * [::cosine::table::capacitance $table Cgd/W -l 0.5e-6 -ng 1 -vgs 0.7]}]
    near "Cgd at 16 fingers" $many $cmiller 0.03
    above "single-finger error" [expr {abs($one - $cmiller) / $cmiller}] 0.2
}

# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------

case characterise.pair_split {
    # r = dbeta - (gm/ID) dVT with dVT 2 mV and dbeta 1 %
    foreach {g1 g2} {20.0 5.0 5.0 20.0} {
        set r1 [expr {0.01 - $g1 * 0.002}]
        set r2 [expr {0.01 - $g2 * 0.002}]
        lassign [::cosine::characterise::pair_split $r1 $r2 $g1 $g2] dvt dbeta
        within dVT $dvt 0.002 1e-12
        within dbeta $dbeta 0.01 1e-12
    }
    expect {[catch {::cosine::characterise::pair_split 0.1 0.2 5 5}]} "equal gm/ID taken"
}

case characterise.sigma {
    near sigma [::cosine::characterise::sigma {1 2 3 4}] [expr {sqrt(5.0 / 3.0)}] 1e-12
    near sigma [::cosine::characterise::sigma {4 3 2 1}] [expr {sqrt(5.0 / 3.0)}] 1e-12
    expect {[catch {::cosine::characterise::sigma {1}}]} "a sigma of one value taken"
}

# The kit draws delvto with sigma A/sqrt(WL) per device and factuo, dW and dL
# beside it, so a pair has sqrt(2) times each. 200 pairs hold a sigma to
# about 5 %, so a factor of sqrt(2) shows.
case characterise.mismatch_kit {
    set kit {
        sg13_lv_nmos {delvto 0.0039 factuo 0.005 dw 4e-9 dl 2e-9}
        sg13_lv_pmos {delvto 0.0022 factuo 0.0033 dw 4e-9 dl 2e-9}
    }
    set lines [lrange [split [string trim [slurp [file join [small_tables] mismatch.tsv]]] \n] 2 end]
    expect {[llength $lines] == 4} "[llength $lines] pair rows, expected 4"
    foreach line $lines {
        lassign [split $line \t] device width length count pairs weak strong \
            sigma_vt sigma_beta avt abeta
        dict with kit $device {}
        set area [expr {$width * $length * 1e12}]
        set hand_vt [expr {sqrt(2.0) * $delvto * 1e-6}]
        set hand_beta [expr {sqrt(2.0) * 1e-6 * sqrt($factuo ** 2
                             + $area * (($dw / $width) ** 2 + ($dl / $length) ** 2))}]
        near "AVT $device $width/$length" $avt $hand_vt 0.15
        near "Abeta $device $width/$length" $abeta $hand_beta 0.2
    }
}

# ------------------------------------------------------------------------------
# Regeneration
# ------------------------------------------------------------------------------

case characterise.regenerate {
    variable small_grid
    variable limits
    set first [small_tables]
    set out [file join [folder] tables]
    set result [tool characterise --grid $small_grid --limits $limits --out $out \
                    --work [file join [folder] work] --jobs 3 \
                    --corner tt --corner ss_cold_low --corner ff_hot_high]
    expect {[dict get $result status] == 0} "exit [dict get $result status]"
    foreach path [glob -directory $first *.tsv] {
        set name [file tail $path]
        expect {[slurp $path] eq [slurp [file join $out $name]]} "$name differs"
    }
}

# One length at one corner: the same header and the same rows as the full
# table holds for that length.
case characterise.slice {
    variable small_grid
    variable limits
    set full [file join [small_tables] sg13_lv_pmos.tt.tsv]
    set out [file join [folder] tables]
    set result [tool characterise --grid $small_grid --limits $limits --out $out \
                    --work [file join [folder] work] --jobs 2 \
                    --corner tt --device sg13_lv_pmos --length 1u]
    expect {[dict get $result status] == 0} "exit [dict get $result status]"
    set lines [split [slurp $full] \n]
    set expected [list {*}[lrange $lines 0 1] {*}[lsearch -all -inline $lines "1e-06\t*"]]
    set slice [file join $out sg13_lv_pmos.tt.tsv]
    expect {[slurp $slice] eq "[join $expected \n]\n"} "the slice differs from the full table"
    set names [lsort [lmap path [glob -directory $out *] {file tail $path}]]
    expect {$names eq {characterise.run sg13_lv_pmos.tt.fingers.tsv sg13_lv_pmos.tt.tsv}} \
        "slice wrote $names"
}

# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

case characterise.unknown_corner {
    variable small_grid
    variable limits
    set reason [refused 1 characterise --grid $small_grid --limits $limits \
                    --out [folder] --work [folder] --corner nocorner]
    expect {[string match "*unknown corner nocorner*tt, ss_cold_low*" $reason]} \
        "unexpected reason: $reason"
}

case characterise.nokit {
    variable small_grid
    variable cases
    set reason [refused 1 characterise --grid $small_grid \
                    --limits [file join $cases limits_nokit.toml] --out [folder] --work [folder]]
    expect {[string match "*kit nokit is not installed*" $reason]} "unexpected reason: $reason"
}

case characterise.limits_missing {
    variable small_grid
    set reason [refused 1 characterise --grid $small_grid \
                    --limits [file join [folder] absent.toml] --out [folder] --work [folder]]
    expect {[string match "*absent.toml: no such limits file*" $reason]} "unexpected reason: $reason"
}

case characterise.limits_garbled {
    variable small_grid
    set path [file join [folder] garbled.toml]
    write $path "kind = \"analog\"\n\[\[corner\]\nname = \"tt\"\n"
    set reason [refused 1 characterise --grid $small_grid --limits $path \
                    --out [folder] --work [folder]]
    expect {[string match "*garbled.toml: not valid TOML*" $reason]} "unexpected reason: $reason"
}

case characterise.usage {
    variable small_grid
    variable limits
    refused 2 characterise --jobs 0
    refused 2 characterise --jobs two
    refused 2 characterise --length abc --out [folder]
    refused 2 characterise --length 1u
    refused 2 characterise --corner
    refused 2 characterise --frobnicate 1
    set reason [refused 1 characterise --grid $small_grid --limits $limits --out [folder] \
                    --work [folder] --length 0.7u]
    expect {[string match "*length 0.7u is not in the grid*" $reason]} "unexpected reason: $reason"
    set reason [refused 1 characterise --grid $small_grid --limits $limits --out [folder] \
                    --work [folder] --device sg13_hv_nmos]
    expect {[string match "*device sg13_hv_nmos is not in the grid*" $reason]} \
        "unexpected reason: $reason"
}

# ------------------------------------------------------------------------------
# Failing ngspice
# ------------------------------------------------------------------------------

# A stand-in ngspice on PATH fails in one of three ways. The run must end
# with status 1, and the old tables of the selection must be gone with no
# part left.
foreach mode {exit error truncate} {
    case characterise.ngspice_$mode [string map [list MODE $mode] {
        variable small_grid
        variable limits
        variable cases
        set bin [folder]
        file copy [file join $cases fake_ngspice.sh] [file join $bin ngspice]
        file attributes [file join $bin ngspice] -permissions 0755
        set out [folder]
        write [file join $out sg13_lv_nmos.tt.tsv] "old table\n"
        write [file join $out sg13_lv_nmos.tt.fingers.tsv] "old table\n"

        set path $::env(PATH)
        set ::env(COSINE_FAKE_NGSPICE) MODE
        set ::env(COSINE_REAL_NGSPICE) [auto_execok ngspice]
        set ::env(PATH) "$bin:$path"
        try {
            set result [tool characterise --grid $small_grid --limits $limits \
                             --out $out --work [folder] --corner tt --device sg13_lv_nmos]
        } finally {
            set ::env(PATH) $path
            unset ::env(COSINE_FAKE_NGSPICE) ::env(COSINE_REAL_NGSPICE)
        }
        set reason [string trim [dict get $result stderr]]
        expect {[dict get $result status] == 1} "exit [dict get $result status] ($reason)"
        expect {[string match "cosine-gain: sg13_lv_nmos tt *" $reason]} \
            "reason names no run: $reason"
        set left [glob -nocomplain -directory $out *]
        expect {$left eq {}} "left behind: [lmap path $left {file tail $path}]"
    }]
}

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

case characterise.summary {
    variable small_grid
    variable limits
    set folder [small_tables]
    set out [file join [folder] characterisation.rst]
    set result [tool summary --tables $folder --grid $small_grid --limits $limits --out $out]
    expect {[dict get $result status] == 0} "exit [dict get $result status]: [dict get $result stderr]"
    set text [slurp $out]
    foreach heading {{1. Tables} {2. Run time} {3. Current density and intrinsic gain}
                     {4. Capacitance against finger count} {5. Pair mismatch}} {
        expect {[string first "\n$heading\n" $text] >= 0} "no section $heading"
    }

    # first figure of Section 3 (NMOS, shortest length, tt) against the lookup
    set table [::cosine::table::load [file join $folder sg13_lv_nmos.tt.tsv]]
    set density [::cosine::table::lookup $table ID/W -l 0.5e-6 -gmid 10 -vds 0.6 -vsb 0]
    set line [lsearch -inline -regexp [split $text \n] {^10 }]
    expect {[lindex $line 1] eq [format %.4g $density]} \
        "Section 3 gives \"[lindex $line 1]\" at gm/ID 10, the lookup [format %.4g $density]"
}

case characterise.summary_missing {
    variable small_grid
    variable limits
    set out [file join [folder] characterisation.rst]
    refused 1 summary --tables [folder] --grid $small_grid --limits $limits --out $out
    expect {![file exists $out] && ![file exists $out.part]} "a document was written"
}
