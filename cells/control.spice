* ----------------------------------------------------------------------------
* control.spice   Break-before-make precharge and evaluate drivers
* ----------------------------------------------------------------------------

.subckt control vdd vss ctrl test precharge_n evaluate

* ----------------------------------------------------------------------------
* Interlock
* ----------------------------------------------------------------------------
* Each driver input takes the other driver's output. precharge_n cannot fall
* while evaluate is high, and evaluate cannot rise while precharge_n is low.

* test inverter
xmp_test       test_n       test         vdd          vdd  sg13_lv_pmos w=0.6u  l=0.13u ; one gate load
xmn_test       test_n       test         vss          vss  sg13_lv_nmos w=0.3u  l=0.13u ; one gate load

* NOR2 (ctrl, evaluate), low while precharge must be off
xmp_hold_1     hold_mid     ctrl         vdd          vdd  sg13_lv_pmos w=2u    l=0.13u ; two-high stack
xmp_hold_2     hold         evaluate     hold_mid     vdd  sg13_lv_pmos w=2u    l=0.13u ; two-high stack
xmn_hold_c     hold         ctrl         vss          vss  sg13_lv_nmos w=0.6u  l=0.13u ; releases precharge
xmn_hold_e     hold         evaluate     vss          vss  sg13_lv_nmos w=0.6u  l=0.13u ; keeps precharge off

* NAND3 (ctrl, test_n, precharge_n), low while evaluate may be on
xmp_go_c       go_n         ctrl         vdd          vdd  sg13_lv_pmos w=0.6u  l=0.13u ; ends evaluation
xmp_go_t       go_n         test_n       vdd          vdd  sg13_lv_pmos w=0.6u  l=0.13u ; test mode
xmp_go_p       go_n         precharge_n  vdd          vdd  sg13_lv_pmos w=0.6u  l=0.13u ; interlock
xmn_go_c       go_n         ctrl         go_1         vss  sg13_lv_nmos w=1.5u  l=0.13u ; three-high stack
xmn_go_t       go_1         test_n       go_2         vss  sg13_lv_nmos w=1.5u  l=0.13u ; three-high stack
xmn_go_p       go_2         precharge_n  vss          vss  sg13_lv_nmos w=1.5u  l=0.13u ; three-high stack

* ----------------------------------------------------------------------------
* Output drivers
* ----------------------------------------------------------------------------
* Each output drives nine front ends (3 um of gate on evaluate, 2.5 um on
* precharge_n) and 10 fF of wire. Only the order of the edges matters, since
* all nine branches share them.

xmp_pre        precharge_n  hold         vdd          vdd  sg13_lv_pmos w=4u    l=0.13u ; about 60 fF of load
xmn_pre        precharge_n  hold         vss          vss  sg13_lv_nmos w=2u    l=0.13u ; about 60 fF of load
xmp_eval       evaluate     go_n         vdd          vdd  sg13_lv_pmos w=4u    l=0.13u ; about 60 fF of load
xmn_eval       evaluate     go_n         vss          vss  sg13_lv_nmos w=2u    l=0.13u ; about 60 fF of load

* estimated wire loads
c_test_n       test_n       vss          2f
c_hold_mid     hold_mid     vss          2f
c_hold         hold         vss          2f
c_go_n         go_n         vss          2f
c_go_1         go_1         vss          2f
c_go_2         go_2         vss          2f

.ends control
