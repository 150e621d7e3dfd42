==========================
OTRA design review
==========================

1. Scope
========

"Design review of the OTRA plan" found eleven faults in the first plan of
the OTRA. The table below gives, for each of them, the failing case in the
terms of this design, its severity, the fix or the reason for none, and the
test or run that covers it. The figures quoted are from the schematic runs
of the datasheet "OTRA for a single 1.2 V supply", Section 6, at commit
8dacdda. Where the covering test belongs to a part that is not built yet,
that part is named, and its item stands in the pending list of the
sign-off.

2. Findings
===========

The findings keep the numbers that the review gave them.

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
       and VSD12 - VSD13 stays within -3.2 to +6.2 mV. M3 is not held at the
       VDS of M1 and M2. At the cold corners its gate sits up to 180 mV above
       D1 and Z, so a common-gate device that held its drain at their level
       would need a gate above VDD at ss_cold_low. A local loop around M3 was
       estimated to cross over near gm3 / C of its sensing node, about 1 GHz
       with the 1 mS of M3, which no integrable capacitor brings under the
       pole of G. M1 to M3 are long (2 um) instead, and V(INN) - VREF stays
       within -6.0 to +10.1 mV, which is 0.5 uA of ioffset at most.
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
       VDS - VDSsat >= 51 mV at all seven corners.
     - The op testbench prints the margin of each device at each corner.
       The own row headroom holds the least margin to 50 mV in every
       sign-off run.
   * - 3
     - Rz = 1/(2 lambda IB) ignores the cascode of M2 over M11, so the
       predicted Rm is 1.75 to 1.9 times low, the comparison fails on a good
       design and the f-for-w fault cannot count.
     - serious, comparison and a fault
     - The sizer is to use Rz = ro13 || ro2 (1 + (gm2 + gmb2) Rs) + Rs with
       every other load of Z. At tt the schematic has Rz = 149 kohm, set by
       ro13, ro18 and ro26 in parallel (datasheet, Section 4.3).
     - The sizer and ``cosine-gain compare otra``, which come with the
       sizer part (cosine:sizer and cosine:compare).
   * - 4
     - A Cp model without Cgd14 and C1/A14 puts bw_gain10 at 9.3 to
       10.6 MHz.
     - serious, bw_gain10 row
     - Cc is small (3 um by 3 um), and Cp is set by the wide M14 and the
       other capacitance at Z. The measured Cp is 0.42 to 0.46 pF, and
       bw_gain10 is 14.7 MHz at least, at the corners with cap wcs too.
     - The ac testbench and the bw_gain10 row at all seven corners. The
       comparison of predicted and measured Cp comes with cosine:compare.
   * - 5
     - Cp read at a fixed 1 MHz is high when Ro is low, and the single-pole
       bandwidth is 1.41 times off at a damping of 0.74.
     - serious, comparison
     - The dc testbench measures Cp = 1/(2 pi fo Ro) from its own fo and Ro.
       The single-pole estimate is 1.5 times below the measured bandwidth
       (datasheet, Section 4.3), so the two-pole prediction is needed.
     - The own test dc.single_pole holds rm_fo and cp to a pole of 1 Mohm
       and 1 pF. The two-pole prediction comes with cosine:compare.
   * - 6
     - A PMOS M14 of 400 to 500 um puts 1.5 pF on Z and the second pole at
       26 to 34 MHz, against a crossover near 20 MHz.
     - serious, stability
     - M14 is 880 um by 0.2 um with an 80 uA load, and Cc is small. No
       peaking shows at either gain.
     - The ac testbench reads peaking_gain1 and peaking_gain10 at 0 dB at
       all seven corners. The thd testbench reads -46.2 to -48.6 dB, with
       the second harmonic largest, which an oscillating loop would not
       give.
   * - 7
     - With pair coefficients of 5.5 mV um (NMOS) and 3.1 mV um (PMOS) and
       devices of 16 um2, 3 sigma is 1.5 to 1.6 uA, which with 0.74 uA
       systematic reaches 2.35 uA.
     - serious, offset row marginal
     - M10 and M11 are 200 um2 and M12 and M13 are 600 um2. With the same
       coefficients the pair terms add to 0.22 uA sigma, against 0.22 to
       0.29 uA in the Monte Carlo.
     - The offset row, with 30 samples at all seven corners. The
       coefficients are to be measured by cosine:characterise.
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
     - The characterisation grid is to reach VSB 0.7 V and VDS 1.3 V.
     - Characterisation tests and a sizer test at VDD = 1.26 V, with
       cosine:characterise and cosine:sizer.
   * - 11
     - A single wide finger is mis-modelled. The review found a 40 um PMOS
       finger reading 150 mV more VSG than four of 10 um.
     - trap
     - No finger is wider than 10 um in the schematic (M14 has 88 fingers
       of 10 um) or in the leaf cells (5 um).
     - ``cosine-gain fingers``, run by ``make test`` on the schematic and
       the leaf schematics, with cases just over 10 um. The sizer's netlist
       writer is to call the same check.
