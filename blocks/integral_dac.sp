* integral dac, sinks from the ring summing node
.subckt integral_dac vdda gnd iref sum it0 it1 it2 it3 it4 it5 it6 ib0 ib1 ib2 ib3 ib4 ib5 ib6

* reference
* 107 units take iref, so one unit is 93.46 nA against the ideal 10 uA / 106.67. The 0.3% gain error is far inside the bandgap tolerance.
XMr iref iref gnd gnd sg13_lv_nmos w=0.5u l=8u m=107 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit sink, long for matching at 94 nA

* cascode bias
XMb1 nb1 iref gnd gnd sg13_lv_nmos w=0.5u l=8u m=21 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 2 uA copy
XMb2 nb1 nb1 vdda vdda sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; long mirror
XMb3 vbc nb1 vdda vdda sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; long mirror
XMb4 vbc vbc nb2 gnd sg13_hv_nmos w=0.5u l=1u m=21 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; cascode replica at unit density
XMb5 nb2 nb2 gnd gnd sg13_lv_nmos w=0.5u l=8u m=21 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; sink replica, so every sink sees VDS = VGS like XMr

* thermometer cells, 128 units each
* unit cascode and sink as in the replicas, switch drop under 0.2 mV at one unit
XMt0k sum vbc nkt0 gnd sg13_hv_nmos w=0.5u l=1u m=128 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt0s nkt0 iref nst0 gnd sg13_lv_nmos w=0.5u l=8u m=128 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt0w nst0 it0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u m=128 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt1k sum vbc nkt1 gnd sg13_hv_nmos w=0.5u l=1u m=128 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt1s nkt1 iref nst1 gnd sg13_lv_nmos w=0.5u l=8u m=128 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt1w nst1 it1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u m=128 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt2k sum vbc nkt2 gnd sg13_hv_nmos w=0.5u l=1u m=128 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt2s nkt2 iref nst2 gnd sg13_lv_nmos w=0.5u l=8u m=128 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt2w nst2 it2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u m=128 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt3k sum vbc nkt3 gnd sg13_hv_nmos w=0.5u l=1u m=128 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt3s nkt3 iref nst3 gnd sg13_lv_nmos w=0.5u l=8u m=128 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt3w nst3 it3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u m=128 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt4k sum vbc nkt4 gnd sg13_hv_nmos w=0.5u l=1u m=128 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt4s nkt4 iref nst4 gnd sg13_lv_nmos w=0.5u l=8u m=128 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt4w nst4 it4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u m=128 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt5k sum vbc nkt5 gnd sg13_hv_nmos w=0.5u l=1u m=128 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt5s nkt5 iref nst5 gnd sg13_lv_nmos w=0.5u l=8u m=128 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt5w nst5 it5 gnd gnd sg13_lv_nmos w=0.5u l=0.13u m=128 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt6k sum vbc nkt6 gnd sg13_hv_nmos w=0.5u l=1u m=128 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt6s nkt6 iref nst6 gnd sg13_lv_nmos w=0.5u l=8u m=128 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt6w nst6 it6 gnd gnd sg13_lv_nmos w=0.5u l=0.13u m=128 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* binary cells, 64 units down to one
XMb6k sum vbc nkb6 gnd sg13_hv_nmos w=0.5u l=1u m=64 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb6s nkb6 iref nsb6 gnd sg13_lv_nmos w=0.5u l=8u m=64 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb6w nsb6 ib6 gnd gnd sg13_lv_nmos w=0.5u l=0.13u m=64 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb5k sum vbc nkb5 gnd sg13_hv_nmos w=0.5u l=1u m=32 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb5s nkb5 iref nsb5 gnd sg13_lv_nmos w=0.5u l=8u m=32 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb5w nsb5 ib5 gnd gnd sg13_lv_nmos w=0.5u l=0.13u m=32 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb4k sum vbc nkb4 gnd sg13_hv_nmos w=0.5u l=1u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb4s nkb4 iref nsb4 gnd sg13_lv_nmos w=0.5u l=8u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb4w nsb4 ib4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb3k sum vbc nkb3 gnd sg13_hv_nmos w=0.5u l=1u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb3s nkb3 iref nsb3 gnd sg13_lv_nmos w=0.5u l=8u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb3w nsb3 ib3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb2k sum vbc nkb2 gnd sg13_hv_nmos w=0.5u l=1u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb2s nkb2 iref nsb2 gnd sg13_lv_nmos w=0.5u l=8u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb2w nsb2 ib2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb1k sum vbc nkb1 gnd sg13_hv_nmos w=0.5u l=1u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb1s nkb1 iref nsb1 gnd sg13_lv_nmos w=0.5u l=8u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb1w nsb1 ib1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb0k sum vbc nkb0 gnd sg13_hv_nmos w=0.5u l=1u m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb0s nkb0 iref nsb0 gnd sg13_lv_nmos w=0.5u l=8u m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb0w nsb0 ib0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire loads
Cw_sum sum gnd 30f ; wire load estimate
Cw_iref iref gnd 20f ; wire load estimate
Cw_vbc vbc gnd 20f ; wire load estimate

* operating point guess
.nodeset v(iref)=0.28 v(vbc)=1.0 v(nb1)=1.56 v(nb2)=0.29
.ends integral_dac
