* coarse and fine band dac, sinks from the ring summing node
.subckt coarse_dac vdda gnd iref sum tmc0 tmc1 tmc2 tmc3 tmc4 tmc5 tmc6 tmc7 tmc8 tmc9 tmc10 tmc11 tmc12 tmc13 tmc14 tmf0 tmf1 tmf2 tmf3 tmf4 tmf5 tmf6 tmf7 tmf8 tmf9 tmf10 tmf11 tmf12 tmf13 tmf14

* reference, iref = 5 units
XMr iref iref gnd gnd sg13_lv_nmos w=0.5u l=4u m=5 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit sink, 2 uA at 0.2 V overdrive, long for matching and flicker

* cascode bias
XMb1 nb1 iref gnd gnd sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; one unit copy
XMb2 nb1 nb1 vdda vdda sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; long mirror
XMb3 vbc nb1 vdda vdda sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; long mirror
XMb4 vbc vbc nb2 gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cascode replica
XMb5 nb2 nb2 gnd gnd sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; sink replica, so every sink sees VDS = VGS like XMr

* floor, F = 76 units, always on
XMfk sum vbc nkf gnd sg13_hv_nmos w=1u l=0.5u m=76 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit cascode, wide for headroom
XMfs nkf iref gnd gnd sg13_lv_nmos w=0.5u l=4u m=76 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit sink

* coarse cells, 16 units each
* unit cascode and sink as in the floor, switch sized for under 0.5 mV at 2 uA
XMc0k sum vbc nkc0 gnd sg13_hv_nmos w=1u l=0.5u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc0s nkc0 iref nsc0 gnd sg13_lv_nmos w=0.5u l=4u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMc0w nsc0 tmc0 gnd gnd sg13_lv_nmos w=4u l=0.13u m=16 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMc1k sum vbc nkc1 gnd sg13_hv_nmos w=1u l=0.5u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc1s nkc1 iref nsc1 gnd sg13_lv_nmos w=0.5u l=4u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMc1w nsc1 tmc1 gnd gnd sg13_lv_nmos w=4u l=0.13u m=16 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMc2k sum vbc nkc2 gnd sg13_hv_nmos w=1u l=0.5u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc2s nkc2 iref nsc2 gnd sg13_lv_nmos w=0.5u l=4u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMc2w nsc2 tmc2 gnd gnd sg13_lv_nmos w=4u l=0.13u m=16 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMc3k sum vbc nkc3 gnd sg13_hv_nmos w=1u l=0.5u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc3s nkc3 iref nsc3 gnd sg13_lv_nmos w=0.5u l=4u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMc3w nsc3 tmc3 gnd gnd sg13_lv_nmos w=4u l=0.13u m=16 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMc4k sum vbc nkc4 gnd sg13_hv_nmos w=1u l=0.5u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc4s nkc4 iref nsc4 gnd sg13_lv_nmos w=0.5u l=4u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMc4w nsc4 tmc4 gnd gnd sg13_lv_nmos w=4u l=0.13u m=16 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMc5k sum vbc nkc5 gnd sg13_hv_nmos w=1u l=0.5u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc5s nkc5 iref nsc5 gnd sg13_lv_nmos w=0.5u l=4u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMc5w nsc5 tmc5 gnd gnd sg13_lv_nmos w=4u l=0.13u m=16 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMc6k sum vbc nkc6 gnd sg13_hv_nmos w=1u l=0.5u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc6s nkc6 iref nsc6 gnd sg13_lv_nmos w=0.5u l=4u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMc6w nsc6 tmc6 gnd gnd sg13_lv_nmos w=4u l=0.13u m=16 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMc7k sum vbc nkc7 gnd sg13_hv_nmos w=1u l=0.5u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc7s nkc7 iref nsc7 gnd sg13_lv_nmos w=0.5u l=4u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMc7w nsc7 tmc7 gnd gnd sg13_lv_nmos w=4u l=0.13u m=16 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMc8k sum vbc nkc8 gnd sg13_hv_nmos w=1u l=0.5u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc8s nkc8 iref nsc8 gnd sg13_lv_nmos w=0.5u l=4u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMc8w nsc8 tmc8 gnd gnd sg13_lv_nmos w=4u l=0.13u m=16 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMc9k sum vbc nkc9 gnd sg13_hv_nmos w=1u l=0.5u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc9s nkc9 iref nsc9 gnd sg13_lv_nmos w=0.5u l=4u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMc9w nsc9 tmc9 gnd gnd sg13_lv_nmos w=4u l=0.13u m=16 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMc10k sum vbc nkc10 gnd sg13_hv_nmos w=1u l=0.5u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc10s nkc10 iref nsc10 gnd sg13_lv_nmos w=0.5u l=4u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMc10w nsc10 tmc10 gnd gnd sg13_lv_nmos w=4u l=0.13u m=16 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMc11k sum vbc nkc11 gnd sg13_hv_nmos w=1u l=0.5u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc11s nkc11 iref nsc11 gnd sg13_lv_nmos w=0.5u l=4u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMc11w nsc11 tmc11 gnd gnd sg13_lv_nmos w=4u l=0.13u m=16 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMc12k sum vbc nkc12 gnd sg13_hv_nmos w=1u l=0.5u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc12s nkc12 iref nsc12 gnd sg13_lv_nmos w=0.5u l=4u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMc12w nsc12 tmc12 gnd gnd sg13_lv_nmos w=4u l=0.13u m=16 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMc13k sum vbc nkc13 gnd sg13_hv_nmos w=1u l=0.5u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc13s nkc13 iref nsc13 gnd sg13_lv_nmos w=0.5u l=4u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMc13w nsc13 tmc13 gnd gnd sg13_lv_nmos w=4u l=0.13u m=16 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMc14k sum vbc nkc14 gnd sg13_hv_nmos w=1u l=0.5u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc14s nkc14 iref nsc14 gnd sg13_lv_nmos w=0.5u l=4u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMc14w nsc14 tmc14 gnd gnd sg13_lv_nmos w=4u l=0.13u m=16 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* fine cells, one unit each
XMf0k sum vbc nkf0 gnd sg13_hv_nmos w=1u l=0.5u m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMf0s nkf0 iref nsf0 gnd sg13_lv_nmos w=0.5u l=4u m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMf0w nsf0 tmf0 gnd gnd sg13_lv_nmos w=4u l=0.13u m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMf1k sum vbc nkf1 gnd sg13_hv_nmos w=1u l=0.5u m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMf1s nkf1 iref nsf1 gnd sg13_lv_nmos w=0.5u l=4u m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMf1w nsf1 tmf1 gnd gnd sg13_lv_nmos w=4u l=0.13u m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMf2k sum vbc nkf2 gnd sg13_hv_nmos w=1u l=0.5u m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMf2s nkf2 iref nsf2 gnd sg13_lv_nmos w=0.5u l=4u m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMf2w nsf2 tmf2 gnd gnd sg13_lv_nmos w=4u l=0.13u m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMf3k sum vbc nkf3 gnd sg13_hv_nmos w=1u l=0.5u m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMf3s nkf3 iref nsf3 gnd sg13_lv_nmos w=0.5u l=4u m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMf3w nsf3 tmf3 gnd gnd sg13_lv_nmos w=4u l=0.13u m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMf4k sum vbc nkf4 gnd sg13_hv_nmos w=1u l=0.5u m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMf4s nkf4 iref nsf4 gnd sg13_lv_nmos w=0.5u l=4u m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMf4w nsf4 tmf4 gnd gnd sg13_lv_nmos w=4u l=0.13u m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMf5k sum vbc nkf5 gnd sg13_hv_nmos w=1u l=0.5u m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMf5s nkf5 iref nsf5 gnd sg13_lv_nmos w=0.5u l=4u m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMf5w nsf5 tmf5 gnd gnd sg13_lv_nmos w=4u l=0.13u m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMf6k sum vbc nkf6 gnd sg13_hv_nmos w=1u l=0.5u m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMf6s nkf6 iref nsf6 gnd sg13_lv_nmos w=0.5u l=4u m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMf6w nsf6 tmf6 gnd gnd sg13_lv_nmos w=4u l=0.13u m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMf7k sum vbc nkf7 gnd sg13_hv_nmos w=1u l=0.5u m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMf7s nkf7 iref nsf7 gnd sg13_lv_nmos w=0.5u l=4u m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMf7w nsf7 tmf7 gnd gnd sg13_lv_nmos w=4u l=0.13u m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMf8k sum vbc nkf8 gnd sg13_hv_nmos w=1u l=0.5u m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMf8s nkf8 iref nsf8 gnd sg13_lv_nmos w=0.5u l=4u m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMf8w nsf8 tmf8 gnd gnd sg13_lv_nmos w=4u l=0.13u m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMf9k sum vbc nkf9 gnd sg13_hv_nmos w=1u l=0.5u m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMf9s nkf9 iref nsf9 gnd sg13_lv_nmos w=0.5u l=4u m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMf9w nsf9 tmf9 gnd gnd sg13_lv_nmos w=4u l=0.13u m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMf10k sum vbc nkf10 gnd sg13_hv_nmos w=1u l=0.5u m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMf10s nkf10 iref nsf10 gnd sg13_lv_nmos w=0.5u l=4u m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMf10w nsf10 tmf10 gnd gnd sg13_lv_nmos w=4u l=0.13u m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMf11k sum vbc nkf11 gnd sg13_hv_nmos w=1u l=0.5u m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMf11s nkf11 iref nsf11 gnd sg13_lv_nmos w=0.5u l=4u m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMf11w nsf11 tmf11 gnd gnd sg13_lv_nmos w=4u l=0.13u m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMf12k sum vbc nkf12 gnd sg13_hv_nmos w=1u l=0.5u m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMf12s nkf12 iref nsf12 gnd sg13_lv_nmos w=0.5u l=4u m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMf12w nsf12 tmf12 gnd gnd sg13_lv_nmos w=4u l=0.13u m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMf13k sum vbc nkf13 gnd sg13_hv_nmos w=1u l=0.5u m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMf13s nkf13 iref nsf13 gnd sg13_lv_nmos w=0.5u l=4u m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMf13w nsf13 tmf13 gnd gnd sg13_lv_nmos w=4u l=0.13u m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMf14k sum vbc nkf14 gnd sg13_hv_nmos w=1u l=0.5u m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMf14s nkf14 iref nsf14 gnd sg13_lv_nmos w=0.5u l=4u m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMf14w nsf14 tmf14 gnd gnd sg13_lv_nmos w=4u l=0.13u m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire loads
Cw_sum sum gnd 50f ; wire load estimate
Cw_iref iref gnd 20f ; wire load estimate
Cw_vbc vbc gnd 20f ; wire load estimate

* operating point guess
.nodeset v(iref)=0.52 v(vbc)=1.38 v(nb1)=1.6 v(nb2)=0.52
.ends coarse_dac
