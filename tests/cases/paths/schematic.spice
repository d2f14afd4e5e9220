* paths schematic case
* ============================================================================
* schematic.spice  Short schematic of lna_core for the path tests
* ============================================================================
.subckt lna_core in out tank tune1 tune2 lg vdd vss
xmcg_1 tank gate src vss sg13_lv_nmos w=10u l=0.13u ng=1 rfmode=1
xmcg_2 tank gate src vss sg13_lv_nmos w=10u l=0.13u ng=1 rfmode=1
xcin_1 in src cap_cmim w=50u l=50u
xcin_2 in src cap_cmim w=50u l=50u
xrb src vss vss rppd w=10u l=5.4u b=0
xrg gate vdd vss rhigh w=0.5u l=8u b=0
xcf1_1 tank gate cap_cmim w=5u l=5u
xcf2_1 gate vss cap_cmim w=61.25u l=61.25u
xcf2_2 gate vss cap_cmim w=61.25u l=61.25u
xct0_1 tank vss cap_cmim w=7.07u l=7.07u
xct1_1 tank sw1 cap_cmim w=13.24u l=13.24u
xmt1 sw1 tune1 vss vss sg13_lv_nmos w=10u l=0.13u ng=2
xrt1 sw1 vdd vss rhigh w=0.5u l=20u b=0
xct2_1 tank sw2 cap_cmim w=16.18u l=16.18u
xmt2 sw2 tune2 vss vss sg13_lv_nmos w=10u l=0.13u ng=2
xrt2 sw2 vdd vss rhigh w=0.5u l=20u b=0
xc1_1 tank out cap_cmim w=8.7u l=8.7u
xmhg out lg tank vdd sg13_lv_pmos w=8u l=0.13u ng=2
xmlg swg lg vss vss sg13_lv_nmos w=5u l=0.13u ng=1
.ends lna_core
