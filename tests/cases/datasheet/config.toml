# ----------------------------------------------------------------------------
# config.toml   rows and corners of the datasheet reader tests
# ----------------------------------------------------------------------------

include = "limits.toml"

[[spec]]
name   = "overload_recovery"
figure = "overload.recovery_clocks"
unit   = "clocks"
max    = 64
