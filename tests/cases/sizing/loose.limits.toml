# ============================================================================
# loose.limits.toml  Loosened limits for a feasible sizing case
# ============================================================================

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.20
temp    = 27

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.14
temp    = 85
res     = "wcs"
cap     = "wcs"

[[corner]]
name    = "ff_cold"
process = "ff"
vdd     = 1.26
temp    = -40
res     = "bcs"
cap     = "bcs"

[[spec]]
name = "gain_b18"
figure = "rf.gain_b18"
min = 5.0
unit = "dB"

[[spec]]
name = "nf_b18"
figure = "rf.nf_b18"
max = 10.0
unit = "dB"

[[spec]]
name = "s11_b18"
figure = "rf.s11_b18"
max = -5.0
unit = "dB"

[[spec]]
name = "nf_goal_b18"
figure = "rf.nf_goal_b18"
max = 10.0
unit = "dB"

[[spec]]
name = "gain_b21"
figure = "rf.gain_b21"
min = 5.0
unit = "dB"

[[spec]]
name = "nf_b21"
figure = "rf.nf_b21"
max = 10.0
unit = "dB"

[[spec]]
name = "s11_b21"
figure = "rf.s11_b21"
max = -5.0
unit = "dB"

[[spec]]
name = "nf_goal_b21"
figure = "rf.nf_goal_b21"
max = 10.0
unit = "dB"

[[spec]]
name = "gain_b24"
figure = "rf.gain_b24"
min = 5.0
unit = "dB"

[[spec]]
name = "nf_b24"
figure = "rf.nf_b24"
max = 10.0
unit = "dB"

[[spec]]
name = "s11_b24"
figure = "rf.s11_b24"
max = -5.0
unit = "dB"

[[spec]]
name = "nf_goal_b24"
figure = "rf.nf_goal_b24"
max = 10.0
unit = "dB"

[[spec]]
name = "idd"
figure = "rf.idd_ma"
max = 20.0
unit = "mA"

[[spec]]
name = "idd_range"
figure = "rf.idd_ma"
max = 20.0
unit = "mA"
at = {temp = [-40, 85], vdd = [1.14, 1.26]}

[[spec]]
name = "area"
figure = "lna_core.area_um2"
max = 100000
unit = "um2"
