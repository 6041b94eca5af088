# ==============================================================================
# tests/cases/size_tt27.limits.toml        locked TIA limits at tt 27 C only
# ==============================================================================
# The corner tt and the binding rows of signoff/tia.limits.toml, unchanged but
# for their temperatures, which are cut to 27 C so that a whole sizing run
# fits in a test.

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27
params  = {cpd_pad = 50e-15, cpd_j = 54e-15, rpd_s = 8.0, vpd = 1.8, cload = 50e-15, ipp_thd = 400e-6, f_thd = 100e6, f_mid = 1e6, f_noise = 1e9, f_noise0 = 1e4}

[[spec]]
name   = "zt_high"
figure = "ac.zt_dbohm"
min    = 60
unit   = "dBohm"
at     = {gain = [3], temp = [27]}

[[spec]]
name   = "bw"
figure = "ac.bw_ghz"
min    = 1.0
unit   = "GHz"
at     = {gain = [0, 1, 2, 3], temp = [27]}

[[spec]]
name   = "noise"
figure = "noise.in_rms_ua"
max    = 1.0
unit   = "uA rms"
at     = {gain = [3], temp = [27]}

[[spec]]
name   = "peaking"
figure = "ac.peaking_db"
max    = 1.0
unit   = "dB"
at     = {gain = [0, 1, 2, 3], temp = [27]}

[[spec]]
name   = "thd"
figure = "tran.thd_pct"
max    = 5.0
unit   = "%"
at     = {gain = [0], temp = [27]}

[[spec]]
name   = "idd"
figure = "op.idd_ma"
max    = 6.0
unit   = "mA"
at     = {gain = [0, 1, 2, 3], temp = [27]}
