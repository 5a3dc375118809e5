* ----------------------------------------------------------------------------
* frontend.spice   Pixel discharge branch and arrival driver
* ----------------------------------------------------------------------------

.subckt frontend vdd vss pixel precharge_n evaluate force arrival

* precharge
xmp_pre     node    precharge_n vdd     vdd sg13_lv_pmos w=1u   l=0.13u  ; node back at VDD within the 10 ns precharge

* node capacitor, bottom plate on vss
xc_node     node    vss         cap_cmim w=2u l=2u                        ; 6 fF, the threshold gate adds about 75 fF

* evaluate switch on the drain side
xmn_eval    node    evaluate    drain   vss sg13_lv_nmos w=3u   l=0.13u  ; drop and its mismatch small against the pixel device

* pixel device as four series segments
xmn_pix1    drain   pixel       s1      vss sg13_lv_nmos w=1.1u l=2u     ; 8.8 um2 in all, segments average the fixed width error
xmn_pix2    s1      pixel       s2      vss sg13_lv_nmos w=1.1u l=2u
xmn_pix3    s2      pixel       s3      vss sg13_lv_nmos w=1.1u l=2u
xmn_pix4    s3      pixel       vss     vss sg13_lv_nmos w=1.1u l=2u     ; W sets t(0.7 V) under 23 ns at ss, 1.32 V, 85 C

* test pull-down
xmn_test    node    force       vss     vss sg13_lv_nmos w=0.5u l=0.5u   ; long L keeps the off leakage small

* threshold inverter
xmp_th      sense   node        vdd     vdd sg13_lv_pmos w=0.4u l=1.5u   ; weak, keeps the crowbar low, trip near 0.2 V
xmn_th      sense   node        foot    vss sg13_lv_nmos w=1.8u l=3u     ; 5.4 um2 for trip matching, its gate sets the node energy
xmn_foot    foot    sharp       vss     vss sg13_lv_nmos w=1u   l=0.13u  ; opens after the trip, ends the crowbar
xmp_latch   sense   sharp       vdd     vdd sg13_lv_pmos w=2u   l=0.13u  ; regenerative pull-up once sharp falls

* first buffer, forced high during precharge to reset the latch
xmp_b1      sharp   sense       vdd     vdd sg13_lv_pmos w=0.5u l=0.13u
xmp_reset   sharp   precharge_n vdd     vdd sg13_lv_pmos w=0.5u l=0.13u
xmn_b1      sharp   sense       stack   vss sg13_lv_nmos w=1u   l=0.13u
xmn_b1_foot stack   precharge_n vss     vss sg13_lv_nmos w=1u   l=0.13u

* buffer chain, fanout about 2
xmp_b2      rising  sharp       vdd     vdd sg13_lv_pmos w=1.5u l=0.13u
xmn_b2      rising  sharp       vss     vss sg13_lv_nmos w=0.75u l=0.13u
xmp_b3      falling rising      vdd     vdd sg13_lv_pmos w=3u   l=0.13u
xmn_b3      falling rising      vss     vss sg13_lv_nmos w=1.5u l=0.13u
xmp_b4      arrival falling     vdd     vdd sg13_lv_pmos w=6u   l=0.13u  ; about 50 ps edge into the tree inputs and 5 fF
xmn_b4      arrival falling     vss     vss sg13_lv_nmos w=3u   l=0.13u

* estimated wire loads
c_drain     drain   vss 2f
c_sense     sense   vss 2f
c_sharp     sharp   vss 2f
c_rising    rising  vss 2f
c_falling   falling vss 2f

.ends frontend
