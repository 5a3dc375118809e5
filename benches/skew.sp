* ----------------------------------------------------------------------------
* skew.sp   Detector tree spread and replica bias
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

vsupply        supply    0         {vdd}
rsupply        supply    vdd       1

* ----------------------------------------------------------------------------
* Arrival drivers
* ----------------------------------------------------------------------------
* Net a0 is the centre, a1 to a8 the neighbours. Each copies the last two
* inverters of frontend.spice and carries 5 fF of wire.

rdrive0      drive0   in0      200
xmp_falling0 falling0 in0      vdd  vdd  sg13_lv_pmos w=2u   l=0.13u
xmn_falling0 falling0 in0      0    0    sg13_lv_nmos w=1u   l=0.13u
xmp_arrive0  a0       falling0 vdd  vdd  sg13_lv_pmos w=4u   l=0.13u ng=2
xmn_arrive0  a0       falling0 0    0    sg13_lv_nmos w=2u   l=0.13u ng=2
cwire0       a0       0         5f

rdrive1      drive1   in1      200
xmp_falling1 falling1 in1      vdd  vdd  sg13_lv_pmos w=2u   l=0.13u
xmn_falling1 falling1 in1      0    0    sg13_lv_nmos w=1u   l=0.13u
xmp_arrive1  a1       falling1 vdd  vdd  sg13_lv_pmos w=4u   l=0.13u ng=2
xmn_arrive1  a1       falling1 0    0    sg13_lv_nmos w=2u   l=0.13u ng=2
cwire1       a1       0         5f

rdrive2      drive2   in2      200
xmp_falling2 falling2 in2      vdd  vdd  sg13_lv_pmos w=2u   l=0.13u
xmn_falling2 falling2 in2      0    0    sg13_lv_nmos w=1u   l=0.13u
xmp_arrive2  a2       falling2 vdd  vdd  sg13_lv_pmos w=4u   l=0.13u ng=2
xmn_arrive2  a2       falling2 0    0    sg13_lv_nmos w=2u   l=0.13u ng=2
cwire2       a2       0         5f

rdrive3      drive3   in3      200
xmp_falling3 falling3 in3      vdd  vdd  sg13_lv_pmos w=2u   l=0.13u
xmn_falling3 falling3 in3      0    0    sg13_lv_nmos w=1u   l=0.13u
xmp_arrive3  a3       falling3 vdd  vdd  sg13_lv_pmos w=4u   l=0.13u ng=2
xmn_arrive3  a3       falling3 0    0    sg13_lv_nmos w=2u   l=0.13u ng=2
cwire3       a3       0         5f

rdrive4      drive4   in4      200
xmp_falling4 falling4 in4      vdd  vdd  sg13_lv_pmos w=2u   l=0.13u
xmn_falling4 falling4 in4      0    0    sg13_lv_nmos w=1u   l=0.13u
xmp_arrive4  a4       falling4 vdd  vdd  sg13_lv_pmos w=4u   l=0.13u ng=2
xmn_arrive4  a4       falling4 0    0    sg13_lv_nmos w=2u   l=0.13u ng=2
cwire4       a4       0         5f

rdrive5      drive5   in5      200
xmp_falling5 falling5 in5      vdd  vdd  sg13_lv_pmos w=2u   l=0.13u
xmn_falling5 falling5 in5      0    0    sg13_lv_nmos w=1u   l=0.13u
xmp_arrive5  a5       falling5 vdd  vdd  sg13_lv_pmos w=4u   l=0.13u ng=2
xmn_arrive5  a5       falling5 0    0    sg13_lv_nmos w=2u   l=0.13u ng=2
cwire5       a5       0         5f

rdrive6      drive6   in6      200
xmp_falling6 falling6 in6      vdd  vdd  sg13_lv_pmos w=2u   l=0.13u
xmn_falling6 falling6 in6      0    0    sg13_lv_nmos w=1u   l=0.13u
xmp_arrive6  a6       falling6 vdd  vdd  sg13_lv_pmos w=4u   l=0.13u ng=2
xmn_arrive6  a6       falling6 0    0    sg13_lv_nmos w=2u   l=0.13u ng=2
cwire6       a6       0         5f

rdrive7      drive7   in7      200
xmp_falling7 falling7 in7      vdd  vdd  sg13_lv_pmos w=2u   l=0.13u
xmn_falling7 falling7 in7      0    0    sg13_lv_nmos w=1u   l=0.13u
xmp_arrive7  a7       falling7 vdd  vdd  sg13_lv_pmos w=4u   l=0.13u ng=2
xmn_arrive7  a7       falling7 0    0    sg13_lv_nmos w=2u   l=0.13u ng=2
cwire7       a7       0         5f

rdrive8      drive8   in8      200
xmp_falling8 falling8 in8      vdd  vdd  sg13_lv_pmos w=2u   l=0.13u
xmn_falling8 falling8 in8      0    0    sg13_lv_nmos w=1u   l=0.13u
xmp_arrive8  a8       falling8 vdd  vdd  sg13_lv_pmos w=4u   l=0.13u ng=2
xmn_arrive8  a8       falling8 0    0    sg13_lv_nmos w=2u   l=0.13u ng=2
cwire8       a8       0         5f
* ----------------------------------------------------------------------------
* Detectors
* ----------------------------------------------------------------------------

xfirst         vdd 0 a1 a2 a3 a4 a5 a6 a7 a8 a0 first centre_first first_arrival
xlast          vdd 0 a1 a2 a3 a4 a5 a6 a7 a8 a0 last  centre_last  last_arrival

* ----------------------------------------------------------------------------
* Output loads
* ----------------------------------------------------------------------------
* Each output sees 2 fF of wire and the request pin of a mutex whose other
* request is held high. That latch never flips, so all four paths are timed
* against the same load and none of them sees a winner's kickback.

cwire_first         first         0  2f
cwire_centre_first  centre_first  0  2f
cwire_last          last          0  2f
cwire_centre_last   centre_last   0  2f

xload_first         vdd 0 first        vdd grant_first        held_first        mutex
xload_centre_first  vdd 0 centre_first vdd grant_centre_first held_centre_first mutex
xload_last          vdd 0 last         vdd grant_last         held_last         mutex
xload_centre_last   vdd 0 centre_last  vdd grant_centre_last  held_centre_last  mutex

* ----------------------------------------------------------------------------
* Arrival patterns
* ----------------------------------------------------------------------------
* Written by benches/skew_stimulus.py. Every net rises exactly once per event,
* and event 0 only settles the floating stack nodes.

.csparam skew_events = 67
.csparam skew_period = 3000e-12

vdrive0 drive0 0 pwl(0 0
+ 100p 0 150p {vdd} 1500p {vdd} 1550p 0
+ 3100p 0 3150p {vdd} 4500p {vdd} 4550p 0
+ 6100p 0 6150p {vdd} 7500p {vdd} 7550p 0
+ 9100p 0 9150p {vdd} 10500p {vdd} 10550p 0
+ 12100p 0 12150p {vdd} 13500p {vdd} 13550p 0
+ 15100p 0 15150p {vdd} 16500p {vdd} 16550p 0
+ 18100p 0 18150p {vdd} 19500p {vdd} 19550p 0
+ 21100p 0 21150p {vdd} 22500p {vdd} 22550p 0
+ 24100p 0 24150p {vdd} 25500p {vdd} 25550p 0
+ 27100p 0 27150p {vdd} 28500p {vdd} 28550p 0
+ 30100p 0 30150p {vdd} 31500p {vdd} 31550p 0
+ 33100p 0 33150p {vdd} 34500p {vdd} 34550p 0
+ 36100p 0 36150p {vdd} 37500p {vdd} 37550p 0
+ 39100p 0 39150p {vdd} 40500p {vdd} 40550p 0
+ 42100p 0 42150p {vdd} 43500p {vdd} 43550p 0
+ 45100p 0 45150p {vdd} 46500p {vdd} 46550p 0
+ 48100p 0 48150p {vdd} 49500p {vdd} 49550p 0
+ 51100p 0 51150p {vdd} 52500p {vdd} 52550p 0
+ 54100p 0 54150p {vdd} 55500p {vdd} 55550p 0
+ 57100p 0 57150p {vdd} 58500p {vdd} 58550p 0
+ 60100p 0 60150p {vdd} 61500p {vdd} 61550p 0
+ 63100p 0 63150p {vdd} 64500p {vdd} 64550p 0
+ 66100p 0 66150p {vdd} 67500p {vdd} 67550p 0
+ 69100p 0 69150p {vdd} 70500p {vdd} 70550p 0
+ 72100p 0 72150p {vdd} 73500p {vdd} 73550p 0
+ 75100p 0 75150p {vdd} 76500p {vdd} 76550p 0
+ 78100p 0 78150p {vdd} 79500p {vdd} 79550p 0
+ 81100p 0 81150p {vdd} 82500p {vdd} 82550p 0
+ 84100p 0 84150p {vdd} 85500p {vdd} 85550p 0
+ 87100p 0 87150p {vdd} 88500p {vdd} 88550p 0
+ 90100p 0 90150p {vdd} 91500p {vdd} 91550p 0
+ 93100p 0 93150p {vdd} 94500p {vdd} 94550p 0
+ 96100p 0 96150p {vdd} 97500p {vdd} 97550p 0
+ 99100p 0 99150p {vdd} 100500p {vdd} 100550p 0
+ 102100p 0 102150p {vdd} 103500p {vdd} 103550p 0
+ 105100p 0 105150p {vdd} 106500p {vdd} 106550p 0
+ 108100p 0 108150p {vdd} 109500p {vdd} 109550p 0
+ 111100p 0 111150p {vdd} 112500p {vdd} 112550p 0
+ 114100p 0 114150p {vdd} 115500p {vdd} 115550p 0
+ 117100p 0 117150p {vdd} 118500p {vdd} 118550p 0
+ 120100p 0 120150p {vdd} 121500p {vdd} 121550p 0
+ 123100p 0 123150p {vdd} 124500p {vdd} 124550p 0
+ 126100p 0 126150p {vdd} 127500p {vdd} 127550p 0
+ 129100p 0 129150p {vdd} 130500p {vdd} 130550p 0
+ 132100p 0 132150p {vdd} 133500p {vdd} 133550p 0
+ 135100p 0 135150p {vdd} 136500p {vdd} 136550p 0
+ 138100p 0 138150p {vdd} 139500p {vdd} 139550p 0
+ 141100p 0 141150p {vdd} 142500p {vdd} 142550p 0
+ 144100p 0 144150p {vdd} 145500p {vdd} 145550p 0
+ 147100p 0 147150p {vdd} 148500p {vdd} 148550p 0
+ 150100p 0 150150p {vdd} 151500p {vdd} 151550p 0
+ 153100p 0 153150p {vdd} 154500p {vdd} 154550p 0
+ 156100p 0 156150p {vdd} 157500p {vdd} 157550p 0
+ 159100p 0 159150p {vdd} 160500p {vdd} 160550p 0
+ 162100p 0 162150p {vdd} 163500p {vdd} 163550p 0
+ 165100p 0 165150p {vdd} 166500p {vdd} 166550p 0
+ 168100p 0 168150p {vdd} 169500p {vdd} 169550p 0
+ 171100p 0 171150p {vdd} 172500p {vdd} 172550p 0
+ 174100p 0 174150p {vdd} 175500p {vdd} 175550p 0
+ 177100p 0 177150p {vdd} 178500p {vdd} 178550p 0
+ 180100p 0 180150p {vdd} 181500p {vdd} 181550p 0
+ 183100p 0 183150p {vdd} 184500p {vdd} 184550p 0
+ 186100p 0 186150p {vdd} 187500p {vdd} 187550p 0
+ 189100p 0 189150p {vdd} 190500p {vdd} 190550p 0
+ 192100p 0 192150p {vdd} 193500p {vdd} 193550p 0
+ 195100p 0 195150p {vdd} 196500p {vdd} 196550p 0
+ 198100p 0 198150p {vdd} 199500p {vdd} 199550p 0
+ )
vdrive1 drive1 0 pwl(0 0
+ 400p 0 450p {vdd} 1500p {vdd} 1550p 0
+ 3400p 0 3450p {vdd} 4500p {vdd} 4550p 0
+ 6800p 0 6850p {vdd} 7500p {vdd} 7550p 0
+ 9800p 0 9850p {vdd} 10500p {vdd} 10550p 0
+ 12400p 0 12450p {vdd} 13500p {vdd} 13550p 0
+ 15800p 0 15850p {vdd} 16500p {vdd} 16550p 0
+ 18400p 0 18450p {vdd} 19500p {vdd} 19550p 0
+ 21800p 0 21850p {vdd} 22500p {vdd} 22550p 0
+ 24400p 0 24450p {vdd} 25500p {vdd} 25550p 0
+ 27800p 0 27850p {vdd} 28500p {vdd} 28550p 0
+ 30400p 0 30450p {vdd} 31500p {vdd} 31550p 0
+ 33800p 0 33850p {vdd} 34500p {vdd} 34550p 0
+ 36400p 0 36450p {vdd} 37500p {vdd} 37550p 0
+ 39800p 0 39850p {vdd} 40500p {vdd} 40550p 0
+ 42400p 0 42450p {vdd} 43500p {vdd} 43550p 0
+ 45800p 0 45850p {vdd} 46500p {vdd} 46550p 0
+ 48400p 0 48450p {vdd} 49500p {vdd} 49550p 0
+ 51400p 0 51450p {vdd} 52500p {vdd} 52550p 0
+ 54800p 0 54850p {vdd} 55500p {vdd} 55550p 0
+ 57800p 0 57850p {vdd} 58500p {vdd} 58550p 0
+ 60400p 0 60450p {vdd} 61500p {vdd} 61550p 0
+ 63800p 0 63850p {vdd} 64500p {vdd} 64550p 0
+ 66400p 0 66450p {vdd} 67500p {vdd} 67550p 0
+ 69800p 0 69850p {vdd} 70500p {vdd} 70550p 0
+ 72400p 0 72450p {vdd} 73500p {vdd} 73550p 0
+ 75400p 0 75450p {vdd} 76500p {vdd} 76550p 0
+ 78800p 0 78850p {vdd} 79500p {vdd} 79550p 0
+ 81800p 0 81850p {vdd} 82500p {vdd} 82550p 0
+ 84400p 0 84450p {vdd} 85500p {vdd} 85550p 0
+ 87400p 0 87450p {vdd} 88500p {vdd} 88550p 0
+ 90800p 0 90850p {vdd} 91500p {vdd} 91550p 0
+ 93800p 0 93850p {vdd} 94500p {vdd} 94550p 0
+ 96400p 0 96450p {vdd} 97500p {vdd} 97550p 0
+ 99800p 0 99850p {vdd} 100500p {vdd} 100550p 0
+ 102400p 0 102450p {vdd} 103500p {vdd} 103550p 0
+ 105800p 0 105850p {vdd} 106500p {vdd} 106550p 0
+ 108400p 0 108450p {vdd} 109500p {vdd} 109550p 0
+ 111400p 0 111450p {vdd} 112500p {vdd} 112550p 0
+ 114800p 0 114850p {vdd} 115500p {vdd} 115550p 0
+ 117400p 0 117450p {vdd} 118500p {vdd} 118550p 0
+ 120800p 0 120850p {vdd} 121500p {vdd} 121550p 0
+ 123400p 0 123450p {vdd} 124500p {vdd} 124550p 0
+ 126800p 0 126850p {vdd} 127500p {vdd} 127550p 0
+ 129400p 0 129450p {vdd} 130500p {vdd} 130550p 0
+ 132800p 0 132850p {vdd} 133500p {vdd} 133550p 0
+ 135400p 0 135450p {vdd} 136500p {vdd} 136550p 0
+ 138800p 0 138850p {vdd} 139500p {vdd} 139550p 0
+ 141400p 0 141450p {vdd} 142500p {vdd} 142550p 0
+ 144800p 0 144850p {vdd} 145500p {vdd} 145550p 0
+ 147400p 0 147450p {vdd} 148500p {vdd} 148550p 0
+ 150800p 0 150850p {vdd} 151500p {vdd} 151550p 0
+ 153400p 0 153450p {vdd} 154500p {vdd} 154550p 0
+ 156800p 0 156850p {vdd} 157500p {vdd} 157550p 0
+ 159400p 0 159450p {vdd} 160500p {vdd} 160550p 0
+ 162800p 0 162850p {vdd} 163500p {vdd} 163550p 0
+ 165400p 0 165450p {vdd} 166500p {vdd} 166550p 0
+ 168800p 0 168850p {vdd} 169500p {vdd} 169550p 0
+ 171400p 0 171450p {vdd} 172500p {vdd} 172550p 0
+ 174800p 0 174850p {vdd} 175500p {vdd} 175550p 0
+ 177400p 0 177450p {vdd} 178500p {vdd} 178550p 0
+ 180800p 0 180850p {vdd} 181500p {vdd} 181550p 0
+ 183400p 0 183450p {vdd} 184500p {vdd} 184550p 0
+ 186800p 0 186850p {vdd} 187500p {vdd} 187550p 0
+ 189400p 0 189450p {vdd} 190500p {vdd} 190550p 0
+ 192400p 0 192450p {vdd} 193500p {vdd} 193550p 0
+ 195400p 0 195450p {vdd} 196500p {vdd} 196550p 0
+ 198540p 0 198590p {vdd} 199500p {vdd} 199550p 0
+ )
vdrive2 drive2 0 pwl(0 0
+ 400p 0 450p {vdd} 1500p {vdd} 1550p 0
+ 3800p 0 3850p {vdd} 4500p {vdd} 4550p 0
+ 6400p 0 6450p {vdd} 7500p {vdd} 7550p 0
+ 9400p 0 9450p {vdd} 10500p {vdd} 10550p 0
+ 12800p 0 12850p {vdd} 13500p {vdd} 13550p 0
+ 15800p 0 15850p {vdd} 16500p {vdd} 16550p 0
+ 18400p 0 18450p {vdd} 19500p {vdd} 19550p 0
+ 21800p 0 21850p {vdd} 22500p {vdd} 22550p 0
+ 24400p 0 24450p {vdd} 25500p {vdd} 25550p 0
+ 27800p 0 27850p {vdd} 28500p {vdd} 28550p 0
+ 30400p 0 30450p {vdd} 31500p {vdd} 31550p 0
+ 33800p 0 33850p {vdd} 34500p {vdd} 34550p 0
+ 36400p 0 36450p {vdd} 37500p {vdd} 37550p 0
+ 39800p 0 39850p {vdd} 40500p {vdd} 40550p 0
+ 42400p 0 42450p {vdd} 43500p {vdd} 43550p 0
+ 45800p 0 45850p {vdd} 46500p {vdd} 46550p 0
+ 48400p 0 48450p {vdd} 49500p {vdd} 49550p 0
+ 51400p 0 51450p {vdd} 52500p {vdd} 52550p 0
+ 54800p 0 54850p {vdd} 55500p {vdd} 55550p 0
+ 57800p 0 57850p {vdd} 58500p {vdd} 58550p 0
+ 60400p 0 60450p {vdd} 61500p {vdd} 61550p 0
+ 63800p 0 63850p {vdd} 64500p {vdd} 64550p 0
+ 66400p 0 66450p {vdd} 67500p {vdd} 67550p 0
+ 69800p 0 69850p {vdd} 70500p {vdd} 70550p 0
+ 72400p 0 72450p {vdd} 73500p {vdd} 73550p 0
+ 75800p 0 75850p {vdd} 76500p {vdd} 76550p 0
+ 78400p 0 78450p {vdd} 79500p {vdd} 79550p 0
+ 81400p 0 81450p {vdd} 82500p {vdd} 82550p 0
+ 84800p 0 84850p {vdd} 85500p {vdd} 85550p 0
+ 87800p 0 87850p {vdd} 88500p {vdd} 88550p 0
+ 90400p 0 90450p {vdd} 91500p {vdd} 91550p 0
+ 93400p 0 93450p {vdd} 94500p {vdd} 94550p 0
+ 96800p 0 96850p {vdd} 97500p {vdd} 97550p 0
+ 99800p 0 99850p {vdd} 100500p {vdd} 100550p 0
+ 102400p 0 102450p {vdd} 103500p {vdd} 103550p 0
+ 105800p 0 105850p {vdd} 106500p {vdd} 106550p 0
+ 108400p 0 108450p {vdd} 109500p {vdd} 109550p 0
+ 111405p 0 111455p {vdd} 112500p {vdd} 112550p 0
+ 114805p 0 114855p {vdd} 115500p {vdd} 115550p 0
+ 117410p 0 117460p {vdd} 118500p {vdd} 118550p 0
+ 120810p 0 120860p {vdd} 121500p {vdd} 121550p 0
+ 123420p 0 123470p {vdd} 124500p {vdd} 124550p 0
+ 126820p 0 126870p {vdd} 127500p {vdd} 127550p 0
+ 129450p 0 129500p {vdd} 130500p {vdd} 130550p 0
+ 132850p 0 132900p {vdd} 133500p {vdd} 133550p 0
+ 135800p 0 135850p {vdd} 136500p {vdd} 136550p 0
+ 138400p 0 138450p {vdd} 139500p {vdd} 139550p 0
+ 141800p 0 141850p {vdd} 142500p {vdd} 142550p 0
+ 144400p 0 144450p {vdd} 145500p {vdd} 145550p 0
+ 147800p 0 147850p {vdd} 148500p {vdd} 148550p 0
+ 150400p 0 150450p {vdd} 151500p {vdd} 151550p 0
+ 153800p 0 153850p {vdd} 154500p {vdd} 154550p 0
+ 156400p 0 156450p {vdd} 157500p {vdd} 157550p 0
+ 159400p 0 159450p {vdd} 160500p {vdd} 160550p 0
+ 162800p 0 162850p {vdd} 163500p {vdd} 163550p 0
+ 165400p 0 165450p {vdd} 166500p {vdd} 166550p 0
+ 168800p 0 168850p {vdd} 169500p {vdd} 169550p 0
+ 171800p 0 171850p {vdd} 172500p {vdd} 172550p 0
+ 174400p 0 174450p {vdd} 175500p {vdd} 175550p 0
+ 177410p 0 177460p {vdd} 178500p {vdd} 178550p 0
+ 180810p 0 180860p {vdd} 181500p {vdd} 181550p 0
+ 183450p 0 183500p {vdd} 184500p {vdd} 184550p 0
+ 186850p 0 186900p {vdd} 187500p {vdd} 187550p 0
+ 189400p 0 189450p {vdd} 190500p {vdd} 190550p 0
+ 192410p 0 192460p {vdd} 193500p {vdd} 193550p 0
+ 195450p 0 195500p {vdd} 196500p {vdd} 196550p 0
+ 198520p 0 198570p {vdd} 199500p {vdd} 199550p 0
+ )
vdrive3 drive3 0 pwl(0 0
+ 400p 0 450p {vdd} 1500p {vdd} 1550p 0
+ 3800p 0 3850p {vdd} 4500p {vdd} 4550p 0
+ 6400p 0 6450p {vdd} 7500p {vdd} 7550p 0
+ 9800p 0 9850p {vdd} 10500p {vdd} 10550p 0
+ 12400p 0 12450p {vdd} 13500p {vdd} 13550p 0
+ 15400p 0 15450p {vdd} 16500p {vdd} 16550p 0
+ 18800p 0 18850p {vdd} 19500p {vdd} 19550p 0
+ 21800p 0 21850p {vdd} 22500p {vdd} 22550p 0
+ 24400p 0 24450p {vdd} 25500p {vdd} 25550p 0
+ 27800p 0 27850p {vdd} 28500p {vdd} 28550p 0
+ 30400p 0 30450p {vdd} 31500p {vdd} 31550p 0
+ 33800p 0 33850p {vdd} 34500p {vdd} 34550p 0
+ 36400p 0 36450p {vdd} 37500p {vdd} 37550p 0
+ 39800p 0 39850p {vdd} 40500p {vdd} 40550p 0
+ 42400p 0 42450p {vdd} 43500p {vdd} 43550p 0
+ 45800p 0 45850p {vdd} 46500p {vdd} 46550p 0
+ 48400p 0 48450p {vdd} 49500p {vdd} 49550p 0
+ 51800p 0 51850p {vdd} 52500p {vdd} 52550p 0
+ 54400p 0 54450p {vdd} 55500p {vdd} 55550p 0
+ 57400p 0 57450p {vdd} 58500p {vdd} 58550p 0
+ 60800p 0 60850p {vdd} 61500p {vdd} 61550p 0
+ 63800p 0 63850p {vdd} 64500p {vdd} 64550p 0
+ 66400p 0 66450p {vdd} 67500p {vdd} 67550p 0
+ 69800p 0 69850p {vdd} 70500p {vdd} 70550p 0
+ 72400p 0 72450p {vdd} 73500p {vdd} 73550p 0
+ 75800p 0 75850p {vdd} 76500p {vdd} 76550p 0
+ 78400p 0 78450p {vdd} 79500p {vdd} 79550p 0
+ 81400p 0 81450p {vdd} 82500p {vdd} 82550p 0
+ 84800p 0 84850p {vdd} 85500p {vdd} 85550p 0
+ 87800p 0 87850p {vdd} 88500p {vdd} 88550p 0
+ 90400p 0 90450p {vdd} 91500p {vdd} 91550p 0
+ 93800p 0 93850p {vdd} 94500p {vdd} 94550p 0
+ 96400p 0 96450p {vdd} 97500p {vdd} 97550p 0
+ 99800p 0 99850p {vdd} 100500p {vdd} 100550p 0
+ 102400p 0 102450p {vdd} 103500p {vdd} 103550p 0
+ 105400p 0 105450p {vdd} 106500p {vdd} 106550p 0
+ 108800p 0 108850p {vdd} 109500p {vdd} 109550p 0
+ 111800p 0 111850p {vdd} 112500p {vdd} 112550p 0
+ 114400p 0 114450p {vdd} 115500p {vdd} 115550p 0
+ 117800p 0 117850p {vdd} 118500p {vdd} 118550p 0
+ 120400p 0 120450p {vdd} 121500p {vdd} 121550p 0
+ 123800p 0 123850p {vdd} 124500p {vdd} 124550p 0
+ 126400p 0 126450p {vdd} 127500p {vdd} 127550p 0
+ 129800p 0 129850p {vdd} 130500p {vdd} 130550p 0
+ 132400p 0 132450p {vdd} 133500p {vdd} 133550p 0
+ 135800p 0 135850p {vdd} 136500p {vdd} 136550p 0
+ 138400p 0 138450p {vdd} 139500p {vdd} 139550p 0
+ 141800p 0 141850p {vdd} 142500p {vdd} 142550p 0
+ 144400p 0 144450p {vdd} 145500p {vdd} 145550p 0
+ 147800p 0 147850p {vdd} 148500p {vdd} 148550p 0
+ 150400p 0 150450p {vdd} 151500p {vdd} 151550p 0
+ 153800p 0 153850p {vdd} 154500p {vdd} 154550p 0
+ 156400p 0 156450p {vdd} 157500p {vdd} 157550p 0
+ 159400p 0 159450p {vdd} 160500p {vdd} 160550p 0
+ 162800p 0 162850p {vdd} 163500p {vdd} 163550p 0
+ 165800p 0 165850p {vdd} 166500p {vdd} 166550p 0
+ 168400p 0 168450p {vdd} 169500p {vdd} 169550p 0
+ 171400p 0 171450p {vdd} 172500p {vdd} 172550p 0
+ 174800p 0 174850p {vdd} 175500p {vdd} 175550p 0
+ 177800p 0 177850p {vdd} 178500p {vdd} 178550p 0
+ 180400p 0 180450p {vdd} 181500p {vdd} 181550p 0
+ 183800p 0 183850p {vdd} 184500p {vdd} 184550p 0
+ 186400p 0 186450p {vdd} 187500p {vdd} 187550p 0
+ 189400p 0 189450p {vdd} 190500p {vdd} 190550p 0
+ 192420p 0 192470p {vdd} 193500p {vdd} 193550p 0
+ 195500p 0 195550p {vdd} 196500p {vdd} 196550p 0
+ 198500p 0 198550p {vdd} 199500p {vdd} 199550p 0
+ )
vdrive4 drive4 0 pwl(0 0
+ 400p 0 450p {vdd} 1500p {vdd} 1550p 0
+ 3800p 0 3850p {vdd} 4500p {vdd} 4550p 0
+ 6400p 0 6450p {vdd} 7500p {vdd} 7550p 0
+ 9800p 0 9850p {vdd} 10500p {vdd} 10550p 0
+ 12400p 0 12450p {vdd} 13500p {vdd} 13550p 0
+ 15800p 0 15850p {vdd} 16500p {vdd} 16550p 0
+ 18400p 0 18450p {vdd} 19500p {vdd} 19550p 0
+ 21400p 0 21450p {vdd} 22500p {vdd} 22550p 0
+ 24800p 0 24850p {vdd} 25500p {vdd} 25550p 0
+ 27800p 0 27850p {vdd} 28500p {vdd} 28550p 0
+ 30400p 0 30450p {vdd} 31500p {vdd} 31550p 0
+ 33800p 0 33850p {vdd} 34500p {vdd} 34550p 0
+ 36400p 0 36450p {vdd} 37500p {vdd} 37550p 0
+ 39800p 0 39850p {vdd} 40500p {vdd} 40550p 0
+ 42400p 0 42450p {vdd} 43500p {vdd} 43550p 0
+ 45800p 0 45850p {vdd} 46500p {vdd} 46550p 0
+ 48400p 0 48450p {vdd} 49500p {vdd} 49550p 0
+ 51800p 0 51850p {vdd} 52500p {vdd} 52550p 0
+ 54400p 0 54450p {vdd} 55500p {vdd} 55550p 0
+ 57400p 0 57450p {vdd} 58500p {vdd} 58550p 0
+ 60800p 0 60850p {vdd} 61500p {vdd} 61550p 0
+ 63800p 0 63850p {vdd} 64500p {vdd} 64550p 0
+ 66400p 0 66450p {vdd} 67500p {vdd} 67550p 0
+ 69800p 0 69850p {vdd} 70500p {vdd} 70550p 0
+ 72400p 0 72450p {vdd} 73500p {vdd} 73550p 0
+ 75400p 0 75450p {vdd} 76500p {vdd} 76550p 0
+ 78800p 0 78850p {vdd} 79500p {vdd} 79550p 0
+ 81800p 0 81850p {vdd} 82500p {vdd} 82550p 0
+ 84400p 0 84450p {vdd} 85500p {vdd} 85550p 0
+ 87800p 0 87850p {vdd} 88500p {vdd} 88550p 0
+ 90400p 0 90450p {vdd} 91500p {vdd} 91550p 0
+ 93800p 0 93850p {vdd} 94500p {vdd} 94550p 0
+ 96400p 0 96450p {vdd} 97500p {vdd} 97550p 0
+ 99400p 0 99450p {vdd} 100500p {vdd} 100550p 0
+ 102800p 0 102850p {vdd} 103500p {vdd} 103550p 0
+ 105800p 0 105850p {vdd} 106500p {vdd} 106550p 0
+ 108400p 0 108450p {vdd} 109500p {vdd} 109550p 0
+ 111800p 0 111850p {vdd} 112500p {vdd} 112550p 0
+ 114400p 0 114450p {vdd} 115500p {vdd} 115550p 0
+ 117800p 0 117850p {vdd} 118500p {vdd} 118550p 0
+ 120400p 0 120450p {vdd} 121500p {vdd} 121550p 0
+ 123800p 0 123850p {vdd} 124500p {vdd} 124550p 0
+ 126400p 0 126450p {vdd} 127500p {vdd} 127550p 0
+ 129800p 0 129850p {vdd} 130500p {vdd} 130550p 0
+ 132400p 0 132450p {vdd} 133500p {vdd} 133550p 0
+ 135800p 0 135850p {vdd} 136500p {vdd} 136550p 0
+ 138400p 0 138450p {vdd} 139500p {vdd} 139550p 0
+ 141800p 0 141850p {vdd} 142500p {vdd} 142550p 0
+ 144400p 0 144450p {vdd} 145500p {vdd} 145550p 0
+ 147800p 0 147850p {vdd} 148500p {vdd} 148550p 0
+ 150400p 0 150450p {vdd} 151500p {vdd} 151550p 0
+ 153800p 0 153850p {vdd} 154500p {vdd} 154550p 0
+ 156400p 0 156450p {vdd} 157500p {vdd} 157550p 0
+ 159400p 0 159450p {vdd} 160500p {vdd} 160550p 0
+ 162800p 0 162850p {vdd} 163500p {vdd} 163550p 0
+ 165800p 0 165850p {vdd} 166500p {vdd} 166550p 0
+ 168400p 0 168450p {vdd} 169500p {vdd} 169550p 0
+ 171800p 0 171850p {vdd} 172500p {vdd} 172550p 0
+ 174400p 0 174450p {vdd} 175500p {vdd} 175550p 0
+ 177800p 0 177850p {vdd} 178500p {vdd} 178550p 0
+ 180400p 0 180450p {vdd} 181500p {vdd} 181550p 0
+ 183800p 0 183850p {vdd} 184500p {vdd} 184550p 0
+ 186400p 0 186450p {vdd} 187500p {vdd} 187550p 0
+ 189400p 0 189450p {vdd} 190500p {vdd} 190550p 0
+ 192430p 0 192480p {vdd} 193500p {vdd} 193550p 0
+ 195550p 0 195600p {vdd} 196500p {vdd} 196550p 0
+ 198480p 0 198530p {vdd} 199500p {vdd} 199550p 0
+ )
vdrive5 drive5 0 pwl(0 0
+ 400p 0 450p {vdd} 1500p {vdd} 1550p 0
+ 3800p 0 3850p {vdd} 4500p {vdd} 4550p 0
+ 6400p 0 6450p {vdd} 7500p {vdd} 7550p 0
+ 9800p 0 9850p {vdd} 10500p {vdd} 10550p 0
+ 12400p 0 12450p {vdd} 13500p {vdd} 13550p 0
+ 15800p 0 15850p {vdd} 16500p {vdd} 16550p 0
+ 18400p 0 18450p {vdd} 19500p {vdd} 19550p 0
+ 21800p 0 21850p {vdd} 22500p {vdd} 22550p 0
+ 24400p 0 24450p {vdd} 25500p {vdd} 25550p 0
+ 27400p 0 27450p {vdd} 28500p {vdd} 28550p 0
+ 30800p 0 30850p {vdd} 31500p {vdd} 31550p 0
+ 33800p 0 33850p {vdd} 34500p {vdd} 34550p 0
+ 36400p 0 36450p {vdd} 37500p {vdd} 37550p 0
+ 39800p 0 39850p {vdd} 40500p {vdd} 40550p 0
+ 42400p 0 42450p {vdd} 43500p {vdd} 43550p 0
+ 45800p 0 45850p {vdd} 46500p {vdd} 46550p 0
+ 48400p 0 48450p {vdd} 49500p {vdd} 49550p 0
+ 51800p 0 51850p {vdd} 52500p {vdd} 52550p 0
+ 54400p 0 54450p {vdd} 55500p {vdd} 55550p 0
+ 57800p 0 57850p {vdd} 58500p {vdd} 58550p 0
+ 60400p 0 60450p {vdd} 61500p {vdd} 61550p 0
+ 63400p 0 63450p {vdd} 64500p {vdd} 64550p 0
+ 66800p 0 66850p {vdd} 67500p {vdd} 67550p 0
+ 69800p 0 69850p {vdd} 70500p {vdd} 70550p 0
+ 72400p 0 72450p {vdd} 73500p {vdd} 73550p 0
+ 75800p 0 75850p {vdd} 76500p {vdd} 76550p 0
+ 78400p 0 78450p {vdd} 79500p {vdd} 79550p 0
+ 81800p 0 81850p {vdd} 82500p {vdd} 82550p 0
+ 84400p 0 84450p {vdd} 85500p {vdd} 85550p 0
+ 87400p 0 87450p {vdd} 88500p {vdd} 88550p 0
+ 90800p 0 90850p {vdd} 91500p {vdd} 91550p 0
+ 93800p 0 93850p {vdd} 94500p {vdd} 94550p 0
+ 96400p 0 96450p {vdd} 97500p {vdd} 97550p 0
+ 99800p 0 99850p {vdd} 100500p {vdd} 100550p 0
+ 102400p 0 102450p {vdd} 103500p {vdd} 103550p 0
+ 105800p 0 105850p {vdd} 106500p {vdd} 106550p 0
+ 108400p 0 108450p {vdd} 109500p {vdd} 109550p 0
+ 111800p 0 111850p {vdd} 112500p {vdd} 112550p 0
+ 114400p 0 114450p {vdd} 115500p {vdd} 115550p 0
+ 117800p 0 117850p {vdd} 118500p {vdd} 118550p 0
+ 120400p 0 120450p {vdd} 121500p {vdd} 121550p 0
+ 123800p 0 123850p {vdd} 124500p {vdd} 124550p 0
+ 126400p 0 126450p {vdd} 127500p {vdd} 127550p 0
+ 129800p 0 129850p {vdd} 130500p {vdd} 130550p 0
+ 132400p 0 132450p {vdd} 133500p {vdd} 133550p 0
+ 135405p 0 135455p {vdd} 136500p {vdd} 136550p 0
+ 138805p 0 138855p {vdd} 139500p {vdd} 139550p 0
+ 141410p 0 141460p {vdd} 142500p {vdd} 142550p 0
+ 144810p 0 144860p {vdd} 145500p {vdd} 145550p 0
+ 147420p 0 147470p {vdd} 148500p {vdd} 148550p 0
+ 150820p 0 150870p {vdd} 151500p {vdd} 151550p 0
+ 153450p 0 153500p {vdd} 154500p {vdd} 154550p 0
+ 156850p 0 156900p {vdd} 157500p {vdd} 157550p 0
+ 159800p 0 159850p {vdd} 160500p {vdd} 160550p 0
+ 162400p 0 162450p {vdd} 163500p {vdd} 163550p 0
+ 165400p 0 165450p {vdd} 166500p {vdd} 166550p 0
+ 168800p 0 168850p {vdd} 169500p {vdd} 169550p 0
+ 171800p 0 171850p {vdd} 172500p {vdd} 172550p 0
+ 174400p 0 174450p {vdd} 175500p {vdd} 175550p 0
+ 177420p 0 177470p {vdd} 178500p {vdd} 178550p 0
+ 180820p 0 180870p {vdd} 181500p {vdd} 181550p 0
+ 183500p 0 183550p {vdd} 184500p {vdd} 184550p 0
+ 186900p 0 186950p {vdd} 187500p {vdd} 187550p 0
+ 189400p 0 189450p {vdd} 190500p {vdd} 190550p 0
+ 192440p 0 192490p {vdd} 193500p {vdd} 193550p 0
+ 195600p 0 195650p {vdd} 196500p {vdd} 196550p 0
+ 198460p 0 198510p {vdd} 199500p {vdd} 199550p 0
+ )
vdrive6 drive6 0 pwl(0 0
+ 400p 0 450p {vdd} 1500p {vdd} 1550p 0
+ 3800p 0 3850p {vdd} 4500p {vdd} 4550p 0
+ 6400p 0 6450p {vdd} 7500p {vdd} 7550p 0
+ 9800p 0 9850p {vdd} 10500p {vdd} 10550p 0
+ 12400p 0 12450p {vdd} 13500p {vdd} 13550p 0
+ 15800p 0 15850p {vdd} 16500p {vdd} 16550p 0
+ 18400p 0 18450p {vdd} 19500p {vdd} 19550p 0
+ 21800p 0 21850p {vdd} 22500p {vdd} 22550p 0
+ 24400p 0 24450p {vdd} 25500p {vdd} 25550p 0
+ 27800p 0 27850p {vdd} 28500p {vdd} 28550p 0
+ 30400p 0 30450p {vdd} 31500p {vdd} 31550p 0
+ 33400p 0 33450p {vdd} 34500p {vdd} 34550p 0
+ 36800p 0 36850p {vdd} 37500p {vdd} 37550p 0
+ 39800p 0 39850p {vdd} 40500p {vdd} 40550p 0
+ 42400p 0 42450p {vdd} 43500p {vdd} 43550p 0
+ 45800p 0 45850p {vdd} 46500p {vdd} 46550p 0
+ 48400p 0 48450p {vdd} 49500p {vdd} 49550p 0
+ 51800p 0 51850p {vdd} 52500p {vdd} 52550p 0
+ 54400p 0 54450p {vdd} 55500p {vdd} 55550p 0
+ 57800p 0 57850p {vdd} 58500p {vdd} 58550p 0
+ 60400p 0 60450p {vdd} 61500p {vdd} 61550p 0
+ 63400p 0 63450p {vdd} 64500p {vdd} 64550p 0
+ 66800p 0 66850p {vdd} 67500p {vdd} 67550p 0
+ 69800p 0 69850p {vdd} 70500p {vdd} 70550p 0
+ 72400p 0 72450p {vdd} 73500p {vdd} 73550p 0
+ 75800p 0 75850p {vdd} 76500p {vdd} 76550p 0
+ 78400p 0 78450p {vdd} 79500p {vdd} 79550p 0
+ 81800p 0 81850p {vdd} 82500p {vdd} 82550p 0
+ 84400p 0 84450p {vdd} 85500p {vdd} 85550p 0
+ 87800p 0 87850p {vdd} 88500p {vdd} 88550p 0
+ 90400p 0 90450p {vdd} 91500p {vdd} 91550p 0
+ 93800p 0 93850p {vdd} 94500p {vdd} 94550p 0
+ 96400p 0 96450p {vdd} 97500p {vdd} 97550p 0
+ 99800p 0 99850p {vdd} 100500p {vdd} 100550p 0
+ 102400p 0 102450p {vdd} 103500p {vdd} 103550p 0
+ 105400p 0 105450p {vdd} 106500p {vdd} 106550p 0
+ 108800p 0 108850p {vdd} 109500p {vdd} 109550p 0
+ 111800p 0 111850p {vdd} 112500p {vdd} 112550p 0
+ 114400p 0 114450p {vdd} 115500p {vdd} 115550p 0
+ 117800p 0 117850p {vdd} 118500p {vdd} 118550p 0
+ 120400p 0 120450p {vdd} 121500p {vdd} 121550p 0
+ 123800p 0 123850p {vdd} 124500p {vdd} 124550p 0
+ 126400p 0 126450p {vdd} 127500p {vdd} 127550p 0
+ 129800p 0 129850p {vdd} 130500p {vdd} 130550p 0
+ 132400p 0 132450p {vdd} 133500p {vdd} 133550p 0
+ 135800p 0 135850p {vdd} 136500p {vdd} 136550p 0
+ 138400p 0 138450p {vdd} 139500p {vdd} 139550p 0
+ 141800p 0 141850p {vdd} 142500p {vdd} 142550p 0
+ 144400p 0 144450p {vdd} 145500p {vdd} 145550p 0
+ 147800p 0 147850p {vdd} 148500p {vdd} 148550p 0
+ 150400p 0 150450p {vdd} 151500p {vdd} 151550p 0
+ 153800p 0 153850p {vdd} 154500p {vdd} 154550p 0
+ 156400p 0 156450p {vdd} 157500p {vdd} 157550p 0
+ 159800p 0 159850p {vdd} 160500p {vdd} 160550p 0
+ 162400p 0 162450p {vdd} 163500p {vdd} 163550p 0
+ 165400p 0 165450p {vdd} 166500p {vdd} 166550p 0
+ 168800p 0 168850p {vdd} 169500p {vdd} 169550p 0
+ 171400p 0 171450p {vdd} 172500p {vdd} 172550p 0
+ 174800p 0 174850p {vdd} 175500p {vdd} 175550p 0
+ 177430p 0 177480p {vdd} 178500p {vdd} 178550p 0
+ 180830p 0 180880p {vdd} 181500p {vdd} 181550p 0
+ 183550p 0 183600p {vdd} 184500p {vdd} 184550p 0
+ 186950p 0 187000p {vdd} 187500p {vdd} 187550p 0
+ 189400p 0 189450p {vdd} 190500p {vdd} 190550p 0
+ 192450p 0 192500p {vdd} 193500p {vdd} 193550p 0
+ 195650p 0 195700p {vdd} 196500p {vdd} 196550p 0
+ 198440p 0 198490p {vdd} 199500p {vdd} 199550p 0
+ )
vdrive7 drive7 0 pwl(0 0
+ 400p 0 450p {vdd} 1500p {vdd} 1550p 0
+ 3800p 0 3850p {vdd} 4500p {vdd} 4550p 0
+ 6400p 0 6450p {vdd} 7500p {vdd} 7550p 0
+ 9800p 0 9850p {vdd} 10500p {vdd} 10550p 0
+ 12400p 0 12450p {vdd} 13500p {vdd} 13550p 0
+ 15800p 0 15850p {vdd} 16500p {vdd} 16550p 0
+ 18400p 0 18450p {vdd} 19500p {vdd} 19550p 0
+ 21800p 0 21850p {vdd} 22500p {vdd} 22550p 0
+ 24400p 0 24450p {vdd} 25500p {vdd} 25550p 0
+ 27800p 0 27850p {vdd} 28500p {vdd} 28550p 0
+ 30400p 0 30450p {vdd} 31500p {vdd} 31550p 0
+ 33800p 0 33850p {vdd} 34500p {vdd} 34550p 0
+ 36400p 0 36450p {vdd} 37500p {vdd} 37550p 0
+ 39400p 0 39450p {vdd} 40500p {vdd} 40550p 0
+ 42800p 0 42850p {vdd} 43500p {vdd} 43550p 0
+ 45800p 0 45850p {vdd} 46500p {vdd} 46550p 0
+ 48400p 0 48450p {vdd} 49500p {vdd} 49550p 0
+ 51800p 0 51850p {vdd} 52500p {vdd} 52550p 0
+ 54400p 0 54450p {vdd} 55500p {vdd} 55550p 0
+ 57800p 0 57850p {vdd} 58500p {vdd} 58550p 0
+ 60400p 0 60450p {vdd} 61500p {vdd} 61550p 0
+ 63800p 0 63850p {vdd} 64500p {vdd} 64550p 0
+ 66400p 0 66450p {vdd} 67500p {vdd} 67550p 0
+ 69400p 0 69450p {vdd} 70500p {vdd} 70550p 0
+ 72800p 0 72850p {vdd} 73500p {vdd} 73550p 0
+ 75800p 0 75850p {vdd} 76500p {vdd} 76550p 0
+ 78400p 0 78450p {vdd} 79500p {vdd} 79550p 0
+ 81800p 0 81850p {vdd} 82500p {vdd} 82550p 0
+ 84400p 0 84450p {vdd} 85500p {vdd} 85550p 0
+ 87800p 0 87850p {vdd} 88500p {vdd} 88550p 0
+ 90400p 0 90450p {vdd} 91500p {vdd} 91550p 0
+ 93400p 0 93450p {vdd} 94500p {vdd} 94550p 0
+ 96800p 0 96850p {vdd} 97500p {vdd} 97550p 0
+ 99800p 0 99850p {vdd} 100500p {vdd} 100550p 0
+ 102400p 0 102450p {vdd} 103500p {vdd} 103550p 0
+ 105800p 0 105850p {vdd} 106500p {vdd} 106550p 0
+ 108400p 0 108450p {vdd} 109500p {vdd} 109550p 0
+ 111800p 0 111850p {vdd} 112500p {vdd} 112550p 0
+ 114400p 0 114450p {vdd} 115500p {vdd} 115550p 0
+ 117800p 0 117850p {vdd} 118500p {vdd} 118550p 0
+ 120400p 0 120450p {vdd} 121500p {vdd} 121550p 0
+ 123800p 0 123850p {vdd} 124500p {vdd} 124550p 0
+ 126400p 0 126450p {vdd} 127500p {vdd} 127550p 0
+ 129800p 0 129850p {vdd} 130500p {vdd} 130550p 0
+ 132400p 0 132450p {vdd} 133500p {vdd} 133550p 0
+ 135800p 0 135850p {vdd} 136500p {vdd} 136550p 0
+ 138400p 0 138450p {vdd} 139500p {vdd} 139550p 0
+ 141800p 0 141850p {vdd} 142500p {vdd} 142550p 0
+ 144400p 0 144450p {vdd} 145500p {vdd} 145550p 0
+ 147800p 0 147850p {vdd} 148500p {vdd} 148550p 0
+ 150400p 0 150450p {vdd} 151500p {vdd} 151550p 0
+ 153800p 0 153850p {vdd} 154500p {vdd} 154550p 0
+ 156400p 0 156450p {vdd} 157500p {vdd} 157550p 0
+ 159800p 0 159850p {vdd} 160500p {vdd} 160550p 0
+ 162400p 0 162450p {vdd} 163500p {vdd} 163550p 0
+ 165800p 0 165850p {vdd} 166500p {vdd} 166550p 0
+ 168400p 0 168450p {vdd} 169500p {vdd} 169550p 0
+ 171800p 0 171850p {vdd} 172500p {vdd} 172550p 0
+ 174400p 0 174450p {vdd} 175500p {vdd} 175550p 0
+ 177800p 0 177850p {vdd} 178500p {vdd} 178550p 0
+ 180400p 0 180450p {vdd} 181500p {vdd} 181550p 0
+ 183800p 0 183850p {vdd} 184500p {vdd} 184550p 0
+ 186400p 0 186450p {vdd} 187500p {vdd} 187550p 0
+ 189400p 0 189450p {vdd} 190500p {vdd} 190550p 0
+ 192460p 0 192510p {vdd} 193500p {vdd} 193550p 0
+ 195700p 0 195750p {vdd} 196500p {vdd} 196550p 0
+ 198420p 0 198470p {vdd} 199500p {vdd} 199550p 0
+ )
vdrive8 drive8 0 pwl(0 0
+ 400p 0 450p {vdd} 1500p {vdd} 1550p 0
+ 3800p 0 3850p {vdd} 4500p {vdd} 4550p 0
+ 6400p 0 6450p {vdd} 7500p {vdd} 7550p 0
+ 9800p 0 9850p {vdd} 10500p {vdd} 10550p 0
+ 12400p 0 12450p {vdd} 13500p {vdd} 13550p 0
+ 15800p 0 15850p {vdd} 16500p {vdd} 16550p 0
+ 18400p 0 18450p {vdd} 19500p {vdd} 19550p 0
+ 21800p 0 21850p {vdd} 22500p {vdd} 22550p 0
+ 24400p 0 24450p {vdd} 25500p {vdd} 25550p 0
+ 27800p 0 27850p {vdd} 28500p {vdd} 28550p 0
+ 30400p 0 30450p {vdd} 31500p {vdd} 31550p 0
+ 33800p 0 33850p {vdd} 34500p {vdd} 34550p 0
+ 36400p 0 36450p {vdd} 37500p {vdd} 37550p 0
+ 39800p 0 39850p {vdd} 40500p {vdd} 40550p 0
+ 42400p 0 42450p {vdd} 43500p {vdd} 43550p 0
+ 45400p 0 45450p {vdd} 46500p {vdd} 46550p 0
+ 48800p 0 48850p {vdd} 49500p {vdd} 49550p 0
+ 51800p 0 51850p {vdd} 52500p {vdd} 52550p 0
+ 54400p 0 54450p {vdd} 55500p {vdd} 55550p 0
+ 57800p 0 57850p {vdd} 58500p {vdd} 58550p 0
+ 60400p 0 60450p {vdd} 61500p {vdd} 61550p 0
+ 63800p 0 63850p {vdd} 64500p {vdd} 64550p 0
+ 66400p 0 66450p {vdd} 67500p {vdd} 67550p 0
+ 69400p 0 69450p {vdd} 70500p {vdd} 70550p 0
+ 72800p 0 72850p {vdd} 73500p {vdd} 73550p 0
+ 75800p 0 75850p {vdd} 76500p {vdd} 76550p 0
+ 78400p 0 78450p {vdd} 79500p {vdd} 79550p 0
+ 81800p 0 81850p {vdd} 82500p {vdd} 82550p 0
+ 84400p 0 84450p {vdd} 85500p {vdd} 85550p 0
+ 87800p 0 87850p {vdd} 88500p {vdd} 88550p 0
+ 90400p 0 90450p {vdd} 91500p {vdd} 91550p 0
+ 93800p 0 93850p {vdd} 94500p {vdd} 94550p 0
+ 96400p 0 96450p {vdd} 97500p {vdd} 97550p 0
+ 99400p 0 99450p {vdd} 100500p {vdd} 100550p 0
+ 102800p 0 102850p {vdd} 103500p {vdd} 103550p 0
+ 105800p 0 105850p {vdd} 106500p {vdd} 106550p 0
+ 108400p 0 108450p {vdd} 109500p {vdd} 109550p 0
+ 111800p 0 111850p {vdd} 112500p {vdd} 112550p 0
+ 114400p 0 114450p {vdd} 115500p {vdd} 115550p 0
+ 117800p 0 117850p {vdd} 118500p {vdd} 118550p 0
+ 120400p 0 120450p {vdd} 121500p {vdd} 121550p 0
+ 123800p 0 123850p {vdd} 124500p {vdd} 124550p 0
+ 126400p 0 126450p {vdd} 127500p {vdd} 127550p 0
+ 129800p 0 129850p {vdd} 130500p {vdd} 130550p 0
+ 132400p 0 132450p {vdd} 133500p {vdd} 133550p 0
+ 135800p 0 135850p {vdd} 136500p {vdd} 136550p 0
+ 138400p 0 138450p {vdd} 139500p {vdd} 139550p 0
+ 141800p 0 141850p {vdd} 142500p {vdd} 142550p 0
+ 144400p 0 144450p {vdd} 145500p {vdd} 145550p 0
+ 147800p 0 147850p {vdd} 148500p {vdd} 148550p 0
+ 150400p 0 150450p {vdd} 151500p {vdd} 151550p 0
+ 153800p 0 153850p {vdd} 154500p {vdd} 154550p 0
+ 156400p 0 156450p {vdd} 157500p {vdd} 157550p 0
+ 159800p 0 159850p {vdd} 160500p {vdd} 160550p 0
+ 162400p 0 162450p {vdd} 163500p {vdd} 163550p 0
+ 165800p 0 165850p {vdd} 166500p {vdd} 166550p 0
+ 168400p 0 168450p {vdd} 169500p {vdd} 169550p 0
+ 171400p 0 171450p {vdd} 172500p {vdd} 172550p 0
+ 174800p 0 174850p {vdd} 175500p {vdd} 175550p 0
+ 177800p 0 177850p {vdd} 178500p {vdd} 178550p 0
+ 180400p 0 180450p {vdd} 181500p {vdd} 181550p 0
+ 183800p 0 183850p {vdd} 184500p {vdd} 184550p 0
+ 186400p 0 186450p {vdd} 187500p {vdd} 187550p 0
+ 189400p 0 189450p {vdd} 190500p {vdd} 190550p 0
+ 192470p 0 192520p {vdd} 193500p {vdd} 193550p 0
+ 195750p 0 195800p {vdd} 196500p {vdd} 196550p 0
+ 198400p 0 198450p {vdd} 199500p {vdd} 199550p 0
+ )

* ----------------------------------------------------------------------------
* Crossing times and edges
* ----------------------------------------------------------------------------
* One row per event: the VDD/2 crossing of every net in ps from the event
* start, then the 10 to 90 % rise time of each detector output in ps. A
* crossing that is missing or falls outside its event is written as -1, and
* a missing edge as a negative time. skew_post.py rejects both.
* Every figure is measured as a difference (trig and targ). The absolute
* crossing times late in the run carry only seven digits, about 0.1 ps.

.control
set num_threads=1
save supply a0 a1 a2 a3 a4 a5 a6 a7 a8 first centre_first last centre_last
let stop_time = skew_events * skew_period
tran 5p $&stop_time 0 10p

let half = v(supply)[0] / 2
let low = v(supply)[0] * 0.1
let high = v(supply)[0] * 0.9
let period = skew_period * 1e12
echo "event a0 a1 a2 a3 a4 a5 a6 a7 a8 first centre_first last centre_last edge_first edge_centre_first edge_last edge_centre_last" > skew_times.txt
let event = 1
while event < skew_events
  let start = event * skew_period
  set row = "$&event"

  * crossings
  foreach net a0 a1 a2 a3 a4 a5 a6 a7 a8 first centre_first last centre_last
    let delay = -1
    meas tran delay trig at=$&start targ v($net) val=$&half rise=1 td=$&start
    let delay = delay * 1e12
    if delay < 0
      let delay = -1
    end
    if delay > period
      let delay = -1
    end
    set row = "$row $&delay"
  end

  * edges
  foreach net first centre_first last centre_last
    let edge = -1
    let risen = -1
    meas tran edge trig v($net) val=$&low rise=1 td=$&start targ v($net) val=$&high rise=1 td=$&start
    meas tran risen trig at=$&start targ v($net) val=$&high rise=1 td=$&start
    let edge = edge * 1e12
    if edge < 0
      let edge = -1
    end
    if risen < 0
      let edge = -1
    end
    if risen > skew_period
      let edge = -1
    end
    set row = "$row $&edge"
  end

  echo "$row" >> skew_times.txt
  let event = event + 1
end
.endc

.end
