* second simulation: capacitances and fT of one device from AC currents
* ==============================================================================
* device_ac.sp         terminal currents under gate, drain and source drive
* ==============================================================================
* Three copies of the device share the bias. Copy a is driven at the gate,
* b at the drain and c at the source, each by 1 V at 1 MHz, and every other
* terminal is held by its own source. DEVICE is filled in by the test.

.include params.inc
.lib cornerMOSlv.lib mos_tt
.temp 27

* gate drive
vsa  sa 0 {vs}
vga  ga 0 dc {vs + sign * vgs} ac 1
vda  da 0 {vs + sign * vds}
vba  ba 0 {vs - sign * vsb}
xa   da ga sa ba DEVICE w={w} l={l} ng=1

* drain drive
vsb  sb 0 {vs}
vgb  gb 0 {vs + sign * vgs}
vdb  db 0 dc {vs + sign * vds} ac 1
vbb  bb 0 {vs - sign * vsb}
xb   db gb sb bb DEVICE w={w} l={l} ng=1

* source drive
vsc  sc 0 dc {vs} ac 1
vgc  gc 0 {vs + sign * vgs}
vdc  dc 0 {vs + sign * vds}
vbc  bc 0 {vs - sign * vsb}
xc   dc gc sc bc DEVICE w={w} l={l} ng=1

.control
set num_threads=1
ac lin 1 1e6 1e6
let omega = 2 * pi * 1e6
let cgg   = -imag(i(vga)) / omega
let ft    = 1e6 * mag(i(vda)) / mag(i(vga))
let cgd   = imag(i(vgb)) / omega
let cdb   = imag(i(vbb)) / omega
let cgs   = imag(i(vgc)) / omega
print cgg ft cgd cdb cgs
.endc

.end
