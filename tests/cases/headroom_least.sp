headroom test: least margin of two fingers
* ==============================================================================
* headroom_least.sp    two fingers of one device at unequal margins
* ==============================================================================
* x2 has its diffusions the other way round. The drain voltages set which
* finger has the least margin.

.lib @MODELS@/cornerMOSlv.lib mos_tt

.subckt pair da db g b
x1 da g b  b sg13_lv_nmos w=5u l=1u
x2 b  g db b sg13_lv_nmos w=5u l=1u
.ends pair

vda da 0 @DA@
vdb db 0 @DB@
vg  g  0 0.7
xa  da db g 0 pair

.control
set num_threads=1
set wr_vecnames
op
let one = @n.xa.x1.nsg13_lv_nmos[vsat]
let two = @n.xa.x2.nsg13_lv_nmos[vsat]
@LEAST@
wrdata op.dat one two least
.endc

.end
