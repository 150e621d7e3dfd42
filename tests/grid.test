# ==============================================================================
# grid.test            grid, limits and job pool libraries
# ==============================================================================

source [file join $root lib grid.tcl]
source [file join $root lib limits.tcl]
source [file join $root lib pool.tcl]

variable real_grid   [file join $root spec devices.tcl]
variable small_grid  [file join $cases grid_small.tcl]
variable real_limits [file join $root signoff otra.limits.toml]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# a script that must fail with the given error code and message
proc rejects {code pattern script} {
    if {![catch {uplevel 1 $script} message options]} {
        error "accepted: [string trim $script]"
    }
    set caught [lrange [dict get $options -errorcode] 0 1]
    expect {$caught eq $code} "error code $caught, expected $code ($message)"
    expect {[string match $pattern $message]} "unexpected message: $message"
}

# grid_small.tcl with one edit, written to a scratch folder
proc grid_edit {pattern replacement} {
    variable small_grid
    set text [slurp $small_grid]
    if {[regsub -line $pattern $text $replacement text] != 1} {
        error "grid_small.tcl has no single line matching $pattern"
    }
    set path [file join [folder] grid.tcl]
    write $path $text
    return $path
}

proc grid_set {name value} {
    set line [string map {\\ \\\\ & \\&} [list set $name $value]]
    return [grid_edit "^set $name .*\$" $line]
}

# grid_small.tcl with one value changed that must fail to load
proc bad_grid {name value pattern} {
    rejects {COSINE GRID} $pattern [list ::cosine::grid::load [grid_set $name $value]]
}

# Loads a grid in a child tclsh under timeout, so that a sandbox that never
# stops hangs the child and not the suite.
proc endless {loop pattern} {
    variable root
    set grid [file join [folder] grid.tcl]
    write $grid $loop
    set script [join [list [list source [file join $root lib grid.tcl]] \
                          [list catch [list ::cosine::grid::load $grid] message options] \
                          {puts [list [lrange [dict get $options -errorcode] 0 1] $message]}] \n]
    if {[catch {exec timeout 2 [info nameofexecutable] << $script} result options]} {
        if {[lindex [dict get $options -errorcode] 2] == 124} {
            error "the grid was still loading after 2 s"
        }
        error "child tclsh: $result"
    }
    lassign $result code message
    expect {$code eq {COSINE GRID}} "error code $code ($message)"
    expect {[string match $pattern $message]} "unexpected message: $message"
}

# A limits file with one [[corner]] table per dictionary. Numbers go in bare
# and everything else as a string.
proc limits_file {args} {
    set lines {{kind = "analog"} {kit  = "nokit"}}
    foreach corner $args {
        lappend lines {} {[[corner]]}
        dict for {key value} $corner {
            if {![string is double -strict $value]} {
                set value "\"$value\""
            }
            lappend lines [format "%-7s = %s" $key $value]
        }
    }
    set path [file join [folder] test.limits.toml]
    write $path "[join $lines \n]\n"
    return $path
}

# a job running each script through sh in turn, in its own folder
proc job {label args} {
    set commands [lmap script $args {list sh -c $script}]
    return [dict create label $label folder [folder] commands $commands]
}

proc note_progress {done total label} {
    variable progress
    lappend progress $done/$total
}

# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------

case grid.real {
    variable real_grid
    set grid [::cosine::grid::load $real_grid]
    set devices [dict get $grid devices]
    expect {$devices eq {sg13_lv_nmos sg13_lv_pmos}} "devices $devices"
    set polarities [lmap device $devices {::cosine::grid::polarity $device}]
    expect {$polarities eq {nmos pmos}} "polarities $polarities"
}

case grid.small {
    variable small_grid
    expect {[dict get [::cosine::grid::load $small_grid] seed] == 11} "seed is not 11"
}

# Points are printed, so 0.075 must not come out as 0.07500000000000001.
case grid.axis {
    variable real_grid
    set grid [::cosine::grid::load $real_grid]
    expect {[dict get $grid vgs_sweep] eq {0 1.3 0.025}} "vgs_sweep [dict get $grid vgs_sweep]"
    set points [::cosine::grid::axis $grid vgs_sweep]
    expect {[llength $points] == 53} "[llength $points] points, expected 53"
    expect {[lindex $points 0] eq "0" && [lindex $points end] eq "1.3"} \
        "points run from [lindex $points 0] to [lindex $points end]"
    expect {[lindex $points 3] eq "0.075"} "fourth point [lindex $points 3]"
    foreach point $points {
        expect {[regexp {^\d+(\.\d{1,3})?$} $point]} "point $point is not printed exactly"
    }
}

# each limit passes and a step past it fails
case grid.lengths {
    ::cosine::grid::load [grid_set lengths_um {0.13 1}]
    ::cosine::grid::load [grid_set lengths_um {0.5 10}]
    bad_grid lengths_um {0.129 1}  "*lengths_um = 0.129 is below 0.13"
    bad_grid lengths_um {0.5 10.01} "*lengths_um = 10.01 is above 10"
}

case grid.finger {
    ::cosine::grid::load [grid_set finger_um 0.15]
    ::cosine::grid::load [grid_set finger_um 10]
    bad_grid finger_um 0.149 "*finger_um = 0.149 is below 0.15"
    bad_grid finger_um 10.01 "*finger_um = 10.01 is above 10"
}

case grid.pairs {
    ::cosine::grid::load [grid_set pairs 10]
    bad_grid pairs 9 "*pairs = 9 is too few*"
}

# 40 um in four fingers is the widest finger allowed
case grid.pair_finger {
    ::cosine::grid::load [grid_set pair_sizes {{10 1 1} {40 5 4}}]
    bad_grid pair_sizes {{10 1 1} {40.1 5 4}} "*pair_sizes has a finger of 10.025 um, over 10 um"
}

case grid.sweep_steps {
    bad_grid vgs_sweep {0.2 0.8 0.25} "*vgs_sweep does not reach 0.8 in whole steps of 0.25"
}

case grid.falling {
    bad_grid lengths_um {1 0.5} "*lengths_um is not in rising order at 0.5"
}

case grid.unknown_key {
    set path [grid_edit {^set seed .*$} "&\nset lenghts_um {0.5 1}"]
    rejects {COSINE GRID} "grid.tcl: unknown key lenghts_um" {::cosine::grid::load $path}
}

case grid.missing_key {
    set path [grid_edit {^set seed .*\n} {}]
    rejects {COSINE GRID} "grid.tcl: no seed" {::cosine::grid::load $path}
}

case grid.unknown_device {
    bad_grid devices {sg13_lv_nmos nokit_nmos} "*unknown device nokit_nmos (known: sg13_lv_nmos, *)"
}

case grid.no_file {
    set path [file join [folder] absent.tcl]
    rejects {COSINE GRID} "absent.tcl: no such file" {::cosine::grid::load $path}
    set path [file join [folder] empty.tcl]
    foreach text [list {} "\n  \n"] {
        write $path $text
        rejects {COSINE GRID} "empty.tcl: file is empty" {::cosine::grid::load $path}
    }
}

case grid.unsafe {
    variable small_grid
    set text [slurp $small_grid]
    foreach {command name} {{exec ls} exec {close [open grid.tcl]} open} {
        set path [file join [folder] grid.tcl]
        write $path "$text\n$command\n"
        set pattern "grid.tcl: invalid command name \"$name\""
        rejects {COSINE GRID} $pattern {::cosine::grid::load $path}
    }
}

# A loop with a body is stopped by the command limit. An empty body runs
# no command at all, so only a time limit would stop it.
case grid.endless_loop {
    endless {while 1 {incr count}} "grid.tcl: invalid command name \"while\""
}

case grid.endless_empty_loop {
    endless {while 1 {}} "grid.tcl: invalid command name \"while\""
}

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

case limits.real {
    variable real_limits
    set limits [::cosine::limits::load $real_limits]
    set corners [::cosine::limits::corners $limits]
    expect {[llength $corners] == 8} "[llength $corners] corners, expected 8"
    expect {[dict get [lindex $corners 0] name] eq "tt"} "first corner is not tt"
    set corner [::cosine::limits::corner $limits ss_cold_low]
    expect {[dict get $corner process] eq "ss"} "ss_cold_low process [dict get $corner process]"
    within "ss_cold_low vdd"  [dict get $corner vdd]  1.14 1e-12
    within "ss_cold_low temp" [dict get $corner temp] -20  1e-12
}

case limits.unknown_corner {
    variable real_limits
    set limits [::cosine::limits::load $real_limits]
    rejects {COSINE LIMITS} "unknown corner nocorner (corners: tt, ss_cold_low, *, fs_cold_low, ss_hot_low)" {
        ::cosine::limits::corner $limits nocorner
    }
}

case limits.no_file {
    set path [file join [folder] absent.toml]
    rejects {COSINE LIMITS} "absent.toml: no such limits file" {::cosine::limits::load $path}
}

case limits.invalid {
    set path [file join [folder] test.limits.toml]
    write $path "kind = \"analog\"\n\[\[corner\]\nname = \"tt\"\n"
    rejects {COSINE LIMITS} "test.limits.toml: not valid TOML*" {::cosine::limits::load $path}
}

case limits.no_corner {
    set path [limits_file]
    rejects {COSINE LIMITS} "test.limits.toml: no corner" {::cosine::limits::load $path}
}

case limits.no_temp {
    set path [limits_file {name tt process tt vdd 1.20}]
    rejects {COSINE LIMITS} "test.limits.toml: a corner has no temp" {::cosine::limits::load $path}
}

case limits.duplicate {
    set path [limits_file {name tt process tt vdd 1.20 temp 27} \
                  {name tt process ss vdd 1.14 temp -20}]
    rejects {COSINE LIMITS} "*: corner tt appears twice" {::cosine::limits::load $path}
}

case limits.process {
    set path [limits_file {name typical process typ vdd 1.20 temp 27}]
    set pattern "*: corner typical has process typ, not one of tt, ss, ff, sf, fs"
    rejects {COSINE LIMITS} $pattern {::cosine::limits::load $path}
}

# ------------------------------------------------------------------------------
# Pool
# ------------------------------------------------------------------------------

case pool.three_jobs {
    variable progress {}
    set jobs [lmap label {first second third} {
        job $label {echo one > order} {sleep 0.1; echo two >> order}
    }]
    set done [::cosine::pool::run $jobs 2 [namespace current]::note_progress]
    expect {$done == 3} "$done jobs done, expected 3"
    expect {$progress eq {1/3 2/3 3/3}} "progress $progress"
    foreach job $jobs {
        set order [slurp [file join [dict get $job folder] order]]
        expect {$order eq "one\ntwo\n"} "[dict get $job label] wrote \"$order\""
    }
}

case pool.exit_status {
    set jobs [list [job broken {echo partial; exit 1}]]
    rejects {COSINE POOL} "broken: sh failed: exit status 1*" {::cosine::pool::run $jobs 2}
}

# ngspice can exit 0 after an error, so the log decides too
case pool.error_line {
    set jobs [list [job quiet {echo Error: something}]]
    rejects {COSINE POOL} "quiet: sh failed: Error: something" {::cosine::pool::run $jobs 2}
}

case pool.error_inline {
    set jobs [list [job inline {echo step 3 error: x}]]
    rejects {COSINE POOL} "inline: sh failed: step 3 error: x" {::cosine::pool::run $jobs 2}
}

case pool.warning {
    set done [::cosine::pool::run [list [job noisy {echo warning: harmless}]] 2]
    expect {$done == 1} "$done jobs done, expected 1"
}

case pool.stop_after_failure {
    set jobs [list [job broken {exit 1}] [job later {touch started}] [job last {touch started}]]
    rejects {COSINE POOL} "broken: *" {::cosine::pool::run $jobs 1}
    foreach job [lrange $jobs 1 end] {
        set marker [file join [dict get $job folder] started]
        expect {![file exists $marker]} "[dict get $job label] started after the failure"
    }
}

case pool.no_slots {
    set jobs [list [job idle true]]
    rejects {COSINE POOL} "*at least one job slot, not 0" {::cosine::pool::run $jobs 0}
}
