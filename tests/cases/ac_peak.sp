cosine-gain test: second-order closed-loop responses with a dip and a bump
* ==============================================================================
* ac_peak.sp           resonant responses with a dip and a bump
* ==============================================================================

.include params.inc

.param pi    = 3.141592653589793
.param cap1  = 10p
.param ind1  = {1/(4*pi*pi*f1*f1*cap1)}
.param res1  = {2*z1*sqrt(ind1/cap1)}
.param cap10 = 10p
.param ind10 = {1/(4*pi*pi*f10*f10*cap10)}
.param res10 = {2*z10*sqrt(ind10/cap10)}

* gain 1 channel, a notch at 100 kHz ahead of the resonance
V1   in1   0   dc 0 ac 1
RN   in1   t1  100
LN   t1    tn  100u
CN   tn    tr  {1/(4*pi*pi*1e10*100u)}
RT   tr    0   1
E1   a1    0   t1 0 {a1}
R1   a1    b1  {res1}
L1   b1    n1  {ind1}
C1   n1    0   {cap1}
EO1  out1  0   n1 0 1

* gain 10 channel, a band-pass bump at 1 GHz (Q = 10) added after the roll-off
V10  in10  0   dc 0 ac 1
R10  in10  b10 {res10}
L10  b10   n10 {ind10}
C10  n10   0   {cap10}
LB   in10  u10 100n
CB   u10   w10 {1/(4*pi*pi*1e18*100n)}
RB   w10   0   62.83
E10  s10   0   n10 0 {a10}
EB   out10 s10 w10 0 {0.9*a10}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 100 1k 10g
let g1  = mag(v(out1))
let g10 = mag(v(out10))
wrdata ac.dat g1 g10
.endc

.end
