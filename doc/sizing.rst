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
feed       M24, M15, M31, M28      2       20     1 unit, M15 4 x M24 trimmed, M31 one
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
their diode M24, M15 before its trim (Section 3.3). M20 and M27 run at the current density of M16, and M30 at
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

M15 feeds M3, and V(INN) - VREF is VGS3 - VGS2. M3 has VDS equal to its own
VGS while M2 sits at F - INN, and M15 copies M24 at VSD = VDD - G, so four
whole copies leave V(INN) from -0.4 to +9.7 mV off VREF over the corners.
After the feed trim of F, made with M15 at the whole copy, the finger count
of M15 is moved, within a quarter of the copy, to the one with the least
worst predicted \|V(INN) - VREF\| over the corners. The search steps one
finger at a time from the copy in each direction while the worst falls, and
of worsts within 1 uV it keeps the smaller move. It takes M15 from 40 to 35
fingers and the predicted worst from 9.5 to 4.5 mV. The trim moves the
offset only through (V(INN) - VREF)/Rf, about 0.2 uA, so the feed trim of
F is not made again. Made before it, the trim of M3 let the feed trim trade
M26 against M28 by several fingers (M26 from 9 to 1 and M28 from 9 to 13)
for small gains in the worst offset, which is why the order is fixed.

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
``cosine-gain size otra`` at commit 1786b03. A finger is W divided by the
finger count.

======  ====  ======  ======  =======  ================================
Device  Type  W (um)  L (um)  Fingers  Set by
======  ====  ======  ======  =======  ================================
M1-M3   n     230     2       23       input gm/ID
M8-M11  n     40      5       4        IB in bias units
M12     p     390     2       39       mirror gm/ID
M13     p     390     2       39       mirror gm/ID
M14     p     40      0.5     4        Z window
M15     p     350     2       35       four times M24, trimmed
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

The prediction of commit 1786b03 is compared below with
``signoff sim signoff/otra.toml BENCH --schematic`` of the dc, ac, rin, op
and topgain testbenches on the schematic of the same commit, at tt and at
the two corners that bind the Z window. ``cosine-gain compare otra`` holds
the first seven lines at tt within a factor of sqrt(2), and also
V(INN) - VREF, its \|mean\| + 3 sigma over 30 mismatch samples, the sigma of
ioffset over the same samples and the top-code gain error with OUT centred.
It passed at that commit with ratios of 0.727 (ioffset sigma) to 1.171
(fo).

==================  =========  =========  =========  =========  =========  =========
Figure              tt pred.   tt meas.   ff_hl      ff_hl      ss_hl      ss_hl
                                          pred.      meas.      pred.      meas.
==================  =========  =========  =========  =========  =========  =========
Ro (Mohm)           32.58      32.51      31.24      30.80      26.99      26.95
Cp (fF)             426        500        473        551        394        465
fo (kHz)            11.47      9.79       10.76      9.38       14.95      12.70
bw_gain1 (MHz)      23.42      23.23      20.94      20.66      26.05      25.05
bw_gain10 (MHz)     14.49      15.37      12.09      12.81      14.82      15.64
bw_ratio            1.616      1.512      1.732      1.613      1.757      1.602
rin_inp (ohm)       865        818        1010       955        1037       980
rin_inn (ohm)       1036       953        1212       1130       1262       1168
idd (uA)            368.2      368.2      368.7      368.7      362.2      362.2
headroom (mV)       77.5       76.4       51.2       51.5       61.5       61.7
ioffset sys (uA)    -0.354     -0.361     0.046      0.045      0.283      0.280
V(INN)-VREF (mV)    -0.64      -0.64      0.90       0.93       -0.69      -0.67
top-code (dB)       -0.047     -0.047     -0.061     -0.062     -0.060     -0.060
==================  =========  =========  =========  =========  =========  =========

The corner names are shortened: ff_hl is ff_hot_low and ss_hl is
ss_hot_low. The top-code line is the gain error with OUT centred. Cp is
predicted 14 to 15 % low at these corners, with Ro within 1.5 %, so the
missing part is capacitance at Z or across M14 of about 60 fF. bw_gain10 is
predicted 5 to 6 % low and the bandwidth ratio 7 to 10 % high. The least
headroom of the schematic, 51.5 mV, is that of M3 at ff_hot_low (51.2 mV
predicted). The random part of ioffset is predicted at 0.19 to 0.26 uA
against a sigma of 0.26 to 0.35 uA over the 30 samples, and that of
V(INN) - VREF at 0.35 to 0.36 mV against 0.38 to 0.41 mV.

The largest peaking at gain 1 with 2 pF is 0.86 dB at ss_hot_low, against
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

8. Design study of revision B
=============================

The runs of this study were made on the committed schematic of commit
1786b03, and on trial netlists written by ``cosine-gain netlist otra
--sizes`` from a changed copy of the sizes and run with ``signoff sim
signoff/otra.toml BENCH --schematic -D schematic=...`` at all eight
corners, with the testbenches of that commit (the same since commit
3c810c0 but for the added inptied). The offset testbench ran with 30
mismatch samples. A figure that is only predicted by the sizer is called
so.

8.1 Cc and Cp
-------------

Cc is the design variable of Cp in revision B. ``make study-cc`` measured
the share of Cp that Cc sets at 87.1 to 89.8 % over the corners, against
87.3 to 89.9 % predicted and the cc_share_target of 80 %. Without Cc the
stability rows fail at every corner (peaking of 18.0 to 31.4 dB at gain 1),
and every other binding row is met. The figures are in "OTRA for a single
1.2 V supply", Section 9.

8.2 Input offset voltage and top-code gain
------------------------------------------

The own stretch rows topgain and topgain_centred hold the gain error of the
coarse VGA stage's top code (Rf = 64 kohm, R1 = 1 kohm) within 0.5 dB, at
the amplifier's own operating point and with OUT centred on VREF. The row
vos holds \|mean\| + 3 sigma of V(INN) - VREF within 2 mV. In revision B,
Rz no longer falls with R1, so the loop gain at the top code is about 65
times that of revision A, and topgain_centred reads -0.040 to -0.062 dB.
topgain is set by V(INN) - VREF, which the top code puts on OUT 65 times.

The systematic part of V(INN) - VREF is VGS3 - VGS2. M3 has VDS equal to its
own VGS, while M2 sits at F - INN, 0.1 to 0.2 V higher at the hot corners,
and a level at M3's drain that tracked F would take the headroom of M12 and
M13 at ss_cold_low ("Design review of the OTRA plan", finding 28). The
attempts on revision B are given below, each at its worst corner. The first
line is the sizes of commit 3c810c0, which differ from the committed ones
only in M15.

=============================================  ======================  ==================  ========================================
Sizing                                         vos                     topgain             Other rows
=============================================  ======================  ==================  ========================================
M15 at four whole copies, 40 fingers           10.87 mV (ff_hot_high)  -15.80 dB (ff_hh)   every testbench, all met
M15 trimmed to 35 fingers (committed)          5.61 mV (ss_cold_low)   -0.061 dB (ss_hl)   every testbench, all met
M15 at 36 fingers                              6.53 mV (ff_hot_high)   -0.059 dB (ss_hl)   op and offset, met
input gm/ID 22 (M1 to M3 140 um), M15 at 40    10.29 mV (ff_hot_high)  -1.83 dB (ff_hh)    all but thdc, met; rin 1312 ohm
M1 to M3 at 4 um, M15 at 35                    6.58 mV (ss_cold_low)   -0.069 dB (ss_hl)   stability_gain1 3.56 dB (2 pF, ff_hh)
M1 to M3 at 4 um, M15 at 37                    5.14 mV (ff_hot_high)   -0.062 dB (ss_hl)   stability_gain1 3.57 dB (2 pF, ff_hh)
=============================================  ======================  ==================  ========================================

The column "Other rows" names the testbenches that ran besides offset and
topgain and what they found. The corner names are shortened as in
Section 6, with ff_hh for ff_hot_high.

The trim of M15 moves V(INN) - VREF by 0.8 to 1.1 mV a finger at every
corner, so it centres the spread of the input offset voltage over the
corners but cannot narrow it. That spread, about 9 mV from ss_cold_low to
ff_hot_high, comes from the VDS difference of M3 and M2, and 3 sigma of
mismatch (1.2 mV) adds to it. A lower input gm/ID raises VGS3 and so VDS3,
but the sizer then widens the input less and Rin rises, and it narrowed
the worst figure by only 0.6 mV. Longer input devices lower the drain's
effect on VGS, but the sizer found no sizing with L = 4 um: M3 kept only
44.8 mV at ff_hot_low, and a trial spec with peaking_budget at 2.1 dB
stopped on that floor. With the committed widths at 4 um the gate area of
the inputs doubles, and stability_gain1 fails with 2 pF at ff_hot_high.
Trimmed to M15 at 37 fingers, that sizing reads 5.14 mV, the least of the
attempts, but with an own binding row failed it is not a design.

The row vos therefore stays a missed stretch row, with the three attempts
on revision B recorded as out of reach in ``signoff/otra.toml`` and the
committed 5.61 mV as the best figure of a sizing that meets every binding
row. The trim of M15 meets topgain at every
corner, so that row carries no record. The VGA must still add DC offset
cancellation. At the top code the committed input offset voltage with 3 sigma
of mismatch puts up to 0.37 V on OUT, and the ioffset row at its limit of 2.5 uA would add
0.16 V.

9. Revision A
=============

Revision A, whose M2 drained into Z, was sized by the rules of its own
sizer (commits 5eff0bd and e9ff1e2). Its Z window was VREF + VDSsat2 from
below and VDD - VSG14 from above, so M14 ran in deep weak inversion at
1000 um by 0.3 um, and the headroom at the ends of the swing was traded
against the bandwidth margin through the overlap capacitance of M14
(0.36 pF). Its design study sized several variants of the output stage
and the input group and ran each on the schematic at every corner. The best
split that held the headroom row left Cc at 2.1 um square, 1.3 to 1.7 % of
Cp, and the largest share, 51 to 57 % with M14 at 40 fingers, left M2 at
14.6 mV above VDSsat. The top code read -1.24 to -1.90 dB with OUT centred,
a loop gain of 4.1 to 6.5, because the cascode of M2 no longer lifted Z
once R1 was small, and a loop gain of 17 needed about four times the
transresistance at Z, for which the Z window had no room. Both were out of
reach while Z carried M2's drain, and revision B was chosen from the probes
of architecture Section 2.7.
