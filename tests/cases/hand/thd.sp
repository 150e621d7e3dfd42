* otra thd bench: distortion at 0.4 Vpp output, gain 10
* ==============================================================================
* thd.sp               harmonic distortion at 1 MHz
* ==============================================================================
* The source amplitude is set from the small-signal gain at 1 MHz, so the
* output fundamental is 0.4 Vpp at every corner.

.param rf = 20k
.param r1 = 2k

* supplies, bias and source
vdd   vdd   0     {vdd}
vref  vref  0     {vdd/2}
ib    0     ibias 40u
vin   in    0     dc {vdd/2} ac 1 sin({vdd/2} 20m 1meg)

* gain 10
xdut  inp inn out vref ibias vdd 0 otra
r1    in    inn   {r1}
rf    out   inn   {rf}
rl    out   vref  10k
cl    out   0     1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let offset = v(vref)
set offset = $&offset
ac lin 1 1meg 1meg
let amplitude = 0.2 / mag(v(out))
set amplitude = $&amplitude
alter @vin[sin] = [ $offset $amplitude 1e6 ]

tran 1n 15u 0 1n
linearize v(out)
let vout = v(out)
wrdata thd.dat vout
.endc

.end
