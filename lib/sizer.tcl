# ==============================================================================
# sizer.tcl            OTRA sizing from the device tables
# ==============================================================================

set library [file dirname [file normalize [info script]]]
source [file join $library table.tcl]
source [file join $library limits.tcl]
source [file join $library spec.tcl]
source [file join $library writer.tcl]
source [file join $library measure.tcl]

source [file join $library otra_b.tcl]

# The method of sizing: table search by gm/ID and current density, the
# corner loop, margins, the small-signal solve and the checks. What is
# particular to the circuit (groups, nets, node walk, network, offset
# terms, helper rules) is in the topology file sourced above.
namespace eval ::cosine::sizer {
    namespace export command size operating_point small_signal predict

    variable pi [expr {acos(-1.0)}]

    # kit device of each polarity
    variable models {nmos sg13_lv_nmos pmos sg13_lv_pmos}

    # M14 candidates tried, best headroom first
    variable output_tries 3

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

    set lengths [lsort -unique -real [concat [dict values [dict get $spec length]] \
                                         [dict get $spec output_lengths] \
                                         [dict get $spec replica_lengths]]]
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
        set entry [dict create corner $corner vdd [dict get $corner vdd] folder [lindex $key 0]]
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
    return [::cosine::topology::polarity $name]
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

# Root of a rising function between two bounds, to 1 uV: false position
# with the Illinois step, which halves the value kept at an end that two
# steps in a row leave in place, so that the bracket closes from both sides.
proc ::cosine::sizer::bisect {function low high what} {
    set flow [{*}$function $low]
    set fhigh [{*}$function $high]
    if {$flow > 0 || $fhigh < 0} {
        infeasible [format "%s has no solution between %.3f and %.3f V" $what $low $high]
    }
    set side 0
    set previous {}
    for {set step 0} {$step < 200 && $high - $low > 1e-6} {incr step} {
        if {$fhigh > $flow} {
            set x [expr {$low - $flow * ($high - $low) / ($fhigh - $flow)}]
        } else {
            set x [expr {0.5 * ($low + $high)}]
        }
        if {!($x > $low && $x < $high)} {
            set x [expr {0.5 * ($low + $high)}]
        }
        if {$previous ne {} && abs($x - $previous) < 1e-7} {
            return $x
        }
        set previous $x
        set value [{*}$function $x]
        if {$value > 0} {
            set high $x
            set fhigh $value
            if {$side > 0} {
                set flow [expr {$flow / 2.0}]
            }
            set side 1
        } elseif {$value < 0} {
            set low $x
            set flow $value
            if {$side < 0} {
                set fhigh [expr {$fhigh / 2.0}]
            }
            set side -1
        } else {
            return $x
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

# The topology's operating point, with the least saturation margin of the
# devices that are meant to be saturated.
proc ::cosine::sizer::operating_point {context sizes spec {swing 0.0}} {
    set op [::cosine::topology::operating_point $context $sizes $spec $swing]
    set least {}
    dict for {name values} [dict get $op devices] {
        if {$name in $::cosine::topology::linear} {
            continue
        }
        if {$least eq {} || [dict get $values margin] < [dict get $op devices $least margin]} {
            set least $name
        }
    }
    dict set op sat_min [dict get $op devices $least margin]
    dict set op sat_device $least
    return $op
}

# ------------------------------------------------------------------------------
# Small-signal model
# ------------------------------------------------------------------------------

proc ::cosine::sizer::small_signal {op cc spec {cload {}}} {
    return [::cosine::topology::small_signal $op $cc $spec $cload]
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

# Node voltages of the topology's signal nodes at one frequency, for a
# current drawn into INN (drive current, open loop), a 1 V source behind R1
# (drive voltage, closed loop with Rf) or a current into OUT (drive output).
proc ::cosine::sizer::nodes {model frequency rf r1 drive} {
    variable pi
    set w [expr {2.0 * $pi * $frequency}]
    set matrix [::cosine::topology::network $model $w $rf $r1]
    set order $::cosine::topology::nodes
    set vector [lrepeat [llength $order] {0.0 0.0}]
    switch -exact -- $drive {
        current {lset vector [lsearch -exact $order inn] {1.0 0.0}}
        voltage {lset vector [lsearch -exact $order inn] [list [expr {1.0 / $r1}] 0.0]}
        output  {lset vector [lsearch -exact $order out] {1.0 0.0}}
        default {fail "unknown drive $drive"}
    }
    set result [solve $matrix $vector]
    return [dict create inn [lindex $result [lsearch -exact $order inn]] \
                z [lindex $result [lsearch -exact $order z]] \
                out [lindex $result [lsearch -exact $order out]]]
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
    set zt [lmap f $axis {magnitude [dict get [nodes $model $f {} {} current] out]}]
    set ro [lindex $zt 0]
    set fo [::cosine::measure::crossing $axis $zt [expr {$ro / sqrt(2.0)}] \
                [lindex $axis 0] $ro "model transresistance"]
    set wo [expr {2.0 * $pi * $fo}]
    set cp [expr {1.0 / ($ro * $wo)}]

    # closed loop at gain 1 and gain 10
    set result [dict create ro $ro fo $fo cp $cp]
    dict for {key value} [closed_loop $model $spec] {
        dict set result $key $value
    }
    dict set result bw_ratio [expr {[dict get $result bw_gain1] / [dict get $result bw_gain10]}]

    # gain at 1 kHz of the coarse VGA stage's top code, against Rf / R1
    set rf_top [dict get $spec rf_top]
    set r1_top [dict get $spec r1_top]
    set gain [magnitude [dict get [nodes $model 1e3 $rf_top $r1_top voltage] out]]
    dict set result topgain_err_db [expr {20.0 * log10($gain * $r1_top / $rf_top)}]

    # input resistance at 1 MHz, open loop
    dict set result rin_inn [magnitude [dict get [nodes $model 1e6 {} {} current] inn]]
    set w [expr {2.0 * $pi * 1e6}]
    dict set result rin_inp [magnitude [cdiv {1.0 0.0} \
        [list [expr {[dict get $model gm1] + [dict get $model gp]}] \
              [expr {$w * [dict get $model cp_in]}]]]]
    return $result
}

# Bandwidth, peaking and gain of the closed loop at gain 1 and gain 10.
proc ::cosine::sizer::closed_loop {model spec} {
    set rf [dict get $spec rf]
    set axis [frequencies closed]
    set result [dict create]
    foreach {gain r1} [list 1 [dict get $spec r1_gain1] 10 [dict get $spec r1_gain10]] {
        set response [lmap f $axis {magnitude [dict get [nodes $model $f $rf $r1 voltage] out]}]
        set loop [::cosine::measure::closed_loop $axis $response "model gain $gain"]
        dict set result bw_gain$gain [dict get $loop bandwidth]
        # rounding noise of a flat response is not peaking
        dict set result peaking_gain$gain [expr {round([dict get $loop peaking] * 1e6) / 1e6}]
        dict set result gain_gain$gain [dict get $loop gain]
    }
    return $result
}

# Harmonic distortion of the thd bench (gain 10, 0.4 Vpp at 1 MHz) about
# the operating point given, OUT at rest on VREF: M14's drain current is expanded in VSG around its point
# as g1 v + g2 v^2 + g3 v^3, from the table by central differences. The
# swing at Z that the closed loop needs for the output amplitude gives the
# harmonic currents g2 vz^2 / 2 and g3 vz^3 / 4, which enter OUT and which
# the closed loop at 2 f0 and 3 f0 turns into output voltage. The harmonic
# in the current of the load and the other devices is left out.
proc ::cosine::sizer::distortion {context sizes model spec op} {
    set rf [dict get $spec rf]
    set r1 [dict get $spec r1_gain10]
    set f0 1e6
    set amplitude [dict get $spec swing]
    set point [dict get $op devices m14]
    set vsg [dict get $point vgs]
    set vsd [dict get $point vds]
    set h 0.02
    set currents {}
    foreach step {-2 -1 0 1 2} {
        lappend currents [current $context $sizes m14 [expr {$vsg + $step * $h}] $vsd 0]
    }
    lassign $currents im2 im1 i0 ip1 ip2
    set g2 [expr {($ip1 - 2.0 * $i0 + $im1) / (2.0 * $h * $h)}]
    set g3 [expr {($ip2 - 2.0 * $ip1 + 2.0 * $im1 - $im2) / (12.0 * $h ** 3)}]

    set fundamental [nodes $model $f0 $rf $r1 voltage]
    set vz [expr {$amplitude * [magnitude [dict get $fundamental z]]
                  / [magnitude [dict get $fundamental out]]}]
    set i2 [expr {abs($g2) * $vz ** 2 / 2.0}]
    set i3 [expr {abs($g3) * $vz ** 3 / 4.0}]
    set v2 [expr {$i2 * [magnitude [dict get [nodes $model [expr {2 * $f0}] $rf $r1 output] out]]}]
    set v3 [expr {$i3 * [magnitude [dict get [nodes $model [expr {3 * $f0}] $rf $r1 output] out]]}]
    set thd [expr {hypot($v2, $v3) / $amplitude}]
    return [dict create thd_db [expr {20.0 * log10(max($thd, 1e-12))}] vz $vz g2 $g2 g3 $g3]
}

# Sigma of the threshold and of the current factor of one device against
# its partner, or of one device alone ({} partner). The characterised
# coefficients are those of a pair, so a single device has 1/sqrt(2) of
# them.
proc ::cosine::sizer::spread {sizes pairs a b} {
    set coefficients [dict get $pairs [polarity $a]]
    set inverse [expr {1.0 / ([dict get $sizes $a w] * [dict get $sizes $a l])}]
    if {$b ne {}} {
        set inverse [expr {$inverse + 1.0 / ([dict get $sizes $b w] * [dict get $sizes $b l])}]
    }
    return [list [expr {[dict get $coefficients avt] * sqrt($inverse / 2.0)}] \
                 [expr {[dict get $coefficients abeta] * sqrt($inverse / 2.0)}]]
}

# Random part of the offset current: the sum in power of every current term
# that meets at INN's balance, each with gm at the corner, and M2 against
# M3, which moves INN by its threshold and so the current in Rf.
proc ::cosine::sizer::offset_sigma {op sizes pairs spec} {
    set devices [dict get $op devices]
    set sum 0.0
    foreach {a b} $::cosine::topology::offset_terms {
        lassign [spread $sizes $pairs $a $b] vt beta
        set device [expr {$b eq {} ? $a : $b}]
        set gm [dict get $devices $device gm]
        set id [dict get $devices $device id]
        set sum [expr {$sum + ($gm * $vt) ** 2 + ($id * $beta) ** 2}]
    }
    lassign [spread $sizes $pairs m2 m3] vt
    set sum [expr {$sum + ($vt / [dict get $spec rf]) ** 2}]
    return [expr {sqrt($sum)}]
}

# Random part of the input offset voltage V(INN) - VREF, from the terms of
# the topology: each current error over gm2, and M2 against M3 directly.
proc ::cosine::sizer::vos_sigma {op sizes pairs} {
    set devices [dict get $op devices]
    set gm2 [expr {[dict get $devices m2 gm] + [dict get $devices m2 gmb]}]
    set sum 0.0
    foreach {a b scale} [::cosine::topology::vos_terms $op] {
        lassign [spread $sizes $pairs $a $b] vt beta
        if {$scale == 0} {
            set sum [expr {$sum + $vt ** 2}]
            continue
        }
        set device [expr {$b eq {} ? $a : $b}]
        set gm [dict get $devices $device gm]
        set id [dict get $devices $device id]
        set sum [expr {$sum + $scale ** 2 * (($gm * $vt) ** 2 + ($id * $beta) ** 2) / $gm2 ** 2}]
    }
    return [expr {sqrt($sum)}]
}

# Least headroom of the operating points at OUT = VREF and at both ends of
# the swing: the margin, the device and the swing of the point that sets it,
# and the least margin at each of the three points. The topology's linear
# devices and those in skip are left out.
proc ::cosine::sizer::swing_margins {context sizes spec {op {}} {skip {}}} {
    set swing [dict get $spec swing]
    set skip [concat $skip $::cosine::topology::linear]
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

    # peaking at the largest load of the datasheet
    set heavy [small_signal $op [dict get $context cc_value] $spec [dict get $spec cload_most]]
    set loop [closed_loop $heavy $spec]
    dict set figures peaking_heavy_gain1 [dict get $loop peaking_gain1]
    dict set figures peaking_heavy_gain10 [dict get $loop peaking_gain10]

    # distortion at the thd bench's own point, OUT centred
    dict set figures thd_db [dict get [distortion $context $sizes $model $spec $op] thd_db]
    dict set figures rz_up [dict get $model rz_up]
    dict set figures rz_down [dict get $model rz_down]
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

# Corner context: tables, supply and the values of RS, RL and Cc there.
proc ::cosine::sizer::context {data name sizes} {
    set context [dict get $data corners $name]
    dict set context name $name
    set passives [dict get $data passives]
    foreach resistor {rs rl} {
        dict set context ${resistor}_value [resistance $passives $name \
            [dict get $sizes $resistor w] [dict get $sizes $resistor l]]
    }
    dict set context cc_value [capacitance $passives $name [dict get $sizes cc w]]
    return $context
}

# Length of an rppd of the given width with the resistance needed at a
# corner, as R is linear in L at one width.
proc ::cosine::sizer::rppd_length {passives corner width needed} {
    set r1 [resistance $passives $corner $width 10e-6]
    set r2 [resistance $passives $corner $width 100e-6]
    set slope [expr {($r2 - $r1) / 90e-6}]
    return [expr {10e-6 + ($needed - $r1) / $slope}]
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

# Score of a trial: its least margin, or {} where it has no operating point.
proc ::cosine::sizer::score {trial argument} {
    if {[catch {{*}$trial $argument} least options]} {
        if {[lrange [dict get $options -errorcode] 0 2] ne {COSINE SIZER INFEASIBLE}} {
            return -options $options $least
        }
        return {}
    }
    return [lindex $least 0]
}

# The whole step from low to high whose trial has the largest least margin,
# and that margin: a pass in coarse steps, then every step around the best.
# Ties go to the lower step.
proc ::cosine::sizer::best_step {trial low high coarse what} {
    set scores [dict create]
    set candidates {}
    for {set step $low} {$step <= $high} {incr step $coarse} {
        lappend candidates $step
    }
    if {[lindex $candidates end] != $high} {
        lappend candidates $high
    }
    set best {}
    foreach round {coarse fine} {
        foreach step $candidates {
            if {![dict exists $scores $step]} {
                dict set scores $step [score $trial $step]
            }
            set margin [dict get $scores $step]
            if {$margin ne {} && ($best eq {} || $margin > [dict get $scores $best])} {
                set best $step
            }
        }
        if {$best eq {}} {
            infeasible "no $what gives an operating point at every corner"
        }
        set candidates {}
        for {set step [expr {max($low, $best - $coarse + 1)}]} \
            {$step <= min($high, $best + $coarse - 1)} {incr step} {
            lappend candidates $step
        }
    }
    return [list $best [dict get $scores $best]]
}

# M14 sets Z = VDD - VSG14 and so shares the room between M27 above Z and
# M30 below it; its gm and C2 set the second pole, and its curvature the
# distortion. Every finger count and length of the spec is scored by the
# least margin of the devices that share Z (the topology's output_stack)
# over the corners and the swing, best first; the rest of the design is
# that of the middle M14, settled again for each candidate that is tried.
proc ::cosine::sizer::rank_output {data sizes spec} {
    lassign [dict get $spec output_fingers] low high
    set skip [::cosine::topology::others $::cosine::topology::output_stack]
    set ranked {}
    foreach length [dict get $spec output_lengths] {
        for {set ng $low} {$ng <= $high} {incr ng} {
            set trial [::cosine::topology::with_output $sizes $spec $ng $length]
            set margin [score [list apply {{data spec skip sizes} {
                ::cosine::sizer::least_margin $data $sizes $spec $skip
            }} $data $spec $skip] $trial]
            if {$margin ne {}} {
                lappend ranked [list $ng $length $margin]
            }
        }
    }
    if {[llength $ranked] == 0} {
        infeasible "no M14 of $low to $high fingers gives an operating point at every corner"
    }
    return [lsort -real -decreasing -index 2 $ranked]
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
            [expr {max([dict get $f peaking_gain1], [dict get $f peaking_gain10],
                       [dict get $f peaking_heavy_gain1], [dict get $f peaking_heavy_gain10])
                   <= [dict get $spec peaking_budget]}] \
                [format "peaking at %s is %.2f and %.2f dB at gain 1 and 10 with %s pF and %.2f\
                         and %.2f dB with %s pF, above peaking_budget %s dB" $corner \
                     [dict get $f peaking_gain1] [dict get $f peaking_gain10] \
                     [expr {[dict get $spec cload] * 1e12}] [dict get $f peaking_heavy_gain1] \
                     [dict get $f peaking_heavy_gain10] [expr {[dict get $spec cload_most] * 1e12}] \
                     [dict get $spec peaking_budget]] \
            [expr {[dict get $f thd_db] <= [dict get $spec thd_budget]}] \
                [format "THD is %.1f dB at %s, above thd_budget %s dB" [dict get $f thd_db] \
                     $corner [dict get $spec thd_budget]] \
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

    set sizes [::cosine::topology::first_sizes $tt $spec]
    check_bias $data $sizes $spec
    lassign [dict get $spec output_fingers] low high
    set sizes [::cosine::topology::with_output $sizes $spec [expr {($low + $high) / 2}] \
                   [lindex [dict get $spec output_lengths] 0]]
    set sizes [::cosine::topology::settle $data $sizes $spec]

    # M14 candidates, best headroom first, until one meets every check with
    # its own level, shift, replica and Cc. Only headroom, peaking and THD
    # depend on M14 enough to try the next; any other miss stops the sizing.
    variable output_tries
    set first {}
    set tried 0
    foreach candidate [rank_output $data $sizes $spec] {
        if {[incr tried] > $output_tries} {
            break
        }
        lassign $candidate ng length
        set trial [::cosine::topology::with_output $sizes $spec $ng $length]
        if {[catch {
            set trial [::cosine::topology::settle $data $trial $spec]
            set trial [choose_cc $data $trial $spec $limits]
            set predictions [predictions $data $trial $spec]
            check $predictions $spec $limits
        } message options]} {
            if {[lrange [dict get $options -errorcode] 0 2] ne {COSINE SIZER INFEASIBLE}} {
                return -options $options $message
            }
            set message [format "%s (M14 of %d fingers of %s um)" $message $ng [micron $length]]
            if {$first eq {}} {
                set first $message
            }
            if {![regexp {^infeasible: (headroom|peaking|THD)} $message]} {
                throw {COSINE SIZER INFEASIBLE} $message
            }
            continue
        }
        return [list $trial $predictions]
    }
    throw {COSINE SIZER INFEASIBLE} $first
}

# Figures of every corner.
proc ::cosine::sizer::predictions {data sizes spec} {
    set predictions [dict create]
    foreach name [dict keys [dict get $data corners]] {
        set context [context $data $name $sizes]
        set prediction [predict $context $sizes $spec [dict get $data pairs]]
        set m1 [dict get $prediction op devices m1]
        dict set prediction figures rin_dc [expr {1.0 / ([dict get $m1 gm] + [dict get $m1 gmb])}]
        dict set predictions $name $prediction
    }
    return $predictions
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

variable ::cosine::sizer::columns {
    ro cp fo bw_gain1 bw_gain10 bw_ratio peaking_gain1 peaking_gain10 rin_inp rin_inn
    rin_dc idd offset_sys offset_sigma offset_worst sat_min sat_device rz a14 ro_hand
    cp_hand rm_textbook cgd14 c1 cm cc cc_share sat_swing sat_mid sat_low sat_high
    vos_sys vos_sigma vos_worst topgain_err_db peaking_heavy_gain1 peaking_heavy_gain10
    thd_db rz_up rz_down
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
