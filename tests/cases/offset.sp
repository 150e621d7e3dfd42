cosine-gain test: output offset through the feedback resistor
* ==============================================================================
* offset.sp            offset current into the feedback resistor
* ==============================================================================

.include params.inc

VREF  vref 0    0.6
RF    vout vref {rf}
IOFF  0    vout {ioff}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vout = v(vout)
let vref = v(vref)
wrdata offset.dat vout vref
.endc

.end
