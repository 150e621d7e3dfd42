* otra: schematic case for the headroom tests
* ==============================================================================
* headroom_otra.spice  OTRA schematic of revision B with two dummies
* ==============================================================================
* A frozen copy of design/otra/otra.spice, so that the tests do not follow
* the sizes. The row end dummies xd_sinks_right and xd_mirror_left are off
* and have no margin.

.subckt otra INP INN OUT VREF IBIAS VDD VSS

* ------------------------------------------------------------------------------
* Bias mirror
* ------------------------------------------------------------------------------
* M8 takes the bias current from IBIAS and sets the gate of every NMOS sink.
* The output conductance of the sinks matters, because they sit at different
* drain voltages and their difference is offset.

xm8   IBIAS IBIAS VSS  VSS  sg13_lv_nmos w=40u  l=5u   ng=4
xm9   VREF  IBIAS VSS  VSS  sg13_lv_nmos w=40u  l=5u   ng=4
xm10  INP   IBIAS VSS  VSS  sg13_lv_nmos w=40u  l=5u   ng=4
xm11  INN   IBIAS VSS  VSS  sg13_lv_nmos w=40u  l=5u   ng=4
xm17  P2    IBIAS VSS  VSS  sg13_lv_nmos w=10u  l=5u   ng=1
xm18  X     IBIAS VSS  VSS  sg13_lv_nmos w=10u  l=5u   ng=1
xm29  X     IBIAS VSS  VSS  sg13_lv_nmos w=10u  l=5u   ng=1
xm21  VBC   IBIAS VSS  VSS  sg13_lv_nmos w=20u  l=5u   ng=2
xm23  PB    IBIAS VSS  VSS  sg13_lv_nmos w=10u  l=5u   ng=1
xm22  OUT   IBIAS VSS  VSS  sg13_lv_nmos w=120u l=5u   ng=12

* ------------------------------------------------------------------------------
* Cascode of the sinks at Z
* ------------------------------------------------------------------------------
* M30 holds X for the sinks M18 and M29. Its gate VNC comes from M32, a
* replica of M30 at its current density, on M33, unit sinks in series whose
* gates are VNC too, so that VNC - X tracks VGS30 over the corners. M31
* feeds the replica from PB. M33 runs below saturation by design.

xm31  VNC   PB    VDD  VDD  sg13_lv_pmos w=100u l=2u   ng=10
xm32  VNC   VNC   XR   VSS  sg13_lv_nmos w=10u  l=1u   ng=1
xm33_1 XR_1  VNC   VSS  VSS  sg13_lv_nmos w=10u  l=4u   ng=1
xm33_2 XR_2  VNC   XR_1 VSS  sg13_lv_nmos w=10u  l=4u   ng=1
xm33_3 XR_3  VNC   XR_2 VSS  sg13_lv_nmos w=10u  l=4u   ng=1
xm33_4 XR_4  VNC   XR_3 VSS  sg13_lv_nmos w=10u  l=4u   ng=1
xm33_5 XR    VNC   XR_4 VSS  sg13_lv_nmos w=10u  l=4u   ng=1
xm30  Z     VNC   X    VSS  sg13_lv_nmos w=20u  l=1u   ng=2

* ------------------------------------------------------------------------------
* Input devices
* ------------------------------------------------------------------------------

xm3   G     G     VREF VSS  sg13_lv_nmos w=230u l=2u   ng=23
xm1   D1    G     INP  VSS  sg13_lv_nmos w=230u l=2u   ng=23
xm2   F     G     INN  VSS  sg13_lv_nmos w=230u l=2u   ng=23

* ------------------------------------------------------------------------------
* Feed of M3
* ------------------------------------------------------------------------------
* M15 is fed from its own bias diode and not from P. A copy of the M12
* current would cancel the resistance into INP (1/gm1 - 1/gm3), and a
* mismatch would make it negative.

xm24  PB    PB    VDD  VDD  sg13_lv_pmos w=100u l=2u   ng=10
xm15  G     PB    VDD  VDD  sg13_lv_pmos w=350u l=2u   ng=35

* ------------------------------------------------------------------------------
* Differencing mirror and fold
* ------------------------------------------------------------------------------
* M16 holds D1 at VBC + VSG16. Its drain P2 sits one RS drop below P, so M16
* keeps its VDSsat. M25 sends its current through RS, and M17 takes it with
* the current of M16. M2 and M13 drain into F, which M26 and M28 feed from
* PB, and M27 at the current density and gate of M16 holds F on D1 and
* passes the surplus of F into Z.

xm12  D1    P     VDD  VDD  sg13_lv_pmos w=390u l=2u   ng=39
xm13  F     P     VDD  VDD  sg13_lv_pmos w=390u l=2u   ng=39
xm16  P2    VBC   D1   VDD  sg13_lv_pmos w=60u  l=0.5u ng=6
xm25  P     PB    VDD  VDD  sg13_lv_pmos w=100u l=4u   ng=10
xm26  F     PB    VDD  VDD  sg13_lv_pmos w=90u  l=4u   ng=9
xm28  F     PB    VDD  VDD  sg13_lv_pmos w=90u  l=2u   ng=9
xm27  Z     VBC   F    VDD  sg13_lv_pmos w=240u l=0.5u ng=24
xrs   P2    P     VSS  rppd      w=1u  l=97u
xcs   P     P2    cap_cmim  w=10u l=10u

* ------------------------------------------------------------------------------
* Level of D1 and F
* ------------------------------------------------------------------------------
* RL holds R one drop of the M21 current below VDD, and M20 at the current
* density of M16 sets VBC one VSG below R, so VSD12 and VSD13 are about that
* drop.

xrl   VDD   R     VSS  rppd      w=1u  l=42u
xm20  VBC   VBC   R    VDD  sg13_lv_pmos w=240u l=0.5u ng=24

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------

xm14  OUT   Z     VDD  VDD  sg13_lv_pmos w=40u  l=0.5u ng=4
xcc   Z     OUT   cap_cmim  w=16u l=16u

* ------------------------------------------------------------------------------
* Dummies
* ------------------------------------------------------------------------------

xd_sinks_right  OUT VSS VSS VSS sg13_lv_nmos w=10u l=5u ng=1
xd_mirror_left  F   VDD VDD VDD sg13_lv_pmos w=10u l=2u ng=1

.ends otra
