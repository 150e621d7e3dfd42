# ==============================================================================
# sizes.tcl            OTRA sizes file reading and writing
# ==============================================================================

namespace eval ::cosine::sizes {
    namespace export devices kind read format check micro

    # device order of the file, the netlist and the op bench
    variable devices {
        m1 m2 m3 m8 m9 m10 m11 m12 m13 m14 m15 m16 m17 m18 m20 m21 m22 m23
        m24 m25 m26 m27 m28 m29 m30 m31 m32 m33 rs rl cs cc
    }

    variable kinds {
        m1  nmos  m2  nmos  m3  nmos  m8  nmos  m9  nmos  m10 nmos  m11 nmos
        m12 pmos  m13 pmos  m14 pmos  m15 pmos  m16 pmos  m17 nmos  m18 nmos
        m20 pmos  m21 nmos  m22 nmos  m23 nmos  m24 pmos  m25 pmos  m26 pmos
        m27 pmos  m28 pmos  m29 nmos  m30 nmos  m31 pmos  m32 nmos  m33 nstack
        rs  rppd  rl  rppd  cs  cmim  cc  cmim
    }

    # model and keys of each kind
    variable models {
        nmos sg13_lv_nmos
        nstack sg13_lv_nmos
        pmos sg13_lv_pmos
        rppd rppd
        cmim cap_cmim
    }
    variable keys {
        nmos {model w l ng}
        nstack {model w l ng series}
        pmos {model w l ng}
        rppd {model w l}
        cmim {model w l}
    }

    # bias current range in A
    variable ib_least 1e-6
    variable ib_most  1e-3
}

# ------------------------------------------------------------------------------
# File format
# ------------------------------------------------------------------------------
# A sizes file is a Tcl dict once its comment lines are dropped (lines whose
# first non-blank character is #). Each entry takes exactly one line, so that
# a fault can be reported by line. The keys are:
#
#   ib         bias current into IBIAS, in A
#   m1 to m32  {model MODEL w W l L ng NG}, MODEL sg13_lv_nmos or sg13_lv_pmos
#   m33        {model sg13_lv_nmos w W l L ng NG series N}, N equal
#              transistors in series (drain of one on the source of the
#              next, every gate on one net), each of width W
#   rs, rl     {model rppd w W l L}
#   cs, cc     {model cap_cmim w W l L}
#
# The devices are those of revision B: there is no m4 to m7 and no m19,
# and w is the total width of a transistor.
# Lengths and widths are in metres and lie on the nanometre grid, and so does
# every finger (w/ng). They are written as micrometre mantissas (260e-6,
# 0.2e-6), and ib as a micro-ampere mantissa (40e-6). No multiplier key
# exists, because a multiplier on a subcircuit of the project is refused.

proc ::cosine::sizes::fail {message} {
    throw {COSINE SIZES} $message
}

proc ::cosine::sizes::devices {} {
    variable devices
    return $devices
}

proc ::cosine::sizes::kind {name} {
    variable kinds
    if {![dict exists $kinds $name]} {
        fail "unknown device $name"
    }
    return [dict get $kinds $name]
}

# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------

# A plain decimal number above zero, or {} for anything else (signs, hex,
# Inf, NaN and SPICE suffixes included).
proc ::cosine::sizes::positive {text} {
    if {![regexp {^\+?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $text]} {
        return {}
    }
    set value [expr {double($text)}]
    if {$value <= 0.0 || $value > 1e300} {
        return {}
    }
    return $value
}

# Whole nanometres (or nanoamperes) of a value, or {} off that grid. The
# tolerance only absorbs the binary rounding of a decimal value.
proc ::cosine::sizes::nano {value} {
    set exact [expr {$value * 1e9}]
    set whole [expr {round($exact)}]
    if {abs($exact - $whole) > 1e-12 * max(1.0, abs($exact))} {
        return {}
    }
    return $whole
}

# Micro mantissa of a value on the nano grid, such as 260 or 0.2.
proc ::cosine::sizes::micro {value} {
    set whole [nano $value]
    if {$whole eq {}} {
        fail "$value is not a whole number of nanometres"
    }
    set fraction [expr {$whole % 1000}]
    if {$fraction == 0} {
        return [expr {$whole / 1000}]
    }
    return "[expr {$whole / 1000}].[string trimright [::format %03d $fraction] 0]"
}

# ------------------------------------------------------------------------------
# Checking
# ------------------------------------------------------------------------------

proc ::cosine::sizes::where {label lines name} {
    if {[dict exists $lines $name]} {
        return "$label: line [dict get $lines $name]: $name"
    }
    return "$label: $name"
}

# Checks a sizes dict and returns it in file order with numbers as doubles
# and ng as an integer. lines maps each name to its line, for the messages.
proc ::cosine::sizes::check {sizes {label sizes} {lines {}}} {
    variable devices
    variable ib_least
    variable ib_most

    if {[catch {dict size $sizes}]} {
        fail "$label: not a dict of names and sizes"
    }

    # names
    foreach name [dict keys $sizes] {
        if {$name ne "ib" && $name ni $devices} {
            fail "[where $label $lines $name] is not a device of the OTRA"
        }
    }
    foreach name [list ib {*}$devices] {
        if {![dict exists $sizes $name]} {
            fail "$label: no entry for $name"
        }
    }

    # bias current
    set text [dict get $sizes ib]
    set ib [positive $text]
    if {$ib eq {}} {
        fail "[where $label $lines ib] \"$text\" is not a positive number"
    }
    if {[nano $ib] eq {}} {
        fail "[where $label $lines ib] $text is not a whole number of nanoamperes"
    }
    if {$ib < $ib_least || $ib > $ib_most} {
        fail "[where $label $lines ib] $text A lies outside $ib_least to $ib_most A"
    }
    set result [dict create ib $ib]

    foreach name $devices {
        dict set result $name [device $name [dict get $sizes $name] [where $label $lines $name]]
    }
    return $result
}

proc ::cosine::sizes::device {name entry place} {
    variable models
    variable keys

    set kind [kind $name]
    set expected [dict get $keys $kind]

    # keys
    if {[catch {llength $entry} count] || $count % 2 != 0} {
        fail "$place: \"$entry\" is not a list of keys and values"
    }
    set seen {}
    foreach {key value} $entry {
        if {$key ni $expected} {
            fail "$place: unknown key \"$key\" (keys: [join $expected {, }])"
        }
        if {$key in $seen} {
            fail "$place: key $key given twice"
        }
        lappend seen $key
    }
    foreach key $expected {
        if {$key ni $seen} {
            fail "$place: no $key"
        }
    }

    # model
    set model [dict get $entry model]
    if {$model ne [dict get $models $kind]} {
        fail "$place: model $model, expected [dict get $models $kind]"
    }
    set result [dict create model $model]

    # geometry
    foreach key {w l} {
        set text [dict get $entry $key]
        set value [positive $text]
        if {$value eq {}} {
            fail "$place: $key \"$text\" is not a positive number"
        }
        if {[nano $value] eq {}} {
            fail "$place: $key $text is not a whole number of nanometres"
        }
        dict set result $key $value
    }

    # fingers
    if {"ng" in $expected} {
        set text [dict get $entry ng]
        if {![regexp {^[1-9][0-9]{0,5}$} $text]} {
            fail "$place: ng \"$text\" is not a whole number of at least 1"
        }
        set fingers [scan $text %d]
        if {[nano [dict get $result w]] % $fingers != 0} {
            fail "$place: w [dict get $entry w] does not split into $fingers fingers of\
                  whole nanometres"
        }
        dict set result ng $fingers
    }

    # transistors in series
    if {"series" in $expected} {
        set text [dict get $entry series]
        if {![regexp {^[1-9][0-9]?$} $text]} {
            fail "$place: series \"$text\" is not a whole number from 1 to 99"
        }
        dict set result series [scan $text %d]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

proc ::cosine::sizes::read {path} {
    set label [file tail $path]

    if {![file isfile $path]} {
        fail "$label: no such sizes file"
    }
    if {[catch {
        set channel [open $path r]
        set text [::read $channel]
        close $channel
    } message]} {
        fail "$label: cannot be read ($message)"
    }
    if {[string trim $text] eq {}} {
        fail "$label: file is empty"
    }

    # one entry a line
    set entries [dict create]
    set lines [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count != 2} {
            fail "$label: line $number is not one entry of a name and its value"
        }
        lassign $line name value
        if {[dict exists $lines $name]} {
            fail "$label: line $number: $name was given on line [dict get $lines $name]"
        }
        dict set lines $name $number
        dict set entries $name $value
    }
    if {[dict size $entries] == 0} {
        fail "$label: no entries, only comments"
    }
    return [check $entries $label $lines]
}

# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

proc ::cosine::sizes::format {sizes {comments {}}} {
    variable devices
    set sizes [check $sizes]

    # banner and comments
    set rule "# [string repeat = 78]"
    set lines [list $rule "# [::format %-21s otra.sizes]OTRA device sizes" $rule]
    foreach comment $comments {
        lappend lines [string trimright "# $comment"]
    }
    lappend lines {}

    # column widths
    set texts [dict create]
    set model_width 0
    set width_width 6
    set length_width 6
    foreach name $devices {
        set entry [dict get $sizes $name]
        set w "[micro [dict get $entry w]]e-6"
        set l "[micro [dict get $entry l]]e-6"
        dict set texts $name [list $w $l]
        set model_width [expr {max($model_width, [string length [dict get $entry model]])}]
        set width_width [expr {max($width_width, [string length $w])}]
        if {[dict exists $entry ng]} {
            set length_width [expr {max($length_width, [string length $l])}]
        }
    }

    # entries
    lappend lines [::format %-6s%s ib "[micro [dict get $sizes ib]]e-6"]
    foreach name $devices {
        set entry [dict get $sizes $name]
        lassign [dict get $texts $name] w l
        set text [::format "model %-*s  w %-*s  l " $model_width [dict get $entry model] \
                      $width_width $w]
        if {[dict exists $entry series]} {
            append text [::format "%-*s  ng %d  series %d" $length_width $l [dict get $entry ng] \
                             [dict get $entry series]]
        } elseif {[dict exists $entry ng]} {
            append text [::format "%-*s  ng %d" $length_width $l [dict get $entry ng]]
        } else {
            append text $l
        }
        lappend lines [::format %-6s%s $name "{$text}"]
    }
    return "[join $lines \n]\n"
}
