# ==============================================================================
# limits_nokit.toml    limits naming a kit that is not installed
# ==============================================================================

kind = "analog"
kit  = "nokit"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.20
temp    = 27
