# ============================================================================
# datasheet.toml          small configuration for the datasheet reader tests
# ============================================================================
include = "tests/cases/datasheet.limits.toml"

[[spec]]
name   = "wake_amplitude"
figure = "wake.final_amp_v"
min    = 0.5
unit   = "V"
about  = "transistors: flat differential amplitude after release"

[[spec]]
name    = "wake_up_mismatch"
figure  = "wake.t90_ns"
max     = 400
unit    = "ns"
about   = "transistors, 20 fixed-seed mismatch samples: time from release to 90% amplitude"
