* otra: modified CMOS OTRA for one 1.2 V supply
* ==============================================================================
* otra.spice           OTRA schematic, hand-sized
* ==============================================================================
* Hand-written and hand-sized from ngspice device points; the sizer will
* replace this netlist. Every finger is 10 um wide or less, because the PSP
* model is wrong for a single wide finger.

.subckt otra INP INN OUT VREF IBIAS VDD VSS

* ------------------------------------------------------------------------------
* Bias mirror
* ------------------------------------------------------------------------------
* Unit finger w=5u l=2.5u carries 10 uA. M8 takes IB = 40 uA from IBIAS.

xm8   IBIAS IBIAS VSS  VSS  sg13_lv_nmos w=20u  l=2.5u ng=4
xm9   VREF  IBIAS VSS  VSS  sg13_lv_nmos w=20u  l=2.5u ng=4
xm10  INP   IBIAS VSS  VSS  sg13_lv_nmos w=20u  l=2.5u ng=4
xm11  INN   IBIAS VSS  VSS  sg13_lv_nmos w=20u  l=2.5u ng=4
xm17  P     IBIAS VSS  VSS  sg13_lv_nmos w=5u   l=2.5u ng=1
xm18  Z     IBIAS VSS  VSS  sg13_lv_nmos w=5u   l=2.5u ng=1
xm21  VBC   IBIAS VSS  VSS  sg13_lv_nmos w=5u   l=2.5u ng=1
xm23  PB    IBIAS VSS  VSS  sg13_lv_nmos w=5u   l=2.5u ng=1
xm22  OUT   IBIAS VSS  VSS  sg13_lv_nmos w=50u  l=2.5u ng=10

* ------------------------------------------------------------------------------
* Input devices
* ------------------------------------------------------------------------------

xm3   G     G     VREF VSS  sg13_lv_nmos w=120u l=2u   ng=12
xm1   D1    G     INP  VSS  sg13_lv_nmos w=120u l=2u   ng=12
xm2   Z     G     INN  VSS  sg13_lv_nmos w=120u l=2u   ng=12

* ------------------------------------------------------------------------------
* Feed of M3
* ------------------------------------------------------------------------------
* M15 is fed from its own bias diode and not from P. A copy of the M12
* current would cancel the resistance into INP (1/gm1 - 1/gm3), and a
* mismatch would make it negative.

xm24  PB    PB    VDD  VDD  sg13_lv_pmos w=40u  l=2u   ng=4
xm15  G     PB    VDD  VDD  sg13_lv_pmos w=160u l=2u   ng=16

* ------------------------------------------------------------------------------
* Differencing mirror
* ------------------------------------------------------------------------------
* M16 holds D1 at VBC + VSG16 and closes the loop onto P.

xm12  D1    P     VDD  VDD  sg13_lv_pmos w=80u  l=2u   ng=8
xm13  Z     P     VDD  VDD  sg13_lv_pmos w=80u  l=2u   ng=8
xm16  P     VBC   D1   VDD  sg13_lv_pmos w=120u l=0.5u ng=12

* ------------------------------------------------------------------------------
* Replica of the output stage
* ------------------------------------------------------------------------------
* M19 runs at the current density of M14, so R sits at the level of Z, and
* M20 matches M16, so D1 lands on R and VSD12 equals VSD13.

xm19  R     R     VDD  VDD  sg13_lv_pmos w=60u  l=0.2u ng=6
xm20  VBC   VBC   R    VDD  sg13_lv_pmos w=120u l=0.5u ng=12

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------

xm14  OUT   Z     VDD  VDD  sg13_lv_pmos w=600u l=0.2u ng=60
xcc   Z     OUT   cap_cmim  w=8u l=8u

.ends otra
