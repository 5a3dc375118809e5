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
.csparam skew_period = 2200e-12

vdrive0 drive0 0 pwl(0 0
+ 100p 0 150p {vdd} 1500p {vdd} 1550p 0
+ 2300p 0 2350p {vdd} 3700p {vdd} 3750p 0
+ 4500p 0 4550p {vdd} 5900p {vdd} 5950p 0
+ 6700p 0 6750p {vdd} 8100p {vdd} 8150p 0
+ 8900p 0 8950p {vdd} 10300p {vdd} 10350p 0
+ 11100p 0 11150p {vdd} 12500p {vdd} 12550p 0
+ 13300p 0 13350p {vdd} 14700p {vdd} 14750p 0
+ 15500p 0 15550p {vdd} 16900p {vdd} 16950p 0
+ 17700p 0 17750p {vdd} 19100p {vdd} 19150p 0
+ 19900p 0 19950p {vdd} 21300p {vdd} 21350p 0
+ 22100p 0 22150p {vdd} 23500p {vdd} 23550p 0
+ 24300p 0 24350p {vdd} 25700p {vdd} 25750p 0
+ 26500p 0 26550p {vdd} 27900p {vdd} 27950p 0
+ 28700p 0 28750p {vdd} 30100p {vdd} 30150p 0
+ 30900p 0 30950p {vdd} 32300p {vdd} 32350p 0
+ 33100p 0 33150p {vdd} 34500p {vdd} 34550p 0
+ 35300p 0 35350p {vdd} 36700p {vdd} 36750p 0
+ 37500p 0 37550p {vdd} 38900p {vdd} 38950p 0
+ 39700p 0 39750p {vdd} 41100p {vdd} 41150p 0
+ 41900p 0 41950p {vdd} 43300p {vdd} 43350p 0
+ 44100p 0 44150p {vdd} 45500p {vdd} 45550p 0
+ 46300p 0 46350p {vdd} 47700p {vdd} 47750p 0
+ 48500p 0 48550p {vdd} 49900p {vdd} 49950p 0
+ 50700p 0 50750p {vdd} 52100p {vdd} 52150p 0
+ 52900p 0 52950p {vdd} 54300p {vdd} 54350p 0
+ 55100p 0 55150p {vdd} 56500p {vdd} 56550p 0
+ 57300p 0 57350p {vdd} 58700p {vdd} 58750p 0
+ 59500p 0 59550p {vdd} 60900p {vdd} 60950p 0
+ 61700p 0 61750p {vdd} 63100p {vdd} 63150p 0
+ 63900p 0 63950p {vdd} 65300p {vdd} 65350p 0
+ 66100p 0 66150p {vdd} 67500p {vdd} 67550p 0
+ 68300p 0 68350p {vdd} 69700p {vdd} 69750p 0
+ 70500p 0 70550p {vdd} 71900p {vdd} 71950p 0
+ 72700p 0 72750p {vdd} 74100p {vdd} 74150p 0
+ 74900p 0 74950p {vdd} 76300p {vdd} 76350p 0
+ 77100p 0 77150p {vdd} 78500p {vdd} 78550p 0
+ 79300p 0 79350p {vdd} 80700p {vdd} 80750p 0
+ 81500p 0 81550p {vdd} 82900p {vdd} 82950p 0
+ 83700p 0 83750p {vdd} 85100p {vdd} 85150p 0
+ 85900p 0 85950p {vdd} 87300p {vdd} 87350p 0
+ 88100p 0 88150p {vdd} 89500p {vdd} 89550p 0
+ 90300p 0 90350p {vdd} 91700p {vdd} 91750p 0
+ 92500p 0 92550p {vdd} 93900p {vdd} 93950p 0
+ 94700p 0 94750p {vdd} 96100p {vdd} 96150p 0
+ 96900p 0 96950p {vdd} 98300p {vdd} 98350p 0
+ 99100p 0 99150p {vdd} 100500p {vdd} 100550p 0
+ 101300p 0 101350p {vdd} 102700p {vdd} 102750p 0
+ 103500p 0 103550p {vdd} 104900p {vdd} 104950p 0
+ 105700p 0 105750p {vdd} 107100p {vdd} 107150p 0
+ 107900p 0 107950p {vdd} 109300p {vdd} 109350p 0
+ 110100p 0 110150p {vdd} 111500p {vdd} 111550p 0
+ 112300p 0 112350p {vdd} 113700p {vdd} 113750p 0
+ 114500p 0 114550p {vdd} 115900p {vdd} 115950p 0
+ 116700p 0 116750p {vdd} 118100p {vdd} 118150p 0
+ 118900p 0 118950p {vdd} 120300p {vdd} 120350p 0
+ 121100p 0 121150p {vdd} 122500p {vdd} 122550p 0
+ 123300p 0 123350p {vdd} 124700p {vdd} 124750p 0
+ 125500p 0 125550p {vdd} 126900p {vdd} 126950p 0
+ 127700p 0 127750p {vdd} 129100p {vdd} 129150p 0
+ 129900p 0 129950p {vdd} 131300p {vdd} 131350p 0
+ 132100p 0 132150p {vdd} 133500p {vdd} 133550p 0
+ 134300p 0 134350p {vdd} 135700p {vdd} 135750p 0
+ 136500p 0 136550p {vdd} 137900p {vdd} 137950p 0
+ 138700p 0 138750p {vdd} 140100p {vdd} 140150p 0
+ 140900p 0 140950p {vdd} 142300p {vdd} 142350p 0
+ 143100p 0 143150p {vdd} 144500p {vdd} 144550p 0
+ 145300p 0 145350p {vdd} 146700p {vdd} 146750p 0
+ )
vdrive1 drive1 0 pwl(0 0
+ 400p 0 450p {vdd} 1500p {vdd} 1550p 0
+ 2600p 0 2650p {vdd} 3700p {vdd} 3750p 0
+ 5200p 0 5250p {vdd} 5900p {vdd} 5950p 0
+ 7400p 0 7450p {vdd} 8100p {vdd} 8150p 0
+ 9200p 0 9250p {vdd} 10300p {vdd} 10350p 0
+ 11800p 0 11850p {vdd} 12500p {vdd} 12550p 0
+ 13600p 0 13650p {vdd} 14700p {vdd} 14750p 0
+ 16200p 0 16250p {vdd} 16900p {vdd} 16950p 0
+ 18000p 0 18050p {vdd} 19100p {vdd} 19150p 0
+ 20600p 0 20650p {vdd} 21300p {vdd} 21350p 0
+ 22400p 0 22450p {vdd} 23500p {vdd} 23550p 0
+ 25000p 0 25050p {vdd} 25700p {vdd} 25750p 0
+ 26800p 0 26850p {vdd} 27900p {vdd} 27950p 0
+ 29400p 0 29450p {vdd} 30100p {vdd} 30150p 0
+ 31200p 0 31250p {vdd} 32300p {vdd} 32350p 0
+ 33800p 0 33850p {vdd} 34500p {vdd} 34550p 0
+ 35600p 0 35650p {vdd} 36700p {vdd} 36750p 0
+ 37800p 0 37850p {vdd} 38900p {vdd} 38950p 0
+ 40400p 0 40450p {vdd} 41100p {vdd} 41150p 0
+ 42600p 0 42650p {vdd} 43300p {vdd} 43350p 0
+ 44400p 0 44450p {vdd} 45500p {vdd} 45550p 0
+ 47000p 0 47050p {vdd} 47700p {vdd} 47750p 0
+ 48800p 0 48850p {vdd} 49900p {vdd} 49950p 0
+ 51400p 0 51450p {vdd} 52100p {vdd} 52150p 0
+ 53200p 0 53250p {vdd} 54300p {vdd} 54350p 0
+ 55400p 0 55450p {vdd} 56500p {vdd} 56550p 0
+ 58000p 0 58050p {vdd} 58700p {vdd} 58750p 0
+ 60200p 0 60250p {vdd} 60900p {vdd} 60950p 0
+ 62000p 0 62050p {vdd} 63100p {vdd} 63150p 0
+ 64200p 0 64250p {vdd} 65300p {vdd} 65350p 0
+ 66800p 0 66850p {vdd} 67500p {vdd} 67550p 0
+ 69000p 0 69050p {vdd} 69700p {vdd} 69750p 0
+ 70800p 0 70850p {vdd} 71900p {vdd} 71950p 0
+ 73400p 0 73450p {vdd} 74100p {vdd} 74150p 0
+ 75200p 0 75250p {vdd} 76300p {vdd} 76350p 0
+ 77800p 0 77850p {vdd} 78500p {vdd} 78550p 0
+ 79600p 0 79650p {vdd} 80700p {vdd} 80750p 0
+ 81800p 0 81850p {vdd} 82900p {vdd} 82950p 0
+ 84400p 0 84450p {vdd} 85100p {vdd} 85150p 0
+ 86200p 0 86250p {vdd} 87300p {vdd} 87350p 0
+ 88800p 0 88850p {vdd} 89500p {vdd} 89550p 0
+ 90600p 0 90650p {vdd} 91700p {vdd} 91750p 0
+ 93200p 0 93250p {vdd} 93900p {vdd} 93950p 0
+ 95000p 0 95050p {vdd} 96100p {vdd} 96150p 0
+ 97600p 0 97650p {vdd} 98300p {vdd} 98350p 0
+ 99400p 0 99450p {vdd} 100500p {vdd} 100550p 0
+ 102000p 0 102050p {vdd} 102700p {vdd} 102750p 0
+ 103800p 0 103850p {vdd} 104900p {vdd} 104950p 0
+ 106400p 0 106450p {vdd} 107100p {vdd} 107150p 0
+ 108200p 0 108250p {vdd} 109300p {vdd} 109350p 0
+ 110800p 0 110850p {vdd} 111500p {vdd} 111550p 0
+ 112600p 0 112650p {vdd} 113700p {vdd} 113750p 0
+ 115200p 0 115250p {vdd} 115900p {vdd} 115950p 0
+ 117000p 0 117050p {vdd} 118100p {vdd} 118150p 0
+ 119600p 0 119650p {vdd} 120300p {vdd} 120350p 0
+ 121400p 0 121450p {vdd} 122500p {vdd} 122550p 0
+ 124000p 0 124050p {vdd} 124700p {vdd} 124750p 0
+ 125800p 0 125850p {vdd} 126900p {vdd} 126950p 0
+ 128400p 0 128450p {vdd} 129100p {vdd} 129150p 0
+ 130200p 0 130250p {vdd} 131300p {vdd} 131350p 0
+ 132800p 0 132850p {vdd} 133500p {vdd} 133550p 0
+ 134600p 0 134650p {vdd} 135700p {vdd} 135750p 0
+ 137200p 0 137250p {vdd} 137900p {vdd} 137950p 0
+ 139000p 0 139050p {vdd} 140100p {vdd} 140150p 0
+ 141200p 0 141250p {vdd} 142300p {vdd} 142350p 0
+ 143400p 0 143450p {vdd} 144500p {vdd} 144550p 0
+ 145740p 0 145790p {vdd} 146700p {vdd} 146750p 0
+ )
vdrive2 drive2 0 pwl(0 0
+ 400p 0 450p {vdd} 1500p {vdd} 1550p 0
+ 3000p 0 3050p {vdd} 3700p {vdd} 3750p 0
+ 4800p 0 4850p {vdd} 5900p {vdd} 5950p 0
+ 7000p 0 7050p {vdd} 8100p {vdd} 8150p 0
+ 9600p 0 9650p {vdd} 10300p {vdd} 10350p 0
+ 11800p 0 11850p {vdd} 12500p {vdd} 12550p 0
+ 13600p 0 13650p {vdd} 14700p {vdd} 14750p 0
+ 16200p 0 16250p {vdd} 16900p {vdd} 16950p 0
+ 18000p 0 18050p {vdd} 19100p {vdd} 19150p 0
+ 20600p 0 20650p {vdd} 21300p {vdd} 21350p 0
+ 22400p 0 22450p {vdd} 23500p {vdd} 23550p 0
+ 25000p 0 25050p {vdd} 25700p {vdd} 25750p 0
+ 26800p 0 26850p {vdd} 27900p {vdd} 27950p 0
+ 29400p 0 29450p {vdd} 30100p {vdd} 30150p 0
+ 31200p 0 31250p {vdd} 32300p {vdd} 32350p 0
+ 33800p 0 33850p {vdd} 34500p {vdd} 34550p 0
+ 35600p 0 35650p {vdd} 36700p {vdd} 36750p 0
+ 37800p 0 37850p {vdd} 38900p {vdd} 38950p 0
+ 40400p 0 40450p {vdd} 41100p {vdd} 41150p 0
+ 42600p 0 42650p {vdd} 43300p {vdd} 43350p 0
+ 44400p 0 44450p {vdd} 45500p {vdd} 45550p 0
+ 47000p 0 47050p {vdd} 47700p {vdd} 47750p 0
+ 48800p 0 48850p {vdd} 49900p {vdd} 49950p 0
+ 51400p 0 51450p {vdd} 52100p {vdd} 52150p 0
+ 53200p 0 53250p {vdd} 54300p {vdd} 54350p 0
+ 55800p 0 55850p {vdd} 56500p {vdd} 56550p 0
+ 57600p 0 57650p {vdd} 58700p {vdd} 58750p 0
+ 59800p 0 59850p {vdd} 60900p {vdd} 60950p 0
+ 62400p 0 62450p {vdd} 63100p {vdd} 63150p 0
+ 64600p 0 64650p {vdd} 65300p {vdd} 65350p 0
+ 66400p 0 66450p {vdd} 67500p {vdd} 67550p 0
+ 68600p 0 68650p {vdd} 69700p {vdd} 69750p 0
+ 71200p 0 71250p {vdd} 71900p {vdd} 71950p 0
+ 73400p 0 73450p {vdd} 74100p {vdd} 74150p 0
+ 75200p 0 75250p {vdd} 76300p {vdd} 76350p 0
+ 77800p 0 77850p {vdd} 78500p {vdd} 78550p 0
+ 79600p 0 79650p {vdd} 80700p {vdd} 80750p 0
+ 81805p 0 81855p {vdd} 82900p {vdd} 82950p 0
+ 84405p 0 84455p {vdd} 85100p {vdd} 85150p 0
+ 86210p 0 86260p {vdd} 87300p {vdd} 87350p 0
+ 88810p 0 88860p {vdd} 89500p {vdd} 89550p 0
+ 90620p 0 90670p {vdd} 91700p {vdd} 91750p 0
+ 93220p 0 93270p {vdd} 93900p {vdd} 93950p 0
+ 95050p 0 95100p {vdd} 96100p {vdd} 96150p 0
+ 97650p 0 97700p {vdd} 98300p {vdd} 98350p 0
+ 99800p 0 99850p {vdd} 100500p {vdd} 100550p 0
+ 101600p 0 101650p {vdd} 102700p {vdd} 102750p 0
+ 104200p 0 104250p {vdd} 104900p {vdd} 104950p 0
+ 106000p 0 106050p {vdd} 107100p {vdd} 107150p 0
+ 108600p 0 108650p {vdd} 109300p {vdd} 109350p 0
+ 110400p 0 110450p {vdd} 111500p {vdd} 111550p 0
+ 113000p 0 113050p {vdd} 113700p {vdd} 113750p 0
+ 114800p 0 114850p {vdd} 115900p {vdd} 115950p 0
+ 117000p 0 117050p {vdd} 118100p {vdd} 118150p 0
+ 119600p 0 119650p {vdd} 120300p {vdd} 120350p 0
+ 121400p 0 121450p {vdd} 122500p {vdd} 122550p 0
+ 124000p 0 124050p {vdd} 124700p {vdd} 124750p 0
+ 126200p 0 126250p {vdd} 126900p {vdd} 126950p 0
+ 128000p 0 128050p {vdd} 129100p {vdd} 129150p 0
+ 130210p 0 130260p {vdd} 131300p {vdd} 131350p 0
+ 132810p 0 132860p {vdd} 133500p {vdd} 133550p 0
+ 134650p 0 134700p {vdd} 135700p {vdd} 135750p 0
+ 137250p 0 137300p {vdd} 137900p {vdd} 137950p 0
+ 139000p 0 139050p {vdd} 140100p {vdd} 140150p 0
+ 141210p 0 141260p {vdd} 142300p {vdd} 142350p 0
+ 143450p 0 143500p {vdd} 144500p {vdd} 144550p 0
+ 145720p 0 145770p {vdd} 146700p {vdd} 146750p 0
+ )
vdrive3 drive3 0 pwl(0 0
+ 400p 0 450p {vdd} 1500p {vdd} 1550p 0
+ 3000p 0 3050p {vdd} 3700p {vdd} 3750p 0
+ 4800p 0 4850p {vdd} 5900p {vdd} 5950p 0
+ 7400p 0 7450p {vdd} 8100p {vdd} 8150p 0
+ 9200p 0 9250p {vdd} 10300p {vdd} 10350p 0
+ 11400p 0 11450p {vdd} 12500p {vdd} 12550p 0
+ 14000p 0 14050p {vdd} 14700p {vdd} 14750p 0
+ 16200p 0 16250p {vdd} 16900p {vdd} 16950p 0
+ 18000p 0 18050p {vdd} 19100p {vdd} 19150p 0
+ 20600p 0 20650p {vdd} 21300p {vdd} 21350p 0
+ 22400p 0 22450p {vdd} 23500p {vdd} 23550p 0
+ 25000p 0 25050p {vdd} 25700p {vdd} 25750p 0
+ 26800p 0 26850p {vdd} 27900p {vdd} 27950p 0
+ 29400p 0 29450p {vdd} 30100p {vdd} 30150p 0
+ 31200p 0 31250p {vdd} 32300p {vdd} 32350p 0
+ 33800p 0 33850p {vdd} 34500p {vdd} 34550p 0
+ 35600p 0 35650p {vdd} 36700p {vdd} 36750p 0
+ 38200p 0 38250p {vdd} 38900p {vdd} 38950p 0
+ 40000p 0 40050p {vdd} 41100p {vdd} 41150p 0
+ 42200p 0 42250p {vdd} 43300p {vdd} 43350p 0
+ 44800p 0 44850p {vdd} 45500p {vdd} 45550p 0
+ 47000p 0 47050p {vdd} 47700p {vdd} 47750p 0
+ 48800p 0 48850p {vdd} 49900p {vdd} 49950p 0
+ 51400p 0 51450p {vdd} 52100p {vdd} 52150p 0
+ 53200p 0 53250p {vdd} 54300p {vdd} 54350p 0
+ 55800p 0 55850p {vdd} 56500p {vdd} 56550p 0
+ 57600p 0 57650p {vdd} 58700p {vdd} 58750p 0
+ 59800p 0 59850p {vdd} 60900p {vdd} 60950p 0
+ 62400p 0 62450p {vdd} 63100p {vdd} 63150p 0
+ 64600p 0 64650p {vdd} 65300p {vdd} 65350p 0
+ 66400p 0 66450p {vdd} 67500p {vdd} 67550p 0
+ 69000p 0 69050p {vdd} 69700p {vdd} 69750p 0
+ 70800p 0 70850p {vdd} 71900p {vdd} 71950p 0
+ 73400p 0 73450p {vdd} 74100p {vdd} 74150p 0
+ 75200p 0 75250p {vdd} 76300p {vdd} 76350p 0
+ 77400p 0 77450p {vdd} 78500p {vdd} 78550p 0
+ 80000p 0 80050p {vdd} 80700p {vdd} 80750p 0
+ 82200p 0 82250p {vdd} 82900p {vdd} 82950p 0
+ 84000p 0 84050p {vdd} 85100p {vdd} 85150p 0
+ 86600p 0 86650p {vdd} 87300p {vdd} 87350p 0
+ 88400p 0 88450p {vdd} 89500p {vdd} 89550p 0
+ 91000p 0 91050p {vdd} 91700p {vdd} 91750p 0
+ 92800p 0 92850p {vdd} 93900p {vdd} 93950p 0
+ 95400p 0 95450p {vdd} 96100p {vdd} 96150p 0
+ 97200p 0 97250p {vdd} 98300p {vdd} 98350p 0
+ 99800p 0 99850p {vdd} 100500p {vdd} 100550p 0
+ 101600p 0 101650p {vdd} 102700p {vdd} 102750p 0
+ 104200p 0 104250p {vdd} 104900p {vdd} 104950p 0
+ 106000p 0 106050p {vdd} 107100p {vdd} 107150p 0
+ 108600p 0 108650p {vdd} 109300p {vdd} 109350p 0
+ 110400p 0 110450p {vdd} 111500p {vdd} 111550p 0
+ 113000p 0 113050p {vdd} 113700p {vdd} 113750p 0
+ 114800p 0 114850p {vdd} 115900p {vdd} 115950p 0
+ 117000p 0 117050p {vdd} 118100p {vdd} 118150p 0
+ 119600p 0 119650p {vdd} 120300p {vdd} 120350p 0
+ 121800p 0 121850p {vdd} 122500p {vdd} 122550p 0
+ 123600p 0 123650p {vdd} 124700p {vdd} 124750p 0
+ 125800p 0 125850p {vdd} 126900p {vdd} 126950p 0
+ 128400p 0 128450p {vdd} 129100p {vdd} 129150p 0
+ 130600p 0 130650p {vdd} 131300p {vdd} 131350p 0
+ 132400p 0 132450p {vdd} 133500p {vdd} 133550p 0
+ 135000p 0 135050p {vdd} 135700p {vdd} 135750p 0
+ 136800p 0 136850p {vdd} 137900p {vdd} 137950p 0
+ 139000p 0 139050p {vdd} 140100p {vdd} 140150p 0
+ 141220p 0 141270p {vdd} 142300p {vdd} 142350p 0
+ 143500p 0 143550p {vdd} 144500p {vdd} 144550p 0
+ 145700p 0 145750p {vdd} 146700p {vdd} 146750p 0
+ )
vdrive4 drive4 0 pwl(0 0
+ 400p 0 450p {vdd} 1500p {vdd} 1550p 0
+ 3000p 0 3050p {vdd} 3700p {vdd} 3750p 0
+ 4800p 0 4850p {vdd} 5900p {vdd} 5950p 0
+ 7400p 0 7450p {vdd} 8100p {vdd} 8150p 0
+ 9200p 0 9250p {vdd} 10300p {vdd} 10350p 0
+ 11800p 0 11850p {vdd} 12500p {vdd} 12550p 0
+ 13600p 0 13650p {vdd} 14700p {vdd} 14750p 0
+ 15800p 0 15850p {vdd} 16900p {vdd} 16950p 0
+ 18400p 0 18450p {vdd} 19100p {vdd} 19150p 0
+ 20600p 0 20650p {vdd} 21300p {vdd} 21350p 0
+ 22400p 0 22450p {vdd} 23500p {vdd} 23550p 0
+ 25000p 0 25050p {vdd} 25700p {vdd} 25750p 0
+ 26800p 0 26850p {vdd} 27900p {vdd} 27950p 0
+ 29400p 0 29450p {vdd} 30100p {vdd} 30150p 0
+ 31200p 0 31250p {vdd} 32300p {vdd} 32350p 0
+ 33800p 0 33850p {vdd} 34500p {vdd} 34550p 0
+ 35600p 0 35650p {vdd} 36700p {vdd} 36750p 0
+ 38200p 0 38250p {vdd} 38900p {vdd} 38950p 0
+ 40000p 0 40050p {vdd} 41100p {vdd} 41150p 0
+ 42200p 0 42250p {vdd} 43300p {vdd} 43350p 0
+ 44800p 0 44850p {vdd} 45500p {vdd} 45550p 0
+ 47000p 0 47050p {vdd} 47700p {vdd} 47750p 0
+ 48800p 0 48850p {vdd} 49900p {vdd} 49950p 0
+ 51400p 0 51450p {vdd} 52100p {vdd} 52150p 0
+ 53200p 0 53250p {vdd} 54300p {vdd} 54350p 0
+ 55400p 0 55450p {vdd} 56500p {vdd} 56550p 0
+ 58000p 0 58050p {vdd} 58700p {vdd} 58750p 0
+ 60200p 0 60250p {vdd} 60900p {vdd} 60950p 0
+ 62000p 0 62050p {vdd} 63100p {vdd} 63150p 0
+ 64600p 0 64650p {vdd} 65300p {vdd} 65350p 0
+ 66400p 0 66450p {vdd} 67500p {vdd} 67550p 0
+ 69000p 0 69050p {vdd} 69700p {vdd} 69750p 0
+ 70800p 0 70850p {vdd} 71900p {vdd} 71950p 0
+ 73000p 0 73050p {vdd} 74100p {vdd} 74150p 0
+ 75600p 0 75650p {vdd} 76300p {vdd} 76350p 0
+ 77800p 0 77850p {vdd} 78500p {vdd} 78550p 0
+ 79600p 0 79650p {vdd} 80700p {vdd} 80750p 0
+ 82200p 0 82250p {vdd} 82900p {vdd} 82950p 0
+ 84000p 0 84050p {vdd} 85100p {vdd} 85150p 0
+ 86600p 0 86650p {vdd} 87300p {vdd} 87350p 0
+ 88400p 0 88450p {vdd} 89500p {vdd} 89550p 0
+ 91000p 0 91050p {vdd} 91700p {vdd} 91750p 0
+ 92800p 0 92850p {vdd} 93900p {vdd} 93950p 0
+ 95400p 0 95450p {vdd} 96100p {vdd} 96150p 0
+ 97200p 0 97250p {vdd} 98300p {vdd} 98350p 0
+ 99800p 0 99850p {vdd} 100500p {vdd} 100550p 0
+ 101600p 0 101650p {vdd} 102700p {vdd} 102750p 0
+ 104200p 0 104250p {vdd} 104900p {vdd} 104950p 0
+ 106000p 0 106050p {vdd} 107100p {vdd} 107150p 0
+ 108600p 0 108650p {vdd} 109300p {vdd} 109350p 0
+ 110400p 0 110450p {vdd} 111500p {vdd} 111550p 0
+ 113000p 0 113050p {vdd} 113700p {vdd} 113750p 0
+ 114800p 0 114850p {vdd} 115900p {vdd} 115950p 0
+ 117000p 0 117050p {vdd} 118100p {vdd} 118150p 0
+ 119600p 0 119650p {vdd} 120300p {vdd} 120350p 0
+ 121800p 0 121850p {vdd} 122500p {vdd} 122550p 0
+ 123600p 0 123650p {vdd} 124700p {vdd} 124750p 0
+ 126200p 0 126250p {vdd} 126900p {vdd} 126950p 0
+ 128000p 0 128050p {vdd} 129100p {vdd} 129150p 0
+ 130600p 0 130650p {vdd} 131300p {vdd} 131350p 0
+ 132400p 0 132450p {vdd} 133500p {vdd} 133550p 0
+ 135000p 0 135050p {vdd} 135700p {vdd} 135750p 0
+ 136800p 0 136850p {vdd} 137900p {vdd} 137950p 0
+ 139000p 0 139050p {vdd} 140100p {vdd} 140150p 0
+ 141230p 0 141280p {vdd} 142300p {vdd} 142350p 0
+ 143550p 0 143600p {vdd} 144500p {vdd} 144550p 0
+ 145680p 0 145730p {vdd} 146700p {vdd} 146750p 0
+ )
vdrive5 drive5 0 pwl(0 0
+ 400p 0 450p {vdd} 1500p {vdd} 1550p 0
+ 3000p 0 3050p {vdd} 3700p {vdd} 3750p 0
+ 4800p 0 4850p {vdd} 5900p {vdd} 5950p 0
+ 7400p 0 7450p {vdd} 8100p {vdd} 8150p 0
+ 9200p 0 9250p {vdd} 10300p {vdd} 10350p 0
+ 11800p 0 11850p {vdd} 12500p {vdd} 12550p 0
+ 13600p 0 13650p {vdd} 14700p {vdd} 14750p 0
+ 16200p 0 16250p {vdd} 16900p {vdd} 16950p 0
+ 18000p 0 18050p {vdd} 19100p {vdd} 19150p 0
+ 20200p 0 20250p {vdd} 21300p {vdd} 21350p 0
+ 22800p 0 22850p {vdd} 23500p {vdd} 23550p 0
+ 25000p 0 25050p {vdd} 25700p {vdd} 25750p 0
+ 26800p 0 26850p {vdd} 27900p {vdd} 27950p 0
+ 29400p 0 29450p {vdd} 30100p {vdd} 30150p 0
+ 31200p 0 31250p {vdd} 32300p {vdd} 32350p 0
+ 33800p 0 33850p {vdd} 34500p {vdd} 34550p 0
+ 35600p 0 35650p {vdd} 36700p {vdd} 36750p 0
+ 38200p 0 38250p {vdd} 38900p {vdd} 38950p 0
+ 40000p 0 40050p {vdd} 41100p {vdd} 41150p 0
+ 42600p 0 42650p {vdd} 43300p {vdd} 43350p 0
+ 44400p 0 44450p {vdd} 45500p {vdd} 45550p 0
+ 46600p 0 46650p {vdd} 47700p {vdd} 47750p 0
+ 49200p 0 49250p {vdd} 49900p {vdd} 49950p 0
+ 51400p 0 51450p {vdd} 52100p {vdd} 52150p 0
+ 53200p 0 53250p {vdd} 54300p {vdd} 54350p 0
+ 55800p 0 55850p {vdd} 56500p {vdd} 56550p 0
+ 57600p 0 57650p {vdd} 58700p {vdd} 58750p 0
+ 60200p 0 60250p {vdd} 60900p {vdd} 60950p 0
+ 62000p 0 62050p {vdd} 63100p {vdd} 63150p 0
+ 64200p 0 64250p {vdd} 65300p {vdd} 65350p 0
+ 66800p 0 66850p {vdd} 67500p {vdd} 67550p 0
+ 69000p 0 69050p {vdd} 69700p {vdd} 69750p 0
+ 70800p 0 70850p {vdd} 71900p {vdd} 71950p 0
+ 73400p 0 73450p {vdd} 74100p {vdd} 74150p 0
+ 75200p 0 75250p {vdd} 76300p {vdd} 76350p 0
+ 77800p 0 77850p {vdd} 78500p {vdd} 78550p 0
+ 79600p 0 79650p {vdd} 80700p {vdd} 80750p 0
+ 82200p 0 82250p {vdd} 82900p {vdd} 82950p 0
+ 84000p 0 84050p {vdd} 85100p {vdd} 85150p 0
+ 86600p 0 86650p {vdd} 87300p {vdd} 87350p 0
+ 88400p 0 88450p {vdd} 89500p {vdd} 89550p 0
+ 91000p 0 91050p {vdd} 91700p {vdd} 91750p 0
+ 92800p 0 92850p {vdd} 93900p {vdd} 93950p 0
+ 95400p 0 95450p {vdd} 96100p {vdd} 96150p 0
+ 97200p 0 97250p {vdd} 98300p {vdd} 98350p 0
+ 99405p 0 99455p {vdd} 100500p {vdd} 100550p 0
+ 102005p 0 102055p {vdd} 102700p {vdd} 102750p 0
+ 103810p 0 103860p {vdd} 104900p {vdd} 104950p 0
+ 106410p 0 106460p {vdd} 107100p {vdd} 107150p 0
+ 108220p 0 108270p {vdd} 109300p {vdd} 109350p 0
+ 110820p 0 110870p {vdd} 111500p {vdd} 111550p 0
+ 112650p 0 112700p {vdd} 113700p {vdd} 113750p 0
+ 115250p 0 115300p {vdd} 115900p {vdd} 115950p 0
+ 117400p 0 117450p {vdd} 118100p {vdd} 118150p 0
+ 119200p 0 119250p {vdd} 120300p {vdd} 120350p 0
+ 121400p 0 121450p {vdd} 122500p {vdd} 122550p 0
+ 124000p 0 124050p {vdd} 124700p {vdd} 124750p 0
+ 126200p 0 126250p {vdd} 126900p {vdd} 126950p 0
+ 128000p 0 128050p {vdd} 129100p {vdd} 129150p 0
+ 130220p 0 130270p {vdd} 131300p {vdd} 131350p 0
+ 132820p 0 132870p {vdd} 133500p {vdd} 133550p 0
+ 134700p 0 134750p {vdd} 135700p {vdd} 135750p 0
+ 137300p 0 137350p {vdd} 137900p {vdd} 137950p 0
+ 139000p 0 139050p {vdd} 140100p {vdd} 140150p 0
+ 141240p 0 141290p {vdd} 142300p {vdd} 142350p 0
+ 143600p 0 143650p {vdd} 144500p {vdd} 144550p 0
+ 145660p 0 145710p {vdd} 146700p {vdd} 146750p 0
+ )
vdrive6 drive6 0 pwl(0 0
+ 400p 0 450p {vdd} 1500p {vdd} 1550p 0
+ 3000p 0 3050p {vdd} 3700p {vdd} 3750p 0
+ 4800p 0 4850p {vdd} 5900p {vdd} 5950p 0
+ 7400p 0 7450p {vdd} 8100p {vdd} 8150p 0
+ 9200p 0 9250p {vdd} 10300p {vdd} 10350p 0
+ 11800p 0 11850p {vdd} 12500p {vdd} 12550p 0
+ 13600p 0 13650p {vdd} 14700p {vdd} 14750p 0
+ 16200p 0 16250p {vdd} 16900p {vdd} 16950p 0
+ 18000p 0 18050p {vdd} 19100p {vdd} 19150p 0
+ 20600p 0 20650p {vdd} 21300p {vdd} 21350p 0
+ 22400p 0 22450p {vdd} 23500p {vdd} 23550p 0
+ 24600p 0 24650p {vdd} 25700p {vdd} 25750p 0
+ 27200p 0 27250p {vdd} 27900p {vdd} 27950p 0
+ 29400p 0 29450p {vdd} 30100p {vdd} 30150p 0
+ 31200p 0 31250p {vdd} 32300p {vdd} 32350p 0
+ 33800p 0 33850p {vdd} 34500p {vdd} 34550p 0
+ 35600p 0 35650p {vdd} 36700p {vdd} 36750p 0
+ 38200p 0 38250p {vdd} 38900p {vdd} 38950p 0
+ 40000p 0 40050p {vdd} 41100p {vdd} 41150p 0
+ 42600p 0 42650p {vdd} 43300p {vdd} 43350p 0
+ 44400p 0 44450p {vdd} 45500p {vdd} 45550p 0
+ 46600p 0 46650p {vdd} 47700p {vdd} 47750p 0
+ 49200p 0 49250p {vdd} 49900p {vdd} 49950p 0
+ 51400p 0 51450p {vdd} 52100p {vdd} 52150p 0
+ 53200p 0 53250p {vdd} 54300p {vdd} 54350p 0
+ 55800p 0 55850p {vdd} 56500p {vdd} 56550p 0
+ 57600p 0 57650p {vdd} 58700p {vdd} 58750p 0
+ 60200p 0 60250p {vdd} 60900p {vdd} 60950p 0
+ 62000p 0 62050p {vdd} 63100p {vdd} 63150p 0
+ 64600p 0 64650p {vdd} 65300p {vdd} 65350p 0
+ 66400p 0 66450p {vdd} 67500p {vdd} 67550p 0
+ 69000p 0 69050p {vdd} 69700p {vdd} 69750p 0
+ 70800p 0 70850p {vdd} 71900p {vdd} 71950p 0
+ 73400p 0 73450p {vdd} 74100p {vdd} 74150p 0
+ 75200p 0 75250p {vdd} 76300p {vdd} 76350p 0
+ 77400p 0 77450p {vdd} 78500p {vdd} 78550p 0
+ 80000p 0 80050p {vdd} 80700p {vdd} 80750p 0
+ 82200p 0 82250p {vdd} 82900p {vdd} 82950p 0
+ 84000p 0 84050p {vdd} 85100p {vdd} 85150p 0
+ 86600p 0 86650p {vdd} 87300p {vdd} 87350p 0
+ 88400p 0 88450p {vdd} 89500p {vdd} 89550p 0
+ 91000p 0 91050p {vdd} 91700p {vdd} 91750p 0
+ 92800p 0 92850p {vdd} 93900p {vdd} 93950p 0
+ 95400p 0 95450p {vdd} 96100p {vdd} 96150p 0
+ 97200p 0 97250p {vdd} 98300p {vdd} 98350p 0
+ 99800p 0 99850p {vdd} 100500p {vdd} 100550p 0
+ 101600p 0 101650p {vdd} 102700p {vdd} 102750p 0
+ 104200p 0 104250p {vdd} 104900p {vdd} 104950p 0
+ 106000p 0 106050p {vdd} 107100p {vdd} 107150p 0
+ 108600p 0 108650p {vdd} 109300p {vdd} 109350p 0
+ 110400p 0 110450p {vdd} 111500p {vdd} 111550p 0
+ 113000p 0 113050p {vdd} 113700p {vdd} 113750p 0
+ 114800p 0 114850p {vdd} 115900p {vdd} 115950p 0
+ 117400p 0 117450p {vdd} 118100p {vdd} 118150p 0
+ 119200p 0 119250p {vdd} 120300p {vdd} 120350p 0
+ 121400p 0 121450p {vdd} 122500p {vdd} 122550p 0
+ 124000p 0 124050p {vdd} 124700p {vdd} 124750p 0
+ 125800p 0 125850p {vdd} 126900p {vdd} 126950p 0
+ 128400p 0 128450p {vdd} 129100p {vdd} 129150p 0
+ 130230p 0 130280p {vdd} 131300p {vdd} 131350p 0
+ 132830p 0 132880p {vdd} 133500p {vdd} 133550p 0
+ 134750p 0 134800p {vdd} 135700p {vdd} 135750p 0
+ 137350p 0 137400p {vdd} 137900p {vdd} 137950p 0
+ 139000p 0 139050p {vdd} 140100p {vdd} 140150p 0
+ 141250p 0 141300p {vdd} 142300p {vdd} 142350p 0
+ 143650p 0 143700p {vdd} 144500p {vdd} 144550p 0
+ 145640p 0 145690p {vdd} 146700p {vdd} 146750p 0
+ )
vdrive7 drive7 0 pwl(0 0
+ 400p 0 450p {vdd} 1500p {vdd} 1550p 0
+ 3000p 0 3050p {vdd} 3700p {vdd} 3750p 0
+ 4800p 0 4850p {vdd} 5900p {vdd} 5950p 0
+ 7400p 0 7450p {vdd} 8100p {vdd} 8150p 0
+ 9200p 0 9250p {vdd} 10300p {vdd} 10350p 0
+ 11800p 0 11850p {vdd} 12500p {vdd} 12550p 0
+ 13600p 0 13650p {vdd} 14700p {vdd} 14750p 0
+ 16200p 0 16250p {vdd} 16900p {vdd} 16950p 0
+ 18000p 0 18050p {vdd} 19100p {vdd} 19150p 0
+ 20600p 0 20650p {vdd} 21300p {vdd} 21350p 0
+ 22400p 0 22450p {vdd} 23500p {vdd} 23550p 0
+ 25000p 0 25050p {vdd} 25700p {vdd} 25750p 0
+ 26800p 0 26850p {vdd} 27900p {vdd} 27950p 0
+ 29000p 0 29050p {vdd} 30100p {vdd} 30150p 0
+ 31600p 0 31650p {vdd} 32300p {vdd} 32350p 0
+ 33800p 0 33850p {vdd} 34500p {vdd} 34550p 0
+ 35600p 0 35650p {vdd} 36700p {vdd} 36750p 0
+ 38200p 0 38250p {vdd} 38900p {vdd} 38950p 0
+ 40000p 0 40050p {vdd} 41100p {vdd} 41150p 0
+ 42600p 0 42650p {vdd} 43300p {vdd} 43350p 0
+ 44400p 0 44450p {vdd} 45500p {vdd} 45550p 0
+ 47000p 0 47050p {vdd} 47700p {vdd} 47750p 0
+ 48800p 0 48850p {vdd} 49900p {vdd} 49950p 0
+ 51000p 0 51050p {vdd} 52100p {vdd} 52150p 0
+ 53600p 0 53650p {vdd} 54300p {vdd} 54350p 0
+ 55800p 0 55850p {vdd} 56500p {vdd} 56550p 0
+ 57600p 0 57650p {vdd} 58700p {vdd} 58750p 0
+ 60200p 0 60250p {vdd} 60900p {vdd} 60950p 0
+ 62000p 0 62050p {vdd} 63100p {vdd} 63150p 0
+ 64600p 0 64650p {vdd} 65300p {vdd} 65350p 0
+ 66400p 0 66450p {vdd} 67500p {vdd} 67550p 0
+ 68600p 0 68650p {vdd} 69700p {vdd} 69750p 0
+ 71200p 0 71250p {vdd} 71900p {vdd} 71950p 0
+ 73400p 0 73450p {vdd} 74100p {vdd} 74150p 0
+ 75200p 0 75250p {vdd} 76300p {vdd} 76350p 0
+ 77800p 0 77850p {vdd} 78500p {vdd} 78550p 0
+ 79600p 0 79650p {vdd} 80700p {vdd} 80750p 0
+ 82200p 0 82250p {vdd} 82900p {vdd} 82950p 0
+ 84000p 0 84050p {vdd} 85100p {vdd} 85150p 0
+ 86600p 0 86650p {vdd} 87300p {vdd} 87350p 0
+ 88400p 0 88450p {vdd} 89500p {vdd} 89550p 0
+ 91000p 0 91050p {vdd} 91700p {vdd} 91750p 0
+ 92800p 0 92850p {vdd} 93900p {vdd} 93950p 0
+ 95400p 0 95450p {vdd} 96100p {vdd} 96150p 0
+ 97200p 0 97250p {vdd} 98300p {vdd} 98350p 0
+ 99800p 0 99850p {vdd} 100500p {vdd} 100550p 0
+ 101600p 0 101650p {vdd} 102700p {vdd} 102750p 0
+ 104200p 0 104250p {vdd} 104900p {vdd} 104950p 0
+ 106000p 0 106050p {vdd} 107100p {vdd} 107150p 0
+ 108600p 0 108650p {vdd} 109300p {vdd} 109350p 0
+ 110400p 0 110450p {vdd} 111500p {vdd} 111550p 0
+ 113000p 0 113050p {vdd} 113700p {vdd} 113750p 0
+ 114800p 0 114850p {vdd} 115900p {vdd} 115950p 0
+ 117400p 0 117450p {vdd} 118100p {vdd} 118150p 0
+ 119200p 0 119250p {vdd} 120300p {vdd} 120350p 0
+ 121800p 0 121850p {vdd} 122500p {vdd} 122550p 0
+ 123600p 0 123650p {vdd} 124700p {vdd} 124750p 0
+ 126200p 0 126250p {vdd} 126900p {vdd} 126950p 0
+ 128000p 0 128050p {vdd} 129100p {vdd} 129150p 0
+ 130600p 0 130650p {vdd} 131300p {vdd} 131350p 0
+ 132400p 0 132450p {vdd} 133500p {vdd} 133550p 0
+ 135000p 0 135050p {vdd} 135700p {vdd} 135750p 0
+ 136800p 0 136850p {vdd} 137900p {vdd} 137950p 0
+ 139000p 0 139050p {vdd} 140100p {vdd} 140150p 0
+ 141260p 0 141310p {vdd} 142300p {vdd} 142350p 0
+ 143700p 0 143750p {vdd} 144500p {vdd} 144550p 0
+ 145620p 0 145670p {vdd} 146700p {vdd} 146750p 0
+ )
vdrive8 drive8 0 pwl(0 0
+ 400p 0 450p {vdd} 1500p {vdd} 1550p 0
+ 3000p 0 3050p {vdd} 3700p {vdd} 3750p 0
+ 4800p 0 4850p {vdd} 5900p {vdd} 5950p 0
+ 7400p 0 7450p {vdd} 8100p {vdd} 8150p 0
+ 9200p 0 9250p {vdd} 10300p {vdd} 10350p 0
+ 11800p 0 11850p {vdd} 12500p {vdd} 12550p 0
+ 13600p 0 13650p {vdd} 14700p {vdd} 14750p 0
+ 16200p 0 16250p {vdd} 16900p {vdd} 16950p 0
+ 18000p 0 18050p {vdd} 19100p {vdd} 19150p 0
+ 20600p 0 20650p {vdd} 21300p {vdd} 21350p 0
+ 22400p 0 22450p {vdd} 23500p {vdd} 23550p 0
+ 25000p 0 25050p {vdd} 25700p {vdd} 25750p 0
+ 26800p 0 26850p {vdd} 27900p {vdd} 27950p 0
+ 29400p 0 29450p {vdd} 30100p {vdd} 30150p 0
+ 31200p 0 31250p {vdd} 32300p {vdd} 32350p 0
+ 33400p 0 33450p {vdd} 34500p {vdd} 34550p 0
+ 36000p 0 36050p {vdd} 36700p {vdd} 36750p 0
+ 38200p 0 38250p {vdd} 38900p {vdd} 38950p 0
+ 40000p 0 40050p {vdd} 41100p {vdd} 41150p 0
+ 42600p 0 42650p {vdd} 43300p {vdd} 43350p 0
+ 44400p 0 44450p {vdd} 45500p {vdd} 45550p 0
+ 47000p 0 47050p {vdd} 47700p {vdd} 47750p 0
+ 48800p 0 48850p {vdd} 49900p {vdd} 49950p 0
+ 51000p 0 51050p {vdd} 52100p {vdd} 52150p 0
+ 53600p 0 53650p {vdd} 54300p {vdd} 54350p 0
+ 55800p 0 55850p {vdd} 56500p {vdd} 56550p 0
+ 57600p 0 57650p {vdd} 58700p {vdd} 58750p 0
+ 60200p 0 60250p {vdd} 60900p {vdd} 60950p 0
+ 62000p 0 62050p {vdd} 63100p {vdd} 63150p 0
+ 64600p 0 64650p {vdd} 65300p {vdd} 65350p 0
+ 66400p 0 66450p {vdd} 67500p {vdd} 67550p 0
+ 69000p 0 69050p {vdd} 69700p {vdd} 69750p 0
+ 70800p 0 70850p {vdd} 71900p {vdd} 71950p 0
+ 73000p 0 73050p {vdd} 74100p {vdd} 74150p 0
+ 75600p 0 75650p {vdd} 76300p {vdd} 76350p 0
+ 77800p 0 77850p {vdd} 78500p {vdd} 78550p 0
+ 79600p 0 79650p {vdd} 80700p {vdd} 80750p 0
+ 82200p 0 82250p {vdd} 82900p {vdd} 82950p 0
+ 84000p 0 84050p {vdd} 85100p {vdd} 85150p 0
+ 86600p 0 86650p {vdd} 87300p {vdd} 87350p 0
+ 88400p 0 88450p {vdd} 89500p {vdd} 89550p 0
+ 91000p 0 91050p {vdd} 91700p {vdd} 91750p 0
+ 92800p 0 92850p {vdd} 93900p {vdd} 93950p 0
+ 95400p 0 95450p {vdd} 96100p {vdd} 96150p 0
+ 97200p 0 97250p {vdd} 98300p {vdd} 98350p 0
+ 99800p 0 99850p {vdd} 100500p {vdd} 100550p 0
+ 101600p 0 101650p {vdd} 102700p {vdd} 102750p 0
+ 104200p 0 104250p {vdd} 104900p {vdd} 104950p 0
+ 106000p 0 106050p {vdd} 107100p {vdd} 107150p 0
+ 108600p 0 108650p {vdd} 109300p {vdd} 109350p 0
+ 110400p 0 110450p {vdd} 111500p {vdd} 111550p 0
+ 113000p 0 113050p {vdd} 113700p {vdd} 113750p 0
+ 114800p 0 114850p {vdd} 115900p {vdd} 115950p 0
+ 117400p 0 117450p {vdd} 118100p {vdd} 118150p 0
+ 119200p 0 119250p {vdd} 120300p {vdd} 120350p 0
+ 121800p 0 121850p {vdd} 122500p {vdd} 122550p 0
+ 123600p 0 123650p {vdd} 124700p {vdd} 124750p 0
+ 125800p 0 125850p {vdd} 126900p {vdd} 126950p 0
+ 128400p 0 128450p {vdd} 129100p {vdd} 129150p 0
+ 130600p 0 130650p {vdd} 131300p {vdd} 131350p 0
+ 132400p 0 132450p {vdd} 133500p {vdd} 133550p 0
+ 135000p 0 135050p {vdd} 135700p {vdd} 135750p 0
+ 136800p 0 136850p {vdd} 137900p {vdd} 137950p 0
+ 139000p 0 139050p {vdd} 140100p {vdd} 140150p 0
+ 141270p 0 141320p {vdd} 142300p {vdd} 142350p 0
+ 143750p 0 143800p {vdd} 144500p {vdd} 144550p 0
+ 145600p 0 145650p {vdd} 146700p {vdd} 146750p 0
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
