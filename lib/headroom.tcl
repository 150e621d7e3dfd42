# ==============================================================================
# headroom.tcl         saturation margins of the extracted OTRA
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] netlist.tcl]
source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] otra_b.tcl]
source [file join [file dirname [file normalize [info script]]] pool.tcl]

namespace eval ::cosine::headroom {
    namespace export command run transistors schematic groups match deck least simulate

    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable cell      otra
    variable pdk       ihp-sg13g2
    variable schematic design/otra/otra.spice
    variable bench     bench/otra/op.sp
    variable deck      headroom.sp
    variable log       headroom.log
    variable data      op.dat

    # l and summed w of the fingers against the schematic
    variable tolerance 0.01

    variable mos {^sg13_(lv|hv)_[np]mos$}

    # ngspice goes on, and ends with status 0, after these too
    variable errors {
        {simulation\(s\) aborted}
        {Timestep too small}
        {no such (command|vector|device)}
        {is not a valid}
        {^\s*Undefined parameter}
        {Unable to open}
        {Too (few|many) parameters for subcircuit}
        {could not find a valid modelname}
        {^\s*Warning from checkvalid}
    }
}

proc ::cosine::headroom::fail {message} {
    throw {COSINE HEADROOM} $message
}

proc ::cosine::headroom::usage {message} {
    throw {COSINE USAGE} $message
}

proc ::cosine::headroom::close_to {value reference} {
    variable tolerance
    return [expr {abs($value - $reference) <= $tolerance * $reference}]
}

proc ::cosine::headroom::micro {value} {
    return [format %.4g [expr {$value * 1e6}]]
}

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

# kit MOS devices of the cell, w times m, names and nets in lower case
proc ::cosine::headroom::transistors {path} {
    variable cell
    variable mos

    if {![file isfile $path]} {
        fail "no such netlist: $path"
    }
    set label [file tail $path]
    set inside 0
    set found 0
    set devices {}
    foreach entry [::cosine::netlist::lines $path] {
        lassign $entry number line
        set tokens [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $tokens 0]]

        if {$first eq ".subckt"} {
            if {$inside} {
                fail "$label: line $number: .subckt inside .subckt $cell"
            }
            if {[string equal -nocase [lindex $tokens 1] $cell]} {
                if {$found} {
                    fail "$label: line $number: .subckt $cell a second time"
                }
                set inside 1
                set found 1
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match x* $first]
            || [lsearch -regexp -nocase $tokens $mos] < 0} {
            continue
        }
        lappend devices [device $label $number $tokens]
    }

    if {!$found} {
        fail "$label: no .subckt $cell"
    }
    if {$inside} {
        fail "$label: .subckt $cell has no .ends"
    }
    return $devices
}

proc ::cosine::headroom::device {label number tokens} {
    variable mos

    set name [lindex $tokens 0]
    set where "$label: line $number: $name"
    if {[lsearch -regexp -nocase $tokens $mos] != 5} {
        fail "$where does not have four nets before its model"
    }
    lassign [lmap token [lrange $tokens 1 5] {string tolower $token}] drain gate source bulk model

    # An rc extraction cuts a net into NET and pieces NET__1, NET__2 ...
    lassign [lmap net [list $drain $gate $source $bulk] {regsub {^(.+?)__.*$} $net {\1}}] \
        drain gate source bulk

    set parameters [dict create]
    foreach token [lrange $tokens 6 end] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $token -> key text]} {
            fail "$where: \"$token\" is not name=value"
        }
        set key [string tolower $key]
        if {[dict exists $parameters $key]} {
            fail "$where gives $key twice"
        }
        dict set parameters $key $text
    }
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            fail "$where has no $key"
        }
    }
    if {![dict exists $parameters m]} {
        dict set parameters m 1
    }
    dict for {key text} $parameters {
        if {[catch {::cosine::netlist::value $text} value]} {
            fail "$where: $key: $value"
        }
        if {$key in {w l m}} {
            if {$value <= 0} {
                fail "$where: $key $text is not positive"
            }
            set $key $value
        }
    }

    return [dict create name [string tolower $name] model $model \
                drain $drain gate $gate source $source bulk $bulk \
                w [expr {$w * $m}] l $l line $number]
}

# Transistors of the schematic that must stay saturated. A dummy (xd...) is
# left out once its gate and one diffusion are on its bulk rail, which keeps
# it off; a dummy that could conduct is refused.
proc ::cosine::headroom::schematic {path} {
    set label [file tail $path]
    set kept {}
    foreach device [transistors $path] {
        set name [dict get $device name]
        if {[string match xd* $name]} {
            set rail [dict get $device bulk]
            if {[dict get $device gate] ne $rail
                || ($rail ne [dict get $device source] && $rail ne [dict get $device drain])} {
                fail "$label: line [dict get $device line]: dummy $name is not off\
                      (gate and a diffusion must sit on its bulk, $rail)"
            }
            continue
        }
        if {[linear $name]} {
            continue
        }
        lappend kept $device
    }
    if {[llength $kept] == 0} {
        fail "$label: no transistor of .subckt otra keeps a margin"
    }
    return $kept
}

# a stack's transistors count as their device
proc ::cosine::headroom::linear {name} {
    foreach device $::cosine::topology::linear {
        if {[regexp "^x${device}(_\[0-9\]+)?\$" $name]} {
            return 1
        }
    }
    return 0
}

# ------------------------------------------------------------------------------
# Groups and fingers
# ------------------------------------------------------------------------------

# Devices of one model, gate, bulk and l whose diffusions sit on the same
# two nets are in parallel: the extraction cannot tell their fingers apart,
# so they are matched and probed as one group.
proc ::cosine::headroom::groups {devices} {
    set groups {}
    foreach device $devices {
        set pair [lsort [list [dict get $device drain] [dict get $device source]]]
        set index -1
        set k 0
        foreach group $groups {
            if {[dict get $group model] eq [dict get $device model]
                && [dict get $group gate] eq [dict get $device gate]
                && [dict get $group bulk] eq [dict get $device bulk]
                && [dict get $group pair] eq $pair
                && [close_to [dict get $device l] [dict get $group l]]} {
                set index $k
                break
            }
            incr k
        }
        if {$index < 0} {
            lappend groups [dict create members [list [dict get $device name]] \
                                model [dict get $device model] gate [dict get $device gate] \
                                bulk [dict get $device bulk] pair $pair \
                                l [dict get $device l] w [dict get $device w]]
            continue
        }
        set group [lindex $groups $index]
        dict lappend group members [dict get $device name]
        dict set group w [expr {[dict get $group w] + [dict get $device w]}]
        lset groups $index $group
    }

    # m18_m29 for the pair xm18, xm29
    set named {}
    foreach group $groups {
        set words [lmap member [dict get $group members] {string range $member 1 end}]
        lappend named [dict set group name [join $words _]]
    }
    return $named
}

proc ::cosine::headroom::described {group} {
    set members [dict get $group members]
    set text [join $members " and "]
    lassign [dict get $group pair] one other
    return [format "%s (%s, gate %s, diffusions %s and %s, l %s um)" $text \
                [dict get $group model] [dict get $group gate] $one $other \
                [micro [dict get $group l]]]
}

# fingers of each group, by group name
proc ::cosine::headroom::match {groups fingers} {
    set matched [dict create]
    set owner [dict create]
    foreach group $groups {
        set names {}
        set width 0.0
        foreach finger $fingers {
            set pair [lsort [list [dict get $finger drain] [dict get $finger source]]]
            if {[dict get $finger model] ne [dict get $group model]
                || [dict get $finger gate] ne [dict get $group gate]
                || [dict get $finger bulk] ne [dict get $group bulk]
                || $pair ne [dict get $group pair]
                || ![close_to [dict get $finger l] [dict get $group l]]} {
                continue
            }
            set name [dict get $finger name]
            if {[dict exists $owner $name]} {
                fail "$name fits both [join [dict get $owner $name] { and }] and\
                      [join [dict get $group members] { and }]"
            }
            dict set owner $name [dict get $group members]
            lappend names $name
            set width [expr {$width + [dict get $finger w]}]
        }

        # summed width
        set label [described $group]
        set wanted [dict get $group w]
        if {[llength $names] == 0} {
            fail "$label not found in the extraction"
        }
        if {$width > $wanted && ![close_to $width $wanted]} {
            fail "$label found twice or too wide: [llength $names] fingers of [micro $width] um\
                  in all, for [micro $wanted] um"
        }
        if {![close_to $width $wanted]} {
            fail "$label short: [llength $names] fingers of [micro $width] um\
                  in all, for [micro $wanted] um"
        }
        dict set matched [dict get $group name] [lsort -dictionary $names]
    }
    return $matched
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# least margin of a group's fingers
proc ::cosine::headroom::least {column instance model fingers} {
    set lines [list "let $column = vector([llength $fingers])"]
    set k 0
    foreach finger $fingers {
        lappend lines "let $column\[$k\] = @n.$instance.$finger.n$model\[vsat\]"
        incr k
    }
    lappend lines "let $column = vecmin($column)"
    return $lines
}

# The op bench, with the models and the extracted cell of the run, each
# probe of a device's margin turned into the least margin of its group's
# fingers, and the current and gm probes at rest left out: a device of the
# extraction has no single instance to read them from.
proc ::cosine::headroom::deck {label text groups matched header netlist} {
    set member [dict create]
    foreach group $groups {
        foreach name [dict get $group members] {
            dict set member $name $group
        }
    }

    set lines [split $text \n]
    set result [list [lindex $lines 0] ".include \"$header\"" ".include \"$netlist\""]
    set renamed [dict create]
    set dropped {}
    set probed [dict create]
    set written 0
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set where "$label: line $number"

        # margin of one device under one copy
        if {[regexp -nocase {^\s*let\s+(\w+)\s*=\s*@n\.(x\w+)\.(x\w+)\.n(\w+)\[vsat\]\s*$} \
                 $line -> column instance name model]} {
            lassign [lmap word [list $instance $name $model] {string tolower $word}] \
                instance name model
            if {![dict exists $member $name]} {
                fail "$where: $column reads $name, which has no margin in the schematic"
            }
            set group [dict get $member $name]
            if {$model ne [dict get $group model]} {
                fail "$where: $column reads $name as $model, the schematic has\
                      [dict get $group model]"
            }
            set suffix _[string range $name 1 end]
            if {![string match *$suffix $column]} {
                fail "$where: column $column does not end in $suffix"
            }
            set target [string range $column 0 end-[string length $suffix]]_[dict get $group name]
            dict set renamed $column $target
            set key [list $instance [dict get $group name]]
            if {![dict exists $probed $key]} {
                lappend result {*}[least $target $instance $model \
                                       [dict get $matched [dict get $group name]]]
            }
            dict lappend probed $key $name
            continue
        }

        # current and gm at rest
        if {[regexp -nocase {^\s*let\s+(\w+)\s*=\s*@n\.xdut\.\S+\[(ids|gm)\]\s*$} $line -> column]} {
            lappend dropped $column
            continue
        }

        # The renumbered extraction has no instance that any other probe
        # into the amplifier could name.
        if {[regexp {@\w+\.} $line]} {
            fail "$where: probe into a cell that the extraction renumbers: [string trim $line]"
        }

        # columns, each group once
        if {[regexp -nocase {^(\s*wrdata\s+)(\S+)\s+(.*)$} $line -> command file names]} {
            set kept {}
            foreach name $names {
                if {$name in $dropped} {
                    continue
                }
                if {[dict exists $renamed $name]} {
                    set name [dict get $renamed $name]
                }
                if {$name ni $kept} {
                    lappend kept $name
                }
            }
            lappend result "$command$file [join $kept { }]"
            incr written
            continue
        }

        lappend result $line
    }

    # every member of every group at every level
    if {[dict size $probed] == 0} {
        fail "$label: no \[vsat\] probe"
    }
    if {$written == 0} {
        fail "$label: no wrdata line"
    }
    set instances [lsort -unique [lmap key [dict keys $probed] {lindex $key 0}]]
    foreach instance $instances {
        foreach group $groups {
            set key [list $instance [dict get $group name]]
            foreach name [dict get $group members] {
                if {![dict exists $probed $key] || $name ni [dict get $probed $key]} {
                    fail "$label: no margin of $name under $instance"
                }
            }
        }
    }
    return "[join $result \n]\n"
}

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

# first log line that voids the run
proc ::cosine::headroom::trouble {path} {
    variable errors
    if {![file isfile $path]} {
        return {}
    }
    return [::cosine::pool::problem $path $errors]
}

proc ::cosine::headroom::simulate {folder} {
    variable pdk
    variable deck
    variable log
    variable data

    set origin [pwd]
    cd $folder
    try {
        set status [catch {exec env PDK=$pdk OMP_NUM_THREADS=1 ngspice -b $deck >& $log} \
                        message options]
    } finally {
        cd $origin
    }
    # exit status, log, data
    set shown [file join $folder $log]
    set line [trouble $shown]
    if {$status} {
        set code [dict get $options -errorcode]
        switch -exact -- [lindex $code 0] {
            CHILDSTATUS {set reason "ngspice exited [lindex $code 2]"}
            CHILDKILLED {set reason "ngspice was killed by [lindex $code 2]"}
            default     {set reason "ngspice did not run: $message"}
        }
        if {$line ne {}} {
            append reason ": $line"
        }
        fail "$reason (see $shown)"
    }
    if {$line ne {}} {
        fail "ngspice: $line (see $shown)"
    }
    if {![file isfile [file join $folder $data]]} {
        fail "ngspice wrote no $data (see $shown)"
    }
}

# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

# Every input is read and matched before the run folder is touched, so
# that bad input leaves nothing there.
proc ::cosine::headroom::run {schematic bench folder header netlist} {
    variable deck
    variable data

    set groups [groups [schematic $schematic]]
    set fingers [transistors $netlist]
    if {[llength $fingers] == 0} {
        fail "[file tail $netlist]: no kit MOS device in .subckt otra"
    }
    set matched [match $groups $fingers]

    if {![file isfile $bench]} {
        fail "no such bench: $bench"
    }
    set channel [open $bench r]
    set text [read $channel]
    close $channel
    if {![file isfile $header]} {
        fail "no such header: $header"
    }
    if {![file isdirectory $folder]} {
        fail "no such run folder: $folder"
    }
    set text [deck [file tail $bench] $text $groups $matched \
                  [file normalize $header] [file normalize $netlist]]

    set channel [open [file join $folder $deck] w]
    puts -nonewline $channel $text
    close $channel

    # A data file of an earlier or failed run must not be read as this one's.
    file delete [file join $folder $data]
    if {[catch {simulate $folder} message options]} {
        file delete [file join $folder $data]
        return -options $options $message
    }
    return [::cosine::measure::run op $folder]
}

proc ::cosine::headroom::command {arguments} {
    variable root
    variable schematic
    variable bench

    # options
    set paths [dict create schematic [file join $root $schematic] bench [file join $root $bench]]
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        if {$option ni {--schematic --bench}} {
            usage "unknown option $option"
        }
        if {[llength $arguments] == 0} {
            usage "option $option needs a value"
        }
        set arguments [lassign $arguments value]
        dict set paths [string range $option 2 end] $value
    }

    # what signoff sets for a command bench
    set given [dict create]
    foreach name {DIR HEADER NETLIST} {
        if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq {}} {
            fail "headroom runs as a signoff command bench, and SIGNOFF_$name is not set"
        }
        dict set given $name $::env(SIGNOFF_$name)
    }

    # figures
    set figures [run [dict get $paths schematic] [dict get $paths bench] \
                     [dict get $given DIR] [dict get $given HEADER] [dict get $given NETLIST]]
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
