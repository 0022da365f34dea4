# ==========================================================================
# limits.toml
# Corners and rows of the datasheet table tests
# ==========================================================================

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27

[[corner]]
name    = "slow_cold"
process = "ss"
vdd     = 3.0
temp    = -40

[[corner]]
name    = "fast_hot"
process = "ff"
vdd     = 3.6
temp    = 85

[[spec]]
name   = "gain"
figure = "lo5g.gain_db"
min    = 12
unit   = "dB"
about  = "conversion gain"

[[spec]]
name   = "loss"
figure = "lo8g.gain_loss_db"
max    = 1
unit   = "dB"
about  = "gain loss under a blocker"

[[spec]]
name      = "offset"
figure    = "model_mc.offset_i_mv"
min       = -6
max       = 6
samples   = 3
statistic = "3sigma"
unit      = "mV"
about     = "offset after calibration"

[[spec]]
name    = "residual"
figure  = "cal.residual_mv"
max     = 6
samples = 2
corners = ["tt", "slow_cold", "fast_hot"]
unit    = "mV"
about   = "residual offset"

[[spec]]
name    = "power"
figure  = "lo10g.power_mw"
max     = 260
unit    = "mW"
corners = ["tt"]
reason  = "typical only"
about   = "power"

[[spec]]
name    = "failures"
figure  = "logic.failures"
max     = 0
corners = ["tt"]
reason  = "RTL"
about   = "logic bench failures"

[[spec]]
name    = "nf"
figure  = "noise.nf_dsb_db"
max     = 10
stretch = true
unit    = "dB"
about   = "noise figure estimate"

[[spec]]
name    = "model_gain"
figure  = "model.gain_error_db"
max     = 1
unit    = "dB"
about   = "model against transistors"

[[spec]]
name      = "untrimmed"
figure    = "model_mc.untrimmed_i_mv"
samples   = 3
statistic = "3sigma"
stretch   = true
unit      = "mV"
about     = "offset before calibration"
