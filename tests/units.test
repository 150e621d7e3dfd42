# ==============================================================================
# units.test           interpolation, crossing and single-bin DFT
# ==============================================================================

source [file join [file dirname $::cosine::test::here] lib measure.tcl]

# y = 1/f is a straight line in log-log, so 3 kHz reads exactly 1/3.
case unit.interpolate {
    near y [::cosine::measure::interpolate {1e3 1e4} {1.0 0.1} 3e3] [expr {1.0 / 3.0}] 1e-9
    near y [::cosine::measure::interpolate {1e3 1e4} {1.0 0.1} 1e3] 1.0 1e-12
    near y [::cosine::measure::interpolate {1e3 1e4} {1.0 0.1} 1e4] 0.1 1e-12
}

# falls from 1 at 10 to 0.01 at 100, so 0.1 is reached at sqrt(10) * 10
case unit.crossing {
    set x [::cosine::measure::crossing {1 10 100} {1.0 1.0 0.01} 0.1 1 1.0]
    near x $x [expr {10.0 * sqrt(10.0)}] 1e-9
}

# The search starts at the given point, so an earlier dip is passed over.
case unit.crossing_start {
    set xs {1 10 100 1000 10000}
    set ys {1.0 0.01 2.0 2.0 0.02}
    set x [::cosine::measure::crossing $xs $ys 0.2 100 2.0]
    near x $x [expr {1000.0 * sqrt(10.0)}] 1e-9
}

case unit.crossing_never {
    expect {[catch {::cosine::measure::crossing {1 10} {1.0 0.9} 0.5 1 1.0}]} \
        "a missing crossing returned a value"
}

# 0.3 V cosine plus 0.03 V third harmonic over 10 periods of 100 samples
case unit.amplitude {
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set j 0} {$j < 1000} {incr j} {
        set phase [expr {2.0 * $pi * $j / 100.0}]
        lappend samples [expr {0.5 + 0.3 * cos($phase) + 0.03 * sin(3.0 * $phase + 1.0)}]
    }
    near   a1 [::cosine::measure::amplitude $samples 10 1] 0.3 1e-9
    within a2 [::cosine::measure::amplitude $samples 10 2] 0.0 1e-12
    near   a3 [::cosine::measure::amplitude $samples 10 3] 0.03 1e-9
}
