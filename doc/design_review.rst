==========================
OTRA design review
==========================

1. Scope
========

"Design review of the OTRA plan" has three parts. The first was made before
any design work and found eleven faults in the first plan of the OTRA
(findings 1 to 11). The second reviewed the hand-sized revision A as built
and found nine more (findings 12 to 20). The third reviewed revision B, the
folded INN path that replaced revision A, and the probes behind that choice
(findings 21 to 28). The tables below give, for each finding, the failing
case in the terms of the committed revision B, its severity, the fix or the
reason for none, and the test or run that covers it.

The figures of the committed design are from ``signoff sim
signoff/otra.toml BENCH --schematic`` of every bench at all eight corners at
commit 1786b03, with 30 mismatch samples for the offset bench, from ``make
study-cc`` and ``cosine-gain compare otra`` at the same commit, and from the
sizer's prediction in ``design/otra/prediction.tsv``. The datasheet "OTRA
for a single 1.2 V supply" gives them in full (Sections 5, 6, 9 and 10).
Figures of the extracted layout are from ``make signoff`` on a clean clone
of commit 93d1761, which signed off every row of the specification
(datasheet, Sections 7 and 8). Where the
covering test belongs to a part that is not built yet, that part is named,
and its item stands in the pending list of the sign-off. Section 5 says how
revision A met the first two parts.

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
     - D1 held near 0.9 V while the drain of M2 sits elsewhere, so M12 and
       M13 see different VSD and the systematic ioffset reaches about
       -2 uA before mismatch.
     - serious, offset row
     - In revision B, M2 and M13 drain into F, which the cascode M27 holds
       at the level of D1, because M27 runs at the current density of M16
       with the same gate VBC. VSD12 - VSD13 stays within -1.2 and +0.1 mV
       at every corner. M3 is not held at the VDS of M1 and M2 (finding
       28).
     - The op testbench prints vsd12_13, vinn_vref and ioffset_sys at all
       eight corners. The offset row holds their effect with 30 samples at
       every corner and is met at -1.84 uA at worst (ss_cold_high).
   * - 2
     - An NMOS follower into an NMOS M14 moves Z by 0.22 to 0.35 V and, at
       ff_hot_high, below INN, so M2 carries no current.
     - serious, first stage dead at a corner
     - M14 is a PMOS driven from Z directly. In revision B, Z carries only
       the cascoded outputs of M27 and M30, so it can sit anywhere between
       the saturation voltages of the two stacks (0.53 to 0.78 V over the
       corners). Every saturated device keeps VDS - VDSsat >= 51.5 mV at
       all eight corners and three output levels.
     - The op testbench prints the margin of each device at each corner.
       The own row headroom holds the least margin to 50 mV in every
       sign-off run.
   * - 3
     - Rz = 1/(2 lambda IB) ignores the cascodes on Z, so the predicted Rm
       is far too low, the comparison fails on a good design and the
       f-for-w fault cannot count.
     - serious, comparison and a fault
     - The sizer takes Rz from both cascoded outputs, each gds at its own
       VDS and VSB, and prints the textbook figure (23 to 28 kohm) beside
       its own (2.13 to 2.57 Mohm).
     - sizer.models_hand (Rz, A14 and Cp against a hand calculation) and
       sizer.op_against_ngspice. ``cosine-gain compare otra`` read Ro at a
       ratio of 1.002 at tt, and the sign-off's fault check runs the Cp
       fault with f in place of w.
   * - 4
     - A Cp model without Cgd14 and C1/A14 puts bw_gain10 below its limit.
     - serious, bw_gain10 row
     - The sizer's Cp holds Cgd14 as cgd plus cgdol and adds C1/A14. Cc is
       the largest square that keeps bw_gain10 at 12 MHz and bw_ratio at
       1.82 at every corner at cap wcs, and is 16 um by 16 um. The measured
       Cp is 451 to 551 fF, and bw_gain10 is 12.81 MHz at least
       (ff_hot_low).
     - The ac testbench and the bw_gain10 row at all eight corners.
       Compare read Cp at a ratio of 0.852 and bw_gain10 at 0.943 at tt.
   * - 5
     - Cp read at a fixed 1 MHz is high when Ro is low, and the single-pole
       bandwidth is 1.41 times off at a damping of 0.74.
     - serious, comparison
     - The dc testbench measures Cp = 1/(2 pi fo Ro) from its own fo and
       Ro, and the sizer reads its Cp from the Ro(f) of its node model in
       the same way. The bandwidths are predicted from the closed loop of
       the node model.
     - The own test dc.single_pole holds rm_fo and cp to a pole of 1 Mohm
       and 1 pF. Compare read fo at a ratio of 1.171, bw_gain1 at 1.008
       and bw_gain10 at 0.943 at tt.
   * - 6
     - A wide PMOS M14 puts its gate capacitance on Z and the second pole
       near the crossover.
     - serious, stability
     - In revision B, M14 is 40 um by 0.5 um in 4 fingers, and Cc of
       16 um by 16 um sets 87 to 90 % of Cp. The peaking is 0.16 dB at
       most with 1 pF and 0.86 dB at most with 2 pF.
     - The own rows stability_gain1 and stability_gain10 at 1 pF and
       2 pF, and the peaking rows of the limits, at all eight corners.
   * - 7
     - Devices of 16 um2 with pair coefficients of 5.5 mV um (NMOS) and
       3.1 mV um (PMOS) give 3 sigma of 1.5 to 1.6 uA, which with 0.74 uA
       systematic reaches 2.35 uA.
     - serious, offset row marginal
     - M10 and M11 are 200 um2 and M12 and M13 780 um2. The sizer sums
       every current term at INN's balance with the measured coefficients
       (finding 23).
     - The offset row with 30 samples at all eight corners, which reads a
       sigma of 0.26 to 0.35 uA and -1.84 uA at worst.
   * - 8
     - M14 at a quarter of its width leaves Ro above 100 dBohm, so the
       fault may go uncaught.
     - serious, a required fault
     - In revision B the quarter-width M14 fails the thd row and the
       headroom row (finding 27).
     - The schematic run of finding 27. The fault entry on the extraction
       comes with the faults issue (cosine:faults).
   * - 9
     - One of M8 to M11 at twice its width: only M10 or M11 moves the
       offset, and a quad of four equal devices cannot draw a 2:1 device.
     - serious, a required fault
     - M8 is at 1:1 with IB = 40 uA. The quad (quad_cc) is drawn from
       two-finger units whose count follows the sizes file, so M10 at twice
       its width is drawn as twice the units. The fault is to be planted on
       M10.
     - layout.size_change_retiles (four more gates in quad_cc, read back
       from the GDS) and floorplan.quad_follows_sizes; the fault entry and
       LVS of the faulted copy with cosine:faults.
   * - 10
     - A grid that stops at VSB and VDS of 0.6 V misses the 1.26 V corners,
       where M1 to M3 sit at VSB = 0.63 V.
     - serious, the sizer cannot pass
     - The characterisation grid reaches VSB 0.7 V and VDS 1.3 V.
     - The characterisation tests, and sizer.high_supply_on_grid, which
       checks these VSB at ff_hot_high and ss_cold_high.
   * - 11
     - A single wide finger is mis-modelled. The review found a 40 um PMOS
       finger reading 150 mV more VSG than four of 10 um.
     - trap
     - No finger is wider than 10 um. M33, whose width over length is a
       fifth of a unit sink, is a stack of five 10 um by 4 um transistors
       in series, because a narrow finger is mis-modelled too ("Sizing of
       the OTRA", Section 3.6). The netlist writer refuses a finger over
       10 um.
     - ``cosine-gain fingers``, run by ``make test`` on the schematic and
       the leaf schematics, and writer.finger_over_limit (10.05 um refused)
       and writer.finger_at_limit (10 um accepted).

3. Findings on revision A as built
==================================

Findings 12 to 15 came from probes on copies of the revision A testbenches,
and 16 to 20 from a reading of the revision A schematic, its datasheet and
its testbenches. Each is given here for revision B.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 32 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 12
     - Cc sets a few percent of Cp, so with Cc removed no row fails and an
       opened Cc cannot be caught.
     - serious, a required fault uncaught
     - Revision B (finding 25). Cc sets 87.1 to 89.8 % of the measured Cp,
       and without Cc both stability rows fail at every corner (finding
       26).
     - ``make study-cc`` (``cosine-gain share otra`` and every bench on a
       copy without Cc). The opened-Cc fault comes with the faults issue
       (cosine:faults).
   * - 13
     - High gain with a small R1: the top code of the coarse VGA stage
       (Rf = 64 kohm, R1 = 1 kohm) reads far below its gain, because the
       loop gain is small and V(INN) - VREF is multiplied by 65 at OUT.
     - serious, the top code of the VGA fails
     - In revision B, Rz no longer falls with R1, and the top-code gain
       error with OUT centred is -0.040 to -0.062 dB. The feed of M3 is
       trimmed so that V(INN) - VREF stays within -4.4 and +4.2 mV, and
       the top-code gain at the amplifier's own operating point is -0.045
       to -0.061 dB. The input offset voltage row stays missed (finding
       28).
     - The own rows topgain and topgain_centred at every corner, both met.
       ``cosine-gain compare otra`` holds the top-code error at tt (ratio
       0.995), and sizer.models_hand holds it against a hand calculation.
   * - 14
     - The own row headroom reads the @m probes of the op testbench, which
       fail on the extraction, where devices are renumbered. Every row must
       hold there.
     - serious, a row cannot be judged after layout
     - Fixed. ``cosine-gain headroom`` runs the op testbench on the
       extraction and probes every finger of each transistor, found by its
       model, terminal nets (drain and source in either order) and length,
       with the summed width held to the schematic's within 1 %.
     - headroom.match_extracted, headroom.missing_device,
       headroom.duplicate and the other headroom tests, and the headroom
       row on the extraction, 51.5 mV at worst (M3, ff_hot_low).
   * - 15
     - M14 at a quarter of its width kept Rm high and raised bw_gain10, and
       only the headroom row failed.
     - serious, a required fault caught by one own row
     - In revision B the quarter-width M14 fails the thd row of the limits
       as well as the headroom row, and the fault names spec:thd (finding
       27).
     - The schematic run of finding 27, and the M14 fault entry with the
       faults issue (cosine:faults).
   * - 16
     - An Rz that leaves out devices on Z predicts Ro 1.45 to 1.59 times
       high. PSP's [cgd] leaves out the overlap, and single-finger
       capacitances are 24 % high, because the kit divides the fringe by
       the finger count.
     - serious, the comparison fails on the clean design and the Cp fault
       cannot count
     - Fixed in the sizer. Rz is taken from both cascoded outputs with
       every device at F and X, Cgd is cgd plus cgdol from the tables, and
       every capacitance is taken at the device's real finger count.
     - sizer.models_hand, and ``cosine-gain compare otra`` on the clean
       design, which read Ro at a ratio of 1.002 and Cp at 0.852 at tt.
   * - 17
     - The thd testbench ran with OUT off centre, and the headroom row
       checked only the rest point, while the thd testbench drives OUT to
       VREF +- 0.2 V.
     - serious, the THD margin rests on an offset that the VGA removes
     - Fixed. The op testbench holds OUT at VREF and at VREF +- 0.2 V with
       a current into INN, the headroom row takes the least of the three,
       and the sizer holds the floor at the three levels. The least margin
       is 51.5 mV (M3, ff_hot_low), and the THD with OUT centred is
       -55.95 dB at worst (ff_hot_low).
     - The headroom row in every sign-off run, the own row thd_centred, and
       sizer.swing_headroom and sizer.op_against_ngspice, which hold the
       predicted margin of each level at tt and ff_hot_high within 5 mV of
       the op testbench.
   * - 18
     - The area budget of 5,000 um2 in the first plan is below the gate
       area alone.
     - moderate, stretch row
     - The budget is 20,000 um2, the stretch row area. The tiled layout
       measures 73,258 um2 and misses it: every device has its own rows of
       tracks, and RS stands upright in a band of its own.
     - The area figure of every sign-off run.
   * - 19
     - An end dummy whose drain shares a diffusion with a signal net is a
       device that netgen keeps, and each leaks 68 to 122 nA at ff and
       85 C.
     - serious, LVS fails
     - Fixed. Each layout row ends in a dummy at both sides, and the
       netlist writer emits every dummy whose drain is not on the rail.
       The worst leak is 159 nA (the dummy on VNC, ff_hot_high), which
       moves the nominal ioffset by -14 nA.
     - LVS of the OTRA (43 devices match), floorplan.dummies and
       floorplan.netlist_has_dummies.
   * - 20
     - Bias devices 5 um long, and a characterisation grid that stopped at
       4 um.
     - moderate, the sizer cannot reproduce the design
     - The grid has L = 5 um ("Characterisation of the lv devices",
       Section 1), and the sizer sizes the bias units at 5 um.
     - The sizer tests, which run the sizer on the full tables, and the
       characterisation tests of the grid.

4. Findings on revision B
=========================

The findings of the third review are listed below. Findings 21 to 24 come
from a reading of the revision B probe netlist and its op testbench, and 25
to 28 from the probes that led to revision B.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 32 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 21
     - At ss_hot_low, a crossing that the seven corners of the plan left
       out, the cascode M30 of the probe kept 26.7 mV with OUT at
       VREF + 0.2 V, because VNC came from a strong-inversion diode that
       does not follow VGS30.
     - serious, the own headroom row
     - VNC comes from M32, a replica of M30 at its current density,
       stacked on M33, five 10 um by 4 um transistors in series with their
       gates on VNC. At ss_hot_low M30 keeps 66.2 mV with OUT at
       VREF + 0.2 V and 100 mV at rest, and the least margin there is
       61.7 mV (M12). The lock holds ss_hot_low as its eighth corner.
     - The headroom row at ss_hot_low, met on the schematic and on the
       extraction (61.7 mV). The corner study comes with the hand-over
       issue (cosine:crossings).
   * - 22
     - INP tied to VREF draws an offset of several uA, because an open INP
       rests above VREF.
     - serious, a claim of the plan
     - INP is left open or fed from a high-impedance source (pin table).
       With INP tied the testbench inptied reads ioffset of -4.99 uA
       (ff_hot_high) to +5.01 uA (ss_cold_low), against -11.1 to +0.02 uA
       before the feed of M3 was trimmed.
     - The inptied testbench at every corner, in the datasheet (Section
       10). No row reads it, since the pin table does not allow the tie.
   * - 23
     - The offset budget took weak-inversion gm for the sinks and left out
       the sinks and feeds at F and X.
     - serious, a budget that the sizer sizes to
     - The sizer sums every current term at INN's balance (M10 and M11,
       M12 and M13, M17, M18, M29, M25, M26 and M28, and M2 against M3
       through Rf) with gm at each corner. It predicts a sigma of 0.19 to
       0.26 uA against 0.26 to 0.35 uA over the 30 samples, about 27 % low
       at tt, which is a known shortfall of the model.
     - sizer.offset_sigma_hand (a hand calculation at one point), and
       ``cosine-gain compare otra``, which read the sigma at a ratio of
       0.727 at tt.
   * - 24
     - With 10 kohm in parallel with 5 pF the probe peaked 3.85 to 4.84 dB
       at gain 1.
     - risk, a load a user would attach
     - The own rows stability_gain1 and stability_gain10 hold 3 dB at 1 pF
       and at 2 pF, and the datasheet gives 2 pF as the largest load. The
       schematic peaks 0.86 dB at most and the extraction 1.05 dB (gain 1,
       2 pF, ss_hot_low).
     - The stability rows at both loads in every sign-off run.
   * - 25
     - Revision A: Cc set 1.3 to 1.7 % of Cp and the top-code gain with OUT
       centred read -1.24 to -1.90 dB, because Z carried M2's drain.
     - serious, two faults uncaught and the VGA's top code failing
     - Revision B. Cc sets 87.1 % of Cp at least (ss_hot_low), above
       cc_share_target of 80 %, and topgain_centred is -0.062 dB at worst.
     - ``make study-cc`` at every corner, and the topgain_centred row.
   * - 26
     - Revision B with Cc removed: no binding row of the limits fails, but
       the loop peaks by 26 to 35 dB at gain 1.
     - serious, the opened-Cc fault caught only by a stretch row
     - The own binding stability rows. Without Cc, the copy of the
       schematic peaks 18.0 to 31.4 dB at gain 1 and 15.6 to 32.2 dB at
       gain 10, so both rows fail at every corner and load, while every
       other binding row is met.
     - ``make study-cc``. The opened-Cc fault naming spec:stability_gain1
       comes with the faults issue (cosine:faults).
   * - 27
     - Revision B with M14 at a quarter of its width fails thd at six
       corners but by less than 1 dB at three, and headroom at every
       corner.
     - moderate, the fault's margin at three corners
     - The fault names spec:thd, judged on the extraction. On the
       schematic of the committed sizes, M14 at one finger fails thd at
       one corner only (-37.6 dB at ss_hot_low) and headroom at seven, so
       its margin on thd is small.
     - A run of the committed sizes with M14 at one finger (Section 4.1).
       The M14 fault entry comes with the faults issue (cosine:faults).
   * - 28
     - The input offset voltage stays near 11 mV, because M3's VDS is its
       own VGS while F and D1 sit 0.1 to 0.2 V higher.
     - moderate, an own stretch row missed
     - The feed of M3 is trimmed to the least worst V(INN) - VREF over the
       corners, which halves it to 5.61 mV (ss_cold_low). A longer input
       group and a lower input gm/ID were tried and left a larger worst
       figure. The row stays missed with its attempts, and the VGA adds DC
       offset cancellation.
     - The vos row at every corner with its out_of_reach records in
       ``signoff/otra.toml`` ("Sizing of the OTRA", Section 8.2).

4.1 Run of finding 27
---------------------

The run of finding 27 wrote the committed sizes of commit 1786b03 with M14
at one finger of 10 um by 0.5 um into a trial netlist and ran the op, dc,
ac, thd and offset testbenches on it with ``signoff sim ... --schematic -D
schematic=...`` at all eight corners. The figures are given below.

=====================  ======  ======  ======  ======  ======  ======  ======  ======  ======
Figure                 tt      ss_cl   ff_hh   ff_hl   ss_ch   sf_hl   fs_cl   ss_hl   Limit
=====================  ======  ======  ======  ======  ======  ======  ======  ======  ======
thd_db (dB)            -55.4   -53.7   -49.6   -42.3   -55.7   -42.8   -55.7   -37.6   <= -40
headroom (mV)          -20.5   -48.0   7.1     -103.9  51.7    -119.6  -35.6   -173.2  >= 50
rm_db (dBohm)          143.0   141.4   144.0   135.9   143.6   132.2   142.3   121.5   >= 100
bw_gain10 (MHz)        14.2    13.4    14.8    11.5    17.2    12.5    15.2    13.2    >= 10
=====================  ======  ======  ======  ======  ======  ======  ======  ======  ======

The corner names are shortened as in the datasheet. The least margin is that
of M30 with OUT at VREF + 0.2 V at every corner but ss_cold_high (M18). The
thd row fails only at ss_hot_low, by 2.4 dB, and the headroom row at seven
corners. On the sizes before the feed of M3 was trimmed (commit 3c810c0,
M15 at 40 fingers) the same change failed thd at three corners (-34.5 dB at
ff_hot_low, -35.7 dB at sf_hot_low and -31.3 dB at ss_hot_low). The two
runs differ only in M15, which moves V(INN) - VREF (up to 9.7 mV before the
trim), and the gain-10 loop of the thd testbench puts that on OUT eleven
times.
The margin of the M14 fault on spec:thd is therefore small on the
schematic, and the faults issue must show it on the extraction.

5. Revision A
=============

Revision A had M2's drain on Z. Findings 1 to 20 were closed on it as
follows, and its figures are those of commit e9ff1e2. D1 was set by a
replica of the output stage (M19, M20), and the systematic ioffset stayed
within 0.17 to 0.86 uA. M14 was 1000 um by 0.3 um in deep weak inversion,
because the Z window ran from VREF + VDSsat2 to VDD - VSG14, and its
overlap capacitance (0.36 pF) set Cp. Cc of 2.1 um square set 1.3 to 1.7 %
of Cp, and no row changed its verdict without it (finding 12). The top code
read -1.24 to -1.90 dB with OUT centred (finding 13). Both were shown out of
reach for that topology by the design study of revision A, which led to
revision B (architecture, Section 2.7).
