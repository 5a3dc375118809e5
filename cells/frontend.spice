* ----------------------------------------------------------------------------
* frontend.spice   Pixel discharge branch and arrival driver
* ----------------------------------------------------------------------------

.subckt frontend vdd vss pixel precharge_n evaluate force arrival

* ----------------------------------------------------------------------------
* Pixel input
* ----------------------------------------------------------------------------
* At every release the pixel devices of a line give back part of their
* channel charge. This front end's share of the line capacitance holds the
* lift of a 20 kohm line with nine front ends near 45 mV at 1.2 V. Both
* cap_cmim instances carry m=1 written out, because ngspice passes an
* instance multiplier on to a nested cap_cmim only when its line names one.

xc_pixel    pixel    vss         cap_cmim w=18u l=18u m=1                   ; 0.49 pF, drawn over the branch

* pixel device as six series segments
xmn_pix1    drain    pixel       s1       vss sg13_lv_nmos w=0.8u l=1.8u   ; 8.6 um2 in all for threshold matching
xmn_pix2    s1       pixel       s2       vss sg13_lv_nmos w=0.8u l=1.8u   ; six segments average the fixed width error
xmn_pix3    s2       pixel       s3       vss sg13_lv_nmos w=0.8u l=1.8u
xmn_pix4    s3       pixel       s4       vss sg13_lv_nmos w=0.8u l=1.8u
xmn_pix5    s4       pixel       s5       vss sg13_lv_nmos w=0.8u l=1.8u
xmn_pix6    s5       pixel       vss      vss sg13_lv_nmos w=0.8u l=1.8u   ; narrow and long, a low current keeps the node charge down

* ----------------------------------------------------------------------------
* Discharge node
* ----------------------------------------------------------------------------

xmp_pre     node     precharge_n vdd      vdd sg13_lv_pmos w=2u   l=0.13u  ; node back within 0.1 mV in 10 ns from a forced 0 V
xc_node     node     vss         cap_cmim w=7u   l=7u   m=1                 ; 74 fF, top plate on the node, grounded plate shields it
xmn_eval    node     enable      drain    vss sg13_lv_nmos w=1.5u l=0.8u   ; cascode, holds the drain near 0.65 V, 1.2 um2 against its gate energy
xmn_test    node     force       vss      vss sg13_lv_nmos w=0.5u l=0.5u   ; long L keeps the off leakage small

* cascode gate
* The cascode is also the stop, so nothing but the pixel segments lies in
* series with it. Its gate takes evaluate through a transmission gate until
* the branch fires. The pull-down waits for arrival, one stage after the
* transmission gate has opened, so it never draws on the shared evaluate net.
xmn_pass    enable   falling     evaluate vss sg13_lv_nmos w=0.5u l=0.13u  ; full low level in precharge, test mode and power-up
xmp_pass    enable   rising      evaluate vdd sg13_lv_pmos w=0.5u l=0.13u  ; gate up in 0.27 ns (10 to 90 %), 2.6 ps of release mismatch
xmn_cutoff  enable   arrival     vss      vss sg13_lv_nmos w=0.3u l=0.13u  ; narrow for the arrival load, cascode off 80 ps after it

* ----------------------------------------------------------------------------
* Threshold stage
* ----------------------------------------------------------------------------
* sense is cleared in precharge and then left floating, so nothing fights the
* threshold pMOS. Its current grows steeply once the node falls about one
* threshold below VDD and charges sense up to the first buffer. No weak nMOS
* sets the trip, because a narrow one's fixed width error moved the arrival by
* 34 ps per 4 nm.

xmp_th      sense    node        vdd      vdd sg13_lv_pmos w=16u  l=0.8u ng=4 ; 12.8 um2 for trip matching, trip about 0.74 V
xmp_latch   sense    sharp       vdd      vdd sg13_lv_pmos w=1u   l=0.13u  ; regenerative pull-up once sharp falls
xmn_clear   sense    precharge   vss      vss sg13_lv_nmos w=0.3u l=1u     ; holds sense low in precharge, weak against the open xmp_th

* local precharge
xmp_inv_pre precharge precharge_n vdd     vdd sg13_lv_pmos w=0.5u l=0.13u
xmn_inv_pre precharge precharge_n vss     vss sg13_lv_nmos w=0.3u l=0.13u

* first buffer, forced high during precharge to reset the latch
xmp_b1      sharp    sense       vdd      vdd sg13_lv_pmos w=0.5u l=0.13u
xmp_reset   sharp    precharge_n vdd      vdd sg13_lv_pmos w=0.5u l=0.13u
xmn_b1      sharp    sense       stack    vss sg13_lv_nmos w=2u   l=0.3u   ; 0.6 um2, its threshold decides when sense has tripped
xmn_b1_foot stack    precharge_n vss      vss sg13_lv_nmos w=0.5u l=0.13u

* buffer chain, fanout about 3
xmp_b2      rising   sharp       vdd      vdd sg13_lv_pmos w=1u   l=0.13u
xmn_b2      rising   sharp       vss      vss sg13_lv_nmos w=0.5u l=0.13u
xmp_b3      falling  rising      vdd      vdd sg13_lv_pmos w=2u   l=0.13u
xmn_b3      falling  rising      vss      vss sg13_lv_nmos w=1u   l=0.13u
xmp_b4      arrival  falling     vdd      vdd sg13_lv_pmos w=4u   l=0.13u ng=2 ; about 30 ps edge into the tree inputs and 5 fF
xmn_b4      arrival  falling     vss      vss sg13_lv_nmos w=2u   l=0.13u ng=2

.ends frontend
