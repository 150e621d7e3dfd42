# ==============================================================================
# thd.test             harmonic distortion of a known waveform
# ==============================================================================

# ------------------------------------------------------------------------------
# Known harmonics
# ------------------------------------------------------------------------------

# 0.2 V fundamental with 0.5 % second and 0.3 % third harmonic:
# hd2 -46.021 dB, hd3 -50.458 dB, thd -44.695 dB, 0.4 Vpp.
case thd.known_harmonics {
    set figures [measure thd [simulate thd {f0 1meg a1 0.2 a2 1m a3 0.6m}]]
    within hd2_db  [dict get $figures hd2_db] [db 0.005] 0.1
    within hd3_db  [dict get $figures hd3_db] [db 0.003] 0.1
    within thd_db  [dict get $figures thd_db] [db [expr {hypot(0.005, 0.003)}]] 0.1
    near   vpp_out [dict get $figures vpp_out] 0.4 0.005
}

# 1 % second harmonic alone gives -40 dB, with 0.1 % third adding little.
case thd.one_percent {
    set figures [measure thd [simulate thd {f0 1meg a1 0.2 a2 2m a3 0.2m}]]
    within hd2_db [dict get $figures hd2_db] -40.0 0.1
    within hd3_db [dict get $figures hd3_db] -60.0 0.2
    within thd_db [dict get $figures thd_db] [db [expr {hypot(0.01, 0.001)}]] 0.1
}

# 0.8 % and 0.7 % each stay under -40 dB, but together reach -39.469 dB.
case thd.over_limit {
    set figures [measure thd [simulate thd {f0 1meg a1 0.2 a2 1.6m a3 1.4m}]]
    within thd_db [dict get $figures thd_db] [db [expr {hypot(0.008, 0.007)}]] 0.1
    above  thd_db [dict get $figures thd_db] -40.0
    below  hd2_db [dict get $figures hd2_db] -40.0
    below  hd3_db [dict get $figures hd3_db] -40.0
}

# 2 MHz with --f0 2e6, and the last 5 periods only
case thd.options {
    set folder [simulate thd {f0 2meg a1 0.2 a2 1m a3 0.6m}]
    set figures [measure thd $folder --f0 2e6 --periods 5]
    within hd2_db  [dict get $figures hd2_db] [db 0.005] 0.2
    within hd3_db  [dict get $figures hd3_db] [db 0.003] 0.2
    near   vpp_out [dict get $figures vpp_out] 0.4 0.005
}

# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

# 20 us of record holds 20 periods, not 30
case thd.record_too_short {
    set folder [simulate thd {f0 1meg a1 0.2 a2 1m a3 0.6m}]
    refused 1 measure thd --dir $folder --periods 30
}

# transient time points as the simulator chose them, without linearize
case thd.not_uniform {
    set folder [simulate thd {f0 1meg a1 0.2 a2 1m a3 0.6m}]
    file rename -force [file join $folder thd_raw.dat] [file join $folder thd.dat]
    refused 1 measure thd --dir $folder
}

# 1 ns steps do not fill 10 periods of 3 MHz exactly
case thd.periods_not_whole {
    set folder [simulate thd {f0 1meg a1 0.2 a2 1m a3 0.6m}]
    refused 1 measure thd --dir $folder --f0 3e6
}

# ------------------------------------------------------------------------------
# Centred output
# ------------------------------------------------------------------------------

# the known_harmonics record, kept as thd.dat and copied to thdc.dat
proc ::cosine::test::centred {rest} {
    set folder [simulate thd {f0 1meg a1 0.2 a2 1m a3 0.6m}]
    file copy [file join $folder thd.dat] [file join $folder thdc.dat]
    write [file join $folder thdc_op.dat] " vdd rest\n 1.20000000e+00 $rest\n"
    return $folder
}

case thdc.within_settle {
    set folder [centred 9.00000000e-04]
    set figures [measure thdc $folder]
    set plain [measure thd $folder]
    foreach name {thd_db vpp_out hd2_db hd3_db} {
        near $name [dict get $figures $name] [dict get $plain $name] 1e-9
    }
    within hd2_db   [dict get $figures hd2_db]   [db 0.005] 0.1
    near   out_rest [dict get $figures out_rest] 0.9e-3     1e-9
}

case thdc.below_within_settle {
    set figures [measure thdc [centred -9.00000000e-04]]
    near out_rest [dict get $figures out_rest] -0.9e-3 1e-9
}

case thdc.over_settle {
    refused 1 measure thdc --dir [centred 1.10000000e-03]
}

case thdc.under_settle {
    refused 1 measure thdc --dir [centred -1.10000000e-03]
}

case thdc.missing_op_file {
    set folder [centred 0.00000000e+00]
    file delete [file join $folder thdc_op.dat]
    set reason [refused 1 measure thdc --dir $folder]
    expect {[string match *thdc_op.dat* $reason]} "reason names no file: $reason"
}

# thd.dat stays, so the centred bench must not fall back on it
case thdc.missing_record {
    set folder [centred 0.00000000e+00]
    file delete [file join $folder thdc.dat]
    set reason [refused 1 measure thdc --dir $folder]
    expect {[string match *thdc.dat* $reason]} "reason names no file: $reason"
}
