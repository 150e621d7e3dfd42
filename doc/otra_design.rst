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
(Rf + 11 Rin) / (Rf + 2 Rin) from gain 1 to gain 10. With Rin near 1.3 kohm
that factor is 1.4 to 1.6 (Section 6), where a voltage amplifier of fixed gain-bandwidth
product would lose a factor of 5.5.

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
sg13_lv_pmos, one rppd resistor and two cap_cmim capacitors. The schematic is
``design/otra/otra.spice``. It is sized by hand from the calculation of
Section 4, and the sizer will replace it.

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
the present M12 that is 0.663 V at ss_cold_low, 93 mV above VREF and about
the VDSsat of M1, so M1 would lose its margin at the cold corners. Instead, the
common-gate device M16 holds D1 at VBC + VSG16 and passes the surplus current
of M12 into P2, one RS drop below the mirror gate P. The loop D1, M16, P2, RS,
P, M12 settles where M12 carries the current of M1 plus the 5 uA of M16.

VBC comes from a replica of the output stage. M19 runs at the current
density of M14, so its drain R sits at the level of Z (VDD - VSG14), and M20
matches M16, so D1 lands on R. M12 and M13 therefore see equal VSD at every
corner. RS (rppd, 90 um by 1 um) carries about 5.5 uA from M25 and holds P2 0.12
to 0.15 V below P, which keeps M16 saturated when VSG12 is close to VSG14.

M16 and M25 add 5 uA each to the current that M17 sinks from P2. M18 and M26
put the same pair of currents on Z, so both sides of the mirror carry equal
extra currents and the difference at Z stays I- minus I+.

3.3 Feed of M3
--------------

M15 feeds M3 with four times the current of the diode M24 (43 uA at tt), and
M23 biases M24 from the IB mirror. M15 is not driven from P. A copy of the
M12 current would cancel the resistance into INP (1/gm1 - 1/gm3), and a
mismatch between M1 and M3 would make it negative. An uncommitted trial with
M15 on P read 73 ohm into INP at 1 MHz and tt.

4. Sizing calculation
=====================

The device points below (drain current, gm/ID, VDS - VDSsat and node
voltages) were read from the PSP operating point of the op testbench, which
prints them for every device, in the run of Section 6. Each size was set from the calculation and then
checked at all seven corners. The steps that led to the present sizes are
listed in Section 7.

4.1 Input resistance and bias current
-------------------------------------

The closed-loop bandwidth falls as 1/(Rf + Rin (1 + Rf/R1)), so the ratio of
the bandwidths at gain 1 and gain 10 is (20k + 11 Rin) / (20k + 2 Rin). The
row bw_ratio <= 2 needs Rin < 2.86 kohm, and Rin near 1.5 kohm keeps the
ratio near 1.6. Into INP, Rin is close to 1/(gm1 + gmb1). M1 to M3 are placed
in weak inversion, where gm/ID is 20.7 at 85 C and 28.6 at -20 C, so
IB = 40 uA gives gm1 of 0.87 to 0.90 mS at the hot corners, and rin_inp stays
under 1 kohm at every corner. At tt, gm1 = 24.6 x 42.4 uA = 1.04 mS, so
1/gm1 is 0.96 kohm against the measured rin_inp of 824 ohm. The resistance
into INN is higher, 1.08 to 1.53 kohm, because the drain of M2 is the
high-impedance node Z.

The ratio follows the measured input resistance of INN at 1 MHz. At tt,
rin_inn = 1265 ohm gives (20k + 11 x 1265) / (20k + 2 x 1265) = 1.51 against
1.48 measured, and at sf_hot_low 1535 ohm gives 1.60 against 1.56.

M1 to M3 are 260 um by 2 um in 26 fingers. The long channel keeps the VGS of
M3 close to that of M2 when their VDS differ, and the large area keeps their
VT mismatch at 0.24 mV.

4.2 Headroom
------------

Every saturated transistor must keep VDS - VDSsat >= 50 mV at every corner.
Most binding constraints are on Z = VDD - VSG14, as listed below.

* M2 needs Z - V(INN) >= VDSsat2 + 50 mV, which binds at ss_cold_low, where
  VREF is 0.57 V and VSG14 is largest.
* M13 needs VDD - Z = VSG14 >= VDSsat13 + 50 mV, which binds at ff_hot_high
  and ff_hot_low, where VSG14 is smallest.
* M16 needs VSG12 - VSG14 + V(RS) >= VDSsat16 + 50 mV.

The diode M3 binds at the hot corners, where its VDS (equal to its VGS) is
only 0.19 V.

M14 is therefore wide and in deep weak inversion (880 um by 0.2 um, 88
fingers, gm/ID 22.7 to 33.4). Its load M22 is set to 80 uA rather than
100 uA, which lowers VSG14 without adding gate capacitance. M14 carries 84 to
88 uA, the rest coming from the output conductance of M22. M12 and M13 are 300 um by
2 um, so their VDSsat stays near 0.15 V at 85 C. M1 to M3 are wide for a low
VDSsat at -20 C. The shift V(RS) relieves M16 from the M12 and M14 trade.

The node voltages from the op testbench are given in the following table.

=============  =======  =======  =======  =======  =======  =======  =======
Node (V)       tt       ss_cl    ff_hh    ff_hl    ss_ch    sf_hl    fs_cl
=============  =======  =======  =======  =======  =======  =======  =======
G              0.867    0.901    0.826    0.759    0.968    0.814    0.845
D1             0.868    0.721    1.034    0.915    0.840    0.889    0.745
Z              0.870    0.717    1.041    0.920    0.838    0.894    0.743
P              0.790    0.663    0.932    0.813    0.782    0.789    0.686
P2             0.659    0.524    0.811    0.667    0.666    0.659    0.557
=============  =======  =======  =======  =======  =======  =======  =======

The corner names are shortened: ss_cl is ss_cold_low, ff_hh is ff_hot_high,
ff_hl is ff_hot_low, ss_ch is ss_cold_high, sf_hl is sf_hot_low and fs_cl is
fs_cold_low. Z swings by 0.32 V over the corners and D1 follows it within
7 mV.

4.3 Transresistance and bandwidth
---------------------------------

The DC transresistance is Rz A14, with A14 = gm14 (10 kohm || ro14 || ro22).
An extra tt run of the dc and op decks, which printed the magnitude of V(OUT)/V(Z) and the
gds of each device and is not committed, gave A14 = 15.9 and Rz = 149 kohm
for the measured Ro of 2.37 Mohm (127.5 dBohm). Rz is set by ro13
(230 kohm), ro18 (600 kohm) and ro26 (2.9 Mohm) in parallel. M2 is
common-gate over M11, so its side adds little. The relation
Rm = 1/(2 lambda IB) of "Operational Transresistance Amplifier Using CMOS
Technology", equation 2, assumes simple mirrors on both sides of Z and does
not describe this circuit.

Cp is measured as 1/(2 pi fo Ro) from the DC transresistance and its -3 dB
frequency. It is 0.42 to 0.46 pF over the corners, far above Cc (3 um by
3 um, about 15 fF), so Cp is set by the gate capacitance of the wide M14 and
the other capacitance at Z. The single-pole estimate
1/(2 pi Cp (Rf + Rin (1 + Rf/R1))) with Rin = rin_inn gives 10.7 MHz at
gain 10 and tt, against 16.2 MHz measured. The gap of 1.5, which appears at
both gains, is expected from Rm(s), which is not single-pole, and from the
input resistance, which falls with frequency. The sizer's prediction must
therefore use the two-pole closed loop.

4.4 Offset
----------

The offset row holds the mean plus and minus 3 sigma of ioffset within
+-2.5 uA. The random part comes from the pairs below. The pair coefficients
(5.5 mV um for NMOS and 3.1 mV um for PMOS) are the figures that the
cosine-gain architecture, Section 2.5, takes from the kit's mismatch models,
until the characterisation measures them. The gm values are from the op
testbench at tt.

===========  ========  =========  =======  ==========
Pair         WL (um2)  sigma VT   gm       sigma I
===========  ========  =========  =======  ==========
M10, M11     200       0.39 mV    0.44 mS  0.171 uA
M12, M13     600       0.13 mV    0.81 mS  0.103 uA
M17, M18     50        0.78 mV    0.11 mS  0.086 uA
M25, M26     160       0.25 mV    0.08 mS  0.019 uA
M1, M2       520       0.24 mV    1/Rf     0.012 uA
===========  ========  =========  =======  ==========

For M1 and M2 the mismatch moves V(INN), and the current is sigma VT / Rf.
The sum in quadrature is 0.22 uA, and the Monte Carlo of Section 6 gives
0.22 to 0.29 uA. The systematic part is the ioffset of the op testbench, 0.14
to 0.93 uA. It comes from the output conductance of the kit's devices
(lambda near 0.2 /V for the NMOS bias unit even at L = 5 um), because M17
and M18 sit at P2 and Z, and from V(INN) - VREF, which follows the VDS of M3
(equal to its VGS) against that of M2. The bias unit is 10 um by 5 um, and
the pair currents of M16 and M25 are 5 uA, to keep this part below 1 uA.

4.5 Supply current
------------------

The branches at tt are given below.

==========================  ========
Branch                      Current
==========================  ========
IB into IBIAS (M8)          40 uA
M12 (M1 and M16)            47.5 uA
M13                         47.5 uA
M15 (feed of M3)            43.2 uA
M24 (bias diode)            10.9 uA
M25, M26                    11.2 uA
M19 (replica)               10.3 uA
M14                         86.3 uA
Total                       296.9 uA
==========================  ========

The dc testbench reads 296.2 uA at tt, within 0.7 uA of the sum, and
302.0 uA at most.

5. Devices
==========

Every transistor is listed below with its drain current and gm/ID at tt,
read from the op testbench. Finger width is W divided by the number of
fingers and is 10 um or less.

======  ====  ===========  ============  =======  ========  =======  ==========================
Device  Type  W (um)       L (um)        Fingers  ID (uA)   gm/ID    Role
======  ====  ===========  ============  =======  ========  =======  ==========================
M1      n     260          2             26       42.4      24.6     input, INP
M2      n     260          2             26       42.0      24.7     input, INN
M3      n     260          2             26       43.2      24.5     diode, sets G
M8      n     40           5             4        40.0      10.6     bias diode
M9      n     40           5             4        42.4      10.4     sink from VREF
M10     n     40           5             4        42.4      10.4     sink from INP
M11     n     40           5             4        42.4      10.4     sink from INN
M12     p     300          2             30       47.5      17.1     mirror input
M13     p     300          2             30       47.5      17.1     mirror output
M14     p     880          0.2           88       86.3      27.5     output stage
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

The passives are RS (rppd, w = 1 um, l = 90 um, about 23 kohm), Cs
(cap_cmim, 10 um by 10 um, across RS) and Cc (cap_cmim, 3 um by 3 um).

VDS - VDSsat of every transistor at every corner, the mirror check
VSD12 - VSD13, V(INN) - VREF and the systematic ioffset are given in the
following table. A diode-connected device is listed too, because PSP reports
a VDSsat for it.

=============  =======  =======  =======  =======  =======  =======  =======
Quantity       tt       ss_cl    ff_hh    ff_hl    ss_ch    sf_hl    fs_cl
=============  =======  =======  =======  =======  =======  =======  =======
M1 (mV)        152      57       259      202      115      179      79
M2 (mV)        153      54       265      207      112      183      76
M3 (mV)        151      233      58       51       239      107      176
M8 (mV)        162      231      84       84       231      133      181
M9 (mV)        416      411      414      354      471      351      412
M10 (mV)       417      404      423      361      467      355      409
M11 (mV)       417      405      424      362      467      356      409
M12 (mV)       201      305      75       75       306      100      280
M13 (mV)       200      309      69       69       308      96       283
M14 (mV)       475      471      473      414      530      420      466
M15 (mV)       187      111      268      215      164      161      167
M16 (mV)       99       103      93       117      80       100      95
M17 (mV)       475      365      595      451      507      440      399
M18 (mV)       686      558      824      704      678      675      585
M19 (mV)       217      325      86       86       326      113      298
M20 (mV)       284      388      153      153      390      181      362
M21 (mV)       290      77       535      417      195      360      130
M22 (mV)       425      413      432      371      474      365      418
M23 (mV)       572      474      677      558      592      532      497
M24 (mV)       299      379      201      200      380      223      357
M25 (mV)       264      348      161      161      348      184      325
M26 (mV)       184      294      52       53       293      80       268
least (mV)     99       54       52       51       80       80       76
VSD12-13 (mV)  +1.4     -3.2     +6.2     +5.6     -2.0     +4.3     -2.3
INN-VREF (mV)  +1.1     -6.0     +10.1    +7.9     -3.7     +4.5     -2.9
ioffset (uA)   +0.47    +0.14    +0.93    +0.89    +0.17    +0.66    +0.28
=============  =======  =======  =======  =======  =======  =======  =======

6. Electrical characteristics on the schematic
==============================================

The figures below were measured on the schematic at commit 8dacdda, with
``signoff sim signoff/otra.toml BENCH --schematic`` for each of op, dc, ac,
thd and rin, and ``signoff sim signoff/otra.toml offset --schematic
--samples 30``, over the seven corners of the specification. The op table of
Section 5 comes from the same run. The layout is not drawn yet, so no figure
here is signed off.

==================  =======  =======  =======  =======  =======  =======  =======  ==========  =======
Parameter           tt       ss_cl    ff_hh    ff_hl    ss_ch    sf_hl    fs_cl    Limit       Unit
==================  =======  =======  =======  =======  =======  =======  =======  ==========  =======
rm_db               127.5    128.8    123.0    122.8    129.2    124.7    128.3    >= 100      dBohm
bw_gain1            24.1     24.7     23.4     22.8     25.3     23.2     24.5                 MHz
bw_gain10           16.2     17.3     15.1     14.7     17.8     14.8     17.3     >= 10       MHz
bw_ratio            1.48     1.43     1.55     1.55     1.42     1.56     1.42     0.5 to 2
peaking_gain1       0        0        0        0        0        0        0        <= 3        dB
peaking_gain10      0        0        0        0        0        0        0        <= 3        dB
ioffset, low        -0.29    -0.71    0.26     0.21     -0.69    0.01     -0.59    >= -2.5     uA
ioffset, high       1.25     0.99     1.62     1.57     1.03     1.33     1.16     <= 2.5      uA
idd                 296.2    289.9    302.0    298.0    294.4    293.8    294.2    <= 400      uA
thd_db              -48.4    -46.2    -48.6    -47.4    -48.2    -46.5    -48.3    <= -40      dB
rin_1mhz            1265     1111     1449     1477     1096     1535     1078     <= 200      ohm
least VDS - VDSsat  99       54       52       51       80       80       76       >= 50       mV
==================  =======  =======  =======  =======  =======  =======  =======  ==========  =======

The offset rows give mean - 3 sigma and mean + 3 sigma of 30 fixed-seed
mismatch samples. The sigma of the samples is 0.22 to 0.29 uA. The output of
the thd testbench is 0.399 Vpp at every corner, and the second harmonic is
the largest. The closed-loop gain at 1 kHz is 0.974 to 0.985 at gain 1 and
9.44 to 9.60 at gain 10.

Three figures were held to a second calculation at tt. The thd_db of
-48.42 dB equals the THD of 0.379 % that the ngspice ``fourier`` command gives
on the same transient, and its fundamental of 0.1997 V peak equals the
vpp_out of 0.399 V. The gains at 1 kHz, 0.983 and 9.55, sit below Rf/R1 = 1
and 10 by the finite loop gain. The idd of 296.2 uA is within 0.7 uA of the
sum of the branch currents in Section 4.5.

Every binding row is met at every corner. The stretch row rin_1mhz is missed
by a factor of 5.4 to 7.7, and the stretch row area has no figure until the
layout is drawn. A resistance of 200 ohm needs about 5 mS at the
inputs, which this current conveyor cannot reach inside the current budget,
and would need local feedback at the inputs.

7. Design steps
===============

The sizes were reached in the steps below. Each step was run over the seven
corners with the op, dc, ac and thd testbenches, and steps 1, 3 and 4 with
the offset testbench too. The figures of step 1 are from ``signoff sim`` at
commit 1b71063. Steps 2 to 4 were run on trial netlists that were not
committed, with the same testbench conditions.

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

The least margin is 51 mV at ff_hot_low (M3, whose VDS equals its VGS) and
52 mV at ff_hot_high (M26). The extracted layout will move these margins, so
the headroom row is checked again on the extraction.
