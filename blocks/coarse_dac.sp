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
* The sink and its cascode never switch, so no node of a cell remembers its last code. TM changes only during
* the band search, whose counts wait for the sum node to settle, so the line drives the sum-side gate itself
* and one inverter the dump side. A cell takes six transistors, which every deck holding the DAC evaluates
* at each time point.

* coarse cells, 16 units each
XMc0s nsc0 iref gnd gnd sg13_lv_nmos w=2u l=4u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sinks as XMr
XMc0c nkc0 vbc nsc0 gnd sg13_lv_nmos w=2u l=0.5u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascodes as XMb4
XMc0a sum tmc0 nkc0 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u ; 1 uA/um keeps nk near 0.36 V under a 1.14 V drive
XMc0d vdda lbc0 nkc0 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u ; matches the sum side
XMc0i lbc0 tmc0 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; line inverter, sized to drive the 32 um dump switch
XMc0j lbc0 tmc0 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc1s nsc1 iref gnd gnd sg13_lv_nmos w=2u l=4u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc1c nkc1 vbc nsc1 gnd sg13_lv_nmos w=2u l=0.5u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc1a sum tmc1 nkc1 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc1d vdda lbc1 nkc1 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc1i lbc1 tmc1 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc1j lbc1 tmc1 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc2s nsc2 iref gnd gnd sg13_lv_nmos w=2u l=4u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc2c nkc2 vbc nsc2 gnd sg13_lv_nmos w=2u l=0.5u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc2a sum tmc2 nkc2 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc2d vdda lbc2 nkc2 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc2i lbc2 tmc2 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc2j lbc2 tmc2 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc3s nsc3 iref gnd gnd sg13_lv_nmos w=2u l=4u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc3c nkc3 vbc nsc3 gnd sg13_lv_nmos w=2u l=0.5u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc3a sum tmc3 nkc3 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc3d vdda lbc3 nkc3 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc3i lbc3 tmc3 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc3j lbc3 tmc3 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc4s nsc4 iref gnd gnd sg13_lv_nmos w=2u l=4u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc4c nkc4 vbc nsc4 gnd sg13_lv_nmos w=2u l=0.5u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc4a sum tmc4 nkc4 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc4d vdda lbc4 nkc4 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc4i lbc4 tmc4 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc4j lbc4 tmc4 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc5s nsc5 iref gnd gnd sg13_lv_nmos w=2u l=4u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc5c nkc5 vbc nsc5 gnd sg13_lv_nmos w=2u l=0.5u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc5a sum tmc5 nkc5 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc5d vdda lbc5 nkc5 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc5i lbc5 tmc5 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc5j lbc5 tmc5 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc6s nsc6 iref gnd gnd sg13_lv_nmos w=2u l=4u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc6c nkc6 vbc nsc6 gnd sg13_lv_nmos w=2u l=0.5u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc6a sum tmc6 nkc6 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc6d vdda lbc6 nkc6 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc6i lbc6 tmc6 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc6j lbc6 tmc6 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc7s nsc7 iref gnd gnd sg13_lv_nmos w=2u l=4u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc7c nkc7 vbc nsc7 gnd sg13_lv_nmos w=2u l=0.5u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc7a sum tmc7 nkc7 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc7d vdda lbc7 nkc7 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc7i lbc7 tmc7 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc7j lbc7 tmc7 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc8s nsc8 iref gnd gnd sg13_lv_nmos w=2u l=4u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc8c nkc8 vbc nsc8 gnd sg13_lv_nmos w=2u l=0.5u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc8a sum tmc8 nkc8 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc8d vdda lbc8 nkc8 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc8i lbc8 tmc8 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc8j lbc8 tmc8 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc9s nsc9 iref gnd gnd sg13_lv_nmos w=2u l=4u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc9c nkc9 vbc nsc9 gnd sg13_lv_nmos w=2u l=0.5u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc9a sum tmc9 nkc9 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc9d vdda lbc9 nkc9 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc9i lbc9 tmc9 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc9j lbc9 tmc9 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc10s nsc10 iref gnd gnd sg13_lv_nmos w=2u l=4u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc10c nkc10 vbc nsc10 gnd sg13_lv_nmos w=2u l=0.5u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc10a sum tmc10 nkc10 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc10d vdda lbc10 nkc10 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc10i lbc10 tmc10 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc10j lbc10 tmc10 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc11s nsc11 iref gnd gnd sg13_lv_nmos w=2u l=4u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc11c nkc11 vbc nsc11 gnd sg13_lv_nmos w=2u l=0.5u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc11a sum tmc11 nkc11 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc11d vdda lbc11 nkc11 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc11i lbc11 tmc11 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc11j lbc11 tmc11 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc12s nsc12 iref gnd gnd sg13_lv_nmos w=2u l=4u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc12c nkc12 vbc nsc12 gnd sg13_lv_nmos w=2u l=0.5u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc12a sum tmc12 nkc12 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc12d vdda lbc12 nkc12 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc12i lbc12 tmc12 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc12j lbc12 tmc12 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc13s nsc13 iref gnd gnd sg13_lv_nmos w=2u l=4u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc13c nkc13 vbc nsc13 gnd sg13_lv_nmos w=2u l=0.5u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc13a sum tmc13 nkc13 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc13d vdda lbc13 nkc13 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc13i lbc13 tmc13 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc13j lbc13 tmc13 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc14s nsc14 iref gnd gnd sg13_lv_nmos w=2u l=4u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc14c nkc14 vbc nsc14 gnd sg13_lv_nmos w=2u l=0.5u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc14a sum tmc14 nkc14 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc14d vdda lbc14 nkc14 gnd sg13_hv_nmos w=32u l=0.45u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMc14i lbc14 tmc14 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc14j lbc14 tmc14 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* fine cells, one unit each
XMf0s nsf0 iref gnd gnd sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sinks as XMr
XMf0c nkf0 vbc nsf0 gnd sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascodes as XMb4
XMf0a sum tmf0 nkf0 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 uA/um keeps nk near 0.36 V under a 1.14 V drive
XMf0d vdda lbf0 nkf0 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches the sum side
XMf0i lbf0 tmf0 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; line inverter
XMf0j lbf0 tmf0 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf1s nsf1 iref gnd gnd sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf1c nkf1 vbc nsf1 gnd sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf1a sum tmf1 nkf1 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf1d vdda lbf1 nkf1 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf1i lbf1 tmf1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf1j lbf1 tmf1 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf2s nsf2 iref gnd gnd sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf2c nkf2 vbc nsf2 gnd sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf2a sum tmf2 nkf2 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf2d vdda lbf2 nkf2 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf2i lbf2 tmf2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf2j lbf2 tmf2 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf3s nsf3 iref gnd gnd sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf3c nkf3 vbc nsf3 gnd sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf3a sum tmf3 nkf3 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf3d vdda lbf3 nkf3 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf3i lbf3 tmf3 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf3j lbf3 tmf3 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf4s nsf4 iref gnd gnd sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf4c nkf4 vbc nsf4 gnd sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf4a sum tmf4 nkf4 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf4d vdda lbf4 nkf4 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf4i lbf4 tmf4 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf4j lbf4 tmf4 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf5s nsf5 iref gnd gnd sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf5c nkf5 vbc nsf5 gnd sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf5a sum tmf5 nkf5 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf5d vdda lbf5 nkf5 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf5i lbf5 tmf5 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf5j lbf5 tmf5 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf6s nsf6 iref gnd gnd sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf6c nkf6 vbc nsf6 gnd sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf6a sum tmf6 nkf6 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf6d vdda lbf6 nkf6 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf6i lbf6 tmf6 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf6j lbf6 tmf6 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf7s nsf7 iref gnd gnd sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf7c nkf7 vbc nsf7 gnd sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf7a sum tmf7 nkf7 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf7d vdda lbf7 nkf7 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf7i lbf7 tmf7 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf7j lbf7 tmf7 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf8s nsf8 iref gnd gnd sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf8c nkf8 vbc nsf8 gnd sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf8a sum tmf8 nkf8 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf8d vdda lbf8 nkf8 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf8i lbf8 tmf8 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf8j lbf8 tmf8 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf9s nsf9 iref gnd gnd sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf9c nkf9 vbc nsf9 gnd sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf9a sum tmf9 nkf9 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf9d vdda lbf9 nkf9 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf9i lbf9 tmf9 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf9j lbf9 tmf9 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf10s nsf10 iref gnd gnd sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf10c nkf10 vbc nsf10 gnd sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf10a sum tmf10 nkf10 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf10d vdda lbf10 nkf10 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf10i lbf10 tmf10 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf10j lbf10 tmf10 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf11s nsf11 iref gnd gnd sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf11c nkf11 vbc nsf11 gnd sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf11a sum tmf11 nkf11 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf11d vdda lbf11 nkf11 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf11i lbf11 tmf11 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf11j lbf11 tmf11 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf12s nsf12 iref gnd gnd sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf12c nkf12 vbc nsf12 gnd sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf12a sum tmf12 nkf12 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf12d vdda lbf12 nkf12 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf12i lbf12 tmf12 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf12j lbf12 tmf12 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf13s nsf13 iref gnd gnd sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf13c nkf13 vbc nsf13 gnd sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf13a sum tmf13 nkf13 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf13d vdda lbf13 nkf13 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf13i lbf13 tmf13 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf13j lbf13 tmf13 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMf14s nsf14 iref gnd gnd sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf14c nkf14 vbc nsf14 gnd sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf14a sum tmf14 nkf14 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf14d vdda lbf14 nkf14 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf14i lbf14 tmf14 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf14j lbf14 tmf14 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* wire loads
Cw_sum sum gnd 50f ; wire load estimate
Cw_iref iref gnd 20f ; wire load estimate
Cw_vbc vbc gnd 20f ; wire load estimate

* operating point guess
.nodeset v(iref)=0.36 v(vbc)=0.7 v(nb1)=1.6 v(nb2)=0.3
.ends coarse_dac
