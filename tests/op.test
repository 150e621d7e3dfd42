# ==============================================================================
# op.test              saturation margins at three output levels
# ==============================================================================

# Every divider has 10 kohm below, so the tap is 1.2 V * 10k / (10k + Rtop).
# The held copies sit at 0.4, 0.6 and 0.8 V, so OUT - VREF is -0.2, 0 and 0.2 V.
namespace eval ::cosine::test {
    variable op_nominal {
        swing 0.2
        r12   2.5k
        r13   5k
        rinn  9.5k
        rout  10.5k
    }

    # one valid row, with vdd as the plot scale
    variable op_columns {
        vdd          1.2
        swing        0.2
        out_low     -0.2
        out_mid      0.0
        out_high     0.2
        sat_low_m1   0.1
        sat_mid_m1   0.2
        sat_high_m1  0.3
        vsd12        0.25
        vsd13        0.25
        vinn         0.6
        vref         0.6
        vout         0.6
    }
}

proc ::cosine::test::tap {top} {
    return [expr {1.2 * 10e3 / (10e3 + $top)}]
}

# top resistor of a divider tapped at the given margin
proc ::cosine::test::top {margin} {
    return [expr {1.2 * 10e3 / $margin - 10e3}]
}

# deck parameters for margins of m1, m2 and m3 at each output level
proc ::cosine::test::margins {low mid high} {
    variable op_nominal
    set parameters $op_nominal
    foreach level {low mid high} {
        set device 1
        foreach margin [set $level] {
            dict set parameters r$level$device [top $margin]
            incr device
        }
    }
    return $parameters
}

# every margin as the deck set it
proc ::cosine::test::reported {figures low mid high} {
    foreach level {low mid high} {
        foreach device {m1 m2 m3} margin [set $level] {
            set name sat_${level}_$device
            near $name [dict get $figures $name] $margin 1e-5
        }
    }
}

# least margin of each level and of all
proc ::cosine::test::least {figures low mid high all} {
    foreach level {low mid high} {
        near sat_min_$level [dict get $figures sat_min_$level] [set $level] 1e-5
    }
    near sat_min [dict get $figures sat_min] $all 1e-5
}

proc ::cosine::test::op_file {columns} {
    set folder [folder]
    write [file join $folder op.dat] \
        " [join [dict keys $columns]]\n [join [dict values $columns]]\n"
    return $folder
}

# ------------------------------------------------------------------------------
# Least margin
# ------------------------------------------------------------------------------

# The least of all is the first column, sat_low_m1. vsd12 0.24 V, vsd13 0.4 V,
# vinn 0.61538 V and vout 0.58537 V against VREF 0.6 V.
case op.least_first {
    set low  {0.05 0.1  0.2}
    set mid  {0.25 0.15 0.3}
    set high {0.4  0.3  0.075}
    set figures [measure op [simulate op [margins $low $mid $high]]]
    reported $figures $low $mid $high
    least $figures 0.05 0.15 0.075 0.05
    near vsd12_13    [dict get $figures vsd12_13] -0.16 1e-5
    near vinn_vref   [dict get $figures vinn_vref] [expr {[tap 9.5e3] - 0.6}] 1e-5
    near ioffset_sys [dict get $figures ioffset_sys] \
        [expr {([tap 10.5e3] - 0.6) / 20e3}] 1e-5
}

# The least of all is sat_mid_m2, in the middle of the file.
case op.least_in_mid {
    set low  {0.2  0.3  0.25}
    set mid  {0.15 0.05 0.4}
    set high {0.1  0.3  0.2}
    set figures [measure op [simulate op [margins $low $mid $high]]]
    reported $figures $low $mid $high
    least $figures 0.2 0.05 0.1 0.05
}

# The least of all is the last column, sat_high_m3.
case op.least_last {
    set low  {0.4  0.2   0.15}
    set mid  {0.3  0.1   0.25}
    set high {0.2  0.075 0.05}
    set figures [measure op [simulate op [margins $low $mid $high]]]
    reported $figures $low $mid $high
    least $figures 0.15 0.1 0.05 0.05
}

case op.rf_option {
    set folder [simulate op [margins {0.05 0.1 0.2} {0.25 0.15 0.3} {0.4 0.3 0.075}]]
    set figures [measure op $folder --rf 10e3]
    near ioffset_sys [dict get $figures ioffset_sys] \
        [expr {([tap 10.5e3] - 0.6) / 10e3}] 1e-5
}

# The first column of an op file is whichever vector came first in the plot.
# It is neither a margin nor any column asked for.
case op.scale_column {
    variable op_columns
    set columns [dict merge {sat_low_top -1.0} [dict remove $op_columns vdd]]
    set folder [op_file [dict merge $columns {vsd13 0.2 vout 0.62}]]
    set figures [measure op $folder]
    expect {![dict exists $figures sat_low_top]} "scale column reported as a margin"
    near sat_min_low [dict get $figures sat_min_low] 0.1  1e-9
    near sat_min     [dict get $figures sat_min]     0.1  1e-9
    near vsd12_13    [dict get $figures vsd12_13]    0.05 1e-6
    near ioffset_sys [dict get $figures ioffset_sys] 1e-6 1e-6
}

# gm/ID is gm over the drain current of the same device: 8e-4 / 4e-5 = 20
# and 2.5e-4 / 1e-5 = 25, so a swapped pair would read 80 or 6.25.
case op.device_points {
    variable op_columns
    set folder [op_file [dict merge $op_columns {
        id_m1 4e-5  id_m2 1e-5  gm_m1 8e-4  gm_m2 2.5e-4  v_z 0.85
    }]]
    set figures [measure op $folder]
    near id_m1   [dict get $figures id_m1]   4e-5 1e-9
    near gmid_m1 [dict get $figures gmid_m1] 20   1e-9
    near gmid_m2 [dict get $figures gmid_m2] 25   1e-9
    near v_z     [dict get $figures v_z]     0.85 1e-9
    expect {![dict exists $figures gmid_vdd]} "gm/ID reported for a node"
}

# ------------------------------------------------------------------------------
# Output levels
# ------------------------------------------------------------------------------

# Each copy sits 0.98 mV off its target, inside the 1 mV default.
case op.levels_within_settle {
    variable op_columns
    set folder [op_file [dict merge $op_columns {
        out_low -0.20098  out_mid 0.00098  out_high 0.19902
    }]]
    set figures [measure op $folder]
    least $figures 0.1 0.2 0.3 0.1
}

# one copy 1.02 mV off its target
proc ::cosine::test::missed {level reached} {
    variable op_columns
    set folder [op_file [dict merge $op_columns [list out_$level $reached]]]
    set reason [refused 1 measure op --dir $folder]
    expect {[string match "* $level *" $reason]} "reason names no level: $reason"
}

case op.low_missed {
    missed low -0.20102
}

case op.mid_missed {
    missed mid 0.00102
}

case op.high_missed {
    missed high 0.20102
}

case op.levels_swapped {
    variable op_columns
    refused 1 measure op --dir [op_file [dict merge $op_columns {out_low 0.2 out_high -0.2}]]
}

# The copies agree with the swing in each case, so only the swing check
# can refuse them.
case op.swing_zero {
    variable op_columns
    set folder [op_file [dict merge $op_columns {
        swing 0.0  out_low 0.0  out_mid 0.0  out_high 0.0
    }]]
    set reason [refused 1 measure op --dir $folder]
    expect {[string match *swing* $reason]} "reason names no swing: $reason"
}

case op.swing_negative {
    variable op_columns
    set folder [op_file [dict merge $op_columns {
        swing -0.2  out_low 0.2  out_high -0.2
    }]]
    set reason [refused 1 measure op --dir $folder]
    expect {[string match *swing* $reason]} "reason names no swing: $reason"
}

# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

case op.gm_without_current {
    variable op_columns
    refused 1 measure op --dir [op_file [dict merge $op_columns {gm_m1 8e-4}]]
}

case op.zero_current {
    variable op_columns
    refused 1 measure op --dir [op_file [dict merge $op_columns {id_m1 0.0 gm_m1 8e-4}]]
}

case op.no_margins {
    variable op_columns
    set columns [dict remove $op_columns sat_low_m1 sat_mid_m1 sat_high_m1]
    refused 1 measure op --dir [op_file $columns]
}

case op.level_without_margins {
    variable op_columns
    set folder [op_file [dict remove $op_columns sat_high_m1]]
    set reason [refused 1 measure op --dir $folder]
    expect {[string match *sat_high_* $reason]} "reason names no level: $reason"
}

# sat_m4 is the old single-level name
case op.margin_without_level {
    variable op_columns
    set folder [op_file [dict merge $op_columns {sat_m4 0.4}]]
    set reason [refused 1 measure op --dir $folder]
    expect {[string match *sat_m4* $reason]} "reason names no column: $reason"
}

# The clashing column holds the least value, so it would win if taken in.
proc ::cosine::test::clash {name} {
    variable op_columns
    set folder [op_file [dict merge $op_columns [list $name 0.01]]]
    set reason [refused 1 measure op --dir $folder]
    expect {[string match *$name* $reason]} "reason names no column: $reason"
}

case op.column_sat_min {
    clash sat_min
}

case op.column_sat_min_low {
    clash sat_min_low
}

case op.column_sat_min_mid {
    clash sat_min_mid
}

case op.column_sat_min_high {
    clash sat_min_high
}

case op.missing_column {
    variable op_columns
    set reason [refused 1 measure op --dir [op_file [dict remove $op_columns vsd13]]]
    expect {[string match *vsd13* $reason]} "reason names no column: $reason"
}

case op.missing_level_column {
    variable op_columns
    foreach name {swing out_low out_mid out_high} {
        set reason [refused 1 measure op --dir [op_file [dict remove $op_columns $name]]]
        expect {[string match *$name* $reason]} "reason names no column: $reason"
    }
}
