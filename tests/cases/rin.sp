cosine-gain test: input impedances of known resistors and capacitors
* ==============================================================================
* rin.sp               known impedances at both inputs
* ==============================================================================

.include params.inc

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
ac dec 20 1.3k 1g
let zinp = mag(v(inp))
let zinn = mag(v(inn))
wrdata rin.dat zinp zinn
.endc

.end
