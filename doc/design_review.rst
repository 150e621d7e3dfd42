==========================
OTRA design review
==========================

1. Scope
========

The review of the first OTRA plan found eleven faults. The table of Section 2
gives, for each of them, the failing case in the terms of this design, its
severity, the fix or the reason for none, and the test or run that covers it.
The figures quoted are from the schematic runs of the datasheet, Section 6,
at commit 8dacdda. Where the covering test belongs to a part that is not
built yet, that part is named, and its item stands in ``signoff/pending``.

2. Findings
===========

Each finding is numbered as in the review.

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
     - D1 is set by the replica M19 and M20 through the mirror loop M16, so
       VSD12 - VSD13 stays within -3.2 to +6.2 mV. M3 is not held at the VDS
       of M1 and M2, because its gate sits above D1 and Z in this supply.
       A common-gate device would need its gate above VDD at ss_cold_low,
       and a local loop around M3 was estimated to cross over near gm3 / C
       of its sensing node, about 1 GHz with the 1 mS of M3, which no
       integrable capacitor brings under the pole of G. M1 to M3 are long
       (2 um) instead, and V(INN) - VREF stays within -6.0 to +10.1 mV, which
       is 0.5 uA of ioffset at most.
     - op testbench (vsd12_13, vinn_vref, ioffset_sys) at all seven corners;
       offset row, 30 samples at every corner, met at 1.62 uA at most.
   * - 2
     - An NMOS follower into an NMOS M14 moves Z by 0.22 to 0.35 V and, at
       ff_hot_high, below INN, so M2 carries no current.
     - serious, first stage dead at a corner
     - M14 is a PMOS driven from Z directly. An NMOS follower into the PMOS
       M14 was tried and dropped, because it cost loop gain and thd_db
       (datasheet, Section 7, step 2). Every saturated device keeps
       VDS - VDSsat >= 51 mV at all seven corners.
     - op testbench, one margin for each device at each corner; the
       ``headroom`` row of ``signoff/otra.toml`` (least margin >= 50 mV) in
       every sign-off run.
   * - 3
     - Rz = 1/(2 lambda IB) ignores the cascode of M2 over M11, so the
       predicted Rm is 1.75 to 1.9 times low, ``compare`` fails on a good
       design and the f-for-w fault cannot count.
     - serious, compare and a fault
     - The sizer uses Rz = ro13 || ro2 (1 + (gm2 + gmb2) Rs) + Rs. The
       schematic gives Rz near 110 kohm at tt, close to ro13.
     - The sizer and ``cosine-gain compare otra``, with the sizer part
       (``cosine:sizer``, ``cosine:compare``).
   * - 4
     - A Cp model without Cgd14 and C1/A14 puts bw_gain10 at 9.3 to
       10.6 MHz.
     - serious, bw_gain10 row
     - Cp is dominated by Cgd14 of the wide M14, so Cc is small (3 um by
       3 um). The measured Cp is 0.42 to 0.46 pF, and bw_gain10 is 14.7 MHz
       at least, at the corners with cap wcs too.
     - ac testbench, bw_gain10 row at all seven corners; the comparison of
       predicted and measured Cp comes with ``cosine:compare``.
   * - 5
     - Cp read at a fixed 1 MHz is high when Ro is low, and the single-pole
       bandwidth is 1.41 times off at a damping of 0.74.
     - serious, compare
     - The dc testbench measures Cp = 1/(2 pi fo Ro) from its own fo and Ro.
       The single-pole estimate is 1.5 times below the measured bandwidth
       (datasheet, Section 4.3), so the two-pole prediction is needed.
     - The own test ``dc.single_pole`` holds rm_fo and cp to a 1 Mohm, 1 pF
       pole; the two-pole prediction comes with ``cosine:compare``.
   * - 6
     - A PMOS M14 of 400 to 500 um puts 1.5 pF on Z and the second pole at
       26 to 34 MHz, against a crossover near 20 MHz.
     - serious, stability
     - M14 is 880 um by 0.2 um at 80 uA with Cc small. No peaking shows at
       either gain.
     - ac testbench, peaking_gain1 and peaking_gain10 at 0 dB at all seven
       corners; thd testbench with a clean 0.399 Vpp output at all corners.
   * - 7
     - With the kit's pair coefficients and 16 um2 devices, 3 sigma is 1.5 to
       1.6 uA, which with 0.74 uA systematic reaches 2.35 uA.
     - serious, offset row marginal
     - M10 and M11 are 200 um2 and M12 and M13 are 600 um2. The sum of the
       pair terms is 0.22 uA sigma against 0.22 to 0.29 uA measured.
     - offset row, 30 samples at all seven corners; the pair coefficients
       are measured with ``cosine:characterise``.
   * - 8
     - M14 at a quarter of its width leaves Ro above 100 dBohm and moves
       only Z, so the fault may go uncaught.
     - serious, a required fault
     - None yet. The patched copy is run at seven corners when the fault is
       built, and the row that fails is named, or the miss is listed.
     - The ``[[fault]]`` entry, with ``cosine:faults``.
   * - 9
     - One of M8 to M11 at twice its width: only M10 or M11 moves the offset,
       and a quad of four equal devices cannot draw a 2:1 device.
     - serious, a required fault
     - M8 is at 1:1 with IB = 40 uA. The fault is planted on M10, and the
       quad is tiled from unit cells with counts from ``otra.sizes``.
     - The ``[[fault]]`` entry and LVS of the faulted copy, with
       ``cosine:faults`` and ``cosine:layout``.
   * - 10
     - A grid that stops at VSB and VDS of 0.6 V misses the 1.26 V corners,
       where M1 to M3 sit at VSB = 0.63 V.
     - serious, the sizer cannot pass
     - The characterisation grid reaches VSB 0.7 V and VDS 1.3 V.
     - Characterisation tests and a sizer test at VDD = 1.26 V, with
       ``cosine:characterise`` and ``cosine:sizer``.
   * - 11
     - A single wide finger is mis-modelled: a 40 um PMOS finger reads
       150 mV more VSG than four of 10 um.
     - trap
     - No finger is wider than 10 um in the schematic (M14 has 88 fingers
       of 10 um) or in the leaf cells (5 um).
     - ``cosine-gain fingers``, run by ``make test`` on the schematic and
       the leaf schematics, with cases just over 10 um. The sizer's netlist
       writer is to call the same check.
