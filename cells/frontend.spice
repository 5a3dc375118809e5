* ----------------------------------------------------------------------------
* frontend.spice   Pixel discharge branch and threshold buffer
* ----------------------------------------------------------------------------

.subckt frontend vdd vss pixel precharge_n evaluate force arrival

* precharge
xmp_pre    node   precharge_n vdd    vdd sg13_lv_pmos w=1u    l=0.13u

* node capacitor, bottom plate on vss
xc_node    node   vss          cap_cmim w=7u l=7u

* evaluate switch on the drain side of the pixel device
xmn_eval   node   evaluate     drain  vss sg13_lv_nmos w=1u    l=0.13u

* pixel device as four series segments
xmn_pix1   drain  pixel        s1     vss sg13_lv_nmos w=0.9u  l=2u
xmn_pix2   s1     pixel        s2     vss sg13_lv_nmos w=0.9u  l=2u
xmn_pix3   s2     pixel        s3     vss sg13_lv_nmos w=0.9u  l=2u
xmn_pix4   s3     pixel        vss    vss sg13_lv_nmos w=0.9u  l=2u

* test pull-down
xmn_test   node   force        vss    vss sg13_lv_nmos w=0.5u  l=0.5u

* threshold inverter
xmp_th     sense  node         vdd    vdd sg13_lv_pmos w=2u    l=1u
xmn_th     sense  node         vss    vss sg13_lv_nmos w=1u    l=1u

* buffers
xmp_b1     sharp  sense        vdd    vdd sg13_lv_pmos w=1u    l=0.13u
xmn_b1     sharp  sense        vss    vss sg13_lv_nmos w=0.5u  l=0.13u
xmp_b2     arrival sharp       vdd    vdd sg13_lv_pmos w=3u    l=0.13u
xmn_b2     arrival sharp       vss    vss sg13_lv_nmos w=1.5u  l=0.13u

.ends frontend
