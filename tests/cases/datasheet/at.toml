# ==========================================================================
# at.toml
# Rows with conditions of their own, for the datasheet table tests
# ==========================================================================

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27
params  = { vddl = 1.2 }

[[corner]]
name    = "slow_cold"
process = "ss"
vdd     = 3.0
temp    = -40
params  = { vddl = 1.08 }

[[corner]]
name    = "fast_hot"
process = "ff"
vdd     = 3.6
temp    = 85
params  = { vddl = 1.32 }

[[spec]]
name   = "gain"
figure = "lo5g.gain_db"
min    = 12
unit   = "dB"
about  = "conversion gain"

[[spec]]
name   = "gain_hot"
figure = "lo10g.gain_db"
min    = 12
unit   = "dB"
at     = {temp = 85, vdd = 3.0, vddl = 1.08}
about  = "conversion gain, hot die at the lowest supplies"

[[spec]]
name   = "gain_two_temps"
figure = "lo5g.gain_db"
min    = 12
unit   = "dB"
at     = {vdd = 3.0, temp = [-40, 85]}
about  = "conversion gain at the lowest VCC"

[[spec]]
name    = "power_hot"
figure  = "lo10g.power_mw"
max     = 260
unit    = "mW"
corners = ["tt"]
reason  = "typical only"
at      = {temp = 85, cload = 5e-13}
about   = "power, hot die"
