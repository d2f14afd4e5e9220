* paths extraction case
* ============================================================================
* lna_core.spice  Extraction of lna_core with every RF path wired
* ============================================================================
.subckt lna_core in out tank tune1 tune2 lg vdd vss
X0 tank__t1 gate src__t1 vss__t1 sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p
+ ps=10.38u w=10u l=0.13u pre_layout=0 rfmode=1
X1 src__t2 gate tank__t2 vss__t1 sg13_lv_nmos w=10u l=0.13u pre_layout=0 rfmode=1
X2 in src__t0 cap_cmim l=50u w=50u
X3 src__t3 vss__t2 vss__t3 rppd l=5.4u w=10u b=0 postsim=1
X4 tank__t3 gate__t1 cap_cmim l=5u w=5u
X5 gate__t2 vss__t4 cap_cmim l=61.25u w=61.25u
X6 gate__t3 vss__t5 cap_cmim l=61.25u w=61.25u
X7 tank__t4 vss__t6 cap_cmim l=7.07u w=7.07u
X8 tank__t5 sw1 cap_cmim l=13.24u w=13.24u
X9 sw1 tune1 vss__t7 vss__t8 sg13_lv_nmos w=5u l=0.13u pre_layout=0
X10 vss__t9 tune1 sw1 vss__t8 sg13_lv_nmos w=5u l=0.13u pre_layout=0
X11 tank__t6 sw2 cap_cmim l=16.18u w=16.18u
X12 sw2 tune2 vss__t10 vss__t8 sg13_lv_nmos w=5u l=0.13u pre_layout=0
X13 vss__t11 tune2 sw2 vss__t8 sg13_lv_nmos w=5u l=0.13u pre_layout=0
X14 tank__t7 out__t1 cap_cmim l=8.7u w=8.7u
X15 out__t2 lg tank__t8 vdd sg13_lv_pmos w=4u l=0.13u pre_layout=0
X16 tank__t8 lg out__t2 vdd sg13_lv_pmos w=4u l=0.13u pre_layout=0
X17 swg lg vss__t12 vss__t8 sg13_lv_nmos w=5u l=0.13u pre_layout=0
X18 gate__t1 vdd vss__t13 rhigh l=8u w=0.5u b=0 postsim=1
Rw0 gate gate__t1 4.0
Rw1 gate gate__t2 0.5
Rw2 gate gate__t3 0.5
Rw3 gate__t2 gate__t3 1.0
Rw4 src__t0 src__n1 0.1
Rw5 src__n1 src__t1 0.3
Rw6 src__n1 src__t2 0.6
Rw7 src__n1 src__t3 2.0
Rw8 tank tank__t1 0.2
Rw9 tank tank__t2 0.3
Rw10 tank__t1 tank__t2 5.0
Rw11 tank tank__t3 3.0
Rw12 tank tank__t4 0.7
Rw13 tank tank__t5 0.8
Rw14 tank tank__t6 0.9
Rw15 tank tank__t7 1.1
Rw16 tank tank__t8 1.2
Rw17 out out__t1 0.4
Rw18 out out__t2 0.6
Rw19 vss vss__t1 0.05
Rw20 vss vss__t2 1.5
Rw21 vss vss__t3 0.1
Rw22 vss vss__t4 0.25
Rw23 vss vss__t5 0.25
Rw24 vss__t4 vss__t5 1.0
Rw25 vss vss__t6 0.3
Rw26 vss vss__t7 1.0
Rw27 vss vss__t9 1.0
Rw28 vss vss__t8 0.05
Rw29 vss vss__t10 1.2
Rw30 vss vss__t11 1.2
Rw31 vss vss__t12 2.5
Rw32 vss vss__t13 0.4
Rfloat0 net_1 0 1e15
C0 tank vss 12.5f
C1 gate__t2 vss 3.1f
.ends lna_core
