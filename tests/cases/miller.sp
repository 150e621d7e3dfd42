* second simulation: Miller capacitance of a common-source stage
* ==============================================================================
* miller.sp            gate-drain capacitance from the input admittance
* ==============================================================================
* Copy a has its drain held, so its input admittance is j w Cgg. Copy b
* drives rl through a choke, and its input admittance gains j w Cgd (-Av).
* The difference gives Cgd without reading a model capacitance. DEVICE is
* filled in by the test.

.include params.inc
.lib cornerMOSlv.lib mos_tt
.temp 27

vs   s 0 {vs}
vb   b 0 {vs - sign * vsb}

* drain held
vga  ga 0 dc {vs + sign * vgs} ac 1
vda  da 0 {vs + sign * vds}
xa   da ga s b DEVICE w={w} l={l} ng={ng}

* drain loaded
vgb  gb   0  dc {vs + sign * vgs} ac 1
vfd  feed 0  {vs + sign * vds}
lch  feed db 10
rl   db   ac {rl}
cac  ac   0  1

xb   db gb s b DEVICE w={w} l={l} ng={ng}

.control
set num_threads=1
ac lin 1 1e6 1e6
let omega   = 2 * pi * 1e6
let gain    = real(v(db))
let cmiller = (imag(i(vga)) - imag(i(vgb))) / omega / (-gain)
print gain cmiller
.endc

.end
