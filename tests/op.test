# ==============================================================================
# op.test              saturation margins and node checks
# ==============================================================================

# Every divider has 10 kohm below, so the tap is 1.2 V * 10k / (10k + Rtop).
namespace eval ::cosine::test {
    variable op_nominal {
        rs1 230k rs2 110k rs3 50k
        r12 2.5k r13 5k rinn 9.5k rout 10.5k
    }
}

proc ::cosine::test::tap {top} {
    return [expr {1.2 * 10e3 / (10e3 + $top)}]
}

# ------------------------------------------------------------------------------
# Least margin
# ------------------------------------------------------------------------------

# sat_m1 0.05 V, sat_m2 0.1 V, sat_m3 0.2 V. vsd12 0.24 V, vsd13 0.4 V.
# vinn 0.61538 V and vout 0.58537 V against VREF 0.6 V.
case op.least_first {
    variable op_nominal
    set figures [measure op [simulate op $op_nominal]]
    near sat_m1      [dict get $figures sat_m1]   0.05 0.001
    near sat_m2      [dict get $figures sat_m2]   0.1  0.001
    near sat_m3      [dict get $figures sat_m3]   0.2  0.001
    near sat_min     [dict get $figures sat_min]  0.05 0.001
    near vsd12_13    [dict get $figures vsd12_13] -0.16 0.001
    near vinn_vref   [dict get $figures vinn_vref] [expr {[tap 9.5e3] - 0.6}] 0.001
    near ioffset_sys [dict get $figures ioffset_sys] \
        [expr {([tap 10.5e3] - 0.6) / 20e3}] 0.001
}

case op.least_last {
    variable op_nominal
    set figures [measure op [simulate op [dict merge $op_nominal {rs1 50k rs3 230k}]]]
    near sat_m1  [dict get $figures sat_m1]  0.2  0.001
    near sat_m3  [dict get $figures sat_m3]  0.05 0.001
    near sat_min [dict get $figures sat_min] 0.05 0.001
}

case op.rf_option {
    variable op_nominal
    set figures [measure op [simulate op $op_nominal] --rf 10e3]
    near ioffset_sys [dict get $figures ioffset_sys] \
        [expr {([tap 10.5e3] - 0.6) / 10e3}] 0.001
}

# The first column of an op file is whichever vector came first in the plot.
# It is neither a margin nor the vref column asked for.
case op.scale_column {
    set folder [folder]
    write [file join $folder op.dat] [join {
        " sat_top sat_m1 sat_m2 vsd12 vsd13 vinn vref vout"
        " -1.0 0.3 0.2 0.25 0.2 0.61 0.6 0.62"
        ""} \n]
    set figures [measure op $folder]
    expect {![dict exists $figures sat_top]} "scale column reported as a margin"
    near sat_min     [dict get $figures sat_min] 0.2 1e-9
    near vsd12_13    [dict get $figures vsd12_13] 0.05 1e-6
    near ioffset_sys [dict get $figures ioffset_sys] 1e-6 1e-6
}

# gm/ID is gm over the drain current of the same device: 8e-4 / 4e-5 = 20
# and 2.5e-4 / 1e-5 = 25, so a swapped pair would read 80 or 6.25.
case op.device_points {
    set folder [folder]
    write [file join $folder op.dat] [join {
        " vdd sat_m1 sat_m2 id_m1 id_m2 gm_m1 gm_m2 v_z vsd12 vsd13 vinn vref vout"
        " 1.2 0.1 0.2 4e-5 1e-5 8e-4 2.5e-4 0.85 0.25 0.25 0.6 0.6 0.6"
        ""} \n]
    set figures [measure op $folder]
    near id_m1   [dict get $figures id_m1]   4e-5 1e-9
    near gmid_m1 [dict get $figures gmid_m1] 20   1e-9
    near gmid_m2 [dict get $figures gmid_m2] 25   1e-9
    near v_z     [dict get $figures v_z]     0.85 1e-9
    expect {![dict exists $figures gmid_vdd]} "gm/ID reported for a node"
}

# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

case op.gm_without_current {
    set folder [folder]
    write [file join $folder op.dat] \
        " vdd sat_m1 gm_m1 vsd12 vsd13 vinn vref vout\n 1.2 0.1 8e-4 0.24 0.4 0.61 0.6 0.59\n"
    refused 1 measure op --dir $folder
}

case op.zero_current {
    set folder [folder]
    write [file join $folder op.dat] \
        " vdd sat_m1 id_m1 gm_m1 vsd12 vsd13 vinn vref vout\n 1.2 0.1 0.0 8e-4 0.24 0.4 0.61 0.6 0.59\n"
    refused 1 measure op --dir $folder
}

case op.no_margins {
    set folder [folder]
    write [file join $folder op.dat] \
        " vdd vsd12 vsd13 vinn vref vout\n 1.2 0.24 0.4 0.61 0.6 0.59\n"
    refused 1 measure op --dir $folder
}

case op.missing_column {
    set folder [folder]
    write [file join $folder op.dat] \
        " vdd sat_m1 vsd12 vinn vref vout\n 1.2 0.1 0.24 0.61 0.6 0.59\n"
    set reason [refused 1 measure op --dir $folder]
    expect {[string match *vsd13* $reason]} "reason names no column: $reason"
}
