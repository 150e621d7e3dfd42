cosine-gain test: output offset through the feedback resistor
* ==============================================================================
* offset.sp            offset current and input offset voltage
* ==============================================================================

* INN sits on VREF unless a case sets vos. The later value in params.inc wins.
.param vos = 0
.include params.inc

VREF  vref 0    0.6
RF    vout vref {rf}
IOFF  0    vout {ioff}
VOS   vinn vref {vos}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vout = v(vout)
let vinn = v(vinn)
let vref = v(vref)
wrdata offset.dat vout vinn vref
.endc

.end
