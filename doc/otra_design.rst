=====================================
OTRA for a single 1.2 V supply
=====================================

1. Description
==============

This datasheet describes revision A, whose M2 drains into Z, with the
figures of the commits that it names. The committed design is revision B
(architecture, Sections 2.2 to 2.4), sized as given in "Sizing of the
OTRA", Sections 3 to 6. Its own datasheet is not written yet.

The OTRA is an operational transresistance amplifier for one 1.2 V supply
(1.14 V to 1.26 V) on IHP SG13G2. Both inputs are low-impedance current inputs
held at VREF = VDD/2, and the output follows
V(OUT) = VREF + Rm (I+ - I-). In an inverting amplifier with Rf from OUT to
INN and R1 from the source to INN, the gain is set by Rf/R1. The bandwidth
is set by Cp, Rf and the input resistance Rin, and falls by the factor
(Rf + 11 Rin) / (Rf + 2 Rin) from gain 1 to gain 10. With Rin of 0.97 to
1.38 kohm that factor is 1.43 to 1.57 (Section 6), where a voltage amplifier
of fixed gain-bandwidth product would lose a factor of 5.5.

The circuit follows the modified OTRA of "A Modified CMOS Realization of the
Operational Transresistance Amplifier (OTRA)", Section 3. A differential
current conveyor of the NMOS input devices M1 to M3, the NMOS mirror M8 to M11
and the PMOS differencing mirror M12 and M13 is followed by the PMOS
common-source stage M14. The reference design runs from +-1.5 V. At 1.2 V the
node Z between the mirror and M14 has a window of about 0.16 V, while the VSG
of M14 moves by 0.2 V over the corners. The mirror is therefore a
level-shifted loop whose input drain is set by a replica of the output stage,
and the PMOS mirror is not diode-connected.

The block holds no ideal element. It is built from sg13_lv_nmos,
sg13_lv_pmos, one rppd resistor and two cap_cmim capacitors. Every device is
sized by ``cosine-gain size otra`` from the design intent and the device
tables, and the schematic ``design/otra/otra.spice`` is written from those
sizes by ``cosine-gain netlist otra``. The sizing rules are given in "Sizing
of the OTRA". Section 4 gives the calculation behind the sizes, and Section 7
the hand design that the sizer took over.

2. Pins
=======

The testbench supplies VREF and the bias current, which stand in for the
chip's reference buffer and bias generator.

=====  ==============  ===================================================
Pin    Direction       Function
=====  ==============  ===================================================
INP    current input   non-inverting input, virtual ground at VREF
INN    current input   inverting input, virtual ground at VREF
OUT    output          V(OUT) = VREF + Rm (I+ - I-)
VREF   reference       VDD/2, carries only mismatch and bias error current
IBIAS  bias            IB = 40 uA sourced into the pin
VDD    supply          1.14 V to 1.26 V
VSS    supply          ground and substrate
=====  ==============  ===================================================

3. Circuit
==========

3.1 Signal path
---------------

M3 is diode-connected with its source on VREF, so the common gate G settles
one VGS above VREF, and M1 and M2 copy that VGS onto INP and INN. The sinks
M10 and M11 pull IB from INP and INN, so M1 and M2 each carry IB plus the
input current. M12 takes the drain current of M1 and M13 copies it into Z,
where M2 draws its own current, so the difference I- minus I+ flows into Z.
M14 drives OUT from Z and M22 is its current-source load. Cc (cap_cmim) runs
from OUT to Z.

3.2 Level-shifted mirror
------------------------

A diode-connected M12 would hold the drain of M1 (D1) at VDD - VSG12. With
the present M12 that is 0.676 V at ss_cold_low (node P in Section 4.2),
106 mV above VREF and about the VDSsat of M1, so M1 would lose its margin at
the cold corners. Instead, the common-gate device M16 holds D1 at
VBC + VSG16 and passes the surplus current of M12 into P2, one RS drop below
the mirror gate P. The loop D1, M16, P2, RS, P, M12 settles where M12
carries the current of M1 plus the 5 uA of M16.

VBC comes from a replica of the output stage. M19 runs at the current
density of M14, so its drain R sits at the level of Z (VDD - VSG14), and M20
matches M16, so D1 lands on R. M12 and M13 therefore see equal VSD at every
corner. RS (rppd, 93 um by 1 um) carries the 5.6 to 5.9 uA of M25 and holds
P2 0.12 to 0.15 V below P in the op run of Section 5, which keeps M16
saturated when VSG12 is close to VSG14.

M16 and M25 add 5 uA each to the current that M17 sinks from P2. M18 and M26
put the same pair of currents on Z, so both sides of the mirror carry equal
extra currents and the difference at Z stays I- minus I+.

3.3 Feed of M3
--------------

M15 feeds M3 with four times the current of the diode M24 (43.8 uA at tt in
the op run of Section 5), and M23 biases M24 from the IB mirror. M15 is not
driven from P. A copy of the M12 current would cancel the resistance into INP
(1/gm1 - 1/gm3), and a mismatch between M1 and M3 would make it negative. An
uncommitted trial on the hand design with M15 on P read 73 ohm into INP at
1 MHz and tt.

4. Sizing calculation
=====================

The device points below (drain current, gm/ID, VDS - VDSsat and node
voltages) were read from the PSP operating point of the op testbench, which
prints them for every device, in the run of Section 6 at commit e9ff1e2. The
drain currents, gm/ID and node voltages are those of the copy of the
amplifier at rest, and the margins those of the three copies that hold OUT
at VREF - 0.2 V, at VREF and at VREF + 0.2 V. The sizer makes the same
calculation from the device tables at all seven corners without a simulation
("Sizing of the OTRA", Sections 3 and 4). The steps that led to the present
sizes are listed in Section 7.

4.1 Input resistance and bias current
-------------------------------------

The closed-loop bandwidth falls as 1/(Rf + Rin (1 + Rf/R1)), so the ratio of
the bandwidths at gain 1 and gain 10 is (20k + 11 Rin) / (20k + 2 Rin). The
row bw_ratio <= 2 needs Rin < 2.86 kohm, and Rin near 1.5 kohm keeps the
ratio near 1.6. Into INP, Rin is close to 1/(gm1 + gmb1). M1 to M3 are placed
in weak inversion, where gm/ID is 20.0 to 20.4 at 85 C and 27.8 to 28.1 at
-20 C, so IB = 40 uA gives gm1 of 0.84 to 0.87 mS at the hot corners, and
rin_inp is 0.73 to 1.02 kohm over the corners. At tt, gm1 = 24.0 x 42.4 uA =
1.02 mS, so 1/gm1 is 0.98 kohm against the measured rin_inp of 853 ohm. The
resistance into INN is higher, 0.97 to 1.38 kohm, because the drain of M2 is
the high-impedance node Z.

The ratio follows the measured input resistance of INN at 1 MHz. At tt,
rin_inn = 1137 ohm gives (20k + 11 x 1137) / (20k + 2 x 1137) = 1.46 against
1.49 measured, and at sf_hot_low 1377 ohm gives 1.54 against 1.57. The
relation reads 1.5 to 2.4 % below the measured ratio at every corner.

M1 to M3 are 230 um by 2 um in 23 fingers, the width at which the input
group reaches its gm/ID of 24.5 at tt in the tables. The long channel keeps
the VGS of M3 close to that of M2 when their VDS differ, and the area of
460 um2 keeps their VT mismatch at 0.25 mV (sigma of the pair).

4.2 Headroom
------------

Every saturated transistor must keep VDS - VDSsat >= 50 mV at every corner.
The floor is held with OUT at VREF - 0.2 V, at VREF and at VREF + 0.2 V, the
ends and the centre of the 0.4 Vpp swing of the thd testbench, and the
headroom row takes the least margin of the three levels. Most binding
constraints are on Z = VDD - VSG14. Z falls as OUT rises, because M14 then
carries more current into the load and Rf. The constraints are listed below.

* M2 needs Z - V(INN) >= VDSsat2 + 50 mV, which binds at ss_cold_low with
  OUT at VREF + 0.2 V, where VREF is 0.57 V and VSG14 is largest. M2 keeps
  50.9 mV there, the least margin of the design.
* M13 and M26, whose drains sit on Z, need VDD - Z = VSG14 >= VDSsat + 50 mV,
  which binds at the hot corners with OUT at VREF - 0.2 V, where VSG14 is
  smallest. M13 keeps 57.8 mV at ff_hot_high and 57.5 mV at ff_hot_low, and
  M26 keeps 59.2 mV and 59.0 mV.
* M16 needs VSG12 - VSG14 + V(RS) >= VDSsat16 + 50 mV. Its margin does not
  move with OUT, and it is the least at tt (95.1 mV) and at ss_cold_high
  (84.9 mV).

The diode M3 does not depend on OUT either. It sets the least margin at
ff_hot_low (56.5 mV), where its VDS (equal to its VGS) is only 0.20 V.

M14 is therefore wide and in deep weak inversion (1000 um by 0.3 um, 100
fingers, gm/ID 23.2 to 33.3). Its load M22 is set to 80 uA rather than 100 uA,
which lowers VSG14 without adding gate capacitance. M14 carries 84.5 to
88.0 uA in the copy at rest, the current above 80 uA coming mostly from the
output conductance of M22. The sizer passes over every width of M14 whose Cp
leaves bw_gain10 or bw_ratio outside their margins even with the smallest Cc.
Of the remaining widths it takes the finger count with the largest least
margin over the seven corners and the three output levels. M12 and M13 are
390 um by 2 um and run at a gm/ID of 16.3 at 85 C to 21.1 at -20 C. The mirror
is sized at a gm/ID of 19 and the feed and shift groups at 20 at tt, which
keeps the VDSsat of M13 and M26 on Z low. M1 to M3 are wide for a low VDSsat
at -20 C. The shift V(RS) relieves M16 from the M12 and M14 trade, and RS is
sized to keep 80 mV on M16 at every corner in the prediction. The op testbench
reads 79.9 to 109.2 mV on M16.

The node voltages of the copy at rest are given in the following table.

=============  =======  =======  =======  =======  =======  =======  =======
Node (V)       tt       ss_cl    ff_hh    ff_hl    ss_ch    sf_hl    fs_cl
=============  =======  =======  =======  =======  =======  =======  =======
G              0.873    0.906    0.832    0.765    0.972    0.820    0.850
D1             0.872    0.732    1.032    0.912    0.851    0.888    0.754
Z              0.871    0.727    1.034    0.914    0.847    0.890    0.750
R              0.872    0.730    1.033    0.914    0.849    0.890    0.753
P              0.805    0.676    0.949    0.830    0.795    0.806    0.699
P2             0.667    0.529    0.821    0.676    0.672    0.668    0.562
=============  =======  =======  =======  =======  =======  =======  =======

The corner names are shortened: ss_cl is ss_cold_low, ff_hh is ff_hot_high,
ff_hl is ff_hot_low, ss_ch is ss_cold_high, sf_hl is sf_hot_low and fs_cl is
fs_cold_low. Z swings by 0.31 V over the corners and D1 follows it within
5 mV.

4.3 Transresistance and bandwidth
---------------------------------

The DC transresistance is Rz A14, with A14 = gm14 (10 kohm || ro14 || ro22).
Rz is the parallel resistance of every device on Z, which is ro13, ro18, ro26
and the common-gate M2 over M11. The cascode of M2 adds little. The sizer's
prediction at commit e9ff1e2 gives Rz = 155 kohm and A14 = 18.1 at tt, so
Rz A14 = 2.80 Mohm against the measured Ro of 2.78 Mohm (128.9 dBohm). Over
the corners it gives Rz of 119 to 159 kohm and A14 of 15.5 to 20.9. The
relation Rm = 1/(2 lambda IB) of "Operational Transresistance Amplifier Using
CMOS Technology", equation 2, assumes simple mirrors on both sides of Z and
does not describe this circuit. The sizer prints it beside its prediction,
where it reads 21 to 28 kohm.

Cp is measured as 1/(2 pi fo Ro) from the DC transresistance and its -3 dB
frequency, and is 0.47 to 0.52 pF over the corners. Cc is 2.1 um by 2.1 um
of cap_cmim. With Ca = 1.5 fF/um2 and Cf = 0.04 fF/um at tt, the relation
C = Ca W L + Cf 2 (W + L) gives 6.95 fF. Cp is set by the gate-drain
capacitance of M14 (Cgd14, mostly overlap, 0.36 pF at tt in the prediction)
and by the capacitance at Z divided by A14. Cc sets 1.35 to 1.71 % of Cp over
the corners (the cc_share column of the prediction), against 15.2 to 18.5 %
for the 7 um by 7 um Cc of commit 5eff0bd. Cc takes what the bandwidth
margin leaves of Cp, and the wider M14, sized for the headroom at both ends
of the swing, takes most of that margin. The sizings that were tried for a
larger share are listed in "Sizing of the OTRA", Section 8.4. On a copy of
the schematic without Cc, run with ``make study-cc`` at commit e9ff1e2, the
dc testbench read a Cp 6.4 to 8.2 fF lower than with Cc.

The sizer predicts the bandwidths from the two-pole closed loop, a node model
of INN, Z and OUT that it solves over the frequency sweeps of the
testbenches. The single-pole estimate 1/(2 pi Cp (Rf + Rin (1 + Rf/R1))) was
1.5 times below the measured bandwidth on the hand design at commit 8dacdda
and is not used. The prediction at tt is compared with the measurement
below, as ``cosine-gain compare otra`` printed it at commit e9ff1e2. The
comparison holds each ratio within a factor of sqrt(2).

=========  ==========  ==========  ======
Figure     Predicted   Measured    Ratio
=========  ==========  ==========  ======
Ro         2.782 Mohm  2.780 Mohm  1.001
Cp         491 fF      497 fF      0.988
fo         116.6 kHz   115.4 kHz   1.011
bw_gain1   20.21 MHz   20.69 MHz   0.976
bw_gain10  13.34 MHz   13.89 MHz   0.961
rin_inp    861 ohm     853 ohm     1.010
rin_inn    1145 ohm    1137 ohm    1.007
vos_sys    1.418 mV    1.448 mV    0.980
vos_worst  2.604 mV    2.381 mV    1.094
top_error  -1.490 dB   -1.488 dB   1.001
=========  ==========  ==========  ======

The measured vos_sys is V(INN) - VREF of the offset testbench without
mismatch, and the measured vos_worst adds 3 sigma of its 30 mismatch samples
to the magnitude of vos_sys. top_error is held against the gain error with
OUT centred. The bandwidths are predicted 2 to 4 % low, and vos_worst is
9 % high because the predicted sigma of V(INN) - VREF (0.40 mV) is above the
0.31 mV of the samples. The other figures are within 2 %.

4.4 Offset
----------

The offset row holds the mean plus and minus 3 sigma of ioffset within
+-2.5 uA. The random part comes from the pairs below. The pair coefficients
are those that the characterisation measured, 5.37 mV um for NMOS and
3.10 mV um for PMOS ("Characterisation of the lv devices", Section 5). The gm
values are from the op run of Section 5 at tt.

===========  ========  =========  =======  ==========
Pair         WL (um2)  sigma VT   gm       sigma I
===========  ========  =========  =======  ==========
M10, M11     200       0.38 mV    0.44 mS  0.167 uA
M12, M13     780       0.11 mV    0.88 mS  0.098 uA
M17, M18     50        0.76 mV    0.11 mS  0.086 uA
M25, M26     400       0.16 mV    0.11 mS  0.017 uA
M1, M2       460       0.25 mV    1/Rf     0.013 uA
===========  ========  =========  =======  ==========

For M1 and M2 the mismatch moves V(INN), and the current is sigma VT / Rf.
The sum in quadrature is 0.21 uA, and the Monte Carlo of Section 6 gives a
sigma of 0.215 to 0.286 uA. The sizer's own estimate, which adds the
current-factor terms and takes gm at each corner, is 0.18 to 0.25 uA. The
systematic part is the ioffset of the op testbench, 0.17 to 0.86 uA. It comes
from the output conductance of the kit's devices, because M17 and M18 sit at
P2 and Z, and from V(INN) - VREF, which follows the VDS of M3 (equal to its
VGS) against that of M2. Even at L = 5 um the NMOS bias unit has a gds/ID
near 0.19 /V at a gm/ID of 10 ("Characterisation of the lv devices",
Section 3). The bias unit is 10 um by 5 um, and the pair currents of M16 and
M25 are 5 uA, to keep this part below 1 uA.

The offset testbench also prints the input offset voltage V(INN) - VREF. Its
systematic part is -5.4 to +10.1 mV over the corners in the op testbench and
follows Z - G, the amount by which the VDS of M2 exceeds that of M3. Its
sigma in the 30 mismatch samples is 0.31 to 0.32 mV at every corner. The own
row vos is missed at every corner and is out of reach of the sizings tried in
"Sizing of the OTRA", Section 8.5.

4.5 Supply current
------------------

The branches at tt in the op run of Section 5 are given below.

==========================  ========
Branch                      Current
==========================  ========
IB into IBIAS (M8)          40.0 uA
M12 (M1 and M16)            47.4 uA
M13                         47.4 uA
M15 (feed of M3)            43.8 uA
M24 (bias diode)            11.0 uA
M25, M26                    11.5 uA
M19 (replica)               10.3 uA
M14                         86.2 uA
Total                       297.6 uA
==========================  ========

The dc testbench reads 297.5 uA at tt, within 0.1 uA of the sum, and
303.1 uA at most.

5. Devices
==========

Every transistor is listed below with its drain current and gm/ID at tt,
read from the copy at rest in the op testbench in the run of Section 6. The
sizes are those of ``design/otra/otra.sizes`` at commit e9ff1e2. Finger
width is W divided by the number of fingers and is 10 um or less.

======  ====  ===========  ============  =======  ========  =======  ==========================
Device  Type  W (um)       L (um)        Fingers  ID (uA)   gm/ID    Role
======  ====  ===========  ============  =======  ========  =======  ==========================
M1      n     230          2             23       42.4      24.0     input, INP
M2      n     230          2             23       42.0      24.0     input, INN
M3      n     230          2             23       43.8      23.8     diode, sets G
M8      n     40           5             4        40.0      10.6     bias diode
M9      n     40           5             4        42.4      10.4     sink from VREF
M10     n     40           5             4        42.4      10.4     sink from INP
M11     n     40           5             4        42.4      10.4     sink from INN
M12     p     390          2             39       47.4      18.6     mirror input
M13     p     390          2             39       47.4      18.6     mirror output
M14     p     1000         0.3           100      86.2      27.8     output stage
M15     p     400          2             40       43.8      19.2     feed of M3
M16     p     60           0.5           6        5.0       26.8     mirror loop
M17     n     10           5             1        10.7      10.3     sink at P2
M18     n     10           5             1        11.1      10.2     sink at Z
M19     p     130          0.3           13       10.3      27.6     replica of M14
M20     p     120          0.5           12       10.3      27.1     replica of M16
M21     n     10           5             1        10.3      10.5     sink at VBC
M22     n     80           5             8        84.9      10.4     output load
M23     n     10           5             1        11.0      10.2     sink at PB
M24     p     100          2             10       11.0      19.2     bias diode of M15
M25     p     100          4             10       5.8       18.9     current into RS
M26     p     100          4             10       5.7       18.9     matching current into Z
======  ====  ===========  ============  =======  ========  =======  ==========================

The passives are RS (rppd, w = 1 um, l = 93 um, about 24 kohm at tt from its
drop and the M25 current), Cs (cap_cmim, 10 um by 10 um, across RS) and Cc
(cap_cmim, 2.1 um by 2.1 um, 6.95 fF at tt).

VDS - VDSsat of every transistor at every corner with OUT held at VREF, the
least margin at each of the three output levels, the mirror check
VSD12 - VSD13, V(INN) - VREF and the systematic ioffset are given in the
following table, from the op run of Section 6. The last three lines are
those of the copy at rest. A diode-connected device is listed too, because
PSP reports a VDSsat for it.

========================  =======  =======  =======  =======  =======  =======  =======
Quantity                  tt       ss_cl    ff_hh    ff_hl    ss_ch    sf_hl    fs_cl
========================  =======  =======  =======  =======  =======  =======  =======
M1 (mV)                   154      67       255      197      124      177      86
M2 (mV)                   154      62       259      200      121      179      82
M3 (mV)                   156      237      63       56       243      112      180
M8 (mV)                   162      231      84       84       231      133      181
M9 (mV)                   416      411      414      354      471      351      412
M10 (mV)                  417      405      423      361      467      356      410
M11 (mV)                  418      405      424      362      467      356      410
M12 (mV)                  203      300      84       84       300      107      277
M13 (mV)                  203      304      80       80       304      105      281
M14 (mV)                  489      476      497      437      536      438      475
M15 (mV)                  204      127      285      232      181      177      183
M16 (mV)                  95       109      80       105      85       90       98
M17 (mV)                  483      370      605      460      513      450      404
M18 (mV)                  688      568      819      699      688      672      593
M19 (mV)                  217      316      94       93       317      119      293
M20 (mV)                  283      387      154      153      388      181      361
M21 (mV)                  295      91       532      414      208      360      140
M22 (mV)                  416      411      414      354      471      351      412
M23 (mV)                  626      522      739      620      641      594      546
M24 (mV)                  267      352      162      161      353      185      329
M25 (mV)                  271      356      168      167      357      191      334
M26 (mV)                  204      305      81       81       305      106      282
least, VREF - 0.2 V (mV)  95.1     66.6     57.8     56.5     84.9     82.1     85.8
least, VREF (mV)          95.1     62.4     62.9     56.5     84.9     89.9     82.4
least, VREF + 0.2 V (mV)  95.1     50.9     62.9     56.5     84.9     89.9     71.0
VSD12-13 (mV)             -1.0     -4.3     +2.3     +2.2     -3.6     +1.1     -3.6
INN-VREF (mV)             +1.4     -5.4     +10.1    +7.9     -3.2     +4.7     -2.4
ioffset (uA)              +0.46    +0.17    +0.86    +0.82    +0.20    +0.62    +0.30
========================  =======  =======  =======  =======  =======  =======  =======

6. Electrical characteristics on the schematic
==============================================

The figures below were measured on the schematic at commit e9ff1e2, with
``signoff sim signoff/otra.toml BENCH --schematic`` for each of op, dc, ac,
offset, thd, rin, topgain and thdc over the seven corners of the
specification. The offset testbench ran with 30 mismatch samples at every
corner. The op tables of Sections 4 and 5 come from the same run. The layout
is not drawn yet, so no figure here is signed off.

==================  =======  =======  =======  =======  =======  =======  =======  ===========  =======
Parameter           tt       ss_cl    ff_hh    ff_hl    ss_ch    sf_hl    fs_cl    Limit        Unit
==================  =======  =======  =======  =======  =======  =======  =======  ===========  =======
rm_db               128.9    130.0    125.4    125.2    130.4    126.5    129.6    >= 100       dBohm
bw_gain1            20.7     21.4     20.0     19.6     21.9     19.8     21.2                  MHz
bw_gain10           13.9     14.8     12.9     12.6     15.3     12.6     14.8     >= 10        MHz
bw_ratio            1.49     1.44     1.56     1.56     1.43     1.57     1.43     0.5 to 2
peaking_gain1       0        0        0        0        0        0        0        <= 3         dB
peaking_gain10      0        0        0        0        0        0        0        <= 3         dB
ioffset, least      -0.04    -0.39    0.42     0.38     -0.38    0.19     -0.28                 uA
ioffset, greatest   0.96     0.75     1.30     1.26     0.78     1.05     0.89                  uA
ioffset sigma       0.251    0.278    0.222    0.220    0.281    0.215    0.286                 uA
vos                 2.46     6.22     11.14    8.96     4.01     5.69     3.23     -2 to 2      mV
idd                 297.5    290.2    303.1    299.3    295.6    295.1    295.5    <= 400       uA
thd_db              -48.1    -45.8    -49.5    -48.1    -47.8    -46.5    -48.0    <= -40       dB
thd_centred         -46.8    -48.7    -43.6    -43.2    -49.4    -43.5    -49.1    <= -40       dB
topgain             -1.34    -2.04    -5.43    -2.37    -1.54    -1.53    -1.46    -0.5 to 0.5  dB
topgain_centred     -1.49    -1.29    -1.80    -1.88    -1.24    -1.90    -1.26    -0.5 to 0.5  dB
rin_1mhz            1137     999      1307     1331     983      1377     969      <= 200       ohm
least VDS - VDSsat  95.1     50.9     57.8     56.5     84.9     82.1     71.0     >= 50        mV
==================  =======  =======  =======  =======  =======  =======  =======  ===========  =======

The offset row holds mean - 3 sigma and mean + 3 sigma of 30 fixed-seed
mismatch samples at each corner within +-2.5 uA. Over the seven corners the
sign-off reads -0.63 uA at least and 1.55 uA at most, the latter at
ff_hot_high. ``signoff sim`` prints the least and greatest of the 30 samples
and their sigma for each corner, and those are the three ioffset lines of the
table. The vos line is the magnitude of the mean of V(INN) - VREF over the
same samples plus 3 sigma. The output of the thd testbench is 0.3992 to
0.3995 Vpp. The closed-loop gain at 1 kHz is 0.979 to 0.987 at gain 1 and
9.50 to 9.64 at gain 10.

The topgain testbench reads the gain error at 1 kHz of an inverting
amplifier with Rf = 64 kohm and R1 = 1 kohm, the top code of the coarse VGA
stage, against Rf/R1 (36.1 dB). One copy of the amplifier runs at its own
operating point, where OUT rests 102.7 mV above VREF at tt and between
266.7 mV below and 560.3 mV above VREF over the corners. The other takes a
DC current into INN that centres OUT on VREF, so its gain error shows the
loop gain alone. The thdc testbench is the thd testbench with OUT centred in
the same way.

The idd of 297.5 uA at tt is within 0.1 uA of the sum of the branch currents
in Section 4.5. The gains at tt, 0.984 and 9.60, sit below Rf/R1 = 1 and 10
by the finite loop gain. The thd_db figure was held to the THD of the ngspice
``fourier`` command on the hand design at commit 8dacdda (-48.42 dB against
0.379 %), and that check was repeated neither at commit 5eff0bd nor at
commit e9ff1e2. The thdc figure has not been held to ``fourier``.

Every binding row and the own row headroom are met at every corner. The
headroom line is the least of the three output levels, and its 50.9 mV at
ss_cold_low is set by M2 with OUT at VREF + 0.2 V. The stretch row rin_1mhz
is missed by a factor of 4.8 to 6.9, and the stretch row area has no figure
until the layout is drawn. A resistance of 200 ohm needs about 5 mS at the
inputs, which this current conveyor cannot reach inside the current budget,
and would need local feedback at the inputs. The stretch rows topgain,
topgain_centred and vos are missed at every corner, and the sizings tried
for them are listed in "Sizing of the OTRA", Section 8.5. The stretch row
thd_centred is met at every corner, with -43.2 dB at ff_hot_low the highest.

7. Design steps
===============

The sizes were reached in the steps below. Steps 1 to 4 are the hand design.
Each was run over the seven corners with the op, dc, ac and thd testbenches,
and steps 1, 3 and 4 with the offset testbench too. The figures of step 1
are from ``signoff sim`` at commit 1b71063. Steps 2 to 4 were run on trial
netlists that were not committed, with the same testbench conditions, and
step 4 ended in the hand design that was measured at commit 8dacdda. Step 5
is the sizer, measured at commit 5eff0bd, and step 6 is its re-sizing,
measured by the run of Section 6.

1. A replica-set mirror with a plain common-gate M16 and M14 at 600 um by
   0.2 um met every binding row but left M2 at 29 mV and M13 at 38 mV,
   because VSG14 moves by 0.2 V over the corners while the window for Z is
   about 0.16 V.
2. An NMOS follower between Z and M14 narrowed the spread of Z, but it put M14
   in moderate inversion with gm/ID near 9. The loop gain at gain 10 fell to
   about 7, and thd_db reached -38.5 dB at sf_hot_low.
3. The shift RS under the mirror gate, fed by the added M25 and bypassed by
   Cs, freed M16 from the M12 and M14 trade, so M12, M13 and M1 to M3 could
   be widened. M14 was widened to 880 um with an 80 uA load to raise Z at the
   cold corners, and Cc was reduced to keep bw_gain10 above
   14 MHz.
4. The added 10 uA of M25 through M17, against the single 10 uA sink M18 at
   Z, first raised the systematic ioffset to 1.4 uA, because the kit's NMOS
   output conductance turns the different drain voltages of P2 and Z into
   current. The bias unit was lengthened to 5 um, M26 was added so that Z
   carries the same pair of currents as P2, the pair currents were halved to
   5 uA, and RS was lengthened from 60 um to 90 um to restore the margin of
   M16.
5. The sizer, ``cosine-gain size otra``, took over from the hand design.
   Given the hand sizes and provisional rppd and cap_cmim values, its table
   model reproduced the margins of M1, M2, M3, M12, M13, M15 and M26 in the
   op testbench of step 4 within 3 mV at all seven corners, and every
   branch current at tt within 0.2 uA. That check was run during
   development and is not committed. The test sizer.op_against_ngspice
   holds the model to the op testbench of the sized design at tt. The sizer then chose M1 to M3, M12, M13, M14, RS and Cc by its
   own rules ("Sizing of the OTRA", Section 3). M1 to M3 went from 260 um to
   230 um and M12 and M13 from 300 um to 270 um, at the gm/ID of their
   groups. M14 went from 880 um to 850 um, the width with the largest least
   margin. RS went from 90 um to 86 um, the length that keeps 80 mV on M16
   at every corner. Cc went from 3 um by 3 um to 7 um by 7 um, the largest
   that keeps the predicted bw_gain10 at 12 MHz or more and bw_ratio at 1.67
   or less at every corner. Against the hand design at commit 8dacdda, Cp
   rose from 0.42 to 0.46 pF to 0.46 to 0.52 pF, bw_gain10 fell from 14.7
   to 17.8 MHz to 12.5 to 15.4 MHz, and rin_1mhz fell from 1078 to 1535 ohm
   to 1041 to 1483 ohm.
6. At commit e9ff1e2 the sizer re-sized the design so that the headroom
   floor holds with OUT at VREF and at VREF +- 0.2 V ("Sizing of the OTRA",
   Section 8). The feed and shift groups went from a gm/ID of 14 to 20 and
   the mirror from 17 to 19. M14 and M19 went from 0.2 um to 0.3 um long,
   M14 to 1000 um wide, and Cc fell to 2.1 um by 2.1 um. The least margin
   over the three levels is 50.9 mV at ss_cold_low (M2, OUT at
   VREF + 0.2 V) in the run of Section 6.

With OUT at rest, step 5 kept 52.1 mV at ss_cold_low (M2), followed by 53.8 mV
at ff_hot_high and 54.6 mV at ff_hot_low (M26). The hand design had 51 mV at
ff_hot_low (M3) at commit 8dacdda. The Z window of Section 4.2 keeps both
designs within a few mV of the 50 mV floor, and the sizer moved the binding
device rather than the margin. The extracted layout will move these margins,
so the headroom row is checked again on the extraction.
