# ==============================================================================
# rin.test             input impedance at 1 MHz
# ==============================================================================

# ------------------------------------------------------------------------------
# Larger of two
# ------------------------------------------------------------------------------

case rin.inp_larger {
    set figures [measure rin [simulate rin {rp 180 cp 1e-18 rn 120 cn 1e-18}]]
    near rin_inp  [dict get $figures rin_inp]  180.0 0.001
    near rin_inn  [dict get $figures rin_inn]  120.0 0.001
    near rin_1mhz [dict get $figures rin_1mhz] 180.0 0.001
}

case rin.inn_larger {
    set figures [measure rin [simulate rin {rp 120 cp 1e-18 rn 180 cn 1e-18}]]
    near rin_inp  [dict get $figures rin_inp]  120.0 0.001
    near rin_inn  [dict get $figures rin_inn]  180.0 0.001
    near rin_1mhz [dict get $figures rin_1mhz] 180.0 0.001
}

# 150 ohm parallel 1 nF at 1 MHz: 150 / sqrt(1 + 0.9425^2) = 109.16 ohm,
# read between sweep points, since 1 MHz is not on the grid.
case rin.between_points {
    set figures [measure rin [simulate rin {rp 150 cp 1n rn 100 cn 1e-18}]]
    set omega [expr {2.0 * acos(-1.0) * 1e6 * 150 * 1e-9}]
    near rin_inp  [dict get $figures rin_inp]  [expr {150 / hypot(1.0, $omega)}] 0.01
    near rin_1mhz [dict get $figures rin_1mhz] [expr {150 / hypot(1.0, $omega)}] 0.01
}

# 205 ohm at INN, over the 200 ohm ceiling
case rin.over_limit {
    set figures [measure rin [simulate rin {rp 150 cp 1e-18 rn 205 cn 1e-18}]]
    near  rin_1mhz [dict get $figures rin_1mhz] 205.0 0.001
    above rin_1mhz [dict get $figures rin_1mhz] 200.0
}

# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

# centred amplifiers, so that a failing case fails on its sweep
proc ::cosine::test::rin_centred {folder} {
    write [file join $folder rin_op.dat] " restp restn\n 1e-6 -1e-6\n"
}

case rin.sweep_misses_1mhz {
    set folder [folder]
    rin_centred $folder
    write [file join $folder rin.dat] \
        " frequency zinp zinn\n 1e3 150 150\n 1e5 150 150\n 5e5 150 150\n"
    refused 1 measure rin --dir $folder
}

case rin.single_point {
    set folder [folder]
    rin_centred $folder
    write [file join $folder rin.dat] " frequency zinp zinn\n 1e6 150 150\n"
    refused 1 measure rin --dir $folder
}

# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

# Either amplifier 1 mV off VREF passes just inside and fails just outside,
# above and below.
case rin.centred_within {
    set figures [measure rin [simulate rin {rp 180 cp 1e-18 rn 120 cn 1e-18
                                           restp 0.99e-3 restn -0.99e-3}]]
    near rin_1mhz [dict get $figures rin_1mhz] 180.0 0.001
}

apply {{} {
    foreach {name setting} {
        restp_over  {restp 1.01e-3}
        restp_under {restp -1.01e-3}
        restn_over  {restn 1.01e-3}
        restn_under {restn -1.01e-3}
    } {
        case rin.$name [list apply {{setting} {
            set folder [simulate rin [dict merge {rp 180 cp 1e-18 rn 120 cn 1e-18} $setting]]
            set reason [refused 1 measure rin --dir $folder]
            expect {[string match "*[lindex $setting 0]*not centred*" $reason]} \
                "reason names no column: $reason"
        } ::cosine::test} $setting]
    }
} ::cosine::test}

case rin.missing_op {
    set folder [simulate rin {rp 180 cp 1e-18 rn 120 cn 1e-18}]
    file delete [file join $folder rin_op.dat]
    set reason [refused 1 measure rin --dir $folder]
    expect {[string match *rin_op.dat* $reason]} "reason names no file: $reason"
}
