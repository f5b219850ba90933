# ------------------------------------------------------------------------
# datasheet_merit.toml  test rows with the figure of merit at tt
# ------------------------------------------------------------------------

include = "tests/cases/datasheet_spec.toml"

[[spec]]
name    = "power_ac"
figure  = "ac.power_mw"
max     = 3.2
unit    = "mW"
corners = ["tt"]

[[spec]]
name    = "fom"
figure  = "ac.fom"
min     = 1
corners = ["tt"]
