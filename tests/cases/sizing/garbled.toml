# ============================================================================
# garbled.toml  A sizing configuration that is not TOML
# ============================================================================
[study
seed = = 1
