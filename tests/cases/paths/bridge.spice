* paths bridge case
* ============================================================================
* bridge.spice  Unbalanced bridge between an mcg drain and the tank pin
* ============================================================================
.subckt lna_core in out tank tune1 tune2 lg vdd vss
X0 tank__t0 gate src vss sg13_lv_nmos w=10u l=0.13u pre_layout=0 rfmode=1
Rw0 tank__t0 tank__c 1.0
Rw1 tank__t0 tank__d 2.0
Rw2 tank__c tank 3.0
Rw3 tank__d tank 4.5
Rw4 tank__c tank__d 5.0
.ends lna_core
