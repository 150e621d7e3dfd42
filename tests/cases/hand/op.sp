* otra op bench: operating point in the offset connection
* ==============================================================================
* op.sp                saturation margins and systematic offset
* ==============================================================================
* Device parameters are read through @ probes, so this bench runs on the
* schematic only (signoff sim ... op --schematic).

.param rf = 20k

* supplies and bias
vdd   vdd   0     {vdd}
vref  vref  0     {vdd/2}
ib    0     ibias 40u

* amplifier, INP open
xdut  inp inn out vref ibias vdd 0 otra
rf    out   inn   {rf}
rl    out   vref  10k
cl    out   0     1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* saturation margin VDS - VDSsat of every transistor
let sat_m1  = @n.xdut.xm1.nsg13_lv_nmos[vsat]
let sat_m2  = @n.xdut.xm2.nsg13_lv_nmos[vsat]
let sat_m3  = @n.xdut.xm3.nsg13_lv_nmos[vsat]
let sat_m8  = @n.xdut.xm8.nsg13_lv_nmos[vsat]
let sat_m9  = @n.xdut.xm9.nsg13_lv_nmos[vsat]
let sat_m10 = @n.xdut.xm10.nsg13_lv_nmos[vsat]
let sat_m11 = @n.xdut.xm11.nsg13_lv_nmos[vsat]
let sat_m12 = @n.xdut.xm12.nsg13_lv_pmos[vsat]
let sat_m13 = @n.xdut.xm13.nsg13_lv_pmos[vsat]
let sat_m14 = @n.xdut.xm14.nsg13_lv_pmos[vsat]
let sat_m15 = @n.xdut.xm15.nsg13_lv_pmos[vsat]
let sat_m16 = @n.xdut.xm16.nsg13_lv_pmos[vsat]
let sat_m17 = @n.xdut.xm17.nsg13_lv_nmos[vsat]
let sat_m18 = @n.xdut.xm18.nsg13_lv_nmos[vsat]
let sat_m19 = @n.xdut.xm19.nsg13_lv_pmos[vsat]
let sat_m20 = @n.xdut.xm20.nsg13_lv_pmos[vsat]
let sat_m21 = @n.xdut.xm21.nsg13_lv_nmos[vsat]
let sat_m22 = @n.xdut.xm22.nsg13_lv_nmos[vsat]
let sat_m23 = @n.xdut.xm23.nsg13_lv_nmos[vsat]
let sat_m24 = @n.xdut.xm24.nsg13_lv_pmos[vsat]
let sat_m25 = @n.xdut.xm25.nsg13_lv_pmos[vsat]
let sat_m26 = @n.xdut.xm26.nsg13_lv_pmos[vsat]

* drain current and transconductance
let id_m1   = @n.xdut.xm1.nsg13_lv_nmos[ids]
let gm_m1   = @n.xdut.xm1.nsg13_lv_nmos[gm]
let id_m2   = @n.xdut.xm2.nsg13_lv_nmos[ids]
let gm_m2   = @n.xdut.xm2.nsg13_lv_nmos[gm]
let id_m3   = @n.xdut.xm3.nsg13_lv_nmos[ids]
let gm_m3   = @n.xdut.xm3.nsg13_lv_nmos[gm]
let id_m8   = @n.xdut.xm8.nsg13_lv_nmos[ids]
let gm_m8   = @n.xdut.xm8.nsg13_lv_nmos[gm]
let id_m9   = @n.xdut.xm9.nsg13_lv_nmos[ids]
let gm_m9   = @n.xdut.xm9.nsg13_lv_nmos[gm]
let id_m10  = @n.xdut.xm10.nsg13_lv_nmos[ids]
let gm_m10  = @n.xdut.xm10.nsg13_lv_nmos[gm]
let id_m11  = @n.xdut.xm11.nsg13_lv_nmos[ids]
let gm_m11  = @n.xdut.xm11.nsg13_lv_nmos[gm]
let id_m12  = @n.xdut.xm12.nsg13_lv_pmos[ids]
let gm_m12  = @n.xdut.xm12.nsg13_lv_pmos[gm]
let id_m13  = @n.xdut.xm13.nsg13_lv_pmos[ids]
let gm_m13  = @n.xdut.xm13.nsg13_lv_pmos[gm]
let id_m14  = @n.xdut.xm14.nsg13_lv_pmos[ids]
let gm_m14  = @n.xdut.xm14.nsg13_lv_pmos[gm]
let id_m15  = @n.xdut.xm15.nsg13_lv_pmos[ids]
let gm_m15  = @n.xdut.xm15.nsg13_lv_pmos[gm]
let id_m16  = @n.xdut.xm16.nsg13_lv_pmos[ids]
let gm_m16  = @n.xdut.xm16.nsg13_lv_pmos[gm]
let id_m17  = @n.xdut.xm17.nsg13_lv_nmos[ids]
let gm_m17  = @n.xdut.xm17.nsg13_lv_nmos[gm]
let id_m18  = @n.xdut.xm18.nsg13_lv_nmos[ids]
let gm_m18  = @n.xdut.xm18.nsg13_lv_nmos[gm]
let id_m19  = @n.xdut.xm19.nsg13_lv_pmos[ids]
let gm_m19  = @n.xdut.xm19.nsg13_lv_pmos[gm]
let id_m20  = @n.xdut.xm20.nsg13_lv_pmos[ids]
let gm_m20  = @n.xdut.xm20.nsg13_lv_pmos[gm]
let id_m21  = @n.xdut.xm21.nsg13_lv_nmos[ids]
let gm_m21  = @n.xdut.xm21.nsg13_lv_nmos[gm]
let id_m22  = @n.xdut.xm22.nsg13_lv_nmos[ids]
let gm_m22  = @n.xdut.xm22.nsg13_lv_nmos[gm]
let id_m23  = @n.xdut.xm23.nsg13_lv_nmos[ids]
let gm_m23  = @n.xdut.xm23.nsg13_lv_nmos[gm]
let id_m24  = @n.xdut.xm24.nsg13_lv_pmos[ids]
let gm_m24  = @n.xdut.xm24.nsg13_lv_pmos[gm]
let id_m25  = @n.xdut.xm25.nsg13_lv_pmos[ids]
let gm_m25  = @n.xdut.xm25.nsg13_lv_pmos[gm]
let id_m26  = @n.xdut.xm26.nsg13_lv_pmos[ids]
let gm_m26  = @n.xdut.xm26.nsg13_lv_pmos[gm]

* mirror drains and input level
let vsd12 = v(vdd) - v(xdut.d1)
let vsd13 = v(vdd) - v(xdut.z)
let vinn  = v(inn)
let vout  = v(out)
let vref  = v(vref)

* inner nodes
let v_g   = v(xdut.g)
let v_d1  = v(xdut.d1)
let v_z   = v(xdut.z)
let v_p   = v(xdut.p)
let v_p2  = v(xdut.p2)
let v_vbc = v(xdut.vbc)
let v_r   = v(xdut.r)
let v_pb  = v(xdut.pb)

wrdata op.dat sat_m1 sat_m2 sat_m3 sat_m8 sat_m9 sat_m10 sat_m11 sat_m12 sat_m13 sat_m14 sat_m15 sat_m16 sat_m17 sat_m18 sat_m19 sat_m20 sat_m21 sat_m22 sat_m23 sat_m24 sat_m25 sat_m26 id_m1 gm_m1 id_m2 gm_m2 id_m3 gm_m3 id_m8 gm_m8 id_m9 gm_m9 id_m10 gm_m10 id_m11 gm_m11 id_m12 gm_m12 id_m13 gm_m13 id_m14 gm_m14 id_m15 gm_m15 id_m16 gm_m16 id_m17 gm_m17 id_m18 gm_m18 id_m19 gm_m19 id_m20 gm_m20 id_m21 gm_m21 id_m22 gm_m22 id_m23 gm_m23 id_m24 gm_m24 id_m25 gm_m25 id_m26 gm_m26 v_g v_d1 v_z v_p v_p2 v_vbc v_r v_pb vsd12 vsd13 vinn vout vref
.endc

.end
