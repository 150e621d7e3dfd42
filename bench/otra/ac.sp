* otra ac bench: inverting amplifier at gain 1 and gain 10
* ==============================================================================
* ac.sp                closed-loop bandwidth and peaking
* ==============================================================================
* Written by cosine-gain netlist from otra.sizes and otra.tcl.
* It is not edited by hand.

.param rf  = 20k
.param r1a = 20k
.param r1b = 2k
* load capacitance; a row may set it with at = {cload = [...]}
.param cload = 1p

* supplies, bias and source
vdd   vdd   0     {vdd}
vref  vref  0     {vdd/2}
ib1   0     ibias1 40u
ib10  0     ibias10 40u
vin   in    0     dc {vdd/2} ac 1

* gain 1
x1    inp1  inn1  out1  vref ibias1  vdd 0 otra
r1a   in    inn1  {r1a}
rf1   out1  inn1  {rf}
rl1   out1  vref  10k
cl1   out1  0     {cload}

* gain 10
x10   inp10 inn10 out10 vref ibias10 vdd 0 otra
r1b   in    inn10 {r1b}
rf10  out10 inn10 {rf}
rl10  out10 vref  10k
cl10  out10 0     {cload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 100 1g
let g1  = mag(v(out1))
let g10 = mag(v(out10))
wrdata ac.dat g1 g10
.endc

.end
