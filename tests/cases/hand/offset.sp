* otra offset bench: input offset current
* ==============================================================================
* offset.sp            offset current through Rf
* ==============================================================================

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
let vref = v(vref)
wrdata offset.dat vout vref
.endc

.end
