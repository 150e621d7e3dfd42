# ==============================================================================
# study.test           share of Cp that Cc sets
# ==============================================================================

source [file join $root lib study.tcl]

namespace eval ::cosine::test {
    # a schematic with one Cc, cut down to the lines that the copy touches
    variable study_schematic {.subckt otra inp inn out vref ibias vdd vss
xcc   out z cap_cmim w=16u l=16u
xm14  out z vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1
.ends otra
}
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# dc line of signoff sim for a corner and its Cp
proc ::cosine::test::study_line {corner cp} {
    return "dc $corner: rm_db=150.2, rm_fo=9794.2, cp=$cp, idd=0.00037101"
}

# Folder holding the stand-in signoff, with the dc output with Cc and without
# it (the copy otra_nocc.spice), each a list of corner and Cp.
proc ::cosine::test::study_signoff {with without {status_with 0} {status_without 0}} {
    variable cases
    set bin [folder]
    file copy [file join $cases fake_signoff.sh] [file join $bin signoff]
    file attributes [file join $bin signoff] -permissions 0755
    foreach {name pairs status} [list dc.out $with $status_with \
                                     dc.otra_nocc.spice.out $without $status_without] {
        set lines [lmap {corner cp} $pairs {study_line $corner $cp}]
        lappend lines "Not a sign-off. Schematic of otra; runs in build/signoff/otra.sim.dc/spec" {}
        write [file join $bin $name] [join $lines \n]
        write [file join $bin [file rootname $name].status] $status\n
    }
    return $bin
}

# a limits file with the corners tt and ff_hot_low only
proc ::cosine::test::study_limits {} {
    set path [file join [folder] limits.toml]
    write $path {kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.14
temp = 85
}
    return $path
}

# Runs share with the stand-in signoff, on a schematic of the given text,
# with the two-corner limits. Returns the tool result and the output paths.
proc ::cosine::test::study_run {bin {text {}}} {
    variable study_schematic
    if {$text eq {}} {
        set text $study_schematic
    }
    set work [folder]
    set schematic [file join $work otra.spice]
    write $schematic $text
    set without [file join $work otra_nocc.spice]
    set out [file join $work cc_share.tsv]
    set limits [study_limits]
    set result [compare_on_path $bin {
        tool share otra --schematic $schematic --without $without --limits $limits --out $out
    }]
    return [list $result $without $out]
}

# ------------------------------------------------------------------------------
# Arithmetic
# ------------------------------------------------------------------------------

# By hand: Cp of 500 fF with Cc and 60 fF without it leave 440 fF to Cc, a
# share of 440/500 = 0.88. A share taken as Cp without over Cp (0.12), or
# against the Cp without Cc (7.33), fails.
case study.share_hand {
    set rows [::cosine::study::shares {tt 500e-15} {tt 60e-15} tt]
    near share [lindex $rows 0 3] 0.88 1e-9
}

# The least share is found whichever corner comes first.
case study.least_both_orders {
    set with {tt 500e-15 ss_hot_low 465e-15}
    set without {tt 57e-15 ss_hot_low 60e-15}
    foreach corners {{tt ss_hot_low} {ss_hot_low tt}} {
        set found [::cosine::study::least [::cosine::study::shares $with $without $corners]]
        expect {[lindex $found 0] eq "ss_hot_low"} "least at [lindex $found 0] for $corners"
    }
}

# 79.9 % is below the 80 % target and 80.1 % is above it.
case study.target_edges {
    set below [::cosine::study::shares {tt 1000e-15} {tt 201e-15} tt]
    set above [::cosine::study::shares {tt 1000e-15} {tt 199e-15} tt]
    expect {[::cosine::study::verdict $below 0.8] eq "missed"} "79.9 % met the target"
    expect {[::cosine::study::verdict $above 0.8] eq "met"} "80.1 % missed the target"
}

case study.missing_corner {
    compare_error {::cosine::study::shares {tt 500e-15} {ff_hot_low 60e-15} tt} \
        "*without Cc has no Cp at tt*"
}

case study.garbled_cp {
    foreach value {abc -5e-14 0 nan 1.0} {
        compare_error [list ::cosine::study::shares {tt 500e-15} [list tt $value] tt] \
            "*not a capacitance*"
    }
}

# ------------------------------------------------------------------------------
# Copy without Cc
# ------------------------------------------------------------------------------

case study.without_cc {
    variable study_schematic
    set copy [::cosine::study::without_cc $study_schematic otra.spice]
    expect {[string first xcc $copy] < 0} "xcc left in the copy"
    expect {[string first xm14 $copy] >= 0} "xm14 lost from the copy"
}

case study.no_cc_refused {
    compare_error {::cosine::study::without_cc "xm14 out z vdd vdd sg13_lv_pmos\n" otra.spice} \
        "*0 xcc lines*"
}

case study.two_cc_refused {
    compare_error {::cosine::study::without_cc "xcc out z cap_cmim\nxcc out z cap_cmim\n" otra.spice} \
        "*2 xcc lines*"
}

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

# Both corners above the target: exit 0, a table naming the least corner,
# and the copy written without xcc. The run without Cc exits 1, as signoff
# sim does when a stability row is missed, and its figures are still read.
case study.command_met {
    set bin [study_signoff {tt 5.0012e-13 ff_hot_low 5.5091e-13} \
                 {tt 5.7081e-14 ff_hot_low 6.054e-14} 0 1]
    lassign [study_run $bin] result without out
    expect {[dict get $result status] == 0} \
        "exit [dict get $result status] ([string trim [dict get $result stderr]])"
    set stdout [dict get $result stdout]
    expect {[string match "*share: Cc sets 88.6 % of Cp at least, at tt*" $stdout]} \
        "summary: $stdout"
    expect {[file isfile $out]} "no cc_share.tsv"
    expect {[string first xcc [slurp $without]] < 0} "xcc left in the copy"
    set calls [slurp [file join $bin calls]]
    expect {[string first schematic=$without $calls] >= 0} "the copy was not simulated: $calls"
}

# ff_hot_low at 79.9 %: exit 1 naming the corner, the table still printed.
case study.command_missed {
    set bin [study_signoff {tt 5e-13 ff_hot_low 1e-12} {tt 5.7e-14 ff_hot_low 2.01e-13}]
    lassign [study_run $bin] result
    set stderr [string trim [dict get $result stderr]]
    expect {[dict get $result status] == 1} "exit [dict get $result status] ($stderr)"
    expect {[string match "cosine-gain: *cc_share_target at ff_hot_low*" $stderr]} \
        "reason: $stderr"
    expect {[string match "*79.9 %*" [dict get $result stdout]]} "table: [dict get $result stdout]"
}

# A corner missing from the run without Cc fails and leaves no table or copy.
case study.command_missing_corner {
    set bin [study_signoff {tt 5e-13 ff_hot_low 5.5e-13} {tt 5.7e-14}]
    lassign [study_run $bin] result without out
    expect {[dict get $result status] == 1} "exit [dict get $result status]"
    expect {[string match "*no \"dc ff_hot_low:\" line*" [dict get $result stderr]]} \
        "reason: [dict get $result stderr]"
    expect {![file exists $out] && ![file exists $without]} "output left behind"
}

# signoff sim exiting 2 (a configuration it cannot read) fails the study.
case study.command_signoff_error {
    set bin [study_signoff {tt 5e-13 ff_hot_low 5.5e-13} {tt 5.7e-14 ff_hot_low 6e-14} 2 0]
    lassign [study_run $bin] result without out
    expect {[dict get $result status] == 1} "exit [dict get $result status]"
    expect {[string match "*exited 2*" [dict get $result stderr]]} \
        "reason: [dict get $result stderr]"
    expect {![file exists $out] && ![file exists $without]} "output left behind"
}

case study.command_no_cc {
    set bin [study_signoff {tt 5e-13 ff_hot_low 5.5e-13} {tt 5.7e-14 ff_hot_low 6e-14}]
    lassign [study_run $bin ".subckt otra a b\nxm14 out z vdd vdd sg13_lv_pmos\n.ends\n"] \
        result without out
    expect {[dict get $result status] == 1} "exit [dict get $result status]"
    expect {[string match "*0 xcc lines*" [dict get $result stderr]]} \
        "reason: [dict get $result stderr]"
    expect {![file exists $out] && ![file exists $without]} "output left behind"
}

case study.command_garbled_limits {
    set path [file join [folder] limits.toml]
    write $path "kind = \"analog\"\n\[\[corner\]\nname = \n"
    set work [folder]
    refused 1 share otra --limits $path --out [file join $work cc_share.tsv] \
        --without [file join $work otra_nocc.spice]
}

case study.command_unknown_option {
    refused 2 share otra --corner tt
}
