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
and `PDK_ROOT` must name the folder that holds it. Tcl and tcllib come from the Debian packages `tcl` and
`tcllib`, which `.ci/run` installs. The Makefile sets `PDK=ihp-sg13g2`, because
the machine's default kit is another one.
