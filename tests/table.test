# ==============================================================================
# table.test           table lookup on small synthetic tables
# ==============================================================================

source [file join $root lib table.tcl]

# ------------------------------------------------------------------------------
# Synthetic tables
# ------------------------------------------------------------------------------

variable header_line "# generator=cosine-gain-characterise  table=gm/ID  device=sg13_lv_nmos  corner=tt"
variable column_line [join {L VGS VDS VSB ID/W gm/ID gds/ID gmb/gm Cgg/W Cgd/W Cgs/W Cdb/W fT VDSsat} \t]

# ID/W is multilinear in VGS, VDS and VSB, so interpolation must give it
# exactly. gm/ID peaks at VGS 0.4 V.
proc density {length vgs vds vsb} {
    return [expr {$length * 1e6 + 2 * $vgs + 3 * $vds + 5 * $vgs * $vds + 7 * $vsb}]
}

proc synthetic_lines {} {
    set lines {}
    foreach length {1e-06 2e-06} {
        foreach vsb {0 0.3} {
            foreach vds {0.1 0.5} {
                foreach vgs {0.2 0.4 0.6} gmid {10 20 5} {
                    lappend lines [join [list $length $vgs $vds $vsb \
                        [format %.10g [density $length $vgs $vds $vsb]] $gmid \
                        0.5 0.2 1e-9 2e-10 7e-10 3e-10 1e9 0.1] \t]
                }
            }
        }
    }
    return $lines
}

proc synthetic {{lines {}} {header {}} {columns {}}} {
    variable header_line
    variable column_line
    if {$lines eq {}} {
        set lines [synthetic_lines]
    }
    if {$header eq {}} {
        set header $header_line
    }
    if {$columns eq {}} {
        set columns $column_line
    }
    set path [file join [folder] sg13_lv_nmos.tt.tsv]
    write $path "[join [list $header $columns {*}$lines] \n]\n"
    return $path
}

# a load or lookup that must fail with the given words in its message
proc refuses {pattern script} {
    if {![catch {uplevel 1 $script} message]} {
        error "accepted: [string trim $script]"
    }
    if {![string match $pattern $message]} {
        error "unexpected message: $message"
    }
}

# ------------------------------------------------------------------------------
# Lookup
# ------------------------------------------------------------------------------

case table.grid_points {
    set table [::cosine::table::load [synthetic]]
    foreach {length vgs vds vsb} {1e-6 0.2 0.1 0  2e-6 0.6 0.5 0.3  1e-6 0.4 0.5 0.3} {
        within "ID/W at $length $vgs $vds $vsb" \
            [::cosine::table::lookup $table ID/W -l $length -vgs $vgs -vds $vds -vsb $vsb] \
            [density $length $vgs $vds $vsb] 1e-9
    }
    within gm/ID [::cosine::table::lookup $table gm/ID -l 1e-6 -vgs 0.4 -vds 0.1 -vsb 0] 20 1e-12
}

case table.interpolation {
    set table [::cosine::table::load [synthetic]]
    foreach {length vgs vds vsb} {2e-6 0.3 0.3 0.15  1e-6 0.55 0.2 0.05  1e-6 0.25 0.45 0.29} {
        within "ID/W at $length $vgs $vds $vsb" \
            [::cosine::table::lookup $table ID/W -l $length -vgs $vgs -vds $vds -vsb $vsb] \
            [density $length $vgs $vds $vsb] 1e-9
    }
    within gm/ID [::cosine::table::lookup $table gm/ID -l 1e-6 -vgs 0.5 -vds 0.3 -vsb 0] 12.5 1e-9
}

# gm/ID 15 lies on both sides of the peak, at VGS 0.3 V and 0.4667 V.
case table.gmid_falling_side {
    set table [::cosine::table::load [synthetic]]
    set gate [::cosine::table::vgs $table -l 1e-6 -gmid 15 -vds 0.1 -vsb 0]
    within VGS $gate [expr {0.4 + 0.2 / 3.0}] 1e-9
    within "ID/W at gm/ID 15" \
        [::cosine::table::lookup $table ID/W -l 1e-6 -gmid 15 -vds 0.3 -vsb 0.3] \
        [density 1e-6 $gate 0.3 0.3] 1e-9
    within "VGS at the least gm/ID" [::cosine::table::vgs $table -l 1e-6 -gmid 5 -vds 0.1 -vsb 0] \
        0.6 1e-12
}

case table.gmid_off_grid {
    set table [::cosine::table::load [synthetic]]
    refuses "*gm/ID = 20.01 is above the largest*" {
        ::cosine::table::vgs $table -l 1e-6 -gmid 20.01 -vds 0.1 -vsb 0
    }
    refuses "*gm/ID = 4.99 is below the least*" {
        ::cosine::table::vgs $table -l 1e-6 -gmid 4.99 -vds 0.1 -vsb 0
    }
}

case table.edges {
    set table [::cosine::table::load [synthetic]]
    foreach {vgs vds vsb} {0.2 0.1 0  0.6 0.5 0.3} {
        ::cosine::table::lookup $table ID/W -l 1e-6 -vgs $vgs -vds $vds -vsb $vsb
    }
    foreach {name vgs vds vsb} {
        VGS 0.1999 0.3 0.1   VGS 0.6001 0.3 0.1
        VDS 0.3 0.0999 0.1   VDS 0.3 0.5001 0.1
        VSB 0.3 0.3 -0.0001  VSB 0.3 0.3 0.3001
    } {
        refuses "*$name = * is off the grid*" {
            ::cosine::table::lookup $table ID/W -l 1e-6 -vgs $vgs -vds $vds -vsb $vsb
        }
    }
    catch {::cosine::table::lookup $table ID/W -l 1e-6 -vgs 0.7 -vds 0.3 -vsb 0} message options
    expect {[dict get $options -errorcode] eq {COSINE TABLE OFFGRID}} \
        "off-grid error code [dict get $options -errorcode]"
    catch {::cosine::table::lookup $table ID/W -l 1e-6 -gmid 21 -vds 0.3 -vsb 0} message options
    expect {[dict get $options -errorcode] eq {COSINE TABLE OFFGRID}} \
        "gm/ID above the peak has error code [dict get $options -errorcode]"
    catch {::cosine::table::lookup $table ID/W -l 1.5e-6 -vgs 0.3 -vds 0.3 -vsb 0} message options
    expect {[dict get $options -errorcode] eq {COSINE TABLE}} \
        "an uncharacterised length has error code [dict get $options -errorcode]"
    refuses "*L = 1.5u is not a characterised length*" {
        ::cosine::table::lookup $table ID/W -l 1.5e-6 -vgs 0.3 -vds 0.3 -vsb 0.1
    }
    refuses "*L = 3u is not a characterised length*" {
        ::cosine::table::lookup $table ID/W -l 3e-6 -vgs 0.3 -vds 0.3 -vsb 0.1
    }
}

case table.bad_requests {
    set table [::cosine::table::load [synthetic]]
    refuses "*unknown column Id/W*" {
        ::cosine::table::lookup $table Id/W -l 1e-6 -vgs 0.3 -vds 0.3 -vsb 0
    }
    refuses "*lookup needs -vsb*" {
        ::cosine::table::lookup $table ID/W -l 1e-6 -vgs 0.3 -vds 0.3
    }
    refuses "*one of -vgs and -gmid*" {
        ::cosine::table::lookup $table ID/W -l 1e-6 -vgs 0.3 -gmid 10 -vds 0.3 -vsb 0
    }
    refuses "*VGS = abc is not a number*" {
        ::cosine::table::lookup $table ID/W -l 1e-6 -vgs abc -vds 0.3 -vsb 0
    }
}

case table.length_subset {
    set table [::cosine::table::load [synthetic] {2e-6}]
    within ID/W [::cosine::table::lookup $table ID/W -l 2e-6 -vgs 0.2 -vds 0.1 -vsb 0] \
        [density 2e-6 0.2 0.1 0] 1e-9
    refuses "*not a characterised length*" {
        ::cosine::table::lookup $table ID/W -l 1e-6 -vgs 0.2 -vds 0.1 -vsb 0
    }
}

# ------------------------------------------------------------------------------
# Bad tables
# ------------------------------------------------------------------------------

case table.missing {
    refuses "*no such table*" {::cosine::table::load [file join [folder] absent.tsv]}
}

case table.empty {
    set path [file join [folder] empty.tsv]
    write $path ""
    refuses "*file is empty*" {::cosine::table::load $path}
}

case table.header_only {
    variable header_line
    variable column_line
    set path [file join [folder] header.tsv]
    write $path "$header_line\n$column_line\n"
    refuses "*header only*" {::cosine::table::load $path}
}

case table.wrong_generator {
    set path [synthetic {} "# generator=other  table=gm/ID  device=sg13_lv_nmos  corner=tt"]
    refuses "*generator*" {::cosine::table::load $path}
}

case table.wrong_kind {
    set path [synthetic {} "# generator=cosine-gain-characterise  table=capacitance  device=sg13_lv_nmos  corner=tt"]
    refuses "*not a gm/ID table*" {::cosine::table::load $path}
}

case table.wrong_columns {
    variable column_line
    set path [synthetic {} {} [string map {gds/ID gds} $column_line]]
    refuses "*line 2 has columns*" {::cosine::table::load $path}
}

case table.garbled_values {
    foreach {word pattern} {nan *not\ numbers\ alone* inf *not\ numbers\ alone* abc *not\ a\ number*} {
        set lines [synthetic_lines]
        set fields [split [lindex $lines 7] \t]
        lset fields 9 $word
        lset lines 7 [join $fields \t]
        set path [synthetic $lines]
        refuses "*line 10*$pattern" {::cosine::table::load $path}
    }
}

case table.short_row {
    set lines [synthetic_lines]
    lset lines 4 [join [lrange [split [lindex $lines 4] \t] 0 end-1] \t]
    refuses "*line 7 has 13 fields, expected 14*" {::cosine::table::load [synthetic $lines]}
}

case table.missing_row {
    set lines [lreplace [synthetic_lines] 15 15]
    refuses "*rows do not fill whole lengths*" {::cosine::table::load [synthetic $lines]}
}

case table.swapped_rows {
    set lines [synthetic_lines]
    set first [lindex $lines 14]
    lset lines 14 [lindex $lines 15]
    lset lines 15 $first
    refuses "*line 17 holds the point*" {::cosine::table::load [synthetic $lines]}
}

case table.repeated_length {
    set lines [synthetic_lines]
    set lines [list {*}[lrange $lines 0 11] {*}[lrange $lines 0 11]]
    refuses "*length 1u appears twice*" {::cosine::table::load [synthetic $lines]}
}

# ------------------------------------------------------------------------------
# Capacitance against finger count
# ------------------------------------------------------------------------------

# Cgd/W at one and four fingers, linear in 1/ng in between.
proc finger_table {{drop {}} {extra {}}} {
    set lines [list \
        "# generator=cosine-gain-characterise  table=capacitance  device=sg13_lv_nmos  corner=tt" \
        [join {L NG VGS VDS VSB Cgg/W Cgd/W Cgs/W Cdb/W} \t]]
    foreach count {1 4} {
        foreach vgs {0.4 0.8} cgd [expr {$count == 1 ? {1.0e-9 1.2e-9} : {0.4e-9 0.6e-9}}] {
            set line [join [list 1e-06 $count $vgs 0.6 0 2e-9 $cgd 1e-9 0.5e-9] \t]
            if {$line ne $drop} {
                lappend lines $line
            }
        }
    }
    lappend lines {*}$extra
    set path [file join [folder] sg13_lv_nmos.tt.fingers.tsv]
    write $path "[join $lines \n]\n"
    return $path
}

case table.fingers {
    set table [::cosine::table::load_fingers [finger_table]]
    within "Cgd/W at 4 fingers" [::cosine::table::capacitance $table Cgd/W -l 1e-6 -ng 4 -vgs 0.4] \
        0.4e-9 1e-18
    within "Cgd/W at 2 fingers" [::cosine::table::capacitance $table Cgd/W -l 1e-6 -ng 2 -vgs 0.6] \
        0.7e-9 1e-18
    within "factor at 4 fingers" [::cosine::table::finger_factor $table Cgd/W -l 1e-6 -ng 4 -vgs 0.8] \
        0.5 1e-12
    refuses "*ng = 5 is off the grid*" {::cosine::table::capacitance $table Cgd/W -l 1e-6 -ng 5 -vgs 0.4}
    refuses "*ng = 0.5 is not a finger count*" {::cosine::table::capacitance $table Cgd/W -l 1e-6 -ng 0.5 -vgs 0.4}
    refuses "*VGS = 0.81 is off the grid*" {::cosine::table::capacitance $table Cgd/W -l 1e-6 -ng 2 -vgs 0.81}
    refuses "*L = 2e-6 is not a characterised length*" {::cosine::table::capacitance $table Cgd/W -l 2e-6 -ng 2 -vgs 0.4}
}

case table.fingers_incomplete {
    refuses "*lacks a VGS*" {::cosine::table::load_fingers [finger_table [join {1e-06 4 0.8 0.6 0 2e-9 0.6e-9 1e-9 0.5e-9} \t]]}
    refuses "*repeats L*" {::cosine::table::load_fingers [finger_table {} [list [join {1e-06 4 0.8 0.6 0 2e-9 0.6e-9 1e-9 0.5e-9} \t]]]}
}

# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------

proc mismatch_table {rows} {
    set lines [list \
        "# generator=cosine-gain-characterise  table=mismatch  corner=tt  seed=1" \
        [join {device W L NG pairs VGS_weak VGS_strong sigma_dVT sigma_dbeta AVT Abeta} \t]]
    foreach row $rows {
        lappend lines [join $row \t]
    }
    set path [file join [folder] mismatch.tsv]
    write $path "[join $lines \n]\n"
    return $path
}

# The larger AVT and the larger Abeta, whichever row holds them.
case table.mismatch_larger {
    set small {sg13_lv_nmos 1e-05 1e-06 1 200 0.3 0.9 0.001 0.006 3e-09 2e-08}
    set large {sg13_lv_nmos 4e-05 5e-06 4 200 0.3 0.9 0.0004 0.001 5e-09 1e-08}
    foreach rows [list [list $small $large] [list $large $small]] {
        set coefficients [::cosine::table::mismatch [mismatch_table $rows] sg13_lv_nmos]
        within AVT [dict get $coefficients avt] 5e-9 1e-18
        within Abeta [dict get $coefficients abeta] 2e-8 1e-18
    }
    refuses "*no pairs of sg13_lv_pmos*" {
        ::cosine::table::mismatch [mismatch_table [list $small]] sg13_lv_pmos
    }
    refuses "*not a number*" {
        ::cosine::table::mismatch [mismatch_table [list [lreplace $small 9 9 5mV]]] sg13_lv_nmos
    }
}
