* otra thdc bench: distortion at 0.4 Vpp output with OUT centred
* ==============================================================================
* thdc.sp              harmonic distortion at 1 MHz, OUT at VREF
* ==============================================================================
* Written by cosine-gain netlist from otra.sizes and otra.tcl.
* It is not edited by hand.
* The thd bench with a DC current into INN, which five passes of op set so
* that OUT rests on VREF as the VGA's offset cancellation would hold it. An
* integrating servo is not used, because its operating point can settle
* with OUT at a rail. The source amplitude is set from the small-signal gain
* at 1 MHz, so the output fundamental is 0.4 Vpp at every corner.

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

* offset cancellation
ij    0     inn   dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Each pass moves the current into INN by the error of OUT over Rf.
set jc = 0
repeat 5
  alter @ij[dc] = $jc
  op
  let next = $jc + (v(out) - v(vref)) / 20000
  set jc = $&next
end
let offset = v(vref)
set offset = $&offset
let rest = v(out) - v(vref)
wrdata thdc_op.dat rest
ac lin 1 1meg 1meg
let amplitude = 0.2 / mag(v(out))
set amplitude = $&amplitude
alter @vin[sin] = [ $offset $amplitude 1e6 ]

tran 1n 15u 0 1n
linearize v(out)
let vout = v(out)
wrdata thdc.dat vout
.endc

.end
