# ==============================================================================
# runner.test          pass, fail and pending-miss handling of the runner
# ==============================================================================

# Runs this runner on a suite in a scratch folder and returns its exit
# status and output lines.
proc ::cosine::test::runner {suite args} {
    variable here

    set out [file join $suite runner.out]
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $here all.tcl] \
                    --tests $suite {*}$args > $out 2>@1} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "runner did not run: $message"
        }
        set status [lindex $code 2]
    }
    return [list $status [split [string trimright [slurp $out] \n] \n]]
}

proc ::cosine::test::sample_suite {} {
    set suite [folder]
    write [file join $suite sample.test] [join {
        "case sample.good {expect {1 + 1 == 2} {arithmetic}}"
        "case sample.bad {error {deliberate failure}}"
        ""} \n]
    return $suite
}

# ------------------------------------------------------------------------------
# Misses
# ------------------------------------------------------------------------------

case runner.listed_miss {
    set suite [sample_suite]
    set pending [file join $suite pending]
    write $pending "tests:miss:sample.bad  known and waiting\n"
    lassign [runner $suite --pending $pending] status lines
    expect {$status == 0} "exit $status with only a listed miss"
    expect {"PASS sample.good" in $lines} "no PASS line: $lines"
    expect {[lsearch -glob $lines "MISS sample.bad: deliberate failure*"] >= 0} \
        "no MISS line: $lines"
    expect {[lindex $lines end] eq "1 passed, 1 failed"} "last line: [lindex $lines end]"
}

case runner.unlisted_failure {
    set suite [sample_suite]
    lassign [runner $suite --pending [file join $suite absent]] status lines
    expect {$status != 0} "exit 0 with a failure and no pending file"
    expect {"FAIL sample.bad: deliberate failure" in $lines} "no FAIL line: $lines"
    expect {[lindex $lines end] eq "1 passed, 1 failed"} "last line: [lindex $lines end]"
}

# A listed case that passes is an ordinary pass, and other rows are ignored.
case runner.listed_pass {
    set suite [sample_suite]
    set pending [file join $suite pending]
    write $pending [join {
        "# pending work"
        "drc:miss:sample.bad  another tool"
        "tests:miss:sample.good  fixed since"
        ""} \n]
    lassign [runner $suite --pending $pending] status lines
    expect {$status != 0} "exit 0 although sample.bad is not listed"
    expect {"PASS sample.good" in $lines} "no PASS line: $lines"
    expect {"FAIL sample.bad: deliberate failure" in $lines} "no FAIL line: $lines"
}

# ------------------------------------------------------------------------------
# Broken suites
# ------------------------------------------------------------------------------

case runner.broken_file {
    set suite [folder]
    write [file join $suite broken.test] "case broken.one \{\n"
    lassign [runner $suite --pending [file join $suite absent]] status lines
    expect {$status != 0} "exit 0 with a file that does not load"
    expect {[lsearch -glob $lines "FAIL broken.test: *"] >= 0} "no FAIL line: $lines"
    expect {[lindex $lines end] eq "0 passed, 1 failed"} "last line: [lindex $lines end]"
}

case runner.empty_suite {
    set suite [folder]
    lassign [runner $suite --pending [file join $suite absent]] status lines
    expect {$status != 0} "exit 0 with no tests at all"
    expect {[lindex $lines end] eq "0 passed, 1 failed"} "last line: [lindex $lines end]"
}
