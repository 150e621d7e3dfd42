* second simulation: terminal currents of one device around a table point
* ==============================================================================
* device_dc.sp         drain current and its slopes by finite differences
* ==============================================================================
* The source sits at vs and the bias is applied about it with the sign of the
* device, so no node matches the characteriser's deck. DEVICE is filled in by
* the test.

.include params.inc
.lib cornerMOSlv.lib mos_tt
.temp 27
.csparam vs   = {vs}
.csparam sign = {sign}
.csparam vgs  = {vgs}
.csparam vds  = {vds}
.csparam vsb  = {vsb}
.csparam step = {step}

vs  s 0 {vs}
vg  g 0 {vs + sign * vgs}
vd  d 0 {vs + sign * vds}
vb  b 0 {vs - sign * vsb}
xm  d g s b DEVICE w={w} l={l} ng=1

.control
set num_threads=1
op
let current = -sign * i(vd)
set id0 = "$&current"
let vdsat = @n.xm.nDEVICE[vdss]
set vdsat = "$&vdsat"

* gate
let level = vs + sign * (vgs + step)
alter vg dc = $&level
op
let current = -sign * i(vd)
set id_gate_up = "$&current"
let level = vs + sign * (vgs - step)
alter vg dc = $&level
op
let current = -sign * i(vd)
set id_gate_down = "$&current"
let level = vs + sign * vgs
alter vg dc = $&level

* drain
let level = vs + sign * (vds + step)
alter vd dc = $&level
op
let current = -sign * i(vd)
set id_drain_up = "$&current"
let level = vs + sign * (vds - step)
alter vd dc = $&level
op
let current = -sign * i(vd)
set id_drain_down = "$&current"
let level = vs + sign * vds
alter vd dc = $&level

* body
let level = vs - sign * (vsb + step)
alter vb dc = $&level
op
let current = -sign * i(vd)
set id_body_up = "$&current"
let level = vs - sign * (vsb - step)
alter vb dc = $&level
op
let current = -sign * i(vd)
set id_body_down = "$&current"


* Strings outlive the plot of each op, so the results are echoed at the end.
echo id0 = $id0
echo vdsat = $vdsat
echo id_gate_up = $id_gate_up
echo id_gate_down = $id_gate_down
echo id_drain_up = $id_drain_up
echo id_drain_down = $id_drain_down
echo id_body_up = $id_body_up
echo id_body_down = $id_body_down
.endc

.end
