* ----------------------------------------------------------------------------
* first_arrival.spice   First neighbour arrival and centre replica
* ----------------------------------------------------------------------------

.subckt first_arrival vdd vss arrival1 arrival2 arrival3 arrival4 arrival5 arrival6
+ arrival7 arrival8 centre first centre_first

* ----------------------------------------------------------------------------
* NOR4, arrivals 1 to 4
* ----------------------------------------------------------------------------
* Every pull-down shares one foot, which sets the discharge current whatever
* the number of inputs that rise together.

* pull-down
xmn_pull14_1     quiet14        arrival1       foot14         vss  sg13_lv_nmos w=1.3u   l=0.13u  ; well above the foot
xmn_pull14_2     quiet14        arrival2       foot14         vss  sg13_lv_nmos w=1.3u   l=0.13u  ; well above the foot
xmn_pull14_3     quiet14        arrival3       foot14         vss  sg13_lv_nmos w=1.3u   l=0.13u  ; well above the foot
xmn_pull14_4     quiet14        arrival4       foot14         vss  sg13_lv_nmos w=1.3u   l=0.13u  ; well above the foot
xmn_foot14       foot14         vdd            vss            vss  sg13_lv_nmos w=1u     l=0.13u  ; sets the edge current

* pull-up, two legs in reversed order
xmp_leg14_11     quiet14        arrival1       rise14_11      vdd  sg13_lv_pmos w=0.5u   l=0.13u  ; resets within the skew bench's 0.7 ns at slow
xmp_leg14_12     rise14_11      arrival2       rise14_12      vdd  sg13_lv_pmos w=0.5u   l=0.13u  ; resets within the skew bench's 0.7 ns at slow
xmp_leg14_13     rise14_12      arrival3       rise14_13      vdd  sg13_lv_pmos w=0.5u   l=0.13u  ; resets within the skew bench's 0.7 ns at slow
xmp_leg14_14     rise14_13      arrival4       vdd            vdd  sg13_lv_pmos w=0.5u   l=0.13u  ; resets within the skew bench's 0.7 ns at slow
xmp_leg14_21     quiet14        arrival4       rise14_21      vdd  sg13_lv_pmos w=0.5u   l=0.13u  ; resets within the skew bench's 0.7 ns at slow
xmp_leg14_22     rise14_21      arrival3       rise14_22      vdd  sg13_lv_pmos w=0.5u   l=0.13u  ; resets within the skew bench's 0.7 ns at slow
xmp_leg14_23     rise14_22      arrival2       rise14_23      vdd  sg13_lv_pmos w=0.5u   l=0.13u  ; resets within the skew bench's 0.7 ns at slow
xmp_leg14_24     rise14_23      arrival1       vdd            vdd  sg13_lv_pmos w=0.5u   l=0.13u  ; resets within the skew bench's 0.7 ns at slow

* ----------------------------------------------------------------------------
* NOR4, arrivals 5 to 8
* ----------------------------------------------------------------------------

* pull-down
xmn_pull58_1     quiet58        arrival5       foot58         vss  sg13_lv_nmos w=1.3u   l=0.13u  ; well above the foot
xmn_pull58_2     quiet58        arrival6       foot58         vss  sg13_lv_nmos w=1.3u   l=0.13u  ; well above the foot
xmn_pull58_3     quiet58        arrival7       foot58         vss  sg13_lv_nmos w=1.3u   l=0.13u  ; well above the foot
xmn_pull58_4     quiet58        arrival8       foot58         vss  sg13_lv_nmos w=1.3u   l=0.13u  ; well above the foot
xmn_foot58       foot58         vdd            vss            vss  sg13_lv_nmos w=1u     l=0.13u  ; sets the edge current

* pull-up, two legs in reversed order
xmp_leg58_11     quiet58        arrival5       rise58_11      vdd  sg13_lv_pmos w=0.5u   l=0.13u  ; resets within the skew bench's 0.7 ns at slow
xmp_leg58_12     rise58_11      arrival6       rise58_12      vdd  sg13_lv_pmos w=0.5u   l=0.13u  ; resets within the skew bench's 0.7 ns at slow
xmp_leg58_13     rise58_12      arrival7       rise58_13      vdd  sg13_lv_pmos w=0.5u   l=0.13u  ; resets within the skew bench's 0.7 ns at slow
xmp_leg58_14     rise58_13      arrival8       vdd            vdd  sg13_lv_pmos w=0.5u   l=0.13u  ; resets within the skew bench's 0.7 ns at slow
xmp_leg58_21     quiet58        arrival8       rise58_21      vdd  sg13_lv_pmos w=0.5u   l=0.13u  ; resets within the skew bench's 0.7 ns at slow
xmp_leg58_22     rise58_21      arrival7       rise58_22      vdd  sg13_lv_pmos w=0.5u   l=0.13u  ; resets within the skew bench's 0.7 ns at slow
xmp_leg58_23     rise58_22      arrival6       rise58_23      vdd  sg13_lv_pmos w=0.5u   l=0.13u  ; resets within the skew bench's 0.7 ns at slow
xmp_leg58_24     rise58_23      arrival5       vdd            vdd  sg13_lv_pmos w=0.5u   l=0.13u  ; resets within the skew bench's 0.7 ns at slow

* ----------------------------------------------------------------------------
* NOR4, replica, centre only
* ----------------------------------------------------------------------------
* The replica foot is 3u against 1u in the tree, and the replica head below
* 1.4u against 1.2u. Neither loads an arrival net. The replica then leads
* every neighbour path by more than the trees' data-dependent spread, so a
* near tie flags the centre. The buffer behind it is an exact copy.

* pull-down
xmn_pull0_1      quiet0         centre         foot0          vss  sg13_lv_nmos w=1.3u   l=0.13u  ; well above the foot
xmn_pull0_2      quiet0         vss            foot0          vss  sg13_lv_nmos w=1.3u   l=0.13u  ; well above the foot
xmn_pull0_3      quiet0         vss            foot0          vss  sg13_lv_nmos w=1.3u   l=0.13u  ; well above the foot
xmn_pull0_4      quiet0         vss            foot0          vss  sg13_lv_nmos w=1.3u   l=0.13u  ; well above the foot
xmn_foot0        foot0          vdd            vss            vss  sg13_lv_nmos w=3u     l=0.13u  ; bias toward the centre

* pull-up, two legs in reversed order
xmp_leg0_11      quiet0         centre         rise0_11       vdd  sg13_lv_pmos w=0.5u   l=0.13u  ; resets within the skew bench's 0.7 ns at slow
xmp_leg0_12      rise0_11       vss            rise0_12       vdd  sg13_lv_pmos w=0.5u   l=0.13u  ; resets within the skew bench's 0.7 ns at slow
xmp_leg0_13      rise0_12       vss            rise0_13       vdd  sg13_lv_pmos w=0.5u   l=0.13u  ; resets within the skew bench's 0.7 ns at slow
xmp_leg0_14      rise0_13       vss            vdd            vdd  sg13_lv_pmos w=0.5u   l=0.13u  ; resets within the skew bench's 0.7 ns at slow
xmp_leg0_21      quiet0         vss            rise0_21       vdd  sg13_lv_pmos w=0.5u   l=0.13u  ; resets within the skew bench's 0.7 ns at slow
xmp_leg0_22      rise0_21       vss            rise0_22       vdd  sg13_lv_pmos w=0.5u   l=0.13u  ; resets within the skew bench's 0.7 ns at slow
xmp_leg0_23      rise0_22       vss            rise0_23       vdd  sg13_lv_pmos w=0.5u   l=0.13u  ; resets within the skew bench's 0.7 ns at slow
xmp_leg0_24      rise0_23       centre         vdd            vdd  sg13_lv_pmos w=0.5u   l=0.13u  ; resets within the skew bench's 0.7 ns at slow

* ----------------------------------------------------------------------------
* NAND2, tree
* ----------------------------------------------------------------------------

* pull-up through a shared head
xmp_tree_a       any            quiet14        head_tree      vdd  sg13_lv_pmos w=2u     l=0.13u  ; well above the head
xmp_tree_b       any            quiet58        head_tree      vdd  sg13_lv_pmos w=2u     l=0.13u  ; well above the head
xmp_head_tree    head_tree      vss            vdd            vdd  sg13_lv_pmos w=1.2u   l=0.13u  ; sets the edge current

* pull-down, two legs in reversed order
xmn_tree_1a      any            quiet14        fall_tree_1    vss  sg13_lv_nmos w=0.5u   l=0.13u  ; resets within the skew bench's 0.7 ns at slow
xmn_tree_1b      fall_tree_1    quiet58        vss            vss  sg13_lv_nmos w=0.5u   l=0.13u  ; resets within the skew bench's 0.7 ns at slow
xmn_tree_2b      any            quiet58        fall_tree_2    vss  sg13_lv_nmos w=0.5u   l=0.13u  ; resets within the skew bench's 0.7 ns at slow
xmn_tree_2a      fall_tree_2    quiet14        vss            vss  sg13_lv_nmos w=0.5u   l=0.13u  ; resets within the skew bench's 0.7 ns at slow

* ----------------------------------------------------------------------------
* NAND2, replica
* ----------------------------------------------------------------------------

* pull-up through a shared head
xmp_replica_a    any0           quiet0         head_replica   vdd  sg13_lv_pmos w=2u     l=0.13u  ; well above the head
xmp_replica_b    any0           vdd            head_replica   vdd  sg13_lv_pmos w=2u     l=0.13u  ; well above the head
xmp_head_replica head_replica   vss            vdd            vdd  sg13_lv_pmos w=1.4u   l=0.13u  ; bias toward the centre

* pull-down, two legs in reversed order
xmn_replica_1a   any0           quiet0         fall_replica_1 vss  sg13_lv_nmos w=0.5u   l=0.13u  ; resets within the skew bench's 0.7 ns at slow
xmn_replica_1b   fall_replica_1 vdd            vss            vss  sg13_lv_nmos w=0.5u   l=0.13u  ; resets within the skew bench's 0.7 ns at slow
xmn_replica_2b   any0           vdd            fall_replica_2 vss  sg13_lv_nmos w=0.5u   l=0.13u  ; resets within the skew bench's 0.7 ns at slow
xmn_replica_2a   fall_replica_2 quiet0         vss            vss  sg13_lv_nmos w=0.5u   l=0.13u  ; resets within the skew bench's 0.7 ns at slow

* ----------------------------------------------------------------------------
* Output buffers, identical for tree and replica
* ----------------------------------------------------------------------------
* Every mutex request gets the same edge whatever the number of inputs
* switching, so the mutex decides at the crossing-time difference.

* first
xmp_buf_tree     ready_tree     any            vdd            vdd  sg13_lv_pmos w=1.5u   l=0.13u  ; fanout about 3
xmn_buf_tree     ready_tree     any            vss            vss  sg13_lv_nmos w=1.5u   l=0.13u  ; fanout about 3
xmp_out_tree     first          ready_tree     vdd            vdd  sg13_lv_pmos w=3u     l=0.13u  ; mutex request and 2 fF
xmn_out_tree     first          ready_tree     vss            vss  sg13_lv_nmos w=1u     l=0.13u  ; mutex request and 2 fF

* centre_first
xmp_buf_replica  ready_replica  any0           vdd            vdd  sg13_lv_pmos w=1.5u   l=0.13u  ; fanout about 3
xmn_buf_replica  ready_replica  any0           vss            vss  sg13_lv_nmos w=1.5u   l=0.13u  ; fanout about 3
xmp_out_replica  centre_first   ready_replica  vdd            vdd  sg13_lv_pmos w=3u     l=0.13u  ; mutex request and 2 fF
xmn_out_replica  centre_first   ready_replica  vss            vss  sg13_lv_nmos w=1u     l=0.13u  ; mutex request and 2 fF

.ends first_arrival
