# ==============================================================================
# devices.tcl          characterisation grid of the lv devices
# ==============================================================================
# Voltages are magnitudes, so a PMOS row at VGS 0.5 is VSG = 0.5 V, and VSB
# is the reverse bias of the body. The grid reaches VSB 0.7 V and VDS 1.3 V,
# above the 1.26 V corners, where M1 to M3 sit at VSB 0.63 V.

# devices and sweep
set devices     {sg13_lv_nmos sg13_lv_pmos}
set lengths_um  {0.13 0.2 0.3 0.5 1 2 4 5}
set finger_um   10
set vgs_sweep   {0 1.3 0.025}
set vds_sweep   {0.025 1.3 0.025}
set vsb_values  {0 0.15 0.3 0.45 0.6 0.7}

# capacitance against finger count
# The kit divides the outer fringe by the finger count. 128 fingers covers
# the widest device of the OTRA (M14, 88 fingers).
set fingers     {1 4 16 64 128}
set cap_vgs     {0.4 0.6 0.8}
set cap_vds     0.6
set cap_vsb     0

# pair mismatch
# Two gate voltages per device, one near weak inversion and one in strong
# inversion, separate the threshold and current-factor parts.
set pair_sizes  {{10 1 1} {40 5 4}}
set pair_vgs    {sg13_lv_nmos {0.3 0.9} sg13_lv_pmos {0.4 1.0}}
set pair_vds    0.6
set pairs       200
set seed        2718
