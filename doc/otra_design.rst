=====================================
OTRA for a single 1.2 V supply
=====================================

1. Description
==============

The OTRA is an operational transresistance amplifier for one 1.2 V supply
(1.14 V to 1.26 V) on IHP SG13G2. Both inputs are low-impedance current inputs
held at VREF = VDD/2, and the output follows
V(OUT) = VREF + Rm (I+ - I-). In an inverting amplifier with Rf from OUT to
INN and R1 from the source to INN, the gain is set by Rf/R1. The bandwidth
is set by Cp, Rf and the input resistance Rin, and falls by the factor
(Rf + 11 Rin) / (Rf + 2 Rin) from gain 1 to gain 10. With Rin of 1.0 to
1.5 kohm that factor is 1.43 to 1.58 (Section 6), where a voltage amplifier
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

=====  ==============  ================================================
Pin    Direction       Function
=====  ==============  ================================================
INP    current input   non-inverting input, virtual ground at VREF
INN    current input   inverting input, virtual ground at VREF
OUT    output          V(OUT) = VREF + Rm (I+ - I-)
VREF   reference       VDD/2; carries only mismatch and bias error current
IBIAS  bias            IB = 40 uA sourced into the pin
VDD    supply          1.14 V to 1.26 V
VSS    supply          ground and substrate
=====  ==============  ================================================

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
the present M12 that is 0.658 V at ss_cold_low (node P in Section 4.2), 88 mV
above VREF and about the VDSsat of M1, so M1 would lose its margin at the
cold corners. Instead, the common-gate device M16 holds D1 at VBC + VSG16 and
passes the surplus current of M12 into P2, one RS drop below the mirror gate
P. The loop D1, M16, P2, RS, P, M12 settles where M12 carries the current of
M1 plus the 5 uA of M16.

VBC comes from a replica of the output stage. M19 runs at the current
density of M14, so its drain R sits at the level of Z (VDD - VSG14), and M20
matches M16, so D1 lands on R. M12 and M13 therefore see equal VSD at every
corner. RS (rppd, 86 um by 1 um) carries the 5.5 to 5.7 uA of M25 and holds P2
0.11 to 0.14 V below P in the op run of Section 5, which keeps M16 saturated
when VSG12 is close to VSG14.

M16 and M25 add 5 uA each to the current that M17 sinks from P2. M18 and M26
put the same pair of currents on Z, so both sides of the mirror carry equal
extra currents and the difference at Z stays I- minus I+.

3.3 Feed of M3
--------------

M15 feeds M3 with four times the current of the diode M24 (43.2 uA at tt in
the op run of Section 5), and M23 biases M24 from the IB mirror. M15 is not
driven from P. A copy of the M12 current would cancel the resistance into INP
(1/gm1 - 1/gm3), and a mismatch between M1 and M3 would make it negative. An
uncommitted trial on the hand design with M15 on P read 73 ohm into INP at
1 MHz and tt.

4. Sizing calculation
=====================

The device points below (drain current, gm/ID, VDS - VDSsat and node
voltages) were read from the PSP operating point of the op testbench, which
prints them for every device, in the run of Section 6 at commit 5eff0bd. The
sizer makes the same calculation from the device tables at all seven corners
without a simulation ("Sizing of the OTRA", Sections 3 and 4). The steps that
led to the present sizes are listed in Section 7.

4.1 Input resistance and bias current
-------------------------------------

The closed-loop bandwidth falls as 1/(Rf + Rin (1 + Rf/R1)), so the ratio of
the bandwidths at gain 1 and gain 10 is (20k + 11 Rin) / (20k + 2 Rin). The
row bw_ratio <= 2 needs Rin < 2.86 kohm, and Rin near 1.5 kohm keeps the
ratio near 1.6. Into INP, Rin is close to 1/(gm1 + gmb1). M1 to M3 are placed
in weak inversion, where gm/ID is 20.1 to 20.4 at 85 C and 27.9 to 28.1 at
-20 C, so IB = 40 uA gives gm1 of 0.84 to 0.87 mS at the hot corners, and
rin_inp is 0.73 to 1.01 kohm over the corners. At tt, gm1 = 24.0 x 42.4 uA =
1.02 mS, so 1/gm1 is 0.98 kohm against the measured rin_inp of 848 ohm. The
resistance into INN is higher, 1.04 to 1.48 kohm, because the drain of M2 is
the high-impedance node Z.

The ratio follows the measured input resistance of INN at 1 MHz. At tt,
rin_inn = 1221 ohm gives (20k + 11 x 1221) / (20k + 2 x 1221) = 1.49 against
1.50 measured, and at sf_hot_low 1483 ohm gives 1.58 against 1.58.

M1 to M3 are 230 um by 2 um in 23 fingers, the width at which the input
group reaches its gm/ID of 24.5 at tt in the tables. The long channel keeps
the VGS of M3 close to that of M2 when their VDS differ, and the area of
460 um2 keeps their VT mismatch at 0.25 mV (sigma of the pair).

4.2 Headroom
------------

Every saturated transistor must keep VDS - VDSsat >= 50 mV at every corner.
Most binding constraints are on Z = VDD - VSG14, as listed below.

* M2 needs Z - V(INN) >= VDSsat2 + 50 mV, which binds at ss_cold_low, where
  VREF is 0.57 V and VSG14 is largest.
* M13 and M26, whose drains sit on Z, need VDD - Z = VSG14 >= VDSsat + 50 mV,
  which binds at ff_hot_high and ff_hot_low, where VSG14 is smallest.
* M16 needs VSG12 - VSG14 + V(RS) >= VDSsat16 + 50 mV.

The diode M3 comes close at ff_hot_high and ff_hot_low too, where its VDS
(equal to its VGS) is only 0.19 to 0.20 V.

M14 is therefore wide and in deep weak inversion (850 um by 0.2 um, 85
fingers, gm/ID 22.6 to 33.3). Its load M22 is set to 80 uA rather than
100 uA, which lowers VSG14 without adding gate capacitance. M14 carries 84 to
88 uA, the rest coming from the output conductance of M22. The sizer takes
the finger count of M14 that gives the largest least margin over the seven
corners. M12 and M13 are 270 um by 2 um and run at a gm/ID of 14.6 at 85 C
to 18.6 at -20 C. M1 to M3 are wide for a low VDSsat at -20 C. The shift
V(RS) relieves M16 from the M12 and M14 trade, and RS is sized to keep 80 mV
on M16 at every corner.

The node voltages from the op testbench are given in the following table.

=============  =======  =======  =======  =======  =======  =======  =======
Node (V)       tt       ss_cl    ff_hh    ff_hl    ss_ch    sf_hl    fs_cl
=============  =======  =======  =======  =======  =======  =======  =======
G              0.872    0.905    0.831    0.765    0.972    0.819    0.849
D1             0.868    0.721    1.034    0.915    0.840    0.889    0.745
Z              0.869    0.716    1.039    0.919    0.837    0.892    0.742
P              0.784    0.658    0.925    0.806    0.777    0.782    0.680
P2             0.659    0.525    0.809    0.667    0.666    0.658    0.557
=============  =======  =======  =======  =======  =======  =======  =======

The corner names are shortened: ss_cl is ss_cold_low, ff_hh is ff_hot_high,
ff_hl is ff_hot_low, ss_ch is ss_cold_high, sf_hl is sf_hot_low and fs_cl is
fs_cold_low. Z swings by 0.32 V over the corners and D1 follows it within
5 mV.

4.3 Transresistance and bandwidth
---------------------------------

The DC transresistance is Rz A14, with A14 = gm14 (10 kohm || ro14 || ro22).
Rz is the parallel resistance of every device on Z, which is ro13, ro18, ro26
and the common-gate M2 over M11. The cascode of M2 adds little. The sizer's
prediction at commit 5eff0bd gives Rz = 150 kohm and A14 = 15.8 at tt, so
Rz A14 = 2.37 Mohm against the measured Ro of 2.35 Mohm (127.4 dBohm). Over
the corners it gives Rz of 98 to 158 kohm and A14 of 13.7 to 18.2. The
relation Rm = 1/(2 lambda IB) of "Operational Transresistance Amplifier Using
CMOS Technology", equation 2, assumes simple mirrors on both sides of Z and
does not describe this circuit. The sizer prints it beside its prediction,
where it reads 21 to 27 kohm.

Cp is measured as 1/(2 pi fo Ro) from the DC transresistance and its -3 dB
frequency, and is 0.46 to 0.52 pF over the corners. Cc is 7 um by 7 um of
cap_cmim. With Ca = 1.5 fF/um2 and Cf = 0.04 fF/um at tt, the relation
C = Ca W L + Cf 2 (W + L) gives 74.6 fF. Cp is still set mostly by the gate
capacitance of the wide M14 and the other capacitance at Z. The gate-drain
capacitance of M14 alone (Cgd14, mostly overlap, 0.31 pF at tt in the
prediction) is four times Cc. Cc sets 15.2 to 18.5 % of Cp over the corners
(the cc_share column of the prediction), against 3.5 % for the 3 um by 3 um
Cc of the hand design ("Design review of the OTRA plan", finding 12).

The sizer predicts the bandwidths from the two-pole closed loop, a node model
of INN, Z and OUT that it solves over the frequency sweeps of the
testbenches. The single-pole estimate 1/(2 pi Cp (Rf + Rin (1 + Rf/R1))) was
1.5 times below the measured bandwidth on the hand design at commit 8dacdda
and is not used. The prediction at tt is compared with the measurement
below, as ``cosine-gain compare otra`` printed it at commit 5eff0bd. The
comparison holds each ratio within a factor of sqrt(2).

=========  ==========  ==========  ======
Figure     Predicted   Measured    Ratio
=========  ==========  ==========  ======
Ro         2.348 Mohm  2.347 Mohm  1.001
Cp         481 fF      487 fF      0.988
fo         140.9 kHz   139.2 kHz   1.012
bw_gain1   20.12 MHz   20.80 MHz   0.967
bw_gain10  13.40 MHz   13.90 MHz   0.964
rin_inp    861 ohm     848 ohm     1.016
rin_inn    1224 ohm    1221 ohm    1.003
=========  ==========  ==========  ======

The bandwidths are predicted 3 to 4 % low, and the other figures within 2 %.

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
M12, M13     540       0.13 mV    0.79 mS  0.105 uA
M17, M18     50        0.76 mV    0.11 mS  0.086 uA
M25, M26     160       0.25 mV    0.08 mS  0.019 uA
M1, M2       460       0.25 mV    1/Rf     0.013 uA
===========  ========  =========  =======  ==========

For M1 and M2 the mismatch moves V(INN), and the current is sigma VT / Rf.
The sum in quadrature is 0.22 uA, and the Monte Carlo of Section 6 gives a
sigma of 0.22 to 0.29 uA. The sizer's own estimate, which adds the
current-factor terms and takes gm at each corner, is 0.19 to 0.26 uA. The
systematic part is the ioffset of the op testbench, 0.12 to 0.91 uA. It comes
from the output conductance of the kit's devices, because M17 and M18 sit at
P2 and Z, and from V(INN) - VREF, which follows the VDS of M3 (equal to its
VGS) against that of M2. Even at L = 5 um the NMOS bias unit has a gds/ID
near 0.19 /V at a gm/ID of 10 ("Characterisation of the lv devices",
Section 3). The bias unit is 10 um by 5 um, and the pair currents of M16 and
M25 are 5 uA, to keep this part below 1 uA.

4.5 Supply current
------------------

The branches at tt in the op run of Section 5 are given below.

==========================  ========
Branch                      Current
==========================  ========
IB into IBIAS (M8)          40.0 uA
M12 (M1 and M16)            47.5 uA
M13                         47.5 uA
M15 (feed of M3)            43.2 uA
M24 (bias diode)            10.9 uA
M25, M26                    11.2 uA
M19 (replica)               10.3 uA
M14                         86.2 uA
Total                       296.8 uA
==========================  ========

The dc testbench reads 296.2 uA at tt, within 0.7 uA of the sum, and
301.9 uA at most.

5. Devices
==========

Every transistor is listed below with its drain current and gm/ID at tt,
read from the op testbench in the run of Section 6. The sizes are those of
``design/otra/otra.sizes`` at commit 5eff0bd. Finger width is W divided by
the number of fingers and is 10 um or less.

======  ====  ===========  ============  =======  ========  =======  ==========================
Device  Type  W (um)       L (um)        Fingers  ID (uA)   gm/ID    Role
======  ====  ===========  ============  =======  ========  =======  ==========================
M1      n     230          2             23       42.4      24.0     input, INP
M2      n     230          2             23       42.0      24.0     input, INN
M3      n     230          2             23       43.2      23.9     diode, sets G
M8      n     40           5             4        40.0      10.6     bias diode
M9      n     40           5             4        42.4      10.4     sink from VREF
M10     n     40           5             4        42.4      10.4     sink from INP
M11     n     40           5             4        42.4      10.4     sink from INN
M12     p     270          2             27       47.5      16.5     mirror input
M13     p     270          2             27       47.5      16.5     mirror output
M14     p     850          0.2           85       86.2      27.4     output stage
M15     p     160          2             16       43.2      14.2     feed of M3
M16     p     60           0.5           6        5.1       26.7     mirror loop
M17     n     10           5             1        10.7      10.3     sink at P2
M18     n     10           5             1        11.1      10.2     sink at Z
M19     p     110          0.2           11       10.3      27.1     replica of M14
M20     p     120          0.5           12       10.3      27.1     replica of M16
M21     n     10           5             1        10.3      10.5     sink at VBC
M22     n     80           5             8        84.9      10.3     output load
M23     n     10           5             1        10.9      10.3     sink at PB
M24     p     40           2             4        10.9      14.2     bias diode of M15
M25     p     40           4             4        5.6       14.1     current into RS
M26     p     40           4             4        5.6       14.1     matching current into Z
======  ====  ===========  ============  =======  ========  =======  ==========================

The passives are RS (rppd, w = 1 um, l = 86 um, about 22 kohm at tt from its
drop and the M25 current), Cs (cap_cmim, 10 um by 10 um, across RS) and Cc
(cap_cmim, 7 um by 7 um, 74.6 fF at tt).

VDS - VDSsat of every transistor at every corner, the mirror check
VSD12 - VSD13, V(INN) - VREF and the systematic ioffset are given in the
following table, from the op run of Section 6. A diode-connected device is
listed too, because PSP reports a VDSsat for it.

=============  =======  =======  =======  =======  =======  =======  =======
Quantity       tt       ss_cl    ff_hh    ff_hl    ss_ch    sf_hl    fs_cl
=============  =======  =======  =======  =======  =======  =======  =======
M1 (mV)        151      57       258      201      114      178      78
M2 (mV)        151      52       263      204      111      181      74
M3 (mV)        155      236      62       56       243      111      179
M8 (mV)        162      231      84       84       231      133      181
M9 (mV)        416      411      414      354      471      351      412
M10 (mV)       417      404      423      361      466      355      409
M11 (mV)       417      404      424      361      467      356      409
M12 (mV)       198      303      72       72       304      98       278
M13 (mV)       198      307      68       68       307      95       281
M14 (mV)       475      471      474      415      530      421      466
M15 (mV)       183      107      263      210      160      155      163
M16 (mV)       99       102      94       117      80       101      95
M17 (mV)       475      365      593      451      506      439      399
M18 (mV)       684      557      823      703      677      674      584
M19 (mV)       217      325      86       86       326      113      298
M20 (mV)       284      388      153      153      390      181      362
M21 (mV)       290      77       535      417      195      360      130
M22 (mV)       425      413      432      371      474      364      417
M23 (mV)       572      474      677      558      592      532      497
M24 (mV)       299      379      201      200      380      223      357
M25 (mV)       270      354      168      168      354      191      331
M26 (mV)       185      295      54       55       294      81       269
least (mV)     99.0     52.1     53.8     54.6     80.5     81.3     74.5
VSD12-13 (mV)  +0.2     -4.3     +4.7     +4.1     -3.0     +2.9     -3.4
INN-VREF (mV)  +0.9     -6.2     +9.9     +7.6     -3.9     +4.3     -3.1
ioffset (uA)   +0.45    +0.12    +0.91    +0.86    +0.16    +0.64    +0.26
=============  =======  =======  =======  =======  =======  =======  =======

6. Electrical characteristics on the schematic
==============================================

The figures below were measured on the schematic at commit 5eff0bd, with
``signoff sim signoff/otra.toml BENCH --schematic`` for each of op, dc, ac,
thd and rin, and ``signoff sim signoff/otra.toml offset --schematic
--samples 30``, over the seven corners of the specification. The op tables
of Sections 4 and 5 come from the same run. The layout is not drawn yet, so
no figure here is signed off.

==================  =======  =======  =======  =======  =======  =======  =======  ==========  =======
Parameter           tt       ss_cl    ff_hh    ff_hl    ss_ch    sf_hl    fs_cl    Limit       Unit
==================  =======  =======  =======  =======  =======  =======  =======  ==========  =======
rm_db               127.4    128.8    122.8    122.7    129.1    124.5    128.3    >= 100      dBohm
bw_gain1            20.8     20.9     20.7     19.5     22.1     20.2     21.1                 MHz
bw_gain10           13.9     14.5     13.2     12.5     15.4     12.8     14.7     >= 10       MHz
bw_ratio            1.50     1.44     1.57     1.57     1.44     1.58     1.43     0.5 to 2
peaking_gain1       0        0        0        0        0        0        0        <= 3        dB
peaking_gain10      0        0        0        0        0        0        0        <= 3        dB
ioffset, least      -0.07    -0.46    0.46     0.41     -0.43    0.20     -0.33                uA
ioffset, greatest   0.97     0.71     1.36     1.31     0.75     1.07     0.87                 uA
ioffset sigma       0.255    0.283    0.227    0.225    0.286    0.219    0.291                uA
idd                 296.2    289.9    301.9    298.0    294.3    293.8    294.1    <= 400      uA
thd_db              -48.3    -46.1    -48.4    -47.2    -48.1    -46.3    -48.2    <= -40      dB
rin_1mhz            1221     1065     1415     1426     1063     1483     1041     <= 200      ohm
least VDS - VDSsat  99.0     52.1     53.8     54.6     80.5     81.3     74.5     >= 50       mV
==================  =======  =======  =======  =======  =======  =======  =======  ==========  =======

The offset row holds mean - 3 sigma and mean + 3 sigma of 30 fixed-seed
mismatch samples at each corner within +-2.5 uA. Over the seven corners the
sign-off reads -0.70 uA at least and 1.62 uA at most, the latter at
ff_hot_high. ``signoff sim`` prints the least and greatest of the 30 samples
and their sigma for each corner, and those are the three offset lines of the
table. The output of the thd testbench is 0.399 Vpp at every corner, and the
second harmonic is the largest. The closed-loop gain at 1 kHz is 0.973 to
0.985 at gain 1 and 9.43 to 9.60 at gain 10.

The idd of 296.2 uA at tt is within 0.7 uA of the sum of the branch currents
in Section 4.5. The gains at tt, 0.982 and 9.54, sit below Rf/R1 = 1 and 10
by the finite loop gain. The thd_db figure was held to the THD of the ngspice
``fourier`` command on the hand design at commit 8dacdda (-48.42 dB against
0.379 %), and that check was not repeated at commit 5eff0bd.

Every binding row and the own row headroom are met at every corner. The
stretch row rin_1mhz is missed by a factor of 5.2 to 7.4, and the stretch row
area has no figure until the layout is drawn. A resistance of 200 ohm needs
about 5 mS at the inputs, which this current conveyor cannot reach inside the
current budget, and would need local feedback at the inputs.

7. Design steps
===============

The sizes were reached in the steps below. Steps 1 to 4 are the hand design.
Each was run over the seven corners with the op, dc, ac and thd testbenches,
and steps 1, 3 and 4 with the offset testbench too. The figures of step 1
are from ``signoff sim`` at commit 1b71063. Steps 2 to 4 were run on trial
netlists that were not committed, with the same testbench conditions, and
step 4 ended in the hand design that was measured at commit 8dacdda. Step 5
is the sizer, measured by the run of Section 6.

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

The least margin is 52.1 mV at ss_cold_low (M2), followed by 53.8 mV at
ff_hot_high and 54.6 mV at ff_hot_low (M26). The hand design had 51 mV at
ff_hot_low (M3) at commit 8dacdda. The Z window of Section 4.2 keeps both
designs within a few mV of the 50 mV floor, and the sizer moved the binding
device rather than the margin. The extracted layout will move these margins,
so the headroom row is checked again on the extraction.
