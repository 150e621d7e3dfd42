#!/usr/bin/env tclsh
# ==============================================================================
# all.tcl              test runner and helpers for cosine-gain
# ==============================================================================

namespace eval ::cosine::test {
    variable here    [file dirname [file normalize [info script]]]
    variable root    [file dirname $here]
    variable tool    [file join $root bin cosine-gain]
    variable cases   [file join $here cases]
    variable suite   $here
    variable pending [file join $root signoff pending]
    variable misses  [dict create]
    variable passed  0
    variable failed  0
    variable broken  0
    variable scratch {}
    variable serial  0
}

# ------------------------------------------------------------------------------
# Cases and checks
# ------------------------------------------------------------------------------

proc ::cosine::test::case {name body} {
    variable misses
    variable passed
    variable failed
    variable broken

    set scope [uplevel 1 {namespace current}]
    if {[catch {apply [list {} $body $scope]} message options]
        && [dict get $options -code] == 1} {
        set reason [lindex [split $message \n] 0]
        incr failed
        if {[dict exists $misses $name]} {
            puts "MISS $name: $reason (pending: [dict get $misses $name])"
        } else {
            incr broken
            puts "FAIL $name: $reason"
        }
    } else {
        incr passed
        puts "PASS $name"
    }
    flush stdout
}

proc ::cosine::test::near {what actual expected tolerance} {
    if {![string is double -strict $actual]} {
        error "$what is \"$actual\", not a number"
    }
    set error [expr {abs($actual - $expected)}]
    if {$error > $tolerance * abs($expected)} {
        error [format "%s = %.6g, expected %.6g within %g %%" \
                   $what $actual $expected [expr {100.0 * $tolerance}]]
    }
}

proc ::cosine::test::within {what actual expected margin} {
    if {![string is double -strict $actual]} {
        error "$what is \"$actual\", not a number"
    }
    if {abs($actual - $expected) > $margin} {
        error [format "%s = %.6g, expected %.6g within %g" \
                   $what $actual $expected $margin]
    }
}

proc ::cosine::test::above {what actual limit} {
    if {!($actual > $limit)} {
        error [format "%s = %.6g, expected above %.6g" $what $actual $limit]
    }
}

proc ::cosine::test::below {what actual limit} {
    if {!($actual < $limit)} {
        error [format "%s = %.6g, expected below %.6g" $what $actual $limit]
    }
}

proc ::cosine::test::expect {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error $message
    }
}

# ------------------------------------------------------------------------------
# Hand formulas
# ------------------------------------------------------------------------------

proc ::cosine::test::pole {resistance capacitance} {
    return [expr {1.0 / (2.0 * acos(-1.0) * $resistance * $capacitance)}]
}

# peak of a second-order low-pass over its DC gain, in dB
proc ::cosine::test::peak_db {zeta} {
    return [expr {-20.0 * log10(2.0 * $zeta * sqrt(1.0 - $zeta ** 2))}]
}

# -3 dB frequency of a second-order low-pass
proc ::cosine::test::edge {natural zeta} {
    set k [expr {1.0 - 2.0 * $zeta ** 2}]
    return [expr {$natural * sqrt($k + sqrt($k ** 2 + 1.0))}]
}

proc ::cosine::test::db {ratio} {
    return [expr {20.0 * log10($ratio)}]
}

# ------------------------------------------------------------------------------
# Scratch folders
# ------------------------------------------------------------------------------

# A probe file shows where the system keeps temporary files, so no path is
# written into the suite.
proc ::cosine::test::folder {} {
    variable scratch
    variable serial

    if {$scratch eq {}} {
        close [file tempfile probe]
        file delete $probe
        set scratch [file join [file dirname $probe] \
                         cosine-gain-test-[pid]-[clock clicks]]
        file mkdir $scratch
    }
    set path [file join $scratch [incr serial]]
    file mkdir $path
    return $path
}

proc ::cosine::test::cleanup {} {
    variable scratch
    if {$scratch ne {}} {
        file delete -force $scratch
    }
}

proc ::cosine::test::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc ::cosine::test::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

# Runs a deck of tests/cases in a fresh folder, with its parameters written
# to params.inc, and returns the folder. Given a kit device, the deck's
# DEVICE is replaced by it and the kit's .spiceinit, which loads the OSDI
# models, is read.
proc ::cosine::test::simulate {deck parameters {device {}}} {
    variable cases

    set path [folder]
    set text [slurp [file join $cases $deck.sp]]
    write [file join $path $deck.sp] [string map [list DEVICE $device] $text]
    set lines {}
    dict for {name value} $parameters {
        lappend lines ".param $name = $value"
    }
    write [file join $path params.inc] "[join $lines \n]\n"

    if {$device eq {}} {
        set command [list ngspice -b -n $deck.sp]
    } else {
        file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $path
        set command [list env PDK=ihp-sg13g2 ngspice -b $deck.sp]
    }
    set origin [pwd]
    cd $path
    set status [catch {exec {*}$command >& ngspice.log} message]
    cd $origin
    if {$status} {
        set log {}
        catch {set log [lrange [split [slurp [file join $path ngspice.log]] \n] end-5 end]}
        error "ngspice on $deck.sp: $message [join $log { }]"
    }
    return $path
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

# Runs bin/cosine-gain and returns its exit status, stdout, stderr and the
# figures parsed from stdout.
proc ::cosine::test::tool {args} {
    variable tool

    set path [folder]
    set out [file join $path stdout]
    set err [file join $path stderr]
    set status 0
    if {[catch {exec [info nameofexecutable] $tool {*}$args > $out 2> $err} \
             message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "cosine-gain did not run: $message"
        }
        set status [lindex $code 2]
    }

    set result [dict create status $status stdout [slurp $out] stderr [slurp $err]]
    set figures [dict create]
    foreach line [split [string trimright [dict get $result stdout] \n] \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        } elseif {$line ne {}} {
            dict set result odd $line
        }
    }
    dict set result figures $figures
    return $result
}

# figures of a run that must succeed
proc ::cosine::test::measure {bench folder args} {
    set result [tool measure $bench --dir $folder {*}$args]
    if {[dict get $result status] != 0} {
        error "measure $bench exited [dict get $result status]:\
               [string trim [dict get $result stderr]]"
    }
    if {[dict exists $result odd]} {
        error "measure $bench printed \"[dict get $result odd]\""
    }
    if {[string match -nocase *error* [dict get $result stdout]]} {
        error "measure $bench printed the word error"
    }
    return [dict get $result figures]
}

# a run that must fail with the given exit status and a one-line reason
proc ::cosine::test::refused {status args} {
    set result [tool {*}$args]
    set stderr [dict get $result stderr]
    if {[dict get $result status] != $status} {
        error "exit [dict get $result status], expected $status\
               ([string trim $stderr])"
    }
    if {[dict get $result stdout] ne {}} {
        error "stdout not empty: [string trim [dict get $result stdout]]"
    }
    if {![string match "cosine-gain: *" $stderr]} {
        error "stderr does not start with cosine-gain: ([string trim $stderr])"
    }
    return [lindex [split $stderr \n] 0]
}

# ------------------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------------------

proc ::cosine::test::arguments {argv} {
    variable suite
    variable pending

    set usage "usage: tclsh tests/all.tcl \[--tests DIR\] \[--pending FILE\]"
    while {[llength $argv] > 0} {
        set argv [lassign $argv option]
        if {[llength $argv] == 0} {
            puts stderr $usage
            exit 2
        }
        set argv [lassign $argv value]
        switch -exact -- $option {
            --tests   {set suite $value}
            --pending {set pending $value}
            default {
                puts stderr $usage
                exit 2
            }
        }
    }
}

proc ::cosine::test::load_misses {} {
    variable pending
    variable misses

    if {![file exists $pending]} {
        return
    }
    foreach line [split [slurp $pending] \n] {
        if {[regexp {^tests:miss:(\S+)\s*(.*)$} $line -> name reason]} {
            dict set misses $name [string trim $reason]
        }
    }
}

proc ::cosine::test::main {argv} {
    variable suite
    variable passed
    variable failed
    variable broken

    arguments $argv
    load_misses
    set ::env(OMP_NUM_THREADS) 1

    set files [lsort [glob -nocomplain -directory $suite *.test]]
    if {[llength $files] == 0} {
        puts "FAIL suite: no .test files in $suite"
        incr failed
        incr broken
    }
    foreach file $files {
        if {[catch {namespace eval ::cosine::test [list source $file]} message]} {
            puts "FAIL [file tail $file]: [lindex [split $message \n] 0]"
            incr failed
            incr broken
        }
    }

    cleanup
    puts "$passed passed, $failed failed"
    exit [expr {$broken > 0}]
}

::cosine::test::main $argv
