* bang-bang phase detector, a CML master-slave flip-flop clocked by ref that samples fb
.subckt bbpd vdda vddd gnd iref ref fb bb_p bb_n bb

* bias
XMB0 iref iref gnd gnd sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 10 uA unit, every tail is made of these fingers
XRB1 vdda vcas gnd rppd w=1u l=76.6u ; 0.4 V drop at 20 uA, tracks the bandgap's rppd
XMB1 vcas iref gnd gnd sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u ; 20 uA
XCvcas vcas vdda cap_cmim w=6u l=6u ; holds vcas to vdda against gate kicks
XRB2 vddd vth gnd rhigh w=1u l=17.6u ; 25 kohm, threshold at 0.75 vddd
XRB3 vth gnd gnd rhigh w=1u l=52.9u ; 75 kohm, threshold at 0.75 vddd
XCvth vth gnd cap_cmim w=16u l=16u ; shared by both input stages, so kicks are common to ref and fb

* local input buffers
* Each input passes two inverters of the same sizes before its input pair, so the pairs, which switch
* at 0.75 vddd, see edges that this block sets. The first inverter switches near vddd/2, where the
* skew between ref and fb is judged, whatever the edges that drive the pins.
XMRa1 ref_b ref gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1 um, light load on the reference line
XMRa2 ref_b ref vddd vddd sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u ; 2.4 times the nmos puts the trip point near vddd/2
XMRb1 ref_i ref_b gnd gnd sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; twice the first, drives 8 um of pair gate
XMRb2 ref_i ref_b vddd vddd sg13_lv_pmos w=4.8u l=0.13u ng=4 as=1.272p ad=0.912p ps=9.32u pd=6.32u ; 2.4 times the nmos, sets the rising edge into the pair
XMFa1 fb_b fb gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as XMRa1, light load on the divider output
XMFa2 fb_b fb vddd vddd sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u ; as XMRa2
XMFb1 fb_i fb_b gnd gnd sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; as XMRb1
XMFb2 fb_i fb_b vddd vddd sg13_lv_pmos w=4.8u l=0.13u ng=4 as=1.272p ad=0.912p ps=9.32u pd=6.32u ; as XMRb2

* ref input stage
XMRp1 ref_en ref_i ref_s gnd sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u ; wide pair, 0.35 V tail headroom with ref_i low
XMRp2 ref_ep vth ref_s gnd sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u ; wide pair, 0.35 V tail headroom with ref_i low
XMRt ref_s iref gnd gnd sg13_hv_nmos w=40u l=1u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u ; 100 uA tail
XMRc1 ref_n vcas ref_en gnd sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u ; cascode keeps the lv pair drain near 1 V
XMRc2 ref_p vcas ref_ep gnd sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u ; cascode keeps the lv pair drain near 1 V
XMRk1 ref_en iref gnd gnd sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2.5 uA keeps the idle cascode on
XMRk2 ref_ep iref gnd gnd sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2.5 uA keeps the idle cascode on
XRRl1 vdda ref_p gnd rppd w=2u l=22.6u ; 3 kohm, 0.3 V swing, wide for matching
XRRl2 vdda ref_n gnd rppd w=2u l=22.6u ; 3 kohm, 0.3 V swing, wide for matching
XCRd1 ref_p gnd cap_cmim w=1.35u l=1.35u ; 2.9 fF delays the clock by the master setup time
XCRd2 ref_n gnd cap_cmim w=1.35u l=1.35u ; 2.9 fF delays the clock by the master setup time

* fb input stage
XMFp1 fb_en fb_i fb_s gnd sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u ; wide pair, 0.35 V tail headroom with fb_i low
XMFp2 fb_ep vth fb_s gnd sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u ; wide pair, 0.35 V tail headroom with fb_i low
XMFt fb_s iref gnd gnd sg13_hv_nmos w=40u l=1u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u ; 100 uA tail
XMFc1 fb_n vcas fb_en gnd sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u ; cascode keeps the lv pair drain near 1 V
XMFc2 fb_p vcas fb_ep gnd sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u ; cascode keeps the lv pair drain near 1 V
XMFk1 fb_en iref gnd gnd sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2.5 uA keeps the idle cascode on
XMFk2 fb_ep iref gnd gnd sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2.5 uA keeps the idle cascode on
XRFl1 vdda fb_p gnd rppd w=2u l=22.6u ; 3 kohm, 0.3 V swing, wide for matching
XRFl2 vdda fb_n gnd rppd w=2u l=22.6u ; 3 kohm, 0.3 V swing, wide for matching

* clock level shift
* Self-heating is turned off in every npn13G2 here because its thermal node has stalled the DC
* solution under mismatch. No device dissipates more than 0.3 mW, and the offset moves by under 0.1 ps.
XQK1 vdda ref_p clock_p gnd npn13G2 Nx=1 selft=0 ; one VBE down to the clock pairs
XQK2 vdda ref_n clock_n gnd npn13G2 Nx=1 selft=0 ; one VBE down to the clock pairs
XMK1 clock_p iref gnd gnd sg13_hv_nmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35u ; 80 uA, sets the falling clock edge into two clock pairs
XMK2 clock_n iref gnd gnd sg13_hv_nmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35u ; 80 uA, sets the falling clock edge into two clock pairs

* master latch, transparent while ref is low
XQM1 master_n fb_p master_d gnd npn13G2 Nx=1 selft=0 ; data pair
XQM2 master_p fb_n master_d gnd npn13G2 Nx=1 selft=0 ; data pair
XQM3 master_n master_p master_h gnd npn13G2 Nx=1 selft=0 ; hold pair
XQM4 master_p master_n master_h gnd npn13G2 Nx=1 selft=0 ; hold pair
XQM5 master_d clock_n master_s gnd npn13G2 Nx=1 selft=0 ; clock pair
XQM6 master_h clock_p master_s gnd npn13G2 Nx=1 selft=0 ; clock pair
XMMt master_s iref gnd gnd sg13_hv_nmos w=120u l=1u ng=30 as=24p ad=22.8p ps=140u pd=131u ; 300 uA tail, fast master keeps the setup time short
* Small standing currents keep the idle pair's emitters from jumping when ref rises, so that
* mismatched base-emitter charge does not kick the outputs at the moment of decision.
XMMb master_h iref gnd gnd sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2.5 uA, small because it adds hysteresis
XMMd master_d iref gnd gnd sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2.5 uA
XRMl1 vdda master_p gnd rppd w=2u l=7.4u ; 1 kohm, 0.3 V swing
XRMl2 vdda master_n gnd rppd w=2u l=7.4u ; 1 kohm, 0.3 V swing

* slave latch, transparent while ref is high, driving the CML outputs
XQS1 bb_p master_p slave_d gnd npn13G2 Nx=1 selft=0 ; data pair
XQS2 bb_n master_n slave_d gnd npn13G2 Nx=1 selft=0 ; data pair
XQS3 bb_p bb_n slave_h gnd npn13G2 Nx=1 selft=0 ; hold pair
XQS4 bb_n bb_p slave_h gnd npn13G2 Nx=1 selft=0 ; hold pair
XQS5 slave_d clock_p slave_s gnd npn13G2 Nx=1 selft=0 ; clock pair
XQS6 slave_h clock_n slave_s gnd npn13G2 Nx=1 selft=0 ; clock pair
XMSt slave_s iref gnd gnd sg13_hv_nmos w=40u l=1u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u ; 100 uA tail
* The slave's data pair would otherwise kick its base charge onto the master outputs.
XMSb slave_d iref gnd gnd sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2.5 uA
XMSh slave_h iref gnd gnd sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2.5 uA
XRSl1 out_top bb_p gnd rppd w=1u l=15.1u ; 4 kohm, 0.4 V swing
XRSl2 out_top bb_n gnd rppd w=1u l=15.1u ; 4 kohm, 0.4 V swing
XRSt vdda out_top gnd rppd w=2u l=3.6u ; 500 ohm, high level 50 mV below vdda

* level shift to the CMOS converter
XQL1 vdda bb_n level_p gnd npn13G2 Nx=1 selft=0 ; follower, one VBE down
XQL2 vdda bb_p level_n gnd npn13G2 Nx=1 selft=0 ; follower, one VBE down
XQL3 level_p level_p low_p gnd npn13G2 Nx=1 selft=0 ; diode, a second VBE down with VCE of one VBE
XQL4 level_n level_n low_n gnd npn13G2 Nx=1 selft=0 ; diode, a second VBE down with VCE of one VBE
XML3 low_p iref gnd gnd sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u ; 20 uA through follower and diode
XML4 low_n iref gnd gnd sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u ; 20 uA through follower and diode

* CMOS converter
XMC1 cmp_a low_p cmp_s gnd sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; input pair
XMC2 cmp_b low_n cmp_s gnd sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; input pair
XMCt cmp_s iref gnd gnd sg13_hv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u ; 40 uA tail
XMC3 cmp_a cmp_a vddd vddd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; load diode
XMC4 cmp_b cmp_b vddd vddd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; load diode
XMC5 cmp_o cmp_b vddd vddd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; pull-up copy
XMC6 cmp_m cmp_a vddd vddd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; copy for the pull-down
XMC7 cmp_m cmp_m gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pull-down diode
XMC8 cmp_o cmp_m gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pull-down copy
XMD1 bb_i cmp_o gnd gnd sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u ; restores full swing
XMD2 bb_i cmp_o vddd vddd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u ; restores full swing
XMD3 bb bb_i gnd gnd sg13_lv_nmos w=1.48u l=0.13u ng=2 as=0.503p ad=0.281p ps=4.32u pd=2.24u ; drives a standard-cell input and its wire
XMD4 bb bb_i vddd vddd sg13_lv_pmos w=2.24u l=0.13u ng=2 as=0.762p ad=0.426p ps=5.84u pd=3u ; drives a standard-cell input and its wire

* wire loads
Cw_ref_b ref_b gnd 1f ; wire load estimate
Cw_ref_i ref_i gnd 2f ; wire load estimate
Cw_fb_b fb_b gnd 1f ; wire load estimate
Cw_fb_i fb_i gnd 2f ; wire load estimate
Cw_ref_p ref_p gnd 3f ; wire load estimate
Cw_ref_n ref_n gnd 3f ; wire load estimate
Cw_fb_p fb_p gnd 3f ; wire load estimate
Cw_fb_n fb_n gnd 3f ; wire load estimate
Cw_clock_p clock_p gnd 6f ; wire load estimate
Cw_clock_n clock_n gnd 6f ; wire load estimate
Cw_master_p master_p gnd 3f ; wire load estimate
Cw_master_n master_n gnd 3f ; wire load estimate
Cw_low_p low_p gnd 2f ; wire load estimate
Cw_low_n low_n gnd 2f ; wire load estimate
Cw_cmp_o cmp_o gnd 2f ; wire load estimate
Cw_bb_p bb_p gnd 10f ; wire load estimate
Cw_bb_n bb_n gnd 10f ; wire load estimate
Cw_bb bb gnd 10f ; wire load estimate
.ends bbpd
