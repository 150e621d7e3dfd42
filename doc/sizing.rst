=====================================
Sizing of the OTRA
=====================================

1. Description
==============

``cosine-gain size otra`` sizes every device of revision B of the OTRA
(architecture, Sections 2.2 to 2.4) from three inputs: the design intent in
``spec/otra.tcl``, the corners and rows of ``signoff/otra.limits.toml`` and
the device tables of ``make tables``. It never runs a simulation. Each
operating point is found in the gm/ID tables at the corner's supply,
temperature and models, and every choice is checked at all eight corners.
The sizer writes ``design/otra/otra.sizes`` and ``design/otra/prediction.tsv``.
``cosine-gain netlist otra`` then writes the schematic and its eight
testbenches from the sizes, and ``cosine-gain compare otra`` holds the
prediction to ngspice at tt.

In revision B, M2 and M13 drain into the low-impedance node F. The
common-gate M27 passes the current of F into Z, and the NMOS cascode M30
over the sinks M18 and M29 (node X) loads Z from below. The sizer is split
in two. ``lib/otra_b.tcl`` holds the topology: device groups, nets, the walk
along the bias chain, the small-signal network and the helper rules.
``lib/sizer.tcl`` holds the method: the gm/ID search, the margins, the
corner loop, the node solve and the checks.

The same inputs give byte-identical files. ``make signoff`` sizes and writes
the OTRA again under ``build/otra``, and the sign-off requires the committed
files to equal that rebuild.

2. Design intent
================

The limits leave the following choices to the design. They are the keys of
``spec/otra.tcl`` in SI units.

==================  ==============  ===============================================
Key                 Value           Use
==================  ==============  ===============================================
ib                  40 uA           bias current into IBIAS
bias_unit           10 uA           current of one bias finger (10 um by 5 um)
finger              10 um           finger width of every transistor
headroom            50 mV           least VDS - VDSsat of every saturated device
bw_margin           1.2             bw_gain10 at least 1.2 times its limit
ratio_margin        1.1             bw_ratio at most its limit over 1.1
offset_budget       2.0 uA          \|systematic ioffset\| + 3 sigma
rin_budget          1.5 kohm        1/(gm1 + gmb1) at every corner
peaking_budget      2.0 dB          predicted peaking at both gains and both loads
thd_budget          -43 dB          predicted THD of the thd testbench
rf, r1_gain1        20 kohm         feedback and gain-1 input resistor
r1_gain10           2 kohm          gain-10 input resistor
rload, cload        10 kohm, 1 pF   load on OUT
cload_most          2 pF            largest load of the datasheet
swing               0.2 V           OUT swing around VREF where headroom is held
input_range         20 uA           peak current into INN over which M27 stays on
cascode_headroom    80 mV           margin of M16 that sets RS
mirror_headroom     60 mV           margin of M12, M13, M26 and M28 that sets RL
rs_width, rl_width  1 um, 1 um      width of RS and RL
cs_side             10 um           side of Cs
output_fingers      1 to 6          finger counts searched for M14
output_lengths      0.3, 0.5 um     lengths searched for M14
replica_series      3 to 6          transistors in series searched for M33
replica_lengths     4, 5 um         lengths searched for M33
rf_top, r1_top      64k, 1 kohm     coarse VGA stage at its top code
vos_target          2 mV            \|V(INN) - VREF\| + 3 sigma, reported
topgain_target      0.5 dB          top-code gain error, reported
cc_share_target     80 %            share of Cp that Cc sets, reported
==================  ==============  ===============================================

The bench conditions and the swing are held to the values of the limits.
The peaking budget stays 1 dB under the 3 dB of the stability rows, because
the node model leaves out the INP side (Section 4.2). The last three keys
are targets that no row of the limits holds. The sizer prints every corner
that misses one, and does not stop.

The channel length and the gm/ID at tt of each group are given below,
together with the branch currents in bias units. The bias units, M14 and
M33 are sized by current and by the windows of their nodes, not by a
gm/ID.

=========  ======================  ======  =====  =====================================
Group      Devices                 L (um)  gm/ID  Current
=========  ======================  ======  =====  =====================================
input      M1, M2, M3              2       24.5   IB each
bias       M8 to M11, sinks, M33   5              one finger a bias unit
mirror     M12, M13                2       19     IB plus the M16 current
feed       M24, M15, M31, M28      2       20     1 unit, M15 four times M24, M31 one
cascode    M16, M20, M27           0.5     27     M16 0.5 unit, M20 2 units, M27 the fold
shift      M25, M26                4       20     0.5 unit each
ncascode   M30, M32                1       20     M30 the fold, M32 one unit
output     M14                                    load of 12 units
=========  ======================  ======  =====  =====================================

3. Sizing rules
===============

3.1 Groups at their gm/ID
-------------------------

Each group is sized at tt from its gm/ID, its length and its current. The
current density ID/W is read from the table at that gm/ID with VDS = 0.3 V
(and VSB = VREF for the input devices), and the width is rounded to whole
10 um fingers. The bias mirror is built of unit fingers, so M8 to M11 have
IB/bias_unit fingers each (1:1), M17 and M23 one finger, M21 two and M22
the twelve fingers of its load current. M15 and M31 repeat the fingers of
their diode M24. M20 and M27 run at the current density of M16, and M30 at
that of its replica M32.

3.2 Bias current
----------------

IB must keep 1/(gm1 + gmb1) within rin_budget at every corner, because the
bandwidth ratio follows the input resistance. M1 is taken at IB with
VDS = 0.3 V and its source on VREF. A low IB stops the sizer with the corner
that fails and the IB, in whole bias units, that would meet the budget.

3.3 Fold and feed of F
----------------------

M27 carries the fold current at rest, so that it stays on while up to
input_range flows into INN. The fold is input_range in an even number of
bias units (two), because the sinks M18 and M29 at X carry it in two
halves. M16, M26 and M28 feed F with the fold: M16 the sink less the shift,
M26 the shift and M28 the rest, as copies of the diode M24. M23 runs at
VDS = PB and not at VGS8, and M26 and M28 at VSD = VDD - F, so whole copies
leave a surplus of 0.6 to 1.7 uA in M2 over the corners, which is
systematic offset. The
finger counts of M26 and M28 are therefore set together, each within three
of the copy, to the pair with the least worst \|systematic ioffset\| over the
corners. One finger of M28 moves the offset by about 1.1 uA and one of the
longer M26 by about half that.

3.4 Level of D1 and F
---------------------

RL holds R one drop of the M21 current below VDD, and M20 at the current
density of M16 sets VBC one VSG below R. M16 then holds D1 at VBC + VSG16,
and M27 holds F at the same level, so VSD12 and VSD13 are about the RL
drop. RL is the shortest length, in whole microns, that gives M12, M13, M26
and M28 mirror_headroom at every corner with OUT at VREF. A longer RL takes
the room of M27 above Z and of M1 to M3. The drop follows the rppd corner
and the margins the MOS corner, so ss_hot_low (rppd bcs) binds.

3.5 RS
------

M16 keeps VSG12 - VSG16 + V(RS) above its VDSsat. The drop on RS follows the
rppd corner while the transistor terms follow the MOS corner, so RS is
sized at every corner for the cascode_headroom of M16, and the longest
length, in whole microns, is taken.

3.6 Replica bias of M30
-----------------------

M30's gate VNC comes from M32, a replica of M30 at its current density,
stacked on M33, whose gates are VNC too (a Sooch cascode bias). M31 feeds
the replica with one unit from PB. M33 runs below saturation by design: a
sink with its gate on IBIAS in series with the current source M31 would
leave XR undefined. A strong-inversion diode in place of the replica left
M30 26.7 mV at ss_hot_low ("Design review of the OTRA plan", finding 21).

The width over length of M33 that sets XR is about a fifth of a unit sink,
which a single transistor of 10 um fingers cannot reach, and a narrower
finger carries less than its share of a 10 um finger (12 % less at 2.3 um
by 5 um at ss_hot_low, from an ngspice operating point of both), which the
tables do not hold. M33 is therefore a stack of transistors of one 10 um
finger in series, which the tables model exactly, one device at a time from
the bottom. A longer stack lifts X, which the sinks need, and takes the
room of M30 from Z - X. The count and length are the pair with the largest
least margin of M18, M29 and M30 over the corners and the swing. Devices
that X does not move are left out of this search.

3.7 M14 and the Z window
------------------------

M14 sets Z = VDD - VSG14, and Z shares the room between M27 above it
(F - Z) and M30 below it (Z - X). The window must hold with OUT at VREF and
at VREF - swing and VREF + swing, because M14 then carries 30 uA less or
more for the load and Rf, and Z moves with its VSG. M22 sinks twelve units
so that M14 swings between 90 and 150 uA and Z moves less. Every finger
count and length of the spec is scored by the least margin of M27 and M30
over the corners and the swing, and the best three are tried in turn with
their own level, shift, replica, feed and Cc. Only a miss of headroom,
peaking or THD moves on to the next. ff_hot_low, where the RL drop is
largest and VSG14 smallest, binds M27, and ss_hot_low binds M30.

3.8 Cc
------

Cc takes what the bandwidth margins leave of Cp. Its value at each corner
comes from the cap_cmim corner of that corner, so the wcs corners bind. The
largest side, in steps of 0.1 um from 2 um to 40 um, that keeps the
predicted bw_gain10 at 12 MHz or more and bw_ratio at 1.82 or less at every
corner is taken. The bandwidth ratio rises with Cc in this circuit, and
ff_hot_low binds both. ratio_margin is 1.1 and not 1.2, because the model
predicts the ratio up to 10 % high. A first sizing with a margin of 1.2 and
a model without VBC and IBIAS gave Cc of 12.4 um square, where the schematic
peaked by 3.46 dB at gain 1 with 2 pF at ss_hot_low. Cc is 16 um by 16 um and sets 87 to 90 % of the
predicted Cp.

3.9 Checks
----------

The sized circuit is predicted at all eight corners and held to the floor
and margins of Section 2 and to the rows rm_dc and idd. The headroom floor
is held at the three output levels, and the peaking budget at gain 1 and
gain 10 with cload and with cload_most. The first figure that fails stops
the sizer with its corner and numbers, and no file is written. The targets
are compared last, and each miss is printed with its corners and figures.

4. Models
=========

4.1 Operating point
-------------------

The operating point follows the bias chain in the offset connection, with
INP open and OUT at VREF or at either end of the swing. Away from VREF, M14
carries the current of M22 at its drain voltage plus swing/rload and
swing/rf, as in the op testbench, which holds OUT there with a current into
INN. VGS of each device is found from its current by interpolating log(ID)
between the 25 mV points of the table, because the current doubles every
25 mV in weak inversion. The walk runs from the diode M8 to the sinks, the
diode M24 and its sink M23 (node PB), the node G where M15 and the diode M3
carry one current, the level of RL and M20 (VBC), the replica of M30 (VNC
and XR), the output stage (Z from M14 at the current of M22), X where M30
passes what M18 and M29 take, the mirror loop of M12, M16 and RS (D1, P and
P2), and F, where M27 carries the current of M30. M2 carries what M13, M26
and M28 leave after M27, which gives V(INN), and the systematic ioffset is
(V(INN) - VREF)/Rf + I11 - I2. Each device's margin is VDS - VDSsat of the
table. Every node solve is a false-position search to 1 uV.

4.2 Small signal
----------------

INN, F, Z and OUT, with the bias nodes VBC and IBIAS, form a six-node
circuit, which the sizer solves at every frequency of the testbenches' own
sweeps. VBC is the gate of M27. Its conductance is only
gm20 / (1 + (gm20 + gmb20) RL), so above a few MHz the gate-source
capacitance of M27 makes it follow F, and M27 passes less of the current of
F. IBIAS carries the gates of every sink, and the gate-drain capacitance of
M22 ties it to OUT, so its swing moves the currents of M11, M18, M29, M21
and M22. Without these two nodes the model predicted 1 dB less peaking at
gain 1 than the ac testbench measured (an ngspice ac run of the schematic
at tt, which probed both nodes). The INP side (D1, P, P2 and INP), which
also moves VBC through M16, is left out, and the model still predicts
bw_gain10 5 to 6 % low and so the bandwidth ratio 3 to 10 % high
(Section 6). The
relations below are printed beside the node solution.

==================  ==========================================================
Quantity            Relation
==================  ==========================================================
Rin (INP)           1 / (gm1 + gmb1 + gds1), with the capacitance at INP
Rz from above       ro27 (1 + (gm27 + gmb27) RF) + RF, RF = 1 / (gds13 + gds26 + gds28 + gds2)
Rz from below       ro30 (1 + (gm30 + gmb30) RX) + RX, RX = 1 / (gds18 + gds29)
Rz                  the two in parallel
A14                 gm14 (ro14 || ro22 || 10 kohm)
Ro                  Rz A14
Cp                  1 / (Ro wo), wo = 2 pi fo from the -3 dB frequency of Ro(f)
Cp by hand          (Cc + Cgd14)(1 + 1/A14) + C1/A14
Cc share            Cc (1 + 1/A14) / Cp by hand
Rm textbook         1 / (2 lambda IB), lambda the mean gds/ID of M2 and M13
==================  ==========================================================

Each gds is taken at its own VDS and VSB from the tables, so the body effect
of M27 and M30 is included. Cgd is the intrinsic part and the overlap, and
every capacitance is taken at the device's finger count, because the kit
divides the outer fringe by it. C1 holds every capacitance at Z, and C2 the
load, M14 and M22 at OUT. The closed loop at gain 1 and gain 10 is the same
circuit with Rf and R1, and its bandwidth and peaking are read with the
edge and peak rules of the ac testbench. rin_inn is the node impedance of
INN at 1 MHz in open loop. The top-code gain is the node solution at 1 kHz
with rf_top and r1_top, against rf_top/r1_top. The textbook Rm is 23 to
28 kohm against the predicted Rz of 2.1 to 2.6 Mohm, because both outputs at
Z are cascoded.

4.3 Distortion
--------------

The THD of the thd testbench (gain 10, 0.4 Vpp at 1 MHz) comes from M14's
drain current expanded in VSG around its operating point as
g1 v + g2 v^2 + g3 v^3, with g2 and g3 from the table by central
differences of 20 mV. The swing at Z that the closed loop needs for the
output amplitude gives harmonic currents g2 vz^2 / 2 and g3 vz^3 / 4, which
enter OUT and which the closed loop at 2 f0 and 3 f0 turns into output
voltage.

4.4 Offset
----------

The random offset current adds, at INN's balance, every current term that
meets there: the pairs M10 and M11 and M12 and M13, and M17, M18, M29, M25,
M26 and M28 on their own (gm sigma VT and ID sigma beta, with gm at each
corner), and M2 against M3 through Rf. The pair coefficients are those of
the characterisation, and a single device has 1/sqrt(2) of them. The input
offset voltage V(INN) - VREF is VGS3 - VGS2 at the operating point. Its
random part adds M2 against M3 directly, and every current error between
M2 and M3 over gm2 + gmb2. M3 carries what M15 copies from M24, which takes
the unit of M23, so the error of M23 counts times the current ratio of M15
to M23.

5. Sizes
========

The sizes below are those of ``design/otra/otra.sizes`` as written by
``cosine-gain size otra`` at commit 3f598d3. A finger is W divided by the
finger count.

======  ====  ======  ======  =======  ================================
Device  Type  W (um)  L (um)  Fingers  Set by
======  ====  ======  ======  =======  ================================
M1-M3   n     230     2       23       input gm/ID
M8-M11  n     40      5       4        IB in bias units
M12     p     390     2       39       mirror gm/ID
M13     p     390     2       39       mirror gm/ID
M14     p     40      0.5     4        Z window
M15     p     400     2       40       four times M24
M16     p     60      0.5     6        cascode gm/ID
M17     n     10      5       1        sink unit
M18     n     10      5       1        half the fold
M20     p     240     0.5     24       density of M16, two units
M21     n     20      5       2        replica units
M22     n     120     5       12       load units
M23     n     10      5       1        feed unit
M24     p     100     2       10       feed gm/ID
M25     p     100     4       10       shift gm/ID
M26     p     90      4       9        shift, offset trim
M27     p     240     0.5     24       density of M16, the fold
M28     p     90      2       9        rest of the fold, offset trim
M29     n     10      5       1        half the fold
M30     n     20      1       2        density of M32, the fold
M31     p     100     2       10       one unit from PB
M32     n     10      1       1        ncascode gm/ID, one unit
M33     n     5 x 10  4       1 each   five in series, X window
RS      rppd  1       97               M16 margin
RL      rppd  1       42               mirror margin
Cs      cmim  10      10               spec
Cc      cmim  16      16               bandwidth margins
======  ====  ======  ======  =======  ================================

6. Prediction against simulation
================================

The prediction of commit 3f598d3 is compared below with
``signoff sim signoff/otra.toml BENCH --schematic`` of the dc, ac, rin, op
and topgain testbenches on the schematic of the same commit, at tt and at
the two corners that bind the Z window. ``cosine-gain compare otra`` holds
the first seven lines at tt within a factor of sqrt(2), and also
V(INN) - VREF, its \|mean\| + 3 sigma over 30 mismatch samples, the sigma of
ioffset over the same samples and the top-code gain error with OUT centred.
It passed at that commit with ratios of 0.73 (ioffset sigma) to 1.17 (fo).

==================  =========  =========  =========  =========  =========  =========
Figure              tt pred.   tt meas.   ff_hl      ff_hl      ss_hl      ss_hl
                                          pred.      meas.      pred.      meas.
==================  =========  =========  =========  =========  =========  =========
Ro (Mohm)           32.58      32.51      31.23      30.80      26.99      26.95
Cp (fF)             426        500        473        551        394        465
fo (kHz)            11.47      9.79       10.77      9.38       14.95      12.70
bw_gain1 (MHz)      23.43      23.28      20.95      20.70      26.05      25.12
bw_gain10 (MHz)     14.50      15.41      12.09      12.83      14.83      15.70
bw_ratio            1.616      1.510      1.732      1.614      1.757      1.600
rin_inp (ohm)       864        818        1009       954        1037       980
rin_inn (ohm)       1035       951        1212       1129       1262       1166
idd (uA)            371.0      371.0      372.8      372.8      364.1      364.0
headroom (mV)       77.5       76.4       56.1       56.4       61.5       61.7
ioffset sys (uA)    -0.127     -0.128     0.311      0.316      0.551      0.552
V(INN)-VREF (mV)    3.89       4.02       6.21       6.36       4.68       4.77
top-code (dB)       -0.047     -0.047     -0.061     -0.062     -0.060     -0.061
==================  =========  =========  =========  =========  =========  =========

The corner names are shortened: ff_hl is ff_hot_low and ss_hl is
ss_hot_low. The top-code line is the gain error with OUT centred. Cp is
predicted 13 to 17 % low at every corner, with Ro within 1.4 %, so the
missing part is capacitance at Z or across M14 of about 60 fF. bw_gain10 is
predicted 5 to 6 % low and the bandwidth ratio 3 to 10 % high. The least
headroom of the schematic, 51.9 mV, is that of M18 at ss_cold_low with OUT
at VREF + 0.2 V (52.6 mV predicted). The random part of ioffset is predicted
at 0.19 to 0.26 uA against a sigma of 0.26 to 0.35 uA over the 30 samples,
and that of V(INN) - VREF at 0.36 to 0.38 mV against 0.38 to 0.40 mV.

The largest peaking at gain 1 with 2 pF is 0.85 dB at ss_hot_low, against
0.50 dB predicted. The Cp fault of the sign-off, which computes Cp with f in
place of w, fails the comparison on Cp by a factor of 2 pi.

7. Errors
=========

The sizer stops with one line and writes nothing when the spec is missing,
empty or garbled, holds an unknown key or a value out of its range, when a
table is missing or was built for another corner than the limits name, when
the limits name a kit without tables, when a table point lies off the grid,
and when a budget cannot be met. An infeasible budget is reported with the
constraint, the corner and the numbers, for example
``infeasible: Rin = 1/(gm1 + gmb1) is 2217 ohm at ss_hot_low, above
rin_budget 1100 ohm; IB = 20.0 uA is too low, about 50 uA is needed``, which
the committed spec gives with rin_budget 1100 and ib 20e-6.

8. Design study
===============

This section is the study of revision A, whose M2 drained into Z. It is
kept as the record of the attempts that led to revision B (architecture,
Section 2.7). Its figures are those of the commits it names.

8.1 Purpose and runs
--------------------

The sizes of commit 8eb434f met every binding row with OUT at rest, but
left three properties that no row of the limits holds ("Design review of
the OTRA plan", findings 12, 13 and 17). The headroom was held only with OUT
at VREF, although the thd testbench drives OUT to VREF +- 0.2 V. Cc set a
sixth of Cp. The coarse VGA stage's top code (Rf = 64 kohm, R1 = 1 kohm) and
the input offset voltage were not sized for. The study below changes the
design only through ``spec/otra.tcl`` and reruns the sizer, and adds three
own rows that print at every corner: the top-code gain error (topgain, and
topgain_centred with OUT held on VREF), the input offset voltage (vos, 30
mismatch samples) and the THD with OUT centred (thd_centred).

The figures of the two designs compared below were measured on the
schematic with ``signoff sim signoff/otra.toml BENCH --schematic`` for each
of op, dc, ac, offset (30 samples), thd, rin, topgain and thdc, with the
testbenches of commit e9ff1e2. The column "before" is the sizes of commit
8eb434f, written into a netlist by ``cosine-gain netlist otra`` of commit
e9ff1e2, and the column "after" is the committed design of commit e9ff1e2.
The runs with Cc removed are ``make study-cc`` on each. The attempts of
Sections 8.3 and 8.4 were sized from trial specs before that commit and
run with the same op, dc, ac and thd testbenches, except attempt 3 of
Section 8.3, a hand-edited netlist run with a study deck that holds OUT at
the same three levels. A figure of an attempt that is only predicted by the
sizer is called so.

8.2 Changes to the spec
-----------------------

Each change to ``spec/otra.tcl`` and its effect on the sizes is given below.

=======================  ===========  ==========  ========================================================
Key                      Before       After       Effect on the sizes
=======================  ===========  ==========  ========================================================
swing                    (none)       0.2 V       headroom held at OUT = VREF and VREF +- 0.2 V
gmid feed, gmid shift    14, 14       20, 20      M24, M25, M26 40 to 100 um, M15 160 to 400 um
gmid mirror              17           19          M12, M13 270 to 390 um
length output            0.2 um       0.3 um      M14 850/0.2 to 1000/0.3 um, M19 110/0.2 to 130/0.3 um
rf_top, r1_top           (none)       64k, 1k     top-code gain predicted and reported
vos_target               (none)       2 mV        reported
topgain_target           (none)       0.5 dB      reported
cc_share_target          (none)       50 %        reported
=======================  ===========  ==========  ========================================================

The sizer itself changed in two rules. The headroom floor is held at the
three output levels (Section 3.3), and M14 is chosen among the widths that
leave the bandwidth margins with the smallest Cc. RS became 93 um long, and
Cc fell from 7 um to 2.1 um square. idd rose by 1.4 uA at most.

The figures before and after at every corner are given in the following
table. Corner names are shortened as in Section 6.

==========================  ======  =======  =======  =======  =======  =======  =======  =======
Figure                      Sizes   tt       ss_cl    ff_hh    ff_hl    ss_ch    sf_hl    fs_cl
==========================  ======  =======  =======  =======  =======  =======  =======  =======
headroom, OUT at VREF (mV)  before  99.0     52.3     52.0     53.0     80.5     80.0     74.9
\                           after   95.1     62.4     62.9     56.5     84.9     89.9     82.4
headroom, VREF - 0.2 V      before  99.0     56.5     28.1     28.5     80.5     55.6     78.0
\                           after   95.1     66.6     57.8     56.5     84.9     82.1     85.8
headroom, VREF + 0.2 V      before  99.0     39.4     62.5     56.0     80.5     97.5     61.9
\                           after   95.1     50.9     62.9     56.5     84.9     89.9     71.0
bw_gain10 (MHz)             before  13.90    14.46    13.20    12.48    15.38    12.77    14.72
\                           after   13.89    14.84    12.86    12.56    15.25    12.61    14.83
bw_ratio                    before  1.50     1.44     1.57     1.57     1.44     1.58     1.43
\                           after   1.49     1.44     1.56     1.56     1.43     1.57     1.43
Cp (fF)                     before  487      486      493      516      463      503      482
\                           after   497      485      511      522      475      516      489
Cc share of Cp (%)          before  16.4     18.1     14.9     17.3     15.6     16.3     16.5
\                           after   1.5      1.7      1.3      1.6      1.4      1.4      1.6
rm_db (dBohm)               before  127.4    128.8    122.8    122.7    129.1    124.5    128.3
\                           after   128.9    130.0    125.4    125.2    130.4    126.5    129.6
idd (uA)                    before  296.2    289.9    301.9    298.0    294.3    293.7    294.1
\                           after   297.5    290.2    303.1    299.3    295.6    295.1    295.5
thd_db (dB)                 before  -48.3    -46.1    -48.4    -47.2    -48.1    -46.3    -48.2
\                           after   -48.1    -45.8    -49.5    -48.1    -47.8    -46.5    -48.0
thd_db, OUT centred (dB)    before  -47.4    -49.4    -42.8    -42.5    -50.0    -43.6    -49.6
\                           after   -46.8    -48.7    -43.6    -43.2    -49.4    -43.5    -49.1
vos, \|mean\| + 3 sigma     before  1.94     7.05     10.92    8.68     4.76     5.29     3.92
(mV)                        after   2.46     6.22     11.14    8.96     4.01     5.69     3.23
top-code gain error (dB)    before  -1.57    -2.43    -3.94    -2.25    -1.81    -1.78    -1.72
\                           after   -1.34    -2.04    -5.43    -2.37    -1.54    -1.53    -1.46
the same, OUT centred (dB)  before  -1.68    -1.46    -2.11    -2.19    -1.41    -2.15    -1.44
\                           after   -1.49    -1.29    -1.80    -1.88    -1.24    -1.90    -1.26
==========================  ======  =======  =======  =======  =======  =======  =======  =======

The Cc share is measured as 1 - Cp(without Cc)/Cp from the dc testbench of
the two runs of each design. The sizer predicts 1.3 to 1.7 % for the design
after, and 15.2 to 18.5 % for the design before. After the changes every
binding row of the limits and the own headroom row are met at every corner,
with 50.9 mV for M2 at ss_cold_low and OUT at VREF + 0.2 V the least.

8.3 Headroom at the ends of the swing
-------------------------------------

With OUT at VREF - 0.2 V, M14 carries 30 uA less (20 uA of the 10 kohm load
and 10 uA of Rf), its VSG falls and Z rises, so M26 and M13 kept only 28 mV
at the hot corners. With OUT at VREF + 0.2 V, Z falls and M2 kept 39 mV at
ss_cold_low. The Z window must hold both ends at once, and its two ends bind
at opposite corners. In the op run of the sizes before, VSG14 is 0.42 V at
ss_cold_low and 0.22 V at ff_hot_high, so a width of M14 that lifts Z for
M2 at the cold corner takes the same VSD from M13 and M26 at the hot one,
and the sizing could not reach 50 mV by the width of M14 alone. The
attempts are listed below.

1. feed and shift gm/ID 20, mirror 19, M14 at 0.2 um. M25 and M26, with
   M24, go deeper into weak inversion, and M26 gains 17 mV at ff_hot_high.
   The least margin is 43.1 mV (M13 at ff_hot_high, VREF - 0.2 V) against
   43.9 mV for M2 at ss_cold_low, VREF + 0.2 V. Cc falls to 3.3 um, because
   the sizer widens M14 to 100 fingers to balance the two ends.
2. The same with IB = 50 uA, the feed at 5 units, feed and shift gm/ID 24
   and mirror 20. The least margin is 44.3 mV (M13, ff_hot_high), at an
   idd of 347 uA.
3. M1 to M3 widened from 230 um to 400 um, in a hand-edited netlist with
   the feed and mirror widened as in attempt 1. M2 gains 3 mV at
   ss_cold_low, and M3, whose VDS is its own VGS, falls to 36 mV at
   ff_hot_low.
4. M14 at 0.3 um (the committed design). At 100 fingers the longer channel
   lowers VSG14 by 6 mV at ss_cold_low and raises it by 12 mV at
   ff_hot_high, so the spread of VSG14 over the corners shrinks and both
   ends gain: M2 from 43.9 to 50.9 mV and M13 from 43.1 to 57.8 mV. The
   width with the largest least margin, 110 fingers, leaves no Cc with
   bw_gain10 at 12 MHz, and the rule of Section 3.3 takes 100 fingers.

With bw_margin set to 1.0 in a trial spec, the sizer predicts 53 to 54 mV
for M14 of 110 fingers at 0.3 um, with bw_gain10 at 10.0 MHz, so headroom
and bandwidth margin are traded through the overlap capacitance of M14.

8.4 Cc and Cp
-------------

Cp is (Cc + Cgd14)(1 + 1/A14) + C1/A14. Cgd14 is 0.36 pF in the committed
design, mostly overlap, and C1/A14 about 0.09 pF, so Cc would need to be
about 0.45 pF to set half of Cp, and Cp near 0.95 pF would halve
bw_gain10. The bandwidth rows with their margin allow Cp of about 0.52 pF at
ff_hot_low, so Cc can set the larger share only if Cgd14 falls below about
0.17 pF, which is less than half the width of M14. The attempts are listed
below. Each was sized by the sizer from a trial spec with the headroom
floor at 0, so that it writes its figures, and with cascode_headroom at
50 mV, so that RS stays inside the characterised lengths. Each was run on
the schematic at every corner.

=========================================  ==========  ==========  =========  ============================
Sizing                                     Cc (um sq)  Cc share    bw_gain10  Least headroom
=========================================  ==========  ==========  =========  ============================
committed (M14 100 fingers of 0.3 um)      2.1         1.3-1.7 %   12.56 MHz  50.9 mV (M2, ss_cl, +0.2 V)
sizes of commit 8eb434f (85 of 0.2 um)     7.0         15-18 %     12.48 MHz  28.1 mV (M26, ff_hh, -0.2 V)
attempt 1 with M14 at 40 fingers           12.3        51-57 %     12.39 MHz  14.6 mV (M2, ss_cl, +0.2 V)
IB 60 uA, feed 6 units, M14 at 60 fingers  11.8        39-45 %     12.16 MHz  28.2 mV (M2, ss_cl, +0.2 V)
=========================================  ==========  ==========  =========  ============================

The shares of the last two lines are the sizer's prediction, and the other
figures were measured. The last sizing draws 390 uA at ff_hot_high. Cc sets the larger share of Cp only with M14 at
40 fingers, where M2 keeps 29 mV at ss_cold_low even with OUT at VREF. The
best split that holds the headroom row is the committed one, at 1.7 % at
most. No sizing of this output stage gives both, so the Miller compensation
on cap_cmim stays nominal, and the opened-Cc fault is expected to be a
listed miss.

Cc was taken out of each design and every testbench run at all seven
corners (``make study-cc``). No row changed its verdict at any corner in
either design. On the committed design Cp fell by 1.3 to 1.7 %, bw_gain1
and bw_gain10 rose by 2 % (12.56 to 12.81 MHz at ff_hot_low), rin_inn rose
by 0.5 %, and the DC, distortion and offset figures moved by less than
0.1 dB or 0.1 mV. On the sizes of
commit 8eb434f Cp fell by 15 to 18 % and bw_gain10 rose from 12.48 to
15.90 MHz at ff_hot_low, with no peaking at either gain.

8.5 Top-code gain and input offset voltage
------------------------------------------

With OUT held on VREF, the top-code gain is 1.24 to 1.90 dB low, which is a
loop gain T = Rm'/(Rf + Rin (1 + Rf/R1)) of 4.1 to 6.5 against the 17 that
0.5 dB needs. At R1 = 1 kohm the source of M2 sees R1 || Rf instead of the
output resistance of M11, so the cascode of M2 no longer lifts Z, and Rin
(0.97 to 1.38 kohm into INN) times 65 is as large as Rf or larger. At
ff_hot_low, T of 4.1 gives Rm' of about 0.62 Mohm, so even with Rin at zero
T would be near 10. A loop gain of 17 at every corner needs about four
times the transresistance at Z, which a cascode on M13 would give but the
Z window of Section 8.3 has no room for. The target is out of reach in this
topology at 1.2 V, and the best figure is -1.90 dB at sf_hot_low.

Without offset cancellation the top code is worse, -5.43 dB at ff_hot_high,
because V(INN) - VREF times 1 + Rf/R1 = 65 moves OUT by 0.56 V. The
systematic input offset voltage is VGS3 - VGS2. M3 has VDS equal to its
VGS, and M2 has Z - INN, so V(INN) - VREF follows Z - G: -5.4 mV at
ss_cold_low where Z is 0.18 V below G, and +10.1 mV at ff_hot_high where it
is 0.20 V above. The random part is 0.31 mV (sigma, 30 samples), against
0.39 to 0.40 mV predicted. The 2 mV target is missed at every corner of
the committed design (2.46 mV at tt), and was met only at tt before
(1.94 mV). M1 to M3 at 4 um (the last attempt of the vos row) leave 8.9 mV
at ff_hot_high, so the VDS difference cannot be lengthened away. Holding
the drain of M3 at the level of Z would remove it, but needs a gate above
VDD at ss_cold_low ("OTRA design review", finding 1).

The VGA's offset cancellation must therefore supply the input offset
voltage of 11.1 mV at most (\|mean\| + 3 sigma at ff_hot_high), which at the
top code is a DC current of 11.1 mV x (1/1k + 1/64k) = 11.3 uA into INN,
or 0.72 V at OUT. The ioffset row at its limit of 2.5 uA adds 0.16 V at OUT.
The own rows topgain, topgain_centred and vos print these figures at every
corner, and each carries its attempts as out of reach in the sign-off
configuration.
