# ------------------------------------------------------------------------
# datasheet_spec.toml  corners and rows for test_datasheet.py
# ------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.08
temp    = 85

[[spec]]
name   = "gain"
figure = "ac.gain_db"
min    = 10
unit   = "dB"

[[spec]]
name   = "nf"
figure = "ac.nf_db"
max    = 4.5
unit   = "dB"

[[spec]]
name   = "k"
figure = "sp.k_min"
min    = 1

[[spec]]
name    = "iip3"
figure  = "iip3.iip3_dbm"
min     = -15
unit    = "dBm"
corners = ["tt"]

[[spec]]
name    = "interstage"
figure  = "interstage.fint_ghz"
min     = 2.45
max     = 2.8
unit    = "GHz"
corners = ["tt"]

[[spec]]
name      = "gain_lv"
figure    = "ac.gain_db"
min       = 9
unit      = "dB"
corners   = ["ss_hot"]
samples   = 30
statistic = "3sigma"

[[spec]]
name      = "idd_spread"
figure    = "ac.idd_ma"
max       = 0.05
corners   = ["tt"]
samples   = 30
statistic = "sigma/mean"

[[spec]]
name    = "nf_stretch"
figure  = "ac.nf_db"
max     = 3.5
unit    = "dB"
corners = ["tt"]
stretch = true

[[spec]]
name   = "model_nf"
figure = "model.nf_error_db"
max    = 0.5
unit   = "dB"

[[spec]]
name   = "nf_low"
figure = "ac.nf_low_db"
max    = 12
unit   = "dB"

[[spec]]
name    = "iip3_low"
figure  = "iip3.iip3_low_dbm"
min     = -15
unit    = "dBm"
corners = ["tt"]

[[spec]]
name   = "model_nf_low"
figure = "model.nf_error_low_db"
max    = 0.5
unit   = "dB"
