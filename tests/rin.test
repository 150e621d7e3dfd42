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

case rin.sweep_misses_1mhz {
    set folder [folder]
    write [file join $folder rin.dat] \
        " frequency zinp zinn\n 1e3 150 150\n 1e5 150 150\n 5e5 150 150\n"
    refused 1 measure rin --dir $folder
}

case rin.single_point {
    set folder [folder]
    write [file join $folder rin.dat] " frequency zinp zinn\n 1e6 150 150\n"
    refused 1 measure rin --dir $folder
}
