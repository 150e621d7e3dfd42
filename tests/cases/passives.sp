* second simulation: rppd and cap_cmim at ss_cold_low, driven by current
* ==============================================================================
* passives.sp          resistance and capacitance by current drive
* ==============================================================================
* The characteriser forces a voltage, this deck a current. DEVICE is rppd,
* filled in by the test, and the geometries come from params.inc.

.include params.inc
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp -20

* 1 uA into each resistor above a 0.3 V node, body at ground
vlow low 0 0.3
i1   0 a1 dc 1u
xr1  a1 low 0 DEVICE w={w1} l={l1}
i2   0 a2 dc 1u
xr2  a2 low 0 DEVICE w={w2} l={l2}

* 1 uA of AC into each capacitor, 1 Tohm holding its DC level
i3   0 c1 dc 0 ac 1u
xc1  c1 0 cap_cmim w={cw1} l={cl1}
rc1  c1 0 1e12
i4   0 c2 dc 0 ac 1u
xc2  c2 0 cap_cmim w={cw2} l={cl2}
rc2  c2 0 1e12

.control
set num_threads=1
op
let res1 = (v(a1) - v(low)) / 1u
let res2 = (v(a2) - v(low)) / 1u
print res1 res2
ac lin 1 100k 100k
let cap1 = real(imag(1u / v(c1)) / (2 * pi * frequency))
let cap2 = real(imag(1u / v(c2)) / (2 * pi * frequency))
print cap1 cap2
.endc
.end
