* ----------------------------------------------------------------------------
* last_arrival.spice   Last neighbour arrival and centre replica
* ----------------------------------------------------------------------------

.subckt last_arrival vdd vss arrival1 arrival2 arrival3 arrival4 arrival5 arrival6
+ arrival7 arrival8 centre last centre_last

* ----------------------------------------------------------------------------
* NAND4, arrivals 1 to 4
* ----------------------------------------------------------------------------
* Each arrival net drives two legs, so their width is held down by the
* gate charge that the energy row counts in every evaluation.

* pull-down, two legs in reversed order
xmn_leg14_11     wait14         arrival1       fall14_11      vss  sg13_lv_nmos w=2.2u   l=0.13u  ; edge drive, within the energy row
xmn_leg14_12     fall14_11      arrival2       fall14_12      vss  sg13_lv_nmos w=2.2u   l=0.13u  ; edge drive, within the energy row
xmn_leg14_13     fall14_12      arrival3       fall14_13      vss  sg13_lv_nmos w=2.2u   l=0.13u  ; edge drive, within the energy row
xmn_leg14_14     fall14_13      arrival4       vss            vss  sg13_lv_nmos w=2.2u   l=0.13u  ; edge drive, within the energy row
xmn_leg14_21     wait14         arrival4       fall14_21      vss  sg13_lv_nmos w=2.2u   l=0.13u  ; edge drive, within the energy row
xmn_leg14_22     fall14_21      arrival3       fall14_22      vss  sg13_lv_nmos w=2.2u   l=0.13u  ; edge drive, within the energy row
xmn_leg14_23     fall14_22      arrival2       fall14_23      vss  sg13_lv_nmos w=2.2u   l=0.13u  ; edge drive, within the energy row
xmn_leg14_24     fall14_23      arrival1       vss            vss  sg13_lv_nmos w=2.2u   l=0.13u  ; edge drive, within the energy row

* pull-up
xmp_pull14_1     wait14         arrival1       vdd            vdd  sg13_lv_pmos w=0.3u   l=0.13u  ; reset only
xmp_pull14_2     wait14         arrival2       vdd            vdd  sg13_lv_pmos w=0.3u   l=0.13u  ; reset only
xmp_pull14_3     wait14         arrival3       vdd            vdd  sg13_lv_pmos w=0.3u   l=0.13u  ; reset only
xmp_pull14_4     wait14         arrival4       vdd            vdd  sg13_lv_pmos w=0.3u   l=0.13u  ; reset only

* ----------------------------------------------------------------------------
* NAND4, arrivals 5 to 8
* ----------------------------------------------------------------------------

* pull-down, two legs in reversed order
xmn_leg58_11     wait58         arrival5       fall58_11      vss  sg13_lv_nmos w=2.2u   l=0.13u  ; edge drive, within the energy row
xmn_leg58_12     fall58_11      arrival6       fall58_12      vss  sg13_lv_nmos w=2.2u   l=0.13u  ; edge drive, within the energy row
xmn_leg58_13     fall58_12      arrival7       fall58_13      vss  sg13_lv_nmos w=2.2u   l=0.13u  ; edge drive, within the energy row
xmn_leg58_14     fall58_13      arrival8       vss            vss  sg13_lv_nmos w=2.2u   l=0.13u  ; edge drive, within the energy row
xmn_leg58_21     wait58         arrival8       fall58_21      vss  sg13_lv_nmos w=2.2u   l=0.13u  ; edge drive, within the energy row
xmn_leg58_22     fall58_21      arrival7       fall58_22      vss  sg13_lv_nmos w=2.2u   l=0.13u  ; edge drive, within the energy row
xmn_leg58_23     fall58_22      arrival6       fall58_23      vss  sg13_lv_nmos w=2.2u   l=0.13u  ; edge drive, within the energy row
xmn_leg58_24     fall58_23      arrival5       vss            vss  sg13_lv_nmos w=2.2u   l=0.13u  ; edge drive, within the energy row

* pull-up
xmp_pull58_1     wait58         arrival5       vdd            vdd  sg13_lv_pmos w=0.3u   l=0.13u  ; reset only
xmp_pull58_2     wait58         arrival6       vdd            vdd  sg13_lv_pmos w=0.3u   l=0.13u  ; reset only
xmp_pull58_3     wait58         arrival7       vdd            vdd  sg13_lv_pmos w=0.3u   l=0.13u  ; reset only
xmp_pull58_4     wait58         arrival8       vdd            vdd  sg13_lv_pmos w=0.3u   l=0.13u  ; reset only

* ----------------------------------------------------------------------------
* NAND4, replica, centre only
* ----------------------------------------------------------------------------
* The devices on the tied inputs are 1.40u wide against 2.2u in the tree. They
* load no arrival net and slow the replica a few ps, which puts centre_last
* between the tree's fastest path (one last input) and its slowest (several
* last inputs ramping together), so a near tie is decided by the centre's
* true lag. The NOR2 and buffer behind it are exact copies of the tree's.

* pull-down, two legs in reversed order
xmn_leg0_11      wait0          centre         fall0_11       vss  sg13_lv_nmos w=2.2u   l=0.13u  ; edge drive, within the energy row
xmn_leg0_12      fall0_11       vdd            fall0_12       vss  sg13_lv_nmos w=1.40u  l=0.13u  ; bias toward the neighbours
xmn_leg0_13      fall0_12       vdd            fall0_13       vss  sg13_lv_nmos w=1.40u  l=0.13u  ; bias toward the neighbours
xmn_leg0_14      fall0_13       vdd            vss            vss  sg13_lv_nmos w=1.40u  l=0.13u  ; bias toward the neighbours
xmn_leg0_21      wait0          vdd            fall0_21       vss  sg13_lv_nmos w=1.40u  l=0.13u  ; bias toward the neighbours
xmn_leg0_22      fall0_21       vdd            fall0_22       vss  sg13_lv_nmos w=1.40u  l=0.13u  ; bias toward the neighbours
xmn_leg0_23      fall0_22       vdd            fall0_23       vss  sg13_lv_nmos w=1.40u  l=0.13u  ; bias toward the neighbours
xmn_leg0_24      fall0_23       centre         vss            vss  sg13_lv_nmos w=2.2u   l=0.13u  ; edge drive, within the energy row

* pull-up
xmp_pull0_1      wait0          centre         vdd            vdd  sg13_lv_pmos w=0.3u   l=0.13u  ; reset only
xmp_pull0_2      wait0          vdd            vdd            vdd  sg13_lv_pmos w=0.3u   l=0.13u  ; reset only
xmp_pull0_3      wait0          vdd            vdd            vdd  sg13_lv_pmos w=0.3u   l=0.13u  ; reset only
xmp_pull0_4      wait0          vdd            vdd            vdd  sg13_lv_pmos w=0.3u   l=0.13u  ; reset only

* ----------------------------------------------------------------------------
* NOR2, tree
* ----------------------------------------------------------------------------

* pull-up, two legs in reversed order
xmp_tree_1a      all            wait14         rise_tree_1    vdd  sg13_lv_pmos w=2u     l=0.13u  ; edge drive
xmp_tree_1b      rise_tree_1    wait58         vdd            vdd  sg13_lv_pmos w=2u     l=0.13u  ; edge drive
xmp_tree_2b      all            wait58         rise_tree_2    vdd  sg13_lv_pmos w=2u     l=0.13u  ; edge drive
xmp_tree_2a      rise_tree_2    wait14         vdd            vdd  sg13_lv_pmos w=2u     l=0.13u  ; edge drive

* pull-down
xmn_tree_a       all            wait14         vss            vss  sg13_lv_nmos w=0.3u   l=0.13u  ; reset only
xmn_tree_b       all            wait58         vss            vss  sg13_lv_nmos w=0.3u   l=0.13u  ; reset only

* ----------------------------------------------------------------------------
* NOR2, replica
* ----------------------------------------------------------------------------

* pull-up, two legs in reversed order
xmp_replica_1a   all0           wait0          rise_replica_1 vdd  sg13_lv_pmos w=2u     l=0.13u  ; edge drive
xmp_replica_1b   rise_replica_1 vss            vdd            vdd  sg13_lv_pmos w=2u     l=0.13u  ; edge drive
xmp_replica_2b   all0           vss            rise_replica_2 vdd  sg13_lv_pmos w=2u     l=0.13u  ; edge drive
xmp_replica_2a   rise_replica_2 wait0          vdd            vdd  sg13_lv_pmos w=2u     l=0.13u  ; edge drive

* pull-down
xmn_replica_a    all0           wait0          vss            vss  sg13_lv_nmos w=0.3u   l=0.13u  ; reset only
xmn_replica_b    all0           vss            vss            vss  sg13_lv_nmos w=0.3u   l=0.13u  ; reset only

* ----------------------------------------------------------------------------
* Output buffers, identical for tree and replica
* ----------------------------------------------------------------------------
* Every mutex request gets the same edge whatever the number of inputs
* switching, so the mutex decides at the crossing-time difference.

* last
xmp_buf_tree     ready_tree     all            vdd            vdd  sg13_lv_pmos w=0.8u   l=0.13u  ; light on the detector output
xmn_buf_tree     ready_tree     all            vss            vss  sg13_lv_nmos w=0.8u   l=0.13u  ; light on the detector output
xmp_out_tree     last           ready_tree     vdd            vdd  sg13_lv_pmos w=2u     l=0.13u  ; mutex request and 2 fF
xmn_out_tree     last           ready_tree     vss            vss  sg13_lv_nmos w=0.7u   l=0.13u  ; mutex request and 2 fF

* centre_last
xmp_buf_replica  ready_replica  all0           vdd            vdd  sg13_lv_pmos w=0.8u   l=0.13u  ; light on the detector output
xmn_buf_replica  ready_replica  all0           vss            vss  sg13_lv_nmos w=0.8u   l=0.13u  ; light on the detector output
xmp_out_replica  centre_last    ready_replica  vdd            vdd  sg13_lv_pmos w=2u     l=0.13u  ; mutex request and 2 fF
xmn_out_replica  centre_last    ready_replica  vss            vss  sg13_lv_nmos w=0.7u   l=0.13u  ; mutex request and 2 fF

.ends last_arrival
