# ==============================================================================
# sizer.tcl            OTRA sizing from the device tables
# ==============================================================================

set library [file dirname [file normalize [info script]]]
source [file join $library table.tcl]
source [file join $library limits.tcl]
source [file join $library spec.tcl]
source [file join $library writer.tcl]
source [file join $library measure.tcl]

namespace eval ::cosine::sizer {
    namespace export command size operating_point small_signal predict

    variable pi [expr {acos(-1.0)}]

    # kit device of each polarity
    variable models {nmos sg13_lv_nmos pmos sg13_lv_pmos}

    # group, polarity and role of every transistor
    variable groups {
        m1  {input   nmos}
        m2  {input   nmos}
        m3  {input   nmos}
        m8  {bias    nmos}
        m9  {bias    nmos}
        m10 {bias    nmos}
        m11 {bias    nmos}
        m17 {bias    nmos}
        m18 {bias    nmos}
        m21 {bias    nmos}
        m22 {bias    nmos}
        m23 {bias    nmos}
        m12 {mirror  pmos}
        m13 {mirror  pmos}
        m14 {output  pmos}
        m15 {feed    pmos}
        m24 {feed    pmos}
        m16 {cascode pmos}
        m20 {cascode pmos}
        m19 {output  pmos}
        m25 {shift   pmos}
        m26 {shift   pmos}
    }

    # Cc side, in steps of 0.1 um
    variable cc_sides {2e-6 40e-6}

    # frequency sweeps of the dc, ac and rin benches (points a decade)
    variable sweeps {
        open   {10   1e9  20}
        closed {100  1e9  40}
        input  {1e5  1e7  40}
    }

    # tables loaded once for each folder
    variable cache [dict create]
}

proc ::cosine::sizer::fail {message} {
    throw {COSINE SIZER} $message
}

proc ::cosine::sizer::infeasible {message} {
    throw {COSINE SIZER INFEASIBLE} "infeasible: $message"
}

proc ::cosine::sizer::micron {metres} {
    return [format %.4g [expr {$metres * 1e6}]]
}

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

# Tables of every corner of the limits, checked against the corner that each
# claims, so that a table built for another supply or kit is refused.
proc ::cosine::sizer::tables {folder limits spec} {
    variable models
    variable cache

    set lengths [lsort -unique -real [dict values [dict get $spec length]]]
    set key [list [file normalize $folder] $lengths]
    if {[dict exists $cache $key]} {
        set loaded [dict get $cache $key]
    } else {
        set loaded [dict create]
    }

    if {![file isdirectory $folder]} {
        fail "no table folder [file tail $folder] (run make tables)"
    }
    set result [dict create]
    foreach corner [::cosine::limits::corners $limits] {
        set name [dict get $corner name]
        set entry [dict create corner $corner vdd [dict get $corner vdd]]
        foreach {polarity model} $models {
            set path [file join $folder $model.$name.tsv]
            set finger_path [file join $folder $model.$name.fingers.tsv]
            foreach file [list $path $finger_path] {
                if {![file isfile $file]} {
                    fail "no table [file tail $file] in [file tail $folder] (run make tables)"
                }
            }
            if {![dict exists $loaded $path]} {
                dict set loaded $path [::cosine::table::load $path $lengths]
                dict set loaded $finger_path [::cosine::table::load_fingers $finger_path]
            }
            set table [dict get $loaded $path]
            match $table $corner
            dict set entry $polarity [dict get $loaded $path]
            dict set entry ${polarity}_fingers [dict get $loaded $finger_path]
        }
        dict set result $name $entry
    }

    # pairs and passives
    set pairs [file join $folder mismatch.tsv]
    set passives [file join $folder passives.tsv]
    foreach file [list $pairs $passives] {
        if {![file isfile $file]} {
            fail "no table [file tail $file] in [file tail $folder] (run make tables)"
        }
    }
    if {![dict exists $loaded $passives]} {
        dict set loaded $passives [::cosine::table::load_passives $passives]
        foreach {polarity model} $models {
            dict set loaded $pairs $polarity [::cosine::table::mismatch $pairs $model]
        }
    }
    dict set cache $key $loaded
    return [dict create corners $result \
                pairs [dict get $loaded $pairs] \
                passives [dict get $loaded $passives]]
}

proc ::cosine::sizer::match {table corner} {
    set header [dict get $table header]
    set label [dict get $table label]
    foreach key {process vdd temp res cap} {
        set want [dict get $corner $key]
        set have {}
        if {[dict exists $header $key]} {
            set have [dict get $header $key]
        }
        if {$want eq {} && $have in {{} -}} {
            continue
        }
        if {[string is double -strict $want] && [string is double -strict $have]} {
            if {abs($want - $have) <= 1e-9 * max(1.0, abs($want))} {
                continue
            }
        } elseif {$want eq $have} {
            continue
        }
        fail "$label: $key is $have, but corner [dict get $corner name] of the\
              limits has $want (rebuild the tables)"
    }
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

proc ::cosine::sizer::polarity {name} {
    variable groups
    return [lindex [dict get $groups $name] 1]
}

# Drain current per width on the VGS grid, interpolated in VDS and VSB only.
proc ::cosine::sizer::density_at {table l index vds vsb} {
    set vgs [lindex [dict get $table vgs] $index]
    set diode [expr {$vds eq "diode"}]
    if {$diode} {
        set vds $vgs
    }
    return [::cosine::table::point $table ID/W $l $vgs $vds $vsb]
}

# VGS that carries the current density, between grid points interpolated in
# log(ID), because weak inversion doubles the current every 25 mV. With vds
# "diode", VDS follows VGS.
proc ::cosine::sizer::gate_voltage {table l density vds vsb what} {
    set axis [dict get $table vgs]
    set low 0
    if {$vds eq "diode"} {
        # the VDS axis starts one step above zero
        while {[lindex $axis $low] < [lindex [dict get $table vds] 0] - 1e-9} {
            incr low
        }
    }
    set high [expr {[llength $axis] - 1}]
    set top [density_at $table $l $high $vds $vsb]
    if {$density > $top} {
        infeasible [format "%s needs %.4g A/m, above the %.4g A/m of VGS %s" \
                        $what $density $top [lindex $axis $high]]
    }
    set bottom [density_at $table $l $low $vds $vsb]
    if {$density <= $bottom} {
        infeasible [format "%s needs %.4g A/m, below the %.4g A/m of VGS %s" \
                        $what $density $bottom [lindex $axis $low]]
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[density_at $table $l $middle $vds $vsb] >= $density} {
            set high $middle
        } else {
            set low $middle
        }
    }
    set lower [density_at $table $l $low $vds $vsb]
    set upper [density_at $table $l $high $vds $vsb]
    set v0 [lindex $axis $low]
    set v1 [lindex $axis $high]
    if {$lower > 0 && $upper > $lower} {
        set fraction [expr {log($density / $lower) / log($upper / $lower)}]
    } else {
        set fraction [expr {($density - $lower) / ($upper - $lower)}]
    }
    return [expr {$v0 + $fraction * ($v1 - $v0)}]
}

# Drain current per width at any VGS, interpolated in log(ID) between the
# grid points, as gate_voltage inverts it.
proc ::cosine::sizer::density {table l vgs vds vsb} {
    set axis [dict get $table vgs]
    lassign [::cosine::table::bracket $axis $vgs VGS "[dict get $table device] [dict get $table corner]"] \
        index fraction
    set lower [::cosine::table::point $table ID/W $l [lindex $axis $index] $vds $vsb]
    if {$fraction == 0.0 || $index + 1 >= [llength $axis]} {
        return $lower
    }
    set upper [::cosine::table::point $table ID/W $l [lindex $axis $index+1] $vds $vsb]
    if {$lower > 0 && $upper > 0} {
        return [expr {exp(log($lower) + $fraction * log($upper / $lower))}]
    }
    return [expr {$lower + $fraction * ($upper - $lower)}]
}

proc ::cosine::sizer::table_of {context name} {
    return [dict get $context [polarity $name]]
}

proc ::cosine::sizer::current {context sizes name vgs vds vsb} {
    set device [dict get $sizes $name]
    set table [table_of $context $name]
    set density [density $table [dict get $device l] $vgs $vds $vsb]
    return [expr {$density * [dict get $device w]}]
}

proc ::cosine::sizer::gate {context sizes name id vds vsb} {
    set device [dict get $sizes $name]
    set what "[string toupper $name] at [dict get $context name] ([format %.4g $id] A)"
    if {$id <= 0} {
        infeasible "$what: no current"
    }
    if {$vds ne "diode" && $vds < [lindex [dict get [table_of $context $name] vds] 0]} {
        infeasible [format "%s: VDS of %.3g V leaves it in the linear region" $what $vds]
    }
    return [gate_voltage [table_of $context $name] [dict get $device l] \
                [expr {$id / [dict get $device w]}] $vds $vsb $what]
}

# Operating point of one device: currents, small-signal parameters and
# capacitances with the fringe taken at the real finger count.
proc ::cosine::sizer::device {context sizes name vgs vds vsb} {
    set device [dict get $sizes $name]
    set table [table_of $context $name]
    set fingers [dict get $context [polarity $name]_fingers]
    set l [dict get $device l]
    set w [dict get $device w]
    set ng [dict get $device ng]

    set values [dict create vgs $vgs vds $vds vsb $vsb]
    foreach column {gm/ID gds/ID gmb/gm Cgg/W Cgd/W Cgs/W Cdb/W VDSsat} {
        dict set values $column [::cosine::table::point $table $column $l $vgs $vds $vsb]
    }
    dict set values ID/W [density $table $l $vgs $vds $vsb]
    set id [expr {[dict get $values ID/W] * $w}]
    set gm [expr {[dict get $values gm/ID] * $id}]
    dict set values id  $id
    dict set values gm  $gm
    dict set values gds [expr {[dict get $values gds/ID] * $id}]
    dict set values gmb [expr {[dict get $values gmb/gm] * $gm}]
    dict set values margin [expr {$vds - [dict get $values VDSsat]}]

    # The finger table holds three gate voltages, and the ratio moves little
    # between them, so VGS is held inside their range.
    set gates [dict get $fingers gates]
    set held [expr {min(max($vgs, [lindex $gates 0]), [lindex $gates end])}]
    foreach {column key} {Cgg/W cgg Cgd/W cgd Cgs/W cgs Cdb/W cdb} {
        set factor [::cosine::table::finger_factor $fingers $column -l $l -ng $ng -vgs $held]
        dict set values $key [expr {[dict get $values $column] * $w * $factor}]
    }
    return $values
}

# Root of a rising function between two bounds, by bisection to 1 uV.
proc ::cosine::sizer::bisect {function low high what} {
    set flow [{*}$function $low]
    set fhigh [{*}$function $high]
    if {$flow > 0 || $fhigh < 0} {
        infeasible [format "%s has no solution between %.3f and %.3f V" $what $low $high]
    }
    while {$high - $low > 1e-6} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[{*}$function $middle] > 0} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

# Node voltages and branch currents in the offset connection (INP open),
# found from the tables by walking the bias chain. OUT sits at VREF + swing,
# as the op bench holds it with a current into INN: M14 then carries the
# current of M22 and the currents of the load and of Rf. The part of the Rf
# current that the offset adds, (V(INN) - VREF) over Rf, is left out.
proc ::cosine::sizer::operating_point {context sizes spec {swing 0.0}} {
    set vdd  [dict get $context vdd]
    set vref [expr {$vdd / 2.0}]
    set out  [expr {$vref + $swing}]
    set ib   [dict get $sizes ib]
    set rs   [dict get $context rs_value]

    # bias diode
    set vgs8 [gate $context $sizes m8 $ib diode 0]
    set sink [list ::cosine::sizer::current $context $sizes]

    # feed of M3: M23 takes the current of the diode M24 from PB
    set vsg24 [bisect [list apply {{context sizes vgs8 vdd v} {
        expr {[::cosine::sizer::current $context $sizes m24 $v $v 0]
              - [::cosine::sizer::current $context $sizes m23 $vgs8 [expr {$vdd - $v}] 0]}
    }} $context $sizes $vgs8 $vdd] 0.1 [expr {$vdd - 0.1}] "PB at [dict get $context name]"]
    set pb [expr {$vdd - $vsg24}]

    # G, where M15 and the diode M3 carry one current
    set g [bisect [list apply {{context sizes vsg24 vdd vref v} {
        expr {[::cosine::sizer::current $context $sizes m3 [expr {$v - $vref}] \
                   [expr {$v - $vref}] $vref]
              - [::cosine::sizer::current $context $sizes m15 $vsg24 [expr {$vdd - $v}] 0]}
    }} $context $sizes $vsg24 $vdd $vref] [expr {$vref + 0.05}] [expr {$vdd - 0.03}] \
        "G at [dict get $context name]"]

    # replica of the output stage
    set vbc [expr {$vdd / 4.0}]
    for {set pass 0} {$pass < 8} {incr pass} {
        set i21 [{*}$sink m21 $vgs8 $vbc 0]
        set vsg19 [gate $context $sizes m19 $i21 diode 0]
        set vsg20 [gate $context $sizes m20 $i21 diode $vsg19]
        set vbc [expr {$vdd - $vsg19 - $vsg20}]
    }
    set r [expr {$vdd - $vsg19}]

    # output stage at OUT = VREF + swing
    set i22 [{*}$sink m22 $vgs8 $out 0]
    set i14 [expr {$i22 + $swing / [dict get $spec rload] + $swing / [dict get $spec rf]}]
    if {$i14 <= 0} {
        infeasible [format "M14 gets no current at %s with OUT %+.0f mV from VREF" \
                        [dict get $context name] [expr {$swing * 1e3}]]
    }
    set vsg14 [gate $context $sizes m14 $i14 [expr {$vdd - $out}] 0]
    set z [expr {$vdd - $vsg14}]

    # level-shifted mirror and M1
    set inp $vref
    set d1 $z
    set p [expr {$vdd - 0.4}]
    set p2 [expr {$p - 0.1}]
    for {set pass 0} {$pass < 12} {incr pass} {
        set i10 [{*}$sink m10 $vgs8 $inp 0]
        set i17 [{*}$sink m17 $vgs8 $p2 0]
        set i25 [{*}$sink m25 $vsg24 [expr {$vdd - $p}] 0]
        set i16 [expr {$i17 - $i25}]
        if {$i16 <= 0} {
            infeasible [format "M16 gets no current at %s: M17 sinks %.4g A and M25\
                                sends %.4g A" [dict get $context name] $i17 $i25]
        }
        set vsg16 [gate $context $sizes m16 $i16 [expr {$d1 - $p2}] [expr {$vdd - $d1}]]
        set d1 [expr {$vbc + $vsg16}]
        set i12 [expr {$i10 + $i16}]
        set vsg12 [gate $context $sizes m12 $i12 [expr {$vdd - $d1}] 0]
        set p [expr {$vdd - $vsg12}]
        set p2 [expr {$p - $i25 * $rs}]
        set vgs1 [gate $context $sizes m1 $i10 [expr {$d1 - $inp}] $inp]
        set inp [expr {$g - $vgs1}]
    }

    # Z: M2 carries what M13 and M26 leave after M18
    set i13 [{*}$sink m13 $vsg12 [expr {$vdd - $z}] 0]
    set i26 [{*}$sink m26 $vsg24 [expr {$vdd - $z}] 0]
    set i18 [{*}$sink m18 $vgs8 $z 0]
    set i2 [expr {$i13 + $i26 - $i18}]
    set inn $vref
    for {set pass 0} {$pass < 6} {incr pass} {
        set vgs2 [gate $context $sizes m2 $i2 [expr {$z - $inn}] $inn]
        set inn [expr {$g - $vgs2}]
    }
    set i11 [{*}$sink m11 $vgs8 $inn 0]

    # every device at its terminal voltages
    set bias {}
    foreach {name vds} [list m8 $vgs8 m9 $vref m10 $inp m11 $inn m17 $p2 m18 $z \
                            m21 $vbc m22 $out m23 $pb] {
        lappend bias $name [list $vgs8 $vds 0]
    }
    set points [dict create {*}$bias \
        m1  [list [expr {$g - $inp}] [expr {$d1 - $inp}] $inp] \
        m2  [list [expr {$g - $inn}] [expr {$z - $inn}] $inn] \
        m3  [list [expr {$g - $vref}] [expr {$g - $vref}] $vref] \
        m12 [list $vsg12 [expr {$vdd - $d1}] 0] \
        m13 [list $vsg12 [expr {$vdd - $z}] 0] \
        m14 [list $vsg14 [expr {$vdd - $out}] 0] \
        m15 [list $vsg24 [expr {$vdd - $g}] 0] \
        m16 [list $vsg16 [expr {$d1 - $p2}] [expr {$vdd - $d1}]] \
        m19 [list $vsg19 $vsg19 0] \
        m20 [list $vsg20 $vsg20 $vsg19] \
        m24 [list $vsg24 $vsg24 0] \
        m25 [list $vsg24 [expr {$vdd - $p}] 0] \
        m26 [list $vsg24 [expr {$vdd - $z}] 0]]
    set devices [dict create]
    dict for {name point} $points {
        dict set devices $name [device $context $sizes $name {*}$point]
    }

    # supply and offset
    set i9 [dict get $devices m9 id]
    set i3 [dict get $devices m3 id]
    set ivdd 0.0
    foreach name {m12 m13 m14 m15 m19 m24 m25 m26} {
        set ivdd [expr {$ivdd + [dict get $devices $name id]}]
    }
    set idd [expr {$ivdd + $ib + abs($i9 - $i3)}]
    set rf [dict get $spec rf]
    set offset [expr {($inn - $vref) / $rf + $i11 - $i2}]

    set least {}
    dict for {name values} $devices {
        if {$least eq {} || [dict get $values margin] < [dict get $devices $least margin]} {
            set least $name
        }
    }

    return [dict create devices $devices \
        nodes [dict create vref $vref g $g d1 $d1 z $z p $p p2 $p2 vbc $vbc r $r pb $pb \
                   inp $inp inn $inn out $out] \
        swing $swing idd $idd offset_sys $offset vos_sys [expr {$inn - $vref}] \
        vsd12_13 [expr {$z - $d1}] \
        sat_min [dict get $devices $least margin] sat_device $least]
}

# ------------------------------------------------------------------------------
# Small-signal model
# ------------------------------------------------------------------------------

# Conductances and capacitances of the three signal nodes INN, Z and OUT.
# Cm is the Miller capacitance from Z to OUT: Cc plus the gate-drain
# capacitance of M14, overlap included.
proc ::cosine::sizer::small_signal {op cc spec} {
    set d [dict get $op devices]
    foreach name {m2 m11 m13 m14 m18 m22 m26 m1 m10} {
        set $name [dict get $d $name]
    }
    set model [dict create]
    dict set model gm2  [expr {[dict get $m2 gm] + [dict get $m2 gmb]}]
    dict set model gds2 [dict get $m2 gds]
    dict set model gn   [dict get $m11 gds]
    dict set model gz   [expr {[dict get $m13 gds] + [dict get $m18 gds] + [dict get $m26 gds]}]
    dict set model gm14 [dict get $m14 gm]
    dict set model go   [expr {[dict get $m14 gds] + [dict get $m22 gds]
                               + 1.0 / [dict get $spec rload]}]
    dict set model cn   [expr {[dict get $m2 cgs] + [dict get $m2 cdb] + [dict get $m11 cdb]
                               + [dict get $m11 cgd]}]
    dict set model c1   [expr {[dict get $m14 cgg] - [dict get $m14 cgd] + [dict get $m2 cdb]
                               + [dict get $m2 cgd] + [dict get $m13 cdb] + [dict get $m13 cgd]
                               + [dict get $m18 cdb] + [dict get $m18 cgd]
                               + [dict get $m26 cdb] + [dict get $m26 cgd]}]
    dict set model cgd14 [dict get $m14 cgd]
    dict set model cm   [expr {$cc + [dict get $m14 cgd]}]
    dict set model c2   [expr {[dict get $spec cload] + [dict get $m14 cdb]
                               + [dict get $m22 cdb] + [dict get $m22 cgd]}]

    # INP side, for its input resistance
    dict set model gm1  [expr {[dict get $m1 gm] + [dict get $m1 gmb] + [dict get $m1 gds]}]
    dict set model gp   [dict get $m10 gds]
    dict set model cp_in [expr {[dict get $m1 cgs] + [dict get $m1 cdb] + [dict get $m10 cdb]
                                + [dict get $m10 cgd]}]

    # hand relations
    set rs [expr {1.0 / [dict get $model gn]}]
    set ro2 [expr {1.0 / [dict get $model gds2]}]
    set cascode [expr {$ro2 * (1.0 + [dict get $model gm2] * $rs) + $rs}]
    set rz [expr {1.0 / ([dict get $model gz] + 1.0 / $cascode)}]
    set a14 [expr {[dict get $model gm14] / [dict get $model go]}]
    dict set model rz $rz
    dict set model a14 $a14
    dict set model ro_hand [expr {$rz * $a14}]
    dict set model cp_hand [expr {[dict get $model cm] * (1.0 + 1.0 / $a14)
                                  + [dict get $model c1] / $a14}]
    set lambda [expr {0.5 * ([dict get $m2 gds/ID] + [dict get $m13 gds/ID])}]
    dict set model rm_textbook [expr {1.0 / (2.0 * $lambda * [dict get $op ib])}]
    return $model
}

# Complex helpers on {re im}
proc ::cosine::sizer::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc ::cosine::sizer::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc ::cosine::sizer::csub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

# Gaussian elimination of a small complex system, matrix as a list of rows.
proc ::cosine::sizer::solve {matrix vector} {
    set n [llength $vector]
    for {set k 0} {$k < $n} {incr k} {
        set pivot [lindex $matrix $k $k]
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set factor [cdiv [lindex $matrix $i $k] $pivot]
            for {set j $k} {$j < $n} {incr j} {
                lset matrix $i $j [csub [lindex $matrix $i $j] [cmul $factor [lindex $matrix $k $j]]]
            }
            lset vector $i [csub [lindex $vector $i] [cmul $factor [lindex $vector $k]]]
        }
    }
    set result [lrepeat $n {0.0 0.0}]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $vector $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [csub $sum [cmul [lindex $matrix $i $j] [lindex $result $j]]]
        }
        lset result $i [cdiv $sum [lindex $matrix $i $i]]
    }
    return $result
}

# Node voltages of INN, Z and OUT at one frequency, for a current drawn into
# INN (open loop) or a 1 V source behind R1 (closed loop with Rf).
proc ::cosine::sizer::nodes {model frequency rf r1 drive} {
    variable pi
    set w [expr {2.0 * $pi * $frequency}]
    dict with model {}
    set gf [expr {$rf eq {} ? 0.0 : 1.0 / $rf}]
    set g1 [expr {$r1 eq {} ? 0.0 : 1.0 / $r1}]

    set matrix [list \
        [list [list [expr {$gm2 + $gds2 + $gn + $gf + $g1}] [expr {$w * $cn}]] \
              [list [expr {-$gds2}] 0.0] \
              [list [expr {-$gf}] 0.0]] \
        [list [list [expr {-$gm2 - $gds2}] 0.0] \
              [list [expr {$gds2 + $gz}] [expr {$w * ($c1 + $cm)}]] \
              [list 0.0 [expr {-$w * $cm}]]] \
        [list [list [expr {-$gf}] 0.0] \
              [list $gm14 [expr {-$w * $cm}]] \
              [list [expr {$go + $gf}] [expr {$w * ($c2 + $cm)}]]]]
    if {$drive eq "current"} {
        set vector [list {1.0 0.0} {0.0 0.0} {0.0 0.0}]
    } else {
        set vector [list [list $g1 0.0] {0.0 0.0} {0.0 0.0}]
    }
    return [solve $matrix $vector]
}

proc ::cosine::sizer::magnitude {value} {
    return [expr {hypot([lindex $value 0], [lindex $value 1])}]
}

proc ::cosine::sizer::frequencies {name} {
    variable sweeps
    lassign [dict get $sweeps $name] start stop count
    set points {}
    set steps [expr {round($count * log10($stop / $start))}]
    for {set k 0} {$k <= $steps} {incr k} {
        lappend points [expr {$start * 10.0 ** (double($k) / $count)}]
    }
    return $points
}

# ------------------------------------------------------------------------------
# Prediction
# ------------------------------------------------------------------------------

# Figures of the dc, ac and rin benches from the small-signal model, judged
# by the same edge and peak rules as the measurement.
proc ::cosine::sizer::responses {model spec} {
    variable pi
    set rf [dict get $spec rf]

    # open-loop transresistance
    set axis [frequencies open]
    set zt [lmap f $axis {magnitude [lindex [nodes $model $f {} {} current] 2]}]
    set ro [lindex $zt 0]
    set fo [::cosine::measure::crossing $axis $zt [expr {$ro / sqrt(2.0)}] \
                [lindex $axis 0] $ro "model transresistance"]
    set wo [expr {2.0 * $pi * $fo}]
    set cp [expr {1.0 / ($ro * $wo)}]

    # closed loop at gain 1 and gain 10
    set axis [frequencies closed]
    set result [dict create ro $ro fo $fo cp $cp]
    foreach {gain r1} [list 1 [dict get $spec r1_gain1] 10 [dict get $spec r1_gain10]] {
        set response [lmap f $axis {magnitude [lindex [nodes $model $f $rf $r1 voltage] 2]}]
        set loop [::cosine::measure::closed_loop $axis $response "model gain $gain"]
        dict set result bw_gain$gain [dict get $loop bandwidth]
        # rounding noise of a flat response is not peaking
        dict set result peaking_gain$gain [expr {round([dict get $loop peaking] * 1e6) / 1e6}]
        dict set result gain_gain$gain [dict get $loop gain]
    }
    dict set result bw_ratio [expr {[dict get $result bw_gain1] / [dict get $result bw_gain10]}]

    # gain at 1 kHz of the coarse VGA stage's top code, against Rf / R1
    set rf_top [dict get $spec rf_top]
    set r1_top [dict get $spec r1_top]
    set gain [magnitude [lindex [nodes $model 1e3 $rf_top $r1_top voltage] 2]]
    dict set result topgain_err_db [expr {20.0 * log10($gain * $r1_top / $rf_top)}]

    # input resistance at 1 MHz, open loop
    dict set result rin_inn [magnitude [lindex [nodes $model 1e6 {} {} current] 0]]
    set w [expr {2.0 * $pi * 1e6}]
    dict set result rin_inp [magnitude [cdiv {1.0 0.0} \
        [list [expr {[dict get $model gm1] + [dict get $model gp]}] \
              [expr {$w * [dict get $model cp_in]}]]]]
    return $result
}

# Random part of the offset current: each matched pair turns its threshold
# and current-factor mismatch into current at Z, and M1 against M2 moves INN,
# which Rf turns into current.
proc ::cosine::sizer::offset_sigma {op sizes pairs spec} {
    set devices [dict get $op devices]
    set sum 0.0
    foreach {a b} {m10 m11 m12 m13 m17 m18 m25 m26} {
        set coefficients [dict get $pairs [polarity $a]]
        set area [expr {[dict get $sizes $a w] * [dict get $sizes $a l]}]
        set vt [expr {[dict get $coefficients avt] / sqrt($area)}]
        set beta [expr {[dict get $coefficients abeta] / sqrt($area)}]
        set gm [dict get $devices $b gm]
        set id [dict get $devices $b id]
        set sum [expr {$sum + ($gm * $vt) ** 2 + ($id * $beta) ** 2}]
    }
    set coefficients [dict get $pairs nmos]
    set area [expr {[dict get $sizes m2 w] * [dict get $sizes m2 l]}]
    set vt [expr {[dict get $coefficients avt] / sqrt($area)}]
    set sum [expr {$sum + ($vt / [dict get $spec rf]) ** 2}]
    return [expr {sqrt($sum)}]
}

# Random part of the input offset voltage V(INN) - VREF. M2 against M3 moves
# it directly, and every current error between M2 and M3 moves it by that
# error over gm2. M2 carries the copy of IB in M1 (M10), the M12 to M13
# mirror and the differences of M17 and M18 and of M25 and M26. M3 carries
# what M15 copies from M24, which takes the unit of M23. M8 sets M10 and M23
# alike, so only their own errors count, and M15 repeats M23's error times
# its current ratio. The characterised coefficients are those of a pair, so
# a single device has 1/sqrt(2) of them.
proc ::cosine::sizer::vos_sigma {op sizes pairs} {
    set devices [dict get $op devices]
    set gm2 [expr {[dict get $devices m2 gm] + [dict get $devices m2 gmb]}]
    set ratio [expr {[dict get $devices m15 id] / [dict get $devices m23 id]}]

    # device, partner (none for a single device), current scale
    set terms [list m2 m3 0 m10 {} 1.0 m23 {} $ratio m12 m13 1.0 m17 m18 1.0 \
                   m25 m26 1.0 m24 m15 1.0]
    set sum 0.0
    foreach {a b scale} $terms {
        set coefficients [dict get $pairs [polarity $a]]
        set inverse [expr {1.0 / ([dict get $sizes $a w] * [dict get $sizes $a l])}]
        set device $a
        if {$b ne {}} {
            set inverse [expr {$inverse + 1.0 / ([dict get $sizes $b w] * [dict get $sizes $b l])}]
            set device $b
        }
        set vt [expr {[dict get $coefficients avt] * sqrt($inverse / 2.0)}]
        set beta [expr {[dict get $coefficients abeta] * sqrt($inverse / 2.0)}]
        if {$scale == 0} {
            set sum [expr {$sum + $vt ** 2}]
            continue
        }
        set gm [dict get $devices $device gm]
        set id [dict get $devices $device id]
        set sum [expr {$sum + $scale ** 2 * (($gm * $vt) ** 2 + ($id * $beta) ** 2) / $gm2 ** 2}]
    }
    return [expr {sqrt($sum)}]
}

# Least headroom of the operating points at OUT = VREF and at both ends of
# the swing: the margin, the device and the swing of the point that sets it,
# and the least margin at each of the three points.
proc ::cosine::sizer::swing_margins {context sizes spec {op {}} {skip {}}} {
    set swing [dict get $spec swing]
    set least {}
    set levels [dict create]
    foreach {level offset} [list mid 0.0 low [expr {-$swing}] high $swing] {
        if {$offset == 0.0 && $op ne {}} {
            set point $op
        } else {
            set point [operating_point $context $sizes $spec $offset]
        }
        set lowest {}
        dict for {device values} [dict get $point devices] {
            if {$device in $skip} {
                continue
            }
            set margin [dict get $values margin]
            if {$lowest eq {} || $margin < $lowest} {
                set lowest $margin
            }
            if {$least eq {} || $margin < [lindex $least 0]} {
                set least [list $margin $device $offset]
            }
        }
        dict set levels $level $lowest
    }
    return [list {*}$least $levels]
}

# Every figure of one corner for a full set of sizes.
proc ::cosine::sizer::predict {context sizes spec pairs {op {}}} {
    if {$op eq {}} {
        set op [operating_point $context $sizes $spec]
    }
    dict set op ib [dict get $sizes ib]
    set model [small_signal $op [dict get $context cc_value] $spec]
    set figures [responses $model $spec]
    set sigma [offset_sigma $op $sizes $pairs $spec]
    dict set figures idd [dict get $op idd]
    dict set figures offset_sys [dict get $op offset_sys]
    dict set figures offset_sigma $sigma
    dict set figures offset_worst [expr {abs([dict get $op offset_sys]) + 3.0 * $sigma}]
    lassign [swing_margins $context $sizes $spec $op] margin device offset levels
    dict set figures sat_min $margin
    dict set figures sat_device $device
    dict set figures sat_swing $offset
    foreach level {mid low high} {
        dict set figures sat_$level [dict get $levels $level]
    }
    set vsigma [vos_sigma $op $sizes $pairs]
    dict set figures vos_sys [dict get $op vos_sys]
    dict set figures vos_sigma $vsigma
    dict set figures vos_worst [expr {abs([dict get $op vos_sys]) + 3.0 * $vsigma}]
    foreach key {rz a14 ro_hand cp_hand rm_textbook cgd14 c1 cm} {
        dict set figures $key [dict get $model $key]
    }
    dict set figures cc [dict get $context cc_value]
    dict set figures cc_share [expr {[dict get $context cc_value] * (1.0 + 1.0 / [dict get $model a14])
                                     / [dict get $model cp_hand]}]
    return [dict create figures $figures op $op model $model]
}

# ------------------------------------------------------------------------------
# Passives
# ------------------------------------------------------------------------------

proc ::cosine::sizer::resistance {passives corner w l} {
    return [::cosine::table::resistance $passives -corner $corner -w $w -l $l]
}

proc ::cosine::sizer::capacitance {passives corner side} {
    return [::cosine::table::capacitor $passives -corner $corner -w $side -l $side]
}

# Corner context: tables, supply and the values of RS and Cc there.
proc ::cosine::sizer::context {data name sizes} {
    set context [dict get $data corners $name]
    dict set context name $name
    set passives [dict get $data passives]
    dict set context rs_value [resistance $passives $name [dict get $sizes rs w] \
                                   [dict get $sizes rs l]]
    dict set context cc_value [capacitance $passives $name [dict get $sizes cc w]]
    return $context
}

# ------------------------------------------------------------------------------
# Sizing rules
# ------------------------------------------------------------------------------

proc ::cosine::sizer::transistor {name ng l finger} {
    variable models
    return [dict create model [dict get $models [polarity $name]] \
                w [expr {$ng * $finger}] l $l ng $ng]
}

# Fingers for a current at the group's gm/ID at tt, VDS 0.3 V.
proc ::cosine::sizer::fingers_for {context group polarity id vsb spec} {
    set table [dict get $context $polarity]
    set l [dict get $spec length $group]
    set gmid [dict get $spec gmid $group]
    set density [::cosine::table::lookup $table ID/W -l $l -gmid $gmid -vds 0.3 -vsb $vsb]
    set ng [expr {max(1, round($id / $density / [dict get $spec finger]))}]
    return $ng
}

proc ::cosine::sizer::whole {label value} {
    if {abs($value - round($value)) > 1e-6} {
        fail "$label is [format %.4g $value], not a whole number of fingers"
    }
    return [expr {round($value)}]
}

# Groups at their gm/ID, the bias mirror in whole units, the helpers from
# the devices they copy. M14, M19, RS and Cc are set later.
proc ::cosine::sizer::first_sizes {context spec} {
    set finger [dict get $spec finger]
    set ib [dict get $spec ib]
    set unit [dict get $spec bias_unit]
    set vref [expr {[dict get $context vdd] / 2.0}]
    set sizes [dict create ib $ib]

    # bias mirror, one finger a unit
    set lb [dict get $spec length bias]
    set n8 [whole "ib over bias_unit" [expr {$ib / $unit}]]
    foreach name {m8 m9 m10 m11} {
        dict set sizes $name [transistor $name $n8 $lb $finger]
    }
    foreach {name key} {m17 sink m18 sink m21 replica m22 load} {
        set count [whole "units of $key" [dict get $spec units $key]]
        dict set sizes $name [transistor $name $count $lb $finger]
    }
    dict set sizes m23 [transistor m23 1 $lb $finger]

    # input devices
    set ng [fingers_for $context input nmos $ib $vref $spec]
    foreach name {m1 m2 m3} {
        dict set sizes $name [transistor $name $ng [dict get $spec length input] $finger]
    }

    # mirror at the current of M1 and M16
    set i16 [expr {([dict get $spec units sink] - [dict get $spec units shift]) * $unit}]
    set ng [fingers_for $context mirror pmos [expr {$ib + $i16}] 0 $spec]
    foreach name {m12 m13} {
        dict set sizes $name [transistor $name $ng [dict get $spec length mirror] $finger]
    }

    # feed of M3, a repeated copy of its diode
    set ng [fingers_for $context feed pmos $unit 0 $spec]
    dict set sizes m24 [transistor m24 $ng [dict get $spec length feed] $finger]
    set count [whole "units of feed" [dict get $spec units feed]]
    dict set sizes m15 [transistor m15 [expr {$count * $ng}] [dict get $spec length feed] $finger]

    # cascode and its replica at the same current density
    set lc [dict get $spec length cascode]
    set ng [fingers_for $context cascode pmos $i16 0.3 $spec]
    dict set sizes m16 [transistor m16 $ng $lc $finger]
    set i21 [expr {[dict get $spec units replica] * $unit}]
    dict set sizes m20 [transistor m20 [expr {max(1, round($ng * $i21 / $i16))}] $lc $finger]

    # shift pair
    set ng [fingers_for $context shift pmos [expr {[dict get $spec units shift] * $unit}] 0 $spec]
    foreach name {m25 m26} {
        dict set sizes $name [transistor $name $ng [dict get $spec length shift] $finger]
    }

    # passives
    set side [dict get $spec cs_side]
    dict set sizes rs [dict create model rppd w [dict get $spec rs_width] l 50e-6]
    dict set sizes cs [dict create model cap_cmim w $side l $side]
    dict set sizes cc [dict create model cap_cmim w 2e-6 l 2e-6]
    return $sizes
}

# M14 and its replica M19 at the current density of M14.
proc ::cosine::sizer::with_output {sizes spec ng} {
    set finger [dict get $spec finger]
    set lo [dict get $spec length output]
    dict set sizes m14 [transistor m14 $ng $lo $finger]
    set share [expr {double([dict get $spec units replica]) / [dict get $spec units load]}]
    dict set sizes m19 [transistor m19 [expr {max(1, round($ng * $share))}] $lo $finger]
    return $sizes
}

# Least headroom over the corners and the three output levels, with the
# corner and device that set it.
proc ::cosine::sizer::least_margin {data sizes spec {skip {}}} {
    set least {}
    foreach name [dict keys [dict get $data corners]] {
        set context [context $data $name $sizes]
        lassign [swing_margins $context $sizes $spec {} $skip] margin device
        if {$least eq {} || $margin < [lindex $least 0]} {
            set least [list $margin $name $device]
        }
    }
    return $least
}

# M14 sets Z = VDD - VSG14. A wider M14 lifts Z, which M2 and M1 need at the
# cold corners, and takes VSD from M13 and M26, which bind at the hot ones.
# Its gate-drain overlap is also the larger part of Cp, so a width whose Cp
# leaves bw_gain10 or bw_ratio outside their margins with the smallest Cc is
# passed over. Of the rest, the finger count with the largest least margin
# is taken; M16 and M17 are left to RS.
proc ::cosine::sizer::choose_output {data sizes spec limits} {
    lassign [dict get $spec output_fingers] low high
    set scores [dict create]
    set fits [dict create]
    set step 8
    set candidates {}
    for {set ng $low} {$ng <= $high} {incr ng $step} {
        lappend candidates $ng
    }
    set best {}
    foreach round {coarse fine} {
        foreach ng $candidates {
            if {[dict exists $scores $ng]} {
                continue
            }
            set trial [with_output $sizes $spec $ng]
            if {[catch {least_margin $data $trial $spec {m16 m17}} least options]} {
                if {[lrange [dict get $options -errorcode] 0 2] ne {COSINE SIZER INFEASIBLE}} {
                    return -options $options $least
                }
                continue
            }
            dict set scores $ng $least
        }

        # best scores first, until one leaves room for Cc
        set ranked [lsort -real -decreasing -stride 2 -index 1 \
                        [concat {*}[lmap {ng least} $scores {list $ng [lindex $least 0]}]]]
        set best {}
        foreach {ng margin} $ranked {
            if {![dict exists $fits $ng]} {
                set trial [with_output $sizes $spec $ng]
                dict set fits $ng [lindex [bandwidth_fits $data $trial $spec $limits] 0]
            }
            if {[dict get $fits $ng]} {
                set best $ng
                break
            }
        }
        if {$best eq {}} {
            if {[dict size $scores] == 0} {
                infeasible "no M14 of $low to $high fingers gives an operating point at every corner"
            }
            infeasible "no M14 of $low to $high fingers leaves bw_gain10 and bw_ratio inside\
                        their margins with the smallest Cc"
        }
        set candidates {}
        for {set ng [expr {max($low, $best - $step + 1)}]} \
            {$ng <= min($high, $best + $step - 1)} {incr ng} {
            lappend candidates $ng
        }
    }
    return [list $best [dict get $scores $best]]
}

# RS holds P2 below P, so that M16 keeps cascode_headroom at every corner.
# The drop follows the rppd corner, so the length is found for each corner
# and the longest is taken, in whole microns.
proc ::cosine::sizer::choose_shift {data sizes spec} {
    set target [dict get $spec cascode_headroom]
    set width [dict get $sizes rs w]
    set passives [dict get $data passives]
    set microns {}
    for {set pass 0} {$pass < 4} {incr pass} {
        set longest 0.0
        foreach name [dict keys [dict get $data corners]] {
            set context [context $data $name $sizes]
            set op [operating_point $context $sizes $spec]
            set m16 [dict get $op devices m16]
            set i25 [dict get $op devices m25 id]
            set needed [expr {[dict get $context rs_value] + ($target - [dict get $m16 margin]) / $i25}]

            # R is linear in L at one width
            set r1 [resistance $passives $name $width 10e-6]
            set r2 [resistance $passives $name $width 100e-6]
            set slope [expr {($r2 - $r1) / 90e-6}]
            set length [expr {10e-6 + ($needed - $r1) / $slope}]
            set longest [expr {max($longest, $length)}]
        }
        set previous $microns
        set microns [expr {max(2, int(ceil($longest * 1e6 - 1e-6)))}]
        dict set sizes rs l [expr {$microns * 1e-6}]
        # a length that a pass leaves unchanged is settled
        if {$microns eq $previous} {
            break
        }
    }
    return $sizes
}

# Whether bw_gain10 and bw_ratio stay inside their margins at every corner
# with a Cc of the given side, the smallest by default. Gives 1, or 0 with
# the corner and the two figures that failed.
proc ::cosine::sizer::bandwidth_fits {data sizes spec limits {side {}} {points {}}} {
    variable cc_sides
    lassign [row_bounds $limits ac.bw_gain10] bw_min
    lassign [row_bounds $limits ac.bw_ratio] ratio_min ratio_max
    set bw_floor [expr {$bw_min * [dict get $spec bw_margin]}]
    set ratio_ceiling [expr {$ratio_max / [dict get $spec ratio_margin]}]
    if {$side eq {}} {
        set side [lindex $cc_sides 0]
    }
    dict set sizes cc w $side
    dict set sizes cc l $side
    foreach name [dict keys [dict get $data corners]] {
        set context [context $data $name $sizes]
        if {[dict exists $points $name]} {
            set op [dict get $points $name]
        } else {
            set op [operating_point $context $sizes $spec]
        }
        dict set op ib [dict get $sizes ib]
        set model [small_signal $op [dict get $context cc_value] $spec]
        set figures [responses $model $spec]
        if {[dict get $figures bw_gain10] < $bw_floor
            || [dict get $figures bw_ratio] > $ratio_ceiling} {
            return [list 0 $name [dict get $figures bw_gain10] [dict get $figures bw_ratio]]
        }
    }
    return 1
}

# Cc takes what the bandwidth margin leaves of Cp. Its value at each corner
# comes from the cap_cmim corner, so the wcs corners bind. The largest side
# in steps of 0.1 um that keeps bw_gain10 and bw_ratio inside their margins
# at every corner is taken.
proc ::cosine::sizer::choose_cc {data sizes spec limits} {
    variable cc_sides
    lassign [row_bounds $limits ac.bw_gain10] bw_min
    lassign [row_bounds $limits ac.bw_ratio] ratio_min ratio_max
    set bw_floor [expr {$bw_min * [dict get $spec bw_margin]}]
    set ratio_ceiling [expr {$ratio_max / [dict get $spec ratio_margin]}]

    # operating points do not depend on Cc
    set points [dict create]
    foreach name [dict keys [dict get $data corners]] {
        dict set points $name [operating_point [context $data $name $sizes] $sizes $spec]
    }

    lassign $cc_sides low high
    set low [expr {round($low * 1e7)}]
    set high [expr {round($high * 1e7)}]
    set fits [list apply {{data sizes spec limits points steps} {
        ::cosine::sizer::bandwidth_fits $data $sizes $spec $limits [expr {$steps * 1e-7}] $points
    }} $data $sizes $spec $limits $points]

    set verdict [{*}$fits $low]
    if {[lindex $verdict 0] == 0} {
        lassign $verdict - corner bw ratio
        infeasible [format "the Cp budget leaves no Cc: with the smallest Cc (%s um square)\
                            bw_gain10 is %.4g MHz and bw_ratio %.3f at %s, against at least\
                            %.4g MHz and at most %.3f" [micron [expr {$low * 1e-7}]] \
                        [expr {$bw * 1e-6}] $ratio $corner [expr {$bw_floor * 1e-6}] \
                        $ratio_ceiling]
    }
    if {[lindex [{*}$fits $high] 0] == 1} {
        set low $high
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex [{*}$fits $middle] 0] == 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set side [expr {$low * 1e-7}]
    dict set sizes cc w $side
    dict set sizes cc l $side
    return $sizes
}

# Least and greatest of the specification row that a figure feeds.
proc ::cosine::sizer::row_bounds {limits figure} {
    foreach row [dict get $limits spec] {
        if {[dict get $row figure] eq $figure} {
            set low {}
            set high {}
            if {[dict exists $row min]} {
                set low [dict get $row min]
            }
            if {[dict exists $row max]} {
                set high [dict get $row max]
            }
            return [list $low $high]
        }
    }
    fail "the limits have no row for $figure"
}

# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

# Every figure that the sizer holds, checked at every corner. The first
# constraint that fails stops the sizing with its numbers.
proc ::cosine::sizer::check {predictions spec limits} {
    lassign [row_bounds $limits ac.bw_gain10] bw_min
    lassign [row_bounds $limits ac.bw_ratio] ratio_min ratio_max
    lassign [row_bounds $limits dc.rm_db] rm_min
    lassign [row_bounds $limits dc.idd] - idd_max
    set bw_floor [expr {$bw_min * [dict get $spec bw_margin]}]
    set ratio_ceiling [expr {$ratio_max / [dict get $spec ratio_margin]}]
    set ratio_floor [expr {$ratio_min * [dict get $spec ratio_margin]}]
    set floor [dict get $spec headroom]
    set budget [dict get $spec offset_budget]

    dict for {corner prediction} $predictions {
        set f [dict get $prediction figures]
        set rm_db [expr {20.0 * log10([dict get $f ro])}]
        set checks [list \
            [expr {[dict get $f sat_min] >= $floor}] \
                [format "headroom: %s keeps %.1f mV above VDSsat at %s with OUT %+.0f mV from VREF,\
                         below the floor of %.0f mV" \
                     [string toupper [dict get $f sat_device]] [expr {[dict get $f sat_min] * 1e3}] \
                     $corner [expr {[dict get $f sat_swing] * 1e3}] [expr {$floor * 1e3}]] \
            [expr {[dict get $f bw_gain10] >= $bw_floor}] \
                [format "bw_gain10 is %.3g MHz at %s, below %.3g MHz (limit %.3g MHz times bw_margin %s)" \
                     [expr {[dict get $f bw_gain10] * 1e-6}] $corner [expr {$bw_floor * 1e-6}] \
                     [expr {$bw_min * 1e-6}] [dict get $spec bw_margin]] \
            [expr {[dict get $f bw_ratio] <= $ratio_ceiling && [dict get $f bw_ratio] >= $ratio_floor}] \
                [format "bw_ratio is %.3f at %s, outside %.3f to %.3f (limits over ratio_margin %s)" \
                     [dict get $f bw_ratio] $corner $ratio_floor $ratio_ceiling \
                     [dict get $spec ratio_margin]] \
            [expr {$rm_db >= $rm_min}] \
                [format "rm_db is %.1f dBohm at %s, below %s" $rm_db $corner $rm_min] \
            [expr {[dict get $f idd] <= $idd_max}] \
                [format "idd is %.1f uA at %s, above %.1f uA" [expr {[dict get $f idd] * 1e6}] \
                     $corner [expr {$idd_max * 1e6}]] \
            [expr {[dict get $f offset_worst] <= $budget}] \
                [format "offset: |%.3f uA| + 3 x %.3f uA at %s exceeds the budget of %.2f uA" \
                     [expr {[dict get $f offset_sys] * 1e6}] [expr {[dict get $f offset_sigma] * 1e6}] \
                     $corner [expr {$budget * 1e6}]] \
            [expr {[dict get $f rin_dc] <= [dict get $spec rin_budget]}] \
                [format "Rin = 1/(gm1 + gmb1) is %.0f ohm at %s, above rin_budget %s ohm;\
                         IB = %.1f uA is too low" [dict get $f rin_dc] $corner \
                     [dict get $spec rin_budget] [expr {[dict get $spec ib] * 1e6}]]]
        foreach {ok message} $checks {
            if {!$ok} {
                infeasible $message
            }
        }
    }
}

# IB sets the resistance into the inputs, 1/(gm1 + gmb1), which is largest
# at the hot corners. M1 is taken at IB with VDS 0.3 V and its source on
# VREF; the least IB in whole bias units that meets rin_budget is reported.
proc ::cosine::sizer::check_bias {data sizes spec} {
    set ib [dict get $spec ib]
    set budget [dict get $spec rin_budget]
    set worst {}
    foreach name [dict keys [dict get $data corners]] {
        set context [dict get $data corners $name]
        dict set context name $name
        set vref [expr {[dict get $context vdd] / 2.0}]
        set vgs [gate $context $sizes m1 $ib 0.3 $vref]
        set m1 [device $context $sizes m1 $vgs 0.3 $vref]
        set rin [expr {1.0 / ([dict get $m1 gm] + [dict get $m1 gmb])}]
        if {$worst eq {} || $rin > [lindex $worst 0]} {
            set worst [list $rin $name]
        }
    }
    lassign $worst rin corner
    if {$rin > $budget} {
        set unit [dict get $spec bias_unit]
        set least [expr {ceil($ib * $rin / $budget / $unit) * $unit}]
        infeasible [format "Rin = 1/(gm1 + gmb1) is %.0f ohm at %s, above rin_budget %s ohm;\
                            IB = %.1f uA is too low, about %.0f uA is needed" \
                        $rin $corner $budget [expr {$ib * 1e6}] [expr {$least * 1e6}]]
    }
}

proc ::cosine::sizer::size {spec limits data} {
    set corners [dict keys [dict get $data corners]]
    if {"tt" ni $corners} {
        fail "the limits have no corner tt, at which the groups are sized"
    }
    set tt [dict get $data corners tt]
    dict set tt name tt

    set sizes [first_sizes $tt $spec]
    check_bias $data $sizes $spec
    lassign [choose_output $data $sizes $spec $limits] ng
    set sizes [with_output $sizes $spec $ng]
    set sizes [choose_shift $data $sizes $spec]
    set sizes [choose_cc $data $sizes $spec $limits]

    set predictions [dict create]
    foreach name $corners {
        set context [context $data $name $sizes]
        set prediction [predict $context $sizes $spec [dict get $data pairs]]
        set m1 [dict get $prediction op devices m1]
        dict set prediction figures rin_dc [expr {1.0 / ([dict get $m1 gm] + [dict get $m1 gmb])}]
        dict set predictions $name $prediction
    }
    check $predictions $spec $limits
    return [list $sizes $predictions]
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

variable ::cosine::sizer::columns {
    ro cp fo bw_gain1 bw_gain10 bw_ratio peaking_gain1 peaking_gain10 rin_inp rin_inn
    rin_dc idd offset_sys offset_sigma offset_worst sat_min sat_device rz a14 ro_hand
    cp_hand rm_textbook cgd14 c1 cm cc cc_share sat_swing sat_mid sat_low sat_high
    vos_sys vos_sigma vos_worst topgain_err_db
}

proc ::cosine::sizer::prediction_text {predictions header} {
    variable columns
    set lines [list "# generator=cosine-gain-size  table=prediction  $header" \
                   [join [concat corner $columns] \t]]
    dict for {corner prediction} $predictions {
        set fields [list $corner]
        foreach column $columns {
            set value [dict get $prediction figures $column]
            if {[string is double -strict $value]} {
                set value [format %.6g $value]
            }
            lappend fields $value
        }
        lappend lines [join $fields \t]
    }
    return "[join $lines \n]\n"
}

proc ::cosine::sizer::report {predictions} {
    set rows {}
    lappend rows [list corner rm_db rz a14 "Rm textbook" "Cp" "Cc share" bw_gain10 bw_ratio \
                      rin_inn idd offset "Vos" "top-code error" sat_min]
    dict for {corner prediction} $predictions {
        set f [dict get $prediction figures]
        lappend rows [list $corner \
            [format %.1f [expr {20.0 * log10([dict get $f ro])}]] \
            [format %.0fk [expr {[dict get $f rz] * 1e-3}]] \
            [format %.1f [dict get $f a14]] \
            [format %.0fk [expr {[dict get $f rm_textbook] * 1e-3}]] \
            [format %.0ff [expr {[dict get $f cp] * 1e15}]] \
            [format %.0f%% [expr {100.0 * [dict get $f cc_share]}]] \
            [format %.1fM [expr {[dict get $f bw_gain10] * 1e-6}]] \
            [format %.2f [dict get $f bw_ratio]] \
            [format %.0f [dict get $f rin_inn]] \
            [format %.1fu [expr {[dict get $f idd] * 1e6}]] \
            [format %.2fu [expr {[dict get $f offset_worst] * 1e6}]] \
            [format %.2fm [expr {[dict get $f vos_worst] * 1e3}]] \
            [format %.2fdB [dict get $f topgain_err_db]] \
            [format "%.0fm %s %+.1f" [expr {[dict get $f sat_min] * 1e3}] [dict get $f sat_device] \
                 [dict get $f sat_swing]]]
    }
    set widths {}
    foreach row $rows {
        set index 0
        foreach cell $row {
            set length [string length $cell]
            if {[llength $widths] <= $index} {
                lappend widths $length
            } elseif {$length > [lindex $widths $index]} {
                lset widths $index $length
            }
            incr index
        }
    }
    set text {}
    foreach row $rows {
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format "%-*s" $width $cell]
        }
        append text [string trimright [join $cells "  "]] \n
    }
    return $text
}

# The design targets that no row of the limits holds, with each corner that
# misses one and its figure. A miss is reported and does not stop the
# sizing, because the own rows print the same figures.
proc ::cosine::sizer::targets {predictions spec} {
    set vos_target [dict get $spec vos_target]
    set gain_target [dict get $spec topgain_target]
    set share_target [dict get $spec cc_share_target]
    set vos {}
    set gain {}
    set share {}
    dict for {corner prediction} $predictions {
        set f [dict get $prediction figures]
        if {[dict get $f vos_worst] > $vos_target} {
            lappend vos [format "|%.2f| + 3 x %.2f mV at %s" [expr {[dict get $f vos_sys] * 1e3}] \
                             [expr {[dict get $f vos_sigma] * 1e3}] $corner]
        }
        if {abs([dict get $f topgain_err_db]) > $gain_target} {
            lappend gain [format "%.2f dB at %s" [dict get $f topgain_err_db] $corner]
        }
        if {[dict get $f cc_share] < $share_target} {
            lappend share [format "%.0f %% at %s" [expr {[dict get $f cc_share] * 100.0}] $corner]
        }
    }

    set notes {}
    if {[llength $vos] > 0} {
        lappend notes [format "input offset voltage above vos_target %.2f mV: %s" \
                           [expr {$vos_target * 1e3}] [join $vos {; }]]
    }
    if {[llength $gain] > 0} {
        lappend notes [format "top-code gain error beyond topgain_target %.2f dB: %s" \
                           $gain_target [join $gain {; }]]
    }
    if {[llength $share] > 0} {
        lappend notes [format "Cc sets less of Cp than cc_share_target %.0f %%: %s" \
                           [expr {$share_target * 100.0}] [join $share {; }]]
    }
    return $notes
}

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

proc ::cosine::sizer::command {arguments} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[info exists ::root]} {
        set root $::root
    }
    set settings [dict create \
        spec   [file join $root spec otra.tcl] \
        tables [file join $root build tables] \
        limits [file join $root signoff otra.limits.toml] \
        out    [file join $root design otra]]
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        if {[llength $arguments] == 0} {
            throw {COSINE USAGE} "option $option needs a value"
        }
        set arguments [lassign $arguments value]
        switch -exact -- $option {
            --spec   {dict set settings spec $value}
            --tables {dict set settings tables $value}
            --limits {dict set settings limits $value}
            --out    {dict set settings out $value}
            default  {throw {COSINE USAGE} "unknown option $option"}
        }
    }

    set spec [::cosine::spec::load [dict get $settings spec]]
    set limits [::cosine::limits::load [dict get $settings limits]]
    if {[dict get $limits kit] ne "ihp-sg13g2"} {
        fail "[file tail [dict get $settings limits]]: kit [dict get $limits kit] has no\
              device tables here (the sizer knows ihp-sg13g2)"
    }
    set data [tables [dict get $settings tables] $limits $spec]
    lassign [size $spec $limits $data] sizes predictions

    # file headers name the inputs, never a date, so a rerun is byte-identical
    set first [dict get [dict get $data corners tt] nmos header]
    set kit "kit=[dict get $first kit]  kit_version=[dict get $first kit_version]"
    set sources "spec=[file tail [dict get $settings spec]]  $kit"
    set comments [list \
        "Written by cosine-gain size from [file tail [dict get $settings spec]] and the device tables" \
        "of [dict get $first kit] [dict get $first kit_version]. Change the spec and rerun, never this file."]
    set out [dict get $settings out]
    ::cosine::writer::write [dict create \
        [file join $out otra.sizes] [::cosine::sizes::format $sizes $comments] \
        [file join $out prediction.tsv] [prediction_text $predictions $sources]] 0

    puts -nonewline [report $predictions]
    foreach note [targets $predictions $spec] {
        puts $note
    }
    puts "sizes: [file join $out otra.sizes]"
}
