* unit_nmos: unit NMOS leaf cell with end dummies
* ==============================================================================
* unit_nmos.spice      unit NMOS leaf cell with end dummies
* ==============================================================================

.subckt unit_nmos D G S B
XM1  D G S B sg13_lv_nmos w=10u l=1u ng=2
XMD1 S B B B sg13_lv_nmos w=5u l=1u ng=1
XMD2 S B B B sg13_lv_nmos w=5u l=1u ng=1
.ends unit_nmos
