# ==============================================================================
# writer.test          sizes file, netlist and testbench writer
# ==============================================================================

source [file join $root lib writer.tcl]

variable hand_sizes  [file join $cases hand.sizes]
variable hand_folder [file join $cases hand]
variable hand_benches {op dc ac offset inptied thd rin topgain thdc}

# Bench conditions of the testbenches in the hand folder. The dc, ac, thd and
# rin decks there were typed by hand, and ac.sp was edited by hand when the
# load became the parameter cload. The op, offset, inptied, topgain and thdc
# decks were written by cosine-gain netlist from the revision B hand.sizes.
variable hand_conditions {rf 20e3 r1_gain1 20e3 r1_gain10 2e3 rload 10e3 cload 1e-12
                          swing 0.2 rf_top 64e3 r1_top 1e3}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# a script that must fail with the given error code and a message to match
proc writer_rejects {code pattern script} {
    if {![catch {uplevel 1 $script} message options]} {
        error "accepted: [string trim $script]"
    }
    set caught [lrange [dict get $options -errorcode] 0 1]
    expect {$caught eq $code} "error code $caught, expected $code ($message)"
    expect {[string match $pattern $message]} "unexpected message: $message"
}

# hand.sizes with one line replaced, or removed for an empty replacement
proc sizes_copy {pattern replacement} {
    variable hand_sizes
    set text [slurp $hand_sizes]
    if {[regsub -line $pattern $text $replacement text] != 1} {
        error "hand.sizes has no single line matching $pattern"
    }
    set path [file join [folder] edited.sizes]
    write $path $text
    return $path
}

proc scratch_file {name text} {
    set path [file join [folder] $name]
    write $path $text
    return $path
}

# Two values are the same where their text is, or where they parse to the
# same number (w=10u and w=1e-5), under the same key.
proc same_token {ours theirs} {
    if {$ours eq $theirs} {
        return 1
    }
    if {[regexp {^([^=]+)=(.+)$} $ours -> our_key ours]} {
        if {![regexp {^([^=]+)=(.+)$} $theirs -> their_key theirs] || $our_key ne $their_key} {
            return 0
        }
    }
    if {[catch {::cosine::netlist::value $ours} our_value]
        || [catch {::cosine::netlist::value $theirs} their_value]} {
        return 0
    }
    return [expr {abs($our_value - $their_value) <= 1e-9 * abs($their_value)}]
}

# Every statement of a generated deck against the hand deck, comments left
# out, and the title line as written.
proc same_deck {label text expected} {
    set path [scratch_file $label $text]
    set ours [::cosine::netlist::lines $path]
    set theirs [::cosine::netlist::lines $expected]

    set our_title [lindex [split $text \n] 0]
    set their_title [lindex [split [slurp $expected] \n] 0]
    expect {$our_title eq $their_title} "$label: title \"$our_title\", expected \"$their_title\""

    expect {[llength $ours] == [llength $theirs]} \
        "$label: [llength $ours] statements, the hand deck has [llength $theirs]"
    foreach our $ours their $theirs {
        lassign $our our_line our_text
        lassign $their their_line their_text
        set our_tokens [regexp -all -inline {\S+} $our_text]
        set their_tokens [regexp -all -inline {\S+} $their_text]
        set same [expr {[llength $our_tokens] == [llength $their_tokens]}]
        foreach a $our_tokens b $their_tokens {
            if {$same && ![same_token $a $b]} {
                set same 0
            }
        }
        expect {$same} "$label: line $our_line \"$our_text\" differs from line\
                        $their_line \"$their_text\" of the hand deck"
    }
}

proc empty_folders {args} {
    foreach folder $args {
        set left [concat [glob -nocomplain -tails -directory $folder *] \
                      [glob -nocomplain -tails -directory $folder -types hidden *]]
        set left [lsearch -all -inline -not -regexp $left {^\.\.?$}]
        expect {[llength $left] == 0} "[file tail $folder] holds [join $left {, }]"
    }
}

# The command must refuse the sizes with a message to match and write nothing.
proc netlist_refused {sizes pattern args} {
    set out [folder]
    set benches [folder]
    set reason [refused 1 netlist otra --sizes $sizes --out $out --benches $benches {*}$args]
    expect {[string match $pattern $reason]} "unexpected message: $reason"
    empty_folders $out $benches
}

# ------------------------------------------------------------------------------
# Sizes file
# ------------------------------------------------------------------------------

case sizes.devices {
    set devices [::cosine::sizes::devices]
    expect {[llength $devices] == 32} "[llength $devices] devices, expected 32"
    expect {"m4" ni $devices && "m7" ni $devices} "m4 to m7 do not exist"
    expect {"m19" ni $devices} "m19 does not exist in revision B"
    set count 0
    foreach name $devices {
        if {[::cosine::sizes::kind $name] in {nmos pmos nstack}} {
            incr count
        }
    }
    expect {$count == 28} "$count transistors, expected 28"
    foreach {name kind} {
        m1 nmos m22 nmos m12 pmos m26 pmos m27 pmos m28 pmos m29 nmos m30 nmos
        m31 pmos m32 nmos m33 nstack rs rppd rl rppd cs cmim cc cmim
    } {
        set found [::cosine::sizes::kind $name]
        expect {$found eq $kind} "$name is $found, expected $kind"
    }
    writer_rejects {COSINE SIZES} "*m4*" {::cosine::sizes::kind m4}
    writer_rejects {COSINE SIZES} "*m19*" {::cosine::sizes::kind m19}
}

case sizes.round_trip {
    variable hand_sizes
    set sizes [::cosine::sizes::read $hand_sizes]
    set text [::cosine::sizes::format $sizes {{Written for the round trip.} {}}]
    set again [::cosine::sizes::read [scratch_file round.sizes $text]]
    expect {$again eq $sizes} "read after format differs: $again"

    # the same entries as the hand-written file, column for column
    set entries [lsearch -all -inline -not -regexp [split [slurp $hand_sizes] \n] {^(#|$)}]
    set written [lsearch -all -inline -not -regexp [split $text \n] {^(#|$)}]
    expect {$entries eq $written} "format does not give back the entries of hand.sizes"
}

case sizes.text {
    variable hand_sizes
    set sizes [::cosine::sizes::read $hand_sizes]
    dict set sizes m1 w [expr {26 * 10e-6}]
    dict set sizes m1 ng 26
    dict set sizes m16 l 1.5e-6
    dict set sizes ib 0.00004
    set lines [split [::cosine::sizes::format $sizes {{First line.} {Second line.}}] \n]

    set expected [list \
        "# [string repeat = 78]" \
        "# otra.sizes           OTRA device sizes" \
        "# [string repeat = 78]" \
        "# First line." \
        "# Second line." \
        {} \
        "ib    40e-6" \
        "m1    {model sg13_lv_nmos  w 260e-6  l 2e-6    ng 26}"]
    expect {[lrange $lines 0 7] eq $expected} "head of the file: [join [lrange $lines 0 7] |]"
    foreach line {
        "m16   {model sg13_lv_pmos  w 60e-6   l 1.5e-6  ng 6}"
        "m27   {model sg13_lv_pmos  w 240e-6  l 0.5e-6  ng 24}"
        "m33   {model sg13_lv_nmos  w 10e-6   l 5e-6    ng 1  series 4}"
        "rs    {model rppd          w 1e-6    l 93e-6}"
        "rl    {model rppd          w 1e-6    l 78e-6}"
        "cs    {model cap_cmim      w 10e-6   l 10e-6}"
        "cc    {model cap_cmim      w 15e-6   l 15e-6}"
    } {
        expect {$line in $lines} "no line \"$line\""
    }
}

case sizes.off_grid {
    variable hand_sizes
    set sizes [::cosine::sizes::read $hand_sizes]
    dict set sizes m16 l 0.5005e-6
    writer_rejects {COSINE SIZES} "*m16*nanometres*" {::cosine::sizes::format $sizes}
    writer_rejects {COSINE SIZES} "*line*m16*nanometres*" {
        ::cosine::sizes::read [sizes_copy {^m16 .*$} \
            "m16   {model sg13_lv_pmos  w 60e-6   l 0.5005e-6 ng 6}"]
    }
}

case sizes.finger_grid {
    writer_rejects {COSINE SIZES} "*m8*4 fingers*" {
        ::cosine::sizes::read [sizes_copy {^m8 .*$} \
            "m8    {model sg13_lv_nmos  w 40.002e-6 l 5e-6 ng 4}"]
    }
}

case sizes.multiplier_key {
    writer_rejects {COSINE SIZES} "*m1*unknown key \"m\"*" {
        ::cosine::sizes::read [sizes_copy {^m1 .*$} \
            "m1    {model sg13_lv_nmos  w 230e-6  l 2e-6    ng 23 m 2}"]
    }
    writer_rejects {COSINE SIZES} "*m2*unknown key \"mult\"*" {
        ::cosine::sizes::read [sizes_copy {^m2 .*$} \
            "m2    {model sg13_lv_nmos  w 230e-6  l 2e-6    ng 23 mult 2}"]
    }
}

case sizes.bias_range {
    writer_rejects {COSINE SIZES} "*ib*outside*" {
        ::cosine::sizes::read [sizes_copy {^ib .*$} "ib    0.5e-6"]
    }
    writer_rejects {COSINE SIZES} "*ib*outside*" {
        ::cosine::sizes::read [sizes_copy {^ib .*$} "ib    2000e-6"]
    }
    writer_rejects {COSINE SIZES} "*ib*not a positive number*" {
        ::cosine::sizes::read [sizes_copy {^ib .*$} "ib    40u"]
    }
}

case sizes.twice {
    writer_rejects {COSINE SIZES} "*line*m9 was given on line*" {
        ::cosine::sizes::read [sizes_copy {^m9 .*$} \
            "m9    {model sg13_lv_nmos  w 40e-6   l 5e-6    ng 4}\nm9    {model sg13_lv_nmos  w 40e-6   l 5e-6    ng 4}"]
    }
}

# ------------------------------------------------------------------------------
# Hand design
# ------------------------------------------------------------------------------
# The writer must give back the hand-written schematic and testbenches from
# hand.sizes. Only comments differ: the header of each file names the writer,
# and the schematic drops the sizes and currents from its section comments.

case writer.hand_netlist {
    variable hand_sizes
    variable hand_folder
    set text [::cosine::writer::netlist [::cosine::sizes::read $hand_sizes] hand.sizes]
    same_deck otra.spice $text [file join $hand_folder otra.spice]
}

case writer.hand_benches {
    variable hand_sizes
    variable hand_folder
    variable hand_benches
    variable hand_conditions
    set benches [::cosine::writer::benches [::cosine::sizes::read $hand_sizes] $hand_conditions]
    expect {[lsort [dict keys $benches]] eq [lsort $hand_benches]} \
        "testbenches [dict keys $benches], expected $hand_benches"
    foreach name $hand_benches {
        same_deck $name.sp [dict get $benches $name] [file join $hand_folder $name.sp]
    }
}

# Nets of the fold and the NMOS cascode, and the devices that revision B moved
# from Z to F and X.
case writer.netlist_fold {
    variable hand_sizes
    set text [::cosine::writer::netlist [::cosine::sizes::read $hand_sizes]]
    set expected {
        m2  {F G INN VSS sg13_lv_nmos}
        m13 {F P VDD VDD sg13_lv_pmos}
        m18 {X IBIAS VSS VSS sg13_lv_nmos}
        m27 {Z VBC F VDD sg13_lv_pmos}
        m28 {F PB VDD VDD sg13_lv_pmos}
        m29 {X IBIAS VSS VSS sg13_lv_nmos}
        m30 {Z VNC X VSS sg13_lv_nmos}
        m31 {VNC PB VDD VDD sg13_lv_pmos}
        m32 {VNC VNC XR VSS sg13_lv_nmos}
        rl  {VDD R VSS rppd}
    }

    # the table is the schematic of the topology
    set schematic [dict create]
    foreach {title comment devices} $::cosine::topology::sections {
        dict for {name nets} $devices {
            dict set schematic $name $nets
        }
    }
    dict for {name row} $expected {
        set nets [lrange $row 0 end-1]
        expect {[dict exists $schematic $name]} "the topology places no $name"
        expect {[dict get $schematic $name] eq $nets} \
            "$name on [dict get $schematic $name] in the topology, expected $nets"
    }

    expect {[dict get $schematic m33] eq {XR VNC VSS VSS}} \
        "m33 on [dict get $schematic m33] in the topology, expected XR VNC VSS VSS"

    # M33 of hand.sizes: four transistors in series from VSS up to XR
    dict set expected m33_1 {XR_1 VNC VSS VSS sg13_lv_nmos}
    dict set expected m33_2 {XR_2 VNC XR_1 VSS sg13_lv_nmos}
    dict set expected m33_3 {XR_3 VNC XR_2 VSS sg13_lv_nmos}
    dict set expected m33_4 {XR VNC XR_3 VSS sg13_lv_nmos}
    dict for {name row} $expected {
        set lines [regexp -all -inline -line "^x$name\\s.*\$" $text]
        expect {[llength $lines] == 1} "x$name placed [llength $lines] times"
        set tokens [regexp -all -inline {\S+} [lindex $lines 0]]
        expect {[lrange $tokens 1 [llength $row]] eq $row} \
            "x$name on [lrange $tokens 1 [llength $row]], expected $row"
    }
    expect {![regexp -line {^xm19\s} $text]} "xm19 is placed"
}

case writer.headers {
    variable hand_sizes
    variable hand_conditions
    set sizes [::cosine::sizes::read $hand_sizes]
    set files [dict create otra.spice [::cosine::writer::netlist $sizes]]
    dict for {name text} [::cosine::writer::benches $sizes $hand_conditions] {
        dict set files $name.sp $text
    }
    dict for {name text} $files {
        lassign [split $text \n] title rule banner closing written
        expect {[string match "\\* otra*" $title]} "$name: title line \"$title\""
        expect {$rule eq "* [string repeat = 78]" && $closing eq $rule} "$name: no ruled banner"
        expect {[string match "\\* $name *" $banner]} "$name: banner \"$banner\""
        expect {[string match "*cosine-gain netlist*otra.sizes*" $written]} \
            "$name: no writer line: $written"
    }
}

case writer.op_probes {
    variable hand_sizes
    variable hand_conditions
    set sizes [::cosine::sizes::read $hand_sizes]
    set op [dict get [::cosine::writer::benches $sizes $hand_conditions] op]
    regexp -line {^wrdata op.dat (.*)$} $op -> columns
    foreach name [::cosine::sizes::devices] {
        if {![dict exists $sizes $name ng]} {
            continue
        }
        # The kit names the PSP instance Nsg13_lv_nmos or Nsg13_lv_pmos.
        set model n[dict get $sizes $name model]
        # a stack is read at its lowest transistor
        set instance [expr {$name eq "m33" ? "xm33_1" : "x$name"}]
        set probes [list id_$name "@n.xdut.$instance.$model\[ids\]" \
                         gm_$name "@n.xdut.$instance.$model\[gm\]"]
        if {$name ne "m33"} {
            foreach level {low mid high} {
                lappend probes sat_${level}_$name "@n.x$level.x$name.$model\[vsat\]"
            }
        }
        foreach {column probe} $probes {
            expect {[regexp -line "^let $column +=\
                    [string map {. \\. [ \\[ ] \\]} $probe]\$" $op]} \
                "no $column probe"
            expect {$column in $columns} "$column is not written"
        }
    }
}

case writer.op_linear {
    variable hand_sizes
    variable hand_conditions
    set sizes [::cosine::sizes::read $hand_sizes]
    set op [dict get [::cosine::writer::benches $sizes $hand_conditions] op]
    regexp -line {^wrdata op.dat (.*)$} $op -> columns
    expect {![regexp {xm33[._0-9]*nsg13_lv_nmos\[vsat\]} $op]} "m33 has a vsat probe"
    foreach level {low mid high} {
        expect {"sat_${level}_m33" ni $columns} "sat_${level}_m33 is written"
        expect {"sat_${level}_m32" in $columns} "sat_${level}_m32 is not written"
    }
    foreach column {id_m33 gm_m33} {
        expect {[regexp -line "^let $column +=" $op]} "no $column probe"
        expect {$column in $columns} "$column is not written"
    }
    expect {[regexp -line {^\* M33 runs below saturation} $op]} "no line naming M33 as linear"
}

case writer.op_nodes {
    variable hand_sizes
    variable hand_conditions
    set sizes [::cosine::sizes::read $hand_sizes]
    set op [dict get [::cosine::writer::benches $sizes $hand_conditions] op]
    regexp -line {^wrdata op.dat (.*)$} $op -> columns
    foreach {column net} {v_f f v_x x v_vnc vnc} {
        expect {[regexp -line "^let $column += v\\(xdut\\.$net\\)\$" $op]} "no $column probe"
    }
    expect {[regexp -line {^let vsd13 += v\(vdd\) - v\(xdut\.f\)$} $op]} "vsd13 is not taken from F"
    set nodes "v_g v_d1 v_f v_z v_x v_vnc v_xr v_p v_p2 v_vbc v_r v_pb vsd12 vsd13"
    expect {[string first " $nodes " " $columns "] >= 0} "inner nodes written as: $columns"
}

case writer.conditions {
    variable hand_sizes
    set sizes [::cosine::sizes::read $hand_sizes]
    dict set sizes ib 30e-6
    set benches [::cosine::writer::benches $sizes \
                     {rf 15e3 r1_gain1 15e3 r1_gain10 1.5e3 rload 5e3 cload 0.5e-12
                      swing 0.15 rf_top 32e3 r1_top 2e3}]
    set offset [dict get $benches offset]
    foreach line {
        ".param rf = 15k" "ib    0     ibias 30u" "rl    out   vref  5k" "cl    out   0     500f"
    } {
        expect {[string first $line $offset] >= 0} "offset.sp has no \"$line\""
    }
    set ac [dict get $benches ac]
    expect {[string first ".param r1b = 1.5k" $ac] >= 0} "ac.sp has no R1 at gain 10 of 1.5k"
    set op [dict get $benches op]
    foreach line {"let swing    = 0.15" "(v(outh) - v(vref) - 0.15) / 15000"} {
        expect {[string first $line $op] >= 0} "op.sp has no \"$line\""
    }
    set topgain [dict get $benches topgain]
    foreach line {".param rf = 32k" ".param r1 = 2k" "let ideal   = 32000 / 2000"} {
        expect {[string first $line $topgain] >= 0} "topgain.sp has no \"$line\""
    }
    writer_rejects {COSINE WRITER} "*no rload*" {
        ::cosine::writer::benches $sizes {rf 20e3 r1_gain1 20e3 r1_gain10 2e3 cload 1e-12}
    }
    writer_rejects {COSINE WRITER} "*rf*not positive*" {
        ::cosine::writer::benches $sizes {rf 0 r1_gain1 20e3 r1_gain10 2e3 rload 1e4 cload 1e-12}
    }
}

# A load of zero is a valid condition, and the parameter carries it too.
case writer.ac_cload {
    variable hand_sizes
    variable hand_conditions
    set sizes [::cosine::sizes::read $hand_sizes]
    set conditions $hand_conditions
    foreach {cload text} {1e-12 1p 0.5e-12 500f 0 0} {
        dict set conditions cload $cload
        set ac [dict get [::cosine::writer::benches $sizes $conditions] ac]
        expect {[regexp -line "^\\.param cload = $text\$" $ac]} "ac.sp has no .param cload = $text"
        foreach name {cl1 cl10} {
            expect {[regexp -line "^$name +(\\S+) +0 +(\\S+)\$" $ac -> node value]} "no $name"
            expect {$value eq "{cload}"} "$name carries $value, not {cload}"
        }
    }
}

# ------------------------------------------------------------------------------
# Finger width and multipliers
# ------------------------------------------------------------------------------

# hand.sizes holds fingers of exactly 10 um (m1, m14, m17 and others).
case writer.finger_at_limit {
    variable hand_sizes
    set sizes [::cosine::sizes::read $hand_sizes]
    dict set sizes m16 w 10e-6
    dict set sizes m16 ng 1
    set path [scratch_file otra.spice [::cosine::writer::netlist $sizes]]
    set result [tool fingers $path]
    expect {[dict get $result status] == 0} [string trim [dict get $result stderr]]
}

case writer.finger_over_limit {
    set path [sizes_copy {^m17 .*$} "m17   {model sg13_lv_nmos  w 10.05e-6 l 5e-6 ng 1}"]
    writer_rejects {COSINE WRITER} "*m17 10.05 um*" {
        ::cosine::writer::netlist [::cosine::sizes::read $path]
    }
    netlist_refused $path "*m17 10.05 um*"
}

case writer.multiplier_refused {
    variable hand_sizes
    variable hand_conditions
    set sizes [::cosine::sizes::read $hand_sizes]
    set out [folder]
    set benches [folder]
    write [file join $benches ac.sp] "old\n"
    set ac [dict get [::cosine::writer::benches $sizes $hand_conditions] ac]
    set ac [string map {"vdd 0 otra\nr1a" "vdd 0 otra m=2\nr1a"} $ac]
    set files [dict create [file join $out otra.spice] [::cosine::writer::netlist $sizes] \
                   [file join $benches ac.sp] $ac]
    writer_rejects {COSINE WRITER} "ac.sp: line *: x1 carries m=2*" {::cosine::writer::write $files}
    empty_folders $out
    expect {[slurp [file join $benches ac.sp]] eq "old\n"} "ac.sp was replaced"
    set left [glob -nocomplain -tails -directory $benches -types hidden *]
    expect {[llength [lsearch -all -inline -not -regexp $left {^\.\.?$}]] == 0} \
        "temporary files left: $left"

    # on the subcircuit of the netlist itself
    set netlist "* case\n.subckt cell a b\nr1 a b 1k\n.ends cell\n"
    set deck "* case\nx1 n1 n2 cell M=4\n.end\n"
    writer_rejects {COSINE WRITER} "*deck.sp: line 2: x1 carries M=4*" {
        ::cosine::writer::write [dict create [file join $out cell.spice] $netlist \
                                     [file join $out deck.sp] $deck]
    }
    empty_folders $out

    # on a leaf cell of the layout, defined in a committed netlist
    set deck "* case\nx1 d g s b unit_nmos m=2\n.end\n"
    writer_rejects {COSINE WRITER} "*deck.sp: line 2: x1 carries m=2 on the subcircuit unit_nmos*" {
        ::cosine::writer::write [dict create [file join $out deck.sp] $deck]
    }
    empty_folders $out

    # a kit device may carry one
    set deck "* case\nx1 d g s b sg13_lv_nmos w=2u l=1u m=2\n.end\n"
    ::cosine::writer::write [dict create [file join $out deck.sp] $deck]
    expect {[file exists [file join $out deck.sp]]} "deck.sp with m= on a kit device not written"
}

# The sizes reader and the netlist refuse a wide finger first, so the check
# of the written files is tried on a netlist of its own.
case writer.audit_fingers {
    set out [folder]
    set netlist "* case\nxa d g s b sg13_lv_nmos w=20u l=1u ng=2\nxb d g s b sg13_lv_pmos w=40u l=1u ng=3\n"
    writer_rejects {COSINE WRITER} "wide.spice: line 3: xb (sg13_lv_pmos) has a finger of 13.3333 um*" {
        ::cosine::writer::write [dict create [file join $out wide.spice] $netlist]
    }
    empty_folders $out
}

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

case writer.command_writes {
    variable hand_sizes
    variable hand_folder
    variable hand_benches
    set out [folder]
    set benches [file join [folder] new]
    set result [tool netlist otra --sizes $hand_sizes --out $out --benches $benches]
    expect {[dict get $result status] == 0} \
        "exit [dict get $result status]: [string trim [dict get $result stderr]]"
    set written [lsort [glob -nocomplain -tails -directory $benches *]]
    expect {$written eq [lsort [lmap name $hand_benches {set name $name.sp}]]} \
        "testbenches written: $written"
    expect {[glob -nocomplain -tails -directory $out *] eq "otra.spice"} "no otra.spice alone"
    same_deck otra.spice [slurp [file join $out otra.spice]] [file join $hand_folder otra.spice]
    foreach name $hand_benches {
        set text [slurp [file join $benches $name.sp]]
        expect {[string match "* otra $name bench:*" $text]} "$name.sp: title line"
        expect {[string match "*.end\n" $text]} "$name.sp: no .end"
    }
}

case writer.old_files_kept {
    set out [folder]
    set benches [folder]
    write [file join $out otra.spice] "old\n"
    write [file join $benches op.sp] "old\n"
    set path [sizes_copy {^m3 .*$} "m3    \{model sg13_lv_nmos  w 230e-6  l 2e-6"]
    refused 1 netlist otra --sizes $path --out $out --benches $benches
    expect {[slurp [file join $out otra.spice]] eq "old\n"} "otra.spice was replaced"
    expect {[slurp [file join $benches op.sp]] eq "old\n"} "op.sp was replaced"
    expect {[llength [glob -nocomplain -directory $benches *]] == 1} "files added to the benches"
}

case writer.garbled_sizes {
    netlist_refused [sizes_copy {^m3 .*$} "m3    \{model sg13_lv_nmos  w 230e-6  l 2e-6"] \
        "cosine-gain: edited.sizes: line 11 is not one entry*"
}

case writer.empty_sizes {
    netlist_refused [scratch_file empty.sizes {}] "cosine-gain: empty.sizes: file is empty"
    netlist_refused [scratch_file comments.sizes "# only a comment\n"] \
        "cosine-gain: comments.sizes: no entries*"
}

case writer.missing_sizes {
    netlist_refused [file join [folder] none.sizes] "cosine-gain: none.sizes: no such sizes file"
}

case writer.missing_device {
    netlist_refused [sizes_copy {^m22 .*$} {}] "cosine-gain: edited.sizes: no entry for m22"
}

case writer.revision_a_sizes {
    netlist_refused [sizes_copy {^rl .*$} {}] "cosine-gain: edited.sizes: no entry for rl"
    netlist_refused [sizes_copy {^m18 .*$} \
        "&\nm19   {model sg13_lv_pmos  w 110e-6  l 0.2e-6  ng 11}"] \
        "cosine-gain: edited.sizes: line 23: m19 is not a device of the OTRA"
}

case writer.unknown_device {
    netlist_refused [sizes_copy {^m23 .*$} "m5    {model sg13_lv_nmos  w 10e-6   l 5e-6    ng 1}"] \
        "cosine-gain: edited.sizes: line *: m5 is not a device of the OTRA"
}

case writer.unknown_key {
    netlist_refused [sizes_copy {^m1 .*$} \
        "m1    {model sg13_lv_nmos  w 230e-6  l 2e-6    ng 23 m 2}"] \
        "cosine-gain: edited.sizes: line 9: m1: unknown key \"m\"*"
}

case writer.missing_key {
    netlist_refused [sizes_copy {^m1 .*$} "m1    {model sg13_lv_nmos  w 230e-6  l 2e-6}"] \
        "cosine-gain: edited.sizes: line 9: m1: no ng"
}

case writer.wrong_model {
    netlist_refused [sizes_copy {^m12 .*$} \
        "m12   {model sg13_lv_nmos  w 390e-6  l 2e-6    ng 39}"] \
        "cosine-gain: edited.sizes: line *: m12: model sg13_lv_nmos, expected sg13_lv_pmos"
    netlist_refused [sizes_copy {^cs .*$} "cs    {model rppd  w 10e-6   l 10e-6}"] \
        "cosine-gain: edited.sizes: line *: cs: model rppd, expected cap_cmim"
}

case writer.negative_width {
    netlist_refused [sizes_copy {^m8 .*$} "m8    {model sg13_lv_nmos  w -40e-6  l 5e-6    ng 4}"] \
        "cosine-gain: edited.sizes: line *: m8: w \"-40e-6\" is not a positive number"
    netlist_refused [sizes_copy {^cc .*$} "cc    {model cap_cmim      w 0       l 15e-6}"] \
        "cosine-gain: edited.sizes: line *: cc: w \"0\" is not a positive number"
}

case writer.fractional_ng {
    netlist_refused [sizes_copy {^m9 .*$} "m9    {model sg13_lv_nmos  w 40e-6   l 5e-6    ng 2.5}"] \
        "cosine-gain: edited.sizes: line *: m9: ng \"2.5\" is not a whole number*"
    netlist_refused [sizes_copy {^m9 .*$} "m9    {model sg13_lv_nmos  w 40e-6   l 5e-6    ng 0}"] \
        "cosine-gain: edited.sizes: line *: m9: ng \"0\" is not a whole number*"
}

case writer.missing_spec {
    variable hand_sizes
    netlist_refused $hand_sizes "cosine-gain: none.tcl: no such spec file" \
        --spec [file join [folder] none.tcl]
}

case writer.usage {
    variable hand_sizes
    refused 2 netlist otra --size $hand_sizes
    refused 2 netlist otra --sizes
    refused 2 netlist
    refused 2 netlist vga
}

# ------------------------------------------------------------------------------
# M33 as transistors in series
# ------------------------------------------------------------------------------

# A stack of one is a single transistor from the source to the drain; a
# stack of two has one inner net.
case writer.stack_counts {
    set one [::cosine::writer::stack m33 {XR VNC VSS VSS} 1]
    expect {$one eq {xm33_1 {XR VNC VSS VSS}}} "stack of one: $one"
    set two [::cosine::writer::stack m33 {XR VNC VSS VSS} 2]
    expect {$two eq {xm33_1 {XR_1 VNC VSS VSS} xm33_2 {XR VNC XR_1 VSS}}} "stack of two: $two"
}

# series is a whole count on M33 only, and M33 must have it.
case sizes.series_key {
    foreach {value pattern} {0 "*m33*series \"0\" is not a whole number*"
                             x "*m33*series \"x\" is not a whole number*"
                             100 "*m33*series \"100\" is not a whole number*"
                             2.5 "*m33*series \"2.5\" is not a whole number*"} {
        writer_rejects {COSINE SIZES} $pattern [list ::cosine::sizes::read [sizes_copy {^m33 .*$} \
            "m33   {model sg13_lv_nmos  w 10e-6   l 5e-6    ng 1  series $value}"]]
    }
    writer_rejects {COSINE SIZES} "*m33*no series*" {
        ::cosine::sizes::read [sizes_copy {^m33 .*$} \
            "m33   {model sg13_lv_nmos  w 10e-6   l 5e-6    ng 1}"]
    }
    writer_rejects {COSINE SIZES} "*m32*unknown key \"series\"*" {
        ::cosine::sizes::read [sizes_copy {^m32 .*$} \
            "m32   {model sg13_lv_nmos  w 10e-6   l 1e-6    ng 1  series 2}"]
    }
}

# A derived bench body refuses a replacement that is missing or found twice.
case writer.derive_once {
    expect {[::cosine::writer::derive "a\nb\n" {"b\n" "c\n"}] eq "a\nc\n"} "replacement not made"
    writer_rejects {COSINE WRITER} {*found 0 times*} {::cosine::writer::derive "a\n" {"b\n" "c\n"}}
    writer_rejects {COSINE WRITER} {*found 2 times*} {::cosine::writer::derive "b\nb\n" {"b\n" "c\n"}}
}
