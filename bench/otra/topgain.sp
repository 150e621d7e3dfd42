* otra topgain bench: the coarse VGA stage's top code
* ==============================================================================
* topgain.sp           closed-loop gain error at 1 kHz
* ==============================================================================
* Written by cosine-gain netlist from otra.sizes and otra.tcl.
* It is not edited by hand.
* The coarse VGA stage's top code, Rf = 64k and R1 = 1k, is not a
* bench of the limits. xraw runs at its own operating point, so the output
* offset of V(INN) - VREF times 1 + Rf/R1 is in its gain. xcen takes a DC
* current into INN, which five passes of op set so that OUT rests on VREF as
* the VGA's offset cancellation would hold it, and its gain shows the loop
* gain alone. An integrating servo is not used, because its operating point
* can settle with OUT at a rail.

.param rf = 64k
.param r1 = 1k

* supplies, bias and source
vdd   vdd   0     {vdd}
vref  vref  0     {vdd/2}
ibr   0     ibiasr 40u
ibc   0     ibiasc 40u
vin   in    0     dc {vdd/2} ac 1

* top code at its own operating point
xraw  inpr  innr  outr  vref ibiasr vdd 0 otra
r1r   in    innr  {r1}
rfr   outr  innr  {rf}
rlr   outr  vref  10k
clr   outr  0     1p

* top code with OUT centred
xcen  inpc  innc  outc  vref ibiasc vdd 0 otra
r1c   in    innc  {r1}
rfc   outc  innc  {rf}
rlc   outc  vref  10k
clc   outc  0     1p
ijc   0     innc  dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Each pass moves the current into INN by the error of OUT over Rf.
set jc = 0
repeat 5
  alter @ijc[dc] = $jc
  op
  let next = $jc + (v(outc) - v(vref)) / 64000
  set jc = $&next
end
let ideal   = 64000 / 1000
let out_raw = v(outr) - v(vref)
let out_cen = v(outc) - v(vref)
wrdata topgain_op.dat ideal out_raw out_cen

ac lin 1 1k 1k
let g_raw = mag(v(outr))
let g_cen = mag(v(outc))
wrdata topgain_ac.dat g_raw g_cen
.endc

.end
