# ==============================================================================
# pool.tcl             ngspice runs in a pool limited by count
# ==============================================================================

namespace eval ::cosine::pool {
    namespace export run

    variable queue   {}
    variable running {}
    variable done    0
    variable total   0
    variable failure {}
    variable report  {}
    variable tick    0
}

proc ::cosine::pool::fail {message} {
    throw {COSINE POOL} $message
}

# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------

# Each job is a dict of label, folder and commands. The commands run one after
# another in the job's folder and slot, with their output in run.log there.
# After the first failure no job is started, the running ones are waited
# for, and the failure is thrown.
proc ::cosine::pool::run {jobs limit {progress {}}} {
    variable queue   $jobs
    variable running [dict create]
    variable done    0
    variable total   [llength $jobs]
    variable failure {}
    variable report  $progress
    variable tick

    if {![string is integer -strict $limit] || $limit < 1} {
        fail "a pool needs at least one job slot, not $limit"
    }
    while {1} {
        while {$failure eq {} && [llength $queue] > 0 && [dict size $running] < $limit} {
            set queue [lassign $queue job]
            start $job
        }
        if {[dict size $running] == 0} {
            break
        }
        vwait ::cosine::pool::tick
    }
    if {$failure ne {}} {
        fail $failure
    }
    return $done
}

proc ::cosine::pool::start {job} {
    variable running
    variable failure

    set folder [dict get $job folder]
    set commands [lassign [dict get $job commands] command]
    set origin [pwd]
    cd $folder
    try {
        set log [open run.log [expr {[dict exists $job step] ? "a" : "w"}]]
        set channel [open |[list {*}$command 2>@1] r]
    } on error message {
        catch {close $log}
        set failure "[dict get $job label]: [lindex $command 0] did not start ($message)"
        return
    } finally {
        cd $origin
    }
    dict set job commands $commands
    dict set job step [lindex $command 0]
    chan configure $channel -blocking 0 -translation binary
    chan configure $log -translation binary
    dict set running $channel [dict merge $job [dict create log $log]]
    chan event $channel readable [list ::cosine::pool::drain $channel]
}

proc ::cosine::pool::drain {channel} {
    variable running
    variable done
    variable total
    variable failure
    variable report
    variable tick

    set job [dict get $running $channel]
    set log [dict get $job log]
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }

    # exit status of the finished run
    chan configure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status "($message)"
        }
    }
    close $log
    dict unset running $channel

    set label [dict get $job label]
    set path [file join [dict get $job folder] run.log]
    set problem [problem $path]
    if {$status ne "0"} {
        set problem "exit status $status[expr {$problem eq {} ? {} : ", $problem"}]"
    }
    if {$problem ne {}} {
        if {$failure eq {}} {
            set failure "$label: [file tail [dict get $job step]] failed: $problem"
        }
    } elseif {[llength [dict get $job commands]] > 0 && $failure eq {}} {
        start [dict remove $job log]
    } else {
        incr done
        if {$report ne {}} {
            {*}$report $done $total $label
        }
    }
    incr tick
}

# The first error line of an ngspice log, or nothing. ngspice can end with
# status 0 after an error inside a control block, so the log is read too.
# A caller may add patterns (case-insensitive) that void its runs as well.
proc ::cosine::pool::problem {path {more {}}} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y} $line]
            || [regexp {^\s*\S.*\yerror:} $line]} {
            return [string trim $line]
        }
        foreach pattern $more {
            if {[regexp -nocase $pattern $line]} {
                return [string trim $line]
            }
        }
    }
    return {}
}
