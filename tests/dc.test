# ==============================================================================
# dc.test              transresistance, pole and supply current
# ==============================================================================

namespace eval ::cosine::test {
    variable dc_nominal {
        rdd 12k  ib 50u  rdn 12k  rup 1e12
        ro  1meg cp 1p
    }
}

# ------------------------------------------------------------------------------
# Nominal
# ------------------------------------------------------------------------------

# Ro = 1 Mohm, Cp = 1 pF: 120 dBohm, fo = 159.155 kHz.
# VDD 100 uA + bias 50 uA + VREF sourcing 50 uA = 200 uA.
case dc.single_pole {
    variable dc_nominal
    set figures [measure dc [simulate dc $dc_nominal]]
    within rm_db [dict get $figures rm_db] 120.0 0.01
    near   rm_fo [dict get $figures rm_fo] [pole 1e6 1e-12] 0.01
    near   cp    [dict get $figures cp]    1e-12 0.01
    near   idd   [dict get $figures idd]   200e-6 0.001
}

# VREF sinks 50 uA from VDD through RUP, so VDD delivers 150 uA and
# idd = 150 + 50 + |-50| = 250 uA.
case dc.idd.vref_sinks {
    variable dc_nominal
    set figures [measure dc [simulate dc [dict merge $dc_nominal {rdn 1e12 rup 12k}]]]
    near idd [dict get $figures idd] 250e-6 0.001
}

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

# Ro = 99.0 kohm gives 99.913 dBohm, under the 100 dBohm floor.
case dc.rm_db.under_limit {
    variable dc_nominal
    set figures [measure dc [simulate dc [dict merge $dc_nominal {ro 99k}]]]
    within rm_db [dict get $figures rm_db] [db 99e3] 0.01
    below  rm_db [dict get $figures rm_db] 100.0
    near   rm_fo [dict get $figures rm_fo] [pole 99e3 1e-12] 0.01
}

# 333.33 uA + 50 uA + 20 uA = 403.33 uA, over the 400 uA ceiling.
case dc.idd.over_limit {
    variable dc_nominal
    set figures [measure dc [simulate dc [dict merge $dc_nominal {rdd 3.6k rdn 30k}]]]
    near  idd [dict get $figures idd] 403.333e-6 0.001
    above idd [dict get $figures idd] 400e-6
}

# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

# pole near 160 THz, far past the end of the sweep
case dc.never_crosses {
    variable dc_nominal
    set folder [simulate dc [dict merge $dc_nominal {cp 1e-21}]]
    refused 1 measure dc --dir $folder
}

case dc.missing_file {
    variable dc_nominal
    set folder [simulate dc $dc_nominal]
    file delete [file join $folder dc_ac.dat]
    set reason [refused 1 measure dc --dir $folder]
    expect {[string match *dc_ac.dat* $reason]} "reason names no file: $reason"
}

# an AC sweep without an AC source writes zeros
case dc.zero_response {
    set folder [folder]
    write [file join $folder dc_op.dat] \
        " ivdd ibias iref rest\n 1e-4 5e-5 1e-5 0\n"
    write [file join $folder dc_ac.dat] \
        " frequency zt\n 1e1 0\n 1e2 0\n 1e3 0\n"
    refused 1 measure dc --dir $folder
}

# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

# The servo must hold OUT within 1 mV of VREF, above and below.
case dc.centred_within {
    variable dc_nominal
    set figures [measure dc [simulate dc [dict merge $dc_nominal {rest -0.99e-3}]]]
    within rm_db [dict get $figures rm_db] 120.0 0.01
}

case dc.rest_over {
    variable dc_nominal
    set folder [simulate dc [dict merge $dc_nominal {rest 1.01e-3}]]
    set reason [refused 1 measure dc --dir $folder]
    expect {[string match "*rest*not centred*" $reason]} "unexpected reason: $reason"
}

case dc.rest_under {
    variable dc_nominal
    set folder [simulate dc [dict merge $dc_nominal {rest -1.01e-3}]]
    refused 1 measure dc --dir $folder
}

case dc.no_rest_column {
    set folder [folder]
    write [file join $folder dc_op.dat] " ivdd ibias iref\n 1e-4 5e-5 1e-5\n"
    write [file join $folder dc_ac.dat] " frequency zt\n 1e1 1e6\n 1e9 1e3\n"
    set reason [refused 1 measure dc --dir $folder]
    expect {[string match *rest* $reason]} "reason names no column: $reason"
}
