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
xmp_sharp0   sharp0   in0      vdd  vdd  sg13_lv_pmos w=1u   l=0.13u
xmn_sharp0   sharp0   in0      0    0    sg13_lv_nmos w=0.5u l=0.13u
xmp_arrive0  a0       sharp0   vdd  vdd  sg13_lv_pmos w=3u   l=0.13u
xmn_arrive0  a0       sharp0   0    0    sg13_lv_nmos w=1.5u l=0.13u
cwire0       a0       0         5f

rdrive1      drive1   in1      200
xmp_sharp1   sharp1   in1      vdd  vdd  sg13_lv_pmos w=1u   l=0.13u
xmn_sharp1   sharp1   in1      0    0    sg13_lv_nmos w=0.5u l=0.13u
xmp_arrive1  a1       sharp1   vdd  vdd  sg13_lv_pmos w=3u   l=0.13u
xmn_arrive1  a1       sharp1   0    0    sg13_lv_nmos w=1.5u l=0.13u
cwire1       a1       0         5f

rdrive2      drive2   in2      200
xmp_sharp2   sharp2   in2      vdd  vdd  sg13_lv_pmos w=1u   l=0.13u
xmn_sharp2   sharp2   in2      0    0    sg13_lv_nmos w=0.5u l=0.13u
xmp_arrive2  a2       sharp2   vdd  vdd  sg13_lv_pmos w=3u   l=0.13u
xmn_arrive2  a2       sharp2   0    0    sg13_lv_nmos w=1.5u l=0.13u
cwire2       a2       0         5f

rdrive3      drive3   in3      200
xmp_sharp3   sharp3   in3      vdd  vdd  sg13_lv_pmos w=1u   l=0.13u
xmn_sharp3   sharp3   in3      0    0    sg13_lv_nmos w=0.5u l=0.13u
xmp_arrive3  a3       sharp3   vdd  vdd  sg13_lv_pmos w=3u   l=0.13u
xmn_arrive3  a3       sharp3   0    0    sg13_lv_nmos w=1.5u l=0.13u
cwire3       a3       0         5f

rdrive4      drive4   in4      200
xmp_sharp4   sharp4   in4      vdd  vdd  sg13_lv_pmos w=1u   l=0.13u
xmn_sharp4   sharp4   in4      0    0    sg13_lv_nmos w=0.5u l=0.13u
xmp_arrive4  a4       sharp4   vdd  vdd  sg13_lv_pmos w=3u   l=0.13u
xmn_arrive4  a4       sharp4   0    0    sg13_lv_nmos w=1.5u l=0.13u
cwire4       a4       0         5f

rdrive5      drive5   in5      200
xmp_sharp5   sharp5   in5      vdd  vdd  sg13_lv_pmos w=1u   l=0.13u
xmn_sharp5   sharp5   in5      0    0    sg13_lv_nmos w=0.5u l=0.13u
xmp_arrive5  a5       sharp5   vdd  vdd  sg13_lv_pmos w=3u   l=0.13u
xmn_arrive5  a5       sharp5   0    0    sg13_lv_nmos w=1.5u l=0.13u
cwire5       a5       0         5f

rdrive6      drive6   in6      200
xmp_sharp6   sharp6   in6      vdd  vdd  sg13_lv_pmos w=1u   l=0.13u
xmn_sharp6   sharp6   in6      0    0    sg13_lv_nmos w=0.5u l=0.13u
xmp_arrive6  a6       sharp6   vdd  vdd  sg13_lv_pmos w=3u   l=0.13u
xmn_arrive6  a6       sharp6   0    0    sg13_lv_nmos w=1.5u l=0.13u
cwire6       a6       0         5f

rdrive7      drive7   in7      200
xmp_sharp7   sharp7   in7      vdd  vdd  sg13_lv_pmos w=1u   l=0.13u
xmn_sharp7   sharp7   in7      0    0    sg13_lv_nmos w=0.5u l=0.13u
xmp_arrive7  a7       sharp7   vdd  vdd  sg13_lv_pmos w=3u   l=0.13u
xmn_arrive7  a7       sharp7   0    0    sg13_lv_nmos w=1.5u l=0.13u
cwire7       a7       0         5f

rdrive8      drive8   in8      200
xmp_sharp8   sharp8   in8      vdd  vdd  sg13_lv_pmos w=1u   l=0.13u
xmn_sharp8   sharp8   in8      0    0    sg13_lv_nmos w=0.5u l=0.13u
xmp_arrive8  a8       sharp8   vdd  vdd  sg13_lv_pmos w=3u   l=0.13u
xmn_arrive8  a8       sharp8   0    0    sg13_lv_nmos w=1.5u l=0.13u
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
.csparam skew_period = 2000e-12

vdrive0 drive0 0 pwl(0 0
+ 100p 0 150p {vdd} 1300p {vdd} 1350p 0
+ 2100p 0 2150p {vdd} 3300p {vdd} 3350p 0
+ 4100p 0 4150p {vdd} 5300p {vdd} 5350p 0
+ 6100p 0 6150p {vdd} 7300p {vdd} 7350p 0
+ 8100p 0 8150p {vdd} 9300p {vdd} 9350p 0
+ 10100p 0 10150p {vdd} 11300p {vdd} 11350p 0
+ 12100p 0 12150p {vdd} 13300p {vdd} 13350p 0
+ 14100p 0 14150p {vdd} 15300p {vdd} 15350p 0
+ 16100p 0 16150p {vdd} 17300p {vdd} 17350p 0
+ 18100p 0 18150p {vdd} 19300p {vdd} 19350p 0
+ 20100p 0 20150p {vdd} 21300p {vdd} 21350p 0
+ 22100p 0 22150p {vdd} 23300p {vdd} 23350p 0
+ 24100p 0 24150p {vdd} 25300p {vdd} 25350p 0
+ 26100p 0 26150p {vdd} 27300p {vdd} 27350p 0
+ 28100p 0 28150p {vdd} 29300p {vdd} 29350p 0
+ 30100p 0 30150p {vdd} 31300p {vdd} 31350p 0
+ 32100p 0 32150p {vdd} 33300p {vdd} 33350p 0
+ 34100p 0 34150p {vdd} 35300p {vdd} 35350p 0
+ 36100p 0 36150p {vdd} 37300p {vdd} 37350p 0
+ 38100p 0 38150p {vdd} 39300p {vdd} 39350p 0
+ 40100p 0 40150p {vdd} 41300p {vdd} 41350p 0
+ 42100p 0 42150p {vdd} 43300p {vdd} 43350p 0
+ 44100p 0 44150p {vdd} 45300p {vdd} 45350p 0
+ 46100p 0 46150p {vdd} 47300p {vdd} 47350p 0
+ 48100p 0 48150p {vdd} 49300p {vdd} 49350p 0
+ 50100p 0 50150p {vdd} 51300p {vdd} 51350p 0
+ 52100p 0 52150p {vdd} 53300p {vdd} 53350p 0
+ 54100p 0 54150p {vdd} 55300p {vdd} 55350p 0
+ 56100p 0 56150p {vdd} 57300p {vdd} 57350p 0
+ 58100p 0 58150p {vdd} 59300p {vdd} 59350p 0
+ 60100p 0 60150p {vdd} 61300p {vdd} 61350p 0
+ 62100p 0 62150p {vdd} 63300p {vdd} 63350p 0
+ 64100p 0 64150p {vdd} 65300p {vdd} 65350p 0
+ 66100p 0 66150p {vdd} 67300p {vdd} 67350p 0
+ 68100p 0 68150p {vdd} 69300p {vdd} 69350p 0
+ 70100p 0 70150p {vdd} 71300p {vdd} 71350p 0
+ 72100p 0 72150p {vdd} 73300p {vdd} 73350p 0
+ 74100p 0 74150p {vdd} 75300p {vdd} 75350p 0
+ 76100p 0 76150p {vdd} 77300p {vdd} 77350p 0
+ 78100p 0 78150p {vdd} 79300p {vdd} 79350p 0
+ 80100p 0 80150p {vdd} 81300p {vdd} 81350p 0
+ 82100p 0 82150p {vdd} 83300p {vdd} 83350p 0
+ 84100p 0 84150p {vdd} 85300p {vdd} 85350p 0
+ 86100p 0 86150p {vdd} 87300p {vdd} 87350p 0
+ 88100p 0 88150p {vdd} 89300p {vdd} 89350p 0
+ 90100p 0 90150p {vdd} 91300p {vdd} 91350p 0
+ 92100p 0 92150p {vdd} 93300p {vdd} 93350p 0
+ 94100p 0 94150p {vdd} 95300p {vdd} 95350p 0
+ 96100p 0 96150p {vdd} 97300p {vdd} 97350p 0
+ 98100p 0 98150p {vdd} 99300p {vdd} 99350p 0
+ 100100p 0 100150p {vdd} 101300p {vdd} 101350p 0
+ 102100p 0 102150p {vdd} 103300p {vdd} 103350p 0
+ 104100p 0 104150p {vdd} 105300p {vdd} 105350p 0
+ 106100p 0 106150p {vdd} 107300p {vdd} 107350p 0
+ 108100p 0 108150p {vdd} 109300p {vdd} 109350p 0
+ 110100p 0 110150p {vdd} 111300p {vdd} 111350p 0
+ 112100p 0 112150p {vdd} 113300p {vdd} 113350p 0
+ 114100p 0 114150p {vdd} 115300p {vdd} 115350p 0
+ 116100p 0 116150p {vdd} 117300p {vdd} 117350p 0
+ 118100p 0 118150p {vdd} 119300p {vdd} 119350p 0
+ 120100p 0 120150p {vdd} 121300p {vdd} 121350p 0
+ 122100p 0 122150p {vdd} 123300p {vdd} 123350p 0
+ 124100p 0 124150p {vdd} 125300p {vdd} 125350p 0
+ 126100p 0 126150p {vdd} 127300p {vdd} 127350p 0
+ 128100p 0 128150p {vdd} 129300p {vdd} 129350p 0
+ 130100p 0 130150p {vdd} 131300p {vdd} 131350p 0
+ 132100p 0 132150p {vdd} 133300p {vdd} 133350p 0
+ )
vdrive1 drive1 0 pwl(0 0
+ 500p 0 550p {vdd} 1300p {vdd} 1350p 0
+ 2500p 0 2550p {vdd} 3300p {vdd} 3350p 0
+ 4900p 0 4950p {vdd} 5300p {vdd} 5350p 0
+ 6900p 0 6950p {vdd} 7300p {vdd} 7350p 0
+ 8500p 0 8550p {vdd} 9300p {vdd} 9350p 0
+ 10900p 0 10950p {vdd} 11300p {vdd} 11350p 0
+ 12500p 0 12550p {vdd} 13300p {vdd} 13350p 0
+ 14900p 0 14950p {vdd} 15300p {vdd} 15350p 0
+ 16500p 0 16550p {vdd} 17300p {vdd} 17350p 0
+ 18900p 0 18950p {vdd} 19300p {vdd} 19350p 0
+ 20500p 0 20550p {vdd} 21300p {vdd} 21350p 0
+ 22900p 0 22950p {vdd} 23300p {vdd} 23350p 0
+ 24500p 0 24550p {vdd} 25300p {vdd} 25350p 0
+ 26900p 0 26950p {vdd} 27300p {vdd} 27350p 0
+ 28500p 0 28550p {vdd} 29300p {vdd} 29350p 0
+ 30900p 0 30950p {vdd} 31300p {vdd} 31350p 0
+ 32500p 0 32550p {vdd} 33300p {vdd} 33350p 0
+ 34500p 0 34550p {vdd} 35300p {vdd} 35350p 0
+ 36900p 0 36950p {vdd} 37300p {vdd} 37350p 0
+ 38900p 0 38950p {vdd} 39300p {vdd} 39350p 0
+ 40500p 0 40550p {vdd} 41300p {vdd} 41350p 0
+ 42900p 0 42950p {vdd} 43300p {vdd} 43350p 0
+ 44500p 0 44550p {vdd} 45300p {vdd} 45350p 0
+ 46900p 0 46950p {vdd} 47300p {vdd} 47350p 0
+ 48500p 0 48550p {vdd} 49300p {vdd} 49350p 0
+ 50500p 0 50550p {vdd} 51300p {vdd} 51350p 0
+ 52900p 0 52950p {vdd} 53300p {vdd} 53350p 0
+ 54900p 0 54950p {vdd} 55300p {vdd} 55350p 0
+ 56500p 0 56550p {vdd} 57300p {vdd} 57350p 0
+ 58500p 0 58550p {vdd} 59300p {vdd} 59350p 0
+ 60900p 0 60950p {vdd} 61300p {vdd} 61350p 0
+ 62900p 0 62950p {vdd} 63300p {vdd} 63350p 0
+ 64500p 0 64550p {vdd} 65300p {vdd} 65350p 0
+ 66900p 0 66950p {vdd} 67300p {vdd} 67350p 0
+ 68500p 0 68550p {vdd} 69300p {vdd} 69350p 0
+ 70900p 0 70950p {vdd} 71300p {vdd} 71350p 0
+ 72500p 0 72550p {vdd} 73300p {vdd} 73350p 0
+ 74500p 0 74550p {vdd} 75300p {vdd} 75350p 0
+ 76900p 0 76950p {vdd} 77300p {vdd} 77350p 0
+ 78500p 0 78550p {vdd} 79300p {vdd} 79350p 0
+ 80900p 0 80950p {vdd} 81300p {vdd} 81350p 0
+ 82500p 0 82550p {vdd} 83300p {vdd} 83350p 0
+ 84900p 0 84950p {vdd} 85300p {vdd} 85350p 0
+ 86500p 0 86550p {vdd} 87300p {vdd} 87350p 0
+ 88900p 0 88950p {vdd} 89300p {vdd} 89350p 0
+ 90500p 0 90550p {vdd} 91300p {vdd} 91350p 0
+ 92900p 0 92950p {vdd} 93300p {vdd} 93350p 0
+ 94500p 0 94550p {vdd} 95300p {vdd} 95350p 0
+ 96900p 0 96950p {vdd} 97300p {vdd} 97350p 0
+ 98500p 0 98550p {vdd} 99300p {vdd} 99350p 0
+ 100900p 0 100950p {vdd} 101300p {vdd} 101350p 0
+ 102500p 0 102550p {vdd} 103300p {vdd} 103350p 0
+ 104900p 0 104950p {vdd} 105300p {vdd} 105350p 0
+ 106500p 0 106550p {vdd} 107300p {vdd} 107350p 0
+ 108900p 0 108950p {vdd} 109300p {vdd} 109350p 0
+ 110500p 0 110550p {vdd} 111300p {vdd} 111350p 0
+ 112900p 0 112950p {vdd} 113300p {vdd} 113350p 0
+ 114500p 0 114550p {vdd} 115300p {vdd} 115350p 0
+ 116900p 0 116950p {vdd} 117300p {vdd} 117350p 0
+ 118500p 0 118550p {vdd} 119300p {vdd} 119350p 0
+ 120900p 0 120950p {vdd} 121300p {vdd} 121350p 0
+ 122500p 0 122550p {vdd} 123300p {vdd} 123350p 0
+ 124900p 0 124950p {vdd} 125300p {vdd} 125350p 0
+ 126500p 0 126550p {vdd} 127300p {vdd} 127350p 0
+ 128500p 0 128550p {vdd} 129300p {vdd} 129350p 0
+ 130500p 0 130550p {vdd} 131300p {vdd} 131350p 0
+ 132640p 0 132690p {vdd} 133300p {vdd} 133350p 0
+ )
vdrive2 drive2 0 pwl(0 0
+ 500p 0 550p {vdd} 1300p {vdd} 1350p 0
+ 2900p 0 2950p {vdd} 3300p {vdd} 3350p 0
+ 4500p 0 4550p {vdd} 5300p {vdd} 5350p 0
+ 6500p 0 6550p {vdd} 7300p {vdd} 7350p 0
+ 8900p 0 8950p {vdd} 9300p {vdd} 9350p 0
+ 10900p 0 10950p {vdd} 11300p {vdd} 11350p 0
+ 12500p 0 12550p {vdd} 13300p {vdd} 13350p 0
+ 14900p 0 14950p {vdd} 15300p {vdd} 15350p 0
+ 16500p 0 16550p {vdd} 17300p {vdd} 17350p 0
+ 18900p 0 18950p {vdd} 19300p {vdd} 19350p 0
+ 20500p 0 20550p {vdd} 21300p {vdd} 21350p 0
+ 22900p 0 22950p {vdd} 23300p {vdd} 23350p 0
+ 24500p 0 24550p {vdd} 25300p {vdd} 25350p 0
+ 26900p 0 26950p {vdd} 27300p {vdd} 27350p 0
+ 28500p 0 28550p {vdd} 29300p {vdd} 29350p 0
+ 30900p 0 30950p {vdd} 31300p {vdd} 31350p 0
+ 32500p 0 32550p {vdd} 33300p {vdd} 33350p 0
+ 34500p 0 34550p {vdd} 35300p {vdd} 35350p 0
+ 36900p 0 36950p {vdd} 37300p {vdd} 37350p 0
+ 38900p 0 38950p {vdd} 39300p {vdd} 39350p 0
+ 40500p 0 40550p {vdd} 41300p {vdd} 41350p 0
+ 42900p 0 42950p {vdd} 43300p {vdd} 43350p 0
+ 44500p 0 44550p {vdd} 45300p {vdd} 45350p 0
+ 46900p 0 46950p {vdd} 47300p {vdd} 47350p 0
+ 48500p 0 48550p {vdd} 49300p {vdd} 49350p 0
+ 50900p 0 50950p {vdd} 51300p {vdd} 51350p 0
+ 52500p 0 52550p {vdd} 53300p {vdd} 53350p 0
+ 54500p 0 54550p {vdd} 55300p {vdd} 55350p 0
+ 56900p 0 56950p {vdd} 57300p {vdd} 57350p 0
+ 58900p 0 58950p {vdd} 59300p {vdd} 59350p 0
+ 60500p 0 60550p {vdd} 61300p {vdd} 61350p 0
+ 62500p 0 62550p {vdd} 63300p {vdd} 63350p 0
+ 64900p 0 64950p {vdd} 65300p {vdd} 65350p 0
+ 66900p 0 66950p {vdd} 67300p {vdd} 67350p 0
+ 68500p 0 68550p {vdd} 69300p {vdd} 69350p 0
+ 70900p 0 70950p {vdd} 71300p {vdd} 71350p 0
+ 72500p 0 72550p {vdd} 73300p {vdd} 73350p 0
+ 74505p 0 74555p {vdd} 75300p {vdd} 75350p 0
+ 76905p 0 76955p {vdd} 77300p {vdd} 77350p 0
+ 78510p 0 78560p {vdd} 79300p {vdd} 79350p 0
+ 80910p 0 80960p {vdd} 81300p {vdd} 81350p 0
+ 82520p 0 82570p {vdd} 83300p {vdd} 83350p 0
+ 84920p 0 84970p {vdd} 85300p {vdd} 85350p 0
+ 86550p 0 86600p {vdd} 87300p {vdd} 87350p 0
+ 88950p 0 89000p {vdd} 89300p {vdd} 89350p 0
+ 90900p 0 90950p {vdd} 91300p {vdd} 91350p 0
+ 92500p 0 92550p {vdd} 93300p {vdd} 93350p 0
+ 94900p 0 94950p {vdd} 95300p {vdd} 95350p 0
+ 96500p 0 96550p {vdd} 97300p {vdd} 97350p 0
+ 98900p 0 98950p {vdd} 99300p {vdd} 99350p 0
+ 100500p 0 100550p {vdd} 101300p {vdd} 101350p 0
+ 102900p 0 102950p {vdd} 103300p {vdd} 103350p 0
+ 104500p 0 104550p {vdd} 105300p {vdd} 105350p 0
+ 106500p 0 106550p {vdd} 107300p {vdd} 107350p 0
+ 108900p 0 108950p {vdd} 109300p {vdd} 109350p 0
+ 110500p 0 110550p {vdd} 111300p {vdd} 111350p 0
+ 112900p 0 112950p {vdd} 113300p {vdd} 113350p 0
+ 114900p 0 114950p {vdd} 115300p {vdd} 115350p 0
+ 116500p 0 116550p {vdd} 117300p {vdd} 117350p 0
+ 118510p 0 118560p {vdd} 119300p {vdd} 119350p 0
+ 120910p 0 120960p {vdd} 121300p {vdd} 121350p 0
+ 122550p 0 122600p {vdd} 123300p {vdd} 123350p 0
+ 124950p 0 125000p {vdd} 125300p {vdd} 125350p 0
+ 126500p 0 126550p {vdd} 127300p {vdd} 127350p 0
+ 128510p 0 128560p {vdd} 129300p {vdd} 129350p 0
+ 130550p 0 130600p {vdd} 131300p {vdd} 131350p 0
+ 132620p 0 132670p {vdd} 133300p {vdd} 133350p 0
+ )
vdrive3 drive3 0 pwl(0 0
+ 500p 0 550p {vdd} 1300p {vdd} 1350p 0
+ 2900p 0 2950p {vdd} 3300p {vdd} 3350p 0
+ 4500p 0 4550p {vdd} 5300p {vdd} 5350p 0
+ 6900p 0 6950p {vdd} 7300p {vdd} 7350p 0
+ 8500p 0 8550p {vdd} 9300p {vdd} 9350p 0
+ 10500p 0 10550p {vdd} 11300p {vdd} 11350p 0
+ 12900p 0 12950p {vdd} 13300p {vdd} 13350p 0
+ 14900p 0 14950p {vdd} 15300p {vdd} 15350p 0
+ 16500p 0 16550p {vdd} 17300p {vdd} 17350p 0
+ 18900p 0 18950p {vdd} 19300p {vdd} 19350p 0
+ 20500p 0 20550p {vdd} 21300p {vdd} 21350p 0
+ 22900p 0 22950p {vdd} 23300p {vdd} 23350p 0
+ 24500p 0 24550p {vdd} 25300p {vdd} 25350p 0
+ 26900p 0 26950p {vdd} 27300p {vdd} 27350p 0
+ 28500p 0 28550p {vdd} 29300p {vdd} 29350p 0
+ 30900p 0 30950p {vdd} 31300p {vdd} 31350p 0
+ 32500p 0 32550p {vdd} 33300p {vdd} 33350p 0
+ 34900p 0 34950p {vdd} 35300p {vdd} 35350p 0
+ 36500p 0 36550p {vdd} 37300p {vdd} 37350p 0
+ 38500p 0 38550p {vdd} 39300p {vdd} 39350p 0
+ 40900p 0 40950p {vdd} 41300p {vdd} 41350p 0
+ 42900p 0 42950p {vdd} 43300p {vdd} 43350p 0
+ 44500p 0 44550p {vdd} 45300p {vdd} 45350p 0
+ 46900p 0 46950p {vdd} 47300p {vdd} 47350p 0
+ 48500p 0 48550p {vdd} 49300p {vdd} 49350p 0
+ 50900p 0 50950p {vdd} 51300p {vdd} 51350p 0
+ 52500p 0 52550p {vdd} 53300p {vdd} 53350p 0
+ 54500p 0 54550p {vdd} 55300p {vdd} 55350p 0
+ 56900p 0 56950p {vdd} 57300p {vdd} 57350p 0
+ 58900p 0 58950p {vdd} 59300p {vdd} 59350p 0
+ 60500p 0 60550p {vdd} 61300p {vdd} 61350p 0
+ 62900p 0 62950p {vdd} 63300p {vdd} 63350p 0
+ 64500p 0 64550p {vdd} 65300p {vdd} 65350p 0
+ 66900p 0 66950p {vdd} 67300p {vdd} 67350p 0
+ 68500p 0 68550p {vdd} 69300p {vdd} 69350p 0
+ 70500p 0 70550p {vdd} 71300p {vdd} 71350p 0
+ 72900p 0 72950p {vdd} 73300p {vdd} 73350p 0
+ 74900p 0 74950p {vdd} 75300p {vdd} 75350p 0
+ 76500p 0 76550p {vdd} 77300p {vdd} 77350p 0
+ 78900p 0 78950p {vdd} 79300p {vdd} 79350p 0
+ 80500p 0 80550p {vdd} 81300p {vdd} 81350p 0
+ 82900p 0 82950p {vdd} 83300p {vdd} 83350p 0
+ 84500p 0 84550p {vdd} 85300p {vdd} 85350p 0
+ 86900p 0 86950p {vdd} 87300p {vdd} 87350p 0
+ 88500p 0 88550p {vdd} 89300p {vdd} 89350p 0
+ 90900p 0 90950p {vdd} 91300p {vdd} 91350p 0
+ 92500p 0 92550p {vdd} 93300p {vdd} 93350p 0
+ 94900p 0 94950p {vdd} 95300p {vdd} 95350p 0
+ 96500p 0 96550p {vdd} 97300p {vdd} 97350p 0
+ 98900p 0 98950p {vdd} 99300p {vdd} 99350p 0
+ 100500p 0 100550p {vdd} 101300p {vdd} 101350p 0
+ 102900p 0 102950p {vdd} 103300p {vdd} 103350p 0
+ 104500p 0 104550p {vdd} 105300p {vdd} 105350p 0
+ 106500p 0 106550p {vdd} 107300p {vdd} 107350p 0
+ 108900p 0 108950p {vdd} 109300p {vdd} 109350p 0
+ 110900p 0 110950p {vdd} 111300p {vdd} 111350p 0
+ 112500p 0 112550p {vdd} 113300p {vdd} 113350p 0
+ 114500p 0 114550p {vdd} 115300p {vdd} 115350p 0
+ 116900p 0 116950p {vdd} 117300p {vdd} 117350p 0
+ 118900p 0 118950p {vdd} 119300p {vdd} 119350p 0
+ 120500p 0 120550p {vdd} 121300p {vdd} 121350p 0
+ 122900p 0 122950p {vdd} 123300p {vdd} 123350p 0
+ 124500p 0 124550p {vdd} 125300p {vdd} 125350p 0
+ 126500p 0 126550p {vdd} 127300p {vdd} 127350p 0
+ 128520p 0 128570p {vdd} 129300p {vdd} 129350p 0
+ 130600p 0 130650p {vdd} 131300p {vdd} 131350p 0
+ 132600p 0 132650p {vdd} 133300p {vdd} 133350p 0
+ )
vdrive4 drive4 0 pwl(0 0
+ 500p 0 550p {vdd} 1300p {vdd} 1350p 0
+ 2900p 0 2950p {vdd} 3300p {vdd} 3350p 0
+ 4500p 0 4550p {vdd} 5300p {vdd} 5350p 0
+ 6900p 0 6950p {vdd} 7300p {vdd} 7350p 0
+ 8500p 0 8550p {vdd} 9300p {vdd} 9350p 0
+ 10900p 0 10950p {vdd} 11300p {vdd} 11350p 0
+ 12500p 0 12550p {vdd} 13300p {vdd} 13350p 0
+ 14500p 0 14550p {vdd} 15300p {vdd} 15350p 0
+ 16900p 0 16950p {vdd} 17300p {vdd} 17350p 0
+ 18900p 0 18950p {vdd} 19300p {vdd} 19350p 0
+ 20500p 0 20550p {vdd} 21300p {vdd} 21350p 0
+ 22900p 0 22950p {vdd} 23300p {vdd} 23350p 0
+ 24500p 0 24550p {vdd} 25300p {vdd} 25350p 0
+ 26900p 0 26950p {vdd} 27300p {vdd} 27350p 0
+ 28500p 0 28550p {vdd} 29300p {vdd} 29350p 0
+ 30900p 0 30950p {vdd} 31300p {vdd} 31350p 0
+ 32500p 0 32550p {vdd} 33300p {vdd} 33350p 0
+ 34900p 0 34950p {vdd} 35300p {vdd} 35350p 0
+ 36500p 0 36550p {vdd} 37300p {vdd} 37350p 0
+ 38500p 0 38550p {vdd} 39300p {vdd} 39350p 0
+ 40900p 0 40950p {vdd} 41300p {vdd} 41350p 0
+ 42900p 0 42950p {vdd} 43300p {vdd} 43350p 0
+ 44500p 0 44550p {vdd} 45300p {vdd} 45350p 0
+ 46900p 0 46950p {vdd} 47300p {vdd} 47350p 0
+ 48500p 0 48550p {vdd} 49300p {vdd} 49350p 0
+ 50500p 0 50550p {vdd} 51300p {vdd} 51350p 0
+ 52900p 0 52950p {vdd} 53300p {vdd} 53350p 0
+ 54900p 0 54950p {vdd} 55300p {vdd} 55350p 0
+ 56500p 0 56550p {vdd} 57300p {vdd} 57350p 0
+ 58900p 0 58950p {vdd} 59300p {vdd} 59350p 0
+ 60500p 0 60550p {vdd} 61300p {vdd} 61350p 0
+ 62900p 0 62950p {vdd} 63300p {vdd} 63350p 0
+ 64500p 0 64550p {vdd} 65300p {vdd} 65350p 0
+ 66500p 0 66550p {vdd} 67300p {vdd} 67350p 0
+ 68900p 0 68950p {vdd} 69300p {vdd} 69350p 0
+ 70900p 0 70950p {vdd} 71300p {vdd} 71350p 0
+ 72500p 0 72550p {vdd} 73300p {vdd} 73350p 0
+ 74900p 0 74950p {vdd} 75300p {vdd} 75350p 0
+ 76500p 0 76550p {vdd} 77300p {vdd} 77350p 0
+ 78900p 0 78950p {vdd} 79300p {vdd} 79350p 0
+ 80500p 0 80550p {vdd} 81300p {vdd} 81350p 0
+ 82900p 0 82950p {vdd} 83300p {vdd} 83350p 0
+ 84500p 0 84550p {vdd} 85300p {vdd} 85350p 0
+ 86900p 0 86950p {vdd} 87300p {vdd} 87350p 0
+ 88500p 0 88550p {vdd} 89300p {vdd} 89350p 0
+ 90900p 0 90950p {vdd} 91300p {vdd} 91350p 0
+ 92500p 0 92550p {vdd} 93300p {vdd} 93350p 0
+ 94900p 0 94950p {vdd} 95300p {vdd} 95350p 0
+ 96500p 0 96550p {vdd} 97300p {vdd} 97350p 0
+ 98900p 0 98950p {vdd} 99300p {vdd} 99350p 0
+ 100500p 0 100550p {vdd} 101300p {vdd} 101350p 0
+ 102900p 0 102950p {vdd} 103300p {vdd} 103350p 0
+ 104500p 0 104550p {vdd} 105300p {vdd} 105350p 0
+ 106500p 0 106550p {vdd} 107300p {vdd} 107350p 0
+ 108900p 0 108950p {vdd} 109300p {vdd} 109350p 0
+ 110900p 0 110950p {vdd} 111300p {vdd} 111350p 0
+ 112500p 0 112550p {vdd} 113300p {vdd} 113350p 0
+ 114900p 0 114950p {vdd} 115300p {vdd} 115350p 0
+ 116500p 0 116550p {vdd} 117300p {vdd} 117350p 0
+ 118900p 0 118950p {vdd} 119300p {vdd} 119350p 0
+ 120500p 0 120550p {vdd} 121300p {vdd} 121350p 0
+ 122900p 0 122950p {vdd} 123300p {vdd} 123350p 0
+ 124500p 0 124550p {vdd} 125300p {vdd} 125350p 0
+ 126500p 0 126550p {vdd} 127300p {vdd} 127350p 0
+ 128530p 0 128580p {vdd} 129300p {vdd} 129350p 0
+ 130650p 0 130700p {vdd} 131300p {vdd} 131350p 0
+ 132580p 0 132630p {vdd} 133300p {vdd} 133350p 0
+ )
vdrive5 drive5 0 pwl(0 0
+ 500p 0 550p {vdd} 1300p {vdd} 1350p 0
+ 2900p 0 2950p {vdd} 3300p {vdd} 3350p 0
+ 4500p 0 4550p {vdd} 5300p {vdd} 5350p 0
+ 6900p 0 6950p {vdd} 7300p {vdd} 7350p 0
+ 8500p 0 8550p {vdd} 9300p {vdd} 9350p 0
+ 10900p 0 10950p {vdd} 11300p {vdd} 11350p 0
+ 12500p 0 12550p {vdd} 13300p {vdd} 13350p 0
+ 14900p 0 14950p {vdd} 15300p {vdd} 15350p 0
+ 16500p 0 16550p {vdd} 17300p {vdd} 17350p 0
+ 18500p 0 18550p {vdd} 19300p {vdd} 19350p 0
+ 20900p 0 20950p {vdd} 21300p {vdd} 21350p 0
+ 22900p 0 22950p {vdd} 23300p {vdd} 23350p 0
+ 24500p 0 24550p {vdd} 25300p {vdd} 25350p 0
+ 26900p 0 26950p {vdd} 27300p {vdd} 27350p 0
+ 28500p 0 28550p {vdd} 29300p {vdd} 29350p 0
+ 30900p 0 30950p {vdd} 31300p {vdd} 31350p 0
+ 32500p 0 32550p {vdd} 33300p {vdd} 33350p 0
+ 34900p 0 34950p {vdd} 35300p {vdd} 35350p 0
+ 36500p 0 36550p {vdd} 37300p {vdd} 37350p 0
+ 38900p 0 38950p {vdd} 39300p {vdd} 39350p 0
+ 40500p 0 40550p {vdd} 41300p {vdd} 41350p 0
+ 42500p 0 42550p {vdd} 43300p {vdd} 43350p 0
+ 44900p 0 44950p {vdd} 45300p {vdd} 45350p 0
+ 46900p 0 46950p {vdd} 47300p {vdd} 47350p 0
+ 48500p 0 48550p {vdd} 49300p {vdd} 49350p 0
+ 50900p 0 50950p {vdd} 51300p {vdd} 51350p 0
+ 52500p 0 52550p {vdd} 53300p {vdd} 53350p 0
+ 54900p 0 54950p {vdd} 55300p {vdd} 55350p 0
+ 56500p 0 56550p {vdd} 57300p {vdd} 57350p 0
+ 58500p 0 58550p {vdd} 59300p {vdd} 59350p 0
+ 60900p 0 60950p {vdd} 61300p {vdd} 61350p 0
+ 62900p 0 62950p {vdd} 63300p {vdd} 63350p 0
+ 64500p 0 64550p {vdd} 65300p {vdd} 65350p 0
+ 66900p 0 66950p {vdd} 67300p {vdd} 67350p 0
+ 68500p 0 68550p {vdd} 69300p {vdd} 69350p 0
+ 70900p 0 70950p {vdd} 71300p {vdd} 71350p 0
+ 72500p 0 72550p {vdd} 73300p {vdd} 73350p 0
+ 74900p 0 74950p {vdd} 75300p {vdd} 75350p 0
+ 76500p 0 76550p {vdd} 77300p {vdd} 77350p 0
+ 78900p 0 78950p {vdd} 79300p {vdd} 79350p 0
+ 80500p 0 80550p {vdd} 81300p {vdd} 81350p 0
+ 82900p 0 82950p {vdd} 83300p {vdd} 83350p 0
+ 84500p 0 84550p {vdd} 85300p {vdd} 85350p 0
+ 86900p 0 86950p {vdd} 87300p {vdd} 87350p 0
+ 88500p 0 88550p {vdd} 89300p {vdd} 89350p 0
+ 90505p 0 90555p {vdd} 91300p {vdd} 91350p 0
+ 92905p 0 92955p {vdd} 93300p {vdd} 93350p 0
+ 94510p 0 94560p {vdd} 95300p {vdd} 95350p 0
+ 96910p 0 96960p {vdd} 97300p {vdd} 97350p 0
+ 98520p 0 98570p {vdd} 99300p {vdd} 99350p 0
+ 100920p 0 100970p {vdd} 101300p {vdd} 101350p 0
+ 102550p 0 102600p {vdd} 103300p {vdd} 103350p 0
+ 104950p 0 105000p {vdd} 105300p {vdd} 105350p 0
+ 106900p 0 106950p {vdd} 107300p {vdd} 107350p 0
+ 108500p 0 108550p {vdd} 109300p {vdd} 109350p 0
+ 110500p 0 110550p {vdd} 111300p {vdd} 111350p 0
+ 112900p 0 112950p {vdd} 113300p {vdd} 113350p 0
+ 114900p 0 114950p {vdd} 115300p {vdd} 115350p 0
+ 116500p 0 116550p {vdd} 117300p {vdd} 117350p 0
+ 118520p 0 118570p {vdd} 119300p {vdd} 119350p 0
+ 120920p 0 120970p {vdd} 121300p {vdd} 121350p 0
+ 122600p 0 122650p {vdd} 123300p {vdd} 123350p 0
+ 125000p 0 125050p {vdd} 125300p {vdd} 125350p 0
+ 126500p 0 126550p {vdd} 127300p {vdd} 127350p 0
+ 128540p 0 128590p {vdd} 129300p {vdd} 129350p 0
+ 130700p 0 130750p {vdd} 131300p {vdd} 131350p 0
+ 132560p 0 132610p {vdd} 133300p {vdd} 133350p 0
+ )
vdrive6 drive6 0 pwl(0 0
+ 500p 0 550p {vdd} 1300p {vdd} 1350p 0
+ 2900p 0 2950p {vdd} 3300p {vdd} 3350p 0
+ 4500p 0 4550p {vdd} 5300p {vdd} 5350p 0
+ 6900p 0 6950p {vdd} 7300p {vdd} 7350p 0
+ 8500p 0 8550p {vdd} 9300p {vdd} 9350p 0
+ 10900p 0 10950p {vdd} 11300p {vdd} 11350p 0
+ 12500p 0 12550p {vdd} 13300p {vdd} 13350p 0
+ 14900p 0 14950p {vdd} 15300p {vdd} 15350p 0
+ 16500p 0 16550p {vdd} 17300p {vdd} 17350p 0
+ 18900p 0 18950p {vdd} 19300p {vdd} 19350p 0
+ 20500p 0 20550p {vdd} 21300p {vdd} 21350p 0
+ 22500p 0 22550p {vdd} 23300p {vdd} 23350p 0
+ 24900p 0 24950p {vdd} 25300p {vdd} 25350p 0
+ 26900p 0 26950p {vdd} 27300p {vdd} 27350p 0
+ 28500p 0 28550p {vdd} 29300p {vdd} 29350p 0
+ 30900p 0 30950p {vdd} 31300p {vdd} 31350p 0
+ 32500p 0 32550p {vdd} 33300p {vdd} 33350p 0
+ 34900p 0 34950p {vdd} 35300p {vdd} 35350p 0
+ 36500p 0 36550p {vdd} 37300p {vdd} 37350p 0
+ 38900p 0 38950p {vdd} 39300p {vdd} 39350p 0
+ 40500p 0 40550p {vdd} 41300p {vdd} 41350p 0
+ 42500p 0 42550p {vdd} 43300p {vdd} 43350p 0
+ 44900p 0 44950p {vdd} 45300p {vdd} 45350p 0
+ 46900p 0 46950p {vdd} 47300p {vdd} 47350p 0
+ 48500p 0 48550p {vdd} 49300p {vdd} 49350p 0
+ 50900p 0 50950p {vdd} 51300p {vdd} 51350p 0
+ 52500p 0 52550p {vdd} 53300p {vdd} 53350p 0
+ 54900p 0 54950p {vdd} 55300p {vdd} 55350p 0
+ 56500p 0 56550p {vdd} 57300p {vdd} 57350p 0
+ 58900p 0 58950p {vdd} 59300p {vdd} 59350p 0
+ 60500p 0 60550p {vdd} 61300p {vdd} 61350p 0
+ 62900p 0 62950p {vdd} 63300p {vdd} 63350p 0
+ 64500p 0 64550p {vdd} 65300p {vdd} 65350p 0
+ 66900p 0 66950p {vdd} 67300p {vdd} 67350p 0
+ 68500p 0 68550p {vdd} 69300p {vdd} 69350p 0
+ 70500p 0 70550p {vdd} 71300p {vdd} 71350p 0
+ 72900p 0 72950p {vdd} 73300p {vdd} 73350p 0
+ 74900p 0 74950p {vdd} 75300p {vdd} 75350p 0
+ 76500p 0 76550p {vdd} 77300p {vdd} 77350p 0
+ 78900p 0 78950p {vdd} 79300p {vdd} 79350p 0
+ 80500p 0 80550p {vdd} 81300p {vdd} 81350p 0
+ 82900p 0 82950p {vdd} 83300p {vdd} 83350p 0
+ 84500p 0 84550p {vdd} 85300p {vdd} 85350p 0
+ 86900p 0 86950p {vdd} 87300p {vdd} 87350p 0
+ 88500p 0 88550p {vdd} 89300p {vdd} 89350p 0
+ 90900p 0 90950p {vdd} 91300p {vdd} 91350p 0
+ 92500p 0 92550p {vdd} 93300p {vdd} 93350p 0
+ 94900p 0 94950p {vdd} 95300p {vdd} 95350p 0
+ 96500p 0 96550p {vdd} 97300p {vdd} 97350p 0
+ 98900p 0 98950p {vdd} 99300p {vdd} 99350p 0
+ 100500p 0 100550p {vdd} 101300p {vdd} 101350p 0
+ 102900p 0 102950p {vdd} 103300p {vdd} 103350p 0
+ 104500p 0 104550p {vdd} 105300p {vdd} 105350p 0
+ 106900p 0 106950p {vdd} 107300p {vdd} 107350p 0
+ 108500p 0 108550p {vdd} 109300p {vdd} 109350p 0
+ 110500p 0 110550p {vdd} 111300p {vdd} 111350p 0
+ 112900p 0 112950p {vdd} 113300p {vdd} 113350p 0
+ 114500p 0 114550p {vdd} 115300p {vdd} 115350p 0
+ 116900p 0 116950p {vdd} 117300p {vdd} 117350p 0
+ 118530p 0 118580p {vdd} 119300p {vdd} 119350p 0
+ 120930p 0 120980p {vdd} 121300p {vdd} 121350p 0
+ 122650p 0 122700p {vdd} 123300p {vdd} 123350p 0
+ 125050p 0 125100p {vdd} 125300p {vdd} 125350p 0
+ 126500p 0 126550p {vdd} 127300p {vdd} 127350p 0
+ 128550p 0 128600p {vdd} 129300p {vdd} 129350p 0
+ 130750p 0 130800p {vdd} 131300p {vdd} 131350p 0
+ 132540p 0 132590p {vdd} 133300p {vdd} 133350p 0
+ )
vdrive7 drive7 0 pwl(0 0
+ 500p 0 550p {vdd} 1300p {vdd} 1350p 0
+ 2900p 0 2950p {vdd} 3300p {vdd} 3350p 0
+ 4500p 0 4550p {vdd} 5300p {vdd} 5350p 0
+ 6900p 0 6950p {vdd} 7300p {vdd} 7350p 0
+ 8500p 0 8550p {vdd} 9300p {vdd} 9350p 0
+ 10900p 0 10950p {vdd} 11300p {vdd} 11350p 0
+ 12500p 0 12550p {vdd} 13300p {vdd} 13350p 0
+ 14900p 0 14950p {vdd} 15300p {vdd} 15350p 0
+ 16500p 0 16550p {vdd} 17300p {vdd} 17350p 0
+ 18900p 0 18950p {vdd} 19300p {vdd} 19350p 0
+ 20500p 0 20550p {vdd} 21300p {vdd} 21350p 0
+ 22900p 0 22950p {vdd} 23300p {vdd} 23350p 0
+ 24500p 0 24550p {vdd} 25300p {vdd} 25350p 0
+ 26500p 0 26550p {vdd} 27300p {vdd} 27350p 0
+ 28900p 0 28950p {vdd} 29300p {vdd} 29350p 0
+ 30900p 0 30950p {vdd} 31300p {vdd} 31350p 0
+ 32500p 0 32550p {vdd} 33300p {vdd} 33350p 0
+ 34900p 0 34950p {vdd} 35300p {vdd} 35350p 0
+ 36500p 0 36550p {vdd} 37300p {vdd} 37350p 0
+ 38900p 0 38950p {vdd} 39300p {vdd} 39350p 0
+ 40500p 0 40550p {vdd} 41300p {vdd} 41350p 0
+ 42900p 0 42950p {vdd} 43300p {vdd} 43350p 0
+ 44500p 0 44550p {vdd} 45300p {vdd} 45350p 0
+ 46500p 0 46550p {vdd} 47300p {vdd} 47350p 0
+ 48900p 0 48950p {vdd} 49300p {vdd} 49350p 0
+ 50900p 0 50950p {vdd} 51300p {vdd} 51350p 0
+ 52500p 0 52550p {vdd} 53300p {vdd} 53350p 0
+ 54900p 0 54950p {vdd} 55300p {vdd} 55350p 0
+ 56500p 0 56550p {vdd} 57300p {vdd} 57350p 0
+ 58900p 0 58950p {vdd} 59300p {vdd} 59350p 0
+ 60500p 0 60550p {vdd} 61300p {vdd} 61350p 0
+ 62500p 0 62550p {vdd} 63300p {vdd} 63350p 0
+ 64900p 0 64950p {vdd} 65300p {vdd} 65350p 0
+ 66900p 0 66950p {vdd} 67300p {vdd} 67350p 0
+ 68500p 0 68550p {vdd} 69300p {vdd} 69350p 0
+ 70900p 0 70950p {vdd} 71300p {vdd} 71350p 0
+ 72500p 0 72550p {vdd} 73300p {vdd} 73350p 0
+ 74900p 0 74950p {vdd} 75300p {vdd} 75350p 0
+ 76500p 0 76550p {vdd} 77300p {vdd} 77350p 0
+ 78900p 0 78950p {vdd} 79300p {vdd} 79350p 0
+ 80500p 0 80550p {vdd} 81300p {vdd} 81350p 0
+ 82900p 0 82950p {vdd} 83300p {vdd} 83350p 0
+ 84500p 0 84550p {vdd} 85300p {vdd} 85350p 0
+ 86900p 0 86950p {vdd} 87300p {vdd} 87350p 0
+ 88500p 0 88550p {vdd} 89300p {vdd} 89350p 0
+ 90900p 0 90950p {vdd} 91300p {vdd} 91350p 0
+ 92500p 0 92550p {vdd} 93300p {vdd} 93350p 0
+ 94900p 0 94950p {vdd} 95300p {vdd} 95350p 0
+ 96500p 0 96550p {vdd} 97300p {vdd} 97350p 0
+ 98900p 0 98950p {vdd} 99300p {vdd} 99350p 0
+ 100500p 0 100550p {vdd} 101300p {vdd} 101350p 0
+ 102900p 0 102950p {vdd} 103300p {vdd} 103350p 0
+ 104500p 0 104550p {vdd} 105300p {vdd} 105350p 0
+ 106900p 0 106950p {vdd} 107300p {vdd} 107350p 0
+ 108500p 0 108550p {vdd} 109300p {vdd} 109350p 0
+ 110900p 0 110950p {vdd} 111300p {vdd} 111350p 0
+ 112500p 0 112550p {vdd} 113300p {vdd} 113350p 0
+ 114900p 0 114950p {vdd} 115300p {vdd} 115350p 0
+ 116500p 0 116550p {vdd} 117300p {vdd} 117350p 0
+ 118900p 0 118950p {vdd} 119300p {vdd} 119350p 0
+ 120500p 0 120550p {vdd} 121300p {vdd} 121350p 0
+ 122900p 0 122950p {vdd} 123300p {vdd} 123350p 0
+ 124500p 0 124550p {vdd} 125300p {vdd} 125350p 0
+ 126500p 0 126550p {vdd} 127300p {vdd} 127350p 0
+ 128560p 0 128610p {vdd} 129300p {vdd} 129350p 0
+ 130800p 0 130850p {vdd} 131300p {vdd} 131350p 0
+ 132520p 0 132570p {vdd} 133300p {vdd} 133350p 0
+ )
vdrive8 drive8 0 pwl(0 0
+ 500p 0 550p {vdd} 1300p {vdd} 1350p 0
+ 2900p 0 2950p {vdd} 3300p {vdd} 3350p 0
+ 4500p 0 4550p {vdd} 5300p {vdd} 5350p 0
+ 6900p 0 6950p {vdd} 7300p {vdd} 7350p 0
+ 8500p 0 8550p {vdd} 9300p {vdd} 9350p 0
+ 10900p 0 10950p {vdd} 11300p {vdd} 11350p 0
+ 12500p 0 12550p {vdd} 13300p {vdd} 13350p 0
+ 14900p 0 14950p {vdd} 15300p {vdd} 15350p 0
+ 16500p 0 16550p {vdd} 17300p {vdd} 17350p 0
+ 18900p 0 18950p {vdd} 19300p {vdd} 19350p 0
+ 20500p 0 20550p {vdd} 21300p {vdd} 21350p 0
+ 22900p 0 22950p {vdd} 23300p {vdd} 23350p 0
+ 24500p 0 24550p {vdd} 25300p {vdd} 25350p 0
+ 26900p 0 26950p {vdd} 27300p {vdd} 27350p 0
+ 28500p 0 28550p {vdd} 29300p {vdd} 29350p 0
+ 30500p 0 30550p {vdd} 31300p {vdd} 31350p 0
+ 32900p 0 32950p {vdd} 33300p {vdd} 33350p 0
+ 34900p 0 34950p {vdd} 35300p {vdd} 35350p 0
+ 36500p 0 36550p {vdd} 37300p {vdd} 37350p 0
+ 38900p 0 38950p {vdd} 39300p {vdd} 39350p 0
+ 40500p 0 40550p {vdd} 41300p {vdd} 41350p 0
+ 42900p 0 42950p {vdd} 43300p {vdd} 43350p 0
+ 44500p 0 44550p {vdd} 45300p {vdd} 45350p 0
+ 46500p 0 46550p {vdd} 47300p {vdd} 47350p 0
+ 48900p 0 48950p {vdd} 49300p {vdd} 49350p 0
+ 50900p 0 50950p {vdd} 51300p {vdd} 51350p 0
+ 52500p 0 52550p {vdd} 53300p {vdd} 53350p 0
+ 54900p 0 54950p {vdd} 55300p {vdd} 55350p 0
+ 56500p 0 56550p {vdd} 57300p {vdd} 57350p 0
+ 58900p 0 58950p {vdd} 59300p {vdd} 59350p 0
+ 60500p 0 60550p {vdd} 61300p {vdd} 61350p 0
+ 62900p 0 62950p {vdd} 63300p {vdd} 63350p 0
+ 64500p 0 64550p {vdd} 65300p {vdd} 65350p 0
+ 66500p 0 66550p {vdd} 67300p {vdd} 67350p 0
+ 68900p 0 68950p {vdd} 69300p {vdd} 69350p 0
+ 70900p 0 70950p {vdd} 71300p {vdd} 71350p 0
+ 72500p 0 72550p {vdd} 73300p {vdd} 73350p 0
+ 74900p 0 74950p {vdd} 75300p {vdd} 75350p 0
+ 76500p 0 76550p {vdd} 77300p {vdd} 77350p 0
+ 78900p 0 78950p {vdd} 79300p {vdd} 79350p 0
+ 80500p 0 80550p {vdd} 81300p {vdd} 81350p 0
+ 82900p 0 82950p {vdd} 83300p {vdd} 83350p 0
+ 84500p 0 84550p {vdd} 85300p {vdd} 85350p 0
+ 86900p 0 86950p {vdd} 87300p {vdd} 87350p 0
+ 88500p 0 88550p {vdd} 89300p {vdd} 89350p 0
+ 90900p 0 90950p {vdd} 91300p {vdd} 91350p 0
+ 92500p 0 92550p {vdd} 93300p {vdd} 93350p 0
+ 94900p 0 94950p {vdd} 95300p {vdd} 95350p 0
+ 96500p 0 96550p {vdd} 97300p {vdd} 97350p 0
+ 98900p 0 98950p {vdd} 99300p {vdd} 99350p 0
+ 100500p 0 100550p {vdd} 101300p {vdd} 101350p 0
+ 102900p 0 102950p {vdd} 103300p {vdd} 103350p 0
+ 104500p 0 104550p {vdd} 105300p {vdd} 105350p 0
+ 106900p 0 106950p {vdd} 107300p {vdd} 107350p 0
+ 108500p 0 108550p {vdd} 109300p {vdd} 109350p 0
+ 110900p 0 110950p {vdd} 111300p {vdd} 111350p 0
+ 112500p 0 112550p {vdd} 113300p {vdd} 113350p 0
+ 114500p 0 114550p {vdd} 115300p {vdd} 115350p 0
+ 116900p 0 116950p {vdd} 117300p {vdd} 117350p 0
+ 118900p 0 118950p {vdd} 119300p {vdd} 119350p 0
+ 120500p 0 120550p {vdd} 121300p {vdd} 121350p 0
+ 122900p 0 122950p {vdd} 123300p {vdd} 123350p 0
+ 124500p 0 124550p {vdd} 125300p {vdd} 125350p 0
+ 126500p 0 126550p {vdd} 127300p {vdd} 127350p 0
+ 128570p 0 128620p {vdd} 129300p {vdd} 129350p 0
+ 130850p 0 130900p {vdd} 131300p {vdd} 131350p 0
+ 132500p 0 132550p {vdd} 133300p {vdd} 133350p 0
+ )

* ----------------------------------------------------------------------------
* Crossing times
* ----------------------------------------------------------------------------
* One row per event, in ps from the event start. A crossing that is missing or
* falls outside its event is written as -1, which skew_post.py rejects.

.control
set num_threads=1
save supply a0 a1 a2 a3 a4 a5 a6 a7 a8 first centre_first last centre_last
let stop_time = skew_events * skew_period
tran 5p $&stop_time 0 10p

let half = v(supply)[0] / 2
echo "event a0 a1 a2 a3 a4 a5 a6 a7 a8 first centre_first last centre_last" > skew_times.txt
let event = 1
while event < skew_events
  let start = event * skew_period
  let stop = start + skew_period
  set row = "$&event"
  foreach net a0 a1 a2 a3 a4 a5 a6 a7 a8 first centre_first last centre_last
    let crossing = -1
    meas tran crossing when v($net)=$&half rise=1 td=$&start
    let delay = (crossing - start) * 1e12
    if crossing < start
      let delay = -1
    end
    if crossing > stop
      let delay = -1
    end
    set row = "$row $&delay"
  end
  echo "$row" >> skew_times.txt
  let event = event + 1
end
.endc

.end
