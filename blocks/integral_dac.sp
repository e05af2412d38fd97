* integral dac, steered sinks from the ring summing node
.subckt integral_dac vdda vddd gnd iref sum it0 it1 it2 it3 it4 it5 it6 ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7

* reference
* 213 units take iref, so one unit is 46.95 nA against the ideal 10 uA / 213.33. The 0.16% gain error is far inside the bandgap tolerance.
XMr iref iref gnd gnd sg13_lv_nmos w=0.5u l=8u m=213 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit sink, long for matching and flicker at 47 nA

* cascode bias
XMb1 nb1 iref gnd gnd sg13_lv_nmos w=0.5u l=8u m=48 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 2.25 uA copy
XMb2 nb1 nb1 vdda vdda sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; long mirror
XMb3 vbc nb1 vdda vdda sg13_hv_pmos w=4u l=2u m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 18 uA, eight times the first bias, for a stiffer vbc
XMb4 vbc vbc nb2 gnd sg13_lv_nmos w=0.5u l=0.5u m=96 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; cascode replica at the cells' 188 nA per unit cascode
XMb5 nb2 nb2 gnd gnd sg13_lv_nmos w=0.5u l=8u m=384 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; sink replica, so every sink sees VDS = VGS like XMr
XCvbc vbc gnd cap_cmim w=36.5u l=36.5u ; 2 pF, so a carry moves vbc by under 1 mV

* dump node
* A follower holds dump at the level of sum. With the two drains of a pair at different levels, nk moves by DIBL
* on every edge, and neighbouring codes alternating every 10 ns lost up to 1.2 LSB against their static mean.
XMdp dump fo vdda vdda sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XRdump dump gnd gnd rppd w=0.5u l=65u ; 35 kohm, keeps XMdp on at full scale
XMf1 fo sum ft gnd sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; sum sees only this gate
XMf2 fm dump ft gnd sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMf3 fm fm vdda vdda sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMf4 fo fm vdda vdda sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMft ft nb2 gnd gnd sg13_lv_nmos w=32u l=1u as=10.9p ad=10.9p ps=64.7u pd=64.7u ; large tail for slew after long code steps
XCf fo dump cap_cmim w=10u l=10u ; 150 fF Miller capacitor

* steering cells
* The sink and its cascode never switch, so no node of a cell remembers its last code. Two cross-coupled nand
* gates drive each pair make-before-break, so nk always has a path. The pass gate is lengthened and the line
* inverter's NMOS widened until the steps to sum and to dump come at the same instant, because each 10 ps
* between them costs about 0.3 LSB with codes alternating at 50 MHz.

* thermometer cells, 256 units each
XMt0s nst0 iref gnd gnd sg13_lv_nmos w=0.5u l=8u m=256 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit sinks as XMr
XMt0c nkt0 vbc nst0 gnd sg13_lv_nmos w=0.5u l=0.5u m=64 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; one unit cascode per 4 units keeps nk small, so it recovers in 0.2 ns
XMt0a sum gst0 nkt0 gnd sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 1.5 uA/um, narrow so that little gate charge reaches sum on a carry
XMt0d dump gdt0 nkt0 gnd sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; matches the sum side
XMt0i lbt0 it0 gnd gnd sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u ; line inverter
XMt0j lbt0 it0 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMt0k ltt0 vddd it0 gnd sg13_lv_nmos w=0.3u l=0.18u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; pass gate, long to match the inverter
XMt0l ltt0 gnd it0 vddd sg13_lv_pmos w=0.6u l=0.18u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMt0e gst0 lbt0 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sum-side nand
XMt0f gst0 gdt0 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt0g gst0 gdt0 xst0 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gs falls only once gd is up
XMt0h xst0 lbt0 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt0m gdt0 ltt0 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; dump-side nand, a copy
XMt0n gdt0 gst0 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt0o gdt0 gst0 xdt0 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt0p xdt0 ltt0 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt1s nst1 iref gnd gnd sg13_lv_nmos w=0.5u l=8u m=256 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt1c nkt1 vbc nst1 gnd sg13_lv_nmos w=0.5u l=0.5u m=64 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt1a sum gst1 nkt1 gnd sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMt1d dump gdt1 nkt1 gnd sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMt1i lbt1 it1 gnd gnd sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMt1j lbt1 it1 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMt1k ltt1 vddd it1 gnd sg13_lv_nmos w=0.3u l=0.18u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMt1l ltt1 gnd it1 vddd sg13_lv_pmos w=0.6u l=0.18u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMt1e gst1 lbt1 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt1f gst1 gdt1 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt1g gst1 gdt1 xst1 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt1h xst1 lbt1 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt1m gdt1 ltt1 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt1n gdt1 gst1 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt1o gdt1 gst1 xdt1 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt1p xdt1 ltt1 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt2s nst2 iref gnd gnd sg13_lv_nmos w=0.5u l=8u m=256 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt2c nkt2 vbc nst2 gnd sg13_lv_nmos w=0.5u l=0.5u m=64 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt2a sum gst2 nkt2 gnd sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMt2d dump gdt2 nkt2 gnd sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMt2i lbt2 it2 gnd gnd sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMt2j lbt2 it2 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMt2k ltt2 vddd it2 gnd sg13_lv_nmos w=0.3u l=0.18u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMt2l ltt2 gnd it2 vddd sg13_lv_pmos w=0.6u l=0.18u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMt2e gst2 lbt2 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt2f gst2 gdt2 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt2g gst2 gdt2 xst2 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt2h xst2 lbt2 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt2m gdt2 ltt2 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt2n gdt2 gst2 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt2o gdt2 gst2 xdt2 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt2p xdt2 ltt2 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt3s nst3 iref gnd gnd sg13_lv_nmos w=0.5u l=8u m=256 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt3c nkt3 vbc nst3 gnd sg13_lv_nmos w=0.5u l=0.5u m=64 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt3a sum gst3 nkt3 gnd sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMt3d dump gdt3 nkt3 gnd sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMt3i lbt3 it3 gnd gnd sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMt3j lbt3 it3 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMt3k ltt3 vddd it3 gnd sg13_lv_nmos w=0.3u l=0.18u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMt3l ltt3 gnd it3 vddd sg13_lv_pmos w=0.6u l=0.18u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMt3e gst3 lbt3 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt3f gst3 gdt3 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt3g gst3 gdt3 xst3 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt3h xst3 lbt3 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt3m gdt3 ltt3 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt3n gdt3 gst3 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt3o gdt3 gst3 xdt3 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt3p xdt3 ltt3 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt4s nst4 iref gnd gnd sg13_lv_nmos w=0.5u l=8u m=256 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt4c nkt4 vbc nst4 gnd sg13_lv_nmos w=0.5u l=0.5u m=64 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt4a sum gst4 nkt4 gnd sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMt4d dump gdt4 nkt4 gnd sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMt4i lbt4 it4 gnd gnd sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMt4j lbt4 it4 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMt4k ltt4 vddd it4 gnd sg13_lv_nmos w=0.3u l=0.18u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMt4l ltt4 gnd it4 vddd sg13_lv_pmos w=0.6u l=0.18u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMt4e gst4 lbt4 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt4f gst4 gdt4 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt4g gst4 gdt4 xst4 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt4h xst4 lbt4 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt4m gdt4 ltt4 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt4n gdt4 gst4 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt4o gdt4 gst4 xdt4 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt4p xdt4 ltt4 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt5s nst5 iref gnd gnd sg13_lv_nmos w=0.5u l=8u m=256 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt5c nkt5 vbc nst5 gnd sg13_lv_nmos w=0.5u l=0.5u m=64 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt5a sum gst5 nkt5 gnd sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMt5d dump gdt5 nkt5 gnd sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMt5i lbt5 it5 gnd gnd sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMt5j lbt5 it5 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMt5k ltt5 vddd it5 gnd sg13_lv_nmos w=0.3u l=0.18u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMt5l ltt5 gnd it5 vddd sg13_lv_pmos w=0.6u l=0.18u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMt5e gst5 lbt5 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt5f gst5 gdt5 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt5g gst5 gdt5 xst5 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt5h xst5 lbt5 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt5m gdt5 ltt5 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt5n gdt5 gst5 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt5o gdt5 gst5 xdt5 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt5p xdt5 ltt5 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt6s nst6 iref gnd gnd sg13_lv_nmos w=0.5u l=8u m=256 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt6c nkt6 vbc nst6 gnd sg13_lv_nmos w=0.5u l=0.5u m=64 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt6a sum gst6 nkt6 gnd sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMt6d dump gdt6 nkt6 gnd sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMt6i lbt6 it6 gnd gnd sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMt6j lbt6 it6 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMt6k ltt6 vddd it6 gnd sg13_lv_nmos w=0.3u l=0.18u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMt6l ltt6 gnd it6 vddd sg13_lv_pmos w=0.6u l=0.18u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMt6e gst6 lbt6 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt6f gst6 gdt6 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt6g gst6 gdt6 xst6 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt6h xst6 lbt6 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt6m gdt6 ltt6 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt6n gdt6 gst6 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt6o gdt6 gst6 xdt6 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt6p xdt6 ltt6 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* binary cells, 128 units down to one
XMb7s nsb7 iref gnd gnd sg13_lv_nmos w=0.5u l=8u m=128 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit sinks as XMr
XMb7c nkb7 vbc nsb7 gnd sg13_lv_nmos w=0.5u l=0.5u m=32 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; one unit cascode per 4 units keeps nk small, so it recovers in 0.2 ns
XMb7a sum gsb7 nkb7 gnd sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1.5 uA/um, narrow so that little gate charge reaches sum on a carry
XMb7d dump gdb7 nkb7 gnd sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches the sum side
XMb7i lbb7 ib7 gnd gnd sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u ; line inverter
XMb7j lbb7 ib7 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMb7k ltb7 vddd ib7 gnd sg13_lv_nmos w=0.3u l=0.18u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; pass gate, long to match the inverter
XMb7l ltb7 gnd ib7 vddd sg13_lv_pmos w=0.6u l=0.18u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMb7e gsb7 lbb7 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; sum-side nand
XMb7f gsb7 gdb7 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMb7g gsb7 gdb7 xsb7 gnd sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; gs falls only once gd is up
XMb7h xsb7 lbb7 gnd gnd sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMb7m gdb7 ltb7 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; dump-side nand, a copy
XMb7n gdb7 gsb7 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMb7o gdb7 gsb7 xdb7 gnd sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMb7p xdb7 ltb7 gnd gnd sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMb6s nsb6 iref gnd gnd sg13_lv_nmos w=0.5u l=8u m=64 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb6c nkb6 vbc nsb6 gnd sg13_lv_nmos w=0.5u l=0.5u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb6a sum gsb6 nkb6 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMb6d dump gdb6 nkb6 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMb6i lbb6 ib6 gnd gnd sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMb6j lbb6 ib6 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMb6k ltb6 vddd ib6 gnd sg13_lv_nmos w=0.3u l=0.18u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb6l ltb6 gnd ib6 vddd sg13_lv_pmos w=0.6u l=0.18u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMb6e gsb6 lbb6 vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb6f gsb6 gdb6 vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb6g gsb6 gdb6 xsb6 gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb6h xsb6 lbb6 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb6m gdb6 ltb6 vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb6n gdb6 gsb6 vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb6o gdb6 gsb6 xdb6 gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb6p xdb6 ltb6 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb5s nsb5 iref gnd gnd sg13_lv_nmos w=0.5u l=8u m=32 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb5c nkb5 vbc nsb5 gnd sg13_lv_nmos w=0.5u l=0.5u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb5a sum gsb5 nkb5 gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb5d dump gdb5 nkb5 gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb5i lbb5 ib5 gnd gnd sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMb5j lbb5 ib5 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMb5k ltb5 vddd ib5 gnd sg13_lv_nmos w=0.3u l=0.18u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb5l ltb5 gnd ib5 vddd sg13_lv_pmos w=0.6u l=0.18u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMb5e gsb5 lbb5 vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb5f gsb5 gdb5 vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb5g gsb5 gdb5 xsb5 gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb5h xsb5 lbb5 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb5m gdb5 ltb5 vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb5n gdb5 gsb5 vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb5o gdb5 gsb5 xdb5 gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb5p xdb5 ltb5 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb4s nsb4 iref gnd gnd sg13_lv_nmos w=0.5u l=8u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb4c nkb4 vbc nsb4 gnd sg13_lv_nmos w=0.5u l=0.5u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb4a sum gsb4 nkb4 gnd sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb4d dump gdb4 nkb4 gnd sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb4i lbb4 ib4 gnd gnd sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMb4j lbb4 ib4 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMb4k ltb4 vddd ib4 gnd sg13_lv_nmos w=0.3u l=0.18u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb4l ltb4 gnd ib4 vddd sg13_lv_pmos w=0.6u l=0.18u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMb4e gsb4 lbb4 vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb4f gsb4 gdb4 vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb4g gsb4 gdb4 xsb4 gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb4h xsb4 lbb4 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb4m gdb4 ltb4 vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb4n gdb4 gsb4 vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb4o gdb4 gsb4 xdb4 gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb4p xdb4 ltb4 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb3s nsb3 iref gnd gnd sg13_lv_nmos w=0.5u l=8u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb3c nkb3 vbc nsb3 gnd sg13_lv_nmos w=0.5u l=0.5u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb3a sum gsb3 nkb3 gnd sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb3d dump gdb3 nkb3 gnd sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb3i lbb3 ib3 gnd gnd sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMb3j lbb3 ib3 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMb3k ltb3 vddd ib3 gnd sg13_lv_nmos w=0.3u l=0.18u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb3l ltb3 gnd ib3 vddd sg13_lv_pmos w=0.6u l=0.18u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMb3e gsb3 lbb3 vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb3f gsb3 gdb3 vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb3g gsb3 gdb3 xsb3 gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb3h xsb3 lbb3 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb3m gdb3 ltb3 vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb3n gdb3 gsb3 vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb3o gdb3 gsb3 xdb3 gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb3p xdb3 ltb3 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb2s nsb2 iref gnd gnd sg13_lv_nmos w=0.5u l=8u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb2c nkb2 vbc nsb2 gnd sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb2a sum gsb2 nkb2 gnd sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb2d dump gdb2 nkb2 gnd sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb2i lbb2 ib2 gnd gnd sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMb2j lbb2 ib2 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMb2k ltb2 vddd ib2 gnd sg13_lv_nmos w=0.3u l=0.18u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb2l ltb2 gnd ib2 vddd sg13_lv_pmos w=0.6u l=0.18u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMb2e gsb2 lbb2 vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb2f gsb2 gdb2 vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb2g gsb2 gdb2 xsb2 gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb2h xsb2 lbb2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb2m gdb2 ltb2 vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb2n gdb2 gsb2 vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb2o gdb2 gsb2 xdb2 gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb2p xdb2 ltb2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb1s nsb1 iref gnd gnd sg13_lv_nmos w=0.5u l=8u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb1c nkb1 vbc nsb1 gnd sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb1a sum gsb1 nkb1 gnd sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb1d dump gdb1 nkb1 gnd sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb1i lbb1 ib1 gnd gnd sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMb1j lbb1 ib1 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMb1k ltb1 vddd ib1 gnd sg13_lv_nmos w=0.3u l=0.18u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb1l ltb1 gnd ib1 vddd sg13_lv_pmos w=0.6u l=0.18u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMb1e gsb1 lbb1 vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb1f gsb1 gdb1 vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb1g gsb1 gdb1 xsb1 gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb1h xsb1 lbb1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb1m gdb1 ltb1 vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb1n gdb1 gsb1 vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb1o gdb1 gsb1 xdb1 gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb1p xdb1 ltb1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb0s nsb0 iref gnd gnd sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb0c nkb0 vbc nsb0 gnd sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb0a sum gsb0 nkb0 gnd sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb0d dump gdb0 nkb0 gnd sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb0i lbb0 ib0 gnd gnd sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMb0j lbb0 ib0 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMb0k ltb0 vddd ib0 gnd sg13_lv_nmos w=0.3u l=0.18u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb0l ltb0 gnd ib0 vddd sg13_lv_pmos w=0.6u l=0.18u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMb0e gsb0 lbb0 vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb0f gsb0 gdb0 vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb0g gsb0 gdb0 xsb0 gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb0h xsb0 lbb0 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb0m gdb0 ltb0 vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb0n gdb0 gsb0 vddd vddd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb0o gdb0 gsb0 xdb0 gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb0p xdb0 ltb0 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire loads
Cw_sum sum gnd 30f ; wire load estimate
Cw_dump dump gnd 30f ; wire load estimate
Cw_iref iref gnd 20f ; wire load estimate
Cw_vbc vbc gnd 20f ; wire load estimate

* operating point guess
.nodeset v(iref)=0.24 v(vbc)=0.55 v(nb1)=1.56 v(nb2)=0.24 v(dump)=1.33 v(fo)=1.5
.ends integral_dac
