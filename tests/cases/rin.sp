cosine-gain test: input impedances of known resistors and capacitors
* ==============================================================================
* rin.sp               known impedances at both inputs
* ==============================================================================

* Both amplifiers rest on VREF unless a case sets restp or restn. The later
* value in params.inc wins.
.param restp = 0
.param restn = 0
.include params.inc

VRP restp 0 {restp}
VRN restn 0 {restn}

IP  0   inp dc 0 ac 1
RP  inp 0   {rp}
CP  inp 0   {cp}
IN  0   inn dc 0 ac 1
RN  inn 0   {rn}
CN  inn 0   {cn}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let restp = v(restp)
let restn = v(restn)
wrdata rin_op.dat restp restn
ac dec 20 1.3k 1g
let zinp = mag(v(inp))
let zinn = mag(v(inn))
wrdata rin.dat zinp zinn
.endc

.end
