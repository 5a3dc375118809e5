* ----------------------------------------------------------------------------
* first_arrival.spice   First neighbour arrival and centre replica
* ----------------------------------------------------------------------------

.subckt first_arrival vdd vss arrival1 arrival2 arrival3 arrival4 arrival5 arrival6
+ arrival7 arrival8 centre first centre_first

* ----------------------------------------------------------------------------
* NOR4, arrivals 1 to 4
* ----------------------------------------------------------------------------
* The pull-downs share one foot, so the edge current barely depends on the
* number of inputs that rise together. The foot is narrower than an input
* device but wide enough that the charge which later inputs push into the
* quiet node through their gates is small against its current.

* pull-down
xmn_pull14_1     quiet14        arrival1       foot14         vss  sg13_lv_nmos w=2.5u   l=0.13u  ; edge drive, well above the foot
xmn_pull14_2     quiet14        arrival2       foot14         vss  sg13_lv_nmos w=2.5u   l=0.13u  ; edge drive, well above the foot
xmn_pull14_3     quiet14        arrival3       foot14         vss  sg13_lv_nmos w=2.5u   l=0.13u  ; edge drive, well above the foot
xmn_pull14_4     quiet14        arrival4       foot14         vss  sg13_lv_nmos w=2.5u   l=0.13u  ; edge drive, well above the foot
xmn_foot14       foot14         vdd            vss            vss  sg13_lv_nmos w=1.5u   l=0.13u  ; sets the edge current

* pull-up, two legs in reversed order
xmp_leg14_11     quiet14        arrival1       rise14_11      vdd  sg13_lv_pmos w=0.3u   l=0.13u  ; reset only, light on the arrival net
xmp_leg14_12     rise14_11      arrival2       rise14_12      vdd  sg13_lv_pmos w=0.3u   l=0.13u  ; reset only, light on the arrival net
xmp_leg14_13     rise14_12      arrival3       rise14_13      vdd  sg13_lv_pmos w=0.3u   l=0.13u  ; reset only, light on the arrival net
xmp_leg14_14     rise14_13      arrival4       vdd            vdd  sg13_lv_pmos w=0.3u   l=0.13u  ; reset only, light on the arrival net
xmp_leg14_21     quiet14        arrival4       rise14_21      vdd  sg13_lv_pmos w=0.3u   l=0.13u  ; reset only, light on the arrival net
xmp_leg14_22     rise14_21      arrival3       rise14_22      vdd  sg13_lv_pmos w=0.3u   l=0.13u  ; reset only, light on the arrival net
xmp_leg14_23     rise14_22      arrival2       rise14_23      vdd  sg13_lv_pmos w=0.3u   l=0.13u  ; reset only, light on the arrival net
xmp_leg14_24     rise14_23      arrival1       vdd            vdd  sg13_lv_pmos w=0.3u   l=0.13u  ; reset only, light on the arrival net

* ----------------------------------------------------------------------------
* NOR4, arrivals 5 to 8
* ----------------------------------------------------------------------------

* pull-down
xmn_pull58_1     quiet58        arrival5       foot58         vss  sg13_lv_nmos w=2.5u   l=0.13u  ; edge drive, well above the foot
xmn_pull58_2     quiet58        arrival6       foot58         vss  sg13_lv_nmos w=2.5u   l=0.13u  ; edge drive, well above the foot
xmn_pull58_3     quiet58        arrival7       foot58         vss  sg13_lv_nmos w=2.5u   l=0.13u  ; edge drive, well above the foot
xmn_pull58_4     quiet58        arrival8       foot58         vss  sg13_lv_nmos w=2.5u   l=0.13u  ; edge drive, well above the foot
xmn_foot58       foot58         vdd            vss            vss  sg13_lv_nmos w=1.5u   l=0.13u  ; sets the edge current

* pull-up, two legs in reversed order
xmp_leg58_11     quiet58        arrival5       rise58_11      vdd  sg13_lv_pmos w=0.3u   l=0.13u  ; reset only, light on the arrival net
xmp_leg58_12     rise58_11      arrival6       rise58_12      vdd  sg13_lv_pmos w=0.3u   l=0.13u  ; reset only, light on the arrival net
xmp_leg58_13     rise58_12      arrival7       rise58_13      vdd  sg13_lv_pmos w=0.3u   l=0.13u  ; reset only, light on the arrival net
xmp_leg58_14     rise58_13      arrival8       vdd            vdd  sg13_lv_pmos w=0.3u   l=0.13u  ; reset only, light on the arrival net
xmp_leg58_21     quiet58        arrival8       rise58_21      vdd  sg13_lv_pmos w=0.3u   l=0.13u  ; reset only, light on the arrival net
xmp_leg58_22     rise58_21      arrival7       rise58_22      vdd  sg13_lv_pmos w=0.3u   l=0.13u  ; reset only, light on the arrival net
xmp_leg58_23     rise58_22      arrival6       rise58_23      vdd  sg13_lv_pmos w=0.3u   l=0.13u  ; reset only, light on the arrival net
xmp_leg58_24     rise58_23      arrival5       vdd            vdd  sg13_lv_pmos w=0.3u   l=0.13u  ; reset only, light on the arrival net

* ----------------------------------------------------------------------------
* NOR4, replica, centre only
* ----------------------------------------------------------------------------
* The replica copies one tree path, with its other inputs tied inactive.
* Its foot is the tree's, so it follows the tree's foot-limited edge over
* supply and temperature. Its NAND2 head is wider than the tree's, which
* puts centre_first between the tree's fastest path (several inputs
* together) and its slowest (one input, the rest arriving while it
* switches), so a near tie is decided by the centre's true lead.

* pull-down
xmn_pull0_1      quiet0         centre         foot0          vss  sg13_lv_nmos w=2.5u   l=0.13u  ; edge drive, well above the foot
xmn_pull0_2      quiet0         vss            foot0          vss  sg13_lv_nmos w=2.5u   l=0.13u  ; tied off, loads the node as in the tree
xmn_pull0_3      quiet0         vss            foot0          vss  sg13_lv_nmos w=2.5u   l=0.13u  ; tied off, loads the node as in the tree
xmn_pull0_4      quiet0         vss            foot0          vss  sg13_lv_nmos w=2.5u   l=0.13u  ; tied off, loads the node as in the tree
xmn_foot0        foot0          vdd            vss            vss  sg13_lv_nmos w=1.5u   l=0.13u  ; as the tree's foot

* pull-up, two legs in reversed order
xmp_leg0_11      quiet0         centre         rise0_11       vdd  sg13_lv_pmos w=0.3u   l=0.13u  ; reset only, light on the arrival net
xmp_leg0_12      rise0_11       vss            rise0_12       vdd  sg13_lv_pmos w=0.3u   l=0.13u  ; reset only, light on the arrival net
xmp_leg0_13      rise0_12       vss            rise0_13       vdd  sg13_lv_pmos w=0.3u   l=0.13u  ; reset only, light on the arrival net
xmp_leg0_14      rise0_13       vss            vdd            vdd  sg13_lv_pmos w=0.3u   l=0.13u  ; reset only, light on the arrival net
xmp_leg0_21      quiet0         vss            rise0_21       vdd  sg13_lv_pmos w=0.3u   l=0.13u  ; reset only, light on the arrival net
xmp_leg0_22      rise0_21       vss            rise0_22       vdd  sg13_lv_pmos w=0.3u   l=0.13u  ; reset only, light on the arrival net
xmp_leg0_23      rise0_22       vss            rise0_23       vdd  sg13_lv_pmos w=0.3u   l=0.13u  ; reset only, light on the arrival net
xmp_leg0_24      rise0_23       centre         vdd            vdd  sg13_lv_pmos w=0.3u   l=0.13u  ; reset only, light on the arrival net

* ----------------------------------------------------------------------------
* NAND2, tree
* ----------------------------------------------------------------------------

* pull-up through a shared head
xmp_tree_a       any            quiet14        head_tree      vdd  sg13_lv_pmos w=2u     l=0.13u  ; well above the head
xmp_tree_b       any            quiet58        head_tree      vdd  sg13_lv_pmos w=2u     l=0.13u  ; well above the head
xmp_head_tree    head_tree      vss            vdd            vdd  sg13_lv_pmos w=2u     l=0.13u  ; caps the edge current whatever the groups switching

* pull-down, two legs in reversed order
xmn_tree_1a      any            quiet14        fall_tree_1    vss  sg13_lv_nmos w=0.3u   l=0.13u  ; reset only
xmn_tree_1b      fall_tree_1    quiet58        vss            vss  sg13_lv_nmos w=0.3u   l=0.13u  ; reset only
xmn_tree_2b      any            quiet58        fall_tree_2    vss  sg13_lv_nmos w=0.3u   l=0.13u  ; reset only
xmn_tree_2a      fall_tree_2    quiet14        vss            vss  sg13_lv_nmos w=0.3u   l=0.13u  ; reset only

* ----------------------------------------------------------------------------
* NAND2, replica
* ----------------------------------------------------------------------------

* pull-up through a shared head
xmp_replica_a    any0           quiet0         head_replica   vdd  sg13_lv_pmos w=2u     l=0.13u  ; well above the head
xmp_replica_b    any0           vdd            head_replica   vdd  sg13_lv_pmos w=2u     l=0.13u  ; well above the head
xmp_head_replica head_replica   vss            vdd            vdd  sg13_lv_pmos w=3.4u   l=0.13u  ; bias toward the centre

* pull-down, two legs in reversed order
xmn_replica_1a   any0           quiet0         fall_replica_1 vss  sg13_lv_nmos w=0.3u   l=0.13u  ; reset only
xmn_replica_1b   fall_replica_1 vdd            vss            vss  sg13_lv_nmos w=0.3u   l=0.13u  ; reset only
xmn_replica_2b   any0           vdd            fall_replica_2 vss  sg13_lv_nmos w=0.3u   l=0.13u  ; reset only
xmn_replica_2a   fall_replica_2 quiet0         vss            vss  sg13_lv_nmos w=0.3u   l=0.13u  ; reset only

* ----------------------------------------------------------------------------
* Output buffers, identical for tree and replica
* ----------------------------------------------------------------------------
* Every mutex request gets the same edge whatever the number of inputs
* switching, so the mutex decides at the crossing-time difference.

* first
xmp_buf_tree     ready_tree     any            vdd            vdd  sg13_lv_pmos w=0.8u   l=0.13u  ; light on the detector output
xmn_buf_tree     ready_tree     any            vss            vss  sg13_lv_nmos w=0.8u   l=0.13u  ; light on the detector output
xmp_out_tree     first          ready_tree     vdd            vdd  sg13_lv_pmos w=2u     l=0.13u  ; mutex request and 2 fF
xmn_out_tree     first          ready_tree     vss            vss  sg13_lv_nmos w=0.7u   l=0.13u  ; mutex request and 2 fF

* centre_first
xmp_buf_replica  ready_replica  any0           vdd            vdd  sg13_lv_pmos w=0.8u   l=0.13u  ; light on the detector output
xmn_buf_replica  ready_replica  any0           vss            vss  sg13_lv_nmos w=0.8u   l=0.13u  ; light on the detector output
xmp_out_replica  centre_first   ready_replica  vdd            vdd  sg13_lv_pmos w=2u     l=0.13u  ; mutex request and 2 fF
xmn_out_replica  centre_first   ready_replica  vss            vss  sg13_lv_nmos w=0.7u   l=0.13u  ; mutex request and 2 fF

.ends first_arrival
