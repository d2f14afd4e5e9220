* extraction stand-in
* ============================================================================
* extracted_lna_core.spice  Small stand-in for signoff's lna_core extraction
* ============================================================================
.subckt lna_core in out tank tune1 tune2 lg vdd vss
Xmcg tank gate src vss sg13_lv_nmos w=320u l=0.13u ng=32
Xcin in src cap_cmim w=50u l=50u
+ 
C0 tank vss 12.5f
.ends
