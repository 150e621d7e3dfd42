* otra inptied bench: offset with INP tied to VREF
* ==============================================================================
* inptied.sp           offset current and V(INN) - VREF, INP on VREF
* ==============================================================================
* Written by cosine-gain netlist from hand.sizes and otra.tcl.
* It is not edited by hand.
* The pin table leaves INP open or fed from a high-impedance source. This
* bench ties it to VREF, as an offset connection of a current-feedback
* amplifier would, to show the offset that the tie brings ("Design review of
* the OTRA plan", finding 22). No row of the limits reads it. It writes the
* columns of the offset bench, so the offset measurement reads it, and adds
* the current that flows from VREF into INP through the tie.

.param rf = 20k

* supplies and bias
vdd   vdd   0     {vdd}
vref  vref  0     {vdd/2}
ib    0     ibias 40u

* Rf from OUT to INN, INP on VREF through a 0 V source, no R1
xdut  inp inn out vref ibias vdd 0 otra
vtie  vref  inp   0
rf    out   inn   {rf}
rl    out   vref  10k
cl    out   0     1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vout = v(out)
let vinn = v(inn)
let vref = v(vref)
let iinp = i(vtie)
wrdata offset.dat vout vinn vref iinp
echo "iinp = $&iinp"
.endc

.end
