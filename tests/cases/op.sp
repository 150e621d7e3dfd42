cosine-gain test: operating point from resistor dividers
* ==============================================================================
* op.sp                divider voltages standing in for node checks
* ==============================================================================

.include params.inc

VDD  vdd  0    1.2
VREF vref 0    0.6

* saturation margins
RS1  vdd  s1   {rs1}
RS1B s1   0    10k
RS2  vdd  s2   {rs2}
RS2B s2   0    10k
RS3  vdd  s3   {rs3}
RS3B s3   0    10k

* mirror drains
R12  vdd  d12  {r12}
R12B d12  0    10k
R13  vdd  d13  {r13}
R13B d13  0    10k

* inverting input and output
RI   vdd  inn  {rinn}
RIB  inn  0    10k
RO   vdd  out  {rout}
ROB  out  0    10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let sat_m1 = v(s1)
let sat_m2 = v(s2)
let sat_m3 = v(s3)
let vsd12  = v(vdd) - v(d12)
let vsd13  = v(vdd) - v(d13)
let vinn   = v(inn)
let vref   = v(vref)
let vout   = v(out)
wrdata op.dat sat_m1 sat_m2 sat_m3 vsd12 vsd13 vinn vref vout
.endc

.end
