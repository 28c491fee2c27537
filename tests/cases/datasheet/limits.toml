# ----------------------------------------------------------------------------
# limits.toml   included limits of the datasheet reader tests
# ----------------------------------------------------------------------------

[[corner]]
name    = "tt_1v80_27"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ss_1v62_m20"
process = "ss"
vdd     = 1.62
temp    = -20
res     = "low"
cap     = "low"

[[corner]]
name    = "ff_1v98_85"
process = "ff"
vdd     = 1.98
temp    = 85
res     = "high"
cap     = "high"

[[spec]]
name   = "function"
figure = "dc3.density_error"
max    = 0.1

[[spec]]
name   = "fvf_phase_margin"
figure = "fvf_loop.pm_deg"
unit   = "deg"
min    = 45

[[spec]]
name    = "power"
figure  = "power.supply_uw"
unit    = "uW"
max     = 12
corners = ["tt_1v80_27"]

[[spec]]
name    = "function_mismatch"
figure  = "dc3.density_error"
max     = 0.1
samples = 3
