* unit_pmos: unit PMOS leaf cell with end dummies
* ==============================================================================
* unit_pmos.spice      unit PMOS leaf cell with end dummies
* ==============================================================================

.subckt unit_pmos D G S B
XM1  D G S B sg13_lv_pmos w=10u l=1u ng=2
XMD1 S B B B sg13_lv_pmos w=5u l=1u ng=1
XMD2 S B B B sg13_lv_pmos w=5u l=1u ng=1
.ends unit_pmos
