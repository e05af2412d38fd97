* bandgap current reference with trimmed temperature coefficient
.subckt bandgap vdda vddd gnd en tc0 tc1 tc2 tc3 tc4 i_cdac i_idac i_prop i_ring i_div i_c2c i_pd i_ob

* enable level shifter
XMenI1 enb en gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter, static load
XMenI2 enb en vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter, static load
XMenN1 enhb en gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; beats the keeper at 1.14 V gate drive
XMenN2 enh enb gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; beats the keeper at 1.14 V gate drive
XMenP1 enhb enh vdda vdda sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak keeper
XMenP2 enh enhb vdda vdda sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak keeper

* core mirror
XM1 n1 vg vdda vdda sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u ; 10 uA at 0.3 V overdrive, long for matching
XM1c na vcas n1 vdda sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.7u pd=20.7u ; wide cascode, small saturation voltage
XM2 n2 vg vdda vdda sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u ; matches XM1
XM2c nb vcas n2 vdda sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.7u pd=20.7u ; matches XM1c

* ctat branch
* Self-heating is switched off on every npn13G2 here. At a few microamps it is below 0.1 K, and the kit's thermal
* node makes the gmin stepping of an operating point end in NaN.
XQ1 na na gnd gnd npn13G2 Nx=1 selft=0 ; unit emitter
XRa na gnd gnd rppd w=0.5u l=198u ; sets VBE/R_A, about 6.7 uA

* ptat branch, area ratio 8
* R_T sits below the emitters, so the trim switches are ground-referenced lv devices driven by tc directly.
XQ2a nb nb nrt gnd npn13G2 Nx=1 selft=0 ; one of eight unit emitters
XQ2b nb nb nrt gnd npn13G2 Nx=1 selft=0 ; one of eight unit emitters
XQ2c nb nb nrt gnd npn13G2 Nx=1 selft=0 ; one of eight unit emitters
XQ2d nb nb nrt gnd npn13G2 Nx=1 selft=0 ; one of eight unit emitters
XQ2e nb nb nrt gnd npn13G2 Nx=1 selft=0 ; one of eight unit emitters
XQ2f nb nb nrt gnd npn13G2 Nx=1 selft=0 ; one of eight unit emitters
XQ2g nb nb nrt gnd npn13G2 Nx=1 selft=0 ; one of eight unit emitters
XQ2h nb nb nrt gnd npn13G2 Nx=1 selft=0 ; one of eight unit emitters
XRb nb gnd gnd rppd w=0.5u l=198u ; equal to XRa

* trimmed R_T
* Every segment is rhigh (-2300 ppm/K), so each code adds current that rises about 5800 ppm/K. The fixed part
* sets TC 0 near -400 ppm/K at tt, and the 31 units take it to about +800 ppm/K with 2.1 uA more current.
* The fixed part is split between rhigh and rppd because a ptat current through rhigh bows upwards over
* temperature and the ring at fixed current bows the other way. All in rhigh, the ring at the fast corner
* ended 1.4% high at both ends of the range; all in rppd, the slow corner would end about 1.3% low.
XRt nrt gnd gnd rhigh w=0.5u l=19.96u ; fixed part in rhigh, 13 units
XRtp nrt gnd gnd rppd w=0.5u l=84u ; fixed part in rppd, 18 units
XRt4 nrt nt4 gnd rhigh w=0.5u l=16.69u ; 16 units
XMs4 nt4 tc4 gnd gnd sg13_lv_nmos w=8u l=0.3u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; on-resistance under 1% of its segment
XRt3 nrt nt3 gnd rhigh w=0.5u l=33.38u ; 8 units
XMs3 nt3 tc3 gnd gnd sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; scaled with its segment
XRt2 nrt nt2 gnd rhigh w=0.5u l=66.75u ; 4 units
XMs2 nt2 tc2 gnd gnd sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; scaled with its segment
XRt1 nrt nt1 gnd rhigh w=0.5u l=133.5u ; 2 units
XMs1 nt1 tc1 gnd gnd sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; scaled with its segment
XRt0 nrt nt0 gnd rhigh w=0.5u l=267u ; 1 unit, 68 nA of ptat current
XMs0 nt0 tc0 gnd gnd sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; scaled with its segment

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

* output gate filter
* The output mirrors hang on vgf, a copy of vg low-passed near 4.5 kHz outside the amplifier's loop. The pole
* is kept that low because above it the resistor's own noise on the outputs falls only as 1/(C sqrt(R)).
* vgf sits behind 2 MOhm, so a deck-wide rshunt of 1e9 raises every output by 45% at DC (1e12 by 0.04%).
XRf vg vgf gnd rhigh w=0.5u l=735u ; 2 MOhm, 0.75 pA/rtHz on a unit output at 100 kHz
XMcf vdda vc vdda vdda sg13_hv_pmos w=50u l=10u ng=5 m=8 as=17p ad=17p ps=104u pd=104u ; 16 pF held to vdda, inverted at every corner
XMsc vgf jg vc vc sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.7u pd=20.7u ; in series with the capacitor, 0.4 pA/rtHz on a unit output

* start-up sequence
* While the timer runs, the output gates follow vg through XMbp and a copy of the second stage precharges vc,
* so the outputs come up with the core and the capacitor loads neither. The timer then joins vc to vgf on a
* slow ramp of jg, disconnects the copy and opens XMbp on a slower ramp. Every edge that reaches vgf is slow,
* because charge left on vgf decays only with the filter's 36 us.

* precharge
* The copy runs on after the join, since switching its current would kick amp.
XMrd nrd nrd vdda vdda sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u ; copy of XMd, so vc settles at vg
XMrn nrd amp gnd gnd sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; copy of XMdrv
XMsr vc jgb nrd vdda sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; off with almost no voltage across, so no leakage into vc

* timer
XMt dly vg vdda vdda sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; about 0.5 uA, so the delay starts with the core
XCd dly gnd cap_cmim w=19u l=19u ; hold falls near 1.4 us at tt
XMdd dly enhb gnd gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; rearms the timer when disabled
XMh1n hold dly gnd gnd sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long, small crowbar on a slow input
XMh1p hold dly vdda vdda sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long, small crowbar on a slow input
XMh2n bypass hold gnd gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum
XMh2p bypass hold vdda vdda sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum
XMju jg bypass vdda vdda sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; keeps XMsc open through the supply ramp
XMjd jg nbc njs gnd sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.6 uA copy of the cascode bias current
XMjs njs bypass gnd gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum
XCj vdda jg cap_cmim w=28u l=28u ; 1.2 pF, jg falls 0.5 V/us; to vdda so that jg rises with the supply
XMkn jgb jg gnd gnd sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; strong, jgb rises only once XMsc is on
XMkp jgb jg vdda vdda sg13_hv_pmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, small crowbar on a slow input
XCk jgb gnd cap_cmim w=12u l=12u ; slow rise, so XMsr leaves its charge gently
XRs jgb sgate gnd rhigh w=0.5u l=1838u ; 5 MOhm
XMcs gnd sgate gnd gnd sg13_hv_nmos w=60u l=10u ng=6 as=20.4p ad=20.4p ps=126.8u pd=126.8u ; 2.8 pF, XMbp opens about 5 us after jgb
XMsd sgate enhb gnd gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; closes the bypass at once when disabled

* bypass
XMbp vgf sgate vg vg sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 7 kOhm, little charge left at release

* outputs
XMo1 no1 vgf vdda vdda sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u ; unit mirror
XMo1c i_cdac vcas no1 vdda sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.7u pd=20.7u ; unit cascode
XMo2 no2 vgf vdda vdda sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u ; unit mirror
XMo2c i_idac vcas no2 vdda sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.7u pd=20.7u ; unit cascode
XMo3 no3 vgf vdda vdda sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u ; unit mirror
XMo3c i_prop vcas no3 vdda sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.7u pd=20.7u ; unit cascode
XMo4 no4 vgf vdda vdda sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u ; unit mirror
XMo4c i_ring vcas no4 vdda sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.7u pd=20.7u ; unit cascode
XMo5 no5 vgf vdda vdda sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u ; unit mirror
XMo5c i_div vcas no5 vdda sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.7u pd=20.7u ; unit cascode
XMo6 no6 vgf vdda vdda sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u ; unit mirror
XMo6c i_c2c vcas no6 vdda sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.7u pd=20.7u ; unit cascode
XMo7 no7 vgf vdda vdda sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u ; unit mirror
XMo7c i_pd vcas no7 vdda sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.7u pd=20.7u ; unit cascode
XMo8 no8 vgf vdda vdda sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u ; unit mirror
XMo8c i_ob vcas no8 vdda sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.7u pd=20.7u ; unit cascode

* wire loads
Cw_vg vg gnd 30f ; wire load estimate
Cw_vgf vgf gnd 30f ; wire load estimate
Cw_vcas vcas gnd 30f ; wire load estimate
Cw_na na gnd 5f ; wire load estimate
Cw_nb nb gnd 5f ; wire load estimate
Cw_nrt nrt gnd 10f ; wire load estimate, the whole array

* operating point guess
* The guess is the tt solution at 27 C, with na and nb at the top of their range over the corners. Started lower,
* newton falls towards the state with both transistors off, which the start-up circuit then fights without
* converging. Away from 27 C newton can still fail from here, so benches start from chetrim/startup.py.
.nodeset v(na)=0.75 v(nb)=0.75 v(nrt)=0.055 v(vg)=1.59 v(amp)=0.92 v(vcas)=1.26 v(n1)=2.17 v(n2)=2.17
+ v(ntail)=1.63 v(nld)=0.92 v(nbc)=1.06 v(x)=2.49 v(nsc)=1.0 v(nsq)=0.34 v(enb)=0 v(enh)=2.5 v(enhb)=0
+ v(vgf)=1.59 v(vc)=1.59 v(nrd)=1.59 v(njs)=0 v(dly)=2.5 v(hold)=0 v(bypass)=2.5 v(jg)=0 v(jgb)=2.5 v(sgate)=2.5
.ends bandgap
