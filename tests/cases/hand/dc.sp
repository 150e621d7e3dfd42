* otra dc bench: open-loop transresistance and supply current
* ==============================================================================
* dc.sp                DC transresistance and supply current
* ==============================================================================
* An integrating servo feeds INN from V(OUT) - VREF, so OUT sits at VREF.
* Its pole is near 1e-10 Hz, so the loop is open above 1 Hz.

* supplies and bias
vdd   vdd   0     {vdd}
vref  vref  0     {vdd/2}
ib    0     ibias 40u

* amplifier, open loop
xdut  inp inn out vref ibias vdd 0 otra
rl    out   vref  10k
cl    out   0     1p

* servo
gsense 0    servo out vref 1
rservo servo 0    1e9
cservo servo 0    1
gfeed  0    inn   servo 0  1e-9

* differential current, I+ - I- = 1 A
iinp  0     inp   dc 0 ac 0.5
iinn  inn   0     dc 0 ac 0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let ivdd  = -i(vdd)
let ibias = @ib[dc]
let iref  = -i(vref)
let rest  = v(out) - v(vref)
wrdata dc_op.dat ivdd ibias iref rest

ac dec 20 10 1g
let zt = mag(v(out))
wrdata dc_ac.dat zt
.endc

.end
