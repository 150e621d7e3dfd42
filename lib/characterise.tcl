# ==============================================================================
# characterise.tcl     device and passive tables from ngspice
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] limits.tcl]
source [file join [file dirname [file normalize [info script]]] grid.tcl]
source [file join [file dirname [file normalize [info script]]] wrdata.tcl]
source [file join [file dirname [file normalize [info script]]] pool.tcl]

namespace eval ::cosine::characterise {
    namespace export run plan pair_split sigma cores

    variable library [file normalize [info script]]

    variable pi [expr {acos(-1.0)}]

    # table layouts
    variable columns {
        L VGS VDS VSB ID/W gm/ID gds/ID gmb/gm Cgg/W Cgd/W Cgs/W Cdb/W fT VDSsat
    }
    variable finger_columns {L NG VGS VDS VSB Cgg/W Cgd/W Cgs/W Cdb/W}
    variable pair_columns {
        device W L NG pairs VGS_weak VGS_strong sigma_dVT sigma_dbeta AVT Abeta
    }

    # PSP operating-point values read per device
    variable sweep_values {ids gm gds gmb cgg cgd cgs cgsol cgdol cjd cbd vdss}
    variable cap_values   {cgg cgd cgs cgsol cgdol cjd cbd}

    # model files whose checksum names the kit version
    variable model_files {
        models/cornerMOSlv.lib models/sg13g2_moslv_mod.lib
        models/sg13g2_moslv_parm.lib models/sg13g2_moslv_mismatch.lib
        models/sg13g2_moslv_mod_mismatch.lib osdi/psp103.osdi
    }
    variable passive_files {
        models/cornerRES.lib models/resistors_mod.lib
        models/cornerCAP.lib models/capacitors_mod.lib osdi/r3_cmc.osdi
    }

    # passive geometries, W and L in um
    variable passive_sizes {
        rppd     {{1 5} {1 100} {1 200} {2 50}}
        cap_cmim {{2 2} {40 40} {5 20}}
    }
    variable passive_columns {corner device W L value}

    # The resistors see 10 mV about mid-rail, the capacitors 1 V of AC.
    variable passive_drop      0.01
    variable passive_frequency 1e6
}

proc ::cosine::characterise::fail {message} {
    throw {COSINE CHARACTERISE} $message
}

# ------------------------------------------------------------------------------
# Kit
# ------------------------------------------------------------------------------

proc ::cosine::characterise::kit {name} {
    variable model_files
    variable passive_files

    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq {}} {
        fail "PDK_ROOT is not set"
    }
    set root [file join $::env(PDK_ROOT) $name]
    set spice [file join $root libs.tech ngspice]
    if {![file isdirectory $spice]} {
        fail "kit $name is not installed (no ngspice models for it under PDK_ROOT)"
    }
    if {$name ne "ihp-sg13g2"} {
        fail "kit $name: the characteriser knows the lv devices of ihp-sg13g2 only"
    }
    set paths [lmap file $model_files {file join $spice $file}]
    set passive_paths [lmap file $passive_files {file join $spice $file}]
    foreach path [list {*}$paths {*}$passive_paths [file join $spice .spiceinit]] {
        if {![file isfile $path]} {
            fail "kit $name: [file tail $path] is missing"
        }
    }

    # version: release heading of the change log and a checksum of the models
    set release unknown
    set changelog [file join $root CHANGELOG.md]
    if {[file isfile $changelog]} {
        set channel [open $changelog r]
        set text [read $channel]
        close $channel
        if {[regexp -line {^## \[([^\]]+)\] - (\S+)} $text -> tag date]} {
            set release "$tag/$date"
        }
    }

    return [dict create name $name spice $spice spiceinit [file join $spice .spiceinit] \
                version "$release" models [checksum $name $paths] \
                passive_models [checksum $name $passive_paths]]
}

proc ::cosine::characterise::checksum {name paths} {
    if {[catch {exec sha256sum {*}$paths} sums]} {
        fail "kit $name: sha256sum failed ($sums)"
    }
    set digest [lindex [exec sha256sum << [join [lmap line [split $sums \n] {lindex $line 0}] \n]] 0]
    return [string range $digest 0 11]
}

# nproc follows OMP_NUM_THREADS, which the test runner and the runs set to 1,
# so both are taken out of its environment.
proc ::cosine::characterise::cores {} {
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count]
        || ![string is integer -strict $count] || $count < 1} {
        fail "nproc did not give the number of cores ($count)"
    }
    return $count
}

# ------------------------------------------------------------------------------
# Formatting
# ------------------------------------------------------------------------------

proc ::cosine::characterise::micron {metres} {
    return "[format %.6g [expr {$metres * 1e6}]]u"
}

proc ::cosine::characterise::number {value} {
    return [format %.6g $value]
}

proc ::cosine::characterise::finite {value} {
    return [expr {[string is double -strict $value] && $value == $value
                  && abs($value) < 1e300}]
}

# instance name of the PSP device inside the kit's subcircuit
proc ::cosine::characterise::inner {instance device} {
    return "@n.$instance.n$device"
}

proc ::cosine::characterise::header {kind device corner kit grid} {
    set fields [list "generator=cosine-gain-characterise" "table=$kind"]
    if {$device ne {}} {
        lappend fields "device=$device"
    }
    foreach key {name process vdd temp res cap} {
        set value [dict get $corner $key]
        if {$value eq {}} {
            set value -
        }
        lappend fields "[expr {$key eq {name} ? {corner} : $key}]=$value"
    }
    lappend fields "kit=[dict get $kit name]" "kit_version=[dict get $kit version]" \
        "models=[dict get $kit models]" "finger=[micron [expr {[dict get $grid finger_um] * 1e-6}]]"
    return "# [join $fields {  }]"
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

proc ::cosine::characterise::prologue {title library corner} {
    return [join [list \
        "* cosine-gain characterise: $title" \
        ".lib cornerMOSlv.lib $library" \
        ".temp [dict get $corner temp]" \
        {}] \n]
}

proc ::cosine::characterise::control {lines} {
    return [join [list {} .control "set num_threads=1" "set wr_singlescale" \
                      "set wr_vecnames" {*}$lines .endc .end {}] \n]
}

# One channel length over the full VGS, VDS and VSB grid. Voltages are given
# as magnitudes; a PMOS sits at negative gate and drain with its body above
# the source.
proc ::cosine::characterise::sweep_deck {device corner length grid} {
    variable sweep_values

    set sign [expr {[::cosine::grid::polarity $device] eq "nmos" ? 1 : -1}]
    set width [expr {[dict get $grid finger_um] * 1e-6}]
    lassign [dict get $grid vgs_sweep] gstart gstop gstep
    lassign [dict get $grid vds_sweep] dstart dstop dstep

    set text [prologue "$device [dict get $corner name] L=[micron $length]" \
                  mos_[dict get $corner process] $corner]
    append text [join [list \
        "vg g 0 0" \
        "vd d 0 0" \
        "vb b 0 0" \
        "xm d g 0 b $device w=[micron $width] l=[micron $length] ng=1" \
        ""] \n]

    set vectors [list v(g) v(d) v(b)]
    foreach value $sweep_values {
        lappend vectors "[inner xm $device]\[$value\]"
    }
    set lines [list "save [join $vectors]"]
    set index 0
    foreach vsb [dict get $grid vsb_values] {
        incr index
        lappend lines "alter vb dc = [number [expr {-$sign * $vsb}]]" \
            [format "dc vg %s %s %s vd %s %s %s" \
                 [number [expr {$sign * $gstart}]] [number [expr {$sign * $gstop}]] \
                 [number [expr {$sign * $gstep}]] \
                 [number [expr {$sign * $dstart}]] [number [expr {$sign * $dstop}]] \
                 [number [expr {$sign * $dstep}]]] \
            "wrdata vsb$index.dat [join $vectors]"
    }
    append text [control $lines]
    return $text
}

# Every length at every finger count, at a few operating points.
proc ::cosine::characterise::fingers_deck {device corner lengths grid} {
    variable cap_values

    set sign [expr {[::cosine::grid::polarity $device] eq "nmos" ? 1 : -1}]
    set finger [expr {[dict get $grid finger_um] * 1e-6}]

    set text [prologue "$device [dict get $corner name] fingers" \
                  mos_[dict get $corner process] $corner]
    append text [join [list \
        "vg g 0 0" \
        "vd d 0 [number [expr {$sign * [dict get $grid cap_vds]}]]" \
        "vb b 0 [number [expr {-$sign * [dict get $grid cap_vsb]}]]" \
        ""] \n]

    set vectors [list v(g) v(d) v(b)]
    set index 0
    foreach length $lengths {
        foreach count [dict get $grid fingers] {
            incr index
            append text "x$index d g 0 b $device w=[micron [expr {$count * $finger}]]\
                         l=[micron $length] ng=$count\n"
            foreach value $cap_values {
                lappend vectors "[inner x$index $device]\[$value\]"
            }
        }
    }

    set lines [list "save [join $vectors]"]
    set index 0
    foreach vgs [dict get $grid cap_vgs] {
        incr index
        lappend lines "alter vg dc = [number [expr {$sign * $vgs}]]" op \
            "wrdata point$index.dat [join $vectors]"
    }
    append text [control $lines]
    return $text
}

# Matched pairs from the kit's mismatch models, each device on its own draw.
proc ::cosine::characterise::pairs_deck {device corner size seed grid} {
    set sign [expr {[::cosine::grid::polarity $device] eq "nmos" ? 1 : -1}]
    lassign $size width length count

    set text [prologue "$device [dict get $corner name] pairs ${width}u/${length}u" \
                  mos_[dict get $corner process]_mismatch $corner]
    append text [join [list \
        ".options seed=$seed" \
        "vg g 0 0" \
        "vd d 0 [number [expr {$sign * [dict get $grid pair_vds]}]]" \
        ""] \n]

    set vectors {}
    for {set pair 1} {$pair <= [dict get $grid pairs]} {incr pair} {
        foreach side {a b} {
            append text "x$side$pair d g 0 0 $device w=${width}u l=${length}u ng=$count\n"
            lappend vectors "[inner x$side$pair $device]\[ids\]" \
                "[inner x$side$pair $device]\[gm\]"
        }
    }

    set lines [list "save [join $vectors]"]
    foreach vgs [dict get $grid pair_vgs $device] name {weak strong} {
        lappend lines "alter vg dc = [number [expr {$sign * $vgs}]]" op \
            "wrdata $name.dat [join $vectors]"
    }
    append text [control $lines]
    return $text
}

# Section of cornerRES.lib or cornerCAP.lib for a corner's res or cap key. A
# corner without the key takes the typical section.
proc ::cosine::characterise::section {kit corner kind} {
    set key [dict get $corner $kind]
    if {$key eq {}} {
        set key typ
    }
    set file [expr {$kind eq "res" ? "cornerRES.lib" : "cornerCAP.lib"}]
    set channel [open [file join [dict get $kit spice] models $file] r]
    set text [read $channel]
    close $channel

    # the mismatch and statistical sections are left out
    set known [lmap {- name} [regexp -all -inline -line -nocase \
                                  "^\\.lib\\s+${kind}_(\[a-z\]+)\\s*\$" $text] {set name}]
    if {$key ni $known} {
        fail "corner [dict get $corner name]: $kind = $key is not a section of $file\
              ([join $known {, }])"
    }
    return [list $file ${kind}_$key]
}

# Every rppd between its own source and a shared node at mid-rail, with the
# body at ground as in the OTRA, and every cap_cmim on its own AC source.
proc ::cosine::characterise::passives_deck {corner kit} {
    variable passive_sizes
    variable passive_drop
    variable passive_frequency

    set middle [expr {[dict get $corner vdd] / 2.0}]
    set lines [list \
        "* cosine-gain characterise: passives [dict get $corner name]" \
        ".lib [join [section $kit $corner res]]" \
        ".lib [join [section $kit $corner cap]]" \
        ".temp [dict get $corner temp]" \
        {} \
        "vlow low 0 [number [expr {$middle - $passive_drop / 2.0}]]"]
    set resistors [list v(low)]
    set index 0
    foreach size [dict get $passive_sizes rppd] {
        lassign $size width length
        incr index
        lappend lines "vr$index r$index 0 [number [expr {$middle + $passive_drop / 2.0}]]" \
            "xr$index r$index low 0 rppd w=${width}u l=${length}u"
        lappend resistors v(r$index) i(vr$index)
    }

    set capacitors {}
    set currents {}
    set index 0
    foreach size [dict get $passive_sizes cap_cmim] {
        lassign $size width length
        incr index
        lappend lines "vc$index c$index 0 dc 0 ac 1" \
            "xc$index c$index 0 cap_cmim w=${width}u l=${length}u"
        lappend currents "let im$index = imag(i(vc$index))"
        lappend capacitors im$index
    }

    set frequency [number $passive_frequency]
    set text "[join $lines \n]\n"
    append text [control [list op "wrdata resistors.dat [join $resistors]" \
                              "ac lin 1 $frequency $frequency" {*}$currents \
                              "wrdata capacitors.dat [join $capacitors]"]]
    return $text
}

# ------------------------------------------------------------------------------
# Merging
# ------------------------------------------------------------------------------

proc ::cosine::characterise::load_data {folder file} {
    set path [file join $folder $file]
    try {
        return [::cosine::wrdata::load $path]
    } trap {COSINE DATA} message {
        fail "run [file tail $folder]: $message"
    }
}

# A voltage read back from ngspice must lie on its grid point.
proc ::cosine::characterise::on_point {what read expected folder} {
    if {abs(abs($read) - $expected) > 1e-6} {
        fail "run [file tail $folder]: $what read back as $read, expected $expected"
    }
}

# Rows of one length, in the order L, VSB, VDS, VGS with VGS running fastest.
# A sweep file is read as one Tcl list, because a reader that checks field by
# field takes minutes over the fourteen tables. Its header is checked whole,
# and a field that is not a number fails the arithmetic of its row.
proc ::cosine::characterise::sweep_rows {device length folder grid} {
    variable sweep_values
    variable pi

    set width [expr {[dict get $grid finger_um] * 1e-6}]
    set vgs_axis [::cosine::grid::axis $grid vgs_sweep]
    set vds_axis [::cosine::grid::axis $grid vds_sweep]
    set expected [expr {[llength $vgs_axis] * [llength $vds_axis]}]
    set names [list v-sweep v(g) v(d) v(b)]
    foreach value $sweep_values {
        lappend names "[inner xm $device]\[$value\]"
    }
    set run [file tail $folder]
    set pattern [join [lrepeat 14 %.6g] \t]

    set rows {}
    set index 0
    foreach vsb [dict get $grid vsb_values] {
        incr index
        set file vsb$index.dat
        set path [file join $folder $file]
        if {![file isfile $path]} {
            fail "run $run: $file is missing"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        if {[catch {llength $text} count]} {
            fail "run $run: $file is not a table of numbers"
        }
        set width_names [llength $names]
        if {[lrange $text 0 [expr {$width_names - 1}]] ne $names} {
            fail "run $run: $file has columns \"[lrange $text 0 [expr {$width_names - 1}]]\",\
                  expected \"$names\""
        }
        if {$count != $width_names * ($expected + 1)} {
            fail "run $run: $file holds [expr {$count / double($width_names) - 1}] rows,\
                  expected $expected"
        }

        set data [lrange $text $width_names end]
        set vgs_count [llength $vgs_axis]
        set column 0
        set line_number 0
        set vds [lindex $vds_axis 0]
        if {[catch {
            foreach {scale gate drain body ids gm gds gmb cgg cgd cgs cgsol cgdol cjd cbd vdss} \
                $data {
                set vgs [lindex $vgs_axis $column]
                if {abs(abs($gate) - $vgs) > 1e-6 || abs(abs($drain) - $vds) > 1e-6
                    || abs(abs($body) - $vsb) > 1e-6} {
                    fail "run $run: $file holds the point VGS $gate, VDS $drain,\
                          VB $body where VGS $vgs, VDS $vds, VSB $vsb belongs"
                }
                if {!($ids > 0)} {
                    fail "run $run: drain current $ids at VGS $vgs, VDS $vds,\
                          VSB $vsb is not positive"
                }
                set total [expr {$cgg + $cgsol + $cgdol}]
                lappend rows [format $pattern $length $vgs $vds $vsb \
                                  [expr {$ids / $width}] [expr {$gm / $ids}] \
                                  [expr {$gds / $ids}] [expr {$gmb / $gm}] \
                                  [expr {$total / $width}] [expr {($cgd + $cgdol) / $width}] \
                                  [expr {($cgs + $cgsol) / $width}] \
                                  [expr {($cbd + $cjd) / $width}] \
                                  [expr {$gm / (2.0 * $pi * $total)}] [expr {double($vdss)}]]
                incr line_number
                if {[incr column] == $vgs_count} {
                    set column 0
                    set vds [lindex $vds_axis [expr {$line_number / $vgs_count}]]
                }
            }
        } message options]} {
            if {[lindex [dict get $options -errorcode] 0] eq "COSINE"} {
                return -options $options $message
            }
            fail "run $run: $file, data row [expr {$line_number + 1}]: $message"
        }
    }

    # nan and inf are the only formatted values that hold an n
    foreach line $rows {
        if {[string match -nocase *n* $line]} {
            fail "run $run: a row came out as \"$line\""
        }
    }
    return $rows
}

# The rows that the tabulate step of a sweep run wrote, counted.
proc ::cosine::characterise::rows_file {folder grid} {
    set path [file join $folder rows.tsv]
    if {![file isfile $path]} {
        fail "run [file tail $folder]: rows.tsv is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set expected [expr {[llength [::cosine::grid::axis $grid vgs_sweep]]
                        * [llength [::cosine::grid::axis $grid vds_sweep]]
                        * [llength [dict get $grid vsb_values]]}]
    set count [regexp -all \n $text]
    if {$count != $expected || [string index $text end] ne "\n"} {
        fail "run [file tail $folder]: rows.tsv holds $count rows, expected $expected"
    }
    return $text
}

# Tabulate step of a sweep run, in its own process so that the runs convert
# their data in parallel.
proc ::cosine::characterise::tabulate {arguments} {
    lassign $arguments grid_path device length
    set grid [::cosine::grid::load $grid_path]
    set rows [sweep_rows $device $length [pwd] $grid]
    write_file rows.tsv.part "[join $rows \n]\n"
    file rename -force rows.tsv.part rows.tsv
}

proc ::cosine::characterise::finger_rows {device lengths folder grid} {
    variable cap_values

    set finger [expr {[dict get $grid finger_um] * 1e-6}]
    set vds [dict get $grid cap_vds]
    set vsb [dict get $grid cap_vsb]

    set rows {}
    set point 0
    foreach vgs [dict get $grid cap_vgs] {
        incr point
        set data [load_data $folder point$point.dat]
        on_point VGS [lindex [::cosine::wrdata::column $data v(g)] 0] $vgs $folder
        on_point VDS [lindex [::cosine::wrdata::column $data v(d)] 0] $vds $folder
        on_point VSB [lindex [::cosine::wrdata::column $data v(b)] 0] $vsb $folder
        set index 0
        foreach length $lengths {
            foreach count [dict get $grid fingers] {
                incr index
                foreach value $cap_values {
                    set $value [lindex [::cosine::wrdata::column $data \
                                            "[inner x$index $device]\[$value\]"] 0]
                }
                set width [expr {$count * $finger}]
                set line [list [number $length] $count [number $vgs] [number $vds] [number $vsb]]
                foreach value [list [expr {($cgg + $cgsol + $cgdol) / $width}] \
                                   [expr {($cgd + $cgdol) / $width}] \
                                   [expr {($cgs + $cgsol) / $width}] \
                                   [expr {($cbd + $cjd) / $width}]] {
                    if {![finite $value]} {
                        fail "run [file tail $folder]: a capacitance came out as $value"
                    }
                    lappend line [number $value]
                }
                lappend rows [list $length $count $vgs [join $line \t]]
            }
        }
    }

    # same order as the main table: length, then fingers, then VGS (lsort is
    # stable)
    set rows [lsort -real -index 2 $rows]
    set rows [lsort -integer -index 1 $rows]
    set rows [lsort -real -index 0 $rows]
    return [lmap row $rows {lindex $row 3}]
}

# Threshold and current-factor mismatch of one pair from its relative current
# difference at two gate voltages: r = dbeta/beta - (gm/ID) dVT.
proc ::cosine::characterise::pair_split {r1 r2 g1 g2} {
    if {$g1 == $g2} {
        fail "the two bias points of a pair have the same gm/ID"
    }
    set dvt [expr {($r1 - $r2) / ($g2 - $g1)}]
    set dbeta [expr {$r1 + $g1 * $dvt}]
    return [list $dvt $dbeta]
}

proc ::cosine::characterise::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        fail "a sigma needs two values or more"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

proc ::cosine::characterise::pair_row {device size folder grid} {
    lassign $size width length count
    set points {}
    foreach name {weak strong} {
        set data [load_data $folder $name.dat]
        set ratio {}
        set gmid {}
        for {set pair 1} {$pair <= [dict get $grid pairs]} {incr pair} {
            foreach side {a b} {
                set ids($side) [lindex [::cosine::wrdata::column $data \
                                            "[inner x$side$pair $device]\[ids\]"] 0]
                set gm($side) [lindex [::cosine::wrdata::column $data \
                                           "[inner x$side$pair $device]\[gm\]"] 0]
                if {!($ids($side) > 0)} {
                    fail "run [file tail $folder]: pair $pair has drain current $ids($side)"
                }
            }
            lappend ratio [expr {2.0 * ($ids(a) - $ids(b)) / ($ids(a) + $ids(b))}]
            lappend gmid [expr {($gm(a) / $ids(a) + $gm(b) / $ids(b)) / 2.0}]
        }
        lappend points $ratio $gmid
    }
    lassign $points weak_ratio weak_gmid strong_ratio strong_gmid

    set thresholds {}
    set factors {}
    foreach r1 $weak_ratio g1 $weak_gmid r2 $strong_ratio g2 $strong_gmid {
        lassign [pair_split $r1 $r2 $g1 $g2] dvt dbeta
        lappend thresholds $dvt
        lappend factors $dbeta
    }
    set area [expr {sqrt($width * 1e-6 * $length * 1e-6)}]
    set sigma_vt [sigma $thresholds]
    set sigma_beta [sigma $factors]
    lassign [dict get $grid pair_vgs $device] weak strong
    return [join [list $device [number [expr {$width * 1e-6}]] [number [expr {$length * 1e-6}]] \
                      $count [dict get $grid pairs] [number $weak] [number $strong] \
                      [number $sigma_vt] [number $sigma_beta] \
                      [number [expr {$sigma_vt * $area}]] \
                      [number [expr {$sigma_beta * $area}]]] \t]
}

# Passive rows of one corner, resistance in ohm and capacitance in farad.
proc ::cosine::characterise::passive_rows {job} {
    variable passive_sizes
    variable passive_drop
    variable passive_frequency
    variable pi

    set middle [expr {[dict get $job corner vdd] / 2.0}]
    set rows {}

    set data [passive_data $job resistors.dat]
    set low [passive_value $job $data v(low)]
    passive_point $job v(low) $low [expr {$middle - $passive_drop / 2.0}]
    set index 0
    foreach size [dict get $passive_sizes rppd] {
        lassign $size width length
        incr index
        set top [passive_value $job $data v(r$index)]
        passive_point $job v(r$index) $top [expr {$middle + $passive_drop / 2.0}]
        set current [passive_value $job $data i(vr$index)]
        if {$current == 0} {
            fail "passives [dict get $job corner name]: no current through rppd\
                  ${width}u x ${length}u"
        }
        lappend rows [passive_row $job rppd $width $length [expr {($low - $top) / $current}]]
    }

    set data [passive_data $job capacitors.dat]
    set frequency [passive_value $job $data frequency]
    passive_point $job frequency $frequency $passive_frequency
    set index 0
    foreach size [dict get $passive_sizes cap_cmim] {
        lassign $size width length
        incr index
        set current [passive_value $job $data im$index]
        lappend rows [passive_row $job cap_cmim $width $length \
                          [expr {-$current / (2.0 * $pi * $frequency)}]]
    }
    return $rows
}

proc ::cosine::characterise::passive_data {job file} {
    try {
        return [::cosine::wrdata::load [file join [dict get $job folder] $file]]
    } trap {COSINE DATA} message {
        fail "passives [dict get $job corner name]: $message"
    }
}

# the one value of an op or single-frequency vector
proc ::cosine::characterise::passive_value {job data name} {
    try {
        set values [::cosine::wrdata::column $data $name]
    } trap {COSINE DATA} message {
        fail "passives [dict get $job corner name]: $message"
    }
    if {[llength $values] != 1} {
        fail "passives [dict get $job corner name]: $name holds [llength $values] values,\
              expected one"
    }
    return [lindex $values 0]
}

proc ::cosine::characterise::passive_point {job name read expected} {
    if {abs($read - $expected) > 1e-6 * abs($expected)} {
        fail "passives [dict get $job corner name]: $name read back as $read, expected $expected"
    }
}

proc ::cosine::characterise::passive_row {job device width length value} {
    set name [dict get $job corner name]
    if {![finite $value] || $value <= 0} {
        fail "passives $name: $device ${width}u x ${length}u came out as $value"
    }
    return [join [list $name $device [number [expr {$width * 1e-6}]] \
                      [number [expr {$length * 1e-6}]] [number $value]] \t]
}

proc ::cosine::characterise::passive_header {corners kit} {
    variable passive_drop
    variable passive_frequency

    set fields [list "generator=cosine-gain-characterise" "table=passives" \
                    "corners=[join [lmap corner $corners {dict get $corner name}] ,]" \
                    "kit=[dict get $kit name]" "kit_version=[dict get $kit version]" \
                    "models=[dict get $kit passive_models]" "drop=[number $passive_drop]" \
                    "frequency=[number $passive_frequency]"]
    return "# [join $fields {  }]"
}

# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------

# The runs for the chosen corners, devices and lengths. The pair Monte Carlo
# runs at the corner of process tt when that corner is chosen and no length
# is picked out. The passives get one run per corner.
proc ::cosine::characterise::plan {grid corners devices lengths pairs passives} {
    set jobs {}
    foreach corner $corners {
        set name [dict get $corner name]
        foreach device $devices {
            foreach length $lengths {
                lappend jobs [dict create kind sweep device $device corner $corner \
                                  length $length \
                                  label "$device $name L=[micron $length]" \
                                  folder "$name/$device/L[micron $length]"]
            }
            lappend jobs [dict create kind fingers device $device corner $corner \
                              lengths $lengths label "$device $name fingers" \
                              folder "$name/$device/fingers"]
        }
    }
    if {$pairs} {
        set typical {}
        foreach corner $corners {
            if {[dict get $corner process] eq "tt"} {
                set typical $corner
                break
            }
        }
        if {$typical ne {}} {
            set seed [dict get $grid seed]
            foreach device $devices {
                foreach size [dict get $grid pair_sizes] {
                    lassign $size width length
                    lappend jobs [dict create kind pairs device $device corner $typical \
                                      size $size seed $seed \
                                      label "$device [dict get $typical name] pairs ${width}u/${length}u" \
                                      folder "[dict get $typical name]/$device/pairs${width}x${length}"]
                    incr seed
                }
            }
        }
    }
    if {$passives} {
        foreach corner $corners {
            set name [dict get $corner name]
            lappend jobs [dict create kind passives device passives corner $corner \
                              label "passives $name" folder "$name/passives"]
        }
    }
    return $jobs
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

proc ::cosine::characterise::write_file {path text} {
    set channel [open $path w]
    chan configure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
}

proc ::cosine::characterise::table_name {device corner {kind {}}} {
    return [join [list $device [dict get $corner name] {*}$kind tsv] .]
}

# Corners, devices and lengths that the settings pick out of the limits and
# the grid. An empty choice takes them all. The device name passives stands
# for rppd and cap_cmim. Their one table holds every corner of its run, so
# they are run only when chosen by name or when nothing is picked out at all:
# a run of some corners must not cut the table down to those corners.
proc ::cosine::characterise::select {settings limits grid} {
    set corners [lmap name [dict get $settings corners] {::cosine::limits::corner $limits $name}]
    if {[llength $corners] == 0} {
        set corners [::cosine::limits::corners $limits]
    }

    set chosen [dict get $settings devices]
    set devices [lsearch -all -inline -exact -not $chosen passives]
    foreach device $devices {
        if {$device ni [dict get $grid devices]} {
            fail "device $device is not in the grid\
                  (devices: [join [dict get $grid devices] {, }], and passives)"
        }
    }
    if {[llength $chosen] == 0} {
        set devices [dict get $grid devices]
    }
    set passives [expr {"passives" in $chosen
                        || ([llength $chosen] == 0 && [llength [dict get $settings corners]] == 0)}]
    if {[llength [dict get $settings lengths]] > 0} {
        if {"passives" in $chosen} {
            fail "passives are characterised over whole corners and take no --length"
        }
        set passives 0
    }

    set grid_lengths [lmap length [dict get $grid lengths_um] {expr {$length * 1e-6}}]
    set lengths {}
    foreach length [dict get $settings lengths] {
        set found {}
        foreach candidate $grid_lengths {
            if {abs($candidate - $length) <= 1e-6 * $candidate} {
                set found $candidate
            }
        }
        if {$found eq {}} {
            fail "length [micron $length] is not in the grid\
                  (lengths: [join [lmap l $grid_lengths {micron $l}] {, }])"
        }
        lappend lengths $found
    }
    set pairs [expr {[llength $lengths] == 0}]
    if {$pairs} {
        set lengths $grid_lengths
    }
    return [list $corners $devices $lengths $pairs $passives]
}

# Run folders with their decks, and the commands of each run.
proc ::cosine::characterise::prepare {jobs settings kit grid} {
    variable library

    set runs {}
    foreach job $jobs {
        set folder [file join [dict get $settings work] [dict get $job folder]]
        file delete -force $folder
        file mkdir $folder
        file copy [dict get $kit spiceinit] [file join $folder .spiceinit]
        set device [dict get $job device]
        set corner [dict get $job corner]
        switch -exact -- [dict get $job kind] {
            sweep    {set deck [sweep_deck $device $corner [dict get $job length] $grid]}
            fingers  {set deck [fingers_deck $device $corner [dict get $job lengths] $grid]}
            pairs    {set deck [pairs_deck $device $corner [dict get $job size] \
                                    [dict get $job seed] $grid]}
            passives {set deck [passives_deck $corner $kit]}
        }
        write_file [file join $folder deck.sp] $deck
        dict set job folder $folder
        dict set job commands [list [list ngspice -b deck.sp]]
        if {[dict get $job kind] eq "sweep"} {
            dict lappend job commands [list [info nameofexecutable] $library tabulate \
                                           [file normalize [dict get $settings grid]] \
                                           $device [dict get $job length]]
        }
        lappend runs $job
    }
    return $runs
}

proc ::cosine::characterise::runs_of {runs kind device corner} {
    set found {}
    foreach job $runs {
        if {[dict get $job kind] eq $kind && [dict get $job device] eq $device
            && [dict get $job corner] eq $corner} {
            lappend found $job
        }
    }
    return $found
}

# Every table as a .part file; the paths written are returned, and on a
# failure the parts are removed before the error goes on.
proc ::cosine::characterise::merge {runs corners devices lengths out kit grid} {
    variable columns
    variable finger_columns
    variable pair_columns
    variable passive_columns

    set written {}
    set channel {}
    try {
        foreach corner $corners {
            foreach device $devices {
                set path [file join $out [table_name $device $corner]].part
                lappend written $path
                set channel [open $path w]
                chan configure $channel -translation lf
                puts $channel [header gm/ID $device $corner $kit $grid]
                puts $channel [join $columns \t]
                foreach job [runs_of $runs sweep $device $corner] {
                    puts -nonewline $channel [rows_file [dict get $job folder] $grid]
                }
                close $channel
                set channel {}

                foreach job [runs_of $runs fingers $device $corner] {
                    set path [file join $out [table_name $device $corner fingers]].part
                    lappend written $path
                    write_file $path [join [list \
                        [header capacitance $device $corner $kit $grid] \
                        [join $finger_columns \t] \
                        {*}[finger_rows $device $lengths [dict get $job folder] $grid] \
                        {}] \n]
                }
            }
        }

        set lines {}
        foreach job $runs {
            if {[dict get $job kind] ne "pairs"} {
                continue
            }
            if {[llength $lines] == 0} {
                set title [header mismatch {} [dict get $job corner] $kit $grid]
                lappend lines "$title  seed=[dict get $grid seed]" [join $pair_columns \t]
            }
            lappend lines [pair_row [dict get $job device] [dict get $job size] \
                               [dict get $job folder] $grid]
        }
        if {[llength $lines] > 0} {
            set path [file join $out mismatch.tsv].part
            lappend written $path
            write_file $path "[join $lines \n]\n"
        }

        set lines {}
        set chosen {}
        foreach job $runs {
            if {[dict get $job kind] eq "passives"} {
                lappend lines {*}[passive_rows $job]
                lappend chosen [dict get $job corner]
            }
        }
        if {[llength $chosen] > 0} {
            set path [file join $out passives.tsv].part
            lappend written $path
            write_file $path [join [list [passive_header $chosen $kit] \
                                        [join $passive_columns \t] {*}$lines {}] \n]
        }
    } on error {message options} {
        if {$channel ne {}} {
            close $channel
        }
        foreach path $written {
            file delete $path
        }
        return -options $options $message
    }
    return $written
}

# Settings: limits, grid, out, work, corners, devices, lengths, jobs (empty
# for one per core), progress. Tables are written beside each other as .part
# files and renamed only when every run and every merge has succeeded.
proc ::cosine::characterise::run {settings} {
    variable library

    set started [clock milliseconds]
    set cores [cores]
    if {[dict get $settings jobs] eq {}} {
        dict set settings jobs $cores
    }
    set limits [::cosine::limits::load [dict get $settings limits]]
    set kit [kit [dict get $limits kit]]
    set grid [::cosine::grid::load [dict get $settings grid]]
    lassign [select $settings $limits $grid] corners devices lengths pairs passives
    set jobs [plan $grid $corners $devices $lengths $pairs $passives]

    # Old tables of this selection go first, so that a failed run leaves none.
    set out [dict get $settings out]
    set targets {}
    foreach corner $corners {
        foreach device $devices {
            lappend targets [table_name $device $corner] [table_name $device $corner fingers]
        }
    }
    if {"pairs" in [lmap job $jobs {dict get $job kind}]} {
        lappend targets mismatch.tsv
    }
    if {$passives} {
        lappend targets passives.tsv
    }
    file mkdir $out
    foreach target [list {*}$targets characterise.run] {
        file delete [file join $out $target] [file join $out $target.part]
    }

    set runs [prepare $jobs $settings $kit $grid]
    set ::env(PDK) [dict get $kit name]
    set ::env(OMP_NUM_THREADS) 1
    set count [::cosine::pool::run $runs [dict get $settings jobs] [dict get $settings progress]]
    set simulated [clock milliseconds]

    set written [merge $runs $corners $devices $lengths $out $kit $grid]
    foreach path $written {
        file rename -force $path [file rootname $path]
    }

    # run record
    if {[catch {exec git -C [file dirname [file dirname $library]] describe --always --dirty \
                    2> /dev/null} commit]} {
        set commit unknown
    }
    set record [list runs $count jobs [dict get $settings jobs] cores $cores commit $commit \
                    seconds [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] \
                    simulation [format %.1f [expr {($simulated - $started) / 1000.0}]] \
                    tables [llength $written]]
    write_file [file join $out characterise.run] \
        [join [lmap {key value} $record {format "%-11s %s" $key $value}] \n]\n
    return $record
}

# ------------------------------------------------------------------------------
# Tabulate step
# ------------------------------------------------------------------------------

if {[info exists ::argv0] && [file normalize $::argv0] eq $::cosine::characterise::library} {
    set arguments [lassign $::argv step]
    if {$step ne "tabulate" || [llength $arguments] != 3} {
        puts stderr "usage: characterise.tcl tabulate GRID DEVICE LENGTH"
        exit 2
    }
    if {[catch {::cosine::characterise::tabulate $arguments} message]} {
        puts "error: $message"
        exit 1
    }
    exit 0
}
