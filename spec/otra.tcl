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
# bw_ratio is held at its limit over ratio_margin. The node model, which
# leaves out the INP side, predicts the ratio up to 10 % high against the
# ac bench, and Cc must grow with the ratio to keep the 2 pF peaking clear
# of 3 dB.
set headroom         0.05
set bw_margin        1.2
set ratio_margin     1.1
set offset_budget    2.0e-6
set rin_budget       1500

# predicted peaking at gain 1 and gain 10 at cload and at cload_most, under
# the 3 dB of the stability rows, and predicted THD of the thd bench with
# OUT centred, under the -40 dB of the thd row
set peaking_budget   2.0
set thd_budget       -43

# bench conditions
set rf               20e3
set r1_gain1         20e3
set r1_gain10        2e3
set rload            10e3
set cload            1e-12

# largest load that the datasheet allows, at which the stability rows hold
set cload_most       2e-12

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
set cc_share_target  0.8

# channel length of each group
set length {
    input    2e-6
    bias     5e-6
    mirror   2e-6
    feed     2e-6
    cascode  0.5e-6
    shift    4e-6
    ncascode 1e-6
}

# gm/ID of each group at tt
set gmid {
    input    24.5
    mirror   19
    feed     20
    cascode  27
    shift    20
    ncascode 20
}

# branch currents in bias units
# M15 feeds M3 with four units from a one-unit diode. M16 carries the sink
# unit less the shift current that M25 sends through RS. M31 feeds the
# replica of M30 with vnc units. M22 sinks 12 units at OUT, so that the
# 0.4 Vpp swing into Rload and Rf (+-30 uA) moves M14 between 90 and
# 150 uA: Z then moves less over the swing, which M27 and M30 share, and
# gm14 keeps the output pole above the loop at 2 pF.
set units {
    feed     4
    replica  2
    sink     1
    load     12
    shift    0.5
    vnc      1
}

# peak current into INN over which the fold M27 stays on; M27 carries it at
# rest, and the sinks M18 and M29 at X take it in two halves
set input_range      20e-6

# level shift, level of D1 and F, and compensation
# RS is sized so that M16 keeps more than the floor, and RL so that M12,
# M13, M26 and M28 do, because each drop follows the rppd corner while the
# gate voltages follow the transistors.
set cascode_headroom 0.08
set mirror_headroom  0.06
set rs_width         1e-6
set rl_width         1e-6
set cs_side          10e-6

# M33 under the replica of M30: transistors of one 10 um finger in series,
# from the least to the greatest count, at each of the lengths (on the
# table grid)
set replica_series   {3 6}
set replica_lengths  {4e-6 5e-6}

# M14: the finger counts and the channel lengths (on the table grid) among
# which it is chosen
set output_fingers   {1 6}
set output_lengths   {0.3e-6 0.5e-6}
