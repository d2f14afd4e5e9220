# ============================================================================
# area_large.toml  Sizing for the area test, a wide and long mcg and large banks
# ============================================================================

[mcg]                     # common-gate input device, sg13_lv_nmos
w  = 480.0
l  = 0.35
ng = 48

[cin]                     # input DC block
w     = 68.0
l     = 68.0
count = 2

[rb]                      # source bias, rppd
w = 10.0
l = 6.2

[rg]                      # gate bias to vdd, rhigh
w = 0.5
l = 8.0

[cf1]                     # feedback, tank to gate
w     = 25.0
l     = 25.0
count = 1

[cf2]                     # feedback, gate to vss
w     = 69.0
l     = 69.0
count = 2

[ct0]                     # fixed tank capacitor
w     = 4.75
l     = 4.75
count = 1

[ct1]                     # tank, switched by tune1
w     = 13.28
l     = 13.28
count = 1

[mt1]
w  = 72.0
l  = 0.13
ng = 8

[rt1]
w = 0.5
l = 20.0

[ct2]                     # tank, switched by tune2
w     = 16.28
l     = 16.28
count = 1

[mt2]
w  = 40.0
l  = 0.13
ng = 8

[rt2]
w = 0.5
l = 20.0

[c1]                      # gain step, series
w     = 8.7
l     = 8.7
count = 1

[mhg]                     # bypasses c1 in high gain
w  = 120.0
l  = 0.13
ng = 16

[rout]
w = 0.5
l = 20.0

[c2]                      # gain step, shunt
w     = 21.5
l     = 21.5
count = 1

[mlg]
w  = 20.0
l  = 0.13
ng = 4

[rlg]
w = 0.5
l = 20.0

[l1]                      # tank spiral, inductor2 on TopMetal2
w  = 5.0
s  = 2.1
d  = 110.0
nr = 5

[cdec]                    # decoupling, sg13_lv_nmos, gate on vdd, under cf2, about 65 pF
w  = 1300.0
l  = 4.0
ng = 52

[paths]                   # ohm, biarx paths on the layout of this sizing; CI holds the build to
                          # the larger of 25 % and 0.3 ohm of each
"gate"               = 0.712
"feedback"           = 2.801
"source"             = 0.430
"drain"              = 0.661
"tank bank ct0"      = 0.627
"tank bank ct1"      = 0.799
"tank bank ct2"      = 0.967
"tank bank c1"       = 1.025
"tank bank mhg"      = 2.295
"out"                = 1.404
"cf2 return"         = 0.227
"rb return"          = 1.107
"switch return mt1"  = 1.257
"switch return mt2"  = 1.270
"switch return mlg"  = 1.874
