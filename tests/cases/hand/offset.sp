* otra offset bench: input offset current and voltage
* ==============================================================================
* offset.sp            offset current through Rf and V(INN) - VREF
* ==============================================================================
* Written by cosine-gain netlist from hand.sizes and otra.tcl.
* It is not edited by hand.

.param rf = 20k

* supplies and bias
vdd   vdd   0     {vdd}
vref  vref  0     {vdd/2}
ib    0     ibias 40u

* Rf from OUT to INN, INP open, no R1
xdut  inp inn out vref ibias vdd 0 otra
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
wrdata offset.dat vout vinn vref
.endc

.end
