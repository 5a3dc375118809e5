* ----------------------------------------------------------------------------
* mutex.spice   Arbiter with metastability filter
* ----------------------------------------------------------------------------

.subckt mutex vdd vss request_a request_b grant_a grant_b

* ----------------------------------------------------------------------------
* Cross-coupled NAND2 latch
* ----------------------------------------------------------------------------
* The request device sits next to the output, so its own stack node is already
* discharged by the cross-coupled device when the request arrives.

xmp_req_a      latch_a      request_a    vdd          vdd  sg13_lv_pmos w=0.6u  l=0.13u ; release after the requests fall
xmp_hold_a     latch_a      latch_b      vdd          vdd  sg13_lv_pmos w=0.6u  l=0.13u ; regeneration
xmn_req_a      latch_a      request_a    stack_a      vss  sg13_lv_nmos w=1u    l=0.13u ; regeneration
xmn_hold_a     stack_a      latch_b      vss          vss  sg13_lv_nmos w=1u    l=0.13u ; regeneration

xmp_req_b      latch_b      request_b    vdd          vdd  sg13_lv_pmos w=0.6u  l=0.13u ; release after the requests fall
xmp_hold_b     latch_b      latch_a      vdd          vdd  sg13_lv_pmos w=0.6u  l=0.13u ; regeneration
xmn_req_b      latch_b      request_b    stack_b      vss  sg13_lv_nmos w=1u    l=0.13u ; regeneration
xmn_hold_b     stack_b      latch_a      vss          vss  sg13_lv_nmos w=1u    l=0.13u ; regeneration

* ----------------------------------------------------------------------------
* Metastability filter
* ----------------------------------------------------------------------------
* Each pMOS takes its source from the other latch node, so no pass node rises
* until the latch has split by more than a pMOS threshold.

xmp_filter_a   pass_a       latch_a      latch_b      vdd  sg13_lv_pmos w=0.6u  l=0.13u ; drives the buffer input only
xmn_filter_a   pass_a       latch_a      vss          vss  sg13_lv_nmos w=0.3u  l=0.13u ; holds pass_a low near balance
xmp_filter_b   pass_b       latch_b      latch_a      vdd  sg13_lv_pmos w=0.6u  l=0.13u ; drives the buffer input only
xmn_filter_b   pass_b       latch_b      vss          vss  sg13_lv_nmos w=0.3u  l=0.13u ; holds pass_b low near balance

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------

xmp_inv_a      pass_a_n     pass_a       vdd          vdd  sg13_lv_pmos w=0.6u  l=0.13u ; light load on the filter
xmn_inv_a      pass_a_n     pass_a       vss          vss  sg13_lv_nmos w=0.3u  l=0.13u ; light load on the filter
xmp_out_a      grant_a      pass_a_n     vdd          vdd  sg13_lv_pmos w=1.2u  l=0.13u ; flip-flop D input and 5 fF
xmn_out_a      grant_a      pass_a_n     vss          vss  sg13_lv_nmos w=0.6u  l=0.13u ; flip-flop D input and 5 fF

xmp_inv_b      pass_b_n     pass_b       vdd          vdd  sg13_lv_pmos w=0.6u  l=0.13u ; light load on the filter
xmn_inv_b      pass_b_n     pass_b       vss          vss  sg13_lv_nmos w=0.3u  l=0.13u ; light load on the filter
xmp_out_b      grant_b      pass_b_n     vdd          vdd  sg13_lv_pmos w=1.2u  l=0.13u ; flip-flop D input and 5 fF
xmn_out_b      grant_b      pass_b_n     vss          vss  sg13_lv_nmos w=0.6u  l=0.13u ; flip-flop D input and 5 fF

.ends mutex
