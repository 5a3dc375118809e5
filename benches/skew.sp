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
.csparam skew_period = 4500e-12

vdrive0 drive0 0 pwl(0 0
+ 100p 0 150p {vdd} 1500p {vdd} 1550p 0
+ 4600p 0 4650p {vdd} 6000p {vdd} 6050p 0
+ 9100p 0 9150p {vdd} 10500p {vdd} 10550p 0
+ 13600p 0 13650p {vdd} 15000p {vdd} 15050p 0
+ 18100p 0 18150p {vdd} 19500p {vdd} 19550p 0
+ 22600p 0 22650p {vdd} 24000p {vdd} 24050p 0
+ 27100p 0 27150p {vdd} 28500p {vdd} 28550p 0
+ 31600p 0 31650p {vdd} 33000p {vdd} 33050p 0
+ 36100p 0 36150p {vdd} 37500p {vdd} 37550p 0
+ 40600p 0 40650p {vdd} 42000p {vdd} 42050p 0
+ 45100p 0 45150p {vdd} 46500p {vdd} 46550p 0
+ 49600p 0 49650p {vdd} 51000p {vdd} 51050p 0
+ 54100p 0 54150p {vdd} 55500p {vdd} 55550p 0
+ 58600p 0 58650p {vdd} 60000p {vdd} 60050p 0
+ 63100p 0 63150p {vdd} 64500p {vdd} 64550p 0
+ 67600p 0 67650p {vdd} 69000p {vdd} 69050p 0
+ 72100p 0 72150p {vdd} 73500p {vdd} 73550p 0
+ 76600p 0 76650p {vdd} 78000p {vdd} 78050p 0
+ 81100p 0 81150p {vdd} 82500p {vdd} 82550p 0
+ 85600p 0 85650p {vdd} 87000p {vdd} 87050p 0
+ 90100p 0 90150p {vdd} 91500p {vdd} 91550p 0
+ 94600p 0 94650p {vdd} 96000p {vdd} 96050p 0
+ 99100p 0 99150p {vdd} 100500p {vdd} 100550p 0
+ 103600p 0 103650p {vdd} 105000p {vdd} 105050p 0
+ 108100p 0 108150p {vdd} 109500p {vdd} 109550p 0
+ 112600p 0 112650p {vdd} 114000p {vdd} 114050p 0
+ 117100p 0 117150p {vdd} 118500p {vdd} 118550p 0
+ 121600p 0 121650p {vdd} 123000p {vdd} 123050p 0
+ 126100p 0 126150p {vdd} 127500p {vdd} 127550p 0
+ 130600p 0 130650p {vdd} 132000p {vdd} 132050p 0
+ 135100p 0 135150p {vdd} 136500p {vdd} 136550p 0
+ 139600p 0 139650p {vdd} 141000p {vdd} 141050p 0
+ 144100p 0 144150p {vdd} 145500p {vdd} 145550p 0
+ 148600p 0 148650p {vdd} 150000p {vdd} 150050p 0
+ 153100p 0 153150p {vdd} 154500p {vdd} 154550p 0
+ 157600p 0 157650p {vdd} 159000p {vdd} 159050p 0
+ 162100p 0 162150p {vdd} 163500p {vdd} 163550p 0
+ 166600p 0 166650p {vdd} 168000p {vdd} 168050p 0
+ 171100p 0 171150p {vdd} 172500p {vdd} 172550p 0
+ 175600p 0 175650p {vdd} 177000p {vdd} 177050p 0
+ 180100p 0 180150p {vdd} 181500p {vdd} 181550p 0
+ 184600p 0 184650p {vdd} 186000p {vdd} 186050p 0
+ 189100p 0 189150p {vdd} 190500p {vdd} 190550p 0
+ 193600p 0 193650p {vdd} 195000p {vdd} 195050p 0
+ 198100p 0 198150p {vdd} 199500p {vdd} 199550p 0
+ 202600p 0 202650p {vdd} 204000p {vdd} 204050p 0
+ 207100p 0 207150p {vdd} 208500p {vdd} 208550p 0
+ 211600p 0 211650p {vdd} 213000p {vdd} 213050p 0
+ 216100p 0 216150p {vdd} 217500p {vdd} 217550p 0
+ 220600p 0 220650p {vdd} 222000p {vdd} 222050p 0
+ 225100p 0 225150p {vdd} 226500p {vdd} 226550p 0
+ 229600p 0 229650p {vdd} 231000p {vdd} 231050p 0
+ 234100p 0 234150p {vdd} 235500p {vdd} 235550p 0
+ 238600p 0 238650p {vdd} 240000p {vdd} 240050p 0
+ 243100p 0 243150p {vdd} 244500p {vdd} 244550p 0
+ 247600p 0 247650p {vdd} 249000p {vdd} 249050p 0
+ 252100p 0 252150p {vdd} 253500p {vdd} 253550p 0
+ 256600p 0 256650p {vdd} 258000p {vdd} 258050p 0
+ 261100p 0 261150p {vdd} 262500p {vdd} 262550p 0
+ 265600p 0 265650p {vdd} 267000p {vdd} 267050p 0
+ 270100p 0 270150p {vdd} 271500p {vdd} 271550p 0
+ 274600p 0 274650p {vdd} 276000p {vdd} 276050p 0
+ 279100p 0 279150p {vdd} 280500p {vdd} 280550p 0
+ 283600p 0 283650p {vdd} 285000p {vdd} 285050p 0
+ 288100p 0 288150p {vdd} 289500p {vdd} 289550p 0
+ 292600p 0 292650p {vdd} 294000p {vdd} 294050p 0
+ 297100p 0 297150p {vdd} 298500p {vdd} 298550p 0
+ )
vdrive1 drive1 0 pwl(0 0
+ 400p 0 450p {vdd} 1500p {vdd} 1550p 0
+ 4900p 0 4950p {vdd} 6000p {vdd} 6050p 0
+ 9800p 0 9850p {vdd} 10500p {vdd} 10550p 0
+ 14300p 0 14350p {vdd} 15000p {vdd} 15050p 0
+ 18400p 0 18450p {vdd} 19500p {vdd} 19550p 0
+ 23300p 0 23350p {vdd} 24000p {vdd} 24050p 0
+ 27400p 0 27450p {vdd} 28500p {vdd} 28550p 0
+ 32300p 0 32350p {vdd} 33000p {vdd} 33050p 0
+ 36400p 0 36450p {vdd} 37500p {vdd} 37550p 0
+ 41300p 0 41350p {vdd} 42000p {vdd} 42050p 0
+ 45400p 0 45450p {vdd} 46500p {vdd} 46550p 0
+ 50300p 0 50350p {vdd} 51000p {vdd} 51050p 0
+ 54400p 0 54450p {vdd} 55500p {vdd} 55550p 0
+ 59300p 0 59350p {vdd} 60000p {vdd} 60050p 0
+ 63400p 0 63450p {vdd} 64500p {vdd} 64550p 0
+ 68300p 0 68350p {vdd} 69000p {vdd} 69050p 0
+ 72400p 0 72450p {vdd} 73500p {vdd} 73550p 0
+ 76900p 0 76950p {vdd} 78000p {vdd} 78050p 0
+ 81800p 0 81850p {vdd} 82500p {vdd} 82550p 0
+ 86300p 0 86350p {vdd} 87000p {vdd} 87050p 0
+ 90400p 0 90450p {vdd} 91500p {vdd} 91550p 0
+ 95300p 0 95350p {vdd} 96000p {vdd} 96050p 0
+ 99400p 0 99450p {vdd} 100500p {vdd} 100550p 0
+ 104300p 0 104350p {vdd} 105000p {vdd} 105050p 0
+ 108400p 0 108450p {vdd} 109500p {vdd} 109550p 0
+ 112900p 0 112950p {vdd} 114000p {vdd} 114050p 0
+ 117800p 0 117850p {vdd} 118500p {vdd} 118550p 0
+ 122300p 0 122350p {vdd} 123000p {vdd} 123050p 0
+ 126400p 0 126450p {vdd} 127500p {vdd} 127550p 0
+ 130900p 0 130950p {vdd} 132000p {vdd} 132050p 0
+ 135800p 0 135850p {vdd} 136500p {vdd} 136550p 0
+ 140300p 0 140350p {vdd} 141000p {vdd} 141050p 0
+ 144400p 0 144450p {vdd} 145500p {vdd} 145550p 0
+ 149300p 0 149350p {vdd} 150000p {vdd} 150050p 0
+ 153400p 0 153450p {vdd} 154500p {vdd} 154550p 0
+ 158300p 0 158350p {vdd} 159000p {vdd} 159050p 0
+ 162400p 0 162450p {vdd} 163500p {vdd} 163550p 0
+ 166900p 0 166950p {vdd} 168000p {vdd} 168050p 0
+ 171800p 0 171850p {vdd} 172500p {vdd} 172550p 0
+ 175900p 0 175950p {vdd} 177000p {vdd} 177050p 0
+ 180800p 0 180850p {vdd} 181500p {vdd} 181550p 0
+ 184900p 0 184950p {vdd} 186000p {vdd} 186050p 0
+ 189800p 0 189850p {vdd} 190500p {vdd} 190550p 0
+ 193900p 0 193950p {vdd} 195000p {vdd} 195050p 0
+ 198800p 0 198850p {vdd} 199500p {vdd} 199550p 0
+ 202900p 0 202950p {vdd} 204000p {vdd} 204050p 0
+ 207800p 0 207850p {vdd} 208500p {vdd} 208550p 0
+ 211900p 0 211950p {vdd} 213000p {vdd} 213050p 0
+ 216800p 0 216850p {vdd} 217500p {vdd} 217550p 0
+ 220900p 0 220950p {vdd} 222000p {vdd} 222050p 0
+ 225800p 0 225850p {vdd} 226500p {vdd} 226550p 0
+ 229900p 0 229950p {vdd} 231000p {vdd} 231050p 0
+ 234800p 0 234850p {vdd} 235500p {vdd} 235550p 0
+ 238900p 0 238950p {vdd} 240000p {vdd} 240050p 0
+ 243800p 0 243850p {vdd} 244500p {vdd} 244550p 0
+ 247900p 0 247950p {vdd} 249000p {vdd} 249050p 0
+ 252800p 0 252850p {vdd} 253500p {vdd} 253550p 0
+ 256900p 0 256950p {vdd} 258000p {vdd} 258050p 0
+ 261800p 0 261850p {vdd} 262500p {vdd} 262550p 0
+ 265900p 0 265950p {vdd} 267000p {vdd} 267050p 0
+ 270800p 0 270850p {vdd} 271500p {vdd} 271550p 0
+ 274900p 0 274950p {vdd} 276000p {vdd} 276050p 0
+ 279800p 0 279850p {vdd} 280500p {vdd} 280550p 0
+ 283900p 0 283950p {vdd} 285000p {vdd} 285050p 0
+ 288400p 0 288450p {vdd} 289500p {vdd} 289550p 0
+ 292900p 0 292950p {vdd} 294000p {vdd} 294050p 0
+ 297540p 0 297590p {vdd} 298500p {vdd} 298550p 0
+ )
vdrive2 drive2 0 pwl(0 0
+ 400p 0 450p {vdd} 1500p {vdd} 1550p 0
+ 5300p 0 5350p {vdd} 6000p {vdd} 6050p 0
+ 9400p 0 9450p {vdd} 10500p {vdd} 10550p 0
+ 13900p 0 13950p {vdd} 15000p {vdd} 15050p 0
+ 18800p 0 18850p {vdd} 19500p {vdd} 19550p 0
+ 23300p 0 23350p {vdd} 24000p {vdd} 24050p 0
+ 27400p 0 27450p {vdd} 28500p {vdd} 28550p 0
+ 32300p 0 32350p {vdd} 33000p {vdd} 33050p 0
+ 36400p 0 36450p {vdd} 37500p {vdd} 37550p 0
+ 41300p 0 41350p {vdd} 42000p {vdd} 42050p 0
+ 45400p 0 45450p {vdd} 46500p {vdd} 46550p 0
+ 50300p 0 50350p {vdd} 51000p {vdd} 51050p 0
+ 54400p 0 54450p {vdd} 55500p {vdd} 55550p 0
+ 59300p 0 59350p {vdd} 60000p {vdd} 60050p 0
+ 63400p 0 63450p {vdd} 64500p {vdd} 64550p 0
+ 68300p 0 68350p {vdd} 69000p {vdd} 69050p 0
+ 72400p 0 72450p {vdd} 73500p {vdd} 73550p 0
+ 76900p 0 76950p {vdd} 78000p {vdd} 78050p 0
+ 81800p 0 81850p {vdd} 82500p {vdd} 82550p 0
+ 86300p 0 86350p {vdd} 87000p {vdd} 87050p 0
+ 90400p 0 90450p {vdd} 91500p {vdd} 91550p 0
+ 95300p 0 95350p {vdd} 96000p {vdd} 96050p 0
+ 99400p 0 99450p {vdd} 100500p {vdd} 100550p 0
+ 104300p 0 104350p {vdd} 105000p {vdd} 105050p 0
+ 108400p 0 108450p {vdd} 109500p {vdd} 109550p 0
+ 113300p 0 113350p {vdd} 114000p {vdd} 114050p 0
+ 117400p 0 117450p {vdd} 118500p {vdd} 118550p 0
+ 121900p 0 121950p {vdd} 123000p {vdd} 123050p 0
+ 126800p 0 126850p {vdd} 127500p {vdd} 127550p 0
+ 131300p 0 131350p {vdd} 132000p {vdd} 132050p 0
+ 135400p 0 135450p {vdd} 136500p {vdd} 136550p 0
+ 139900p 0 139950p {vdd} 141000p {vdd} 141050p 0
+ 144800p 0 144850p {vdd} 145500p {vdd} 145550p 0
+ 149300p 0 149350p {vdd} 150000p {vdd} 150050p 0
+ 153400p 0 153450p {vdd} 154500p {vdd} 154550p 0
+ 158300p 0 158350p {vdd} 159000p {vdd} 159050p 0
+ 162400p 0 162450p {vdd} 163500p {vdd} 163550p 0
+ 166905p 0 166955p {vdd} 168000p {vdd} 168050p 0
+ 171805p 0 171855p {vdd} 172500p {vdd} 172550p 0
+ 175910p 0 175960p {vdd} 177000p {vdd} 177050p 0
+ 180810p 0 180860p {vdd} 181500p {vdd} 181550p 0
+ 184920p 0 184970p {vdd} 186000p {vdd} 186050p 0
+ 189820p 0 189870p {vdd} 190500p {vdd} 190550p 0
+ 193950p 0 194000p {vdd} 195000p {vdd} 195050p 0
+ 198850p 0 198900p {vdd} 199500p {vdd} 199550p 0
+ 203300p 0 203350p {vdd} 204000p {vdd} 204050p 0
+ 207400p 0 207450p {vdd} 208500p {vdd} 208550p 0
+ 212300p 0 212350p {vdd} 213000p {vdd} 213050p 0
+ 216400p 0 216450p {vdd} 217500p {vdd} 217550p 0
+ 221300p 0 221350p {vdd} 222000p {vdd} 222050p 0
+ 225400p 0 225450p {vdd} 226500p {vdd} 226550p 0
+ 230300p 0 230350p {vdd} 231000p {vdd} 231050p 0
+ 234400p 0 234450p {vdd} 235500p {vdd} 235550p 0
+ 238900p 0 238950p {vdd} 240000p {vdd} 240050p 0
+ 243800p 0 243850p {vdd} 244500p {vdd} 244550p 0
+ 247900p 0 247950p {vdd} 249000p {vdd} 249050p 0
+ 252800p 0 252850p {vdd} 253500p {vdd} 253550p 0
+ 257300p 0 257350p {vdd} 258000p {vdd} 258050p 0
+ 261400p 0 261450p {vdd} 262500p {vdd} 262550p 0
+ 265910p 0 265960p {vdd} 267000p {vdd} 267050p 0
+ 270810p 0 270860p {vdd} 271500p {vdd} 271550p 0
+ 274950p 0 275000p {vdd} 276000p {vdd} 276050p 0
+ 279850p 0 279900p {vdd} 280500p {vdd} 280550p 0
+ 283900p 0 283950p {vdd} 285000p {vdd} 285050p 0
+ 288410p 0 288460p {vdd} 289500p {vdd} 289550p 0
+ 292950p 0 293000p {vdd} 294000p {vdd} 294050p 0
+ 297520p 0 297570p {vdd} 298500p {vdd} 298550p 0
+ )
vdrive3 drive3 0 pwl(0 0
+ 400p 0 450p {vdd} 1500p {vdd} 1550p 0
+ 5300p 0 5350p {vdd} 6000p {vdd} 6050p 0
+ 9400p 0 9450p {vdd} 10500p {vdd} 10550p 0
+ 14300p 0 14350p {vdd} 15000p {vdd} 15050p 0
+ 18400p 0 18450p {vdd} 19500p {vdd} 19550p 0
+ 22900p 0 22950p {vdd} 24000p {vdd} 24050p 0
+ 27800p 0 27850p {vdd} 28500p {vdd} 28550p 0
+ 32300p 0 32350p {vdd} 33000p {vdd} 33050p 0
+ 36400p 0 36450p {vdd} 37500p {vdd} 37550p 0
+ 41300p 0 41350p {vdd} 42000p {vdd} 42050p 0
+ 45400p 0 45450p {vdd} 46500p {vdd} 46550p 0
+ 50300p 0 50350p {vdd} 51000p {vdd} 51050p 0
+ 54400p 0 54450p {vdd} 55500p {vdd} 55550p 0
+ 59300p 0 59350p {vdd} 60000p {vdd} 60050p 0
+ 63400p 0 63450p {vdd} 64500p {vdd} 64550p 0
+ 68300p 0 68350p {vdd} 69000p {vdd} 69050p 0
+ 72400p 0 72450p {vdd} 73500p {vdd} 73550p 0
+ 77300p 0 77350p {vdd} 78000p {vdd} 78050p 0
+ 81400p 0 81450p {vdd} 82500p {vdd} 82550p 0
+ 85900p 0 85950p {vdd} 87000p {vdd} 87050p 0
+ 90800p 0 90850p {vdd} 91500p {vdd} 91550p 0
+ 95300p 0 95350p {vdd} 96000p {vdd} 96050p 0
+ 99400p 0 99450p {vdd} 100500p {vdd} 100550p 0
+ 104300p 0 104350p {vdd} 105000p {vdd} 105050p 0
+ 108400p 0 108450p {vdd} 109500p {vdd} 109550p 0
+ 113300p 0 113350p {vdd} 114000p {vdd} 114050p 0
+ 117400p 0 117450p {vdd} 118500p {vdd} 118550p 0
+ 121900p 0 121950p {vdd} 123000p {vdd} 123050p 0
+ 126800p 0 126850p {vdd} 127500p {vdd} 127550p 0
+ 131300p 0 131350p {vdd} 132000p {vdd} 132050p 0
+ 135400p 0 135450p {vdd} 136500p {vdd} 136550p 0
+ 140300p 0 140350p {vdd} 141000p {vdd} 141050p 0
+ 144400p 0 144450p {vdd} 145500p {vdd} 145550p 0
+ 149300p 0 149350p {vdd} 150000p {vdd} 150050p 0
+ 153400p 0 153450p {vdd} 154500p {vdd} 154550p 0
+ 157900p 0 157950p {vdd} 159000p {vdd} 159050p 0
+ 162800p 0 162850p {vdd} 163500p {vdd} 163550p 0
+ 167300p 0 167350p {vdd} 168000p {vdd} 168050p 0
+ 171400p 0 171450p {vdd} 172500p {vdd} 172550p 0
+ 176300p 0 176350p {vdd} 177000p {vdd} 177050p 0
+ 180400p 0 180450p {vdd} 181500p {vdd} 181550p 0
+ 185300p 0 185350p {vdd} 186000p {vdd} 186050p 0
+ 189400p 0 189450p {vdd} 190500p {vdd} 190550p 0
+ 194300p 0 194350p {vdd} 195000p {vdd} 195050p 0
+ 198400p 0 198450p {vdd} 199500p {vdd} 199550p 0
+ 203300p 0 203350p {vdd} 204000p {vdd} 204050p 0
+ 207400p 0 207450p {vdd} 208500p {vdd} 208550p 0
+ 212300p 0 212350p {vdd} 213000p {vdd} 213050p 0
+ 216400p 0 216450p {vdd} 217500p {vdd} 217550p 0
+ 221300p 0 221350p {vdd} 222000p {vdd} 222050p 0
+ 225400p 0 225450p {vdd} 226500p {vdd} 226550p 0
+ 230300p 0 230350p {vdd} 231000p {vdd} 231050p 0
+ 234400p 0 234450p {vdd} 235500p {vdd} 235550p 0
+ 238900p 0 238950p {vdd} 240000p {vdd} 240050p 0
+ 243800p 0 243850p {vdd} 244500p {vdd} 244550p 0
+ 248300p 0 248350p {vdd} 249000p {vdd} 249050p 0
+ 252400p 0 252450p {vdd} 253500p {vdd} 253550p 0
+ 256900p 0 256950p {vdd} 258000p {vdd} 258050p 0
+ 261800p 0 261850p {vdd} 262500p {vdd} 262550p 0
+ 266300p 0 266350p {vdd} 267000p {vdd} 267050p 0
+ 270400p 0 270450p {vdd} 271500p {vdd} 271550p 0
+ 275300p 0 275350p {vdd} 276000p {vdd} 276050p 0
+ 279400p 0 279450p {vdd} 280500p {vdd} 280550p 0
+ 283900p 0 283950p {vdd} 285000p {vdd} 285050p 0
+ 288420p 0 288470p {vdd} 289500p {vdd} 289550p 0
+ 293000p 0 293050p {vdd} 294000p {vdd} 294050p 0
+ 297500p 0 297550p {vdd} 298500p {vdd} 298550p 0
+ )
vdrive4 drive4 0 pwl(0 0
+ 400p 0 450p {vdd} 1500p {vdd} 1550p 0
+ 5300p 0 5350p {vdd} 6000p {vdd} 6050p 0
+ 9400p 0 9450p {vdd} 10500p {vdd} 10550p 0
+ 14300p 0 14350p {vdd} 15000p {vdd} 15050p 0
+ 18400p 0 18450p {vdd} 19500p {vdd} 19550p 0
+ 23300p 0 23350p {vdd} 24000p {vdd} 24050p 0
+ 27400p 0 27450p {vdd} 28500p {vdd} 28550p 0
+ 31900p 0 31950p {vdd} 33000p {vdd} 33050p 0
+ 36800p 0 36850p {vdd} 37500p {vdd} 37550p 0
+ 41300p 0 41350p {vdd} 42000p {vdd} 42050p 0
+ 45400p 0 45450p {vdd} 46500p {vdd} 46550p 0
+ 50300p 0 50350p {vdd} 51000p {vdd} 51050p 0
+ 54400p 0 54450p {vdd} 55500p {vdd} 55550p 0
+ 59300p 0 59350p {vdd} 60000p {vdd} 60050p 0
+ 63400p 0 63450p {vdd} 64500p {vdd} 64550p 0
+ 68300p 0 68350p {vdd} 69000p {vdd} 69050p 0
+ 72400p 0 72450p {vdd} 73500p {vdd} 73550p 0
+ 77300p 0 77350p {vdd} 78000p {vdd} 78050p 0
+ 81400p 0 81450p {vdd} 82500p {vdd} 82550p 0
+ 85900p 0 85950p {vdd} 87000p {vdd} 87050p 0
+ 90800p 0 90850p {vdd} 91500p {vdd} 91550p 0
+ 95300p 0 95350p {vdd} 96000p {vdd} 96050p 0
+ 99400p 0 99450p {vdd} 100500p {vdd} 100550p 0
+ 104300p 0 104350p {vdd} 105000p {vdd} 105050p 0
+ 108400p 0 108450p {vdd} 109500p {vdd} 109550p 0
+ 112900p 0 112950p {vdd} 114000p {vdd} 114050p 0
+ 117800p 0 117850p {vdd} 118500p {vdd} 118550p 0
+ 122300p 0 122350p {vdd} 123000p {vdd} 123050p 0
+ 126400p 0 126450p {vdd} 127500p {vdd} 127550p 0
+ 131300p 0 131350p {vdd} 132000p {vdd} 132050p 0
+ 135400p 0 135450p {vdd} 136500p {vdd} 136550p 0
+ 140300p 0 140350p {vdd} 141000p {vdd} 141050p 0
+ 144400p 0 144450p {vdd} 145500p {vdd} 145550p 0
+ 148900p 0 148950p {vdd} 150000p {vdd} 150050p 0
+ 153800p 0 153850p {vdd} 154500p {vdd} 154550p 0
+ 158300p 0 158350p {vdd} 159000p {vdd} 159050p 0
+ 162400p 0 162450p {vdd} 163500p {vdd} 163550p 0
+ 167300p 0 167350p {vdd} 168000p {vdd} 168050p 0
+ 171400p 0 171450p {vdd} 172500p {vdd} 172550p 0
+ 176300p 0 176350p {vdd} 177000p {vdd} 177050p 0
+ 180400p 0 180450p {vdd} 181500p {vdd} 181550p 0
+ 185300p 0 185350p {vdd} 186000p {vdd} 186050p 0
+ 189400p 0 189450p {vdd} 190500p {vdd} 190550p 0
+ 194300p 0 194350p {vdd} 195000p {vdd} 195050p 0
+ 198400p 0 198450p {vdd} 199500p {vdd} 199550p 0
+ 203300p 0 203350p {vdd} 204000p {vdd} 204050p 0
+ 207400p 0 207450p {vdd} 208500p {vdd} 208550p 0
+ 212300p 0 212350p {vdd} 213000p {vdd} 213050p 0
+ 216400p 0 216450p {vdd} 217500p {vdd} 217550p 0
+ 221300p 0 221350p {vdd} 222000p {vdd} 222050p 0
+ 225400p 0 225450p {vdd} 226500p {vdd} 226550p 0
+ 230300p 0 230350p {vdd} 231000p {vdd} 231050p 0
+ 234400p 0 234450p {vdd} 235500p {vdd} 235550p 0
+ 238900p 0 238950p {vdd} 240000p {vdd} 240050p 0
+ 243800p 0 243850p {vdd} 244500p {vdd} 244550p 0
+ 248300p 0 248350p {vdd} 249000p {vdd} 249050p 0
+ 252400p 0 252450p {vdd} 253500p {vdd} 253550p 0
+ 257300p 0 257350p {vdd} 258000p {vdd} 258050p 0
+ 261400p 0 261450p {vdd} 262500p {vdd} 262550p 0
+ 266300p 0 266350p {vdd} 267000p {vdd} 267050p 0
+ 270400p 0 270450p {vdd} 271500p {vdd} 271550p 0
+ 275300p 0 275350p {vdd} 276000p {vdd} 276050p 0
+ 279400p 0 279450p {vdd} 280500p {vdd} 280550p 0
+ 283900p 0 283950p {vdd} 285000p {vdd} 285050p 0
+ 288430p 0 288480p {vdd} 289500p {vdd} 289550p 0
+ 293050p 0 293100p {vdd} 294000p {vdd} 294050p 0
+ 297480p 0 297530p {vdd} 298500p {vdd} 298550p 0
+ )
vdrive5 drive5 0 pwl(0 0
+ 400p 0 450p {vdd} 1500p {vdd} 1550p 0
+ 5300p 0 5350p {vdd} 6000p {vdd} 6050p 0
+ 9400p 0 9450p {vdd} 10500p {vdd} 10550p 0
+ 14300p 0 14350p {vdd} 15000p {vdd} 15050p 0
+ 18400p 0 18450p {vdd} 19500p {vdd} 19550p 0
+ 23300p 0 23350p {vdd} 24000p {vdd} 24050p 0
+ 27400p 0 27450p {vdd} 28500p {vdd} 28550p 0
+ 32300p 0 32350p {vdd} 33000p {vdd} 33050p 0
+ 36400p 0 36450p {vdd} 37500p {vdd} 37550p 0
+ 40900p 0 40950p {vdd} 42000p {vdd} 42050p 0
+ 45800p 0 45850p {vdd} 46500p {vdd} 46550p 0
+ 50300p 0 50350p {vdd} 51000p {vdd} 51050p 0
+ 54400p 0 54450p {vdd} 55500p {vdd} 55550p 0
+ 59300p 0 59350p {vdd} 60000p {vdd} 60050p 0
+ 63400p 0 63450p {vdd} 64500p {vdd} 64550p 0
+ 68300p 0 68350p {vdd} 69000p {vdd} 69050p 0
+ 72400p 0 72450p {vdd} 73500p {vdd} 73550p 0
+ 77300p 0 77350p {vdd} 78000p {vdd} 78050p 0
+ 81400p 0 81450p {vdd} 82500p {vdd} 82550p 0
+ 86300p 0 86350p {vdd} 87000p {vdd} 87050p 0
+ 90400p 0 90450p {vdd} 91500p {vdd} 91550p 0
+ 94900p 0 94950p {vdd} 96000p {vdd} 96050p 0
+ 99800p 0 99850p {vdd} 100500p {vdd} 100550p 0
+ 104300p 0 104350p {vdd} 105000p {vdd} 105050p 0
+ 108400p 0 108450p {vdd} 109500p {vdd} 109550p 0
+ 113300p 0 113350p {vdd} 114000p {vdd} 114050p 0
+ 117400p 0 117450p {vdd} 118500p {vdd} 118550p 0
+ 122300p 0 122350p {vdd} 123000p {vdd} 123050p 0
+ 126400p 0 126450p {vdd} 127500p {vdd} 127550p 0
+ 130900p 0 130950p {vdd} 132000p {vdd} 132050p 0
+ 135800p 0 135850p {vdd} 136500p {vdd} 136550p 0
+ 140300p 0 140350p {vdd} 141000p {vdd} 141050p 0
+ 144400p 0 144450p {vdd} 145500p {vdd} 145550p 0
+ 149300p 0 149350p {vdd} 150000p {vdd} 150050p 0
+ 153400p 0 153450p {vdd} 154500p {vdd} 154550p 0
+ 158300p 0 158350p {vdd} 159000p {vdd} 159050p 0
+ 162400p 0 162450p {vdd} 163500p {vdd} 163550p 0
+ 167300p 0 167350p {vdd} 168000p {vdd} 168050p 0
+ 171400p 0 171450p {vdd} 172500p {vdd} 172550p 0
+ 176300p 0 176350p {vdd} 177000p {vdd} 177050p 0
+ 180400p 0 180450p {vdd} 181500p {vdd} 181550p 0
+ 185300p 0 185350p {vdd} 186000p {vdd} 186050p 0
+ 189400p 0 189450p {vdd} 190500p {vdd} 190550p 0
+ 194300p 0 194350p {vdd} 195000p {vdd} 195050p 0
+ 198400p 0 198450p {vdd} 199500p {vdd} 199550p 0
+ 202905p 0 202955p {vdd} 204000p {vdd} 204050p 0
+ 207805p 0 207855p {vdd} 208500p {vdd} 208550p 0
+ 211910p 0 211960p {vdd} 213000p {vdd} 213050p 0
+ 216810p 0 216860p {vdd} 217500p {vdd} 217550p 0
+ 220920p 0 220970p {vdd} 222000p {vdd} 222050p 0
+ 225820p 0 225870p {vdd} 226500p {vdd} 226550p 0
+ 229950p 0 230000p {vdd} 231000p {vdd} 231050p 0
+ 234850p 0 234900p {vdd} 235500p {vdd} 235550p 0
+ 239300p 0 239350p {vdd} 240000p {vdd} 240050p 0
+ 243400p 0 243450p {vdd} 244500p {vdd} 244550p 0
+ 247900p 0 247950p {vdd} 249000p {vdd} 249050p 0
+ 252800p 0 252850p {vdd} 253500p {vdd} 253550p 0
+ 257300p 0 257350p {vdd} 258000p {vdd} 258050p 0
+ 261400p 0 261450p {vdd} 262500p {vdd} 262550p 0
+ 265920p 0 265970p {vdd} 267000p {vdd} 267050p 0
+ 270820p 0 270870p {vdd} 271500p {vdd} 271550p 0
+ 275000p 0 275050p {vdd} 276000p {vdd} 276050p 0
+ 279900p 0 279950p {vdd} 280500p {vdd} 280550p 0
+ 283900p 0 283950p {vdd} 285000p {vdd} 285050p 0
+ 288440p 0 288490p {vdd} 289500p {vdd} 289550p 0
+ 293100p 0 293150p {vdd} 294000p {vdd} 294050p 0
+ 297460p 0 297510p {vdd} 298500p {vdd} 298550p 0
+ )
vdrive6 drive6 0 pwl(0 0
+ 400p 0 450p {vdd} 1500p {vdd} 1550p 0
+ 5300p 0 5350p {vdd} 6000p {vdd} 6050p 0
+ 9400p 0 9450p {vdd} 10500p {vdd} 10550p 0
+ 14300p 0 14350p {vdd} 15000p {vdd} 15050p 0
+ 18400p 0 18450p {vdd} 19500p {vdd} 19550p 0
+ 23300p 0 23350p {vdd} 24000p {vdd} 24050p 0
+ 27400p 0 27450p {vdd} 28500p {vdd} 28550p 0
+ 32300p 0 32350p {vdd} 33000p {vdd} 33050p 0
+ 36400p 0 36450p {vdd} 37500p {vdd} 37550p 0
+ 41300p 0 41350p {vdd} 42000p {vdd} 42050p 0
+ 45400p 0 45450p {vdd} 46500p {vdd} 46550p 0
+ 49900p 0 49950p {vdd} 51000p {vdd} 51050p 0
+ 54800p 0 54850p {vdd} 55500p {vdd} 55550p 0
+ 59300p 0 59350p {vdd} 60000p {vdd} 60050p 0
+ 63400p 0 63450p {vdd} 64500p {vdd} 64550p 0
+ 68300p 0 68350p {vdd} 69000p {vdd} 69050p 0
+ 72400p 0 72450p {vdd} 73500p {vdd} 73550p 0
+ 77300p 0 77350p {vdd} 78000p {vdd} 78050p 0
+ 81400p 0 81450p {vdd} 82500p {vdd} 82550p 0
+ 86300p 0 86350p {vdd} 87000p {vdd} 87050p 0
+ 90400p 0 90450p {vdd} 91500p {vdd} 91550p 0
+ 94900p 0 94950p {vdd} 96000p {vdd} 96050p 0
+ 99800p 0 99850p {vdd} 100500p {vdd} 100550p 0
+ 104300p 0 104350p {vdd} 105000p {vdd} 105050p 0
+ 108400p 0 108450p {vdd} 109500p {vdd} 109550p 0
+ 113300p 0 113350p {vdd} 114000p {vdd} 114050p 0
+ 117400p 0 117450p {vdd} 118500p {vdd} 118550p 0
+ 122300p 0 122350p {vdd} 123000p {vdd} 123050p 0
+ 126400p 0 126450p {vdd} 127500p {vdd} 127550p 0
+ 131300p 0 131350p {vdd} 132000p {vdd} 132050p 0
+ 135400p 0 135450p {vdd} 136500p {vdd} 136550p 0
+ 140300p 0 140350p {vdd} 141000p {vdd} 141050p 0
+ 144400p 0 144450p {vdd} 145500p {vdd} 145550p 0
+ 149300p 0 149350p {vdd} 150000p {vdd} 150050p 0
+ 153400p 0 153450p {vdd} 154500p {vdd} 154550p 0
+ 157900p 0 157950p {vdd} 159000p {vdd} 159050p 0
+ 162800p 0 162850p {vdd} 163500p {vdd} 163550p 0
+ 167300p 0 167350p {vdd} 168000p {vdd} 168050p 0
+ 171400p 0 171450p {vdd} 172500p {vdd} 172550p 0
+ 176300p 0 176350p {vdd} 177000p {vdd} 177050p 0
+ 180400p 0 180450p {vdd} 181500p {vdd} 181550p 0
+ 185300p 0 185350p {vdd} 186000p {vdd} 186050p 0
+ 189400p 0 189450p {vdd} 190500p {vdd} 190550p 0
+ 194300p 0 194350p {vdd} 195000p {vdd} 195050p 0
+ 198400p 0 198450p {vdd} 199500p {vdd} 199550p 0
+ 203300p 0 203350p {vdd} 204000p {vdd} 204050p 0
+ 207400p 0 207450p {vdd} 208500p {vdd} 208550p 0
+ 212300p 0 212350p {vdd} 213000p {vdd} 213050p 0
+ 216400p 0 216450p {vdd} 217500p {vdd} 217550p 0
+ 221300p 0 221350p {vdd} 222000p {vdd} 222050p 0
+ 225400p 0 225450p {vdd} 226500p {vdd} 226550p 0
+ 230300p 0 230350p {vdd} 231000p {vdd} 231050p 0
+ 234400p 0 234450p {vdd} 235500p {vdd} 235550p 0
+ 239300p 0 239350p {vdd} 240000p {vdd} 240050p 0
+ 243400p 0 243450p {vdd} 244500p {vdd} 244550p 0
+ 247900p 0 247950p {vdd} 249000p {vdd} 249050p 0
+ 252800p 0 252850p {vdd} 253500p {vdd} 253550p 0
+ 256900p 0 256950p {vdd} 258000p {vdd} 258050p 0
+ 261800p 0 261850p {vdd} 262500p {vdd} 262550p 0
+ 265930p 0 265980p {vdd} 267000p {vdd} 267050p 0
+ 270830p 0 270880p {vdd} 271500p {vdd} 271550p 0
+ 275050p 0 275100p {vdd} 276000p {vdd} 276050p 0
+ 279950p 0 280000p {vdd} 280500p {vdd} 280550p 0
+ 283900p 0 283950p {vdd} 285000p {vdd} 285050p 0
+ 288450p 0 288500p {vdd} 289500p {vdd} 289550p 0
+ 293150p 0 293200p {vdd} 294000p {vdd} 294050p 0
+ 297440p 0 297490p {vdd} 298500p {vdd} 298550p 0
+ )
vdrive7 drive7 0 pwl(0 0
+ 400p 0 450p {vdd} 1500p {vdd} 1550p 0
+ 5300p 0 5350p {vdd} 6000p {vdd} 6050p 0
+ 9400p 0 9450p {vdd} 10500p {vdd} 10550p 0
+ 14300p 0 14350p {vdd} 15000p {vdd} 15050p 0
+ 18400p 0 18450p {vdd} 19500p {vdd} 19550p 0
+ 23300p 0 23350p {vdd} 24000p {vdd} 24050p 0
+ 27400p 0 27450p {vdd} 28500p {vdd} 28550p 0
+ 32300p 0 32350p {vdd} 33000p {vdd} 33050p 0
+ 36400p 0 36450p {vdd} 37500p {vdd} 37550p 0
+ 41300p 0 41350p {vdd} 42000p {vdd} 42050p 0
+ 45400p 0 45450p {vdd} 46500p {vdd} 46550p 0
+ 50300p 0 50350p {vdd} 51000p {vdd} 51050p 0
+ 54400p 0 54450p {vdd} 55500p {vdd} 55550p 0
+ 58900p 0 58950p {vdd} 60000p {vdd} 60050p 0
+ 63800p 0 63850p {vdd} 64500p {vdd} 64550p 0
+ 68300p 0 68350p {vdd} 69000p {vdd} 69050p 0
+ 72400p 0 72450p {vdd} 73500p {vdd} 73550p 0
+ 77300p 0 77350p {vdd} 78000p {vdd} 78050p 0
+ 81400p 0 81450p {vdd} 82500p {vdd} 82550p 0
+ 86300p 0 86350p {vdd} 87000p {vdd} 87050p 0
+ 90400p 0 90450p {vdd} 91500p {vdd} 91550p 0
+ 95300p 0 95350p {vdd} 96000p {vdd} 96050p 0
+ 99400p 0 99450p {vdd} 100500p {vdd} 100550p 0
+ 103900p 0 103950p {vdd} 105000p {vdd} 105050p 0
+ 108800p 0 108850p {vdd} 109500p {vdd} 109550p 0
+ 113300p 0 113350p {vdd} 114000p {vdd} 114050p 0
+ 117400p 0 117450p {vdd} 118500p {vdd} 118550p 0
+ 122300p 0 122350p {vdd} 123000p {vdd} 123050p 0
+ 126400p 0 126450p {vdd} 127500p {vdd} 127550p 0
+ 131300p 0 131350p {vdd} 132000p {vdd} 132050p 0
+ 135400p 0 135450p {vdd} 136500p {vdd} 136550p 0
+ 139900p 0 139950p {vdd} 141000p {vdd} 141050p 0
+ 144800p 0 144850p {vdd} 145500p {vdd} 145550p 0
+ 149300p 0 149350p {vdd} 150000p {vdd} 150050p 0
+ 153400p 0 153450p {vdd} 154500p {vdd} 154550p 0
+ 158300p 0 158350p {vdd} 159000p {vdd} 159050p 0
+ 162400p 0 162450p {vdd} 163500p {vdd} 163550p 0
+ 167300p 0 167350p {vdd} 168000p {vdd} 168050p 0
+ 171400p 0 171450p {vdd} 172500p {vdd} 172550p 0
+ 176300p 0 176350p {vdd} 177000p {vdd} 177050p 0
+ 180400p 0 180450p {vdd} 181500p {vdd} 181550p 0
+ 185300p 0 185350p {vdd} 186000p {vdd} 186050p 0
+ 189400p 0 189450p {vdd} 190500p {vdd} 190550p 0
+ 194300p 0 194350p {vdd} 195000p {vdd} 195050p 0
+ 198400p 0 198450p {vdd} 199500p {vdd} 199550p 0
+ 203300p 0 203350p {vdd} 204000p {vdd} 204050p 0
+ 207400p 0 207450p {vdd} 208500p {vdd} 208550p 0
+ 212300p 0 212350p {vdd} 213000p {vdd} 213050p 0
+ 216400p 0 216450p {vdd} 217500p {vdd} 217550p 0
+ 221300p 0 221350p {vdd} 222000p {vdd} 222050p 0
+ 225400p 0 225450p {vdd} 226500p {vdd} 226550p 0
+ 230300p 0 230350p {vdd} 231000p {vdd} 231050p 0
+ 234400p 0 234450p {vdd} 235500p {vdd} 235550p 0
+ 239300p 0 239350p {vdd} 240000p {vdd} 240050p 0
+ 243400p 0 243450p {vdd} 244500p {vdd} 244550p 0
+ 248300p 0 248350p {vdd} 249000p {vdd} 249050p 0
+ 252400p 0 252450p {vdd} 253500p {vdd} 253550p 0
+ 257300p 0 257350p {vdd} 258000p {vdd} 258050p 0
+ 261400p 0 261450p {vdd} 262500p {vdd} 262550p 0
+ 266300p 0 266350p {vdd} 267000p {vdd} 267050p 0
+ 270400p 0 270450p {vdd} 271500p {vdd} 271550p 0
+ 275300p 0 275350p {vdd} 276000p {vdd} 276050p 0
+ 279400p 0 279450p {vdd} 280500p {vdd} 280550p 0
+ 283900p 0 283950p {vdd} 285000p {vdd} 285050p 0
+ 288460p 0 288510p {vdd} 289500p {vdd} 289550p 0
+ 293200p 0 293250p {vdd} 294000p {vdd} 294050p 0
+ 297420p 0 297470p {vdd} 298500p {vdd} 298550p 0
+ )
vdrive8 drive8 0 pwl(0 0
+ 400p 0 450p {vdd} 1500p {vdd} 1550p 0
+ 5300p 0 5350p {vdd} 6000p {vdd} 6050p 0
+ 9400p 0 9450p {vdd} 10500p {vdd} 10550p 0
+ 14300p 0 14350p {vdd} 15000p {vdd} 15050p 0
+ 18400p 0 18450p {vdd} 19500p {vdd} 19550p 0
+ 23300p 0 23350p {vdd} 24000p {vdd} 24050p 0
+ 27400p 0 27450p {vdd} 28500p {vdd} 28550p 0
+ 32300p 0 32350p {vdd} 33000p {vdd} 33050p 0
+ 36400p 0 36450p {vdd} 37500p {vdd} 37550p 0
+ 41300p 0 41350p {vdd} 42000p {vdd} 42050p 0
+ 45400p 0 45450p {vdd} 46500p {vdd} 46550p 0
+ 50300p 0 50350p {vdd} 51000p {vdd} 51050p 0
+ 54400p 0 54450p {vdd} 55500p {vdd} 55550p 0
+ 59300p 0 59350p {vdd} 60000p {vdd} 60050p 0
+ 63400p 0 63450p {vdd} 64500p {vdd} 64550p 0
+ 67900p 0 67950p {vdd} 69000p {vdd} 69050p 0
+ 72800p 0 72850p {vdd} 73500p {vdd} 73550p 0
+ 77300p 0 77350p {vdd} 78000p {vdd} 78050p 0
+ 81400p 0 81450p {vdd} 82500p {vdd} 82550p 0
+ 86300p 0 86350p {vdd} 87000p {vdd} 87050p 0
+ 90400p 0 90450p {vdd} 91500p {vdd} 91550p 0
+ 95300p 0 95350p {vdd} 96000p {vdd} 96050p 0
+ 99400p 0 99450p {vdd} 100500p {vdd} 100550p 0
+ 103900p 0 103950p {vdd} 105000p {vdd} 105050p 0
+ 108800p 0 108850p {vdd} 109500p {vdd} 109550p 0
+ 113300p 0 113350p {vdd} 114000p {vdd} 114050p 0
+ 117400p 0 117450p {vdd} 118500p {vdd} 118550p 0
+ 122300p 0 122350p {vdd} 123000p {vdd} 123050p 0
+ 126400p 0 126450p {vdd} 127500p {vdd} 127550p 0
+ 131300p 0 131350p {vdd} 132000p {vdd} 132050p 0
+ 135400p 0 135450p {vdd} 136500p {vdd} 136550p 0
+ 140300p 0 140350p {vdd} 141000p {vdd} 141050p 0
+ 144400p 0 144450p {vdd} 145500p {vdd} 145550p 0
+ 148900p 0 148950p {vdd} 150000p {vdd} 150050p 0
+ 153800p 0 153850p {vdd} 154500p {vdd} 154550p 0
+ 158300p 0 158350p {vdd} 159000p {vdd} 159050p 0
+ 162400p 0 162450p {vdd} 163500p {vdd} 163550p 0
+ 167300p 0 167350p {vdd} 168000p {vdd} 168050p 0
+ 171400p 0 171450p {vdd} 172500p {vdd} 172550p 0
+ 176300p 0 176350p {vdd} 177000p {vdd} 177050p 0
+ 180400p 0 180450p {vdd} 181500p {vdd} 181550p 0
+ 185300p 0 185350p {vdd} 186000p {vdd} 186050p 0
+ 189400p 0 189450p {vdd} 190500p {vdd} 190550p 0
+ 194300p 0 194350p {vdd} 195000p {vdd} 195050p 0
+ 198400p 0 198450p {vdd} 199500p {vdd} 199550p 0
+ 203300p 0 203350p {vdd} 204000p {vdd} 204050p 0
+ 207400p 0 207450p {vdd} 208500p {vdd} 208550p 0
+ 212300p 0 212350p {vdd} 213000p {vdd} 213050p 0
+ 216400p 0 216450p {vdd} 217500p {vdd} 217550p 0
+ 221300p 0 221350p {vdd} 222000p {vdd} 222050p 0
+ 225400p 0 225450p {vdd} 226500p {vdd} 226550p 0
+ 230300p 0 230350p {vdd} 231000p {vdd} 231050p 0
+ 234400p 0 234450p {vdd} 235500p {vdd} 235550p 0
+ 239300p 0 239350p {vdd} 240000p {vdd} 240050p 0
+ 243400p 0 243450p {vdd} 244500p {vdd} 244550p 0
+ 248300p 0 248350p {vdd} 249000p {vdd} 249050p 0
+ 252400p 0 252450p {vdd} 253500p {vdd} 253550p 0
+ 256900p 0 256950p {vdd} 258000p {vdd} 258050p 0
+ 261800p 0 261850p {vdd} 262500p {vdd} 262550p 0
+ 266300p 0 266350p {vdd} 267000p {vdd} 267050p 0
+ 270400p 0 270450p {vdd} 271500p {vdd} 271550p 0
+ 275300p 0 275350p {vdd} 276000p {vdd} 276050p 0
+ 279400p 0 279450p {vdd} 280500p {vdd} 280550p 0
+ 283900p 0 283950p {vdd} 285000p {vdd} 285050p 0
+ 288470p 0 288520p {vdd} 289500p {vdd} 289550p 0
+ 293250p 0 293300p {vdd} 294000p {vdd} 294050p 0
+ 297400p 0 297450p {vdd} 298500p {vdd} 298550p 0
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
