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
XMq5 vsr nq1 vdda vdda sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 uA
XMq6 vsr vsr gnd gnd sg13_lv_nmos w=0.5u l=0.13u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; gear switch at 19 times a cell's density, about 0.1 V above its VGS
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

* gear cells, pgain x 54 nA
* Each cell's sink stays on and its pair steers it to the cascode or to the dump cascode, so the channel
* charge of the sinks on iref never changes with pgain. Switched at their sources, the sinks drew that
* charge from iref on every gear shift, and the whole array took some 100 ns to recover.
* The dump side's gate sits at vsr, about 0.1 V above the off cell's VGS, so an off cell's source stays near
* 0.15 V with its sink saturated and an on cell's dump side is some 4 nVt below conduction.
XMsk ntail vbs nsk gnd sg13_hv_nmos w=4u l=0.45u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; two unit cascodes
XMdk vdda vbs ndk gnd sg13_hv_nmos w=4u l=0.45u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; dump cascode, as XMsk
XMs0 nss0 iref gnd gnd sg13_lv_nmos w=0.5u l=8u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit sinks as XMr
XMs0a nsk pg0 nss0 gnd sg13_lv_nmos w=0.5u l=0.13u m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; one switch a 54 nA, so every cell's source sits at one level
XMs0d ndk vsr nss0 gnd sg13_lv_nmos w=0.5u l=0.13u m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches the sum side
XMs1 nss1 iref gnd gnd sg13_lv_nmos w=0.5u l=8u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs1a nsk pg1 nss1 gnd sg13_lv_nmos w=0.5u l=0.13u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs1d ndk vsr nss1 gnd sg13_lv_nmos w=0.5u l=0.13u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs2 nss2 iref gnd gnd sg13_lv_nmos w=0.5u l=8u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs2a nsk pg2 nss2 gnd sg13_lv_nmos w=0.5u l=0.13u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs2d ndk vsr nss2 gnd sg13_lv_nmos w=0.5u l=0.13u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs3 nss3 iref gnd gnd sg13_lv_nmos w=0.5u l=8u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs3a nsk pg3 nss3 gnd sg13_lv_nmos w=0.5u l=0.13u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs3d ndk vsr nss3 gnd sg13_lv_nmos w=0.5u l=0.13u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs4 nss4 iref gnd gnd sg13_lv_nmos w=0.5u l=8u m=32 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs4a nsk pg4 nss4 gnd sg13_lv_nmos w=0.5u l=0.13u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs4d ndk vsr nss4 gnd sg13_lv_nmos w=0.5u l=0.13u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs5 nss5 iref gnd gnd sg13_lv_nmos w=0.5u l=8u m=64 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs5a nsk pg5 nss5 gnd sg13_lv_nmos w=0.5u l=0.13u m=32 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs5d ndk vsr nss5 gnd sg13_lv_nmos w=0.5u l=0.13u m=32 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs6 nss6 iref gnd gnd sg13_lv_nmos w=0.5u l=8u m=128 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs6a nsk pg6 nss6 gnd sg13_lv_nmos w=0.5u l=0.13u m=64 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs6d ndk vsr nss6 gnd sg13_lv_nmos w=0.5u l=0.13u m=64 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs7 nss7 iref gnd gnd sg13_lv_nmos w=0.5u l=8u m=256 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs7a nsk pg7 nss7 gnd sg13_lv_nmos w=0.5u l=0.13u m=128 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs7d ndk vsr nss7 gnd sg13_lv_nmos w=0.5u l=0.13u m=128 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMsb nsk iref gnd gnd sg13_lv_nmos w=0.5u l=8u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; always-on pgain LSB keeps the cascode and tail from floating up while the cells are off

* companion replica and sinks, pgain x 27 nA
* Each device is a half copy of the steering side, so both sink arrays see the same voltages. The replica gate
* sits at the cml high level through its own follower, because switching it with bb upsets the companion mirror
* for several nanoseconds.
XMlr vdda vdda lsr gnd sg13_hv_nmos w=0.45u l=0.5u as=0.153p ad=0.153p ps=1.9u pd=1.9u ; at 0.3 um the replica tail sat 15 mV under ntail at slow (static mean 57 nA at pgain 255); at 0.6 um the switching mean fell to -39 nA
XMlrb lsr nq2 gnd gnd sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 uA
XMcr ncd lsr nht gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one unit of XMpu
XMhk nht vbs nhk gnd sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one unit of XMsk
XMh0 nsh0 iref gnd gnd sg13_lv_nmos w=0.5u l=8u m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMh0a nhk pg0 nsh0 gnd sg13_lv_nmos w=0.5u l=0.13u m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; a whole switch for the 27 nA cell keeps it off at vsr too
XMh0d ndk vsr nsh0 gnd sg13_lv_nmos w=0.5u l=0.13u m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMh1 nsh1 iref gnd gnd sg13_lv_nmos w=0.5u l=8u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMh1a nhk pg1 nsh1 gnd sg13_lv_nmos w=0.5u l=0.13u m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMh1d ndk vsr nsh1 gnd sg13_lv_nmos w=0.5u l=0.13u m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMh2 nsh2 iref gnd gnd sg13_lv_nmos w=0.5u l=8u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMh2a nhk pg2 nsh2 gnd sg13_lv_nmos w=0.5u l=0.13u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMh2d ndk vsr nsh2 gnd sg13_lv_nmos w=0.5u l=0.13u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMh3 nsh3 iref gnd gnd sg13_lv_nmos w=0.5u l=8u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMh3a nhk pg3 nsh3 gnd sg13_lv_nmos w=0.5u l=0.13u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMh3d ndk vsr nsh3 gnd sg13_lv_nmos w=0.5u l=0.13u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMh4 nsh4 iref gnd gnd sg13_lv_nmos w=0.5u l=8u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMh4a nhk pg4 nsh4 gnd sg13_lv_nmos w=0.5u l=0.13u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMh4d ndk vsr nsh4 gnd sg13_lv_nmos w=0.5u l=0.13u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMh5 nsh5 iref gnd gnd sg13_lv_nmos w=0.5u l=8u m=32 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMh5a nhk pg5 nsh5 gnd sg13_lv_nmos w=0.5u l=0.13u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMh5d ndk vsr nsh5 gnd sg13_lv_nmos w=0.5u l=0.13u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMh6 nsh6 iref gnd gnd sg13_lv_nmos w=0.5u l=8u m=64 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMh6a nhk pg6 nsh6 gnd sg13_lv_nmos w=0.5u l=0.13u m=32 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMh6d ndk vsr nsh6 gnd sg13_lv_nmos w=0.5u l=0.13u m=32 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMh7 nsh7 iref gnd gnd sg13_lv_nmos w=0.5u l=8u m=128 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMh7a nhk pg7 nsh7 gnd sg13_lv_nmos w=0.5u l=0.13u m=64 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMh7d ndk vsr nsh7 gnd sg13_lv_nmos w=0.5u l=0.13u m=64 as=0.17p ad=0.17p ps=1.68u pd=1.68u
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
XMkrt nkr iref gnd gnd sg13_lv_nmos w=0.5u l=16u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; about half a unit for the mirror's systematic gain: with none the switching mean was 19 to 27 nA low, with a whole unit the static mean 37 nA high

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
Cw_vsr vsr gnd 10f ; wire load estimate
Cw_ndk ndk gnd 10f ; wire load estimate

* operating point guess
.nodeset v(iref)=0.28 v(vcp)=1.0 v(vbs)=1.0 v(ncd)=1.34
.ends prop_switch
