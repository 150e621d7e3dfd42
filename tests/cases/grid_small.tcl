# ==============================================================================
# grid_small.tcl       small characterisation grid for the tests
# ==============================================================================

# devices and sweep
set devices     {sg13_lv_nmos sg13_lv_pmos}
set lengths_um  {0.5 1}
set finger_um   10
set vgs_sweep   {0.2 0.8 0.1}
set vds_sweep   {0.1 0.9 0.2}
set vsb_values  {0 0.3}

# capacitance against finger count
set fingers     {1 16}
set cap_vgs     {0.5 0.7}
set cap_vds     0.6
set cap_vsb     0

# pair mismatch
set pair_sizes  {{10 1 1} {40 5 4}}
set pair_vgs    {sg13_lv_nmos {0.3 0.9} sg13_lv_pmos {0.4 1.0}}
set pair_vds    0.6
set pairs       200
set seed        11
