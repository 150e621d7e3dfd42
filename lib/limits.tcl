# ==============================================================================
# limits.tcl           specification limits and corners from TOML
# ==============================================================================

package require json

namespace eval ::cosine::limits {
    namespace export load corners corner

    variable processes {tt ss ff sf fs}

    # TOML is read by Python's own tomllib and handed over as JSON.
    variable reader {
import json, sys, tomllib
try:
    with open(sys.argv[1], "rb") as handle:
        data = tomllib.load(handle)
except OSError as problem:
    sys.exit("cannot be read (%s)" % problem.strerror)
except tomllib.TOMLDecodeError as problem:
    sys.exit("not valid TOML (%s)" % problem)
print(json.dumps(data))
}
}

proc ::cosine::limits::fail {message} {
    throw {COSINE LIMITS} $message
}

# ------------------------------------------------------------------------------
# Loading
# ------------------------------------------------------------------------------

proc ::cosine::limits::load {path} {
    variable reader
    set label [file tail $path]

    if {![file isfile $path]} {
        fail "$label: no such limits file"
    }
    if {[auto_execok python3] eq {}} {
        fail "python3 (3.11 or later, for tomllib) is not on PATH"
    }
    if {[catch {exec python3 -c $reader $path 2>@1} text]} {
        regsub {\n?child process exited abnormally$} $text {} text
        fail "$label: [lindex [split [string trim $text] \n] end]"
    }
    if {[catch {::json::json2dict $text} limits]} {
        fail "$label: the TOML reader returned no JSON"
    }
    foreach key {kind kit corner} {
        if {![dict exists $limits $key]} {
            fail "$label: no $key"
        }
    }
    corners $limits $label
    return $limits
}

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# Every corner with its name, process, vdd and temp checked. res and cap stay
# empty where the corner does not set them.
proc ::cosine::limits::corners {limits {label limits}} {
    variable processes

    set result {}
    set names {}
    foreach corner [dict get $limits corner] {
        if {[catch {dict size $corner}]} {
            fail "$label: a corner is not a table"
        }
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                fail "$label: a corner has no $key"
            }
        }
        set name [dict get $corner name]
        if {$name in $names} {
            fail "$label: corner $name appears twice"
        }
        lappend names $name
        if {[dict get $corner process] ni $processes} {
            fail "$label: corner $name has process [dict get $corner process],\
                  not one of [join $processes {, }]"
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $corner $key]]} {
                fail "$label: corner $name has $key \"[dict get $corner $key]\",\
                      not a number"
            }
        }
        set entry [dict create name $name process [dict get $corner process] \
                       vdd [dict get $corner vdd] temp [dict get $corner temp] \
                       res {} cap {}]
        foreach key {res cap} {
            if {[dict exists $corner $key]} {
                dict set entry $key [dict get $corner $key]
            }
        }
        lappend result $entry
    }
    if {[llength $result] == 0} {
        fail "$label: no corner"
    }
    return $result
}

proc ::cosine::limits::corner {limits name} {
    foreach corner [corners $limits] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    set known [lmap corner [corners $limits] {dict get $corner name}]
    fail "unknown corner $name (corners: [join $known {, }])"
}
