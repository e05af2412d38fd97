* bandgap current reference with trimmed temperature coefficient
.subckt bandgap vdda vddd gnd en tc0 tc1 tc2 tc3 tc4 i_cdac i_idac i_prop i_ring i_div i_c2c i_pd i_ob

* enable level shifter
XMenI1 enb en gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter, static load
XMenI2 enb en vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter, static load
XMenN1 enhb en gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; beats the keeper at 1.14 V gate drive
XMenN2 enh enb gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; beats the keeper at 1.14 V gate drive
XMenP1 enhb enh vdda vdda sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak keeper
XMenP2 enh enhb vdda vdda sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak keeper

* trim level shifters
XMt0I1 tcb0 tc0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter, static load
XMt0I2 tcb0 tc0 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter, static load
XMt0N1 tchb0 tc0 gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; beats the keeper at 1.14 V gate drive
XMt0N2 tch0 tcb0 gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; beats the keeper at 1.14 V gate drive
XMt0P1 tchb0 tch0 vdda vdda sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak keeper
XMt0P2 tch0 tchb0 vdda vdda sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak keeper

XMt1I1 tcb1 tc1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter, static load
XMt1I2 tcb1 tc1 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter, static load
XMt1N1 tchb1 tc1 gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; beats the keeper at 1.14 V gate drive
XMt1N2 tch1 tcb1 gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; beats the keeper at 1.14 V gate drive
XMt1P1 tchb1 tch1 vdda vdda sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak keeper
XMt1P2 tch1 tchb1 vdda vdda sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak keeper

XMt2I1 tcb2 tc2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter, static load
XMt2I2 tcb2 tc2 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter, static load
XMt2N1 tchb2 tc2 gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; beats the keeper at 1.14 V gate drive
XMt2N2 tch2 tcb2 gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; beats the keeper at 1.14 V gate drive
XMt2P1 tchb2 tch2 vdda vdda sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak keeper
XMt2P2 tch2 tchb2 vdda vdda sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak keeper

XMt3I1 tcb3 tc3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter, static load
XMt3I2 tcb3 tc3 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter, static load
XMt3N1 tchb3 tc3 gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; beats the keeper at 1.14 V gate drive
XMt3N2 tch3 tcb3 gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; beats the keeper at 1.14 V gate drive
XMt3P1 tchb3 tch3 vdda vdda sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak keeper
XMt3P2 tch3 tchb3 vdda vdda sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak keeper

XMt4I1 tcb4 tc4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter, static load
XMt4I2 tcb4 tc4 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter, static load
XMt4N1 tchb4 tc4 gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; beats the keeper at 1.14 V gate drive
XMt4N2 tch4 tcb4 gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; beats the keeper at 1.14 V gate drive
XMt4P1 tchb4 tch4 vdda vdda sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak keeper
XMt4P2 tch4 tchb4 vdda vdda sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak keeper

* core mirror
XM1 n1 vg vdda vdda sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u ; 10 uA at 0.3 V overdrive, long for matching
XM1c na vcas n1 vdda sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.7u pd=20.7u ; wide cascode, small saturation voltage
XM2 n2 vg vdda vdda sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u ; matches XM1
XM2c nb vcas n2 vdda sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.7u pd=20.7u ; matches XM1c

* ctat branch
* Self-heating is switched off on every npn13G2 here. At a few microamps it is below 0.1 K, and the kit's thermal
* node makes the gmin stepping of an operating point end in NaN.
XQ1 na na gnd gnd npn13G2 Nx=1 selft=0 ; unit emitter
XRa na gnd gnd rppd w=0.5u l=153u ; sets VBE/R_A, about 8.5 uA

* ptat branch, area ratio 8
XQ2a nq2 nq2 gnd gnd npn13G2 Nx=1 selft=0 ; one of eight unit emitters
XQ2b nq2 nq2 gnd gnd npn13G2 Nx=1 selft=0 ; one of eight unit emitters
XQ2c nq2 nq2 gnd gnd npn13G2 Nx=1 selft=0 ; one of eight unit emitters
XQ2d nq2 nq2 gnd gnd npn13G2 Nx=1 selft=0 ; one of eight unit emitters
XQ2e nq2 nq2 gnd gnd npn13G2 Nx=1 selft=0 ; one of eight unit emitters
XQ2f nq2 nq2 gnd gnd npn13G2 Nx=1 selft=0 ; one of eight unit emitters
XQ2g nq2 nq2 gnd gnd npn13G2 Nx=1 selft=0 ; one of eight unit emitters
XQ2h nq2 nq2 gnd gnd npn13G2 Nx=1 selft=0 ; one of eight unit emitters
XRb nb gnd gnd rppd w=0.5u l=153u ; equal to XRa

* trimmed R_T
XRt nb nq2 gnd rppd w=0.5u l=210u ; fixed part, 0.5 uA of ptat current at code 0
XRt4 nb nt4 gnd rhigh w=0.5u l=19.6u ; 16 units
XMs4 nt4 tch4 nq2 gnd sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.7u pd=12.7u ; on-resistance under 1% of its segment
XRt3 nb nt3 gnd rhigh w=0.5u l=39.2u ; 8 units
XMs3 nt3 tch3 nq2 gnd sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; scaled with its segment
XRt2 nb nt2 gnd rhigh w=0.5u l=78.3u ; 4 units
XMs2 nt2 tch2 nq2 gnd sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; scaled with its segment
XRt1 nb nt1 gnd rhigh w=0.5u l=156.6u ; 2 units
XMs1 nt1 tch1 nq2 gnd sg13_hv_nmos w=0.8u l=0.45u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; scaled with its segment
XRt0 nb nt0 gnd rhigh w=0.5u l=313u ; 1 unit
XMs0 nt0 tch0 nq2 gnd sg13_hv_nmos w=0.4u l=0.45u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; scaled with its segment

* error amplifier
XMtail ntail vg vdda vdda sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u ; half the unit, 5 uA tail
XMin1 nld na ntail ntail sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; long pair for low offset
XMin2 amp nb ntail ntail sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; long pair for low offset
XMl1 nld nld gnd gnd sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long load for low offset
XMl2 amp nld gnd gnd sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long load for low offset
XCc amp gnd cap_cmim w=30u l=30u ; dominant pole
XMdrv vg amp gnd gnd sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; load current density, so no systematic offset
XMd vg vg vdda vdda sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u ; full unit keeps the gate pole high
XCvg vdda vg cap_cmim w=10u l=10u ; holds vg to vdda on supply steps

* cascode bias
XMb1 nbc vg vdda vdda sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u ; 5 uA copy
XMb2 nbc nbc gnd gnd sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long mirror
XMb3 vcas nbc gnd gnd sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long mirror
XMb4 vcas vcas vdda vdda sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; about 1.3 V below vdda

* start-up
XQs1 nsq na gnd gnd npn13G2 Nx=1 selft=0 ; copies the ptat current of XQ1
XQs2 nsq na gnd gnd npn13G2 Nx=1 selft=0 ; copies the ptat current of XQ1
XMsc nsc vddd nsq gnd sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; gate at vddd keeps VCE near 0.5 V
XMsd nsc nsc vdda vdda sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sense diode
XMsm x nsc vdda vdda sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the sensed current
XMsl x en gnd gnd sg13_hv_nmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak pull-down, about 0.2 uA
XMsk amp x vdda vdda sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; kick into the amplifier output
XMsx x enh vdda vdda sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; no kick when disabled

* power-down
XMpg vg enh vdda vdda sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; mirrors off
XMpa amp enhb gnd gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; second stage off

* outputs
XMo1 no1 vg vdda vdda sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u ; unit mirror
XMo1c i_cdac vcas no1 vdda sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.7u pd=20.7u ; unit cascode
XMo2 no2 vg vdda vdda sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u ; unit mirror
XMo2c i_idac vcas no2 vdda sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.7u pd=20.7u ; unit cascode
XMo3 no3 vg vdda vdda sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u ; unit mirror
XMo3c i_prop vcas no3 vdda sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.7u pd=20.7u ; unit cascode
XMo4 no4 vg vdda vdda sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u ; unit mirror
XMo4c i_ring vcas no4 vdda sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.7u pd=20.7u ; unit cascode
XMo5 no5 vg vdda vdda sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u ; unit mirror
XMo5c i_div vcas no5 vdda sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.7u pd=20.7u ; unit cascode
XMo6 no6 vg vdda vdda sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u ; unit mirror
XMo6c i_c2c vcas no6 vdda sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.7u pd=20.7u ; unit cascode
XMo7 no7 vg vdda vdda sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u ; unit mirror
XMo7c i_pd vcas no7 vdda sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.7u pd=20.7u ; unit cascode
XMo8 no8 vg vdda vdda sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u ; unit mirror
XMo8c i_ob vcas no8 vdda sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.7u pd=20.7u ; unit cascode

* wire loads
Cw_vg vg gnd 30f ; wire load estimate
Cw_vcas vcas gnd 30f ; wire load estimate
Cw_na na gnd 5f ; wire load estimate
Cw_nb nb gnd 5f ; wire load estimate

* operating point guess
* The guess sits at the top of the range of na over the corners. Started lower, newton falls towards the state
* with both transistors off, which the start-up circuit then fights without converging.
.nodeset v(na)=0.75 v(nb)=0.75 v(nq2)=0.7 v(vg)=1.5 v(amp)=0.95 v(vcas)=1.25 v(x)=2.4 v(n1)=2.15 v(n2)=2.15
+ v(ntail)=1.7 v(nld)=0.9 v(nbc)=1.0 v(nsc)=1.4 v(nsq)=0.4
.ends bandgap
