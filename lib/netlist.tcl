# ==============================================================================
# netlist.tcl          netlist reading and finger width check
# ==============================================================================

namespace eval ::cosine::netlist {
    namespace export value fingers too_wide

    # widest finger the PSP model is trusted with
    variable finger_limit 10e-6

    variable scale {
        t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15
    }
}

proc ::cosine::netlist::fail {message} {
    throw {COSINE NETLIST} $message
}

# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------

# A SPICE number with an optional scale suffix (10u, 1.5meg, 2e-6).
proc ::cosine::netlist::value {text} {
    variable scale
    set text [string tolower $text]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} \
              $text -> mantissa suffix]} {
        fail "\"$text\" is not a number"
    }
    if {$suffix eq {}} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scale $suffix]}]
}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

# Lines of a SPICE file with continuations joined and comments dropped.
proc ::cosine::netlist::lines {path} {
    if {![file isfile $path]} {
        fail "[file tail $path]: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set joined {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $joined] == 0} {
                fail "[file tail $path]: line $number continues nothing"
            }
            lset joined end 1 "[lindex $joined end 1] [string range $line 1 end]"
            continue
        }
        lappend joined [list $number $line]
    }
    return $joined
}

# ------------------------------------------------------------------------------
# Finger width
# ------------------------------------------------------------------------------

# Every MOS instance of the kit, with its finger width w/ng. Returns a list
# of {line instance model finger} and fails on a width it cannot read.
proc ::cosine::netlist::fingers {path} {
    set label [file tail $path]
    set devices {}
    foreach entry [lines $path] {
        lassign $entry number line
        set tokens [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $tokens 0]]} {
            continue
        }
        set model {}
        set parameters [dict create]
        foreach token [lrange $tokens 1 end] {
            if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.*)$} $token -> key text]} {
                dict set parameters [string tolower $key] $text
            } elseif {[regexp -nocase {^sg13_(lv|hv)_(n|p)mos$} $token]} {
                set model $token
            }
        }
        if {$model eq {}} {
            continue
        }
        if {![dict exists $parameters w]} {
            fail "$label: line $number: [lindex $tokens 0] has no w"
        }
        set fingers 1
        if {[dict exists $parameters ng]} {
            set fingers [value [dict get $parameters ng]]
            if {$fingers < 1 || $fingers != round($fingers)} {
                fail "$label: line $number: ng of [lindex $tokens 0] is not a whole number"
            }
        }
        if {[catch {value [dict get $parameters w]} width]} {
            fail "$label: line $number: w of [lindex $tokens 0]: $width"
        }
        lappend devices [list $number [lindex $tokens 0] $model [expr {$width / $fingers}]]
    }
    return $devices
}

# True where a finger is wider than the limit. A part in 1e6 absorbs the
# rounding of w/ng.
proc ::cosine::netlist::too_wide {finger} {
    variable finger_limit
    return [expr {$finger > $finger_limit * (1.0 + 1e-6)}]
}
