* ----------------------------------------------------------------------------
* mismatch_split_frontend.spice   Front end in Magic's extracted form
* ----------------------------------------------------------------------------
* Written by hand for tests/unit/test_mismatch_split.py: one or two devices of
* every group with the extraction's net names, drain and source either way.

.subckt frontend vdd vss pixel precharge_n evaluate force arrival
X0 arrival falling vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X1 s1 pixel s2 vss sg13_lv_nmos w=0.8u l=1.8u pre_layout=0
X2 drain pixel s1 vss sg13_lv_nmos w=0.8u l=1.8u pre_layout=0
X3 node evaluate cascode vss sg13_lv_nmos w=1.5u l=0.8u pre_layout=0
X4 cascode falling drain vss sg13_lv_nmos w=2u l=0.13u pre_layout=0
X5 vdd node sense vdd sg13_lv_pmos w=4u l=0.8u pre_layout=0
X6 sense node vdd vdd sg13_lv_pmos w=4u l=0.8u mm_ok=1 pre_layout=0
X7 sharp sense stack vss sg13_lv_nmos w=2u l=0.3u pre_layout=0
X8 stack precharge_n vss vss sg13_lv_nmos w=0.5u l=0.13u pre_layout=0
X9 vdd sharp sense vdd sg13_lv_pmos w=1u l=0.13u pre_layout=0
X10 vss precharge sense vss sg13_lv_nmos w=0.3u l=1u pre_layout=0
X11 vdd precharge_n sharp vdd sg13_lv_pmos w=0.5u l=0.13u pre_layout=0
X12 precharge precharge_n vss vss sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X13 rising sharp vss vss sg13_lv_nmos w=0.5u l=0.13u pre_layout=0
X14 falling rising vdd vdd sg13_lv_pmos w=2u l=0.13u pre_layout=0
X15 node precharge_n vdd vdd sg13_lv_pmos w=2u l=0.13u pre_layout=0
X16 vss force node vss sg13_lv_nmos w=0.5u l=0.5u pre_layout=0
X17 node vss cap_cmim l=7u w=7u m=1
X18 pixel vss cap_cmim l=18u w=18u m=1
Cw0 arrival falling 1.07151e-15
Cw1 node sense 1.88702e-15
.ends frontend

.subckt control vdd vss ctrl test precharge_n evaluate
xmp_pre precharge_n hold vdd vdd sg13_lv_pmos w=4u l=0.13u
xmn_pre precharge_n hold vss vss sg13_lv_nmos w=2u l=0.13u
c_hold hold vss 2f
.ends control
