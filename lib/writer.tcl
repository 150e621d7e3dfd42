# ==============================================================================
# writer.tcl           OTRA netlist and testbenches from sizes
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] netlist.tcl]
source [file join [file dirname [file normalize [info script]]] sizes.tcl]
source [file join [file dirname [file normalize [info script]]] spec.tcl]
source [file join [file dirname [file normalize [info script]]] otra_b.tcl]
source [file join [file dirname [file normalize [info script]]] floorplan.tcl]

namespace eval ::cosine::writer {
    namespace export command netlist benches write

    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable rule_heavy "* [string repeat = 78]"
    variable rule_light "* [string repeat - 78]"

    variable ports {INP INN OUT VREF IBIAS VDD VSS}

    # bench conditions taken from the spec
    variable condition_names {rf r1_gain1 r1_gain10 rload cload swing rf_top r1_top}

    # title line, banner description and body of each testbench
    variable benches {
        op {
            {otra op bench: operating point in the offset connection}
            {saturation margins at three levels and offset}
        }
        dc {
            {otra dc bench: open-loop transresistance and supply current}
            {DC transresistance and supply current}
        }
        ac {
            {otra ac bench: inverting amplifier at gain 1 and gain 10}
            {closed-loop bandwidth and peaking}
        }
        offset {
            {otra offset bench: input offset current and voltage}
            {offset current through Rf and V(INN) - VREF}
        }
        inptied {
            {otra inptied bench: offset with INP tied to VREF}
            {offset current and V(INN) - VREF, INP on VREF}
        }
        thd {
            {otra thd bench: distortion at 0.4 Vpp output, gain 10}
            {harmonic distortion at 1 MHz}
        }
        rin {
            {otra rin bench: open-loop input resistance}
            {input impedance of INP and INN}
        }
        topgain {
            {otra topgain bench: the coarse VGA stage's top code}
            {closed-loop gain error at 1 kHz}
        }
        thdc {
            {otra thdc bench: distortion at 0.4 Vpp output with OUT centred}
            {harmonic distortion at 1 MHz, OUT at VREF}
        }
    }

    variable bodies
}

proc ::cosine::writer::fail {message} {
    throw {COSINE WRITER} $message
}

proc ::cosine::writer::usage {message} {
    throw {COSINE USAGE} $message
}

# ------------------------------------------------------------------------------
# Testbench bodies
# ------------------------------------------------------------------------------
# @NAME@ fields are filled from the sizes and the bench conditions.

set ::cosine::writer::bodies(op) {* Device parameters are read through @ probes, so this bench runs on the
* schematic only (signoff sim ... op --schematic).
* Four copies of the amplifier sit in the offset connection. xdut rests with
* no other current and gives the offset and the inner nodes. xlow, xmid and
* xhigh each take a DC current into INN, which five passes of op set so that
* OUT sits at VREF - @SWING_SI@ V, at VREF and at VREF + @SWING_SI@ V, the ends and
* the centre of the thd bench's swing; their margins make the headroom.
* @LINEAR_NOTE@

.param rf = @RF@

* supplies and bias
vdd   vdd   0     {vdd}
vref  vref  0     {vdd/2}
ib    0     ibias @IB@
ibl   0     ibiasl @IB@
ibm   0     ibiasm @IB@
ibh   0     ibiash @IB@

* amplifier at rest, INP open
xdut  inp inn out vref ibias vdd 0 otra
rf    out   inn   {rf}
rl    out   vref  @RLOAD@
cl    out   0     @CLOAD@

* OUT held at VREF - swing
xlow  inpl  innl  outl  vref ibiasl vdd 0 otra
rfl   outl  innl  {rf}
rll   outl  vref  @RLOAD@
cll   outl  0     @CLOAD@
ijl   0     innl  dc 0

* OUT held at VREF
xmid  inpm  innm  outm  vref ibiasm vdd 0 otra
rfm   outm  innm  {rf}
rlm   outm  vref  @RLOAD@
clm   outm  0     @CLOAD@
ijm   0     innm  dc 0

* OUT held at VREF + swing
xhigh inph  innh  outh  vref ibiash vdd 0 otra
rfh   outh  innh  {rf}
rlh   outh  vref  @RLOAD@
clh   outh  0     @CLOAD@
ijh   0     innh  dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Each pass moves the current into INN by the error of OUT over Rf.
set jl = 0
set jm = 0
set jh = 0
repeat 5
  alter @ijl[dc] = $jl
  alter @ijm[dc] = $jm
  alter @ijh[dc] = $jh
  op
  let next = $jl + (v(outl) - v(vref) + @SWING_SI@) / @RF_SI@
  set jl = $&next
  let next = $jm + (v(outm) - v(vref)) / @RF_SI@
  set jm = $&next
  let next = $jh + (v(outh) - v(vref) - @SWING_SI@) / @RF_SI@
  set jh = $&next
end

* saturation margin VDS - VDSsat of every transistor at each level
@SATURATION@

* levels reached, against the swing asked for
let swing    = @SWING_SI@
let out_low  = v(outl) - v(vref)
let out_mid  = v(outm) - v(vref)
let out_high = v(outh) - v(vref)

* drain current and transconductance at rest
@OPERATION@

* mirror drains and input level at rest
let vsd12 = v(vdd) - v(xdut.d1)
let vsd13 = v(vdd) - v(xdut.f)
let vinn  = v(inn)
let vout  = v(out)
let vref  = v(vref)

* inner nodes at rest
@NODES@
wrdata op.dat @COLUMNS@ swing out_low out_mid out_high @NODE_COLUMNS@ vsd12 vsd13 vinn vout vref
.endc

.end
}

set ::cosine::writer::bodies(dc) {* An integrating servo feeds INN from V(OUT) - VREF, so OUT sits at VREF.
* Its pole is near 1e-10 Hz, so the loop is open above 1 Hz. It can also
* settle with OUT at a rail, so OUT - VREF is written with the supply.

* supplies and bias
vdd   vdd   0     {vdd}
vref  vref  0     {vdd/2}
ib    0     ibias @IB@

* amplifier, open loop
xdut  inp inn out vref ibias vdd 0 otra
rl    out   vref  @RLOAD@
cl    out   0     @CLOAD@

* servo
gsense 0    servo out vref 1
rservo servo 0    1e9
cservo servo 0    1
gfeed  0    inn   servo 0  1e-9

* differential current, I+ - I- = 1 A
iinp  0     inp   dc 0 ac 0.5
iinn  inn   0     dc 0 ac 0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let ivdd  = -i(vdd)
let ibias = @ib[dc]
let iref  = -i(vref)
let rest  = v(out) - v(vref)
wrdata dc_op.dat ivdd ibias iref rest

ac dec 20 10 1g
let zt = mag(v(out))
wrdata dc_ac.dat zt
.endc

.end
}

set ::cosine::writer::bodies(ac) {
.param rf  = @RF@
.param r1a = @R1_GAIN1@
.param r1b = @R1_GAIN10@
* load capacitance; a row may set it with at = {cload = [...]}
.param cload = @CLOAD@

* supplies, bias and source
vdd   vdd   0     {vdd}
vref  vref  0     {vdd/2}
ib1   0     ibias1 @IB@
ib10  0     ibias10 @IB@
vin   in    0     dc {vdd/2} ac 1

* gain 1
x1    inp1  inn1  out1  vref ibias1  vdd 0 otra
r1a   in    inn1  {r1a}
rf1   out1  inn1  {rf}
rl1   out1  vref  @RLOAD@
cl1   out1  0     {cload}

* gain 10
x10   inp10 inn10 out10 vref ibias10 vdd 0 otra
r1b   in    inn10 {r1b}
rf10  out10 inn10 {rf}
rl10  out10 vref  @RLOAD@
cl10  out10 0     {cload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 100 1g
let g1  = mag(v(out1))
let g10 = mag(v(out10))
wrdata ac.dat g1 g10
.endc

.end
}

set ::cosine::writer::bodies(offset) {
.param rf = @RF@

* supplies and bias
vdd   vdd   0     {vdd}
vref  vref  0     {vdd/2}
ib    0     ibias @IB@

* Rf from OUT to INN, INP open, no R1
xdut  inp inn out vref ibias vdd 0 otra
rf    out   inn   {rf}
rl    out   vref  @RLOAD@
cl    out   0     @CLOAD@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vout = v(out)
let vinn = v(inn)
let vref = v(vref)
wrdata offset.dat vout vinn vref
.endc

.end
}

# A bench body made from another by exact replacements, each of which must
# match once, so that a change to the first cannot drop one unseen.
proc ::cosine::writer::derive {body replacements} {
    foreach {old new} $replacements {
        set count [llength [regexp -all -inline -- "***=$old" $body]]
        if {$count != 1} {
            fail "bench body: \"[lindex [split $old \n] 0]\" found $count times, expected once"
        }
        set body [string map [list $old $new] $body]
    }
    return $body
}

# the offset bench with INP tied to VREF through a 0 V source, which also
# writes and prints the current of the tie
set ::cosine::writer::bodies(inptied) "* The pin table leaves INP open or fed from a high-impedance source. This
* bench ties it to VREF, as an offset connection of a current-feedback
* amplifier would, to show the offset that the tie brings (\"Design review of
* the OTRA plan\", finding 22). No row of the limits reads it. It writes the
* columns of the offset bench, so the offset measurement reads it, and adds
* the current that flows from VREF into INP through the tie.
[::cosine::writer::derive $::cosine::writer::bodies(offset) {
{* Rf from OUT to INN, INP open, no R1
xdut  inp inn out vref ibias vdd 0 otra
} {* Rf from OUT to INN, INP on VREF through a 0 V source, no R1
xdut  inp inn out vref ibias vdd 0 otra
vtie  vref  inp   0
}
{let vref = v(vref)
wrdata offset.dat vout vinn vref
} {let vref = v(vref)
let iinp = i(vtie)
wrdata offset.dat vout vinn vref iinp
echo "iinp = $&iinp"
}
}]"

set ::cosine::writer::bodies(thd) {* The source amplitude is set from the small-signal gain at 1 MHz, so the
* output fundamental is 0.4 Vpp at every corner.

.param rf = @RF@
.param r1 = @R1_GAIN10@

* supplies, bias and source
vdd   vdd   0     {vdd}
vref  vref  0     {vdd/2}
ib    0     ibias @IB@
vin   in    0     dc {vdd/2} ac 1 sin({vdd/2} 20m 1meg)

* gain 10
xdut  inp inn out vref ibias vdd 0 otra
r1    in    inn   {r1}
rf    out   inn   {rf}
rl    out   vref  @RLOAD@
cl    out   0     @CLOAD@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let offset = v(vref)
set offset = $&offset
ac lin 1 1meg 1meg
let amplitude = 0.2 / mag(v(out))
set amplitude = $&amplitude
alter @vin[sin] = [ $offset $amplitude 1e6 ]

tran 1n 15u 0 1n
linearize v(out)
let vout = v(out)
wrdata thd.dat vout
.endc

.end
}

set ::cosine::writer::bodies(rin) {* Each input is driven on its own amplifier, with the servo of the dc bench
* holding OUT at VREF, and OUT - VREF of both is written to show that it
* does. The figure is |Z|, which is not below Re(Z).

* supplies and bias
vdd   vdd   0     {vdd}
vref  vref  0     {vdd/2}
ibp   0     ibiasp @IB@
ibn   0     ibiasn @IB@

* current into INP
xp    inpp  innp  outp  vref ibiasp vdd 0 otra
rlp   outp  vref  @RLOAD@
clp   outp  0     @CLOAD@
gsp   0     svp   outp vref 1
rsp   svp   0     1e9
csp   svp   0     1
gfp   0     innp  svp  0    1e-9
iinp  0     inpp  dc 0 ac 1

* current into INN
xn    inpn  innn  outn  vref ibiasn vdd 0 otra
rln   outn  vref  @RLOAD@
cln   outn  0     @CLOAD@
gsn   0     svn   outn vref 1
rsn   svn   0     1e9
csn   svn   0     1
gfn   0     innn  svn  0    1e-9
iinn  0     innn  dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let restp = v(outp) - v(vref)
let restn = v(outn) - v(vref)
wrdata rin_op.dat restp restn

ac dec 40 100k 10meg
let zinp = mag(v(inpp))
let zinn = mag(v(innn))
wrdata rin.dat zinp zinn
.endc

.end
}

set ::cosine::writer::bodies(topgain) {* The coarse VGA stage's top code, Rf = @RF_TOP@ and R1 = @R1_TOP@, is not a
* bench of the limits. xraw runs at its own operating point, so the output
* offset of V(INN) - VREF times 1 + Rf/R1 is in its gain. xcen takes a DC
* current into INN, which five passes of op set so that OUT rests on VREF as
* the VGA's offset cancellation would hold it, and its gain shows the loop
* gain alone. An integrating servo is not used, because its operating point
* can settle with OUT at a rail.

.param rf = @RF_TOP@
.param r1 = @R1_TOP@

* supplies, bias and source
vdd   vdd   0     {vdd}
vref  vref  0     {vdd/2}
ibr   0     ibiasr @IB@
ibc   0     ibiasc @IB@
vin   in    0     dc {vdd/2} ac 1

* top code at its own operating point
xraw  inpr  innr  outr  vref ibiasr vdd 0 otra
r1r   in    innr  {r1}
rfr   outr  innr  {rf}
rlr   outr  vref  @RLOAD@
clr   outr  0     @CLOAD@

* top code with OUT centred
xcen  inpc  innc  outc  vref ibiasc vdd 0 otra
r1c   in    innc  {r1}
rfc   outc  innc  {rf}
rlc   outc  vref  @RLOAD@
clc   outc  0     @CLOAD@
ijc   0     innc  dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Each pass moves the current into INN by the error of OUT over Rf.
set jc = 0
repeat 5
  alter @ijc[dc] = $jc
  op
  let next = $jc + (v(outc) - v(vref)) / @RF_TOP_SI@
  set jc = $&next
end
let ideal   = @RF_TOP_SI@ / @R1_TOP_SI@
let out_raw = v(outr) - v(vref)
let out_cen = v(outc) - v(vref)
wrdata topgain_op.dat ideal out_raw out_cen

ac lin 1 1k 1k
let g_raw = mag(v(outr))
let g_cen = mag(v(outc))
wrdata topgain_ac.dat g_raw g_cen
.endc

.end
}

set ::cosine::writer::bodies(thdc) {* The thd bench with a DC current into INN, which five passes of op set so
* that OUT rests on VREF as the VGA's offset cancellation would hold it. An
* integrating servo is not used, because its operating point can settle
* with OUT at a rail. The source amplitude is set from the small-signal gain
* at 1 MHz, so the output fundamental is 0.4 Vpp at every corner.

.param rf = @RF@
.param r1 = @R1_GAIN10@

* supplies, bias and source
vdd   vdd   0     {vdd}
vref  vref  0     {vdd/2}
ib    0     ibias @IB@
vin   in    0     dc {vdd/2} ac 1 sin({vdd/2} 20m 1meg)

* gain 10
xdut  inp inn out vref ibias vdd 0 otra
r1    in    inn   {r1}
rf    out   inn   {rf}
rl    out   vref  @RLOAD@
cl    out   0     @CLOAD@

* offset cancellation
ij    0     inn   dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Each pass moves the current into INN by the error of OUT over Rf.
set jc = 0
repeat 5
  alter @ij[dc] = $jc
  op
  let next = $jc + (v(out) - v(vref)) / @RF_SI@
  set jc = $&next
end
let offset = v(vref)
set offset = $&offset
let rest = v(out) - v(vref)
wrdata thdc_op.dat rest
ac lin 1 1meg 1meg
let amplitude = 0.2 / mag(v(out))
set amplitude = $&amplitude
alter @vin[sin] = [ $offset $amplitude 1e6 ]

tran 1n 15u 0 1n
linearize v(out)
let vout = v(out)
wrdata thdc.dat vout
.endc

.end
}

# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------

# A value with a SPICE scale suffix, such as 20k or 1p.
proc ::cosine::writer::quantity {value} {
    if {$value == 0} {
        return 0
    }
    foreach {suffix scale} {meg 1e6 k 1e3 {} 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} {
        if {abs($value) >= $scale * (1.0 - 1e-9)} {
            break
        }
    }
    return "[::format %.9g [expr {$value / $scale}]]$suffix"
}

proc ::cosine::writer::header {title name description origin} {
    variable rule_heavy
    return [list "* $title" $rule_heavy "* [::format %-21s $name]$description" $rule_heavy \
                "* Written by cosine-gain netlist from [join $origin { and }]." \
                "* It is not edited by hand."]
}

# comment lines of a text, filled to 76 columns
proc ::cosine::writer::comment {text} {
    set lines {}
    set line *
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "*" && [string length "$line $word"] > 76} {
            lappend lines $line
            set line *
        }
        append line " $word"
    }
    if {$line ne "*"} {
        lappend lines $line
    }
    return $lines
}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

proc ::cosine::writer::netlist {sizes {origin otra.sizes}} {
    set sections $::cosine::topology::sections
    variable ports
    variable rule_light

    set sizes [::cosine::sizes::check $sizes]
    fingers $sizes

    # every device placed once
    set placed [lsort [concat {*}[lmap {title text devices} $sections {dict keys $devices}]]]
    if {$placed ne [lsort [::cosine::sizes::devices]]} {
        fail "the sections of the schematic place [join $placed { }],\
              not each device of the sizes once"
    }

    # value texts and column widths
    set transistor_widths {0 0}
    set passive_width 0
    foreach name [::cosine::sizes::devices] {
        set entry [dict get $sizes $name]
        set w "[::cosine::sizes::micro [dict get $entry w]]u"
        set l "[::cosine::sizes::micro [dict get $entry l]]u"
        set texts($name) [list $w $l]
        if {[dict exists $entry ng]} {
            lassign $transistor_widths width_width length_width
            set transistor_widths [list [expr {max($width_width, [string length $w])}] \
                                       [expr {max($length_width, [string length $l])}]]
        } else {
            set passive_width [expr {max($passive_width, [string length $w])}]
        }
    }
    lassign $transistor_widths width_width length_width

    set lines [header "otra: modified CMOS OTRA for one 1.2 V supply" otra.spice \
                   "OTRA schematic from the sizes" $origin]
    lappend lines \
        "* Every finger is 10 um wide or less, because the PSP model is wrong for a" \
        "* single wide finger." \
        {} \
        ".subckt otra [join $ports { }]"

    foreach {title text devices} $sections {
        lappend lines {} $rule_light "* $title" $rule_light {*}[comment $text] {}
        foreach {name nets} $devices {
            set entry [dict get $sizes $name]
            lassign $texts($name) w l
            set model [dict get $entry model]
            switch -exact -- [::cosine::sizes::kind $name] {
                nmos - pmos {
                    lappend lines [::format "%-6s%-6s%-6s%-5s%-5s%s w=%-*s l=%-*s ng=%d" \
                                       x$name {*}$nets $model $width_width $w \
                                       $length_width $l [dict get $entry ng]]
                }
                nstack {
                    foreach {instance pins} [stack $name $nets [dict get $entry series]] {
                        lappend lines [::format "%-6s %-6s%-6s%-5s%-5s%s w=%-*s l=%-*s ng=%d" \
                                           $instance {*}$pins $model $width_width $w \
                                           $length_width $l [dict get $entry ng]]
                    }
                }
                rppd {
                    lappend lines [::format "%-6s%-6s%-6s%-5s%-10sw=%-*s l=%s" \
                                       x$name {*}$nets $model $passive_width $w $l]
                }
                cmim {
                    lappend lines [::format "%-6s%-6s%-6s%-10sw=%-*s l=%s" \
                                       x$name {*}$nets $model $passive_width $w $l]
                }
            }
        }
    }

    # end dummies of the layout's rows, which LVS matches device for device
    lappend lines {} $rule_light "* Dummies" $rule_light \
        {*}[comment {
            The end fingers of the layout's rows. Gate, source and bulk sit
            on the rail, so each is off and only leaks into the net of its
            drain. A dummy with its drain on the rail too is left out, as
            LVS drops it.
        }] {}
    foreach {name dummy} [::cosine::floorplan::dummies $sizes] {
        set w "[::cosine::sizes::micro [dict get $dummy w]]u"
        set l "[::cosine::sizes::micro [dict get $dummy l]]u"
        lappend lines [::format "%-17s%-6s%-6s%-5s%-5s%s w=%-*s l=%-*s ng=1" \
                           $name {*}[dict get $dummy nets] [dict get $dummy model] \
                           $width_width $w $length_width $l]
    }
    lappend lines {} ".ends otra"
    return "[join $lines \n]\n"
}

# Instances of a series stack and their nets, bottom first: xNAME_1 has its
# source on the stack's source, each drain is the next one's source (inner
# nets DRAIN_1, DRAIN_2, ...), and the last drain is the stack's drain.
proc ::cosine::writer::stack {name nets count} {
    lassign $nets drain gate source bulk
    set result {}
    set below $source
    for {set k 1} {$k <= $count} {incr k} {
        set above [expr {$k == $count ? $drain : "${drain}_$k"}]
        lappend result x${name}_$k [list $above $gate $below $bulk]
        set below $above
    }
    return $result
}

# The instance that the op bench probes for a device: the device itself, or
# the lowest transistor of a stack, which carries the stack's current.
proc ::cosine::writer::probed {name entry} {
    if {[dict exists $entry series]} {
        return x${name}_1
    }
    return x$name
}

# Every finger over the limit is named, so that one run shows them all.
proc ::cosine::writer::fingers {sizes} {
    set wide {}
    foreach name [::cosine::sizes::devices] {
        set entry [dict get $sizes $name]
        if {![dict exists $entry ng]} {
            continue
        }
        set finger [expr {[dict get $entry w] / [dict get $entry ng]}]
        if {[::cosine::netlist::too_wide $finger]} {
            lappend wide [::format "%s %.6g um" $name [expr {$finger * 1e6}]]
        }
    }
    if {[llength $wide] > 0} {
        fail [::format "fingers wider than %g um, where the PSP model is wrong for a single\
                        wide finger: %s" [expr {$::cosine::netlist::finger_limit * 1e6}] \
                  [join $wide {, }]]
    }
}

# ------------------------------------------------------------------------------
# Testbenches
# ------------------------------------------------------------------------------

proc ::cosine::writer::benches {sizes conditions {origin {otra.sizes otra.tcl}}} {
    variable benches
    variable bodies

    set sizes [::cosine::sizes::check $sizes]
    set fields [fields $sizes $conditions]

    set result [dict create]
    dict for {name labels} $benches {
        lassign $labels title description
        set lines [header $title $name.sp $description $origin]
        set text "[join $lines \n]\n[string map $fields $bodies($name)]"
        dict set result $name $text
    }
    return $result
}

proc ::cosine::writer::fields {sizes conditions} {
    variable condition_names

    # bench conditions
    if {[catch {dict size $conditions}]} {
        fail "bench conditions are not a dict"
    }
    set fields [dict create @IB@ [quantity [dict get $sizes ib]]]
    foreach name $condition_names {
        if {![dict exists $conditions $name]} {
            fail "bench conditions: no $name"
        }
        set value [dict get $conditions $name]
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
            fail "bench conditions: $name \"$value\" is not a number"
        }
        # A load capacitance of zero is a valid condition, a resistance is not.
        if {$value < 0 || ($value == 0 && $name ne "cload")} {
            fail "bench conditions: $name = $value is not positive"
        }
        dict set fields @[string toupper $name]@ [quantity $value]
        dict set fields @[string toupper $name]_SI@ [::format %.9g $value]
    }

    # op probes of every transistor: margins at the three levels, currents
    # and gm at rest
    set saturation {}
    set operation {}
    set columns {}
    foreach level {low mid high} {
        foreach name [::cosine::sizes::devices] {
            set entry [dict get $sizes $name]
            if {![dict exists $entry ng] || $name in $::cosine::topology::linear} {
                continue
            }
            set probe "@n.x$level.[probed $name $entry].n[dict get $entry model]"
            lappend saturation [::format "let %-12s = %s\[vsat\]" sat_${level}_$name $probe]
            lappend columns sat_${level}_$name
        }
    }
    foreach name [::cosine::sizes::devices] {
        set entry [dict get $sizes $name]
        if {![dict exists $entry ng]} {
            continue
        }
        set probe "@n.xdut.[probed $name $entry].n[dict get $entry model]"
        lappend operation [::format "let %-7s = %s\[ids\]" id_$name $probe] \
                          [::format "let %-7s = %s\[gm\]" gm_$name $probe]
    }
    foreach name [::cosine::sizes::devices] {
        if {[dict exists $sizes $name ng]} {
            lappend columns id_$name gm_$name
        }
    }
    # inner nodes at rest
    set nodes {}
    set node_columns {}
    foreach net $::cosine::topology::probes {
        lappend nodes [::format "let %-6s = v(xdut.%s)" v_$net $net]
        lappend node_columns v_$net
    }
    set linear $::cosine::topology::linear
    if {[llength $linear] == 0} {
        set note "Every transistor is meant to be saturated and has a margin."
    } else {
        set note "[string toupper [join $linear {, }]] runs below saturation by design and has no margin."
    }
    dict set fields @NODES@ [join $nodes \n]
    dict set fields @NODE_COLUMNS@ [join $node_columns { }]
    dict set fields @LINEAR_NOTE@ $note
    dict set fields @SATURATION@ [join $saturation \n]
    dict set fields @OPERATION@ [join $operation \n]
    dict set fields @COLUMNS@ [join $columns { }]
    return $fields
}

# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

# Writes every file of a dict of path and text, or none. Each text goes to a
# temporary name beside its target and is checked there, and the targets are
# replaced only once every file has passed. Files that are not netlists, such
# as the sizes, are written with audit 0.
proc ::cosine::writer::write {files {audit 1}} {
    set created {}
    set temporaries {}
    try {
        dict for {path text} $files {
            set folder [file dirname $path]
            while {![file isdirectory $folder]} {
                set missing $folder
                set folder [file dirname $folder]
                lappend created $missing
            }
            if {[catch {file mkdir [file dirname $path]} message]} {
                fail "cannot make the folder of [file tail $path] ($message)"
            }
            set temporary [file join [file dirname $path] ".[file tail $path].[pid].new"]
            lappend temporaries $temporary
            if {[catch {
                set channel [open $temporary w]
                puts -nonewline $channel $text
                close $channel
            } message]} {
                fail "cannot write [file tail $path] ($message)"
            }
        }
        if {$audit} {
            audit [lmap {path text} $files {set path}] $temporaries
        }
        foreach {path text} $files temporary $temporaries {
            if {[catch {file rename -force $temporary $path} message]} {
                fail "cannot replace [file tail $path] ($message)"
            }
        }
        set temporaries {}
    } finally {
        foreach temporary $temporaries {
            file delete $temporary
        }
        # a folder that is not empty is kept
        foreach folder [lsort -decreasing $created] {
            catch {file delete $folder}
        }
    }
    return [dict keys $files]
}

# Subcircuits defined in the statements of each file.
proc ::cosine::writer::subcircuits {statements} {
    set names {}
    dict for {label lines} $statements {
        foreach entry $lines {
            set tokens [regexp -all -inline {\S+} [lindex $entry 1]]
            if {[string equal -nocase [lindex $tokens 0] .subckt]} {
                lappend names [string tolower [lindex $tokens 1]]
            }
        }
    }
    return $names
}

# Checks the written files for a finger over the limit and for a multiplier
# on a subcircuit of the project.
proc ::cosine::writer::audit {paths temporaries} {
    variable root

    # statements of the files written
    set statements {}
    foreach path $paths temporary $temporaries {
        set label [file tail $path]
        if {[catch {::cosine::netlist::lines $temporary} lines]} {
            fail [string map [list [file tail $temporary] $label] $lines]
        }
        dict set statements $label $lines
    }

    # subcircuits of the project, written now or committed
    set committed {}
    foreach path [glob -nocomplain [file join $root design * *.spice] \
                      [file join $root layout leaf *.spice]] {
        if {[catch {::cosine::netlist::lines $path} lines]} {
            fail "subcircuits of the project: $lines"
        }
        dict set committed [file tail $path] $lines
    }
    set subcircuits [lsort -unique [concat otra [subcircuits $statements] \
                                        [subcircuits $committed]]]

    # multipliers
    dict for {label lines} $statements {
        foreach entry $lines {
            lassign $entry number line
            set tokens [regexp -all -inline {\S+} $line]
            if {![string match -nocase x* [lindex $tokens 0]]} {
                continue
            }
            set cell {}
            set multiplier {}
            foreach token [lrange $tokens 1 end] {
                if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)=} $token -> key]} {
                    if {[string tolower $key] in {m mult}} {
                        set multiplier $token
                    }
                } else {
                    set cell [string tolower $token]
                }
            }
            if {$multiplier ne {} && $cell in $subcircuits} {
                fail "$label: line $number: [lindex $tokens 0] carries $multiplier on the\
                      subcircuit $cell of the project, where the instance must be repeated"
            }
        }
    }

    # fingers
    foreach path $paths temporary $temporaries {
        set label [file tail $path]
        if {[catch {::cosine::netlist::fingers $temporary} devices]} {
            fail [string map [list [file tail $temporary] $label] $devices]
        }
        foreach device $devices {
            lassign $device number instance model finger
            if {[::cosine::netlist::too_wide $finger]} {
                fail [::format "%s: line %d: %s (%s) has a finger of %.6g um, over %g um" \
                          $label $number $instance $model [expr {$finger * 1e6}] \
                          [expr {$::cosine::netlist::finger_limit * 1e6}]]
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

proc ::cosine::writer::command {arguments} {
    variable root
    variable condition_names

    set settings [dict create \
        sizes   [file join $root design otra otra.sizes] \
        spec    [file join $root spec otra.tcl] \
        out     [file join $root design otra] \
        benches [file join $root bench otra]]
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        set key [string range $option 2 end]
        if {![string match --* $option] || ![dict exists $settings $key]} {
            usage "unknown option $option"
        }
        if {[llength $arguments] == 0} {
            usage "option $option needs a value"
        }
        set arguments [lassign $arguments value]
        dict set settings $key $value
    }

    # sizes and spec
    set sizes [::cosine::sizes::read [dict get $settings sizes]]
    set spec_path [dict get $settings spec]
    if {![file isfile $spec_path]} {
        fail "[file tail $spec_path]: no such spec file"
    }
    set spec [::cosine::spec::load $spec_path]
    set given [dict create]
    foreach name $condition_names {
        if {![dict exists $spec $name]} {
            fail "[file tail $spec_path]: no bench condition $name"
        }
        dict set given $name [dict get $spec $name]
    }

    # texts
    set sizes_name [file tail [dict get $settings sizes]]
    set files [dict create [file join [dict get $settings out] otra.spice] \
                   [netlist $sizes [list $sizes_name]]]
    dict for {name text} [benches $sizes $given [list $sizes_name [file tail $spec_path]]] {
        dict set files [file join [dict get $settings benches] $name.sp] $text
    }

    write $files
    puts "netlist: otra.spice in [dict get $settings out],\
          [expr {[dict size $files] - 1}] testbenches in [dict get $settings benches]"
}
