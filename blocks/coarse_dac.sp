* coarse and fine band dac, floor and steered sinks from the ring summing node
.subckt coarse_dac vdda vddd gnd iref sum tmc0 tmc1 tmc2 tmc3 tmc4 tmc5 tmc6 tmc7 tmc8 tmc9 tmc10 tmc11 tmc12 tmc13 tmc14 tmf0 tmf1 tmf2 tmf3 tmf4 tmf5 tmf6 tmf7 tmf8 tmf9 tmf10 tmf11 tmf12 tmf13 tmf14

* reference, iref = 5 units
XMr iref iref gnd gnd sg13_lv_nmos w=2u l=4u m=5 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, 2 uA near weak inversion so it saturates by 0.2 V; long for matching and flicker

* cascode bias
* The sink replica runs at a quarter of the unit density, which holds every sink about 0.1 V below its VGS,
* so the cascodes keep 0.13 V under switches driven from 1.14 V at the slow corner.
XMb1 nb1 iref gnd gnd sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one unit copy
XMb2 nb1 nb1 vdda vdda sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; long mirror
XMb3 vbc nb1 vdda vdda sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; long mirror
XMb4 vbc vbc nb2 gnd sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode replica at unit density
XMb5 nb2 nb2 gnd gnd sg13_lv_nmos w=2u l=4u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; wide sink replica

* floor, F = 76 units, always on
XMfs nsf iref gnd gnd sg13_lv_nmos w=2u l=4u m=76 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sinks
XMfc nkf vbc nsf gnd sg13_lv_nmos w=2u l=0.5u m=76 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascodes
XMfa sum vddd nkf gnd sg13_hv_nmos w=150u l=0.45u ng=10 as=30.6p ad=25.5p ps=40.8u pd=34u ; held on like a switch at the cells' density, so no lv device sees sum

* steering cells: sink, cascode, then a pair of hv switches to sum and to vdda
* The sink and its cascode never switch, so no node of a cell remembers its last code. The two gate drivers
* are copies fed from the line and its inverse, so the gates cross at the same delay after either edge.

* coarse cells, 16 units each
XMc0s nsc0 iref gnd gnd sg13_lv_nmos w=2u l=4u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sinks as XMr
XMc0c nkc0 vbc nsc0 gnd sg13_lv_nmos w=2u l=0.5u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascodes as XMb4
XMc0a sum gsc0 nkc0 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u ; 1 uA/um keeps nk near 0.36 V under a 1.14 V drive
XMc0d vdda gdc0 nkc0 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u ; matches the sum side
XMc0i lbc0 tmc0 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; line inverter
XMc0j lbc0 tmc0 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMc0e gsc0 lbc0 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sum-side driver
XMc0f gsc0 lbc0 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc0g gdc0 tmc0 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; dump-side driver, a copy
XMc0h gdc0 tmc0 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc1s nsc1 iref gnd gnd sg13_lv_nmos w=2u l=4u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc1c nkc1 vbc nsc1 gnd sg13_lv_nmos w=2u l=0.5u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc1a sum gsc1 nkc1 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc1d vdda gdc1 nkc1 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc1i lbc1 tmc1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMc1j lbc1 tmc1 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMc1e gsc1 lbc1 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc1f gsc1 lbc1 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc1g gdc1 tmc1 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc1h gdc1 tmc1 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc2s nsc2 iref gnd gnd sg13_lv_nmos w=2u l=4u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc2c nkc2 vbc nsc2 gnd sg13_lv_nmos w=2u l=0.5u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc2a sum gsc2 nkc2 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc2d vdda gdc2 nkc2 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc2i lbc2 tmc2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMc2j lbc2 tmc2 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMc2e gsc2 lbc2 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc2f gsc2 lbc2 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc2g gdc2 tmc2 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc2h gdc2 tmc2 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc3s nsc3 iref gnd gnd sg13_lv_nmos w=2u l=4u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc3c nkc3 vbc nsc3 gnd sg13_lv_nmos w=2u l=0.5u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc3a sum gsc3 nkc3 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc3d vdda gdc3 nkc3 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc3i lbc3 tmc3 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMc3j lbc3 tmc3 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMc3e gsc3 lbc3 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc3f gsc3 lbc3 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc3g gdc3 tmc3 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc3h gdc3 tmc3 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc4s nsc4 iref gnd gnd sg13_lv_nmos w=2u l=4u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc4c nkc4 vbc nsc4 gnd sg13_lv_nmos w=2u l=0.5u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc4a sum gsc4 nkc4 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc4d vdda gdc4 nkc4 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc4i lbc4 tmc4 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMc4j lbc4 tmc4 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMc4e gsc4 lbc4 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc4f gsc4 lbc4 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc4g gdc4 tmc4 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc4h gdc4 tmc4 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc5s nsc5 iref gnd gnd sg13_lv_nmos w=2u l=4u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc5c nkc5 vbc nsc5 gnd sg13_lv_nmos w=2u l=0.5u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc5a sum gsc5 nkc5 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc5d vdda gdc5 nkc5 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc5i lbc5 tmc5 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMc5j lbc5 tmc5 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMc5e gsc5 lbc5 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc5f gsc5 lbc5 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc5g gdc5 tmc5 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc5h gdc5 tmc5 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc6s nsc6 iref gnd gnd sg13_lv_nmos w=2u l=4u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc6c nkc6 vbc nsc6 gnd sg13_lv_nmos w=2u l=0.5u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc6a sum gsc6 nkc6 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc6d vdda gdc6 nkc6 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc6i lbc6 tmc6 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMc6j lbc6 tmc6 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMc6e gsc6 lbc6 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc6f gsc6 lbc6 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc6g gdc6 tmc6 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc6h gdc6 tmc6 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc7s nsc7 iref gnd gnd sg13_lv_nmos w=2u l=4u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc7c nkc7 vbc nsc7 gnd sg13_lv_nmos w=2u l=0.5u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc7a sum gsc7 nkc7 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc7d vdda gdc7 nkc7 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc7i lbc7 tmc7 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMc7j lbc7 tmc7 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMc7e gsc7 lbc7 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc7f gsc7 lbc7 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc7g gdc7 tmc7 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc7h gdc7 tmc7 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc8s nsc8 iref gnd gnd sg13_lv_nmos w=2u l=4u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc8c nkc8 vbc nsc8 gnd sg13_lv_nmos w=2u l=0.5u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc8a sum gsc8 nkc8 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc8d vdda gdc8 nkc8 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc8i lbc8 tmc8 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMc8j lbc8 tmc8 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMc8e gsc8 lbc8 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc8f gsc8 lbc8 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc8g gdc8 tmc8 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc8h gdc8 tmc8 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc9s nsc9 iref gnd gnd sg13_lv_nmos w=2u l=4u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc9c nkc9 vbc nsc9 gnd sg13_lv_nmos w=2u l=0.5u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc9a sum gsc9 nkc9 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc9d vdda gdc9 nkc9 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc9i lbc9 tmc9 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMc9j lbc9 tmc9 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMc9e gsc9 lbc9 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc9f gsc9 lbc9 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc9g gdc9 tmc9 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc9h gdc9 tmc9 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc10s nsc10 iref gnd gnd sg13_lv_nmos w=2u l=4u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc10c nkc10 vbc nsc10 gnd sg13_lv_nmos w=2u l=0.5u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc10a sum gsc10 nkc10 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc10d vdda gdc10 nkc10 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc10i lbc10 tmc10 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMc10j lbc10 tmc10 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMc10e gsc10 lbc10 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc10f gsc10 lbc10 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc10g gdc10 tmc10 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc10h gdc10 tmc10 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc11s nsc11 iref gnd gnd sg13_lv_nmos w=2u l=4u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc11c nkc11 vbc nsc11 gnd sg13_lv_nmos w=2u l=0.5u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc11a sum gsc11 nkc11 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc11d vdda gdc11 nkc11 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc11i lbc11 tmc11 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMc11j lbc11 tmc11 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMc11e gsc11 lbc11 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc11f gsc11 lbc11 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc11g gdc11 tmc11 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc11h gdc11 tmc11 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc12s nsc12 iref gnd gnd sg13_lv_nmos w=2u l=4u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc12c nkc12 vbc nsc12 gnd sg13_lv_nmos w=2u l=0.5u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc12a sum gsc12 nkc12 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc12d vdda gdc12 nkc12 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc12i lbc12 tmc12 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMc12j lbc12 tmc12 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMc12e gsc12 lbc12 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc12f gsc12 lbc12 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc12g gdc12 tmc12 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc12h gdc12 tmc12 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc13s nsc13 iref gnd gnd sg13_lv_nmos w=2u l=4u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc13c nkc13 vbc nsc13 gnd sg13_lv_nmos w=2u l=0.5u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc13a sum gsc13 nkc13 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc13d vdda gdc13 nkc13 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc13i lbc13 tmc13 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMc13j lbc13 tmc13 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMc13e gsc13 lbc13 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc13f gsc13 lbc13 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc13g gdc13 tmc13 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc13h gdc13 tmc13 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc14s nsc14 iref gnd gnd sg13_lv_nmos w=2u l=4u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc14c nkc14 vbc nsc14 gnd sg13_lv_nmos w=2u l=0.5u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc14a sum gsc14 nkc14 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc14d vdda gdc14 nkc14 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc14i lbc14 tmc14 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMc14j lbc14 tmc14 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMc14e gsc14 lbc14 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc14f gsc14 lbc14 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc14g gdc14 tmc14 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc14h gdc14 tmc14 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* fine cells, one unit each
XMf0s nsf0 iref gnd gnd sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sinks as XMr
XMf0c nkf0 vbc nsf0 gnd sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascodes as XMb4
XMf0a sum gsf0 nkf0 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 uA/um keeps nk near 0.36 V under a 1.14 V drive
XMf0d vdda gdf0 nkf0 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches the sum side
XMf0i lbf0 tmf0 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; line inverter
XMf0j lbf0 tmf0 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf0e gsf0 lbf0 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; sum-side driver
XMf0f gsf0 lbf0 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf0g gdf0 tmf0 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; dump-side driver, a copy
XMf0h gdf0 tmf0 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf1s nsf1 iref gnd gnd sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf1c nkf1 vbc nsf1 gnd sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf1a sum gsf1 nkf1 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf1d vdda gdf1 nkf1 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf1i lbf1 tmf1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf1j lbf1 tmf1 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf1e gsf1 lbf1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf1f gsf1 lbf1 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf1g gdf1 tmf1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf1h gdf1 tmf1 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf2s nsf2 iref gnd gnd sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf2c nkf2 vbc nsf2 gnd sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf2a sum gsf2 nkf2 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf2d vdda gdf2 nkf2 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf2i lbf2 tmf2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf2j lbf2 tmf2 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf2e gsf2 lbf2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf2f gsf2 lbf2 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf2g gdf2 tmf2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf2h gdf2 tmf2 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf3s nsf3 iref gnd gnd sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf3c nkf3 vbc nsf3 gnd sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf3a sum gsf3 nkf3 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf3d vdda gdf3 nkf3 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf3i lbf3 tmf3 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf3j lbf3 tmf3 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf3e gsf3 lbf3 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf3f gsf3 lbf3 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf3g gdf3 tmf3 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf3h gdf3 tmf3 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf4s nsf4 iref gnd gnd sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf4c nkf4 vbc nsf4 gnd sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf4a sum gsf4 nkf4 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf4d vdda gdf4 nkf4 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf4i lbf4 tmf4 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf4j lbf4 tmf4 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf4e gsf4 lbf4 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf4f gsf4 lbf4 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf4g gdf4 tmf4 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf4h gdf4 tmf4 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf5s nsf5 iref gnd gnd sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf5c nkf5 vbc nsf5 gnd sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf5a sum gsf5 nkf5 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf5d vdda gdf5 nkf5 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf5i lbf5 tmf5 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf5j lbf5 tmf5 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf5e gsf5 lbf5 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf5f gsf5 lbf5 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf5g gdf5 tmf5 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf5h gdf5 tmf5 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf6s nsf6 iref gnd gnd sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf6c nkf6 vbc nsf6 gnd sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf6a sum gsf6 nkf6 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf6d vdda gdf6 nkf6 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf6i lbf6 tmf6 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf6j lbf6 tmf6 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf6e gsf6 lbf6 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf6f gsf6 lbf6 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf6g gdf6 tmf6 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf6h gdf6 tmf6 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf7s nsf7 iref gnd gnd sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf7c nkf7 vbc nsf7 gnd sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf7a sum gsf7 nkf7 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf7d vdda gdf7 nkf7 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf7i lbf7 tmf7 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf7j lbf7 tmf7 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf7e gsf7 lbf7 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf7f gsf7 lbf7 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf7g gdf7 tmf7 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf7h gdf7 tmf7 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf8s nsf8 iref gnd gnd sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf8c nkf8 vbc nsf8 gnd sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf8a sum gsf8 nkf8 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf8d vdda gdf8 nkf8 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf8i lbf8 tmf8 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf8j lbf8 tmf8 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf8e gsf8 lbf8 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf8f gsf8 lbf8 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf8g gdf8 tmf8 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf8h gdf8 tmf8 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf9s nsf9 iref gnd gnd sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf9c nkf9 vbc nsf9 gnd sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf9a sum gsf9 nkf9 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf9d vdda gdf9 nkf9 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf9i lbf9 tmf9 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf9j lbf9 tmf9 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf9e gsf9 lbf9 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf9f gsf9 lbf9 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf9g gdf9 tmf9 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf9h gdf9 tmf9 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf10s nsf10 iref gnd gnd sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf10c nkf10 vbc nsf10 gnd sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf10a sum gsf10 nkf10 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf10d vdda gdf10 nkf10 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf10i lbf10 tmf10 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf10j lbf10 tmf10 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf10e gsf10 lbf10 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf10f gsf10 lbf10 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf10g gdf10 tmf10 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf10h gdf10 tmf10 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf11s nsf11 iref gnd gnd sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf11c nkf11 vbc nsf11 gnd sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf11a sum gsf11 nkf11 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf11d vdda gdf11 nkf11 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf11i lbf11 tmf11 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf11j lbf11 tmf11 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf11e gsf11 lbf11 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf11f gsf11 lbf11 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf11g gdf11 tmf11 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf11h gdf11 tmf11 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf12s nsf12 iref gnd gnd sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf12c nkf12 vbc nsf12 gnd sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf12a sum gsf12 nkf12 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf12d vdda gdf12 nkf12 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf12i lbf12 tmf12 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf12j lbf12 tmf12 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf12e gsf12 lbf12 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf12f gsf12 lbf12 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf12g gdf12 tmf12 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf12h gdf12 tmf12 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf13s nsf13 iref gnd gnd sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf13c nkf13 vbc nsf13 gnd sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf13a sum gsf13 nkf13 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf13d vdda gdf13 nkf13 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf13i lbf13 tmf13 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf13j lbf13 tmf13 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf13e gsf13 lbf13 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf13f gsf13 lbf13 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf13g gdf13 tmf13 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf13h gdf13 tmf13 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf14s nsf14 iref gnd gnd sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf14c nkf14 vbc nsf14 gnd sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf14a sum gsf14 nkf14 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf14d vdda gdf14 nkf14 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf14i lbf14 tmf14 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf14j lbf14 tmf14 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf14e gsf14 lbf14 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf14f gsf14 lbf14 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf14g gdf14 tmf14 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf14h gdf14 tmf14 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* wire loads
Cw_sum sum gnd 50f ; wire load estimate
Cw_iref iref gnd 20f ; wire load estimate
Cw_vbc vbc gnd 20f ; wire load estimate

* operating point guess
.nodeset v(iref)=0.36 v(vbc)=0.7 v(nb1)=1.6 v(nb2)=0.3
.ends coarse_dac
