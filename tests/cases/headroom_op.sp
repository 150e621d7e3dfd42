* otra op bench: operating point in the offset connection
* ==============================================================================
* op.sp                saturation margins at three levels and offset
* ==============================================================================
* Written by cosine-gain netlist from otra.sizes and otra.tcl.
* It is not edited by hand.
* Device parameters are read through @ probes, so this bench runs on the
* schematic only (signoff sim ... op --schematic).
* Four copies of the amplifier sit in the offset connection. xdut rests with
* no other current and gives the offset and the inner nodes. xlow, xmid and
* xhigh each take a DC current into INN, which five passes of op set so that
* OUT sits at VREF - 0.2 V, at VREF and at VREF + 0.2 V, the ends and
* the centre of the thd bench's swing; their margins make the headroom.
* M33 runs below saturation by design and has no margin.

.param rf = 20k

* supplies and bias
vdd   vdd   0     {vdd}
vref  vref  0     {vdd/2}
ib    0     ibias 40u
ibl   0     ibiasl 40u
ibm   0     ibiasm 40u
ibh   0     ibiash 40u

* amplifier at rest, INP open
xdut  inp inn out vref ibias vdd 0 otra
rf    out   inn   {rf}
rl    out   vref  10k
cl    out   0     1p

* OUT held at VREF - swing
xlow  inpl  innl  outl  vref ibiasl vdd 0 otra
rfl   outl  innl  {rf}
rll   outl  vref  10k
cll   outl  0     1p
ijl   0     innl  dc 0

* OUT held at VREF
xmid  inpm  innm  outm  vref ibiasm vdd 0 otra
rfm   outm  innm  {rf}
rlm   outm  vref  10k
clm   outm  0     1p
ijm   0     innm  dc 0

* OUT held at VREF + swing
xhigh inph  innh  outh  vref ibiash vdd 0 otra
rfh   outh  innh  {rf}
rlh   outh  vref  10k
clh   outh  0     1p
ijh   0     innh  dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Each pass moves the current into INN by the error of OUT over Rf.
set jl = 0
set jm = 0
set jh = 0
repeat 5
  alter @ijl[dc] = $jl
  alter @ijm[dc] = $jm
  alter @ijh[dc] = $jh
  op
  let next = $jl + (v(outl) - v(vref) + 0.2) / 20000
  set jl = $&next
  let next = $jm + (v(outm) - v(vref)) / 20000
  set jm = $&next
  let next = $jh + (v(outh) - v(vref) - 0.2) / 20000
  set jh = $&next
end

* saturation margin VDS - VDSsat of every transistor at each level
let sat_low_m1   = @n.xlow.xm1.nsg13_lv_nmos[vsat]
let sat_low_m2   = @n.xlow.xm2.nsg13_lv_nmos[vsat]
let sat_low_m3   = @n.xlow.xm3.nsg13_lv_nmos[vsat]
let sat_low_m8   = @n.xlow.xm8.nsg13_lv_nmos[vsat]
let sat_low_m9   = @n.xlow.xm9.nsg13_lv_nmos[vsat]
let sat_low_m10  = @n.xlow.xm10.nsg13_lv_nmos[vsat]
let sat_low_m11  = @n.xlow.xm11.nsg13_lv_nmos[vsat]
let sat_low_m12  = @n.xlow.xm12.nsg13_lv_pmos[vsat]
let sat_low_m13  = @n.xlow.xm13.nsg13_lv_pmos[vsat]
let sat_low_m14  = @n.xlow.xm14.nsg13_lv_pmos[vsat]
let sat_low_m15  = @n.xlow.xm15.nsg13_lv_pmos[vsat]
let sat_low_m16  = @n.xlow.xm16.nsg13_lv_pmos[vsat]
let sat_low_m17  = @n.xlow.xm17.nsg13_lv_nmos[vsat]
let sat_low_m18  = @n.xlow.xm18.nsg13_lv_nmos[vsat]
let sat_low_m20  = @n.xlow.xm20.nsg13_lv_pmos[vsat]
let sat_low_m21  = @n.xlow.xm21.nsg13_lv_nmos[vsat]
let sat_low_m22  = @n.xlow.xm22.nsg13_lv_nmos[vsat]
let sat_low_m23  = @n.xlow.xm23.nsg13_lv_nmos[vsat]
let sat_low_m24  = @n.xlow.xm24.nsg13_lv_pmos[vsat]
let sat_low_m25  = @n.xlow.xm25.nsg13_lv_pmos[vsat]
let sat_low_m26  = @n.xlow.xm26.nsg13_lv_pmos[vsat]
let sat_low_m27  = @n.xlow.xm27.nsg13_lv_pmos[vsat]
let sat_low_m28  = @n.xlow.xm28.nsg13_lv_pmos[vsat]
let sat_low_m29  = @n.xlow.xm29.nsg13_lv_nmos[vsat]
let sat_low_m30  = @n.xlow.xm30.nsg13_lv_nmos[vsat]
let sat_low_m31  = @n.xlow.xm31.nsg13_lv_pmos[vsat]
let sat_low_m32  = @n.xlow.xm32.nsg13_lv_nmos[vsat]
let sat_mid_m1   = @n.xmid.xm1.nsg13_lv_nmos[vsat]
let sat_mid_m2   = @n.xmid.xm2.nsg13_lv_nmos[vsat]
let sat_mid_m3   = @n.xmid.xm3.nsg13_lv_nmos[vsat]
let sat_mid_m8   = @n.xmid.xm8.nsg13_lv_nmos[vsat]
let sat_mid_m9   = @n.xmid.xm9.nsg13_lv_nmos[vsat]
let sat_mid_m10  = @n.xmid.xm10.nsg13_lv_nmos[vsat]
let sat_mid_m11  = @n.xmid.xm11.nsg13_lv_nmos[vsat]
let sat_mid_m12  = @n.xmid.xm12.nsg13_lv_pmos[vsat]
let sat_mid_m13  = @n.xmid.xm13.nsg13_lv_pmos[vsat]
let sat_mid_m14  = @n.xmid.xm14.nsg13_lv_pmos[vsat]
let sat_mid_m15  = @n.xmid.xm15.nsg13_lv_pmos[vsat]
let sat_mid_m16  = @n.xmid.xm16.nsg13_lv_pmos[vsat]
let sat_mid_m17  = @n.xmid.xm17.nsg13_lv_nmos[vsat]
let sat_mid_m18  = @n.xmid.xm18.nsg13_lv_nmos[vsat]
let sat_mid_m20  = @n.xmid.xm20.nsg13_lv_pmos[vsat]
let sat_mid_m21  = @n.xmid.xm21.nsg13_lv_nmos[vsat]
let sat_mid_m22  = @n.xmid.xm22.nsg13_lv_nmos[vsat]
let sat_mid_m23  = @n.xmid.xm23.nsg13_lv_nmos[vsat]
let sat_mid_m24  = @n.xmid.xm24.nsg13_lv_pmos[vsat]
let sat_mid_m25  = @n.xmid.xm25.nsg13_lv_pmos[vsat]
let sat_mid_m26  = @n.xmid.xm26.nsg13_lv_pmos[vsat]
let sat_mid_m27  = @n.xmid.xm27.nsg13_lv_pmos[vsat]
let sat_mid_m28  = @n.xmid.xm28.nsg13_lv_pmos[vsat]
let sat_mid_m29  = @n.xmid.xm29.nsg13_lv_nmos[vsat]
let sat_mid_m30  = @n.xmid.xm30.nsg13_lv_nmos[vsat]
let sat_mid_m31  = @n.xmid.xm31.nsg13_lv_pmos[vsat]
let sat_mid_m32  = @n.xmid.xm32.nsg13_lv_nmos[vsat]
let sat_high_m1  = @n.xhigh.xm1.nsg13_lv_nmos[vsat]
let sat_high_m2  = @n.xhigh.xm2.nsg13_lv_nmos[vsat]
let sat_high_m3  = @n.xhigh.xm3.nsg13_lv_nmos[vsat]
let sat_high_m8  = @n.xhigh.xm8.nsg13_lv_nmos[vsat]
let sat_high_m9  = @n.xhigh.xm9.nsg13_lv_nmos[vsat]
let sat_high_m10 = @n.xhigh.xm10.nsg13_lv_nmos[vsat]
let sat_high_m11 = @n.xhigh.xm11.nsg13_lv_nmos[vsat]
let sat_high_m12 = @n.xhigh.xm12.nsg13_lv_pmos[vsat]
let sat_high_m13 = @n.xhigh.xm13.nsg13_lv_pmos[vsat]
let sat_high_m14 = @n.xhigh.xm14.nsg13_lv_pmos[vsat]
let sat_high_m15 = @n.xhigh.xm15.nsg13_lv_pmos[vsat]
let sat_high_m16 = @n.xhigh.xm16.nsg13_lv_pmos[vsat]
let sat_high_m17 = @n.xhigh.xm17.nsg13_lv_nmos[vsat]
let sat_high_m18 = @n.xhigh.xm18.nsg13_lv_nmos[vsat]
let sat_high_m20 = @n.xhigh.xm20.nsg13_lv_pmos[vsat]
let sat_high_m21 = @n.xhigh.xm21.nsg13_lv_nmos[vsat]
let sat_high_m22 = @n.xhigh.xm22.nsg13_lv_nmos[vsat]
let sat_high_m23 = @n.xhigh.xm23.nsg13_lv_nmos[vsat]
let sat_high_m24 = @n.xhigh.xm24.nsg13_lv_pmos[vsat]
let sat_high_m25 = @n.xhigh.xm25.nsg13_lv_pmos[vsat]
let sat_high_m26 = @n.xhigh.xm26.nsg13_lv_pmos[vsat]
let sat_high_m27 = @n.xhigh.xm27.nsg13_lv_pmos[vsat]
let sat_high_m28 = @n.xhigh.xm28.nsg13_lv_pmos[vsat]
let sat_high_m29 = @n.xhigh.xm29.nsg13_lv_nmos[vsat]
let sat_high_m30 = @n.xhigh.xm30.nsg13_lv_nmos[vsat]
let sat_high_m31 = @n.xhigh.xm31.nsg13_lv_pmos[vsat]
let sat_high_m32 = @n.xhigh.xm32.nsg13_lv_nmos[vsat]

* levels reached, against the swing asked for
let swing    = 0.2
let out_low  = v(outl) - v(vref)
let out_mid  = v(outm) - v(vref)
let out_high = v(outh) - v(vref)

* drain current and transconductance at rest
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
let id_m27  = @n.xdut.xm27.nsg13_lv_pmos[ids]
let gm_m27  = @n.xdut.xm27.nsg13_lv_pmos[gm]
let id_m28  = @n.xdut.xm28.nsg13_lv_pmos[ids]
let gm_m28  = @n.xdut.xm28.nsg13_lv_pmos[gm]
let id_m29  = @n.xdut.xm29.nsg13_lv_nmos[ids]
let gm_m29  = @n.xdut.xm29.nsg13_lv_nmos[gm]
let id_m30  = @n.xdut.xm30.nsg13_lv_nmos[ids]
let gm_m30  = @n.xdut.xm30.nsg13_lv_nmos[gm]
let id_m31  = @n.xdut.xm31.nsg13_lv_pmos[ids]
let gm_m31  = @n.xdut.xm31.nsg13_lv_pmos[gm]
let id_m32  = @n.xdut.xm32.nsg13_lv_nmos[ids]
let gm_m32  = @n.xdut.xm32.nsg13_lv_nmos[gm]
let id_m33  = @n.xdut.xm33_1.nsg13_lv_nmos[ids]
let gm_m33  = @n.xdut.xm33_1.nsg13_lv_nmos[gm]

* mirror drains and input level at rest
let vsd12 = v(vdd) - v(xdut.d1)
let vsd13 = v(vdd) - v(xdut.f)
let vinn  = v(inn)
let vout  = v(out)
let vref  = v(vref)

* inner nodes at rest
let v_g    = v(xdut.g)
let v_d1   = v(xdut.d1)
let v_f    = v(xdut.f)
let v_z    = v(xdut.z)
let v_x    = v(xdut.x)
let v_vnc  = v(xdut.vnc)
let v_xr   = v(xdut.xr)
let v_p    = v(xdut.p)
let v_p2   = v(xdut.p2)
let v_vbc  = v(xdut.vbc)
let v_r    = v(xdut.r)
let v_pb   = v(xdut.pb)
wrdata op.dat sat_low_m1 sat_low_m2 sat_low_m3 sat_low_m8 sat_low_m9 sat_low_m10 sat_low_m11 sat_low_m12 sat_low_m13 sat_low_m14 sat_low_m15 sat_low_m16 sat_low_m17 sat_low_m18 sat_low_m20 sat_low_m21 sat_low_m22 sat_low_m23 sat_low_m24 sat_low_m25 sat_low_m26 sat_low_m27 sat_low_m28 sat_low_m29 sat_low_m30 sat_low_m31 sat_low_m32 sat_mid_m1 sat_mid_m2 sat_mid_m3 sat_mid_m8 sat_mid_m9 sat_mid_m10 sat_mid_m11 sat_mid_m12 sat_mid_m13 sat_mid_m14 sat_mid_m15 sat_mid_m16 sat_mid_m17 sat_mid_m18 sat_mid_m20 sat_mid_m21 sat_mid_m22 sat_mid_m23 sat_mid_m24 sat_mid_m25 sat_mid_m26 sat_mid_m27 sat_mid_m28 sat_mid_m29 sat_mid_m30 sat_mid_m31 sat_mid_m32 sat_high_m1 sat_high_m2 sat_high_m3 sat_high_m8 sat_high_m9 sat_high_m10 sat_high_m11 sat_high_m12 sat_high_m13 sat_high_m14 sat_high_m15 sat_high_m16 sat_high_m17 sat_high_m18 sat_high_m20 sat_high_m21 sat_high_m22 sat_high_m23 sat_high_m24 sat_high_m25 sat_high_m26 sat_high_m27 sat_high_m28 sat_high_m29 sat_high_m30 sat_high_m31 sat_high_m32 id_m1 gm_m1 id_m2 gm_m2 id_m3 gm_m3 id_m8 gm_m8 id_m9 gm_m9 id_m10 gm_m10 id_m11 gm_m11 id_m12 gm_m12 id_m13 gm_m13 id_m14 gm_m14 id_m15 gm_m15 id_m16 gm_m16 id_m17 gm_m17 id_m18 gm_m18 id_m20 gm_m20 id_m21 gm_m21 id_m22 gm_m22 id_m23 gm_m23 id_m24 gm_m24 id_m25 gm_m25 id_m26 gm_m26 id_m27 gm_m27 id_m28 gm_m28 id_m29 gm_m29 id_m30 gm_m30 id_m31 gm_m31 id_m32 gm_m32 id_m33 gm_m33 swing out_low out_mid out_high v_g v_d1 v_f v_z v_x v_vnc v_xr v_p v_p2 v_vbc v_r v_pb vsd12 vsd13 vinn vout vref
.endc

.end
