# ==============================================================================
# offset.test          offset current and input offset voltage
# ==============================================================================

# 2.55 uA into 20 kohm puts OUT 51 mV above VREF, over the +2.5 uA limit.
case offset.positive.over_limit {
    set figures [measure offset [simulate offset {rf 20k ioff 2.55u}]]
    near  ioffset [dict get $figures ioffset] 2.55e-6 0.001
    above ioffset [dict get $figures ioffset] 2.5e-6
}

# -2.55 uA puts OUT 51 mV below VREF, under the -2.5 uA limit.
case offset.negative.under_limit {
    set figures [measure offset [simulate offset {rf 20k ioff -2.55u}]]
    near  ioffset [dict get $figures ioffset] -2.55e-6 0.001
    below ioffset [dict get $figures ioffset] -2.5e-6
}

# 1 uA into 10 kohm: 1 uA with --rf 10e3, 0.5 uA with the 20 kohm default.
case offset.rf_option {
    set folder [simulate offset {rf 10k ioff 1u}]
    near ioffset [dict get [measure offset $folder --rf 10e3] ioffset] 1e-6 0.001
    near ioffset [dict get [measure offset $folder] ioffset] 0.5e-6 0.001
}

# INN held 1.8 mV above VREF leaves the offset current alone.
case offset.input_offset {
    set figures [measure offset [simulate offset {rf 20k ioff 1u vos 1.8m}]]
    near vos     [dict get $figures vos]     1.8e-3 1e-5
    near ioffset [dict get $figures ioffset] 1e-6   1e-5
}

# INN 2.5 mV below VREF and OUT 20 mV above it, so a sign or column slip
# reads +2.5 mV or 22.5 mV.
case offset.input_offset_by_hand {
    set folder [folder]
    write [file join $folder offset.dat] " vref vout vinn vref\n 0.6 0.62 0.5975 0.6\n"
    set figures [measure offset $folder]
    near vos     [dict get $figures vos]     -2.5e-3 1e-9
    near ioffset [dict get $figures ioffset] 1e-6    1e-9
}

# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

case offset.empty_file {
    set folder [folder]
    write [file join $folder offset.dat] {}
    refused 1 measure offset --dir $folder
}

case offset.no_vinn {
    set folder [folder]
    write [file join $folder offset.dat] " vref vout vref\n 6e-01 6.1e-01 6e-01\n"
    set reason [refused 1 measure offset --dir $folder]
    expect {[string match *vinn* $reason]} "reason names no column: $reason"
}

case offset.header_only {
    set folder [folder]
    write [file join $folder offset.dat] " vref vout vinn vref\n"
    refused 1 measure offset --dir $folder
}

case offset.two_rows {
    set folder [folder]
    write [file join $folder offset.dat] \
        " vref vout vinn vref\n 6e-01 6.1e-01 6e-01 6e-01\n 6e-01 6.2e-01 6e-01 6e-01\n"
    refused 1 measure offset --dir $folder
}

case offset.short_row {
    set folder [folder]
    write [file join $folder offset.dat] " vref vout vinn vref\n 6e-01 6.1e-01 6e-01\n"
    refused 1 measure offset --dir $folder
}

case offset.not_a_number {
    set folder [folder]
    write [file join $folder offset.dat] " vref vout vinn vref\n 6e-01 nan 6e-01 6e-01\n"
    refused 1 measure offset --dir $folder
}

case offset.no_header {
    set folder [folder]
    write [file join $folder offset.dat] " 6e-01 6.1e-01 6e-01 6e-01\n"
    refused 1 measure offset --dir $folder
}
