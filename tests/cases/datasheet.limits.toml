# ============================================================================
# datasheet.limits.toml   small limits file for the datasheet reader tests
# ============================================================================
kind = "models"
kit  = "ihp-sg13g2"

[[spec]]
name   = "function"
figure = "func.div_ratio"
min    = 0.4975
max    = 0.5025
about  = "transistors: divider output over tank frequency"

[[spec]]
name   = "wake_up"
figure = "wake.t90_ns"
max    = 400
unit   = "ns"
about  = "transistors: time from power-down release to 90% of the final differential amplitude"

[[spec]]
name    = "startup_margin"
figure  = "startup.gm_ratio"
min     = 2.0
about   = "extracted core: negative conductance over tank loss"

[[spec]]
name    = "fom"
figure  = "model.fom_dbc"
min     = 188
unit    = "dBc/Hz"
stretch = true
about   = "model estimate: figure of merit"
