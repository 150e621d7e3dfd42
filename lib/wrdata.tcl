# ==============================================================================
# wrdata.tcl           reader of ngspice wrdata files
# ==============================================================================

namespace eval ::cosine::wrdata {
    namespace export load column names rows

    # a number as wrdata prints it, so nan, inf and hex are refused
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc ::cosine::wrdata::fail {message} {
    throw {COSINE DATA} $message
}

# ------------------------------------------------------------------------------
# Loading
# ------------------------------------------------------------------------------

proc ::cosine::wrdata::load {path} {
    variable number
    set label [file tail $path]

    if {![file isfile $path]} {
        fail "$label: no such file in [file dirname $path]"
    }
    if {[catch {open $path r} channel]} {
        fail "$label: cannot be opened ($channel)"
    }
    set text [read $channel]
    close $channel

    set names {}
    set rows  {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }

        # header of vector names
        if {[llength $names] == 0} {
            foreach field $fields {
                if {[regexp $number $field]} {
                    fail "$label: line $line_number holds numbers where the\
                          vector names belong (wr_vecnames not set?)"
                }
            }
            set names $fields
            continue
        }

        # data row
        if {[llength $fields] != [llength $names]} {
            fail "$label: line $line_number has [llength $fields] fields\
                  for [llength $names] names"
        }
        foreach field $fields name $names {
            if {![regexp $number $field]} {
                fail "$label: line $line_number, column $name holds\
                      \"$field\", not a number"
            }
        }
        lappend rows $fields
    }

    if {[llength $names] == 0} {
        fail "$label: file is empty"
    }
    if {[llength $rows] == 0} {
        fail "$label: header only, no data rows"
    }
    return [dict create label $label names $names rows $rows]
}

# ------------------------------------------------------------------------------
# Access
# ------------------------------------------------------------------------------

proc ::cosine::wrdata::names {table} {
    return [dict get $table names]
}

proc ::cosine::wrdata::rows {table} {
    return [llength [dict get $table rows]]
}

# Column 0 is the plot scale. For an op it is whatever vector came first in
# the plot, so a name is looked up among the written vectors before the scale.
proc ::cosine::wrdata::index {table name} {
    set names [dict get $table names]
    set label [dict get $table label]

    set found [lsearch -all -exact [lrange $names 1 end] $name]
    if {[llength $found] == 1} {
        return [expr {[lindex $found 0] + 1}]
    }
    if {[llength $found] > 1} {
        fail "$label: column $name appears [llength $found] times\
              (a complex vector? write its mag())"
    }
    if {[lindex $names 0] eq $name} {
        return 0
    }
    fail "$label: no column $name (columns: [join $names {, }])"
}

proc ::cosine::wrdata::column {table name} {
    set position [index $table $name]
    return [lmap row [dict get $table rows] {lindex $row $position}]
}
