==========================
OTRA design review
==========================

1. Scope
========

"Design review of the OTRA plan" has two parts. The first was made before any
design work and found eleven faults in the first plan of the OTRA (findings
1 to 11). The second reviewed the hand-sized OTRA as built, before the sizer
and the layout, and found nine more (findings 12 to 20). The tables below
give, for each finding, the failing case in the terms of this design, its
severity, the fix or the reason for none, and the test or run that covers
it. The figures of the sized design are from the schematic runs of the
datasheet "OTRA for a single 1.2 V supply", Section 6, and from
``cosine-gain compare otra`` and the sizer's prediction, all at commit
5eff0bd. Rows 12, 13 and 17 quote the design study of "Sizing of the OTRA",
Section 8, at commit e9ff1e2, which re-sized the OTRA. The failing cases of
the second part quote the review's own probes on the hand-sized design. Where the covering test belongs to a part that is
not built yet, that part is named, and its item stands in the pending list
of the sign-off.

2. Findings on the plan
=======================

The findings of the first review keep the numbers that the review gave them.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 32 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 1
     - D1 held near 0.9 V while Z = VDD - VSG14 sits near 0.7 V at
       ss_cold_low, so M12 and M13 see different VSD and the systematic
       ioffset reaches about -2 uA before mismatch.
     - serious, offset row
     - D1 is set by the replica M19 and M20 through the mirror loop of M16,
       and VSD12 - VSD13 stays within -4.3 to +4.7 mV. M3 is not held at the
       VDS of M1 and M2. At the cold corners its gate sits up to 190 mV above
       D1 and Z, so a common-gate device that held its drain at their level
       would need a gate above VDD at ss_cold_low. A local loop around M3 was
       estimated to cross over near gm3 / C of its sensing node, about 1 GHz
       with the 1 mS of M3, which no integrable capacitor brings under the
       pole of G. M1 to M3 are long (2 um) instead, and V(INN) - VREF stays
       within -6.2 to +9.9 mV, which is 0.5 uA of ioffset at most.
     - The op testbench prints vsd12_13, vinn_vref and ioffset_sys at all
       seven corners, without a limit of their own. The offset row holds
       their effect, with 30 samples at every corner, and is met at 1.62 uA
       at most.
   * - 2
     - An NMOS follower into an NMOS M14 moves Z by 0.22 to 0.35 V and, at
       ff_hot_high, below INN, so M2 carries no current.
     - serious, first stage dead at a corner
     - M14 is a PMOS driven from Z directly. An NMOS follower into the PMOS
       M14 was tried and dropped, because it cost loop gain and thd_db
       (datasheet, Section 7, step 2). Every saturated device keeps
       VDS - VDSsat >= 52.1 mV at all seven corners, the least being M2 at
       ss_cold_low.
     - The op testbench prints the margin of each device at each corner.
       The own row headroom holds the least margin to 50 mV in every
       sign-off run.
   * - 3
     - Rz = 1/(2 lambda IB) ignores the cascode of M2 over M11, so the
       predicted Rm is 1.75 to 1.9 times low, the comparison fails on a good
       design and the f-for-w fault cannot count.
     - serious, comparison and a fault
     - The sizer takes Rz from every device on Z, which is ro13, ro18, ro26
       and the cascode ro2 (1 + (gm2 + gmb2) ro11) + ro11, each gds at its
       own VDS, and prints the textbook figure beside it. At tt it predicts
       Rz = 150 kohm and Ro = 2.348 Mohm against 2.347 Mohm measured
       (datasheet, Section 4.3).
     - The sizer tests sizer.models_hand (Rz, A14 and Cp against a hand
       calculation) and sizer.op_against_ngspice. ``cosine-gain compare
       otra`` holds Ro, Cp, fo, bw_gain1, bw_gain10, rin_inp and rin_inn at
       tt within sqrt(2), and read Ro at a ratio of 1.001. The sign-off's
       fault check runs the Cp fault with f in place of w, which compare
       fails on Cp with a ratio of 6.2.
   * - 4
     - A Cp model without Cgd14 and C1/A14 puts bw_gain10 at 9.3 to
       10.6 MHz.
     - serious, bw_gain10 row
     - The sizer's Cp holds Cgd14 as cgd plus cgdol and adds C1/A14. Cc is
       sized from what the bandwidth margin leaves of Cp at cap wcs, and is
       7 um by 7 um. The measured Cp is 0.46 to 0.52 pF, and bw_gain10 is
       12.5 MHz at least (ff_hot_low, cap wcs).
     - The ac testbench and the bw_gain10 row at all seven corners.
       sizer.models_hand holds Cp against a hand calculation, and compare
       read Cp at a ratio of 0.988 and bw_gain10 at 0.964 at tt.
   * - 5
     - Cp read at a fixed 1 MHz is high when Ro is low, and the single-pole
       bandwidth is 1.41 times off at a damping of 0.74.
     - serious, comparison
     - The dc testbench measures Cp = 1/(2 pi fo Ro) from its own fo and Ro,
       and the sizer reads its Cp from the Ro(f) of its model in the same
       way. The bandwidths are predicted from the two-pole closed loop
       (datasheet, Section 4.3).
     - The own test dc.single_pole holds rm_fo and cp to a pole of 1 Mohm
       and 1 pF, and sizer.models_hand holds the model's Cp to the hand
       relation. Compare read fo at a ratio of 1.012, bw_gain1 at 0.967 and
       bw_gain10 at 0.964 at tt, and fails the Cp fault on Cp with a ratio
       of 6.2.
   * - 6
     - A PMOS M14 of 400 to 500 um puts 1.5 pF on Z and the second pole at
       26 to 34 MHz, against a crossover near 20 MHz.
     - serious, stability
     - M14 is 850 um by 0.2 um with an 80 uA load, and Cc is 7 um by 7 um
       (74.6 fF at tt). No peaking shows at either gain.
     - The ac testbench reads peaking_gain1 and peaking_gain10 at 0 dB at
       all seven corners. The thd testbench reads -46.1 to -48.4 dB, with
       the second harmonic largest, which an oscillating loop would not
       give.
   * - 7
     - With pair coefficients of 5.5 mV um (NMOS) and 3.1 mV um (PMOS) and
       devices of 16 um2, 3 sigma is 1.5 to 1.6 uA, which with 0.74 uA
       systematic reaches 2.35 uA.
     - serious, offset row marginal
     - M10 and M11 are 200 um2 and M12 and M13 are 540 um2. With the
       measured coefficients of 5.37 mV um (NMOS) and 3.10 mV um (PMOS) the
       pair terms add to 0.22 uA sigma, against 0.22 to 0.29 uA in the
       Monte Carlo.
     - The offset row, with 30 samples at all seven corners. The
       coefficients were measured by the characterisation ("Characterisation
       of the lv devices", Section 5), and the sizer uses them.
   * - 8
     - M14 at a quarter of its width leaves Ro above 100 dBohm and moves
       only Z, so the fault may go uncaught.
     - serious, a required fault
     - None yet. When the fault is built, the patched copy is run at seven
       corners and the row that fails is named, or the miss is listed.
     - The fault entry, with cosine:faults.
   * - 9
     - One of M8 to M11 at twice its width: only M10 or M11 moves the offset,
       and a quad of four equal devices cannot draw a 2:1 device.
     - serious, a required fault
     - M8 is at 1:1 with IB = 40 uA. The fault is to be planted on M10, and
       the quad is to be tiled from unit cells with counts from the sizes
       file.
     - The fault entry and LVS of the faulted copy, with cosine:faults and
       cosine:layout.
   * - 10
     - A grid that stops at VSB and VDS of 0.6 V misses the 1.26 V corners,
       where M1 to M3 sit at VSB = 0.63 V.
     - serious, the sizer cannot pass
     - The characterisation grid reaches VSB 0.7 V and VDS 1.3 V. At the
       1.26 V corners the sizer puts M3 at VSB = 0.63 V and M1 and M2
       between 0.6 and 0.7 V, on the grid.
     - The characterisation tests, and sizer.high_supply_on_grid, which
       checks these VSB at ff_hot_high and ss_cold_high.
   * - 11
     - A single wide finger is mis-modelled. The review found a 40 um PMOS
       finger reading 150 mV more VSG than four of 10 um.
     - trap
     - No finger is wider than 10 um in the schematic (M14 has 85 fingers
       of 10 um) or in the leaf cells (5 um). The netlist writer refuses a
       finger over 10 um.
     - ``cosine-gain fingers``, run by ``make test`` on the schematic and
       the leaf schematics, with cases just over 10 um. The writer tests
       writer.finger_over_limit (10.05 um refused) and
       writer.finger_at_limit (10 um accepted).

3. Findings on the OTRA as built
================================

The findings of the second review are listed below. Findings 12 to 15 come
from probes on copies of the sign-off testbenches at all seven corners, and
16 to 20 from a reading of the schematic, its datasheet and its testbenches.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 32 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 12
     - On the hand design, Cc of 3 um by 3 um (about 15 fF) set 3.5 % of
       Cp. With Cc removed, Cp went from 0.437 to 0.422 pF and bw_gain10
       from 16.2 to 17.0 MHz at tt, and no row failed at any corner, so an
       opened Cc cannot be caught.
     - serious, a required fault uncaught
     - Out of reach in this topology. Cc sets half of Cp only if the
       overlap of M14 falls below about 0.17 pF. The study found no sizing
       that gives both. With M14 at 40 fingers Cc set 51 to 57 % and M2
       kept 14.6 mV, and the committed design spends the bandwidth on the
       width of M14 for the headroom of finding 17, so Cc is at its
       smallest and sets 1.3 to 1.7 % of Cp. The sizer reports the share
       at every corner against its target of 50 %.
     - The run with Cc removed at all seven corners (``make study-cc``),
       in which no row changed its verdict. The opened-Cc fault is to stand
       as a listed miss of the faults issue (cosine:faults in the pending
       list).
   * - 13
     - High gain with a small R1. Rf = 100 kohm with R1 = 1 kohm read a gain
       of 77.8 at tt and 14.9 at ff_hot_low against 100 on the hand design,
       because V(INN) - VREF reaches +10 mV and the loop gain is about 9.
       The coarse VGA stage at 36 dB has R1 = 1 kohm.
     - serious, the top code of the VGA fails
     - Out of reach in this topology. With OUT centred the top code reads
       1.24 to 1.90 dB low (a loop gain of 4.1 to 6.5), and V(INN) - VREF
       reaches 11.1 mV (\|mean\| + 3 sigma at ff_hot_high), because it
       follows Z - G. The sizer predicts both against its targets of 0.5 dB
       and 2 mV. The VGA's offset cancellation must supply about 11.3 uA
       into INN at the top code.
     - The own rows topgain, topgain_centred and vos at every corner, each
       with its attempts as out of reach, and ``cosine-gain compare otra``,
       which holds the top-code error, V(INN) - VREF and its \|mean\| + 3
       sigma at tt within sqrt(2) (ratios 1.001, 0.980 and 1.094).
       sizer.models_hand holds the top-code error against a hand
       calculation.
   * - 14
     - The own row headroom reads the @m probes of the op testbench, which
       fail on the extraction, where devices are renumbered. Every row must
       hold there.
     - serious, a row cannot be judged after layout
     - Open. The headroom testbench is to find each device of the extracted
       netlist by its terminal nets.
     - The layout issue (cosine:layout), with tests of a renumbered netlist,
       a missing device and a duplicate, and the headroom row on the
       extraction.
   * - 15
     - M14 at a quarter of its width kept Rm above 124 dBohm and raised
       bw_gain10 to 44 to 52 MHz on the hand design. Only the headroom row
       failed (M2 at 10.7 mV at ss_cold_low and 32 mV at fs_cold_low).
     - serious, a required fault caught by one own row
     - Open. The fault is to name the headroom row, which finding 14 makes
       judge the extraction.
     - The M14 fault entry, with the faults issue (cosine:faults).
   * - 16
     - An Rz of ro13 and the cascoded M2 leaves out M18 and M26, which also
       load Z, and predicts Ro 1.45 times high at tt and 1.54 to 1.59 times
       at the cold corners. PSP's [cgd] leaves out the overlap (3 fF against
       320 fF of [cgdol] for M14), and single-finger capacitances are 24 %
       high for M14, because the kit divides the fringe by the finger count.
     - serious, the comparison fails on the clean design and the Cp fault
       cannot count
     - Fixed in the sizer. Rz is taken from every device on Z, Cgd is cgd
       plus cgdol from the tables, and every capacitance is taken at the
       device's real finger count.
     - sizer.models_hand, and ``cosine-gain compare otra`` on the clean
       design, which read Ro at a ratio of 1.001 and Cp at 0.988 at tt.
   * - 17
     - On the hand design the thd testbench runs with OUT 93 to 114 mV above
       VREF at the hot corners. With OUT centred it read -42.6 dB at
       ff_hot_low, and -40.3 dB with OUT 40 mV below VREF, because M26 and
       M13 keep 27 to 47 mV at the low peak. M2 keeps 40 mV at ss_cold_low
       with OUT at VREF + 0.2 V. The headroom row checks only the rest
       point.
     - serious, the THD margin rests on an offset that the VGA removes
     - Fixed. The op testbench holds OUT at VREF and at VREF +- 0.2 V with
       a current into INN, and the headroom row takes the least of the
       three. The sizer holds the floor at the three levels, and the OTRA
       was re-sized by the spec. The least margin is 50.9 mV (M2 at
       ss_cold_low, VREF + 0.2 V) against 28.1 mV for the sizes of commit
       8eb434f, and the THD with OUT centred is -43.2 dB at worst
       (ff_hot_low).
     - The headroom row in every sign-off run, the own row thd_centred,
       the op testbench tests of the three levels, and sizer.swing_headroom
       and sizer.op_against_ngspice, which hold the predicted margin of
       each level at tt and ff_hot_high within 5 mV of the op testbench.
   * - 18
     - The area budget of 5,000 um2 in the first plan is below the gate area
       alone (5,168 um2). On the pitch of the unit leaf cells the transistor
       cells take about 10,000 um2.
     - moderate, stretch row
     - The budget is 20,000 um2, the stretch row area.
     - The area figure of the layout, with the layout issue
       (cosine:layout).
   * - 19
     - An end dummy whose drain shares a diffusion with a signal net is a
       device that netgen keeps. Fifteen such dummies in the OTRA would not
       match a 22-transistor schematic, and each leaks 68 to 122 nA at ff
       and 85 C.
     - serious, LVS fails
     - Open. The netlist writer will emit the dummies that the leaf cells
       draw.
     - LVS of the OTRA, with the layout issue (cosine:layout).
   * - 20
     - Nine bias devices are 5 um long, and the characterisation grid
       stopped at 4 um, so the sizer would stop off the grid or change them.
     - moderate, the sizer cannot reproduce the design
     - The grid has L = 5 um ("Characterisation of the lv devices",
       Section 1), and the sizer sizes the bias units at 5 um.
     - The sizer tests, which run the sizer on the full tables, and the
       characterisation tests of the grid.
