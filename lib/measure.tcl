# ==============================================================================
# measure.tcl          figures from bench data files
# ==============================================================================

source [file join [file dirname [info script]] wrdata.tcl]

namespace eval ::cosine::measure {
    namespace export benches options run interpolate crossing amplitude

    variable pi [expr {acos(-1.0)}]

    # options each bench accepts, with defaults
    variable defaults {
        dc     {settle 1e-3}
        ac     {}
        offset {rf 20e3}
        thd    {f0 1e6 periods 10}
        rin    {settle 1e-3}
        op     {rf 20e3 settle 1e-3}
        topgain {settle 1e-3}
        thdc   {f0 1e6 periods 10 settle 1e-3}
    }
}

proc ::cosine::measure::fail {message} {
    throw {COSINE MEASURE} $message
}

proc ::cosine::measure::benches {} {
    variable defaults
    return [dict keys $defaults]
}

proc ::cosine::measure::options {bench} {
    variable defaults
    return [dict get $defaults $bench]
}

# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

# Every figure is computed before any is returned, so a failure part way
# through leaves nothing half reported.
proc ::cosine::measure::run {bench folder {settings {}}} {
    variable defaults
    if {![dict exists $defaults $bench]} {
        fail "unknown bench $bench"
    }
    set settings [dict merge [dict get $defaults $bench] $settings]
    set figures [bench_$bench $folder $settings]

    dict for {name value} $figures {
        if {![finite $value]} {
            fail "$bench: figure $name came out as $value"
        }
    }
    return $figures
}

# ------------------------------------------------------------------------------
# Data access
# ------------------------------------------------------------------------------

proc ::cosine::measure::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    return [expr {$value == $value && abs($value) <= 1.7976931348623157e308}]
}

proc ::cosine::measure::load {folder file} {
    return [::cosine::wrdata::load [file join $folder $file]]
}

# value from a one-row file, as op and wrdata write it
proc ::cosine::measure::single {table name} {
    set count [::cosine::wrdata::rows $table]
    if {$count != 1} {
        fail "[dict get $table label]: $count rows, expected one operating point"
    }
    return [lindex [::cosine::wrdata::column $table $name] 0]
}

# scale and magnitude of a log sweep, checked for log-log use
proc ::cosine::measure::sweep {table scale name} {
    set label [dict get $table label]
    set x [::cosine::wrdata::column $table $scale]
    set y [::cosine::wrdata::column $table $name]

    if {[llength $x] < 2} {
        fail "$label: [llength $x] point, too few for a sweep"
    }
    set previous {}
    foreach xv $x yv $y {
        if {$xv <= 0} {
            fail "$label: $scale $xv is not positive"
        }
        if {$previous ne {} && $xv <= $previous} {
            fail "$label: $scale does not rise at $xv"
        }
        if {$yv <= 0} {
            fail "$label: $name is $yv at $scale $xv, not positive"
        }
        set previous $xv
    }
    return [list $x $y]
}

# OUT - VREF at an operating point that a servo or a current into INN was to
# centre. An integrating servo can settle with OUT at a rail, and every
# figure of that run would then describe another circuit.
proc ::cosine::measure::centred {table column settle} {
    set rest [single $table $column]
    if {abs($rest) > $settle} {
        fail [format "%s: OUT rests %.4g mV from VREF in %s, more than %.4g mV;\
                      the operating point is not centred" [dict get $table label] \
                  [expr {$rest * 1e3}] $column [expr {$settle * 1e3}]]
    }
    return $rest
}

# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------

proc ::cosine::measure::loglog {x1 y1 x2 y2 x} {
    set t [expr {log($x / $x1) / log($x2 / $x1)}]
    return [expr {exp(log($y1) + $t * log($y2 / $y1))}]
}

# y at x, log-log between the neighbouring points
proc ::cosine::measure::interpolate {xs ys x {what value}} {
    set last [expr {[llength $xs] - 1}]
    if {$x < [lindex $xs 0] || $x > [lindex $xs $last]} {
        fail "$what: $x lies outside the sweep\
              [lindex $xs 0] to [lindex $xs $last]"
    }
    for {set i 1} {$i <= $last} {incr i} {
        if {[lindex $xs $i] >= $x} {
            return [loglog [lindex $xs $i-1] [lindex $ys $i-1] \
                           [lindex $xs $i] [lindex $ys $i] $x]
        }
    }
    return [lindex $ys 0]
}

# First x above x0 where y falls to level or below, starting from the
# point (x0, y0), which must lie above the level.
proc ::cosine::measure::crossing {xs ys level x0 y0 {what crossing}} {
    set xp $x0
    set yp $y0
    foreach x $xs y $ys {
        if {$x <= $x0} {
            continue
        }
        if {$y <= $level} {
            if {$y == $level} {
                return $x
            }
            set t [expr {log($level / $yp) / log($y / $yp)}]
            return [expr {exp(log($xp) + $t * log($x / $xp))}]
        }
        set xp $x
        set yp $y
    }
    fail "$what: response never falls to [format %.6g $level]\
          up to [format %.6g [lindex $xs end]] Hz"
}

# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

# Amplitude of harmonic k over a record of whole periods (single-bin DFT).
proc ::cosine::measure::amplitude {samples periods k} {
    variable pi
    set count [llength $samples]
    set step [expr {2.0 * $pi * $k * $periods / $count}]
    set real 0.0
    set imaginary 0.0
    set j 0
    foreach value $samples {
        set phase [expr {$step * $j}]
        set real      [expr {$real + $value * cos($phase)}]
        set imaginary [expr {$imaginary - $value * sin($phase)}]
        incr j
    }
    return [expr {2.0 * hypot($real, $imaginary) / $count}]
}

proc ::cosine::measure::decibel {ratio what} {
    if {$ratio <= 0} {
        fail "$what: ratio $ratio has no decibel value"
    }
    return [expr {20.0 * log10($ratio)}]
}

# ------------------------------------------------------------------------------
# dc bench
# ------------------------------------------------------------------------------

proc ::cosine::measure::bench_dc {folder settings} {
    variable pi
    set op [load $folder dc_op.dat]
    set ac [load $folder dc_ac.dat]

    # supply, with OUT held at VREF by the servo
    centred $op rest [dict get $settings settle]
    set ivdd  [single $op ivdd]
    set ibias [single $op ibias]
    set iref  [single $op iref]
    set idd   [expr {$ivdd + $ibias + abs($iref)}]

    # transresistance
    lassign [sweep $ac frequency zt] frequency zt
    set ro [lindex $zt 0]
    set fo [crossing $frequency $zt [expr {$ro / sqrt(2.0)}] \
                [lindex $frequency 0] $ro "dc_ac.dat: rm_fo"]
    set cp [expr {1.0 / (2.0 * $pi * $fo * $ro)}]

    return [dict create \
        rm_db [decibel $ro "dc_ac.dat: rm_db"] \
        rm_fo $fo \
        cp    $cp \
        idd   $idd]
}

# ------------------------------------------------------------------------------
# ac bench
# ------------------------------------------------------------------------------

# Gain at 1 kHz, peaking and -3 dB bandwidth of one closed-loop response.
# The peak is sought at and above 1 kHz, and the bandwidth is the first
# crossing past it, so a dip ahead of a resonance is not taken for the edge.
proc ::cosine::measure::closed_loop {frequency gain what} {
    set reference [interpolate $frequency $gain 1e3 "$what at 1 kHz"]

    # peak
    set peak_frequency 1e3
    set peak $reference
    foreach f $frequency g $gain {
        if {$f >= 1e3 && $g > $peak} {
            set peak_frequency $f
            set peak $g
        }
    }

    # bandwidth past the peak
    set level [expr {$reference / sqrt(2.0)}]
    set bandwidth [crossing $frequency $gain $level \
                       $peak_frequency $peak "$what bandwidth"]

    return [dict create \
        gain      $reference \
        bandwidth $bandwidth \
        peaking   [expr {20.0 * log10($peak / $reference)}]]
}

proc ::cosine::measure::bench_ac {folder settings} {
    set ac [load $folder ac.dat]
    set figures [dict create]

    foreach k {1 10} {
        lassign [sweep $ac frequency g$k] frequency gain
        set response [closed_loop $frequency $gain "ac.dat: g$k"]
        dict set figures gain_gain$k    [dict get $response gain]
        dict set figures bw_gain$k      [dict get $response bandwidth]
        dict set figures peaking_gain$k [dict get $response peaking]
    }

    dict set figures bw_ratio [expr {
        [dict get $figures bw_gain1] / [dict get $figures bw_gain10]}]
    return $figures
}

# ------------------------------------------------------------------------------
# offset bench
# ------------------------------------------------------------------------------

proc ::cosine::measure::bench_offset {folder settings} {
    set table [load $folder offset.dat]
    set vout [single $table vout]
    set vinn [single $table vinn]
    set vref [single $table vref]
    set rf   [dict get $settings rf]

    return [dict create \
        ioffset [expr {($vout - $vref) / $rf}] \
        vos     [expr {$vinn - $vref}]]
}

# ------------------------------------------------------------------------------
# thd bench
# ------------------------------------------------------------------------------

proc ::cosine::measure::bench_thd {folder settings} {
    return [distortion $folder thd.dat $settings]
}

# The thd bench with OUT centred: the servo must have put OUT on VREF.
proc ::cosine::measure::bench_thdc {folder settings} {
    set table [load $folder thdc_op.dat]
    set rest [centred $table rest [dict get $settings settle]]
    set figures [distortion $folder thdc.dat $settings]
    dict set figures out_rest $rest
    return $figures
}

# THD of the output record of a transient, over whole periods at its end.
proc ::cosine::measure::distortion {folder file settings} {
    set table [load $folder $file]
    set label [dict get $table label]
    set time [::cosine::wrdata::column $table time]
    set vout [::cosine::wrdata::column $table vout]
    set f0      [dict get $settings f0]
    set periods [dict get $settings periods]

    # uniform sampling
    set count [llength $time]
    if {$count < 3} {
        fail "$label: $count points, too few for a transient"
    }
    set step [expr {([lindex $time end] - [lindex $time 0]) / ($count - 1)}]
    if {$step <= 0} {
        fail "$label: time does not rise"
    }
    for {set i 1} {$i < $count} {incr i} {
        set delta [expr {[lindex $time $i] - [lindex $time $i-1]}]
        if {abs($delta - $step) > 1e-3 * $step} {
            fail "$label: time step $delta at row $i differs from the\
                  mean step $step (run linearize before wrdata)"
        }
    }

    # window of whole periods at the end of the record
    set exact [expr {$periods / ($f0 * $step)}]
    set window [expr {round($exact)}]
    if {abs($exact - $window) > 1e-2} {
        fail "$label: $periods periods of $f0 Hz span [format %.6g $exact]\
              steps of $step s, not a whole number"
    }
    if {$window > $count} {
        fail "$label: record holds [format %.6g [expr {($count - 1) * $step * $f0}]]\
              periods of $f0 Hz, fewer than $periods"
    }
    if {$window < 20 * $periods} {
        fail "$label: [expr {$window / $periods}] samples a period,\
              too few for the 9th harmonic"
    }
    set samples [lrange $vout end-[expr {$window - 1}] end]

    # harmonics 1 to 9
    set fundamental [amplitude $samples $periods 1]
    if {$fundamental <= 0} {
        fail "$label: no fundamental at $f0 Hz"
    }
    set power 0.0
    for {set k 2} {$k <= 9} {incr k} {
        set harmonic($k) [amplitude $samples $periods $k]
        set power [expr {$power + $harmonic($k) ** 2}]
    }

    return [dict create \
        thd_db  [decibel [expr {sqrt($power) / $fundamental}] "$label: thd_db"] \
        vpp_out [expr {2.0 * $fundamental}] \
        hd2_db  [decibel [expr {$harmonic(2) / $fundamental}] "$label: hd2_db"] \
        hd3_db  [decibel [expr {$harmonic(3) / $fundamental}] "$label: hd3_db"]]
}

# ------------------------------------------------------------------------------
# topgain bench
# ------------------------------------------------------------------------------

# Gain error at 1 kHz of the top code against the ideal gain Rf/R1 that the
# deck writes, at the amplifier's own operating point and with OUT centred.
proc ::cosine::measure::bench_topgain {folder settings} {
    set op [load $folder topgain_op.dat]
    set ac [load $folder topgain_ac.dat]
    set label [dict get $op label]
    set ideal [single $op ideal]
    if {$ideal <= 1.0} {
        fail "$label: ideal gain $ideal is not above 1"
    }
    centred $op out_cen [dict get $settings settle]

    set figures [dict create ideal_db [decibel $ideal "$label: ideal"]]
    foreach {figure column} {gain_err_db g_raw gain_err_centred_db g_cen} {
        set gain [single $ac $column]
        dict set figures $figure [decibel [expr {double($gain) / $ideal}] \
                                      "[dict get $ac label]: $column"]
    }
    dict set figures out_offset [single $op out_raw]
    return $figures
}

# ------------------------------------------------------------------------------
# rin bench
# ------------------------------------------------------------------------------

proc ::cosine::measure::bench_rin {folder settings} {
    set op [load $folder rin_op.dat]
    foreach column {restp restn} {
        centred $op $column [dict get $settings settle]
    }
    set table [load $folder rin.dat]
    set figures [dict create]

    foreach {figure column} {rin_inp zinp rin_inn zinn} {
        lassign [sweep $table frequency $column] frequency impedance
        dict set figures $figure \
            [interpolate $frequency $impedance 1e6 "rin.dat: $column at 1 MHz"]
    }

    dict set figures rin_1mhz [expr {
        max([dict get $figures rin_inp], [dict get $figures rin_inn])}]
    return $figures
}

# ------------------------------------------------------------------------------
# op bench
# ------------------------------------------------------------------------------

proc ::cosine::measure::bench_op {folder settings} {
    set table [load $folder op.dat]
    set label [dict get $table label]
    set figures [dict create]

    # the scale column is excluded from every group below
    set names [lrange [::cosine::wrdata::names $table] 1 end]

    # levels that the held copies reached
    set swing [single $table swing]
    if {$swing <= 0} {
        fail "$label: swing $swing is not positive"
    }
    set settle [dict get $settings settle]
    foreach {level target} [list low [expr {-$swing}] mid 0.0 high $swing] {
        set reached [single $table out_$level]
        if {abs($reached - $target) > $settle} {
            fail [format "%s: OUT of the %s copy sits %.4g mV from VREF, not %.4g mV;\
                          the current into INN did not settle" $label $level \
                      [expr {$reached * 1e3}] [expr {$target * 1e3}]]
        }
    }

    # saturation margins at each level, and the least of each level and of all
    foreach name {sat_min sat_min_low sat_min_mid sat_min_high} {
        if {$name in $names} {
            fail "$label: column $name clashes with the figure of that name"
        }
    }
    foreach level {low mid high} {
        set margins {}
        foreach name $names {
            if {![string match sat_${level}_* $name]} {
                continue
            }
            set value [single $table $name]
            dict set figures $name $value
            lappend margins $value
        }
        if {[llength $margins] == 0} {
            fail "$label: no sat_${level}_ columns"
        }
        dict set figures sat_min_$level [tcl::mathfunc::min {*}$margins]
    }
    foreach name $names {
        if {[string match sat_* $name] && ![dict exists $figures $name]} {
            fail "$label: column $name names no level (low, mid or high)"
        }
    }
    dict set figures sat_min [expr {min([dict get $figures sat_min_low],
                                        [dict get $figures sat_min_mid],
                                        [dict get $figures sat_min_high])}]

    # mirror and input node checks
    set vsd12 [single $table vsd12]
    set vsd13 [single $table vsd13]
    set vinn  [single $table vinn]
    set vref  [single $table vref]
    set vout  [single $table vout]
    dict set figures vsd12_13    [expr {$vsd12 - $vsd13}]
    dict set figures vinn_vref   [expr {$vinn - $vref}]
    dict set figures ioffset_sys [expr {($vout - $vref) / [dict get $settings rf]}]

    # inner node voltages, as written
    foreach name $names {
        if {[string match v_* $name] && ![dict exists $figures $name]} {
            dict set figures $name [single $table $name]
        }
    }

    # drain current and gm/ID, where the deck writes them
    foreach name $names {
        if {![string match gm_* $name]} {
            continue
        }
        set device [string range $name 3 end]
        if {"id_$device" ni $names} {
            fail "$label: column $name has no id_$device"
        }
    }
    foreach name $names {
        if {![string match id_* $name] || [dict exists $figures $name]} {
            continue
        }
        set device [string range $name 3 end]
        set current [single $table $name]
        dict set figures $name $current
        if {"gm_$device" in $names} {
            if {$current <= 0.0} {
                fail "$label: $name is $current, so gm/ID is undefined"
            }
            dict set figures gmid_$device [expr {double([single $table gm_$device]) / $current}]
        }
    }
    return $figures
}
