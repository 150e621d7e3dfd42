cosine-gain test: first-order closed-loop responses
* ==============================================================================
* ac_rc.sp             single-pole responses at two gains
* ==============================================================================

.include params.inc

* gain 1 channel
V1   in1   0  dc 0 ac 1
R1   in1   n1 {r1}
C1   n1    0  {c1}
E1   out1  0  n1 0 {a1}

* gain 10 channel
V10  in10  0   dc 0 ac 1
R10  in10  n10 {r10}
C10  n10   0   {c10}
E10  out10 0   n10 0 {a10}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 50 1k 10g
let g1  = mag(v(out1))
let g10 = mag(v(out10))
wrdata ac.dat g1 g10
.endc

.end
