* otra: modified CMOS OTRA for one 1.2 V supply
* ==============================================================================
* otra.spice           OTRA revision B schematic, hand-sized
* ==============================================================================
* Typed by hand from the revision B schematic at a hand-chosen working
* point, without the writer, so that the writer can be checked against it.
* The dummies are the end fingers of the layout rows for these sizes, worked
* out from the row order of lib/floorplan.tcl.
* Every finger is 10 um wide or less, because the PSP model is wrong for a
* single wide finger.

.subckt otra INP INN OUT VREF IBIAS VDD VSS

* ------------------------------------------------------------------------------
* Bias mirror
* ------------------------------------------------------------------------------
* Unit finger w=10u l=5u carries 10 uA, and M8 takes IB = 40 uA from IBIAS.
* M18 and M29 take one unit each at X, the two halves of the fold.

xm8   IBIAS IBIAS VSS  VSS  sg13_lv_nmos w=40u  l=5u   ng=4
xm9   VREF  IBIAS VSS  VSS  sg13_lv_nmos w=40u  l=5u   ng=4
xm10  INP   IBIAS VSS  VSS  sg13_lv_nmos w=40u  l=5u   ng=4
xm11  INN   IBIAS VSS  VSS  sg13_lv_nmos w=40u  l=5u   ng=4
xm17  P2    IBIAS VSS  VSS  sg13_lv_nmos w=10u  l=5u   ng=1
xm18  X     IBIAS VSS  VSS  sg13_lv_nmos w=10u  l=5u   ng=1
xm29  X     IBIAS VSS  VSS  sg13_lv_nmos w=10u  l=5u   ng=1
xm21  VBC   IBIAS VSS  VSS  sg13_lv_nmos w=10u  l=5u   ng=1
xm23  PB    IBIAS VSS  VSS  sg13_lv_nmos w=10u  l=5u   ng=1
xm22  OUT   IBIAS VSS  VSS  sg13_lv_nmos w=80u  l=5u   ng=8

* ------------------------------------------------------------------------------
* Cascode of the sinks at Z
* ------------------------------------------------------------------------------
* M30 carries the two units of the fold, and its replica M32, half as wide,
* the one unit that M31 copies from M24, so both run at one current density.
* M33 has the bias length and runs below saturation by design.

xm31  VNC   PB    VDD  VDD  sg13_lv_pmos w=100u l=2u   ng=10
xm32  VNC   VNC   XR   VSS  sg13_lv_nmos w=20u  l=1u   ng=2
xm33_1 XR_1  VNC   VSS  VSS  sg13_lv_nmos w=10u  l=5u   ng=1
xm33_2 XR_2  VNC   XR_1 VSS  sg13_lv_nmos w=10u  l=5u   ng=1
xm33_3 XR_3  VNC   XR_2 VSS  sg13_lv_nmos w=10u  l=5u   ng=1
xm33_4 XR    VNC   XR_3 VSS  sg13_lv_nmos w=10u  l=5u   ng=1
xm30  Z     VNC   X    VSS  sg13_lv_nmos w=40u  l=1u   ng=4

* ------------------------------------------------------------------------------
* Input devices
* ------------------------------------------------------------------------------

xm3   G     G     VREF VSS  sg13_lv_nmos w=230u l=2u   ng=23
xm1   D1    G     INP  VSS  sg13_lv_nmos w=230u l=2u   ng=23
xm2   F     G     INN  VSS  sg13_lv_nmos w=230u l=2u   ng=23

* ------------------------------------------------------------------------------
* Feed of M3
* ------------------------------------------------------------------------------
* M24 is the diode of the unit that M23 takes from PB. M15 copies it four
* times and is not fed from P, because a copy of the M12 current would cancel
* the resistance into INP.

xm24  PB    PB    VDD  VDD  sg13_lv_pmos w=100u l=2u   ng=10
xm15  G     PB    VDD  VDD  sg13_lv_pmos w=400u l=2u   ng=40

* ------------------------------------------------------------------------------
* Differencing mirror and fold
* ------------------------------------------------------------------------------
* M2 and M13 drain into F. M27 shares the gate VBC of M16 at four times its
* width and passes the surplus of F into Z. M28 copies the unit of M24 into
* F, and M25 sends its current through RS into M17.

xm12  D1    P     VDD  VDD  sg13_lv_pmos w=390u l=2u   ng=39
xm13  F     P     VDD  VDD  sg13_lv_pmos w=390u l=2u   ng=39
xm16  P2    VBC   D1   VDD  sg13_lv_pmos w=60u  l=0.5u ng=6
xm25  P     PB    VDD  VDD  sg13_lv_pmos w=100u l=4u   ng=10
xm26  F     PB    VDD  VDD  sg13_lv_pmos w=100u l=4u   ng=10
xm28  F     PB    VDD  VDD  sg13_lv_pmos w=100u l=2u   ng=10
xm27  Z     VBC   F    VDD  sg13_lv_pmos w=240u l=0.5u ng=24
xrs   P2    P     VSS  rppd      w=1u  l=93u
xcs   P     P2    cap_cmim  w=10u l=10u

* ------------------------------------------------------------------------------
* Level of D1 and F
* ------------------------------------------------------------------------------
* RL carries the unit of M21, and M20, twice as wide as M16, sets VBC one VSG
* below R.

xrl   VDD   R     VSS  rppd      w=1u  l=78u
xm20  VBC   VBC   R    VDD  sg13_lv_pmos w=120u l=0.5u ng=12

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------

xm14  OUT   Z     VDD  VDD  sg13_lv_pmos w=20u  l=0.5u ng=2
xcc   Z     OUT   cap_cmim  w=15u l=15u

* ------------------------------------------------------------------------------
* Dummies
* ------------------------------------------------------------------------------

xd_cascode_right XR   VSS VSS VSS sg13_lv_nmos w=10u l=1u   ng=1
xd_input_left    VREF VSS VSS VSS sg13_lv_nmos w=10u l=2u   ng=1
xd_input_right   VREF VSS VSS VSS sg13_lv_nmos w=10u l=2u   ng=1
xd_fold_left     D1   VDD VDD VDD sg13_lv_pmos w=10u l=0.5u ng=1
xd_fold_right    F    VDD VDD VDD sg13_lv_pmos w=10u l=0.5u ng=1
xd_level_left    R    VDD VDD VDD sg13_lv_pmos w=10u l=0.5u ng=1
xd_level_right   R    VDD VDD VDD sg13_lv_pmos w=10u l=0.5u ng=1

.ends otra
