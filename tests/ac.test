# ==============================================================================
# ac.test              closed-loop gain, bandwidth and peaking
# ==============================================================================

namespace eval ::cosine::test {
    variable ac_single {r1 1k c1 8p a1 1 r10 1k c10 10p a10 10}
    variable ac_double {f1 10meg z1 0.2 a1 1 f10 10meg z10 0.3 a10 10}
}

# ------------------------------------------------------------------------------
# Single pole
# ------------------------------------------------------------------------------

# 1 kohm with 8 pF and 10 pF: 19.894 MHz and 15.915 MHz, ratio 1.25.
case ac.single_pole {
    variable ac_single
    set figures [measure ac [simulate ac_rc $ac_single]]
    near   gain_gain1     [dict get $figures gain_gain1]  1.0 0.001
    near   gain_gain10    [dict get $figures gain_gain10] 10.0 0.001
    near   bw_gain1       [dict get $figures bw_gain1]  [pole 1e3 8e-12] 0.01
    near   bw_gain10      [dict get $figures bw_gain10] [pole 1e3 10e-12] 0.01
    near   bw_ratio       [dict get $figures bw_ratio] 1.25 0.01
    within peaking_gain1  [dict get $figures peaking_gain1]  0.0 1e-9
    within peaking_gain10 [dict get $figures peaking_gain10] 0.0 1e-9
}

# 16.1 pF gives 9.885 MHz, under the 10 MHz floor.
case ac.bw_gain10.under_limit {
    variable ac_single
    set figures [measure ac [simulate ac_rc [dict merge $ac_single {c10 16.1p}]]]
    near  bw_gain10 [dict get $figures bw_gain10] [pole 1e3 16.1e-12] 0.01
    below bw_gain10 [dict get $figures bw_gain10] 10e6
}

# 4.9 pF against 10 pF: ratio 2.041, over the 2.0 ceiling.
case ac.bw_ratio.over_limit {
    variable ac_single
    set figures [measure ac [simulate ac_rc [dict merge $ac_single {c1 4.9p}]]]
    near  bw_ratio [dict get $figures bw_ratio] [expr {10.0 / 4.9}] 0.01
    above bw_ratio [dict get $figures bw_ratio] 2.0
}

# 20.5 pF against 10 pF: ratio 0.4878, under the 0.5 floor.
case ac.bw_ratio.under_limit {
    variable ac_single
    set figures [measure ac [simulate ac_rc [dict merge $ac_single {c1 20.5p}]]]
    near  bw_ratio [dict get $figures bw_ratio] [expr {10.0 / 20.5}] 0.01
    below bw_ratio [dict get $figures bw_ratio] 0.5
}

# ------------------------------------------------------------------------------
# Second order
# ------------------------------------------------------------------------------

# zeta 0.2 at 10 MHz: peak 8.136 dB, edge 15.096 MHz. The notch at 100 kHz
# drops the gain to 0.01 well before the peak and must not be taken for the
# edge.
case ac.peak.dip_ahead {
    variable ac_double
    set figures [measure ac [simulate ac_peak $ac_double]]
    near   gain_gain1    [dict get $figures gain_gain1] 1.0 0.01
    within peaking_gain1 [dict get $figures peaking_gain1] [peak_db 0.2] 0.05
    near   bw_gain1      [dict get $figures bw_gain1] [edge 10e6 0.2] 0.01
}

# zeta 0.3 at 10 MHz, gain 10: peak 4.847 dB, edge 14.537 MHz. The bump at
# 1 GHz climbs back to 0.9 of the gain after the edge and must not move it.
case ac.peak.bump_behind {
    variable ac_double
    set figures [measure ac [simulate ac_peak $ac_double]]
    near   gain_gain10    [dict get $figures gain_gain10] 10.0 0.01
    within peaking_gain10 [dict get $figures peaking_gain10] [peak_db 0.3] 0.05
    near   bw_gain10      [dict get $figures bw_gain10] [edge 10e6 0.3] 0.01
    near   bw_ratio       [dict get $figures bw_ratio] \
        [expr {[edge 10e6 0.2] / [edge 10e6 0.3]}] 0.01
}

# zeta 0.37 gives 3.254 dB, over the 3 dB ceiling, at both gains.
case ac.peaking.over_limit {
    variable ac_double
    set figures [measure ac [simulate ac_peak [dict merge $ac_double {z1 0.37 z10 0.37}]]]
    foreach k {1 10} {
        within peaking_gain$k [dict get $figures peaking_gain$k] [peak_db 0.37] 0.05
        above  peaking_gain$k [dict get $figures peaking_gain$k] 3.0
    }
}

# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

# pole near 160 THz, far past the end of the sweep
case ac.never_crosses {
    variable ac_single
    set folder [simulate ac_rc [dict merge $ac_single {c10 1e-21}]]
    set reason [refused 1 measure ac --dir $folder]
    expect {[string match *g10* $reason]} "reason names no column: $reason"
}

case ac.sweep_misses_1khz {
    set folder [folder]
    write [file join $folder ac.dat] [join {
        " frequency g1 g10"
        " 1e4 1.0 10.0"
        " 1e6 1.0 10.0"
        " 1e8 0.1 1.0"
        ""} \n]
    refused 1 measure ac --dir $folder
}

case ac.missing_column {
    set folder [folder]
    write [file join $folder ac.dat] [join {
        " frequency g1"
        " 1e3 1.0"
        " 1e6 1.0"
        " 1e8 0.1"
        ""} \n]
    set reason [refused 1 measure ac --dir $folder]
    expect {[string match *g10* $reason]} "reason names no column: $reason"
}

# complex vectors are written as a real and an imaginary column of one name
case ac.complex_column {
    set folder [folder]
    write [file join $folder ac.dat] [join {
        " frequency g1 g1 g10 g10"
        " 1e3 1.0 0.0 10.0 0.0"
        " 1e6 0.9 -0.3 9.0 -3.0"
        " 1e8 0.01 -0.1 0.1 -1.0"
        ""} \n]
    refused 1 measure ac --dir $folder
}

case ac.garbled_line {
    variable ac_single
    set folder [simulate ac_rc $ac_single]
    set path [file join $folder ac.dat]
    set lines [split [slurp $path] \n]
    lset lines 20 [regsub {\S+\s*$} [lindex $lines 20] 9.9x-01]
    write $path [join $lines \n]
    set reason [refused 1 measure ac --dir $folder]
    expect {[string match *9.9x-01* $reason]} "reason quotes no field: $reason"
}
