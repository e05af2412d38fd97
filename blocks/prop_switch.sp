* zero-mean proportional current switch
.subckt prop_switch vdda gnd iref sum bb_p bb_n pg0 pg1 pg2 pg3 pg4 pg5 pg6 pg7

* references
XMr iref iref gnd gnd sg13_lv_nmos w=0.5u l=8u m=370 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half unit of 27 nA, long for matching

* level shift of bb_p and bb_n
* The followers run at 30 uA because their falling edge is slew limited into the pair gates. Their bias
* is reflected twice from a 2 uA copy, since its accuracy does not matter.
XMq1 nq1 iref gnd gnd sg13_lv_nmos w=0.5u l=8u m=74 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 2 uA copy
XMq2 nq1 nq1 vdda vdda sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror diode
XMq3 nq2 nq1 vdda vdda sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 uA
XMq4 nq2 nq2 gnd gnd sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; bias unit
XMlp vdda bb_p lsp gnd sg13_hv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.7u pd=20.7u ; wide, so the shift stays near 1.1 V at 30 uA
XMln vdda bb_n lsn gnd sg13_hv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.7u pd=20.7u ; matches XMlp
XMlpb lsp nq2 gnd gnd sg13_lv_nmos w=2u l=2u m=15 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 30 uA
XMlnb lsn nq2 gnd gnd sg13_lv_nmos w=2u l=2u m=15 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches XMlpb

* steering pair, up sinks from sum
XMpu sum lsp ntail gnd sg13_hv_nmos w=2u l=0.45u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; two units, narrow to keep the gate charge small; the tail still sits near 0.52 V at full scale
XMpd ndump lsn ntail gnd sg13_hv_nmos w=2u l=0.45u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches XMpu

* dump load and gate feedthrough
* The dump side drops to about the level of sum, so DIBL gives the same tail voltage in both
* states. A tail that moves between states takes its charge out of the step at the few hundred nA
* of the tracking gear, over several ns.
XMdd vdda vdda ndump gnd sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; about 0.9 V VGS with body effect at tracking pgain
* XMpx cancels the charge that the XMpu gate edge pushes into sum through its overlap capacitance.
* Without it the feedthrough is about a third of the step's charge at tracking pgain.
XMpx sum lsn sum gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; half of XMpu, both overlaps on sum; never inverted since lsn stays below sum

* steered sinks, pgain x 54 nA
* The shared cascode holds the sink drains still when bb flips, so the steered current is the same in both states.
XMsk ntail vbs nsk gnd sg13_hv_nmos w=4u l=0.45u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; two unit cascodes
XMs0 nsk iref nss0 gnd sg13_lv_nmos w=0.5u l=8u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs0w nss0 pg0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs1 nsk iref nss1 gnd sg13_lv_nmos w=0.5u l=8u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs1w nss1 pg1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs2 nsk iref nss2 gnd sg13_lv_nmos w=0.5u l=8u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs2w nss2 pg2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs3 nsk iref nss3 gnd sg13_lv_nmos w=0.5u l=8u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs3w nss3 pg3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs4 nsk iref nss4 gnd sg13_lv_nmos w=0.5u l=8u m=32 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs4w nss4 pg4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u m=32 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs5 nsk iref nss5 gnd sg13_lv_nmos w=0.5u l=8u m=64 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs5w nss5 pg5 gnd gnd sg13_lv_nmos w=0.5u l=0.13u m=64 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs6 nsk iref nss6 gnd sg13_lv_nmos w=0.5u l=8u m=128 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs6w nss6 pg6 gnd gnd sg13_lv_nmos w=0.5u l=0.13u m=128 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs7 nsk iref nss7 gnd sg13_lv_nmos w=0.5u l=8u m=256 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs7w nss7 pg7 gnd gnd sg13_lv_nmos w=0.5u l=0.13u m=256 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMsb nsk iref gnd gnd sg13_lv_nmos w=0.5u l=8u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; always-on pgain LSB keeps the cascode and tail from floating up while the cells are off

* companion replica and sinks, pgain x 27 nA
* Each device is a half copy of the steering side, so both sink arrays see the same voltages. The replica gate
* sits at the cml high level through its own follower, because switching it with bb upsets the companion mirror
* for several nanoseconds.
XMlr vdda vdda lsr gnd sg13_hv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; narrow, so the replica tail sits at ntail
XMlrb lsr nq2 gnd gnd sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 uA
XMcr ncd lsr nht gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one unit of XMpu
XMhk nht vbs nhk gnd sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one unit of XMsk
XMh0 nhk iref nsh0 gnd sg13_lv_nmos w=0.5u l=8u m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMh0w nsh0 pg0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMh1 nhk iref nsh1 gnd sg13_lv_nmos w=0.5u l=8u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMh1w nsh1 pg1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMh2 nhk iref nsh2 gnd sg13_lv_nmos w=0.5u l=8u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMh2w nsh2 pg2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMh3 nhk iref nsh3 gnd sg13_lv_nmos w=0.5u l=8u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMh3w nsh3 pg3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMh4 nhk iref nsh4 gnd sg13_lv_nmos w=0.5u l=8u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMh4w nsh4 pg4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMh5 nhk iref nsh5 gnd sg13_lv_nmos w=0.5u l=8u m=32 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMh5w nsh5 pg5 gnd gnd sg13_lv_nmos w=0.5u l=0.13u m=32 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMh6 nhk iref nsh6 gnd sg13_lv_nmos w=0.5u l=8u m=64 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMh6w nsh6 pg6 gnd gnd sg13_lv_nmos w=0.5u l=0.13u m=64 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMh7 nhk iref nsh7 gnd sg13_lv_nmos w=0.5u l=8u m=128 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMh7w nsh7 pg7 gnd gnd sg13_lv_nmos w=0.5u l=0.13u m=128 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMhb nhk iref gnd gnd sg13_lv_nmos w=0.5u l=8u m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half of XMsb, keeps the mean at zero

* companion mirror into sum
XMm1 nm1 ncd vdda vdda sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.7u pd=16.7u ; long, up to 7 uA with small overdrive
XMm1c ncd vcp nm1 vdda sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u ; cascode equalises VSD of the pair
XMm2 nm2 ncd vdda vdda sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.7u pd=16.7u ; matches XMm1
XMm2c sum vcp nm2 vdda sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u ; matches XMm1c

* standing current in the companion mirror
* 4 uA through the mirror at every pgain, taken back out of sum, so its gate
* settles in a few ns after a gear shift instead of a few hundred
XMkb ncd vbs nkb gnd sg13_hv_nmos w=4u l=0.45u m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; cascode as XMsk
XMkbs nkb iref gnd gnd sg13_lv_nmos w=0.5u l=8u m=148 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 4 uA
XMkr sum vbs nkr gnd sg13_hv_nmos w=4u l=0.45u m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; cascode as XMkb
XMkrs nkr iref gnd gnd sg13_lv_nmos w=0.5u l=8u m=148 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; returns the 4 uA

* cascode biases
XMb1 vcp iref gnd gnd sg13_lv_nmos w=0.5u l=8u m=74 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 2 uA copy
XMb2 vcp vcp vdda vdda sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; about 1.2 V below vdda
XMb3 vbs vcp vdda vdda sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2 uA copy
XMb4 vbs vbs gnd gnd sg13_hv_nmos w=1u l=3u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; about 0.3 V across the sinks at full scale

* wire loads
Cw_sum sum gnd 20f ; wire load estimate
Cw_lsp lsp gnd 5f ; wire load estimate
Cw_lsn lsn gnd 5f ; wire load estimate
Cw_lsr lsr gnd 5f ; wire load estimate
Cw_ndump ndump gnd 5f ; wire load estimate
Cw_iref iref gnd 20f ; wire load estimate

* operating point guess
.nodeset v(iref)=0.28 v(vcp)=1.0 v(vbs)=1.0 v(ncd)=1.34
.ends prop_switch
