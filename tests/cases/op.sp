cosine-gain test: operating point from resistor dividers
* ==============================================================================
* op.sp                divider voltages standing in for node checks
* ==============================================================================

.include params.inc

VDD  vdd   0    1.2
VREF vref  0    0.6
VSW  swing 0    {swing}

* saturation margins, OUT low
RL1  vdd   l1   {rlow1}
RL1B l1    0    10k
RL2  vdd   l2   {rlow2}
RL2B l2    0    10k
RL3  vdd   l3   {rlow3}
RL3B l3    0    10k

* saturation margins, OUT mid
RM1  vdd   m1   {rmid1}
RM1B m1    0    10k
RM2  vdd   m2   {rmid2}
RM2B m2    0    10k
RM3  vdd   m3   {rmid3}
RM3B m3    0    10k

* saturation margins, OUT high
RH1  vdd   h1   {rhigh1}
RH1B h1    0    10k
RH2  vdd   h2   {rhigh2}
RH2B h2    0    10k
RH3  vdd   h3   {rhigh3}
RH3B h3    0    10k

* OUT of the held copies at 0.4, 0.6 and 0.8 V
RCL  vdd   outl 20k
RCLB outl  0    10k
RCM  vdd   outm 10k
RCMB outm  0    10k
RCH  vdd   outh 5k
RCHB outh  0    10k

* mirror drains
R12  vdd   d12  {r12}
R12B d12   0    10k
R13  vdd   d13  {r13}
R13B d13   0    10k

* inverting input and output
RI   vdd   inn  {rinn}
RIB  inn   0    10k
RO   vdd   out  {rout}
ROB  out   0    10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let swing       = v(swing)
let out_low     = v(outl) - v(vref)
let out_mid     = v(outm) - v(vref)
let out_high    = v(outh) - v(vref)
let sat_low_m1  = v(l1)
let sat_low_m2  = v(l2)
let sat_low_m3  = v(l3)
let sat_mid_m1  = v(m1)
let sat_mid_m2  = v(m2)
let sat_mid_m3  = v(m3)
let sat_high_m1 = v(h1)
let sat_high_m2 = v(h2)
let sat_high_m3 = v(h3)
let vsd12       = v(vdd) - v(d12)
let vsd13       = v(vdd) - v(d13)
let vinn        = v(inn)
let vref        = v(vref)
let vout        = v(out)
wrdata op.dat swing out_low out_mid out_high
+ sat_low_m1 sat_low_m2 sat_low_m3 sat_mid_m1 sat_mid_m2 sat_mid_m3
+ sat_high_m1 sat_high_m2 sat_high_m3 vsd12 vsd13 vinn vref vout
.endc

.end
