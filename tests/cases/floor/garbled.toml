# ============================================================================
# garbled.toml  A sizing file that is not TOML
# ============================================================================
[mcg
w  = 320.0
l  = 0.13
ng = 32
