* otra: the case schematic renumbered, M1 in 23 fingers (headroom case)
.subckt otra INP INN OUT VREF IBIAS VDD VSS
X0 P2 VBC D1 VDD sg13_lv_pmos w=60u l=0.5u ng=6
X1 F P VDD VDD sg13_lv_pmos w=390u l=2u ng=39
X2 INN IBIAS VSS VSS sg13_lv_nmos w=40u l=5u ng=4
X3 F VDD VDD VDD sg13_lv_pmos w=10u l=2u ng=1
X4 INP G D1 VSS sg13_lv_nmos w=10u l=2u
X5 X IBIAS VSS VSS sg13_lv_nmos w=10u l=5u ng=1
X6 P P2 cap_cmim w=10u l=10u
X7 X IBIAS VSS VSS sg13_lv_nmos w=10u l=5u ng=1
X8 OUT IBIAS VSS VSS sg13_lv_nmos w=120u l=5u ng=12
X9 D1 G INP VSS sg13_lv_nmos w=10u l=2u
X10 D1 G INP VSS sg13_lv_nmos w=10u l=2u
X11 G PB VDD VDD sg13_lv_pmos w=350u l=2u ng=35
X12 D1 G INP VSS sg13_lv_nmos w=10u l=2u
X13 VNC PB VDD VDD sg13_lv_pmos w=100u l=2u ng=10
X14 D1 G INP VSS sg13_lv_nmos w=10u l=2u
X15 VDD R VSS rppd w=1u l=42u
X16 D1 G INP VSS sg13_lv_nmos w=10u l=2u
X17 XR_4 VNC XR_3 VSS sg13_lv_nmos w=10u l=4u ng=1
X18 D1 G INP VSS sg13_lv_nmos w=10u l=2u
X19 VBC VBC R VDD sg13_lv_pmos w=240u l=0.5u ng=24
X20 XR_2 VNC XR_1 VSS sg13_lv_nmos w=10u l=4u ng=1
X21 D1 G INP VSS sg13_lv_nmos w=10u l=2u
X22 IBIAS IBIAS VSS VSS sg13_lv_nmos w=40u l=5u ng=4
X23 INP G D1 VSS sg13_lv_nmos w=10u l=2u
X24 INP G D1 VSS sg13_lv_nmos w=10u l=2u
X25 INP IBIAS VSS VSS sg13_lv_nmos w=40u l=5u ng=4
X26 PB PB VDD VDD sg13_lv_pmos w=100u l=2u ng=10
X27 D1 G INP VSS sg13_lv_nmos w=10u l=2u
X28 Z OUT cap_cmim w=16u l=16u
X29 OUT Z VDD VDD sg13_lv_pmos w=40u l=0.5u ng=4
X30 P2 IBIAS VSS VSS sg13_lv_nmos w=10u l=5u ng=1
X31 INP G D1 VSS sg13_lv_nmos w=10u l=2u
X32 INP G D1 VSS sg13_lv_nmos w=10u l=2u
X33 VREF IBIAS VSS VSS sg13_lv_nmos w=40u l=5u ng=4
X34 INP G D1 VSS sg13_lv_nmos w=10u l=2u
X35 P PB VDD VDD sg13_lv_pmos w=100u l=4u ng=10
X36 INP G D1 VSS sg13_lv_nmos w=10u l=2u
X37 F G INN VSS sg13_lv_nmos w=230u l=2u ng=23
X38 D1 G INP VSS sg13_lv_nmos w=10u l=2u
X39 VNC VNC XR VSS sg13_lv_nmos w=10u l=1u ng=1
X40 Z VNC X VSS sg13_lv_nmos w=20u l=1u ng=2
X41 D1 G INP VSS sg13_lv_nmos w=10u l=2u
X42 D1 G INP VSS sg13_lv_nmos w=10u l=2u
X43 G G VREF VSS sg13_lv_nmos w=230u l=2u ng=23
X44 P2 P VSS rppd w=1u l=97u
X45 F PB VDD VDD sg13_lv_pmos w=90u l=2u ng=9
X46 D1 G INP VSS sg13_lv_nmos w=10u l=2u
X47 XR VNC XR_4 VSS sg13_lv_nmos w=10u l=4u ng=1
X48 D1 P VDD VDD sg13_lv_pmos w=390u l=2u ng=39
X49 XR_3 VNC XR_2 VSS sg13_lv_nmos w=10u l=4u ng=1
X50 INP G D1 VSS sg13_lv_nmos w=10u l=2u
X51 Z VBC F VDD sg13_lv_pmos w=240u l=0.5u ng=24
X52 VBC IBIAS VSS VSS sg13_lv_nmos w=20u l=5u ng=2
X53 INP G D1 VSS sg13_lv_nmos w=10u l=2u
X54 INP G D1 VSS sg13_lv_nmos w=10u l=2u
X55 XR_1 VNC VSS VSS sg13_lv_nmos w=10u l=4u ng=1
X56 OUT VSS VSS VSS sg13_lv_nmos w=10u l=5u ng=1
X57 F PB VDD VDD sg13_lv_pmos w=90u l=4u ng=9
X58 INP G D1 VSS sg13_lv_nmos w=10u l=2u
X59 PB IBIAS VSS VSS sg13_lv_nmos w=10u l=5u ng=1
.ends otra
