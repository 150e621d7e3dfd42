cosine-gain test: open-loop transresistance and supply current
* ==============================================================================
* dc.sp                single-pole transresistance and supply network
* ==============================================================================

* OUT rests on VREF unless a case sets rest. The later value in params.inc
* wins.
.param rest = 0
.include params.inc

VREST rest 0    {rest}

* supply, bias and reference
VDD   vdd  0    1.2
RDD   vdd  0    {rdd}
IBIAS 0    nb   {ib}
RB    nb   0    1k
VREF  vref 0    0.6
RDN   vref 0    {rdn}
RUP   vdd  vref {rup}

* transresistance
IIN   0    out  dc 0 ac 1
RO    out  0    {ro}
CP    out  0    {cp}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let ivdd  = -i(vdd)
let ibias = @ibias[dc]
let iref  = -i(vref)
let rest  = v(rest)
wrdata dc_op.dat ivdd ibias iref rest
ac dec 50 10 10g
let zt = mag(v(out))
wrdata dc_ac.dat zt
.endc

.end
