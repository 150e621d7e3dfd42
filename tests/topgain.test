# ==============================================================================
# topgain.test         top-code gain error against the ideal gain
# ==============================================================================

source [file join $root lib measure.tcl]

namespace eval ::cosine::test {
    # OUT rests 12.3 mV off VREF alone and 0.4 mV off once centred
    variable topgain_op {
        vdd      1.20000000e+00
        ideal    6.40000000e+01
        out_raw  1.23000000e-02
        out_cen  4.00000000e-04
    }

    variable topgain_ac {
        frequency  1.00000000e+03
        g_raw      6.00000000e+01
        g_cen      6.20000000e+01
    }
}

proc ::cosine::test::topgain_files {op ac} {
    set folder [folder]
    foreach {file columns} [list topgain_op.dat $op topgain_ac.dat $ac] {
        write [file join $folder $file] \
            " [join [dict keys $columns]]\n [join [dict values $columns]]\n"
    }
    return $folder
}

# The command line prints six digits, so the exact figures come from the
# library and the printed ones are held to the same values.
proc ::cosine::test::gain_errors {folder ideal raw centred offset} {
    set expected [dict create \
        ideal_db            [db $ideal] \
        gain_err_db         [db [expr {double($raw) / $ideal}]] \
        gain_err_centred_db [db [expr {double($centred) / $ideal}]] \
        out_offset          $offset]

    set exact   [::cosine::measure::run topgain $folder]
    set printed [measure topgain $folder]
    dict for {name value} $expected {
        near $name [dict get $exact $name]   $value 1e-9
        near $name [dict get $printed $name] $value 1e-5
    }
}

# ------------------------------------------------------------------------------
# Gain error
# ------------------------------------------------------------------------------

# 60 and 62 against 64 read -0.5606 and -0.2758 dB, so a swap of the two
# response columns shows.
case topgain.raw_below_centred {
    variable topgain_op
    variable topgain_ac
    gain_errors [topgain_files $topgain_op $topgain_ac] 64 60 62 0.0123
}

# 66 and 63 against 64 read +0.2673 and -0.1368 dB.
case topgain.raw_above_centred {
    variable topgain_op
    variable topgain_ac
    set folder [topgain_files $topgain_op [dict merge $topgain_ac {
        g_raw 6.60000000e+01  g_cen 6.30000000e+01
    }]]
    gain_errors $folder 64 66 63 0.0123
}

# The reader takes whole numbers too, and 60 over 64 must not come out as 0.
case topgain.whole_numbers {
    set op {vdd 1.2 ideal 64 out_raw 0.0123 out_cen 0.0004}
    set ac {frequency 1000 g_raw 60 g_cen 62}
    gain_errors [topgain_files $op $ac] 64 60 62 0.0123
}

case topgain.centred_within_settle {
    variable topgain_op
    variable topgain_ac
    set folder [topgain_files [dict merge $topgain_op {out_cen 9.00000000e-04}] $topgain_ac]
    gain_errors $folder 64 60 62 0.0123
}

# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

case topgain.centred_over_settle {
    variable topgain_op
    variable topgain_ac
    set folder [topgain_files [dict merge $topgain_op {out_cen 1.10000000e-03}] $topgain_ac]
    refused 1 measure topgain --dir $folder
}

case topgain.centred_under_settle {
    variable topgain_op
    variable topgain_ac
    set folder [topgain_files [dict merge $topgain_op {out_cen -1.10000000e-03}] $topgain_ac]
    refused 1 measure topgain --dir $folder
}

case topgain.ideal_of_one {
    variable topgain_op
    variable topgain_ac
    set folder [topgain_files [dict merge $topgain_op {ideal 1.00000000e+00}] $topgain_ac]
    set reason [refused 1 measure topgain --dir $folder]
    expect {[string match *ideal* $reason]} "reason names no ideal gain: $reason"
}

case topgain.zero_gain {
    variable topgain_op
    variable topgain_ac
    set folder [topgain_files $topgain_op [dict merge $topgain_ac {g_cen 0.00000000e+00}]]
    refused 1 measure topgain --dir $folder
}

case topgain.missing_op_file {
    variable topgain_op
    variable topgain_ac
    set folder [topgain_files $topgain_op $topgain_ac]
    file delete [file join $folder topgain_op.dat]
    set reason [refused 1 measure topgain --dir $folder]
    expect {[string match *topgain_op.dat* $reason]} "reason names no file: $reason"
}

case topgain.missing_ac_file {
    variable topgain_op
    variable topgain_ac
    set folder [topgain_files $topgain_op $topgain_ac]
    file delete [file join $folder topgain_ac.dat]
    set reason [refused 1 measure topgain --dir $folder]
    expect {[string match *topgain_ac.dat* $reason]} "reason names no file: $reason"
}

case topgain.missing_column {
    variable topgain_op
    variable topgain_ac
    foreach {op ac name} [list \
            [dict remove $topgain_op out_cen] $topgain_ac out_cen \
            $topgain_op [dict remove $topgain_ac g_cen] g_cen] {
        set reason [refused 1 measure topgain --dir [topgain_files $op $ac]]
        expect {[string match *$name* $reason]} "reason names no column: $reason"
    }
}

case topgain.garbled_value {
    variable topgain_op
    variable topgain_ac
    set folder [topgain_files $topgain_op [dict merge $topgain_ac {g_raw 6.0000000Oe+01}]]
    refused 1 measure topgain --dir $folder
}
