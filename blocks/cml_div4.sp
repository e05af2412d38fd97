* CML divide-by-4

.subckt cml_div4 vdda gnd iref in_p in_n q_p q_n

* bias mirror, 10 uA per 2 um finger
XMb iref iref gnd gnd sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 10 uA, l=1 um for matching

* input coupling
* The input is AC-coupled so that any ring buffer common mode is accepted.
XCc1 b_p in_p cap_cmim w=10u l=10u ; 150 fF against about 20 fF of base load
XCc2 b_n in_n cap_cmim w=10u l=10u ; same as XCc1
XRb1 vcm b_p gnd rhigh w=1u l=13u ; 19 kOhm, high-pass corner near 50 MHz
XRb2 vcm b_n gnd rhigh w=1u l=13u ; same as XRb1

* input bias, 0.5 V below vdda so that the limiter VCE stays under 1.6 V
XRr vdda vcm gnd rppd w=0.5u l=38.5u ; 25 kOhm at 20 uA
XMr vcm iref gnd gnd sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 20 uA
XCd vcm gnd cap_cmim w=10u l=10u ; 150 fF holds vcm against input kickback

* input limiter
* A sine input near 0.5 GHz leaves both latches half open for tens of ps, and the loop then toggles twice.
* This gain stage squares the edges before they reach the first divider stage.
XR11 vdda a_p gnd rppd w=1.5u l=5.6u ; 1 kOhm, 0.3 V swing and a small-signal gain near 6
XR12 vdda a_n gnd rppd w=1.5u l=5.6u ; same as XR11
XQ27 a_n b_p e0 gnd npn13G2 Nx=1 ; single emitter, fT above 150 GHz at 0.3 mA
XQ28 a_p b_n e0 gnd npn13G2 Nx=1 ; same as XQ27
XR15 e0 t0 gnd rppd w=1u l=6.3u ; 1.7 kOhm keeps the lv sink below 1 V
XM7 t0 iref gnd gnd sg13_lv_nmos w=60u l=1u ng=30 as=12p ad=11.4p ps=76u pd=71.4u ; 0.3 mA

* level shift to the stage 1 clock
XQ29 vdda a_p ck1p gnd npn13G2 Nx=1 ; single emitter at 0.15 mA
XQ30 vdda a_n ck1n gnd npn13G2 Nx=1 ; same as XQ29
XR13 ck1p f3 gnd rppd w=1u l=18u ; 4.7 kOhm drops 0.7 V so that the lv sink stays below 1 V
XR14 ck1n f4 gnd rppd w=1u l=18u ; same as XR13
XM8 f3 iref gnd gnd sg13_lv_nmos w=30u l=1u ng=15 as=6p ad=6p ps=38u pd=38u ; 0.15 mA drives two clock bases at 12 GHz
XM9 f4 iref gnd gnd sg13_lv_nmos w=30u l=1u ng=15 as=6p ad=6p ps=38u pd=38u ; same as XM8

* stage 1 master, transparent while ck1p is high
XR1 vdda m1p gnd rppd w=1.5u l=5.6u ; 1 kOhm, 0.3 V swing at 0.3 mA
XR2 vdda m1n gnd rppd w=1.5u l=5.6u ; same as XR1
XQ1 m1n s1n e1d gnd npn13G2 Nx=1 ; data pair, single emitter, fT above 150 GHz at 0.3 mA
XQ2 m1p s1p e1d gnd npn13G2 Nx=1 ; same as XQ1
XQ3 m1n m1p e1h gnd npn13G2 Nx=1 ; hold pair, same size as the data pair
XQ4 m1p m1n e1h gnd npn13G2 Nx=1 ; same as XQ3
XQ5 e1d ck1p t1m gnd npn13G2 Nx=1 ; clock pair, same size as the data pair
XQ6 e1h ck1n t1m gnd npn13G2 Nx=1 ; same as XQ5
XM1 t1m iref gnd gnd sg13_lv_nmos w=60u l=1u ng=30 as=12p ad=11.4p ps=76u pd=71.4u ; 0.3 mA tail

* stage 1 slave, transparent while ck1n is high
XR3 vdda s1p gnd rppd w=1.5u l=5.6u ; as XR1
XR4 vdda s1n gnd rppd w=1.5u l=5.6u ; as XR1
XQ7 s1n m1p e2d gnd npn13G2 Nx=1 ; as XQ1
XQ8 s1p m1n e2d gnd npn13G2 Nx=1 ; as XQ1
XQ9 s1n s1p e2h gnd npn13G2 Nx=1 ; as XQ3
XQ10 s1p s1n e2h gnd npn13G2 Nx=1 ; as XQ3
XQ11 e2d ck1n t1s gnd npn13G2 Nx=1 ; as XQ5
XQ12 e2h ck1p t1s gnd npn13G2 Nx=1 ; as XQ5
XM2 t1s iref gnd gnd sg13_lv_nmos w=60u l=1u ng=30 as=12p ad=11.4p ps=76u pd=71.4u ; as XM1

* level shift to the stage 2 clock
XQ13 vdda s1p ck2p gnd npn13G2 Nx=1 ; single emitter at 0.1 mA
XQ14 vdda s1n ck2n gnd npn13G2 Nx=1 ; same as XQ13
XR5 ck2p f1 gnd rppd w=1u l=27u ; 7 kOhm drops 0.7 V so that the lv sink stays below 1 V
XR6 ck2n f2 gnd rppd w=1u l=27u ; same as XR5
XM3 f1 iref gnd gnd sg13_lv_nmos w=20u l=1u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u ; 0.1 mA for a clock at half the input rate
XM4 f2 iref gnd gnd sg13_lv_nmos w=20u l=1u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u ; same as XM3

* stage 2 master, transparent while ck2p is high
XR7 vdda m2p gnd rppd w=1u l=5.6u ; 1.5 kOhm, 0.3 V swing at 0.2 mA
XR8 vdda m2n gnd rppd w=1u l=5.6u ; same as XR7
XQ15 m2n q_n e3d gnd npn13G2 Nx=1 ; data pair, single emitter at 0.2 mA
XQ16 m2p q_p e3d gnd npn13G2 Nx=1 ; same as XQ15
XQ17 m2n m2p e3h gnd npn13G2 Nx=1 ; hold pair, same size as the data pair
XQ18 m2p m2n e3h gnd npn13G2 Nx=1 ; same as XQ17
XQ19 e3d ck2p t2m gnd npn13G2 Nx=1 ; clock pair, same size as the data pair
XQ20 e3h ck2n t2m gnd npn13G2 Nx=1 ; same as XQ19
XM5 t2m iref gnd gnd sg13_lv_nmos w=40u l=1u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u ; 0.2 mA, the second stage runs at half rate

* stage 2 slave, transparent while ck2n is high
XR9 vdda q_p gnd rppd w=1u l=5.6u ; as XR7
XR10 vdda q_n gnd rppd w=1u l=5.6u ; as XR7
XQ21 q_n m2p e4d gnd npn13G2 Nx=1 ; as XQ15
XQ22 q_p m2n e4d gnd npn13G2 Nx=1 ; as XQ15
XQ23 q_n q_p e4h gnd npn13G2 Nx=1 ; as XQ17
XQ24 q_p q_n e4h gnd npn13G2 Nx=1 ; as XQ17
XQ25 e4d ck2n t2s gnd npn13G2 Nx=1 ; as XQ19
XQ26 e4h ck2p t2s gnd npn13G2 Nx=1 ; as XQ19
XM6 t2s iref gnd gnd sg13_lv_nmos w=40u l=1u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u ; as XM5

* wire loads
Cw_in_p in_p gnd 10f ; wire load estimate, with the cap bottom plate
Cw_in_n in_n gnd 10f ; wire load estimate, with the cap bottom plate
Cw_b_p b_p gnd 3f ; wire load estimate
Cw_b_n b_n gnd 3f ; wire load estimate
Cw_a_p a_p gnd 3f ; wire load estimate
Cw_a_n a_n gnd 3f ; wire load estimate
Cw_ck1p ck1p gnd 5f ; wire load estimate
Cw_ck1n ck1n gnd 5f ; wire load estimate
Cw_m1p m1p gnd 3f ; wire load estimate
Cw_m1n m1n gnd 3f ; wire load estimate
Cw_s1p s1p gnd 4f ; wire load estimate
Cw_s1n s1n gnd 4f ; wire load estimate
Cw_ck2p ck2p gnd 4f ; wire load estimate
Cw_ck2n ck2n gnd 4f ; wire load estimate
Cw_m2p m2p gnd 3f ; wire load estimate
Cw_m2n m2n gnd 3f ; wire load estimate
Cw_q_p q_p gnd 8f ; wire load estimate
Cw_q_n q_n gnd 8f ; wire load estimate

* operating point guess, the balanced state
.nodeset v(a_n)=2.339 v(a_p)=2.339 v(b_n)=1.949 v(b_p)=1.949 v(ck1n)=1.533 v(ck1p)=1.533 v(ck2n)=1.54 v(ck2p)=1.54
.nodeset v(e0)=1.145 v(e1d)=1.548 v(e1h)=1.548 v(e2d)=1.548 v(e2h)=1.548 v(e3d)=1.56 v(e3h)=1.56 v(e4d)=1.56
.nodeset v(e4h)=1.56 v(f1)=0.76 v(f2)=0.76 v(f3)=0.751 v(f4)=0.751 v(iref)=0.42 v(m1n)=2.333 v(m1p)=2.333
.nodeset v(m2n)=2.333 v(m2p)=2.333 v(s1n)=2.333 v(s1p)=2.333 v(t0)=0.605 v(t1m)=0.728 v(t1s)=0.728 v(t2m)=0.747
.nodeset v(t2s)=0.747 v(vcm)=1.953 v(q_p)=2.333 v(q_n)=2.333

.ends cml_div4
