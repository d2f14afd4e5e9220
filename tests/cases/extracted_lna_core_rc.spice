* extraction stand-in with wire resistance
* ============================================================================
* extracted_lna_core_rc.spice  Stand-in for the rc extraction of lna_core
* ============================================================================
.subckt lna_core in out tank tune1 tune2 lg vdd vss
X5 tank__label2xt9 gate src__a_26246_20578t5 vss__label7xt1 sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p
+ ps=10.38u w=10u l=0.13u pre_layout=0 rfmode=1
X23 src__a_26246_20578t6 gate tank__label2xt3 vss sg13_lv_nmos w=10u l=0.13u pre_layout=0 rfmode=1
X44 in__label0xt0 src cap_cmim l=50u w=50u
Rw0 in in__label0xt1 0.0087674
Rw1 in__label0xt0 in__label0xt1 0.0192546
Rw7 tank tank__label2xt9 0.0412
Rw8 tank tank__label2xt3 0.0398
Rw9 src src__a_26246_20578t5 0.112
Rw10 src src__a_26246_20578t6 0.108
Rw11 vss vss__label7xt1 0.021
C0 tank vss 12.5f
C1 tank__label2xt9 vss 1.1f
.ends lna_core
