# ==============================================================================
# sizer.test           OTRA sizer, its models and its spec
# ==============================================================================

source [file join $root lib sizer.tcl]

variable tables      [file join $root build tables]
variable spec_path   [file join $root spec otra.tcl]
variable limits_path [file join $root signoff otra.limits.toml]
variable baseline    {}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# The committed spec with some keys set again at its end.
proc spec_with {settings} {
    variable spec_path
    set text [slurp $spec_path]
    dict for {key value} $settings {
        append text "set $key [list $value]\n"
    }
    set path [file join [folder] otra.tcl]
    write $path $text
    return $path
}

# Sizes and predictions of a spec, in this process, so that the tables are
# read once for the whole file.
proc sized {{settings {}}} {
    variable tables
    variable limits_path
    variable spec_path
    set path [expr {[dict size $settings] == 0 ? $spec_path : [spec_with $settings]}]
    set spec [::cosine::spec::load $path]
    set limits [::cosine::limits::load $limits_path]
    set data [::cosine::sizer::tables $tables $limits $spec]
    return [::cosine::sizer::size $spec $limits $data]
}

proc baseline {} {
    variable baseline
    if {$baseline eq {}} {
        set baseline [sized]
    }
    return $baseline
}

# An error of the given code whose message matches the pattern.
proc fails_with {code pattern script} {
    if {![catch {uplevel 1 $script} message options]} {
        error "no error, expected \"$pattern\""
    }
    set got [dict get $options -errorcode]
    if {[lrange $got 0 [expr {[llength $code] - 1}]] ne $code} {
        error "error code $got, expected $code: $message"
    }
    if {![string match $pattern $message]} {
        error "message \"$message\" does not match \"$pattern\""
    }
    return $message
}

proc least_over {predictions figure} {
    set values {}
    dict for {corner prediction} $predictions {
        lappend values [dict get $prediction figures $figure]
    }
    return [tcl::mathfunc::min {*}$values]
}

proc empty_folder {path} {
    return [expr {[llength [glob -nocomplain -directory $path *]] == 0}]
}

# ------------------------------------------------------------------------------
# Committed design
# ------------------------------------------------------------------------------

# The command on the committed spec writes exactly the committed files.
case sizer.committed_rebuilt {
    variable root
    set out [folder]
    set result [tool size otra --out $out]
    expect {[dict get $result status] == 0} \
        "exit [dict get $result status]: [string trim [dict get $result stderr]]"
    foreach file {otra.sizes prediction.tsv} {
        expect {[slurp [file join $out $file]] eq [slurp [file join $root design otra $file]]} \
            "$file differs from the committed one"
    }
    expect {[string match "*Rm textbook*" [dict get $result stdout]]} \
        "the report has no textbook Rm column"
}

# A second sizing in this process gives the same text.
case sizer.repeatable {
    variable root
    lassign [baseline] sizes predictions
    set first [::cosine::sizes::format $sizes]
    lassign [sized] again
    expect {[::cosine::sizes::format $again] eq $first} "a second sizing gave other sizes"
    set committed [::cosine::sizes::read [file join $root design otra otra.sizes]]
    expect {[::cosine::sizes::format $committed] eq $first} \
        "the committed sizes differ from a sizing in this process"
}

# Every finger is at most 10 um and every binding figure keeps its margin.
case sizer.holds_margins {
    lassign [baseline] sizes predictions
    dict for {name entry} $sizes {
        if {[dict exists $entry ng]} {
            expect {[dict get $entry w] / [dict get $entry ng] <= 10e-6 * (1 + 1e-9)} \
                "$name has a finger over 10 um"
        }
    }
    above "least VDS - VDSsat" [least_over $predictions sat_min] 0.05
    above "least bw_gain10" [least_over $predictions bw_gain10] 12e6
}

# the floor at both ends of the swing on its own
case sizer.swing_headroom {
    lassign [baseline] sizes predictions
    above "least VDS - VDSsat at VREF - 0.2 V" [least_over $predictions sat_low] 0.05
    above "least VDS - VDSsat at VREF + 0.2 V" [least_over $predictions sat_high] 0.05
}

# The least margin is the least of the three output levels, and names the
# level that sets it.
case sizer.swing_levels {
    lassign [baseline] sizes predictions
    dict for {corner prediction} $predictions {
        set f [dict get $prediction figures]
        set least [expr {min([dict get $f sat_low], [dict get $f sat_mid], [dict get $f sat_high])}]
        near "sat_min at $corner" [dict get $f sat_min] $least 1e-9
        set level [dict get {-0.2 sat_low 0.0 sat_mid 0.2 sat_high} \
                       [format %.1f [dict get $f sat_swing]]]
        near "margin at the level named at $corner" [dict get $f $level] $least 1e-9
    }
}

# ------------------------------------------------------------------------------
# Spec changes
# ------------------------------------------------------------------------------

# A wider cascode margin gives a longer RS and a different feasible sizing,
# in which M16 keeps the new margin at every corner. At the greatest
# bandwidth margin of the spec, bw_gain10 of 30 MHz, Cc is too small to hold
# the loop, and the sizing stops on the peaking budget.
case sizer.margin_changed {
    lassign [baseline] sizes predictions
    lassign [sized {cascode_headroom 0.1}] wider wider_predictions
    expect {[dict get $wider rs l] > [dict get $sizes rs l]} \
        "RS of [dict get $wider rs l] m with cascode_headroom 0.1,\
         [dict get $sizes rs l] m with 0.08"
    dict for {corner prediction} $wider_predictions {
        above "M16 margin at $corner with cascode_headroom 0.1" \
            [dict get $prediction op devices m16 margin] 0.0999
    }
    fails_with {COSINE SIZER INFEASIBLE} "infeasible: peaking at *above peaking_budget 2.0 dB*" \
        {sized {bw_margin 3.0}}
}

# The 1.26 V corners put M1 to M3 at VSB = 0.63 V, inside the grid.
case sizer.high_supply_on_grid {
    lassign [baseline] sizes predictions
    foreach corner {ff_hot_high ss_cold_high} {
        set devices [dict get $predictions $corner op devices]
        within "VSB of M3 at $corner" [dict get $devices m3 vsb] 0.63 1e-6
        foreach name {m1 m2} {
            set vsb [dict get $devices $name vsb]
            expect {$vsb > 0.6 && $vsb <= 0.7} "VSB of $name at $corner is $vsb"
        }
    }
}

# ------------------------------------------------------------------------------
# Models against a hand calculation
# ------------------------------------------------------------------------------

proc synthetic {} {
    set zero {cgs 0 cdb 0 cgd 0 cgg 0 gm 0 gmb 0 gds 0 gds/ID 0 id 0}
    set devices [dict create]
    foreach name {m1 m2 m8 m9 m10 m11 m13 m14 m16 m17 m18 m20 m21 m22 m23 m26 m27 m28 m29
                  m30} {
        dict set devices $name $zero
    }
    dict set devices m2  [dict merge $zero {gm 1e-3 gmb 0.2e-3 gds 2e-6 gds/ID 0.05
                                            cgs 0.5e-12 cdb 0.1e-12 cgd 0.05e-12}]
    dict set devices m11 [dict merge $zero {gds 4e-6 cdb 50e-15 cgd 10e-15}]
    dict set devices m13 [dict merge $zero {gds 5e-6 gds/ID 0.1 cdb 0.2e-12 cgd 0.1e-12}]
    dict set devices m26 [dict merge $zero {gds 0.5e-6}]
    dict set devices m28 [dict merge $zero {gds 0.5e-6}]
    dict set devices m27 [dict merge $zero {gm 0.4e-3 gmb 0.1e-3 gds 4e-6 cgs 0.3e-12
                                            cdb 0.1e-12 cgd 0.05e-12}]
    dict set devices m18 [dict merge $zero {gds 0.5e-6}]
    dict set devices m29 [dict merge $zero {gds 0.5e-6}]
    dict set devices m30 [dict merge $zero {gm 0.3e-3 gmb 0.05e-3 gds 2e-6 cdb 50e-15
                                            cgd 20e-15}]
    dict set devices m14 [dict merge $zero {gm 2.4e-3 gds 10e-6 cgg 1.2e-12 cgd 0.3e-12
                                            cdb 0.3e-12}]
    dict set devices m22 [dict merge $zero {gds 4e-6}]
    dict set devices m1  [dict merge $zero {gm 1e-3}]
    dict set devices m8  [dict merge $zero {gm 0.5e-3 gds 0.01e-3 cgg 1e-12}]
    dict set devices m20 [dict merge $zero {gm 1e-3 gmb 0.1e-3 cgs 0.2e-12}]
    dict set devices m22 [dict merge [dict get $devices m22] {gm 1e-3 cgg 2e-12 cgd 50e-15}]
    return [dict create devices $devices ib 40e-6 rl 10e3]
}

# Rz from both cascoded outputs, A14 with the 10 kohm load and Cp from the
# Miller capacitance and C1, worked out by hand for the synthetic point
# with Cc = 2 pF.
case sizer.models_hand {
    set spec {rload 10e3 cload 1e-12 rf 20e3 r1_gain1 20e3 r1_gain10 2e3 rf_top 64e3 r1_top 1e3}
    set model [::cosine::sizer::small_signal [synthetic] 2e-12 $spec]

    # F: 1 / (5 + 0.5 + 0.5 + 2 uS) = 125 kohm under M27
    # up: ro27 (1 + (gm27 + gmb27) RF) + RF = 250k x 63.5 + 125k = 16.0 Mohm
    near "Rz from above" [dict get $model rz_up] 16.0e6 1e-6
    # down: ro30 (1 + (gm30 + gmb30) RX) + RX, RX = 1 Mohm: 500k x 351 + 1M
    near "Rz from below" [dict get $model rz_down] 176.5e6 1e-6
    # 16.0 || 176.5 Mohm
    near "Rz" [dict get $model rz] 14.67013e6 1e-5

    # A14 = 2.4e-3 / (10e-6 + 4e-6 + 100e-6) = 21.053
    near "A14" [dict get $model a14] 21.0526 1e-4

    # C1 = (1.2 - 0.3) + 0.1 + 0.05 + 0.05 + 0.02 = 1.12 pF
    # Cp = (2p + 0.3p) (1 + 1/21.053) + 1.12p / 21.053 = 2.46245 pF
    near "C1" [dict get $model c1] 1.12e-12 1e-6
    near "Cp by hand" [dict get $model cp_hand] 2.46245e-12 1e-4

    # Rm of the textbook, 1 / (2 x 0.075 x 40 uA) = 166.7 kohm
    near "Rm textbook" [dict get $model rm_textbook] 166667 1e-4

    # VBC: gm20 / (1 + (gm20 + gmb20) RL) = 1 mS / 12 = 83.33 uS, and
    # Cgs27 + Cgd27 + Cgs20 on it; IBIAS: gm8 + gds8 = 0.51 mS, and the
    # gates of M8 and M22, 3 pF
    near "VBC conductance" [dict get $model g_vbc] 83.3333e-6 1e-6
    near "VBC capacitance" [dict get $model c_vbc] 0.55e-12 1e-6
    near "IBIAS conductance" [dict get $model g_b] 0.51e-3 1e-6
    near "IBIAS capacitance" [dict get $model c_b] 3e-12 1e-6

    # The node solution agrees with the hand relations. Driven by a current
    # into INN, which holds only the 4 uS of M11, M2 is a cascode and F sees
    # only the 6 uS of M13, M26 and M28: up = 250k x (1 + 0.5m x 166.7k) +
    # 166.7k = 21.25 Mohm, and Rz = 21.25 || 176.5 Mohm = 18.966 Mohm. The
    # current reaches Z through M2 (1.2 mS against 4 uS at INN) and M27
    # (504 uS against 6 uS at F), so Ro is 0.9967 x 0.9882 of Rz A14.
    set figures [::cosine::sizer::responses $model $spec]
    near "Ro of the node model" [dict get $figures ro] [expr {18.966e6 * 21.0526 * 0.9967 * 0.9882}] \
        0.01
    # Cp of the node model holds the same capacitances
    near "Cp = 1/(Ro wo) of the node model" [dict get $figures cp] 2.46245e-12 0.05
    near "rin_inp" [dict get $figures rin_inp] 1000 0.01
}

# The Cc share of Cp is Cc (1 + 1/A14) over Cp: 2p x 1.0475 / 2.46245p at
# the synthetic point, 0.8508.
case sizer.cc_share_hand {
    set model [::cosine::sizer::small_signal [synthetic] 2e-12 {rload 10e3 cload 1e-12}]
    set share [expr {2e-12 * (1.0 + 1.0 / [dict get $model a14]) / [dict get $model cp_hand]}]
    near "Cc share" $share 0.8508 1e-3
}

# The offset sigma of a synthetic point: every current term at 1 um2 per
# device with avt 5 mV um and abeta 1 % um, gm 100 uS and ID 10 uA. A pair
# has sigma(dVt) = 5 mV and sigma(dbeta) = 1 %, a single device 1/sqrt(2) of
# that. Pairs M10-M11 and M12-M13 give (0.5 uA)^2 + (0.1 uA)^2 each, the six
# singles half of that, and M2 against M3 adds (5 mV / 20 kohm)^2:
# 2 x 0.26 + 6 x 0.13 + 0.0625 = 1.3625 (uA)^2, sigma 1.1673 uA.
case sizer.offset_sigma_hand {
    set devices [dict create]
    set sizes [dict create]
    foreach name {m2 m3 m10 m11 m12 m13 m17 m18 m29 m25 m26 m28} {
        dict set devices $name {gm 100e-6 id 10e-6}
        dict set sizes $name {w 1e-6 l 1e-6}
    }
    set pairs {nmos {avt 5e-9 abeta 1e-8} pmos {avt 5e-9 abeta 1e-8}}
    set sigma [::cosine::sizer::offset_sigma [dict create devices $devices] $sizes $pairs \
                   {rf 20e3}]
    near "offset sigma" $sigma 1.1673e-6 1e-4
}

# The operating point of the committed design against the op bench at tt.
# The op bench at tt and at ff_hot_high, where M13 sets the margin at
# VREF - 0.2 V.
proc op_measured {corner} {
    variable root
    set origin [pwd]
    cd $root
    set status [catch {exec env PDK=ihp-sg13g2 signoff sim signoff/otra.toml op \
                           --schematic --corner $corner 2>@1} output]
    cd $origin
    if {![regexp -line "^op $corner: " $output]} {
        error "signoff sim op printed no op line at $corner (status $status)"
    }

    # The op line is cut short, so every figure is read from the post log.
    set log [file join $root build signoff otra.sim.op spec op $corner post.log]
    set measured [dict create]
    foreach line [split [slurp $log] \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set measured $name $value
        }
    }
    return $measured
}

case sizer.op_against_ngspice {
    foreach corner {tt ff_hot_high} {
        set point [dict get [lindex [baseline] 1] $corner]
        set prediction [dict get $point figures]
        set measured [op_measured $corner]
        foreach {figure column} {sat_min sat_min sat_low sat_min_low sat_mid sat_min_mid
                                 sat_high sat_min_high} {
            within "$figure at $corner" [dict get $prediction $figure] \
                [dict get $measured $column] 0.005
        }
        within "systematic ioffset at $corner" [dict get $prediction offset_sys] \
            [dict get $measured ioffset_sys] 0.15e-6
        within "V(INN) - VREF at $corner" [dict get $prediction vos_sys] \
            [dict get $measured vinn_vref] 1e-3
    }
    set tt [dict get [lindex [baseline] 1] tt]
    near "idd" [dict get $tt figures idd] [dict get $tt op idd] 1e-9
}

# ------------------------------------------------------------------------------
# Infeasible budgets
# ------------------------------------------------------------------------------

case sizer.infeasible_headroom {
    fails_with {COSINE SIZER INFEASIBLE} "infeasible: headroom: *" {sized {headroom 0.12}}
}

case sizer.infeasible_offset {
    fails_with {COSINE SIZER INFEASIBLE} "infeasible: offset: *" {sized {offset_budget 0.5e-6}}
}

case sizer.infeasible_rin {
    set pattern "infeasible: Rin = 1/(gm1 + gmb1) is * ohm at *, above rin_budget 1100 ohm;\
                 IB = 20.0 uA is too low, about * uA is needed"
    fails_with {COSINE SIZER INFEASIBLE} $pattern {sized {rin_budget 1100 ib 20e-6}}
}

# Through the command: one line, exit 1 and nothing written.
case sizer.infeasible_no_output {
    set out [folder]
    set message [refused 1 size otra --spec [spec_with {rin_budget 1100 ib 20e-6}] --out $out]
    expect {[string match "cosine-gain: infeasible: Rin = *" $message]} $message
    expect {[empty_folder $out]} "files were left in the out folder"
}

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

case sizer.missing_table {
    set out [folder]
    set message [refused 1 size otra --tables [folder] --out $out]
    expect {[string match "cosine-gain: no table *(run make tables)" $message]} $message
    expect {[empty_folder $out]} "files were left in the out folder"
}

case sizer.nokit {
    variable limits_path
    set path [file join [folder] nokit.limits.toml]
    write $path [string map {{kit  = "ihp-sg13g2"} {kit  = "nokit"}} [slurp $limits_path]]
    set out [folder]
    set message [refused 1 size otra --limits $path --out $out]
    expect {[string match "*kit nokit has no device tables*" $message]} $message
    expect {[empty_folder $out]} "files were left in the out folder"
}

case sizer.missing_spec {
    set out [folder]
    set message [refused 1 size otra --spec [file join [folder] absent.tcl] --out $out]
    expect {[string match "cosine-gain: absent.tcl: no such file" $message]} $message
    expect {[empty_folder $out]} "files were left in the out folder"
}

case spec.empty {
    set path [file join [folder] otra.tcl]
    write $path "\n  \n"
    fails_with {COSINE SPEC} "otra.tcl: file is empty" {::cosine::spec::load $path}
}

case spec.garbled {
    set path [file join [folder] otra.tcl]
    write $path "set ib \{40e-6\n"
    fails_with {COSINE SPEC} "otra.tcl: *" {::cosine::spec::load $path}
}

case spec.unknown_key {
    fails_with {COSINE SPEC} "otra.tcl: unknown key wobble" {
        ::cosine::spec::load [spec_with {wobble 1}]
    }
}

case spec.missing_key {
    variable spec_path
    set path [file join [folder] otra.tcl]
    write $path [regsub -line {^set rload .*$} [slurp $spec_path] {}]
    fails_with {COSINE SPEC} "otra.tcl: no rload" {::cosine::spec::load $path}
}

case spec.out_of_range {
    fails_with {COSINE SPEC} "otra.tcl: headroom = 0.31 lies outside 0.0 to 0.3" {
        ::cosine::spec::load [spec_with {headroom 0.31}]
    }
    ::cosine::spec::load [spec_with {headroom 0.3}]
}

case spec.finger_over_limit {
    fails_with {COSINE SPEC} "otra.tcl: finger = 10.05e-6 lies outside *" {
        ::cosine::spec::load [spec_with {finger 10.05e-6}]
    }
}

case spec.not_a_number {
    fails_with {COSINE SPEC} "otra.tcl: rf holds \"20k\", not a number" {
        ::cosine::spec::load [spec_with {rf 20k}]
    }
}

# The post-processors take Rf = 20 kohm, so the spec may not move it.
case spec.bench_condition {
    fails_with {COSINE SPEC} "otra.tcl: rf = 22e3, but the bench condition of the limits is 20e3" {
        ::cosine::spec::load [spec_with {rf 22e3}]
    }
    fails_with {COSINE SPEC} "otra.tcl: cload = 0, but the bench condition *" {
        ::cosine::spec::load [spec_with {cload 0}]
    }
}

case spec.unknown_group {
    fails_with {COSINE SPEC} "otra.tcl: gmid names an unknown group tail *" {
        ::cosine::spec::load [spec_with {gmid {input 24 mirror 17 feed 14 cascode 27 shift 14 tail 9}}]
    }
}

case spec.partial_units {
    fails_with {COSINE SPEC} "otra.tcl: ib = 45e-6 is not a whole number of bias units*" {
        ::cosine::spec::load [spec_with {ib 45e-6}]
    }
}

case spec.fold_not_above_sink {
    fails_with {COSINE SPEC} "otra.tcl: input_range 10e-6 A makes a fold of 2 units, not above\
                              the sink's 2*" {
        ::cosine::spec::load [spec_with {
            units {feed 4 replica 2 sink 2 load 12 shift 0.5 vnc 1} input_range 10e-6}]
    }
}

case spec.replica_series {
    fails_with {COSINE SPEC} "otra.tcl: replica_series wants the least and the greatest count" {
        ::cosine::spec::load [spec_with {replica_series 2}]
    }
    fails_with {COSINE SPEC} "otra.tcl: replica_series runs from 8 down to 2" {
        ::cosine::spec::load [spec_with {replica_series {8 2}}]
    }
    fails_with {COSINE SPEC} "otra.tcl: replica_series holds \"2.5\", not a count from 1 to 20" {
        ::cosine::spec::load [spec_with {replica_series {2.5 8}}]
    }
    fails_with {COSINE SPEC} "otra.tcl: replica_series holds \"21\", not a count from 1 to 20" {
        ::cosine::spec::load [spec_with {replica_series {2 21}}]
    }
    ::cosine::spec::load [spec_with {replica_series {1 20}}]
}

case spec.replica_lengths {
    fails_with {COSINE SPEC} "otra.tcl: replica_lengths wants at least one channel length" {
        ::cosine::spec::load [spec_with {replica_lengths {}}]
    }
    fails_with {COSINE SPEC} "otra.tcl: replica_lengths = 5.01e-6 lies outside *" {
        ::cosine::spec::load [spec_with {replica_lengths {4e-6 5.01e-6}}]
    }
    fails_with {COSINE SPEC} "otra.tcl: replica_lengths holds \"4u\", not a number" {
        ::cosine::spec::load [spec_with {replica_lengths {4u}}]
    }
}

case spec.output_lengths {
    fails_with {COSINE SPEC} "otra.tcl: output_lengths wants at least one channel length" {
        ::cosine::spec::load [spec_with {output_lengths {}}]
    }
    fails_with {COSINE SPEC} "otra.tcl: output_lengths = 0.1e-6 lies outside *" {
        ::cosine::spec::load [spec_with {output_lengths {0.1e-6 0.5e-6}}]
    }
}

# The peaking and THD budgets stay under the rows they serve, and the
# largest load is at least the bench's.
case spec.budgets_past_limit {
    fails_with {COSINE SPEC} "otra.tcl: peaking_budget = 3.01 lies outside 0.0 to 3.0" {
        ::cosine::spec::load [spec_with {peaking_budget 3.01}]
    }
    fails_with {COSINE SPEC} "otra.tcl: thd_budget = -39.9 lies outside -80 to -40" {
        ::cosine::spec::load [spec_with {thd_budget -39.9}]
    }
    fails_with {COSINE SPEC} "otra.tcl: cload_most = 0.9e-12 lies outside *" {
        ::cosine::spec::load [spec_with {cload_most 0.9e-12}]
    }
    ::cosine::spec::load [spec_with {peaking_budget 3.0 thd_budget -40 cload_most 1e-12}]
}

# ------------------------------------------------------------------------------
# Checks and searches on made-up figures
# ------------------------------------------------------------------------------

# Figures of one corner that meet every check of the committed spec.
proc passing {} {
    return {
        sat_min 0.06 sat_device m30 sat_swing 0.2 bw_gain10 20e6 bw_ratio 1.5 ro 3e7
        idd 370e-6 offset_worst 1.5e-6 offset_sys 0.5e-6 offset_sigma 0.3e-6
        peaking_gain1 0.5 peaking_gain10 0.1 peaking_heavy_gain1 1.5 peaking_heavy_gain10 0.2
        thd_db -50 rin_dc 1100
    }
}

proc check_figures {changes} {
    variable spec_path
    variable limits_path
    set spec [::cosine::spec::load $spec_path]
    set limits [::cosine::limits::load $limits_path]
    set predictions [dict create tt [dict create figures [dict merge [passing] $changes]]]
    ::cosine::sizer::check $predictions $spec $limits
}

case sizer.check_passes {
    check_figures {}
    check_figures {peaking_heavy_gain1 2.0 thd_db -43 sat_min 0.05}
}

# Peaking just past the budget of 2.0 dB stops the sizing, whichever of the
# four figures holds it; at the budget it passes.
case sizer.check_peaking_past {
    foreach figure {peaking_gain1 peaking_gain10 peaking_heavy_gain1 peaking_heavy_gain10} {
        fails_with {COSINE SIZER INFEASIBLE} "infeasible: peaking at tt is *above peaking_budget*" \
            [list check_figures [list $figure 2.01]]
        check_figures [list $figure 2.0]
    }
}

# The larger of the light and heavy load figures is the one judged, in
# either order.
case sizer.check_peaking_orders {
    foreach {light heavy} {2.1 0.5 0.5 2.1} {
        fails_with {COSINE SIZER INFEASIBLE} "infeasible: peaking *" \
            [list check_figures [list peaking_gain1 $light peaking_heavy_gain1 $heavy]]
    }
}

case sizer.check_thd_past {
    fails_with {COSINE SIZER INFEASIBLE} "infeasible: THD is -42.9 dB at tt, above thd_budget -43*" \
        {check_figures {thd_db -42.9}}
}

case sizer.check_headroom_past {
    fails_with {COSINE SIZER INFEASIBLE} "infeasible: headroom: M30 keeps 49.9 mV *" \
        {check_figures {sat_min 0.0499}}
}

# A figure the prediction lacks is an error, never a pass.
case sizer.check_missing_figure {
    variable spec_path
    variable limits_path
    set spec [::cosine::spec::load $spec_path]
    set limits [::cosine::limits::load $limits_path]
    set figures [dict remove [passing] thd_db]
    if {![catch {::cosine::sizer::check [dict create tt [dict create figures $figures]] \
                     $spec $limits} message]} {
        error "a prediction without thd_db passed the checks"
    }
}

# best_step takes the step with the largest score, wherever it lies, and
# the lower of equal steps; steps without a point are passed over, and
# none at all is infeasible.
proc peak_at {top step} {
    if {$step == 17} {
        ::cosine::sizer::infeasible "no point at 17"
    }
    return [list [expr {-abs($step - $top) * 1e-3}] tt m30]
}

case sizer.best_step_orders {
    foreach top {12 23 58} {
        set trial [list [namespace current]::peak_at $top]
        lassign [::cosine::sizer::best_step $trial 10 60 5 "a made-up step"] best margin
        expect {$best == $top} "best step $best, expected $top"
        expect {$margin == 0.0} "margin $margin at the best step, expected 0"
    }
    set plateau [list apply {{step} {list [expr {min(0.0, -abs($step - 30) * 1e-3 + 0.005)}]}}]
    lassign [::cosine::sizer::best_step $plateau 10 60 5 "a made-up step"] best
    expect {$best == 25} "best step of the plateau 25 to 35 is $best"
}

case sizer.best_step_none {
    fails_with {COSINE SIZER INFEASIBLE} "infeasible: no made-up step gives an operating point*" {
        ::cosine::sizer::best_step [list apply {{step} {
            ::cosine::sizer::infeasible "no point"}}] 10 60 5 "made-up step"
    }
}

# feed_steps takes the steps of M26 and M28 with the least worst offset.
# 2.2 uA at both corners, with 0.55 uA a finger of M26 and 1.1 uA of M28,
# is met by two more fingers of M28 (two of M26 and one of M28 also meet it,
# with a larger move). Offsets of 1.5 and -0.5 uA want 0.5 uA less, and one
# finger of M26 (0.55 uA) leaves 1.05 uA at worst, in either order of the
# corners.
case sizer.feed_steps_least_worst {
    lassign [::cosine::topology::feed_steps {{2.2e-6 0.55e-6 1.1e-6} {2.2e-6 0.55e-6 1.1e-6}} 9 9] \
        d26 d28 worst
    expect {$d26 == 0 && $d28 == 2} "steps $d26 and $d28, expected 0 and 2"
    near "worst after the steps" [expr {$worst + 1e-9}] 1e-9 1e-3

    foreach order {{{1.5e-6 0.55e-6 1.1e-6} {-0.5e-6 0.55e-6 1.1e-6}}
                   {{-0.5e-6 0.55e-6 1.1e-6} {1.5e-6 0.55e-6 1.1e-6}}} {
        lassign [::cosine::topology::feed_steps $order 9 9] d26 d28 worst
        expect {$d26 == 1 && $d28 == 0} "steps $d26 and $d28 for $order, expected 1 and 0"
        near "worst for $order" $worst 1.05e-6 1e-6
    }
}

# No step leaves a device without a finger, and a zero offset moves nothing.
case sizer.feed_steps_bounds {
    lassign [::cosine::topology::feed_steps {{-5e-6 0.55e-6 1.1e-6}} 1 2] d26 d28
    expect {$d26 == 0 && $d28 == -1} "steps $d26 and $d28 from one and two fingers"
    lassign [::cosine::topology::feed_steps {{0.0 0.55e-6 1.1e-6} {0.0 0.5e-6 1e-6}} 9 9] d26 d28
    expect {$d26 == 0 && $d28 == 0} "steps $d26 and $d28 for no offset"
}

# vos_step takes the M15 step with the least worst |V(INN) - VREF|: -5
# fingers at 4.5 mV against 5.0 mV at -4 and 9.9 mV at the copy, in either
# order of the steps tried.
case sizer.vos_step_least_worst {
    foreach tried {{{0 9.9e-3} {-4 5.0e-3} {-5 4.5e-3} {1 11.0e-3}}
                   {{1 11.0e-3} {-5 4.5e-3} {-4 5.0e-3} {0 9.9e-3}}} {
        lassign [::cosine::topology::vos_step $tried] step worst
        expect {$step == -5} "step $step for $tried, expected -5"
        near "worst for $tried" $worst 4.5e-3 1e-9
    }
}

# Worsts within 1 uV are equal and the smaller move is kept; 2 uV apart they
# are not.
case sizer.vos_step_ties {
    lassign [::cosine::topology::vos_step {{-3 4.0000e-3} {-2 4.0009e-3}}] step
    expect {$step == -2} "step $step for worsts 0.9 uV apart, expected -2"
    lassign [::cosine::topology::vos_step {{-3 4.000e-3} {-2 4.002e-3}}] step
    expect {$step == -3} "step $step for worsts 2 uV apart, expected -3"
}

case sizer.vos_step_none {
    fails_with {COSINE SIZER} "no count of M15 was tried" {
        ::cosine::topology::vos_step {}
    }
}
