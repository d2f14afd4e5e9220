# ============================================================================
# no_idd.limits.toml  Limits with every band row and no IDD row
# ============================================================================
[[spec]]
name = "gain_b18"
min  = 16.0

[[spec]]
name = "gain_b21"
min  = 16.0

[[spec]]
name = "gain_b24"
min  = 16.0

[[spec]]
name = "s11_b18"
max  = -10.0

[[spec]]
name = "s11_b21"
max  = -10.0

[[spec]]
name = "s11_b24"
max  = -10.0

[[spec]]
name = "nf_b18"
max  = 3.0

[[spec]]
name = "nf_b21"
max  = 3.0

[[spec]]
name = "nf_b24"
max  = 3.0

[[spec]]
name = "nf_goal_b18"
max  = 2.0

[[spec]]
name = "nf_goal_b21"
max  = 2.0

[[spec]]
name = "nf_goal_b24"
max  = 2.0
