# ==============================================================================
# otra_b.tcl           OTRA revision B: device groups, nodes and helper rules
# ==============================================================================
# The topology of the sized OTRA, apart from the method that sizes it
# (sizer.tcl: gm/ID search, margins, corner loop). It holds the device
# groups, the schematic's nets, the operating point as a walk along the
# bias chain, the small-signal network of the signal nodes, the current
# terms of the offset and the helper rules that copy one group into
# another. A rival topology supplies the same procedures.
#
# Revision B folds the INN path (architecture, Sections 2.2 to 2.4): M2 and
# M13 drain into the low-impedance node F, the common-gate M27 passes the
# surplus of F into Z, and the NMOS cascode M30 over the sinks M18 and M29
# (node X) loads Z from below. M30's gate VNC comes from M32, a replica of
# M30 at its current density, stacked on M33, unit sinks of the bias length
# in series whose gates are VNC too (a Sooch cascode bias), and fed by M31
# from PB. M33 runs below saturation by design: a sink with its gate on
# IBIAS in series with the current source M31 would leave the node XR
# undefined.

namespace eval ::cosine::topology {
    namespace export groups linear sections operating_point small_signal network

    variable name "revision B"

    # solved replica bias by corner and sizes, filled by operating_point
    variable replicas [dict create]

    # group and polarity of every transistor
    variable groups {
        m1  {input    nmos}
        m2  {input    nmos}
        m3  {input    nmos}
        m8  {bias     nmos}
        m9  {bias     nmos}
        m10 {bias     nmos}
        m11 {bias     nmos}
        m17 {bias     nmos}
        m18 {bias     nmos}
        m29 {bias     nmos}
        m21 {bias     nmos}
        m22 {bias     nmos}
        m23 {bias     nmos}
        m33 {bias     nmos}
        m12 {mirror   pmos}
        m13 {mirror   pmos}
        m14 {output   pmos}
        m15 {feed     pmos}
        m24 {feed     pmos}
        m31 {feed     pmos}
        m16 {cascode  pmos}
        m20 {cascode  pmos}
        m27 {cascode  pmos}
        m25 {shift    pmos}
        m26 {shift    pmos}
        m28 {feed     pmos}
        m30 {ncascode nmos}
        m32 {ncascode nmos}
    }

    # transistors that run below saturation by design, left out of the
    # headroom: M33 carries the current of M31 at the VDS that M32 leaves it
    variable linear {m33}

    # devices that draw from VDD (RL carries the current of M21)
    variable supply {m12 m13 m14 m15 m24 m25 m26 m28 m31}

    # Sections of the schematic: title, comment, and each device with its
    # nets in kit pin order (drain gate source bulk for a transistor,
    # plus minus bulk for rppd, plus minus for cap_cmim).
    variable sections {
        {Bias mirror} {
            M8 takes the bias current from IBIAS and sets the gate of every
            NMOS sink. The output conductance of the sinks matters, because
            they sit at different drain voltages and their difference is
            offset.
        } {
            m8  {IBIAS IBIAS VSS VSS}
            m9  {VREF IBIAS VSS VSS}
            m10 {INP IBIAS VSS VSS}
            m11 {INN IBIAS VSS VSS}
            m17 {P2 IBIAS VSS VSS}
            m18 {X IBIAS VSS VSS}
            m29 {X IBIAS VSS VSS}
            m21 {VBC IBIAS VSS VSS}
            m23 {PB IBIAS VSS VSS}
            m22 {OUT IBIAS VSS VSS}
        }
        {Cascode of the sinks at Z} {
            M30 holds X for the sinks M18 and M29. Its gate VNC comes from
            M32, a replica of M30 at its current density, on M33, unit sinks
            in series whose gates are VNC too, so that VNC - X tracks VGS30
            over the corners. M31 feeds the replica from PB. M33 runs below
            saturation by design.
        } {
            m31 {VNC PB VDD VDD}
            m32 {VNC VNC XR VSS}
            m33 {XR VNC VSS VSS}
            m30 {Z VNC X VSS}
        }
        {Input devices} {} {
            m3  {G G VREF VSS}
            m1  {D1 G INP VSS}
            m2  {F G INN VSS}
        }
        {Feed of M3} {
            M15 is fed from its own bias diode and not from P. A copy of the
            M12 current would cancel the resistance into INP (1/gm1 - 1/gm3),
            and a mismatch would make it negative.
        } {
            m24 {PB PB VDD VDD}
            m15 {G PB VDD VDD}
        }
        {Differencing mirror and fold} {
            M16 holds D1 at VBC + VSG16. Its drain P2 sits one RS drop below
            P, so M16 keeps its VDSsat. M25 sends its current through RS, and
            M17 takes it with the current of M16. M2 and M13 drain into F,
            which M26 and M28 feed from PB, and M27 at the current density
            and gate of M16 holds F on D1 and passes the surplus of F into Z.
        } {
            m12 {D1 P VDD VDD}
            m13 {F P VDD VDD}
            m16 {P2 VBC D1 VDD}
            m25 {P PB VDD VDD}
            m26 {F PB VDD VDD}
            m28 {F PB VDD VDD}
            m27 {Z VBC F VDD}
            rs  {P2 P VSS}
            cs  {P P2}
        }
        {Level of D1 and F} {
            RL holds R one drop of the M21 current below VDD, and M20 at the
            current density of M16 sets VBC one VSG below R, so VSD12 and
            VSD13 are about that drop.
        } {
            rl  {VDD R VSS}
            m20 {VBC VBC R VDD}
        }
        {Output stage} {} {
            m14 {OUT Z VDD VDD}
            cc  {Z OUT}
        }
    }

    # nets that the op bench writes at rest, as v_NAME
    variable probes {g d1 f z x vnc xr p p2 vbc r pb}
}

proc ::cosine::topology::polarity {name} {
    variable groups
    return [lindex [dict get $groups $name] 1]
}

# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

# Node voltages and branch currents in the offset connection (INP open),
# found from the tables by walking the bias chain. OUT sits at VREF + swing,
# as the op bench holds it with a current into INN: M14 then carries the
# current of M22 and the currents of the load and of Rf. The part of the Rf
# current that the offset adds, (V(INN) - VREF) over Rf, is left out.
proc ::cosine::topology::operating_point {context sizes spec {swing 0.0}} {
    set vdd  [dict get $context vdd]
    set vref [expr {$vdd / 2.0}]
    set out  [expr {$vref + $swing}]
    set ib   [dict get $sizes ib]
    set rs   [dict get $context rs_value]
    set rl   [dict get $context rl_value]
    set corner [dict get $context name]
    set current [list ::cosine::sizer::current $context $sizes]
    set gate [list ::cosine::sizer::gate $context $sizes]
    set bisect ::cosine::sizer::bisect

    # bias diode
    set vgs8 [{*}$gate m8 $ib diode 0]

    # feed of M3: M23 takes the current of the diode M24 from PB
    set vsg24 [$bisect [list apply {{current vgs8 vdd v} {
        expr {[{*}$current m24 $v $v 0] - [{*}$current m23 $vgs8 [expr {$vdd - $v}] 0]}
    }} $current $vgs8 $vdd] 0.1 [expr {$vdd - 0.1}] "PB at $corner"]
    set pb [expr {$vdd - $vsg24}]

    # G, where M15 and the diode M3 carry one current
    set g [$bisect [list apply {{current vsg24 vdd vref v} {
        expr {[{*}$current m3 [expr {$v - $vref}] [expr {$v - $vref}] $vref]
              - [{*}$current m15 $vsg24 [expr {$vdd - $v}] 0]}
    }} $current $vsg24 $vdd $vref] [expr {$vref + 0.05}] [expr {$vdd - 0.03}] "G at $corner"]

    # level of D1 and F: RL and M20
    set vbc [expr {$vdd / 4.0}]
    for {set pass 0} {$pass < 5} {incr pass} {
        set i21 [{*}$current m21 $vgs8 $vbc 0]
        set r [expr {$vdd - $i21 * $rl}]
        set vsg20 [{*}$gate m20 $i21 diode [expr {$vdd - $r}]]
        set last $vbc
        set vbc [expr {$r - $vsg20}]
        if {abs($vbc - $last) < 1e-7} {
            break
        }
    }

    # replica bias of M30: M31 feeds M32 on the stack M33, whose gates are
    # VNC; XR is where the stack under the gate VNC = XR + VGS32 needs XR.
    # It does not depend on OUT, so it is solved once for a corner, PB and
    # the sizes of M31 to M33.
    variable replicas
    set count [dict get $sizes m33 series]
    set folder [expr {[dict exists $context folder] ? [dict get $context folder] : {}}]
    set key [list $folder $corner $vdd $vsg24 [dict get $sizes m31] [dict get $sizes m32] \
                 [dict get $sizes m33]]
    if {![dict exists $replicas $key]} {
        set vnc [expr {$vdd / 2.0}]
        for {set pass 0} {$pass < 3} {incr pass} {
            set i31 [{*}$current m31 $vsg24 [expr {$vdd - $vnc}] 0]
            set xr [$bisect [list apply {{current gate i31 count vdd v} {
                set vgs32 [{*}$gate m32 $i31 diode $v]
                expr {$v - [::cosine::topology::stack_drop $current $count \
                                [expr {$v + $vgs32}] $i31 $vdd]}
            }} $current $gate $i31 $count $vdd] 0.0 [expr {$vdd / 2.0}] "XR at $corner"]
            set vgs32 [{*}$gate m32 $i31 diode $xr]
            set last $vnc
            set vnc [expr {$xr + $vgs32}]
            if {abs($vnc - $last) < 1e-6} {
                break
            }
        }
        set vds33 [stack_drop $current 1 $vnc $i31 $vdd]
        dict set replicas $key [list $vnc $xr $i31 $vgs32 $vds33]
    }
    lassign [dict get $replicas $key] vnc xr i31 vgs32 vds33

    # output stage at OUT = VREF + swing
    set i22 [{*}$current m22 $vgs8 $out 0]
    set i14 [expr {$i22 + $swing / [dict get $spec rload] + $swing / [dict get $spec rf]}]
    if {$i14 <= 0} {
        ::cosine::sizer::infeasible [format "M14 gets no current at %s with OUT %+.0f mV from\
                                            VREF" $corner [expr {$swing * 1e3}]]
    }
    set vsg14 [{*}$gate m14 $i14 [expr {$vdd - $out}] 0]
    set z [expr {$vdd - $vsg14}]

    # X, where M30 passes what the sinks M18 and M29 take
    if {$vnc - 0.03 <= 0.025} {
        ::cosine::sizer::infeasible [format "VNC is %.3f V at %s, which leaves X no room" \
                                         $vnc $corner]
    }
    set x [$bisect [list apply {{current vgs8 vnc z v} {
        expr {[{*}$current m18 $vgs8 $v 0] + [{*}$current m29 $vgs8 $v 0]
              - [{*}$current m30 [expr {$vnc - $v}] [expr {max($z - $v, 0.025)}] $v]}
    }} $current $vgs8 $vnc $z] 0.025 [expr {min($vnc - 0.03, 0.7)}] "X at $corner"]
    set i30 [expr {[{*}$current m18 $vgs8 $x 0] + [{*}$current m29 $vgs8 $x 0]}]
    if {$z - $x < 0.025} {
        ::cosine::sizer::infeasible [format "M30 has %.0f mV from Z to X at %s with OUT %+.0f mV\
                                            from VREF" [expr {($z - $x) * 1e3}] $corner \
                                         [expr {$swing * 1e3}]]
    }

    # level-shifted mirror and M1
    set inp $vref
    set d1 [expr {$vdd - 0.25}]
    set p [expr {$vdd - 0.4}]
    set p2 [expr {$p - 0.1}]
    for {set pass 0} {$pass < 8} {incr pass} {
        set i10 [{*}$current m10 $vgs8 $inp 0]
        set i17 [{*}$current m17 $vgs8 $p2 0]
        set i25 [{*}$current m25 $vsg24 [expr {$vdd - $p}] 0]
        set i16 [expr {$i17 - $i25}]
        if {$i16 <= 0} {
            ::cosine::sizer::infeasible [format "M16 gets no current at %s: M17 sinks %.4g A\
                                                and M25 sends %.4g A" $corner $i17 $i25]
        }
        set vsg16 [{*}$gate m16 $i16 [expr {$d1 - $p2}] [expr {$vdd - $d1}]]
        set d1 [expr {$vbc + $vsg16}]
        set i12 [expr {$i10 + $i16}]
        set vsg12 [{*}$gate m12 $i12 [expr {$vdd - $d1}] 0]
        set p [expr {$vdd - $vsg12}]
        set p2 [expr {$p - $i25 * $rs}]
        set vgs1 [{*}$gate m1 $i10 [expr {$d1 - $inp}] $inp]
        set last [list $inp $p2]
        set inp [expr {$g - $vgs1}]
        if {abs($inp - [lindex $last 0]) < 1e-7 && abs($p2 - [lindex $last 1]) < 1e-7} {
            break
        }
    }

    # F: M27 passes the current of M30 into Z
    set f $d1
    for {set pass 0} {$pass < 8} {incr pass} {
        if {$f - $z < 0.025} {
            ::cosine::sizer::infeasible [format "M27 has %.0f mV from F to Z at %s with OUT\
                                                %+.0f mV from VREF" [expr {($f - $z) * 1e3}] \
                                             $corner [expr {$swing * 1e3}]]
        }
        set vsg27 [{*}$gate m27 $i30 [expr {$f - $z}] [expr {$vdd - $f}]]
        set last $f
        set f [expr {$vbc + $vsg27}]
        if {abs($f - $last) < 1e-7} {
            break
        }
    }

    # INN: M2 carries what M13, M26 and M28 leave after M27
    set i13 [{*}$current m13 $vsg12 [expr {$vdd - $f}] 0]
    set i26 [{*}$current m26 $vsg24 [expr {$vdd - $f}] 0]
    set i28 [{*}$current m28 $vsg24 [expr {$vdd - $f}] 0]
    set i2 [expr {$i13 + $i26 + $i28 - $i30}]
    set inn $vref
    for {set pass 0} {$pass < 6} {incr pass} {
        set vgs2 [{*}$gate m2 $i2 [expr {$f - $inn}] $inn]
        set last $inn
        set inn [expr {$g - $vgs2}]
        if {abs($inn - $last) < 1e-7} {
            break
        }
    }
    set i11 [{*}$current m11 $vgs8 $inn 0]

    # every device at its terminal voltages
    set bias {}
    foreach {name vds} [list m8 $vgs8 m9 $vref m10 $inp m11 $inn m17 $p2 m18 $x m29 $x \
                            m21 $vbc m22 $out m23 $pb] {
        lappend bias $name [list $vgs8 $vds 0]
    }
    set points [dict create {*}$bias \
        m1  [list [expr {$g - $inp}] [expr {$d1 - $inp}] $inp] \
        m2  [list [expr {$g - $inn}] [expr {$f - $inn}] $inn] \
        m3  [list [expr {$g - $vref}] [expr {$g - $vref}] $vref] \
        m12 [list $vsg12 [expr {$vdd - $d1}] 0] \
        m13 [list $vsg12 [expr {$vdd - $f}] 0] \
        m14 [list $vsg14 [expr {$vdd - $out}] 0] \
        m15 [list $vsg24 [expr {$vdd - $g}] 0] \
        m16 [list $vsg16 [expr {$d1 - $p2}] [expr {$vdd - $d1}]] \
        m20 [list $vsg20 $vsg20 [expr {$vdd - $r}]] \
        m24 [list $vsg24 $vsg24 0] \
        m25 [list $vsg24 [expr {$vdd - $p}] 0] \
        m26 [list $vsg24 [expr {$vdd - $f}] 0] \
        m28 [list $vsg24 [expr {$vdd - $f}] 0] \
        m27 [list $vsg27 [expr {$f - $z}] [expr {$vdd - $f}]] \
        m30 [list [expr {$vnc - $x}] [expr {$z - $x}] $x] \
        m31 [list $vsg24 [expr {$vdd - $vnc}] 0] \
        m32 [list $vgs32 $vgs32 $xr] \
        m33 [list $vnc [expr {max(0.025, $vds33)}] 0]]
    set devices [dict create]
    dict for {name point} $points {
        dict set devices $name [::cosine::sizer::device $context $sizes $name {*}$point]
    }

    # supply and offset
    variable supply
    set i9 [dict get $devices m9 id]
    set i3 [dict get $devices m3 id]
    set ivdd [expr {$i21}]
    foreach name $supply {
        set ivdd [expr {$ivdd + [dict get $devices $name id]}]
    }
    set idd [expr {$ivdd + $ib + abs($i9 - $i3)}]
    set rf [dict get $spec rf]
    set offset [expr {($inn - $vref) / $rf + $i11 - $i2}]

    return [dict create devices $devices \
        nodes [dict create vref $vref g $g d1 $d1 f $f z $z x $x vnc $vnc xr $xr p $p p2 $p2 \
                   vbc $vbc r $r pb $pb inp $inp inn $inn out $out] \
        swing $swing idd $idd rl $rl offset_sys $offset vos_sys [expr {$inn - $vref}] \
        vsd12_13 [expr {$f - $d1}]]
}

# ------------------------------------------------------------------------------
# Small-signal network
# ------------------------------------------------------------------------------

# Voltage that the stack M33 of count transistors needs to carry a current
# with its gates at vg and its source at 0, found transistor by transistor
# from the bottom, each at the source voltage that those below it leave.
# A transistor that cannot carry the current below vdd gives vdd, so that a
# search over the gate voltage still brackets the root.
proc ::cosine::topology::stack_drop {current count vg id vdd} {
    set source 0.0
    for {set k 0} {$k < $count} {incr k} {
        set vgs [expr {$vg - $source}]
        set top [expr {$vdd - $source}]
        if {$vgs <= 0 || [{*}$current m33 $vgs $top $source] < $id} {
            return $vdd
        }
        # below the tables' least VDS of 25 mV the channel is a resistor
        set least [{*}$current m33 $vgs 0.025 $source]
        if {$least >= $id} {
            set vds [expr {0.025 * $id / $least}]
        } else {
            set vds [::cosine::sizer::bisect [list apply {{current vgs source id v} {
                expr {[{*}$current m33 $vgs $v $source] - $id}
            }} $current $vgs $source $id] 0.025 $top "VDS of a transistor of M33"]
        }
        set source [expr {$source + $vds}]
    }
    return $source
}

# Conductances and capacitances of the signal nodes INN, F, Z and OUT and of
# the two bias nodes that the signal reaches, VBC and IBIAS. X is folded
# into the output resistance of the cascode M30. Cm is the Miller
# capacitance from Z to OUT: Cc plus the gate-drain capacitance of M14,
# overlap included.
#
# VBC is the gate of M27. It sits one diode M20 and RL below VDD, so its
# conductance is gm20 / (1 + (gm20 + gmb20) RL), and the gate-source
# capacitance of M27 ties it to F: above a few MHz VBC follows F and M27
# passes less of the current of F. IBIAS is the gate of every NMOS sink; the
# gate-drain capacitance of M22 ties it to OUT and that of M11 to INN, and
# its swing moves the currents of M11 (INN), M18 and M29 (Z through M30),
# M21 (VBC) and M22 (OUT). Leaving either out predicts 1 dB less peaking at
# gain 1 than the ac bench measures.
proc ::cosine::topology::small_signal {op cc spec {cload {}}} {
    if {$cload eq {}} {
        set cload [dict get $spec cload]
    }
    set d [dict get $op devices]
    foreach name {m1 m2 m8 m10 m11 m13 m14 m16 m18 m20 m21 m22 m26 m27 m28 m29 m30} {
        set $name [dict get $d $name]
    }
    set model [dict create]
    dict set model gm2  [expr {[dict get $m2 gm] + [dict get $m2 gmb]}]
    dict set model gds2 [dict get $m2 gds]
    dict set model gn   [dict get $m11 gds]
    dict set model gf_node [expr {[dict get $m13 gds] + [dict get $m26 gds] + [dict get $m28 gds]}]
    dict set model gm27 [expr {[dict get $m27 gm] + [dict get $m27 gmb]}]
    dict set model gm27_gate [dict get $m27 gm]
    dict set model gds27 [dict get $m27 gds]

    # the cascode M30 over the sinks, as one conductance into Z
    set rx [expr {1.0 / ([dict get $m18 gds] + [dict get $m29 gds])}]
    set ro30 [expr {1.0 / [dict get $m30 gds]}]
    set gm30 [expr {[dict get $m30 gm] + [dict get $m30 gmb]}]
    set down [expr {$ro30 * (1.0 + $gm30 * $rx) + $rx}]
    dict set model gz [expr {1.0 / $down}]

    dict set model gm14 [dict get $m14 gm]
    dict set model go   [expr {[dict get $m14 gds] + [dict get $m22 gds]
                               + 1.0 / [dict get $spec rload]}]
    dict set model cn   [expr {[dict get $m2 cgs] + [dict get $m2 cdb] + [dict get $m11 cdb]
                               + [dict get $m11 cgd]}]
    dict set model cf   [expr {[dict get $m2 cdb] + [dict get $m2 cgd] + [dict get $m13 cdb]
                               + [dict get $m13 cgd] + [dict get $m26 cdb] + [dict get $m26 cgd]
                               + [dict get $m28 cdb] + [dict get $m28 cgd]
                               + [dict get $m27 cgs] + [dict get $m27 cdb]}]
    dict set model c1   [expr {[dict get $m14 cgg] - [dict get $m14 cgd] + [dict get $m27 cdb]
                               + [dict get $m27 cgd] + [dict get $m30 cdb] + [dict get $m30 cgd]}]
    dict set model cgd14 [dict get $m14 cgd]
    dict set model cm   [expr {$cc + [dict get $m14 cgd]}]
    dict set model c2   [expr {$cload + [dict get $m14 cdb] + [dict get $m22 cdb]
                               + [dict get $m22 cgd]}]

    # VBC: M20 with RL in its source, M27 and M16 at their gates, M21 below
    set gm20 [dict get $m20 gm]
    set rl [dict get $op rl]
    dict set model g_vbc [expr {$gm20 / (1.0 + ($gm20 + [dict get $m20 gmb]) * $rl)}]
    dict set model cgs27 [dict get $m27 cgs]
    dict set model c_vbc [expr {[dict get $m27 cgs] + [dict get $m27 cgd] + [dict get $m16 cgg]
                                + [dict get $m20 cgs] + [dict get $m21 cdb] + [dict get $m21 cgd]}]

    # IBIAS: the diode M8 and the gates of every sink
    dict set model g_b [expr {[dict get $m8 gm] + [dict get $m8 gds]}]
    set c_b 0.0
    foreach name {m8 m9 m10 m11 m17 m18 m21 m22 m23 m29} {
        set c_b [expr {$c_b + [dict get $d $name cgg]}]
    }
    dict set model c_b $c_b
    dict set model cgd11 [dict get $m11 cgd]
    dict set model cgd22 [dict get $m22 cgd]
    dict set model gm11 [dict get $m11 gm]
    dict set model gm21 [dict get $m21 gm]
    dict set model gm22 [dict get $m22 gm]
    dict set model gm_sink [expr {[dict get $m18 gm] + [dict get $m29 gm]}]

    # INP side, for its input resistance
    dict set model gm1  [expr {[dict get $m1 gm] + [dict get $m1 gmb] + [dict get $m1 gds]}]
    dict set model gp   [dict get $m10 gds]
    dict set model cp_in [expr {[dict get $m1 cgs] + [dict get $m1 cdb] + [dict get $m10 cdb]
                                + [dict get $m10 cgd]}]

    # hand relations: Rz from both cascoded outputs (architecture, Section 2.4)
    set rf_node [expr {1.0 / ([dict get $model gf_node] + [dict get $model gds2])}]
    set ro27 [expr {1.0 / [dict get $model gds27]}]
    set up [expr {$ro27 * (1.0 + [dict get $model gm27] * $rf_node) + $rf_node}]
    set rz [expr {1.0 / (1.0 / $up + 1.0 / $down)}]
    set a14 [expr {[dict get $model gm14] / [dict get $model go]}]
    dict set model rz_up $up
    dict set model rz_down $down
    dict set model rz $rz
    dict set model a14 $a14
    dict set model ro_hand [expr {$rz * $a14}]
    dict set model cp_hand [expr {[dict get $model cm] * (1.0 + 1.0 / $a14)
                                  + [dict get $model c1] / $a14}]
    set lambda [expr {0.5 * ([dict get $m2 gds/ID] + [dict get $m13 gds/ID])}]
    dict set model rm_textbook [expr {1.0 / (2.0 * $lambda * [dict get $op ib])}]
    return $model
}

# Nodal matrix of INN, F, Z, OUT, VBC and IBIAS at angular frequency w,
# with Rf from OUT to INN and R1 from INN to the source (either {} for
# none). Returns the matrix, rows and columns in the order of nodes. Each
# row is the current that leaves its node. Cgs27 sits between F and VBC,
# so it is taken out of the capacitance of F to ground, and the sink
# currents that IBIAS moves leave INN (M11), Z (M18 and M29 through M30),
# OUT (M22) and VBC (M21).
variable ::cosine::topology::nodes {inn f z out vbc ibias}

proc ::cosine::topology::network {model w rf r1} {
    dict with model {}
    set gf [expr {$rf eq {} ? 0.0 : 1.0 / $rf}]
    set g1 [expr {$r1 eq {} ? 0.0 : 1.0 / $r1}]
    set cf_ground [expr {$cf - $cgs27}]
    return [list \
        [list [list [expr {$gm2 + $gds2 + $gn + $gf + $g1}] [expr {$w * $cn}]] \
              [list [expr {-$gds2}] 0.0] \
              {0.0 0.0} \
              [list [expr {-$gf}] 0.0] \
              {0.0 0.0} \
              [list $gm11 [expr {-$w * $cgd11}]]] \
        [list [list [expr {-$gm2 - $gds2}] 0.0] \
              [list [expr {$gds2 + $gf_node + $gm27 + $gds27}] [expr {$w * ($cf_ground + $cgs27)}]] \
              [list [expr {-$gds27}] 0.0] \
              {0.0 0.0} \
              [list [expr {-$gm27_gate}] [expr {-$w * $cgs27}]] \
              {0.0 0.0}] \
        [list {0.0 0.0} \
              [list [expr {-$gm27 - $gds27}] 0.0] \
              [list [expr {$gds27 + $gz}] [expr {$w * ($c1 + $cm)}]] \
              [list 0.0 [expr {-$w * $cm}]] \
              [list $gm27_gate 0.0] \
              [list $gm_sink 0.0]] \
        [list [list [expr {-$gf}] 0.0] \
              {0.0 0.0} \
              [list $gm14 [expr {-$w * $cm}]] \
              [list [expr {$go + $gf}] [expr {$w * ($c2 + $cm)}]] \
              {0.0 0.0} \
              [list $gm22 [expr {-$w * $cgd22}]]] \
        [list {0.0 0.0} \
              [list 0.0 [expr {-$w * $cgs27}]] \
              {0.0 0.0} \
              {0.0 0.0} \
              [list $g_vbc [expr {$w * $c_vbc}]] \
              [list $gm21 0.0]] \
        [list [list 0.0 [expr {-$w * $cgd11}]] \
              {0.0 0.0} \
              {0.0 0.0} \
              [list 0.0 [expr {-$w * $cgd22}]] \
              {0.0 0.0} \
              [list $g_b [expr {$w * $c_b}]]]]
}

# ------------------------------------------------------------------------------
# Offset terms
# ------------------------------------------------------------------------------

# Current terms that meet at INN's balance (finding 23). I2 is
# I10 + I17 - I25 + I26 + I28 - I18 - I29 through the mirror M12 to M13, and
# M11 takes I11, so each sink and feed adds its own error, and M12 against
# M13 adds the mirror's. Each entry is a device and its partner ({} for a
# device whose error stands alone). M2 against M3 moves INN, which Rf turns
# into current; the method adds that term.
variable ::cosine::topology::offset_terms {
    m10 m11
    m12 m13
    m17 {}
    m18 {}
    m29 {}
    m25 {}
    m26 {}
    m28 {}
}

# Terms of the input offset voltage V(INN) - VREF: each current error
# between M2 and M3 over gm2, with the scale of the current that it moves.
# M3 carries what M15 copies from M24, which takes the unit of M23, and M2
# the PB copies I26 + I28 - I25, so an error of M23 moves their difference.
# M8 sets every NMOS sink alike, so only their own errors count. A scale of 0 marks
# the threshold of M2 against M3, which moves INN directly.
proc ::cosine::topology::vos_terms {op} {
    set devices [dict get $op devices]
    set pb [expr {[dict get $devices m15 id] + [dict get $devices m25 id]
                  - [dict get $devices m26 id] - [dict get $devices m28 id]}]
    set ratio [expr {$pb / [dict get $devices m23 id]}]
    return [list m2 m3 0 m10 {} 1.0 m23 {} $ratio m12 m13 1.0 m17 {} 1.0 m18 {} 1.0 \
                m29 {} 1.0 m25 {} 1.0 m26 {} 1.0 m28 {} 1.0 m24 m15 1.0]
}

# ------------------------------------------------------------------------------
# Helper rules
# ------------------------------------------------------------------------------

# Current of the fold M27 at rest in bias units: the input range over which
# M27 must stay on, in an even number of units, because the sinks M18 and
# M29 at X carry it in two equal halves.
proc ::cosine::topology::fold_units {spec} {
    set unit [dict get $spec bias_unit]
    return [expr {2 * int(ceil([dict get $spec input_range] / $unit / 2.0 - 1e-9))}]
}

# Groups at their gm/ID, the bias mirror in whole units, the helpers from
# the devices they copy. M14, RS, RL, M33 and Cc are set later.
proc ::cosine::topology::first_sizes {context spec} {
    set finger [dict get $spec finger]
    set ib [dict get $spec ib]
    set unit [dict get $spec bias_unit]
    set vref [expr {[dict get $context vdd] / 2.0}]
    set sizes [dict create ib $ib]
    set transistor ::cosine::sizer::transistor
    set fingers_for [list ::cosine::sizer::fingers_for $context]
    set whole ::cosine::sizer::whole

    # bias mirror, one finger a unit
    set lb [dict get $spec length bias]
    set n8 [$whole "ib over bias_unit" [expr {$ib / $unit}]]
    foreach name {m8 m9 m10 m11} {
        dict set sizes $name [$transistor $name $n8 $lb $finger]
    }
    foreach {name key} {m17 sink m21 replica m22 load} {
        set count [$whole "units of $key" [dict get $spec units $key]]
        dict set sizes $name [$transistor $name $count $lb $finger]
    }
    dict set sizes m23 [$transistor m23 1 $lb $finger]

    # sinks at X, half the fold each
    set fold [fold_units $spec]
    foreach name {m18 m29} {
        dict set sizes $name [$transistor $name [expr {$fold / 2}] $lb $finger]
    }

    # input devices
    set ng [{*}$fingers_for input nmos $ib $vref $spec]
    foreach name {m1 m2 m3} {
        dict set sizes $name [$transistor $name $ng [dict get $spec length input] $finger]
    }

    # mirror at the current of M1 and M16
    set i16 [expr {([dict get $spec units sink] - [dict get $spec units shift]) * $unit}]
    set ng [{*}$fingers_for mirror pmos [expr {$ib + $i16}] 0 $spec]
    foreach name {m12 m13} {
        dict set sizes $name [$transistor $name $ng [dict get $spec length mirror] $finger]
    }

    # feeds from PB, repeated copies of its diode
    set lf [dict get $spec length feed]
    set ng [{*}$fingers_for feed pmos $unit 0 $spec]
    dict set sizes m24 [$transistor m24 $ng $lf $finger]
    set sizes [m3_feed_copy $sizes $spec]
    set count [$whole "units of vnc" [dict get $spec units vnc]]
    dict set sizes m31 [$transistor m31 [expr {$count * $ng}] $lf $finger]

    # cascodes at the current density of M16: M20 at the replica unit, M27
    # at the fold
    set lc [dict get $spec length cascode]
    set ng [{*}$fingers_for cascode pmos $i16 0.3 $spec]
    dict set sizes m16 [$transistor m16 $ng $lc $finger]
    set i21 [expr {[dict get $spec units replica] * $unit}]
    dict set sizes m20 [$transistor m20 [expr {max(1, round($ng * $i21 / $i16))}] $lc $finger]
    dict set sizes m27 [$transistor m27 [expr {max(1, round($ng * $fold * $unit / $i16))}] \
                            $lc $finger]

    # shift pair, and M28, a copy of the diode M24 that feeds F with what
    # the fold needs beyond M16 and M26
    set shift [dict get $spec units shift]
    set ls [dict get $spec length shift]
    set ng [{*}$fingers_for shift pmos [expr {$shift * $unit}] 0 $spec]
    foreach name {m25 m26} {
        dict set sizes $name [$transistor $name $ng $ls $finger]
    }
    set feed28 [$whole "fold less the sink" [expr {$fold - [dict get $spec units sink]}]]
    dict set sizes m28 [$transistor m28 [expr {$feed28 * [dict get $sizes m24 ng]}] $lf $finger]

    # replica M32 at the current of M31, and the NMOS cascode M30 at the
    # fold current and the same current density
    set ln [dict get $spec length ncascode]
    set vnc [dict get $spec units vnc]
    set ng32 [{*}$fingers_for ncascode nmos [expr {$vnc * $unit}] 0.2 $spec]
    set ng30 [expr {$ng32 * $fold / double($vnc)}]
    if {abs($ng30 - round($ng30)) > 1e-6} {
        ::cosine::sizer::infeasible [format "M30 at the current density of M32 needs %.3g\
            fingers; the fold of %d units and vnc of %s units give no whole count" \
            $ng30 $fold $vnc]
    }
    dict set sizes m32 [$transistor m32 $ng32 $ln $finger]
    dict set sizes m30 [$transistor m30 [expr {round($ng30)}] $ln $finger]

    # M33, the stack under the replica, at the first length and least count
    dict set sizes m33 [replica_stack [lindex [dict get $spec replica_series] 0] \
                            [lindex [dict get $spec replica_lengths] 0] $finger]

    # passives
    set side [dict get $spec cs_side]
    dict set sizes rs [dict create model rppd w [dict get $spec rs_width] l 50e-6]
    dict set sizes rl [dict create model rppd w [dict get $spec rl_width] l 50e-6]
    dict set sizes cs [dict create model cap_cmim w $side l $side]
    dict set sizes cc [dict create model cap_cmim w 2e-6 l 2e-6]
    return $sizes
}

# M33 as a stack of count transistors of one finger of the given length,
# each like a unit sink. Their series W/L is that of one unit over count,
# which no single transistor of the tables' finger width reaches, and a
# narrow finger carries less than its share of a 10 um finger (12 % at
# 2.3 um by 5 um, ss_hot_low), which the tables do not hold.
proc ::cosine::topology::replica_stack {count length finger} {
    return [dict create model sg13_lv_nmos w $finger l $length ng 1 series $count]
}

# M14 of a finger count and a length.
proc ::cosine::topology::with_output {sizes spec ng length} {
    set finger [dict get $spec finger]
    dict set sizes m14 [::cosine::sizer::transistor m14 $ng $length $finger]
    return $sizes
}

# Length of an rppd resistor whose drop gives the named devices a margin of
# target at every corner with OUT at VREF. The drop follows the rppd corner
# while the margins follow the MOS corner, so the length is found for each
# corner from the current through the resistor and the longest is taken, in
# whole microns. A pass that leaves the length unchanged settles it.
proc ::cosine::topology::resistor_length {data sizes spec resistor devices carrier target} {
    set width [dict get $sizes $resistor w]
    set passives [dict get $data passives]
    set microns {}
    for {set pass 0} {$pass < 4} {incr pass} {
        set longest 0.0
        foreach name [dict keys [dict get $data corners]] {
            set context [::cosine::sizer::context $data $name $sizes]
            set op [::cosine::sizer::operating_point $context $sizes $spec]
            set least [tcl::mathfunc::min {*}[lmap device $devices {
                dict get $op devices $device margin}]]
            set current [dict get $op devices $carrier id]
            set needed [expr {[dict get $context ${resistor}_value] + ($target - $least) / $current}]
            set longest [expr {max($longest, [::cosine::sizer::rppd_length $passives $name \
                                                 $width $needed])}]
        }
        set previous $microns
        set microns [expr {max(2, int(ceil($longest * 1e6 - 1e-6)))}]
        dict set sizes $resistor l [expr {$microns * 1e-6}]
        if {$microns eq $previous} {
            break
        }
    }
    return $sizes
}

# RL sets VSD12 and VSD13, about I21 RL, since M20 and M16 run at one
# current density. Its length is the least that gives M12, M13, M26 and M28
# mirror_headroom; a longer RL takes the room from M27 and M1 to M3.
proc ::cosine::topology::choose_level {data sizes spec} {
    return [resistor_length $data $sizes $spec rl {m12 m13 m26 m28} m21 \
                [dict get $spec mirror_headroom]]
}

# RS holds P2 below P by the current of M25, so that M16 keeps
# cascode_headroom.
proc ::cosine::topology::choose_shift {data sizes spec} {
    return [resistor_length $data $sizes $spec rs {m16} m25 [dict get $spec cascode_headroom]]
}

# M33 sets XR, and so X: a longer stack lifts X, which the sinks M18 and
# M29 need, and takes the room of M30 from Z - X. Its transistor length
# (replica_lengths) and count (replica_series) are the pair with the
# largest least margin of the three devices that share X, over the corners
# and the swing; of equal margins the first length and the lower count are
# kept. Devices that X does not move are left out, so that one of them at
# its least cannot hide where X sits.
proc ::cosine::topology::choose_replica {data sizes spec} {
    lassign [dict get $spec replica_series] low high
    set finger [dict get $spec finger]
    set skip [others {m18 m29 m30}]
    set best {}
    foreach length [dict get $spec replica_lengths] {
        set trial [list apply {{data sizes spec length finger skip count} {
            dict set sizes m33 [::cosine::topology::replica_stack $count $length $finger]
            ::cosine::sizer::least_margin $data $sizes $spec $skip
        }} $data $sizes $spec $length $finger $skip]
        if {[catch {::cosine::sizer::best_step $trial $low $high 1 "M33"} found options]} {
            if {[lrange [dict get $options -errorcode] 0 2] ne {COSINE SIZER INFEASIBLE}} {
                return -options $options $found
            }
            continue
        }
        lassign $found count margin
        if {$best eq {} || $margin > [lindex $best 0]} {
            set best [list $margin $length $count]
        }
    }
    if {$best eq {}} {
        ::cosine::sizer::infeasible "no M33 of $low to $high transistors in series of the\
            lengths [join [lmap l [dict get $spec replica_lengths] {::cosine::sizer::micron $l}] {, }] um\
            gives an operating point at every corner"
    }
    lassign $best - length count
    dict set sizes m33 [replica_stack $count $length $finger]
    return $sizes
}

# Every transistor but the ones named.
proc ::cosine::topology::others {names} {
    variable groups
    return [lmap name [dict keys $groups] {
        if {$name in $names} continue
        set name
    }]
}

# Devices whose room M14 shares through Z: M27 above it and M30 below.
variable ::cosine::topology::output_stack {m27 m30}

# M26 and M28 feed F with the fold less M16. As whole copies of the diode
# M24 they carry the PB error of M23 (whose VDS is PB, not VGS8) and their
# own VSD, and that surplus flows into M2 as systematic offset. One finger
# of M28 moves the offset by about 1.1 uA and one of the longer M26 by about
# half that, so their finger counts are set together, each within three of
# the copy, to the pair with the least worst |offset| over the corners. The
# offset is linear in either current, so each pass predicts every pair from
# one finger's current at each corner and the next pass checks the choice.
proc ::cosine::topology::trim_feed {data sizes spec} {
    set finger [dict get $spec finger]
    set names [dict keys [dict get $data corners]]
    for {set pass 0} {$pass < 3} {incr pass} {
        set points {}
        foreach name $names {
            set context [::cosine::sizer::context $data $name $sizes]
            set op [::cosine::sizer::operating_point $context $sizes $spec]
            set devices [dict get $op devices]
            lappend points [list [dict get $op offset_sys] \
                                [expr {[dict get $devices m26 id] / [dict get $sizes m26 ng]}] \
                                [expr {[dict get $devices m28 id] / [dict get $sizes m28 ng]}]]
        }
        lassign [feed_steps $points [dict get $sizes m26 ng] [dict get $sizes m28 ng]] d26 d28
        if {$d26 == 0 && $d28 == 0} {
            break
        }
        foreach {name step} [list m26 $d26 m28 $d28] {
            dict set sizes $name [::cosine::sizer::transistor $name \
                                      [expr {[dict get $sizes $name ng] + $step}] \
                                      [dict get $sizes $name l] $finger]
        }
    }
    return $sizes
}

# Finger steps of M26 and M28, each from -3 to 3 and leaving at least one
# finger, with the least worst predicted |offset| over the points (offset,
# current of one M26 finger, current of one M28 finger), each offset less
# the current that the steps add. Worsts within 1 nA are equal, and of
# equal worsts the smaller move is kept.
# Gives the two steps and the worst.
proc ::cosine::topology::feed_steps {points fingers26 fingers28} {
    set best {}
    for {set d26 -3} {$d26 <= 3} {incr d26} {
        for {set d28 -3} {$d28 <= 3} {incr d28} {
            if {$fingers26 + $d26 < 1 || $fingers28 + $d28 < 1} {
                continue
            }
            set worst [tcl::mathfunc::max {*}[lmap point $points {
                lassign $point offset u26 u28
                expr {abs($offset - $d26 * $u26 - $d28 * $u28)}
            }]]
            set moved [expr {abs($d26) + abs($d28)}]
            if {$best eq {} || $worst < [lindex $best 2] - 1e-9
                || (abs($worst - [lindex $best 2]) <= 1e-9 && $moved < [lindex $best 3])} {
                set best [list $d26 $d28 $worst $moved]
            }
        }
    }
    return [lrange $best 0 2]
}

# M15 feeds M3, and V(INN) - VREF is VGS3 - VGS2 at the operating point.
# M3 has VDS = VGS3 while M2 sits at F - INN, and M15 copies M24 at
# VSD = VDD - G, so a whole copy of the feed units leaves V(INN) 0 to 10 mV
# above VREF over the corners, most at the hot fast ones. Fewer fingers of
# M15 lower VGS3 at every corner, so the count is moved, within a quarter of
# the copy, to the one with the least worst |V(INN) - VREF| over the
# corners. The search steps one finger at a time from the copy in each
# direction while the worst falls.
proc ::cosine::topology::trim_m3_feed {data sizes spec} {
    set finger [dict get $spec finger]
    set copy [dict get $sizes m15 ng]
    set reach [expr {max(1, $copy / 4)}]
    set tried [list [list 0 [vos_worst $data $sizes $spec]]]
    foreach direction {-1 1} {
        set previous [lindex $tried 0 1]
        for {set step $direction} {abs($step) <= $reach && $copy + $step >= 1} \
            {incr step $direction} {
            set trial $sizes
            dict set trial m15 [::cosine::sizer::transistor m15 [expr {$copy + $step}] \
                                    [dict get $sizes m15 l] $finger]
            set worst [vos_worst $data $trial $spec]
            lappend tried [list $step $worst]
            if {$worst >= $previous} {
                break
            }
            set previous $worst
        }
    }
    lassign [vos_step $tried] step
    dict set sizes m15 [::cosine::sizer::transistor m15 [expr {$copy + $step}] \
                            [dict get $sizes m15 l] $finger]
    return $sizes
}

# M15 as the whole copy of the diode M24 that the feed units give.
proc ::cosine::topology::m3_feed_copy {sizes spec} {
    set count [::cosine::sizer::whole "units of feed" [dict get $spec units feed]]
    dict set sizes m15 [::cosine::sizer::transistor m15 [expr {$count * [dict get $sizes m24 ng]}] \
                            [dict get $spec length feed] [dict get $spec finger]]
    return $sizes
}

# worst predicted |V(INN) - VREF| over the corners, OUT at rest
proc ::cosine::topology::vos_worst {data sizes spec} {
    set worst 0.0
    foreach name [dict keys [dict get $data corners]] {
        set context [::cosine::sizer::context $data $name $sizes]
        set op [::cosine::sizer::operating_point $context $sizes $spec]
        set worst [expr {max($worst, abs([dict get $op vos_sys]))}]
    }
    return $worst
}

# Of the steps tried, each a pair of step and worst |V(INN) - VREF|, the one
# with the least worst. Worsts within 1 uV are equal, and of equal worsts the
# smaller move is kept. Gives the step and its worst.
proc ::cosine::topology::vos_step {tried} {
    if {[llength $tried] == 0} {
        ::cosine::sizer::fail "no count of M15 was tried"
    }
    set best {}
    foreach pair $tried {
        lassign $pair step worst
        if {$best eq {} || $worst < [lindex $best 1] - 1e-6
            || (abs($worst - [lindex $best 1]) <= 1e-6 && abs($step) < abs([lindex $best 0]))} {
            set best [list $step $worst]
        }
    }
    return $best
}

# Steps of the sizing after the first sizes, for a given M14: the level,
# the shift, the replica, the feed trim of F and the feed of M3, in that
# order, since RL moves D1 and F, which RS and M33 see, and all of them move
# the offset. The feed trim is made with M15 at its whole copy, and the feed
# of M3 is trimmed last from that copy, so each M14 tried is settled from
# the same start. The M3 trim moves V(INN) - VREF, which enters the offset
# only through Rf (4 mV is 0.2 uA). Made before the feed trim, it let that
# trim trade M26 against M28 by several fingers (M26 from 9 to 1 and M28
# from 9 to 13 in a trial sizing), each step for a small gain in the worst.
proc ::cosine::topology::settle {data sizes spec} {
    set sizes [choose_level $data $sizes $spec]
    set sizes [choose_shift $data $sizes $spec]
    set sizes [choose_replica $data $sizes $spec]
    set sizes [trim_feed $data [m3_feed_copy $sizes $spec] $spec]
    return [trim_m3_feed $data $sizes $spec]
}
