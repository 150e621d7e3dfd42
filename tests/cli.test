# ==============================================================================
# cli.test             command line usage and run folder
# ==============================================================================

# ------------------------------------------------------------------------------
# Usage errors
# ------------------------------------------------------------------------------

case cli.no_subcommand {
    set reason [refused 2]
    expect {[string match *subcommand* $reason]} "unexpected reason: $reason"
}

case cli.unknown_subcommand {
    refused 2 frobnicate dc
}

case cli.no_bench {
    refused 2 measure
}

case cli.unknown_bench {
    refused 2 measure noise --dir [folder]
}

case cli.unknown_option {
    refused 2 measure dc --dri [folder]
}

case cli.option_without_value {
    refused 2 measure dc --dir
}

case cli.option_foreign_to_bench {
    refused 2 measure dc --dir [folder] --f0 1e6
}

case cli.bad_option_values {
    set folder [folder]
    refused 2 measure thd --dir $folder --periods 0
    refused 2 measure thd --dir $folder --periods 2.5
    refused 2 measure offset --dir $folder --rf abc
    refused 2 measure offset --dir $folder --rf -20e3
}

case cli.no_run_folder {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    try {
        refused 2 measure offset
    } finally {
        array set ::env $saved
    }
}

case cli.usage_on_stderr {
    set result [tool]
    expect {[string match *usage:* [dict get $result stderr]]} "no usage text"
}

# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

# The run folder comes from SIGNOFF_DIR, and --dir takes precedence.
case cli.signoff_dir {
    set folder [simulate offset {rf 20k ioff 1u}]
    set saved [array get ::env SIGNOFF_DIR]
    try {
        set ::env(SIGNOFF_DIR) $folder
        set result [tool measure offset]
        expect {[dict get $result status] == 0} "exit [dict get $result status]"
        near ioffset [dict get $result figures ioffset] 1e-6 0.001

        set ::env(SIGNOFF_DIR) [folder]
        near ioffset [dict get [measure offset $folder] ioffset] 1e-6 0.001
    } finally {
        unset -nocomplain ::env(SIGNOFF_DIR)
        array set ::env $saved
    }
}

# The library is found next to the script, whatever the working folder.
case cli.any_working_folder {
    set folder [simulate offset {rf 20k ioff 1u}]
    set origin [pwd]
    cd $folder
    try {
        set result [tool measure offset --dir .]
    } finally {
        cd $origin
    }
    expect {[dict get $result status] == 0} "exit [dict get $result status]"
    near ioffset [dict get $result figures ioffset] 1e-6 0.001
}

# Figures are printed as name = value, one a line, nothing else.
case cli.output_format {
    set folder [simulate offset {rf 20k ioff 1u}]
    set result [tool measure offset --dir $folder]
    expect {[dict get $result stdout] eq "ioffset = 1e-06\nvos = 0\n"} \
        "stdout is \"[dict get $result stdout]\""
    expect {[dict get $result stderr] eq {}} "stderr is \"[dict get $result stderr]\""
}
