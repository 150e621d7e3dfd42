# ==============================================================================
# otra.tcl             OTRA design intent for the sizer
# ==============================================================================
# SI units. The limits and corners are those of signoff/otra.limits.toml;
# this file holds what they leave to the design.

# bias
set ib               40e-6
set bias_unit        10e-6
set finger           10e-6

# margins
set headroom         0.05
set bw_margin        1.2
set ratio_margin     1.2
set offset_budget    2.0e-6
set rin_budget       1500

# bench conditions
set rf               20e3
set r1_gain1         20e3
set r1_gain10        2e3
set rload            10e3
set cload            1e-12

# OUT swing around VREF at which the headroom is held: half the 0.4 Vpp of
# the thd bench
set swing            0.2

# design targets that no row of the limits holds: the coarse VGA stage's top
# code, Rf 64 kohm and R1 1 kohm, the input offset voltage and the share of
# Cp that Cc sets. A miss is reported by the sizer and does not stop it.
set rf_top           64e3
set r1_top           1e3
set vos_target       2e-3
set topgain_target   0.5
set cc_share_target  0.5

# channel length of each group
set length {
    input    2e-6
    bias     5e-6
    mirror   2e-6
    feed     2e-6
    cascode  0.5e-6
    shift    4e-6
    output   0.3e-6
}

# gm/ID of each group at tt
set gmid {
    input    24.5
    mirror   19
    feed     20
    cascode  27
    shift    20
}

# branch currents in bias units
# M15 feeds M3 with four units from a one-unit diode. M16 carries the sink
# unit less the shift current that M25 sends through RS.
set units {
    feed     4
    replica  1
    sink     1
    load     8
    shift    0.5
}

# level shift and compensation
# RS is sized so that M16 keeps more than the floor, because the drop on RS
# follows the rppd corner while VSG12 - VSG14 follows the transistors.
set cascode_headroom 0.08
set rs_width         1e-6
set cs_side          10e-6
set output_fingers   {20 128}
