# cosine-gain

cosine-gain designs a baseband variable-gain stage on IHP SG13G2 whose
bandwidth does not fall as its gain rises. The central block is an operational
transresistance amplifier (OTRA) after "A Modified CMOS Realization of the
Operational Transresistance Amplifier (OTRA)", Section 3, moved from +-1.5 V in
0.5 um to one 1.2 V supply with both inputs at mid-rail. In an inverting
amplifier built from it, Rf/R1 sets the gain, and the bandwidth falls only by
a factor of 1.4 to 1.6 from gain 1 to gain 10 on the extracted layout (datasheet,
Section 8), where a voltage amplifier of fixed gain-bandwidth product would
lose a factor of 5.5. A two-stage digitally controlled VGA built from two
OTRAs follows.

The OTRA is built from sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim. It is
sized by `cosine-gain size otra` from `spec/otra.tcl` and the device tables.
Its sizes are `design/otra/otra.sizes`, its schematic is
`design/otra/otra.spice` and its testbenches are in `bench/otra/`, all three
written by the tool. Its datasheet is `doc/otra_design.rst`, and the sizing
is described in `doc/sizing.rst`. Its layout is tiled in Magic from the
sizes by `layout/otra.tcl`, from leaf cells drawn in `layout/leaf/`.

## Set-up

The main job, which builds every netlist and layout from source and runs the
sign-off:

    make signoff

The project's own tests:

    make test

## Tools

The sign-off is `signoff`, a command installed on the machine, which the
project needs and does not contain. It runs the kit's KLayout DRC deck, LVS by
Magic extraction and netgen, extraction, and every testbench at the eight
corners of the specification. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

LVS is signed off by the Magic and netgen match that `signoff` runs. The kit's
KLayout LVS deck is not run, because the project writes no runner for a check
that `signoff` makes.

The other tools come with the machine image: ngspice 45 with the kit's OSDI
models, Magic, netgen, KLayout, and OpenVAF. The process kit is IHP SG13G2,
and `PDK_ROOT` must name the folder that holds it. Tcl, tcllib and Python 3.11
or later (whose `tomllib` reads the limits) come from the Debian packages
`tcl`, `tcllib` and `python3`, which `.ci/run` installs. The Makefile sets
`PDK=ihp-sg13g2`, because the machine's default kit is another one.

## Device tables

The sizer works from gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, and from
fitted values of rppd and cap_cmim, at every corner of
`signoff/otra.limits.toml`. No passive is simulated at sizing time. The tables
are built with

    make tables

which runs `bin/cosine-gain characterise`. The grid (lengths, sweeps, finger
counts and the pair Monte Carlo) is `spec/devices.tcl`. Each device, corner and
length gets its own ngspice run folder under `build/characterise/`, as do the
passives of each corner, and the runs share a pool of `--jobs` slots (the
number of cores by default), one ngspice thread each. The command takes these
options:

| Option | Meaning |
|---|---|
| `--corner NAME` | only this corner (repeatable) |
| `--device NAME` | only this device (repeatable), where `passives` names rppd and cap_cmim |
| `--length L` | only this channel length, such as `0.5u` (repeatable, needs `--out`) |
| `--jobs N` | runs at a time |
| `--out DIR` | table folder, `build/tables` by default |
| `--grid FILE`, `--limits FILE` | another grid or limits file |

The passive run of a corner applies its temperature and its sections of
`cornerRES.lib` and `cornerCAP.lib`, or the typical sections where the corner
sets no `res` or `cap`. Each rppd (1u x 5u, 1u x 100u and 2u x 50u) carries
10 mV about mid-rail with its body at ground, as in the OTRA, and each cap_cmim
(2u x 2u, 40u x 40u and 5u x 20u) is driven with 1 V of AC at 1 MHz. The
passive table holds the corners of the run that wrote it. To avoid cutting it
down to a few corners, it is rewritten only by a run without `--corner`,
`--device` and `--length`, which covers every corner, or by a run with
`--device passives`, which covers the chosen corners. `--device passives`
does not take `--length`.

A failed run, an ngspice error line or a malformed data file stops the
command with status 1, and no table of the chosen corners and devices is
left behind. The tables are tab-separated text in SI units. Their first line
is a `#` header of `key=value` fields (generator, table kind, device, corner
with its process, vdd, temp, res and cap, kit, kit version and model
checksum, finger width), and the second line names the columns. The header
of the passive table lists its corners and carries the checksum of the
resistor and capacitor models instead.

| File | Columns | Rows |
|---|---|---|
| `DEVICE.CORNER.tsv` | L VGS VDS VSB ID/W gm/ID gds/ID gmb/gm Cgg/W Cgd/W Cgs/W Cdb/W fT VDSsat | the full grid, ordered by L, VSB, VDS and VGS, VGS fastest |
| `DEVICE.CORNER.fingers.tsv` | L NG VGS VDS VSB Cgg/W Cgd/W Cgs/W Cdb/W | every length at each finger count and capacitance bias |
| `mismatch.tsv` | device W L NG pairs VGS_weak VGS_strong sigma_dVT sigma_dbeta AVT Abeta | one row per device and pair size, at tt |
| `passives.tsv` | corner device W L value | three rppd rows (ohm) and three cap_cmim rows (farad) per corner |

Voltages are magnitudes, so a PMOS row holds VSG, VSD and VBS. The Tcl
package `lib/table.tcl` reads the tables:

    ::cosine::table::load PATH ?LENGTHS?
    ::cosine::table::lookup TABLE COLUMN -l L (-vgs V | -gmid G) -vds V -vsb V
    ::cosine::table::load_fingers PATH
    ::cosine::table::capacitance TABLE COLUMN -l L -ng N -vgs V
    ::cosine::table::mismatch PATH DEVICE
    ::cosine::table::load_passives PATH
    ::cosine::table::resistance TABLE -corner NAME -w W -l L
    ::cosine::table::capacitor TABLE -corner NAME -w W -l L
    ::cosine::table::passive_fit TABLE -corner NAME

A lookup interpolates linearly in VGS, VDS and VSB at a characterised length,
and refuses a point off the grid. `make summary` writes
`doc/characterisation.rst` from the tables and their run record.

`resistance` gives R = Rsh L / W + Rend in ohm, with W and L in metres, at a
characterised width (1u or 2u) and a length from 5u to 100u. The 1u line
passes through both of its points. The 2u width has one point, so it takes
the end resistance of the 1u line scaled by 1/W, as the kit scales its head
resistance, and its own Rsh through that point. `capacitor` gives
C = Ca W L + Cf 2 (W + L) in farad for sides from 2u to 40u, fitted by least
squares to the three sizes, each of which must lie within 0.1 % of the fit. A
width, length or side outside these ranges is refused with the error code
`COSINE TABLE OFFGRID`. `passive_fit` returns the fitted Rsh, Rend, Ca and Cf
of a corner with their ranges.

## Sizing

The OTRA is sized, written and checked by three commands, which `make otra`
and `make compare` run in order:

    tclsh bin/cosine-gain size otra      [--spec FILE] [--tables DIR] [--limits FILE] [--out DIR]
    tclsh bin/cosine-gain netlist otra   [--sizes FILE] [--spec FILE] [--out DIR] [--benches DIR]
    tclsh bin/cosine-gain compare otra   [--prediction FILE] [--config FILE] [--out FILE]

`size` reads the design intent in `spec/otra.tcl` (bias current, margins,
bench conditions, the output swing, the length and gm/ID of each device
group, the branch currents in bias units and the design targets), the
corners and rows of `signoff/otra.limits.toml` and the tables, and never
simulates. It writes `design/otra/otra.sizes` and
`design/otra/prediction.tsv`, both or neither, and prints the predicted
figures of every corner beside the textbook Rm = 1/(2 lambda IB). A budget
that cannot be met stops it with the constraint, the corner and the numbers.
A target that is missed (the top-code gain error, the input offset voltage
and the share of Cp that Cc sets) is printed with its corners, and does not
stop it.
The rules and the design study are given in `doc/sizing.rst`. `netlist`
writes `design/otra/otra.spice` and the nine testbenches in `bench/otra/`
from the sizes (op, dc, ac, offset, thd and rin for the rows of the limits,
topgain and thdc for the own rows, and inptied with INP tied to VREF for the
datasheet), and refuses a finger over 10 um and an
`m=` on a subcircuit of the project. `compare` runs the dc, ac, rin, offset
and topgain testbenches at tt on the schematic, and the offset testbench
with 30 mismatch samples, through `signoff sim`. It holds Ro, Cp, fo, both
bandwidths, both input resistances, V(INN) - VREF, its |mean| + 3 sigma and
the top-code gain error of the prediction, and the predicted sigma of the
input offset current against that of the 30 samples, to the measurement
within a factor of sqrt(2) either way. It prints one table and exits with status 1 on
a miss, a missing figure or an unparsed line.

`make study-cc` is the Cc study of `doc/sizing.rst`. It first runs

    tclsh bin/cosine-gain share otra     [--schematic FILE] [--without FILE] [--config FILE]
                                         [--spec FILE] [--limits FILE] [--out FILE]

which writes a copy of the schematic without its xcc line to
`build/study/otra_nocc.spice`, runs the dc testbench at every corner on the
schematic and on the copy through `signoff sim`, and prints Cp with and
without Cc and the share 1 - Cp(without Cc)/Cp at each corner, with a table
in `build/study/cc_share.tsv`. It exits with status 1 when the least share
is below `cc_share_target`, with the table and the copy written. A corner
without its figure, a failed run and a schematic without exactly one xcc
line also exit 1, and leave neither file. The target then runs every
testbench at every corner on the copy and logs each exit status, since the
stability rows are expected to fail without Cc.

All three files are generated and committed with their generator. `make
signoff` sizes and writes them again under `build/otra`, and the sign-off
holds the committed files equal to that rebuild, so a change of the spec,
the tables or the sizer that is not committed fails it.

The sizes file is the interface to the layout. It is a Tcl dict after its
comment lines, one device a line, with lengths and widths in metres written
as micrometre mantissas (`260e-6`). `w` is the total width and `ng` the finger
count, so a finger is `w/ng`.

    ib    40e-6
    m1    {model sg13_lv_nmos  w 230e-6  l 2e-6    ng 23}
    rs    {model rppd          w 1e-6    l 93e-6}
    cc    {model cap_cmim      w 2.1e-6  l 2.1e-6}

The devices are those of revision B (architecture, Sections 2.2 to 2.4):
m1 to m3, m8 to m18, m20 to m33, rs, rl, cs and cc; there is no m19. m33 is
a stack of equal transistors in series and carries one more key, `series`,
its count:

    m33   {model sg13_lv_nmos  w 10e-6   l 4e-6    ng 1  series 5}

`lib/sizes.tcl` reads
(`::cosine::sizes::read PATH`) and writes (`::cosine::sizes::format SIZES`)
it. The prediction is tab-separated like the tables, with a `#` header
(`generator=cosine-gain-size table=prediction`), a line of column names and
one row per corner. Its columns are the figures of the testbenches (ro, cp,
fo, bw_gain1, bw_gain10, bw_ratio, peaking_gain1, peaking_gain10, rin_inp,
rin_inn, idd), the offset current (offset_sys, offset_sigma, offset_worst),
the least headroom and its device (sat_min, sat_device) and the hand
relations of the model (rin_dc, rz, a14, ro_hand, cp_hand, rm_textbook, cgd14,
c1, cm, cc, cc_share), then the headroom at each output level (sat_swing,
the OUT - VREF of the least, and sat_mid, sat_low, sat_high), the input
offset voltage (vos_sys, vos_sigma, vos_worst) and the top-code gain error
(topgain_err_db), then the predicted peaking at the datasheet's largest load
of 2 pF (peaking_heavy_gain1, peaking_heavy_gain10), the THD of the thd
bench (thd_db) and Rz seen from above and below Z (rz_up, rz_down), all in
SI units. New columns are added at the end, so a reader that looks columns
up by name keeps working.

## Layout

`make layout` draws the two unit cells and tiles the OTRA into
`build/layout/otra.gds` from `design/otra/otra.sizes`, so a change of size
re-tiles it with no hand step. Nothing built is committed. The transistors
stand in nine rows, each a strip of diffusion inside a closed tie ring
(ptap for NMOS, ntap in the n-well for PMOS). `lib/floorplan.tcl` gives
each row its devices and finger order:

| Row | Cell | Devices | Order |
|---|---|---|---|
| sinks | `quad_cc` | M8 to M11, M17, M18, M21, M22, M23, M29 | common centroid about the middle, M8 to M11 next to it |
| cascode | `row_cascode` | M33 (series), M30, M32 | side by side |
| input | `pair_ring_input` | M1, M2, M3 | interleaved, common centroid |
| output | `row_output` | M14 | |
| fold | `pair_ring_fold` | M16, M27 | side by side |
| mirror | `pair_ring_mirror` | M12, M13 | interleaved, common centroid |
| feed, shift, level | `row_feed`, `row_shift`, `row_level` | M24, M15, M31, M28; M25, M26; M20 | side by side |

A device is cut into units of two fingers with the drain between two source
columns, plus one single finger for an odd count, so a device of twice the
width is drawn as twice the units. Neighbouring columns on one net share
their diffusion, and the strip is broken elsewhere. Each row ends in a
dummy finger at each side, with gate and outer column on the rail. A dummy
whose inner column is a signal net is a device that LVS keeps, so
`cosine-gain netlist` writes every such dummy into the schematic (section
Dummies of `otra.spice`); a dummy with all four terminals on the rail is
left out on both sides. Every finger has its own gate contact, and every
column and gate drops onto a Metal2 track of its net that runs out of the
ring to the right. The tiler stacks the rows, Cc, Cs, RS and RL
(`layout/leaf/passive.tcl`, straight rppd and one cap_cmim each) in one
column and joins the tracks in a channel of Metal3 trunks, one a net, with
Z next to the cells and OUT farthest from it. Every port and the inner nets
G, D1, F, Z, X, P, P2, VBC, VNC, XR, R and PB are labelled on their trunks.
Magic writes rppd without the EXTBlock layer that the kit's decks read, so
`layout/extblock.py` adds it over every rppd body.

`layout/census.py GDS` prints the gate count of every cell of a GDS, which
the layout tests read back after tiling a changed sizes file, and
`layout/floorplan.py GDS PNG` draws `doc/otra_floorplan.png`.

`make study-cc-layout` runs the Cc share of `make study-cc` on the extracted
layout (`signoff extract`), with the extracted Cc renamed `xcc`.

The headroom row is judged on the extraction by a bench command,

    tclsh bin/cosine-gain headroom [--schematic FILE] [--bench FILE]

which the sign-off runs at every corner with its `SIGNOFF_*` variables. It
reads the transistors of the schematic (leaving out the dummies and M33,
which runs below saturation by design), finds each one's fingers in the
extracted netlist by model, gate, bulk, length and the drain and source
nets in either order, and refuses a device that it cannot find or whose
fingers sum to another width than the schematic's (within 1 %). Devices on
the same nets and of the same length, M18 and M29, are one group. It then
runs the op testbench with each margin probe replaced by the least margin
of the device's fingers, and prints the figures of `measure op`. A failed
match or simulation exits 1 and prints no figure.
`sh tests/cases/headroom_full.sh` compares it, on a netlist of every device
in fingers, with the schematic run (about half a minute, outside the test
suite).

