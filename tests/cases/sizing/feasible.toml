# ============================================================================
# feasible.toml  Sizing configuration with loosened limits
# ============================================================================

[study]
seed    = 3
trials  = 4
startup = 4

[limits]
file = "tests/cases/sizing/loose.limits.toml"

[margin]
gain = 0.5
s11  = 1.0
nf   = 0.3
idd  = 0.3

[penalty]
gain   = 1.0
s11    = 1.0
nf     = 1.0
idd    = 1.0
area   = 1000.0
share  = 0.1
cdec   = 10.0
weight = 10000.0
failed = 100.0

[tank]
share = 0.0

[cdec]
least = 0.0

[faults]
"feedback_open.patch" = "feedback open"

# ----------------------------------------------------------------------------
# Variables, narrow ranges about the committed design
# ----------------------------------------------------------------------------
[variables.mcg_fingers]
low    = 28
high   = 34
step   = 1
finger = 10.0

[variables.mcg_l]
choices = [0.13]

[variables.rb_l]
low  = 6.0
high = 6.5
step = 0.1

[variables.cf1]
low  = 3.0
high = 5.0
step = 0.01

[variables.cf2]
low  = 60.0
high = 64.0
step = 0.05

[variables.cin]
low  = 45.0
high = 55.0
step = 0.05

[variables.c1]
low  = 8.0
high = 9.0
step = 0.05

[variables.c2]
low  = 20.0
high = 22.0
step = 0.05

[variables.l1_w]
low  = 5.0
high = 6.0
step = 0.5

[variables.l1_s]
low  = 2.1
high = 2.3
step = 0.1

[variables.l1_d]
low  = 105.0
high = 115.0
step = 1.0

[variables.l1_nr]
low  = 5
high = 5
step = 1

[variables.cdec_fingers]
low  = 20
high = 24
step = 1

[variables.mt1]
low  = 36.0
high = 44.0
step = 1.0

[variables.mt2]
low  = 36.0
high = 44.0
step = 1.0

[variables.mlg]
low  = 18.0
high = 22.0
step = 1.0

[variables.mhg]
low  = 60.0
high = 68.0
step = 2.0
