* otra: modified CMOS OTRA for one 1.2 V supply
* ==============================================================================
* otra.spice           OTRA schematic from the sizes
* ==============================================================================
* Written by cosine-gain netlist from otra.sizes.
* It is not edited by hand.
* Every finger is 10 um wide or less, because the PSP model is wrong for a
* single wide finger.

.subckt otra INP INN OUT VREF IBIAS VDD VSS

* ------------------------------------------------------------------------------
* Bias mirror
* ------------------------------------------------------------------------------
* M8 takes the bias current from IBIAS and sets the gate of every NMOS sink.
* The output conductance of the sinks matters, because M17 and M18 sit at
* different drain voltages and their difference is offset.

xm8   IBIAS IBIAS VSS  VSS  sg13_lv_nmos w=40u   l=5u   ng=4
xm9   VREF  IBIAS VSS  VSS  sg13_lv_nmos w=40u   l=5u   ng=4
xm10  INP   IBIAS VSS  VSS  sg13_lv_nmos w=40u   l=5u   ng=4
xm11  INN   IBIAS VSS  VSS  sg13_lv_nmos w=40u   l=5u   ng=4
xm17  P2    IBIAS VSS  VSS  sg13_lv_nmos w=10u   l=5u   ng=1
xm18  Z     IBIAS VSS  VSS  sg13_lv_nmos w=10u   l=5u   ng=1
xm21  VBC   IBIAS VSS  VSS  sg13_lv_nmos w=10u   l=5u   ng=1
xm23  PB    IBIAS VSS  VSS  sg13_lv_nmos w=10u   l=5u   ng=1
xm22  OUT   IBIAS VSS  VSS  sg13_lv_nmos w=80u   l=5u   ng=8

* ------------------------------------------------------------------------------
* Input devices
* ------------------------------------------------------------------------------

xm3   G     G     VREF VSS  sg13_lv_nmos w=230u  l=2u   ng=23
xm1   D1    G     INP  VSS  sg13_lv_nmos w=230u  l=2u   ng=23
xm2   Z     G     INN  VSS  sg13_lv_nmos w=230u  l=2u   ng=23

* ------------------------------------------------------------------------------
* Feed of M3
* ------------------------------------------------------------------------------
* M15 is fed from its own bias diode and not from P. A copy of the M12
* current would cancel the resistance into INP (1/gm1 - 1/gm3), and a
* mismatch would make it negative.

xm24  PB    PB    VDD  VDD  sg13_lv_pmos w=100u  l=2u   ng=10
xm15  G     PB    VDD  VDD  sg13_lv_pmos w=400u  l=2u   ng=40

* ------------------------------------------------------------------------------
* Differencing mirror
* ------------------------------------------------------------------------------
* M16 holds D1 at VBC + VSG16. Its drain P2 sits one RS drop below P, so M16
* keeps its VDSsat. M25 sends its current through RS, and M17 takes it with
* the current of M16. M26 and M18 load Z with the same pair, so the two
* sides of the mirror carry equal extra currents.

xm12  D1    P     VDD  VDD  sg13_lv_pmos w=390u  l=2u   ng=39
xm13  Z     P     VDD  VDD  sg13_lv_pmos w=390u  l=2u   ng=39
xm16  P2    VBC   D1   VDD  sg13_lv_pmos w=60u   l=0.5u ng=6
xm25  P     PB    VDD  VDD  sg13_lv_pmos w=100u  l=4u   ng=10
xm26  Z     PB    VDD  VDD  sg13_lv_pmos w=100u  l=4u   ng=10
xrs   P2    P     VSS  rppd      w=1u   l=93u
xcs   P     P2    cap_cmim  w=10u  l=10u

* ------------------------------------------------------------------------------
* Replica of the output stage
* ------------------------------------------------------------------------------
* M19 runs at the current density of M14, so R sits at the level of Z, and
* M20 matches M16, so D1 lands on R and VSD12 equals VSD13.

xm19  R     R     VDD  VDD  sg13_lv_pmos w=130u  l=0.3u ng=13
xm20  VBC   VBC   R    VDD  sg13_lv_pmos w=120u  l=0.5u ng=12

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------

xm14  OUT   Z     VDD  VDD  sg13_lv_pmos w=1000u l=0.3u ng=100
xcc   Z     OUT   cap_cmim  w=2.1u l=2.1u

.ends otra
