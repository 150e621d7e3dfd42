=====================================
Sizing of the OTRA
=====================================

1. Description
==============

``cosine-gain size otra`` sizes every device of the OTRA of the datasheet
"OTRA for a single 1.2 V supply" from three inputs: the design intent in
``spec/otra.tcl``, the corners and rows of ``signoff/otra.limits.toml`` and
the device tables of ``make tables``. It never runs a simulation. Each
operating point is found in the gm/ID tables at the corner's supply,
temperature and models, and every choice is checked at all seven corners.
The sizer writes ``design/otra/otra.sizes`` and ``design/otra/prediction.tsv``.
``cosine-gain netlist otra`` then writes the schematic and its six
testbenches from the sizes, and ``cosine-gain compare otra`` holds the
prediction to ngspice at tt.

The same inputs give byte-identical files. ``make signoff`` sizes and writes
the OTRA again under ``build/otra``, and the sign-off requires the committed
files to equal that rebuild.

2. Design intent
================

The limits leave the following choices to the design. They are the keys of
``spec/otra.tcl`` in SI units.

==================  =============  ===============================================
Key                 Value          Use
==================  =============  ===============================================
ib                  40 uA          bias current into IBIAS
bias_unit           10 uA          current of one bias finger (10 um by 5 um)
finger              10 um          finger width of every transistor
headroom            50 mV          least VDS - VDSsat of every device
bw_margin           1.2            bw_gain10 at least 1.2 times its limit
ratio_margin        1.2            bw_ratio at most its limit over 1.2
offset_budget       2.0 uA         \|systematic ioffset\| + 3 sigma
rin_budget          1.5 kohm       1/(gm1 + gmb1) at every corner
rf, r1_gain1        20 kohm        feedback and gain-1 input resistor
r1_gain10           2 kohm         gain-10 input resistor
rload, cload        10 kohm, 1 pF  load on OUT
cascode_headroom    80 mV          margin of M16 that sets RS
rs_width, cs_side   1 um, 10 um    width of RS, side of Cs
output_fingers      20 to 128      range searched for M14
==================  =============  ===============================================

The channel length and the gm/ID at tt of each group are given below,
together with the branch currents in bias units. The bias units and M14 are
sized by current and by the Z window, not by a gm/ID.

========  ================  ======  =====  ===============================
Group     Devices           L (um)  gm/ID  Current
========  ================  ======  =====  ===============================
input     M1, M2, M3        2       24.5   IB each
bias      M8 to M11, sinks  5              one finger a bias unit
mirror    M12, M13          2       17     IB plus the M16 current
feed      M24, M15          2       14     1 unit, M15 four times M24
cascode   M16, M20          0.5     27     sink less shift (0.5 unit)
shift     M25, M26          4       14     0.5 unit each
output    M14, M19          0.2            load of 8 units, replica 1 unit
========  ================  ======  =====  ===============================

3. Sizing rules
===============

3.1 Groups at their gm/ID
-------------------------

Each group is sized at tt from its gm/ID, its length and its current. The
current density ID/W is read from the table at that gm/ID with VDS = 0.3 V
(and VSB = VREF for the input devices), and the width is rounded to whole
10 um fingers. The bias mirror is built of unit fingers, so M8 to M11 have
IB/bias_unit fingers each (1:1), M17, M18, M21 and M23 one finger, and M22 the
eight fingers of its load current. M15 repeats the fingers of its diode M24
four times. M20 runs at the current density of M16, and M19 at that of M14,
so the replica sets D1 at the level of Z.

3.2 Bias current
----------------

IB must keep 1/(gm1 + gmb1) within rin_budget at every corner, because the
bandwidth ratio follows the input resistance. M1 is taken at IB with
VDS = 0.3 V and its source on VREF. A low IB stops the sizer with the corner
that fails and the IB, in whole bias units, that would meet the budget.
With the 40 uA of the spec the prediction of commit 5eff0bd gives
1/(gm1 + gmb1) of 1.08 kohm at most, at sf_hot_low.

3.3 M14 and the Z window
------------------------

M14 sets Z = VDD - VSG14. A wider M14 lifts Z, which M1 and M2 need at the
cold corners, and takes VSD from M13 and M26, which bind at the hot corners.
The sizer walks the operating point of the whole circuit at all seven
corners for M14 widths from 20 to 128 fingers, first in steps of eight and
then finger by finger around the best, and takes the width with the largest
least margin. M16 and M17 are left out of this search, because RS sets their
margins.

3.4 RS
------

M16 keeps VSG12 - VSG14 + V(RS) above its VDSsat. The drop on RS follows the
rppd corner while the transistor terms follow the MOS corner, so RS is
sized at every corner for the cascode_headroom of M16, and the longest
length, in whole microns, is taken. RS is then 1 um by 86 um.

3.5 Cc
------

Cc takes what the bandwidth margin leaves of Cp. Its value at each corner
comes from the cap_cmim corner of that corner, so the wcs corners bind. The
largest side, in steps of 0.1 um from 2 um to 40 um, that keeps the predicted
bw_gain10 at 12 MHz or more and bw_ratio at 1.67 or less at every corner is
taken. Cc is then 7 um by 7 um, and sets 15 to 18 % of Cp. The larger share
of Cp is still set by the overlap capacitance of M14 and the capacitance at
Z divided by A14.

3.6 Checks
----------

The sized circuit is predicted at all seven corners and held to the floor
and margins of Section 2 and to the rows rm_dc and idd. The first figure that
fails stops the sizer with its corner and numbers, and no file is written.

4. Models
=========

4.1 Operating point
-------------------

The operating point follows the bias chain in the offset connection, with
OUT at VREF and INP open. VGS of each device is found from its current by
interpolating log(ID) between the 25 mV points of the table, because the
current doubles every 25 mV in weak inversion. The chain runs from the
diode M8 to the sinks, the diode M24 and its sink M23, the node G where M15
and the diode M3 carry one current, the replica M19 and M20, the output
stage (Z from M14 at the current of M22), and the mirror loop of M12, M16
and RS. M2 carries what M13 and M26 leave at Z after M18, which gives
V(INN), and the systematic ioffset is (V(INN) - VREF)/Rf + I11 - I2. Each
device's margin is VDS - VDSsat of the table.

4.2 Small signal
----------------

INN, Z and OUT form a three-node circuit, which the sizer solves at every
frequency of the testbenches' own sweeps. The relations below are printed
beside the node solution.

==================  ==========================================================
Quantity            Relation
==================  ==========================================================
Rin (INP)           1 / (gm1 + gmb1 + gds1), with the capacitance at INP
Rz                  ro13 || ro18 || ro26 || (ro2 (1 + (gm2 + gmb2) ro11) + ro11)
A14                 gm14 (ro14 || ro22 || 10 kohm)
Ro                  Rz A14
Cp                  1 / (Ro wo), wo = 2 pi fo from the -3 dB frequency of Ro(f)
Cp by hand          (Cc + Cgd14)(1 + 1/A14) + C1/A14
Rm textbook         1 / (2 lambda IB), lambda the mean gds/ID of M2 and M13
==================  ==========================================================

Cgd is the intrinsic part and the overlap, and every capacitance is taken
at the device's finger count, because the kit divides the outer fringe by
it. C1 holds every capacitance at Z, and C2 the load, M14 and M22 at OUT.
The closed loop at gain 1 and gain 10 is the same circuit with Rf and R1,
and its bandwidth and peaking are read with the edge and peak rules of the
ac testbench. rin_inn is the node impedance of INN at 1 MHz in open loop.
The random offset adds the pairs M10 and M11, M12 and M13, M17 and M18 and
M25 and M26 (gm sigma VT and ID sigma beta) and M1 against M2 through Rf,
with the pair coefficients of the characterisation. The textbook Rm is 21 to
27 kohm against the predicted Rz of 98 to 158 kohm, because M2 is a cascode
over M11 and does not load Z.

5. Sizes
========

The sizes below are those of ``design/otra/otra.sizes`` at commit 5eff0bd.
A finger is W divided by the finger count.

======  ====  ======  ======  =======  ========================
Device  Type  W (um)  L (um)  Fingers  Set by
======  ====  ======  ======  =======  ========================
M1-M3   n     230     2       23       input gm/ID
M8-M11  n     40      5       4        IB in bias units
M12     p     270     2       27       mirror gm/ID
M13     p     270     2       27       mirror gm/ID
M14     p     850     0.2     85       Z window
M15     p     160     2       16       four times M24
M16     p     60      0.5     6        cascode gm/ID
M17     n     10      5       1        sink unit
M18     n     10      5       1        sink unit
M19     p     110     0.2     11       density of M14
M20     p     120     0.5     12       density of M16
M21     n     10      5       1        replica unit
M22     n     80      5       8        load units
M23     n     10      5       1        feed unit
M24     p     40      2       4        feed gm/ID
M25     p     40      4       4        shift gm/ID
M26     p     40      4       4        shift gm/ID
RS      rppd  1       86               M16 margin
Cs      cmim  10      10               spec
Cc      cmim  7       7                Cp budget
======  ====  ======  ======  =======  ========================

6. Prediction against simulation
================================

The prediction of commit 5eff0bd is compared below with
``signoff sim signoff/otra.toml BENCH --schematic`` of the dc, ac, rin and op
testbenches at the same commit, at tt and at the two extreme corners.
``cosine-gain compare otra`` holds the first seven lines at tt within a
factor of sqrt(2) and passed with the ratios of the tt columns.

================  =========  =========  =========  =========  =========  =========
Figure            tt pred.   tt meas.   ss_cl      ss_cl      ff_hh      ff_hh
                                        pred.      meas.      pred.      meas.
================  =========  =========  =========  =========  =========  =========
Ro (Mohm)         2.348      2.347      2.743      2.738      1.356      1.380
Cp (fF)           481        487        478        486        489        493
fo (kHz)          140.9      139.2      121.3      119.6      240.2      233.9
bw_gain1 (MHz)    20.12      20.80      20.03      20.85      20.15      20.68
bw_gain10 (MHz)   13.40      13.90      13.96      14.46      12.72      13.20
rin_inp (ohm)     861        848        751        741        1006       994
rin_inn (ohm)     1224       1221       1069       1065       1418       1415
idd (uA)          296.2      296.2      289.9      289.9      301.9      301.9
headroom (mV)     99.1       99.0       51.9       52.1       52.1       53.8
ioffset sys (uA)  0.459      0.454      0.129      0.121      0.926      0.913
================  =========  =========  =========  =========  =========  =========

The corner names are shortened: ss_cl is ss_cold_low and ff_hh is
ff_hot_high. The bandwidths are predicted 3 to 4 % low and every other
figure within 2 %. The Cp fault of the sign-off, which computes Cp with f in
place of w, predicts 3.02 pF at tt, and the comparison fails on Cp with a
ratio of 6.2 (a copy of commit 5eff0bd with the fault applied, run with
``cosine-gain size otra``, ``netlist otra`` and ``compare otra``).

7. Errors
=========

The sizer stops with one line and writes nothing when the spec is missing,
empty or garbled, holds an unknown key or a value out of its range, when a
table is missing or was built for another corner than the limits name, when
the limits name a kit without tables, when a table point lies off the grid,
and when a budget cannot be met. An infeasible budget is reported with the
constraint, the corner and the numbers, for example
``infeasible: headroom: M16 keeps 99.1 mV above VDSsat at tt, below the floor
of 120 mV``, which a spec with a headroom floor of 120 mV gives.
