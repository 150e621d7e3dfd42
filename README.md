# cosine-gain

cosine-gain designs a baseband variable-gain stage on IHP SG13G2 whose
bandwidth does not fall as its gain rises. The central block is an operational
transresistance amplifier (OTRA) after "A Modified CMOS Realization of the
Operational Transresistance Amplifier (OTRA)", Section 3, moved from +-1.5 V in
0.5 um to one 1.2 V supply with both inputs at mid-rail. In an inverting
amplifier built from it, Rf/R1 sets the gain, and the bandwidth falls only by
a factor of 1.4 to 1.6 from gain 1 to gain 10 on the schematic (datasheet,
Section 6), where a voltage amplifier of fixed gain-bandwidth product would
lose a factor of 5.5. A two-stage digitally controlled VGA built from two
OTRAs follows.

The OTRA is built from sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim. Its
schematic is `design/otra/otra.spice`, its testbenches are in `bench/otra/`,
and its datasheet is `doc/otra_design.rst`. Its layout is to be tiled in
Magic from leaf cells drawn in `layout/leaf/`, where the first two unit cells
stand.

## Set-up

The main job, which builds every netlist and layout from source and runs the
sign-off:

    make signoff

The project's own tests:

    make test

## Tools

The sign-off is `signoff`, a command installed on the machine, which the
project needs and does not contain. It runs the kit's KLayout DRC deck, LVS by
Magic extraction and netgen, extraction, and every testbench at the seven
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

The sizer works from gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at every
corner of `signoff/otra.limits.toml`. They are built with

    make tables

which runs `bin/cosine-gain characterise`. The grid (lengths, sweeps, finger
counts and the pair Monte Carlo) is `spec/devices.tcl`. Each device, corner and
length gets its own ngspice run folder under `build/characterise/`, and the
runs share a pool of `--jobs` slots (the number of cores by default), one
ngspice thread each. The command takes these options:

| Option | Meaning |
|---|---|
| `--corner NAME` | only this corner (repeatable) |
| `--device NAME` | only this device (repeatable) |
| `--length L` | only this channel length, such as `0.5u` (repeatable, needs `--out`) |
| `--jobs N` | runs at a time |
| `--out DIR` | table folder, `build/tables` by default |
| `--grid FILE`, `--limits FILE` | another grid or limits file |

A failed run, an ngspice error line or a malformed data file stops the
command with status 1, and no table of the chosen corners and devices is
left behind. The tables are tab-separated text in SI units. Their first line
is a `#` header of `key=value` fields (generator, table kind, device, corner
with its process, vdd, temp, res and cap, kit, kit version and model
checksum, finger width), and the second line names the columns.

| File | Columns | Rows |
|---|---|---|
| `DEVICE.CORNER.tsv` | L VGS VDS VSB ID/W gm/ID gds/ID gmb/gm Cgg/W Cgd/W Cgs/W Cdb/W fT VDSsat | the full grid, ordered by L, VSB, VDS and VGS, VGS fastest |
| `DEVICE.CORNER.fingers.tsv` | L NG VGS VDS VSB Cgg/W Cgd/W Cgs/W Cdb/W | every length at each finger count and capacitance bias |
| `mismatch.tsv` | device W L NG pairs VGS_weak VGS_strong sigma_dVT sigma_dbeta AVT Abeta | one row per device and pair size, at tt |

Voltages are magnitudes, so a PMOS row holds VSG, VSD and VBS. The Tcl
package `lib/table.tcl` reads the tables:

    ::cosine::table::load PATH ?LENGTHS?
    ::cosine::table::lookup TABLE COLUMN -l L (-vgs V | -gmid G) -vds V -vsb V
    ::cosine::table::load_fingers PATH
    ::cosine::table::capacitance TABLE COLUMN -l L -ng N -vgs V
    ::cosine::table::mismatch PATH DEVICE

A lookup interpolates linearly in VGS, VDS and VSB at a characterised length,
and refuses a point off the grid. `make summary` writes
`doc/characterisation.rst` from the tables and their run record.
