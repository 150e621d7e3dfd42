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
(Rf + 11 Rin) / (Rf + 2 Rin) from gain 1 to gain 10. With Rin of 0.81 to
1.17 kohm that factor is 1.43 to 1.61 (Section 6), where a voltage amplifier
of fixed gain-bandwidth product would lose a factor of 5.5.

The circuit follows the modified OTRA of "A Modified CMOS Realization of the
Operational Transresistance Amplifier (OTRA)", Section 3. A differential
current conveyor of the NMOS input devices M1 to M3, the NMOS mirror M8 to
M11 and the PMOS differencing mirror M12 and M13 is followed by the PMOS
common-source stage M14 with Miller compensation Cc. The reference design
runs from +-1.5 V. At 1.2 V the design is revision B, in which the INN path
is folded: M2 and M13 drain into a low-impedance node F, and a PMOS cascode
passes the difference current into the high-impedance node Z, which an NMOS
cascode loads from below. Section 11 describes revision A, which it replaced.

The block holds no ideal element. It is built from 32 sg13_lv_nmos and
sg13_lv_pmos transistors (M33 counted as its five series devices), two rppd
resistors and two cap_cmim capacitors, and the schematic also carries the
seven off dummies at the ends of the layout's rows (Section 7). Every device is sized by
``cosine-gain size otra`` from the design intent and the device tables, and
the schematic ``design/otra/otra.spice`` is written from those sizes by
``cosine-gain netlist otra`` ("Sizing of the OTRA"). The layout is tiled
from the same sizes (Section 7), and every row of the specification is
signed off on its extraction (Section 8).

2. Pins
=======

The testbench supplies VREF and the bias current, which stand in for the
chip's reference buffer and bias generator.

=====  ==============  ===================================================
Pin    Direction       Function
=====  ==============  ===================================================
INP    current input   non-inverting input; left open or fed from a
                       high-impedance source, since INP tied to VREF draws
                       up to 5 uA of ioffset (Section 10)
INN    current input   inverting input, virtual ground at VREF
OUT    output          V(OUT) = VREF + Rm (I+ - I-), load of at least
                       10 kohm in parallel with at most 2 pF
VREF   reference       VDD/2; the block draws 3.2 to 5.2 uA from it
                       (M9 sinks more than M3 feeds)
IBIAS  bias            IB = 40 uA sourced into the pin, at which every
                       row is signed off; idd grows in proportion to IB,
                       so the bias source's tolerance adds to the idd
                       figures of Section 8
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
input current. M12 takes the drain current of M1, and M13 copies it into F,
where M2 draws its own current. F is fed by M16, M26 and M28 as well, and
the cascode M27 passes what is left of it into Z, so the difference
I- minus I+ reaches Z through M27. The NMOS cascode M30 over the sinks M18
and M29 (node X) loads Z from below. Z therefore carries only cascoded
current-source outputs, and its resistance no longer depends on the
resistance at INN. M14 drives OUT from Z, M22 is its current-source load,
and Cc (cap_cmim, 16 um by 16 um) runs from OUT to Z.

3.2 Level of D1 and F
---------------------

M12 is not diode-connected. The common-gate device M16 holds D1 at
VBC + VSG16 and passes the surplus current of M12 into P2, one drop of RS
(rppd, bypassed by Cs) below the mirror gate P. VBC comes from M20 on the
node R, which RL holds a fixed drop of the M21 current below VDD. M27 runs
at the current density of M16 with the same gate, so F sits on D1, and M12
and M13 see the same VSD (VSD12 - VSD13 within -1.2 and +0.1 mV, Section
5). M1 and M2 then also see the same VDS.

3.3 Cascode at Z and its bias
-----------------------------

Z is bounded by the saturation of M27 above and of M30 and the sinks below,
so it can sit anywhere from about 0.5 V to 0.8 V, and M14 runs in moderate
inversion at a small width. M30 takes its gate VNC from M32, a replica of
M30 at the same current density, stacked on M33 (five 10 um by 4 um
transistors in series with their gates on VNC), which M31 feeds with one
bias unit. VNC therefore follows VGS30 with temperature, and X is held
where the sinks M18 and M29 keep their margin while M30 keeps its own.

3.4 Feed of M3
--------------

M15 feeds M3 from PB, the gate of the bias diode M24, and M23 biases M24 from
the IB mirror. M15 is not driven from P, because a copy of the M12 current
would cancel the resistance into INP (1/gm1 - 1/gm3), and a mismatch between
M1 and M3 would make it negative. The input offset voltage V(INN) - VREF is
VGS3 - VGS2. M3 has VDS equal to its own VGS while M2 sits at F - INN, so
with M15 at four whole copies of M24, V(INN) rested -0.4 to +9.7 mV from
VREF in the op testbench at commit 6724575, most at the hot fast corners.
The sizer therefore trims M15 to the finger count with the least worst
V(INN) - VREF over the corners, 35 fingers in place of 40, which leaves
-4.4 to +4.2 mV (Section 5).

4. Sizing calculation
=====================

The device points below (drain current, gm/ID, VDS - VDSsat and node
voltages) were read from the PSP operating point of the op testbench in the
run of Section 6 at commit 1786b03. The drain currents, gm/ID and node
voltages are those of the copy of the amplifier at rest, and the margins
those of the three copies that hold OUT at VREF - 0.2 V, at VREF and at
VREF + 0.2 V. The sizer makes the same calculation from the device tables at
all eight corners without a simulation ("Sizing of the OTRA", Sections 3 and
4).

4.1 Input resistance and bias current
-------------------------------------

The ratio of the bandwidths at gain 1 and gain 10 is about
(20k + 11 Rin) / (20k + 2 Rin), so the row bw_ratio <= 2 needs
Rin < 2.86 kohm. Into INP, Rin is close to 1/(gm1 + gmb1). M1 to M3 are
230 um by 2 um in 23 fingers, in weak inversion, where gm/ID is 20.1 to 20.3
at 85 C and 28.0 to 28.2 at -20 C. At tt, gm1 = 24.0 x 42.4 uA = 1.02 mS, so
1/gm1 is 983 ohm against the measured rin_inp of 818 ohm, the difference
being the body effect. The resistance into INN at 1 MHz is higher, 0.81 to
1.17 kohm, and sets the bandwidth ratio of 1.43 to 1.61.

4.2 Headroom
------------

Every saturated transistor must keep VDS - VDSsat >= 50 mV at every corner
and at the three output levels. Z shares the room between M27 above it
(F - Z) and M30 below it (Z - X), and falls as OUT rises, because M14 then
carries more current into the load and Rf. The binding devices are listed
below.

* M18 and M29, the sinks at X, keep 51.9 mV at ss_cold_low with OUT at
  VREF + 0.2 V.
* M3, whose VDS is its own VGS, keeps 51.5 mV at ff_hot_low and 57.9 mV at
  ff_hot_high, at every output level.
* M12, M13, M26 and M28, whose VSD is the drop of RL, keep 61.7 to 64 mV at
  ss_hot_low, where the rppd corner makes that drop smallest.
* M30 keeps 66.2 mV at ss_hot_low with OUT at VREF + 0.2 V.

The node voltages of the copy at rest are given in the following table.

=============  =======  =======  =======  =======  =======  =======  =======  =======
Node (V)       tt       ss_cl    ff_hh    ff_hl    ss_ch    sf_hl    fs_cl    ss_hl
=============  =======  =======  =======  =======  =======  =======  =======  =======
G              0.867    0.901    0.826    0.759    0.968    0.814    0.845    0.832
D1             0.968    0.898    1.042    0.881    1.054    0.907    0.914    0.933
F              0.968    0.898    1.041    0.881    1.053    0.907    0.914    0.932
Z              0.645    0.529    0.775    0.655    0.650    0.630    0.551    0.554
X              0.262    0.212    0.323    0.315    0.220    0.309    0.220    0.302
VNC            0.561    0.578    0.553    0.549    0.582    0.606    0.521    0.623
XR             0.252    0.208    0.308    0.305    0.211    0.302    0.213    0.299
P              0.804    0.675    0.949    0.830    0.794    0.806    0.698    0.733
P2             0.660    0.522    0.816    0.670    0.666    0.662    0.555    0.606
VBC            0.592    0.444    0.761    0.594    0.604    0.601    0.485    0.560
R              0.970    0.899    1.044    0.883    1.055    0.909    0.915    0.934
PB             0.810    0.681    0.955    0.836    0.800    0.812    0.704    0.741
=============  =======  =======  =======  =======  =======  =======  =======  =======

The corner names are shortened: ss_cl is ss_cold_low, ff_hh is ff_hot_high,
ff_hl is ff_hot_low, ss_ch is ss_cold_high, sf_hl is sf_hot_low, fs_cl is
fs_cold_low and ss_hl is ss_hot_low. F follows D1 within 1.1 mV, and XR, the
node of the replica, follows X within 16 mV.

4.3 Transresistance and bandwidth
---------------------------------

The DC transresistance is Rz A14, with A14 = gm14 (10 kohm || ro14 || ro22).
Rz is the parallel resistance of the two cascoded outputs at Z, M27 over F
and M30 over X. The sizer's prediction gives Rz of 2.13 to 2.57 Mohm and A14
of 7.5 to 8.9, and the measured Ro is 148.6 to 150.7 dBohm (27 to 34 Mohm).
The relation Rm = 1/(2 lambda IB) of "Operational Transresistance
Amplifier Using CMOS Technology", equation 2, assumes simple mirrors on both
sides of Z and reads 23 to 28 kohm. The sizer prints it beside its own
figure.

Cp is measured as 1/(2 pi fo Ro) from the DC transresistance and its -3 dB
frequency, and is 451 to 551 fF over the corners. It is
(Cc + Cgd14)(1 + 1/A14) + C1/A14, where Cc is 348 to 425 fF (its cap_cmim
corner), Cgd14 about 16 fF and C1, the capacitance at Z, about 0.30 pF.
Cc sets 87.1 to 89.8 % of the measured Cp (Section 9).

The sizer predicts the bandwidths from a node model of INN, F, Z, OUT, VBC
and IBIAS, solved over the frequency sweeps of the testbenches. Its
prediction at tt is compared with the measurement below, as
``cosine-gain compare otra`` printed it at commit 1786b03. The comparison
holds each ratio within a factor of sqrt(2).

==========  ==========  ==========  ======
Figure      Predicted   Measured    Ratio
==========  ==========  ==========  ======
Ro          32.58 Mohm  32.51 Mohm  1.002
Cp          426 fF      500 fF      0.852
fo          11.47 kHz   9.79 kHz    1.171
bw_gain1    23.42 MHz   23.23 MHz   1.008
bw_gain10   14.49 MHz   15.37 MHz   0.943
rin_inp     865 ohm     818 ohm     1.057
rin_inn     1036 ohm    953 ohm     1.087
vos_sys     -0.640 mV   -0.641 mV   0.999
vos_worst   1.706 mV    1.823 mV    0.936
ioff_sigma  0.224 uA    0.308 uA    0.727
top_error   -0.047 dB   -0.047 dB   0.995
==========  ==========  ==========  ======

The measured vos_sys is V(INN) - VREF of the offset testbench without
mismatch, and vos_worst adds 3 sigma of its 30 mismatch samples to its
magnitude. top_error is the top-code gain error with OUT centred. Cp is
predicted 15 % low, which the model leaves as capacitance at Z or across M14
of about 60 fF, and the sigma of ioffset 27 % low (Section 4.4).

4.4 Offset
----------

The offset row holds the mean plus and minus 3 sigma of ioffset within
+-2.5 uA. The random part comes from every current that meets at INN's
balance. The pair coefficients are those that the characterisation measured,
5.37 mV um for NMOS and 3.10 mV um for PMOS ("Characterisation of the lv
devices", Section 5), and a single device has 1/sqrt(2) of them. The gm
values below are from the op run at tt.

==============  ========  =========  =======  ==========
Term            WL (um2)  sigma VT   gm       sigma I
==============  ========  =========  =======  ==========
M10, M11        200       0.38 mV    0.44 mS  0.167 uA
M12, M13        780       0.11 mV    0.88 mS  0.097 uA
M17             50        0.54 mV    0.11 mS  0.059 uA
M18             50        0.54 mV    0.10 mS  0.056 uA
M29             50        0.54 mV    0.10 mS  0.056 uA
M28             180       0.16 mV    0.19 mS  0.030 uA
M25, M26        400, 360  0.11 mV    0.10 mS  0.016 uA
M2, M3          460       0.25 mV    1/Rf     0.013 uA
==============  ========  =========  =======  ==========

The sum in quadrature is 0.220 uA. The sizer's own estimate, which adds the
current-factor terms and takes gm at each corner, is 0.19 to 0.26 uA, and the
30 mismatch samples give 0.26 to 0.35 uA. The model reads the sigma about
27 % low at tt. The sizer holds its own offset budget of 2.0 uA (1.52 uA
predicted at worst), and the offset row reads 1.84 uA at worst against the
limit of 2.5 uA. The systematic ioffset of the op testbench is
-0.76 to +0.28 uA (Section 5). It comes from the output conductance of the
sinks and feeds, whose VDS differ between P2, F and X, and from
(V(INN) - VREF)/Rf. The sizer trims the finger counts of M26 and M28 to
centre it.

4.5 Supply current
------------------

The currents of the copy at rest at tt, from the op run, are given below.

==========================  ========
Branch                      Current
==========================  ========
IB into IBIAS (M8)          40.0 uA
M12 (M1 and M16)            47.3 uA
M13                         47.3 uA
M15 (feed of M3)            38.3 uA
M24 (bias diode)            11.0 uA
M25, M26                    10.9 uA
M28                         9.8 uA
RL (M20 and M21)            21.2 uA
M31 (replica of M30)        11.2 uA
M14                         125.9 uA
VREF (M9 less M3)           4.1 uA
Total                       367.0 uA
==========================  ========

The dc testbench reads 368.2 uA at tt, within 1.2 uA of the sum, and
372.9 uA at most (ff_hot_high), against the row's 400 uA. The sizer
predicts 368.2 uA at tt.

5. Devices
==========

Every transistor is listed below with its drain current and gm/ID at tt,
read from the copy at rest in the op testbench of the run of Section 6. The
sizes are those of ``design/otra/otra.sizes`` at commit 1786b03. Finger
width is W divided by the number of fingers and is 10 um or less.

======  ====  ==========  ======  =======  ========  =======  ==========================
Device  Type  W (um)      L (um)  Fingers  ID (uA)   gm/ID    Role
======  ====  ==========  ======  =======  ========  =======  ==========================
M1      n     230         2       23       42.4      24.0     input, INP
M2      n     230         2       23       42.7      24.0     input, INN
M3      n     230         2       23       38.3      24.5     diode, sets G
M8      n     40          5       4        40.0      10.6     bias diode
M9      n     40          5       4        42.4      10.4     sink from VREF
M10     n     40          5       4        42.4      10.4     sink from INP
M11     n     40          5       4        42.4      10.4     sink from INN
M12     p     390         2       39       47.3      18.5     mirror input
M13     p     390         2       39       47.3      18.5     mirror output, into F
M14     p     40          0.5     4        125.9     9.1      output stage
M15     p     350         2       35       38.3      19.2     feed of M3
M16     p     60          0.5     6        5.0       27.0     mirror loop
M17     n     10          5       1        10.7      10.3     sink at P2
M18     n     10          5       1        9.8       10.6     sink at X
M20     p     240         0.5     24       21.2      26.9     sets VBC
M21     n     20          5       2        21.2      10.4     sink at VBC
M22     n     120         5       12       127.0     10.4     output load
M23     n     10          5       1        11.0      10.2     sink at PB
M24     p     100         2       10       11.0      19.2     bias diode of the feeds
M25     p     100         4       10       5.8       18.9     current into RS
M26     p     90          4       9        5.1       18.9     shift current into F
M27     p     240         0.5     24       19.5      27.1     cascode from F to Z
M28     p     90          2       9        9.8       19.1     feed of F
M29     n     10          5       1        9.8       10.6     sink at X
M30     n     20          1       2        19.5      18.3     cascode from Z to X
M31     p     100         2       10       11.2      19.2     feed of the replica
M32     n     10          1       1        11.1      17.6     replica of M30, sets VNC
M33     n     5 x 10      4       1 each   11.1      3.0      five in series under M32
======  ====  ==========  ======  =======  ========  =======  ==========================

The passives are RS (rppd, 1 um by 97 um), RL (rppd, 1 um by 42 um), Cs
(cap_cmim, 10 um by 10 um, across RS) and Cc (cap_cmim, 16 um by 16 um).

VDS - VDSsat of every saturated transistor at every corner with OUT held at
VREF, the least margin at each of the three output levels, the mirror check
VSD12 - VSD13, V(INN) - VREF and the systematic ioffset are given in the
following table, from the op run of Section 6. The last three lines are
those of the copy at rest. A diode-connected device is listed too, because
PSP reports a VDSsat for it. M33 runs below saturation by design and has no
margin.

========================  =======  =======  =======  =======  =======  =======  =======  =======
Quantity                  tt       ss_cl    ff_hh    ff_hl    ss_ch    sf_hl    fs_cl    ss_hl
========================  =======  =======  =======  =======  =======  =======  =======  =======
M1 (mV)                   253      233      271      173      326      201      246      227
M2 (mV)                   252      233      270      173      326      201      246      227
M3 (mV)                   151      233      58       51       239      107      176      126
M8 (mV)                   162      231      84       84       231      133      181      150
M9 (mV)                   416      411      414      354      471      351      412      351
M10 (mV)                  416      406      418      355      469      351      410      350
M11 (mV)                  415      406      418      355      469      351      410      350
M12 (mV)                  106      133      73       114      97       88       117      62
M13 (mV)                  107      133      74       114      98       88       117      62
M14 (mV)                  400      391      408      349      450      348      390      346
M15 (mV)                  210      132      291      238      185      184      188      165
M16 (mV)                  198      283      96       81       295      115      265      197
M17 (mV)                  476      362      599      453      506      444      397      387
M18 (mV)                  77       53       107      99       61       91       62       82
M20 (mV)                  268      362      152      158      357      178      337      245
M21 (mV)                  408      284      545      378      445      382      327      341
M22 (mV)                  416      411      414      354      471      351      412      351
M23 (mV)                  626      522      739      620      641      594      546      521
M24 (mV)                  267      352      162      161      353      185      329      256
M25 (mV)                  272      357      168      167      358      191      334      263
M26 (mV)                  108      135      76       115      100      90       119      64
M27 (mV)                  214      277      136      96       312      147      270      248
M28 (mV)                  109      136      76       116      100      90       119      64
M29 (mV)                  77       53       107      99       61       91       62       82
M30 (mV)                  253      204      300      187      318      168      219      100
M31 (mV)                  515      456      564      449      571      391      512      374
M32 (mV)                  177      257      88       87       258      149      194      169
least, VREF - 0.2 V (mV)  78.6     54.0     57.9     51.5     61.5     88.0     62.6     61.7
least, VREF (mV)          77.5     52.9     57.9     51.5     60.5     88.0     61.5     61.7
least, VREF + 0.2 V (mV)  76.4     51.9     57.9     51.5     59.6     88.0     60.6     61.7
VSD12-13 (mV)             -0.5     +0.1     -1.2     -0.0     -1.1     -0.3     -0.2     -0.2
INN-VREF (mV)             -0.6     -4.4     +4.2     +0.9     -1.7     -0.5     -1.9     -0.7
ioffset (uA)              -0.36    -0.48    -0.08    +0.04    -0.76    +0.04    -0.42    +0.28
========================  =======  =======  =======  =======  =======  =======  =======  =======

6. Electrical characteristics on the schematic
==============================================

The figures below were measured on the schematic at commit 1786b03, with
``signoff sim signoff/otra.toml BENCH --schematic`` for each of op, dc, ac,
offset, thd, rin, topgain and thdc over the eight corners of the lock. The
offset testbench ran with 30 mismatch samples at every corner, and the ac
testbench at 1 pF and at 2 pF. The tables of Sections 4 and 5 come from the
same run. The schematic of that commit had no dummies; they move the
nominal ioffset by 14 nA (Section 7). The signed-off figures are those of
the extraction in Section 8.

==================  ======  ======  ======  ======  ======  ======  ======  ======  ===========  ======
Parameter           tt      ss_cl   ff_hh   ff_hl   ss_ch   sf_hl   fs_cl   ss_hl   Limit        Unit
==================  ======  ======  ======  ======  ======  ======  ======  ======  ===========  ======
rm_db               150.2   149.4   150.7   149.8   150.5   149.4   149.7   148.6   >= 100       dBohm
bw_gain1            23.2    21.3    25.3    20.7    26.3    22.7    23.6    25.0                 MHz
bw_gain10           15.4    14.5    16.1    12.8    18.4    14.1    16.3    15.6    >= 10        MHz
bw_ratio            1.51    1.47    1.57    1.61    1.43    1.61    1.44    1.60    0.5 to 2
peaking_gain1       0       0       0.15    0       0       0       0       0.16    <= 3         dB
peaking_gain10      0       0       0       0       0       0       0       0       <= 3         dB
peaking, 2 pF, g1   0.28    0       0.83    0.20    0.42    0.48    0.12    0.86    <= 3         dB
peaking, 2 pF, g10  0       0       0       0       0       0       0       0       <= 3         dB
ioffset, - 3 sigma  -1.33   -1.55   -0.94   -0.81   -1.84   -0.80   -1.52   -0.55   >= -2.5      uA
ioffset, + 3 sigma  0.52    0.49    0.71    0.83    0.22    0.80    0.58    1.03    <= 2.5       uA
ioffset sigma       0.308   0.340   0.275   0.273   0.344   0.266   0.350   0.263                uA
vos                 1.87    5.61    5.39    2.11    2.92    1.72    3.14    1.92    -2 to 2      mV
idd                 368.2   362.2   372.9   368.7   367.7   364.3   367.7   362.2   <= 400       uA
thd_db              -56.8   -55.4   -58.9   -56.6   -57.5   -56.0   -57.3   -56.6   <= -40       dB
thd_centred         -57.5   -57.9   -56.8   -56.0   -58.8   -56.3   -58.8   -56.7   <= -40       dB
topgain             -0.05   -0.06   -0.05   -0.06   -0.04   -0.06   -0.05   -0.06   -0.5 to 0.5  dB
topgain_centred     -0.05   -0.05   -0.05   -0.06   -0.04   -0.06   -0.04   -0.06   -0.5 to 0.5  dB
rin_1mhz            953     827     1118    1130    812     1155    810     1168    <= 200       ohm
headroom            76.4    51.9    57.9    51.5    59.6    88.0    60.6    61.7    >= 50        mV
Cp                  500     540     460     551     451     508     497     465                  fF
==================  ======  ======  ======  ======  ======  ======  ======  ======  ===========  ======

The two lines "peaking, 2 pF" are the own rows stability_gain1 and
stability_gain10 at the largest load that this datasheet allows (10 kohm in
parallel with 2 pF). At 1 pF those rows read the peaking lines above them.
The ioffset lines are the mean less and plus 3 sigma of the 30 samples at
each corner, which the offset row holds, and the vos line is the magnitude
of the mean of V(INN) - VREF over the same samples plus 3 sigma. The output
of the thd testbench is 0.39996 to 0.39998 Vpp. The closed-loop gain at 1 kHz
is 0.9988 to 0.9991 at gain 1 and 9.981 to 9.986 at gain 10.

Every binding row, the own row headroom and the own stability rows are met
at every corner. The least headroom is 51.5 mV (M3 at ff_hot_low). Of the
own stretch rows, topgain, topgain_centred and thd_centred are met at every
corner. The stretch row vos is met at tt, sf_hot_low and ss_hot_low and
missed at the other five, 5.61 mV at ss_cold_low at worst ("Sizing of the
OTRA", Section 8.2). The stretch row rin_1mhz is missed by a factor of 4.0
to 5.8, because 200 ohm needs about 5 mS at the inputs, which this current
conveyor cannot reach inside the current budget. The stretch row area is
missed on the layout (Section 8).

The worst figure of each row is given below beside the revision B probe of
the architecture (Section 2.7, hand-chosen sizes, worst of seven corners)
and revision A (the datasheet of commit e9ff1e2, worst of seven corners).
The committed figures include ss_hot_low.

==================  ===============  ===============  ===============
Row                 Committed        Probe            Revision A
==================  ===============  ===============  ===============
rm_db               148.6 dBohm      146.2 dBohm      125.2 dBohm
bw_gain10           12.81 MHz        14.15 MHz        12.56 MHz
bw_ratio            1.61             1.57             1.57
peaking, 1 pF       0.16 dB          0.63 dB          0 dB
peaking, 2 pF       0.86 dB          1.78 dB          not run
ioffset, 3 sigma    -1.84 uA         not given        1.55 uA
vos                 5.61 mV          11.1 mV          11.14 mV
idd                 372.9 uA         324 uA           303.1 uA
thd_db              -55.4 dB         -51.6 dB         -45.8 dB
thd_centred         -56.0 dB         -49.3 dB         -43.2 dB
topgain             -0.06 dB         not given        -5.43 dB
topgain_centred     -0.06 dB         -0.08 dB         -1.90 dB
rin_1mhz            1168 ohm         1162 ohm         1377 ohm
headroom            51.5 mV          56.4 mV          50.9 mV
Cc share of Cp      87.1 %           87 %             1.3 %
==================  ===============  ===============  ===============

7. Layout
=========

The layout is tiled by ``make layout`` (``layout/otra.tcl`` in Magic) from
``design/otra/otra.sizes`` and is rebuilt from source by every sign-off run.
It measures 214 um by 342 um (73,258 um2) and is drawn in the floorplan
below (``doc/otra_floorplan.png``, drawn from the GDS by
``layout/floorplan.py``).

.. image:: otra_floorplan.png
   :width: 50 %

The transistors stand in nine rows, each a strip of 10 um fingers inside a
closed tie ring, ptap round the NMOS rows and ntap in the n-well round the
PMOS rows. From the bottom the column holds the sinks (quad_cc), the cascode
row, the input group, Cc, M14, the fold, the mirror, Cs, RS, the shift and
feed rows, M20 and RL. The order of the fingers in each row is given in the
following table.

==================  ==================================  ===========================================
Cell                Devices                             Finger order
==================  ==================================  ===========================================
quad_cc             M8 to M11, M17, M18, M21 to M23,    two-finger units split evenly about the
                    M29                                 centre, M8 to M11 next to it, M22 outside,
                                                        single units in the centre
pair_ring_input     M1, M2, M3                          interleaved units, common centroid
pair_ring_mirror    M12, M13                            interleaved units, common centroid
pair_ring_fold      M16, M27                            side by side
row_cascode         M33 (five in series), M30, M32      side by side
row_output          M14
row_feed            M24, M15, M31, M28                  side by side
row_shift           M25, M26                            side by side
row_level           M20
==================  ==================================  ===========================================

Every finger has its own gate contact below the diffusion and every
contact column its own Metal1 rise, each to a Metal2 track of its net that
leaves the ring on the right. A channel of Metal3 trunks, one a net, joins
the rows, with Z nearest to the cells and OUT farthest from them, so that
only Cc joins Z to OUT. RS and RL are straight rppd of 1 um by 97 um and
1 um by 42 um, each with a ptap that ties its body to VSS, and Cc and Cs
are one cap_cmim each, with Z on the top plate of Cc.

Each row ends in a dummy finger at both sides, with gate, outer column and
bulk on the rail. Where the inner column of a dummy is a signal net, the
dummy is a device that LVS keeps, so the schematic carries it. The drain
current of each such dummy, at the operating point of the offset testbench
on the schematic with the dummies, is given below. The NMOS dummies draw
their current from the net and the PMOS dummies feed it.

=================  ======  ===========  ===========
Dummy              Net     ff_hot_high  ff_hot_low
=================  ======  ===========  ===========
xd_cascode_right   VNC     159.1 nA     158.6 nA
xd_input_left      VREF    121.8 nA     118.0 nA
xd_input_right     VREF    121.8 nA     118.0 nA
xd_fold_left       D1      2.24 nA      2.25 nA
xd_fold_right      F       2.24 nA      2.25 nA
xd_level_left      R       2.24 nA      2.25 nA
xd_level_right     R       2.24 nA      2.25 nA
=================  ======  ===========  ===========

The leaks into D1 and F cancel, and those from VREF add 0.24 uA to the
current drawn from VREF. The dummy on VNC moves the nominal ioffset by
-14.0 nA at ff_hot_high (from -79.6 to -93.5 nA) and -14.1 nA at
ff_hot_low (from +45.0 to +30.9 nA), against the offset row's 2.5 uA. These
figures are from ``signoff sim signoff/otra.toml offset --schematic
--samples 0`` at both corners on the schematic with and without the dummy
lines, and from an operating-point deck of the same circuit that prints
each dummy's ids.

The extracted wiring capacitance of the nets that set the bandwidth and the
offset is given in the following table, summed over every coupling capacitor
of the net in the extraction of ``signoff run`` (parasitics "c").

=======  =========  ==================================================
Net      Wiring     Note
=======  =========  ==================================================
Z        51.7 fF    of which 2.6 fF to OUT, in parallel with Cc
F        232.7 fF   tracks of the input, mirror, fold, feed and shift rows
D1       189.6 fF   tracks of the input, mirror and fold rows
G        377.3 fF   gate tracks of the 69 input fingers, and M15
OUT      64.0 fF
=======  =========  ==================================================

8. Electrical characteristics after extraction
==============================================

The figures below are the sign-off of the extracted layout, from ``make
signoff`` (``.ci/run``) on a clean clone of commit 93d1761 on two cores,
which ended in SIGNOFF PASS for otra. Every testbench ran on the netlist
that Magic extracted with its wiring capacitance, over the eight corners,
with 30 mismatch samples of the offset testbench at every corner and the ac
testbench at 1 pF and 2 pF. The headroom row ran as the headroom command,
which finds every transistor's fingers in the extraction by their terminal
nets. The last column gives the worst schematic figure of Section 6.

==================  ======  ======  ======  ======  ======  ======  ======  ======  ===========  =========  ======
Parameter           tt      ss_cl   ff_hh   ff_hl   ss_ch   sf_hl   fs_cl   ss_hl   Limit        Schematic  Unit
==================  ======  ======  ======  ======  ======  ======  ======  ======  ===========  =========  ======
rm_db               150.2   149.4   150.8   149.8   150.5   149.4   149.7   148.6   >= 100       148.6      dBohm
bw_gain1            22.1    20.5    24.0    19.8    24.9    21.6    22.5    23.7                 20.7       MHz
bw_gain10           15.2    14.4    15.8    12.8    18.0    13.9    16.2    15.3    >= 10        12.8       MHz
bw_ratio            1.46    1.42    1.52    1.55    1.38    1.55    1.39    1.55    0.5 to 2     1.61
peaking_gain1       0       0       0.29    0       0       0.08    0       0.32    <= 3         0.16       dB
peaking_gain10      0       0       0       0       0       0       0       0       <= 3         0          dB
peaking, 2 pF, g1   0.43    0       1.00    0.35    0.56    0.66    0.22    1.05    <= 3         0.86       dB
peaking, 2 pF, g10  0       0       0       0       0       0       0       0       <= 3         0          dB
ioffset, - 3 sigma  -1.16   -1.37   -0.79   -0.66   -1.66   -0.63   -1.34   -0.38   >= -2.5      -1.84      uA
ioffset, + 3 sigma  0.48    0.47    0.64    0.76    0.20    0.74    0.56    0.98    <= 2.5       1.03       uA
ioffset sigma       0.273   0.307   0.238   0.236   0.310   0.229   0.317   0.226                0.350      uA
vos                 1.59    5.35    5.31    2.03    2.66    1.42    2.88    1.62    -2 to 2      5.61       mV
idd                 368.2   362.2   373.2   368.9   367.7   364.4   367.7   362.2   <= 400       372.9      uA
thd_db              -56.5   -55.1   -58.4   -56.2   -57.2   -55.7   -57.0   -56.2   <= -40       -55.4      dB
thd_centred         -57.1   -57.6   -56.4   -55.6   -58.5   -55.9   -58.4   -56.3   <= -40       -56.0      dB
topgain             -0.05   -0.06   -0.05   -0.06   -0.04   -0.06   -0.05   -0.06   -0.5 to 0.5  -0.06      dB
topgain_centred     -0.05   -0.05   -0.05   -0.06   -0.04   -0.06   -0.04   -0.06   -0.5 to 0.5  -0.06      dB
rin_1mhz            920     800     1076    1095    779     1117    781     1126    <= 200       1168       ohm
headroom            76.3    51.9    57.9    51.5    59.6    88.0    60.5    61.7    >= 50        51.5       mV
Cp                  526     566     486     576     476     533     522     492                             fF
==================  ======  ======  ======  ======  ======  ======  ======  ======  ===========  =========  ======

Every binding row, the own row headroom and the own stability rows are met
at every corner on the extraction. The wiring adds 25 to 27 fF to Cp, and
bw_gain10 stays at 12.75 MHz at worst (ff_hot_low), against 12.81 MHz on the
schematic. The least headroom is 51.5 mV (M3 at ff_hot_low) on both, and
M30 at ss_hot_low, the crossing of finding 21 of "Design review of the OTRA
plan", keeps the corner's least margin of 61.7 mV. The input resistance
falls by 3 to 4 %, and the offset sigma is 9 to 14 % lower than on the
schematic, for reasons that were not studied. The stretch rows vos (5.35 mV at ss_cold_low), rin_1mhz (1126
ohm at ss_hot_low) and area (73,258 um2 against 20,000 um2) are missed; the
rest are met.

The share of Cp that Cc sets on the extraction was measured by ``make
study-cc-layout``, which runs ``cosine-gain share`` on the netlist of
``signoff extract`` and on a copy without its Cc, at commit c083143 (the
same layout). It is given below beside the schematic figure of Section 9.

=============  ==============  ==============  ==========  ==========
Corner         Cp with Cc      Cp without Cc   Share       Schematic
=============  ==============  ==============  ==========  ==========
tt             526.3 fF        83.0 fF         84.2 %      88.6 %
ss_cold_low    566.4 fF        81.2 fF         85.7 %      89.8 %
ff_hot_high    486.7 fF        84.9 fF         82.6 %      87.2 %
ff_hot_low     575.9 fF        86.3 fF         85.0 %      89.0 %
ss_cold_high   476.5 fF        80.2 fF         83.2 %      88.0 %
sf_hot_low     533.5 fF        86.3 fF         83.8 %      88.1 %
fs_cold_low    522.0 fF        81.3 fF         84.4 %      88.8 %
ss_hot_low     492.3 fF        86.4 fF         82.5 %      87.1 %
=============  ==============  ==============  ==========  ==========

The wiring on Z (51.7 fF, Section 7) raises Cp without Cc from 54 to 61 fF
to 80 to 86 fF, so the least share falls from 87.1 % to 82.5 %, still above
the cc_share_target of 80 %.

9. Cc study
===========

Cc is meant to set Cp, so that Cp is a linear MIM capacitance that moves
little with the corner and an opened Cc is caught. ``make study-cc`` at
commit 1786b03 ran ``cosine-gain share otra``, which measures Cp with the
dc testbench on the schematic and on a copy without Cc, and then every
testbench on the copy at all eight corners. The share of Cp that Cc sets
is 1 - Cp(without Cc) / Cp, and is given below with the sizer's prediction.

==================  ======  ======  ======  ======  ======  ======  ======  ======
Figure              tt      ss_cl   ff_hh   ff_hl   ss_ch   sf_hl   fs_cl   ss_hl
==================  ======  ======  ======  ======  ======  ======  ======  ======
Cp (fF)             500.1   539.6   460.1   550.9   451.1   508.2   497.1   465.3
Cp without Cc (fF)  57.1    55.2    59.0    60.5    54.0    60.4    55.6    59.9
Cc share (%)        88.6    89.8    87.2    89.0    88.0    88.1    88.8    87.1
predicted (%)       88.7    89.9    87.4    89.2    88.2    88.3    88.9    87.3
==================  ======  ======  ======  ======  ======  ======  ======  ======

Cc sets 87.1 % of Cp at least, above the spec's cc_share_target of 80 %,
and the prediction agrees within 0.2 points at every corner. A check of the
arithmetic by hand (500 fF with Cc and 60 fF without give 88 %) is the test
study.share_hand.

Without Cc the loop is close to oscillation. The rows of the copy are given
below, from the same run.

==================  =================  =================  ===========
Row                 Without Cc         With Cc            Limit
==================  =================  =================  ===========
stability_gain1     18.0 to 31.4 dB    0 to 0.86 dB       <= 3 dB
stability_gain10    15.6 to 32.2 dB    0 dB               <= 3 dB
peaking_gain1       21.7 to 31.4 dB    0 to 0.16 dB       <= 3 dB
peaking_gain10      15.6 to 17.5 dB    0 dB               <= 3 dB
bw_gain10           54.3 to 64.5 MHz   12.8 to 18.4 MHz   >= 10 MHz
bw_ratio            1.15 to 1.18       1.43 to 1.61       0.5 to 2
rm_db               148.6 to 150.7     148.6 to 150.7     >= 100
thd_db              -66.4 to -63.3 dB  -58.9 to -55.4 dB  <= -40 dB
rin_1mhz            1082 to 1600 ohm   810 to 1168 ohm    <= 200 ohm
==================  =================  =================  ===========

Both own stability rows fail at every corner and both loads, by 12.6 dB at
least, and the stretch peaking rows of the limits fail too. Every other
binding row is met without Cc, and the DC rows, offset, vos, idd and the
headroom read the same as with Cc. The thd testbench reads lower
distortion without Cc, because the loop gain at 1 to 3 MHz is higher, and
shows no oscillation at its 0.4 Vpp. The opened-Cc fault is therefore to
name spec:stability_gain1, with the faults issue.

10. INP tied to VREF
====================

The pin table leaves INP open or fed from a high-impedance source. The
testbench inptied ties INP to VREF through a 0 V source, in the offset
connection of the offset testbench, and was run with ``signoff sim
signoff/otra.toml inptied --schematic`` at every corner and with 30
mismatch samples at tt, at commit 1786b03. No row reads it. Its figures are
given below beside the open INP of the offset testbench (the nominal
ioffset and V(INN) - VREF of the op run).

====================  ======  ======  ======  ======  ======  ======  ======  ======
Figure                tt      ss_cl   ff_hh   ff_hl   ss_ch   sf_hl   fs_cl   ss_hl
====================  ======  ======  ======  ======  ======  ======  ======  ======
ioffset, tied (uA)    +0.05   +5.01   -4.99   -0.93   +0.86   +0.56   +1.90   +1.27
I(INP), tied (uA)     +0.39   +5.31   -4.70   -0.93   +1.57   +0.50   +2.24   +0.94
ioffset, open (uA)    -0.36   -0.48   -0.08   +0.04   -0.76   +0.04   -0.42   +0.28
INN-VREF, open (mV)   -0.6    -4.4    +4.2    +0.9    -1.7    -0.5    -1.9    -0.7
====================  ======  ======  ======  ======  ======  ======  ======  ======

I(INP) is the current that the tie sends from VREF into INP. Open, INP rests
where M1 copies G, near V(INN). Tied, it is held at VREF, so the current
that M1 needs to move INP by that amount flows in, about (V(INP) - VREF)
(gm1 + gmb1), and reaches OUT as ioffset. The 30 samples at tt put the tied
ioffset between -0.92 and +1.69 uA with a sigma of 0.55 uA, against 0.31 uA
with INP open. With M15 at four whole copies of M24 (commit 3c810c0) the
tied ioffset was -11.1 uA at ff_hot_high and -3.5 to -6.6 uA at six more
corners (the same testbench at commit 6724575), which matches the review's probe (-6.1 uA at tt, -11.7 uA at
ff_hot_high). A tied INP therefore costs up to 5 uA, twice the limit of the
offset row, and is not allowed.

11. Revision A
==============

Revision A, the first design that landed (commit 0fbdc09, re-sized at
commit e9ff1e2), had M2's drain on Z, with a replica M19 of the output stage
setting D1. Its Z window ran from VREF + VDSsat2 up to VDD - VSG14, about
0.16 V, while VSG14 moved by 0.2 V over the corners. M14 had to be 1000 um
by 0.3 um in deep weak inversion to hold the headroom, and its overlap
capacitance (0.36 pF) set Cp, with Cc of 2.1 um square setting 1.3 to 1.7 %
of it. An opened Cc then changed no row, and the Cp moved with the bias of
the widest device. Its Rz fell with the resistance at INN, so the coarse
VGA stage's top code (R1 = 1 kohm) read -1.24 to -1.90 dB with OUT centred.
The design study of revision A ("Sizing of the OTRA", Section 9) recorded
the sizings that showed both out of reach while Z carries M2's drain, and
the probes of architecture Section 2.7 led to revision B, which keeps every
device group of the reference design. Its worst figures are given in the
table of Section 6.
