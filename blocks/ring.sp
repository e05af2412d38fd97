* three-stage npn13G2 CML ring oscillator with isolation buffers
.subckt ring vdda gnd sum iref div_p div_n out_p out_n
* div_p/div_n and out_p/out_n are CML from 0.75 mA buffers biased from iref: at tt, common mode
* about 1.79 V and 0.27 V p-p on each side (1.65 to 1.93 V) into 30 to 40 fF per side

* summing node and tail reference
XMS sum sum vdda vdda sg13_hv_pmos w=120u l=1u ng=12 as=34.8p ad=34.8p ps=127u pd=127u ; VSG 0.9 to 1.3 V over 150 to 760 uA keeps sum at 1.2 to 1.6 V; long L for mirror accuracy
XMR ref_top sum vdda vdda sg13_hv_pmos w=60u l=1u ng=6 as=17.4p ad=17.4p ps=63.5u pd=63.5u ; half of the sum current into the tail reference
XMK ref_top ref_top tail_ref gnd sg13_hv_nmos w=80u l=0.5u ng=16 as=23.2p ad=23.2p ps=89.3u pd=89.3u ; lifts XMR drain so its VSD stays near that of XMS
XMN tail_ref tail_ref gnd gnd sg13_lv_nmos w=16u l=2u ng=2 as=4.64p ad=4.64p ps=17.2u pd=17.2u ; a quarter of a tail; L = 2u limits DIBL error at the low codes

* pull-up gate from a copy of the tail current
XMNP pull_mid tail_ref gnd gnd sg13_lv_nmos w=16u l=2u ng=2 as=4.64p ad=4.64p ps=17.2u pd=17.2u ; copy of XMN
XMKP pull_gate ref_top pull_mid gnd sg13_hv_nmos w=80u l=0.5u ng=16 as=23.2p ad=23.2p ps=89.3u pd=89.3u ; copy of XMK, holds XMNP at the XMN drain voltage
XMPG pull_gate pull_gate vdda vdda sg13_hv_pmos w=20u l=0.5u ng=4 as=5.8p ad=5.8p ps=22.3u pd=22.3u ; pull-ups are 1.8 times this, 0.45 of a tail

* vbe-referenced clamp lift current
* The lift is VBE/R times a matched rhigh, so the clamp holds the swing at a fixed fraction of VBE.
XMI iref iref gnd gnd sg13_lv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=1.58u pd=1.58u ; 10 uA bias input
XMI2 vbe_load iref gnd gnd sg13_lv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=1.58u pd=1.58u ; 10 uA into the pmos load
XMPB vbe_load vbe_load vdda vdda sg13_hv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=4.58u pd=4.58u ; pmos side of the 10 uA bias
XMPC vbe_col vbe_load vdda vdda sg13_hv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=4.58u pd=4.58u ; 10 uA collector bias of XQR
XQR vbe_col vbe_base gnd gnd npn13G2 Nx=1 ; VBE reference at 10 uA
XRR vbe_base gnd gnd rhigh w=1u l=19.3u ; 29 kohm sets 25 uA = VBE/R
XMF bias_u vbe_col vbe_base gnd sg13_lv_nmos w=10u l=0.5u ng=2 as=2.9p ad=2.9p ps=11.2u pd=11.2u ; follower closing the VBE/R loop
XCF vbe_col gnd cap_cmim w=5u l=5u ; loop compensation
XMY bias_u tail_ref gnd gnd sg13_lv_nmos w=0.4u l=2u ng=1 as=0.116p ad=0.116p ps=0.98u pd=0.98u ; 2.5% of the XMN current into the lift, so the swing falls 15% over the range and f stays proportional
XMU bias_u bias_u vdda vdda sg13_hv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=4.58u pd=4.58u ; 25 uA VBE/R current, pmos side
XMV bias_d bias_u vdda vdda sg13_hv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=4.58u pd=4.58u ; 25 uA into the sink reference
XMW bias_d bias_d gnd gnd sg13_hv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u ; sink reference for the offset return

* stage 1 (inputs crossed to close the ring)
* Every pair and clamp device is two Nx=1 instances, because the kit draws one 10% area mismatch for each
* npn13G2 instance whatever its Nx. Two instances halve the offset's variance at the same emitter area.
XQ1A1 stage1_n stage3_n tail1 gnd npn13G2 Nx=1 ; two emitters a side for tails up to 1.5 mA with margin at the fast corner
XQ1A2 stage1_n stage3_n tail1 gnd npn13G2 Nx=1 ; as XQ1A1
XQ1B1 stage1_p stage3_p tail1 gnd npn13G2 Nx=1 ; pair with XQ1A1 and XQ1A2
XQ1B2 stage1_p stage3_p tail1 gnd npn13G2 Nx=1 ; as XQ1B1
XMT1 tail1 tail_ref gnd gnd sg13_lv_nmos w=64u l=2u ng=8 as=18.6p ad=18.6p ps=68.6u pd=68.6u ; 4 times XMN, twice the sum current
XMP1A stage1_p pull_gate vdda vdda sg13_hv_pmos w=36u l=0.5u ng=8 as=10.4p ad=10.4p ps=40.6u pd=40.6u ; 0.45 of the tail
XMP1B stage1_n pull_gate vdda vdda sg13_hv_pmos w=36u l=0.5u ng=8 as=10.4p ad=10.4p ps=40.6u pd=40.6u ; as XMP1A
XMC1A stage1_p cmfb1 vdda vdda sg13_hv_pmos w=40u l=0.5u ng=8 as=11.6p ad=11.6p ps=44.6u pd=44.6u ; wide so its VSG barely moves with the 0.05-tail share it carries
XMC1B stage1_n cmfb1 vdda vdda sg13_hv_pmos w=40u l=0.5u ng=8 as=11.6p ad=11.6p ps=44.6u pd=44.6u ; as XMC1A
XRC1A stage1_p cmfb1 gnd rhigh w=1u l=27u ; 40 kohm, weak against the slewing current
XRC1B stage1_n cmfb1 gnd rhigh w=1u l=27u ; as XRC1A
XMO1 cmfb1 bias_u vdda vdda sg13_hv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u ; 12 to 17 uA through XRC sets the common mode 0.3 V below the XMC gate
XQC1A1 stage1_p lift1_p stage1_n gnd npn13G2 Nx=1 ; with XQC1A2, conducts half the tail once the outputs differ by its VBE less the lift
XQC1A2 stage1_p lift1_p stage1_n gnd npn13G2 Nx=1 ; as XQC1A1
XQC1B1 stage1_n lift1_n stage1_p gnd npn13G2 Nx=1 ; as XQC1A1
XQC1B2 stage1_n lift1_n stage1_p gnd npn13G2 Nx=1 ; as XQC1A1
XRU1A stage1_p lift1_p gnd rhigh w=2u l=11.17u ; 8 kohm lifts the clamp base 0.4 to 0.5 V, drawn 2u wide because its mismatch moves the clamp level
XRU1B stage1_n lift1_n gnd rhigh w=2u l=11.17u ; as XRU1A
XCU1A stage1_p lift1_p cap_cmim w=8u l=8u ; 96 fF holds the lift during a clamp
XCU1B stage1_n lift1_n cap_cmim w=8u l=8u ; as XCU1A
XMU1A lift1_p bias_u vdda vdda sg13_hv_pmos w=8u l=1u ng=2 as=2.32p ad=2.32p ps=9.16u pd=9.16u ; 50 uA lift current
XMU1B lift1_n bias_u vdda vdda sg13_hv_pmos w=8u l=1u ng=2 as=2.32p ad=2.32p ps=9.16u pd=9.16u ; as XMU1A
XMD1A stage1_p bias_d gnd gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=4.58u pd=4.58u ; returns the 50 uA lift current
XMD1B stage1_n bias_d gnd gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=4.58u pd=4.58u ; as XMD1A
XC1 stage1_p stage1_n cap_cmim w=4.62u l=4.62u ; 32 fF across the outputs sets the slew, with the three-emitter buffers on stages 2 and 3
Cw1p stage1_p gnd 3f ; wire load estimate
Cw1n stage1_n gnd 3f ; wire load estimate

* stage 2
XQ2A1 stage2_n stage1_p tail2 gnd npn13G2 Nx=1 ; as XQ1A1
XQ2A2 stage2_n stage1_p tail2 gnd npn13G2 Nx=1 ; as XQ1A1
XQ2B1 stage2_p stage1_n tail2 gnd npn13G2 Nx=1 ; as XQ1B1
XQ2B2 stage2_p stage1_n tail2 gnd npn13G2 Nx=1 ; as XQ1B1
XMT2 tail2 tail_ref gnd gnd sg13_lv_nmos w=64u l=2u ng=8 as=18.6p ad=18.6p ps=68.6u pd=68.6u ; as XMT1
XMP2A stage2_p pull_gate vdda vdda sg13_hv_pmos w=36u l=0.5u ng=8 as=10.4p ad=10.4p ps=40.6u pd=40.6u ; as XMP1A
XMP2B stage2_n pull_gate vdda vdda sg13_hv_pmos w=36u l=0.5u ng=8 as=10.4p ad=10.4p ps=40.6u pd=40.6u ; as XMP1A
XMC2A stage2_p cmfb2 vdda vdda sg13_hv_pmos w=40u l=0.5u ng=8 as=11.6p ad=11.6p ps=44.6u pd=44.6u ; as XMC1A
XMC2B stage2_n cmfb2 vdda vdda sg13_hv_pmos w=40u l=0.5u ng=8 as=11.6p ad=11.6p ps=44.6u pd=44.6u ; as XMC1A
XRC2A stage2_p cmfb2 gnd rhigh w=1u l=27u ; as XRC1A
XRC2B stage2_n cmfb2 gnd rhigh w=1u l=27u ; as XRC2A
XMO2 cmfb2 bias_u vdda vdda sg13_hv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u ; as XMO1
XQC2A1 stage2_p lift2_p stage2_n gnd npn13G2 Nx=1 ; as XQC1A1
XQC2A2 stage2_p lift2_p stage2_n gnd npn13G2 Nx=1 ; as XQC1A1
XQC2B1 stage2_n lift2_n stage2_p gnd npn13G2 Nx=1 ; as XQC1A1
XQC2B2 stage2_n lift2_n stage2_p gnd npn13G2 Nx=1 ; as XQC1A1
XRU2A stage2_p lift2_p gnd rhigh w=2u l=11.17u ; as XRU1A
XRU2B stage2_n lift2_n gnd rhigh w=2u l=11.17u ; as XRU1A
XCU2A stage2_p lift2_p cap_cmim w=8u l=8u ; as XCU1A
XCU2B stage2_n lift2_n cap_cmim w=8u l=8u ; as XCU1A
XMU2A lift2_p bias_u vdda vdda sg13_hv_pmos w=8u l=1u ng=2 as=2.32p ad=2.32p ps=9.16u pd=9.16u ; as XMU1A
XMU2B lift2_n bias_u vdda vdda sg13_hv_pmos w=8u l=1u ng=2 as=2.32p ad=2.32p ps=9.16u pd=9.16u ; as XMU1A
XMD2A stage2_p bias_d gnd gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=4.58u pd=4.58u ; as XMD1A
XMD2B stage2_n bias_d gnd gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=4.58u pd=4.58u ; as XMD1A
XC2 stage2_p stage2_n cap_cmim w=4.62u l=4.62u ; as XC1
Cw2p stage2_p gnd 3f ; wire load estimate
Cw2n stage2_n gnd 3f ; wire load estimate

* stage 3
XQ3A1 stage3_n stage2_p tail3 gnd npn13G2 Nx=1 ; as XQ1A1
XQ3A2 stage3_n stage2_p tail3 gnd npn13G2 Nx=1 ; as XQ1A1
XQ3B1 stage3_p stage2_n tail3 gnd npn13G2 Nx=1 ; as XQ1B1
XQ3B2 stage3_p stage2_n tail3 gnd npn13G2 Nx=1 ; as XQ1B1
XMT3 tail3 tail_ref gnd gnd sg13_lv_nmos w=64u l=2u ng=8 as=18.6p ad=18.6p ps=68.6u pd=68.6u ; as XMT1
XMP3A stage3_p pull_gate vdda vdda sg13_hv_pmos w=36u l=0.5u ng=8 as=10.4p ad=10.4p ps=40.6u pd=40.6u ; as XMP1A
XMP3B stage3_n pull_gate vdda vdda sg13_hv_pmos w=36u l=0.5u ng=8 as=10.4p ad=10.4p ps=40.6u pd=40.6u ; as XMP1A
XMC3A stage3_p cmfb3 vdda vdda sg13_hv_pmos w=40u l=0.5u ng=8 as=11.6p ad=11.6p ps=44.6u pd=44.6u ; as XMC1A
XMC3B stage3_n cmfb3 vdda vdda sg13_hv_pmos w=40u l=0.5u ng=8 as=11.6p ad=11.6p ps=44.6u pd=44.6u ; as XMC1A
XRC3A stage3_p cmfb3 gnd rhigh w=1u l=27u ; as XRC1A
XRC3B stage3_n cmfb3 gnd rhigh w=1u l=27u ; as XRC3A
XMO3 cmfb3 bias_u vdda vdda sg13_hv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u ; as XMO1
XQC3A1 stage3_p lift3_p stage3_n gnd npn13G2 Nx=1 ; as XQC1A1
XQC3A2 stage3_p lift3_p stage3_n gnd npn13G2 Nx=1 ; as XQC1A1
XQC3B1 stage3_n lift3_n stage3_p gnd npn13G2 Nx=1 ; as XQC1A1
XQC3B2 stage3_n lift3_n stage3_p gnd npn13G2 Nx=1 ; as XQC1A1
XRU3A stage3_p lift3_p gnd rhigh w=2u l=11.17u ; as XRU1A
XRU3B stage3_n lift3_n gnd rhigh w=2u l=11.17u ; as XRU1A
XCU3A stage3_p lift3_p cap_cmim w=8u l=8u ; as XCU1A
XCU3B stage3_n lift3_n cap_cmim w=8u l=8u ; as XCU1A
XMU3A lift3_p bias_u vdda vdda sg13_hv_pmos w=8u l=1u ng=2 as=2.32p ad=2.32p ps=9.16u pd=9.16u ; as XMU1A
XMU3B lift3_n bias_u vdda vdda sg13_hv_pmos w=8u l=1u ng=2 as=2.32p ad=2.32p ps=9.16u pd=9.16u ; as XMU1A
XMD3A stage3_p bias_d gnd gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=4.58u pd=4.58u ; as XMD1A
XMD3B stage3_n bias_d gnd gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=4.58u pd=4.58u ; as XMD1A
XC3 stage3_p stage3_n cap_cmim w=4.62u l=4.62u ; as XC1
Cw3p stage3_p gnd 3f ; wire load estimate
Cw3n stage3_n gnd 3f ; wire load estimate

* divider buffer
* Three Nx=1 instances a side, as in the output buffer, so stages 2 and 3 carry equal loads.
XQDA1 div_n stage3_p bufD_tail gnd npn13G2 Nx=1 ; 0.25 mA, one of three emitters
XQDA2 div_n stage3_p bufD_tail gnd npn13G2 Nx=1 ; 0.25 mA, one of three emitters
XQDA3 div_n stage3_p bufD_tail gnd npn13G2 Nx=1 ; 0.25 mA, one of three emitters
XQDB1 div_p stage3_n bufD_tail gnd npn13G2 Nx=1 ; pair with XQDA1 to XQDA3
XQDB2 div_p stage3_n bufD_tail gnd npn13G2 Nx=1 ; as XQDB1
XQDB3 div_p stage3_n bufD_tail gnd npn13G2 Nx=1 ; as XQDB1
XMBD bufD_tail iref gnd gnd sg13_lv_nmos w=60u l=1u ng=12 as=17.4p ad=17.4p ps=67u pd=67u ; 0.75 mA from 10 uA, since the narrow XMI gives 20% more than the width ratio
XRLDA div_p bufD_top gnd rppd w=2u l=1.7u ; 270 ohm, about 0.27 V p-p per side
XRLDB div_n bufD_top gnd rppd w=2u l=1.7u ; as XRLDA
XRTD vdda bufD_top gnd rppd w=2u l=5.9u ; 790 ohm sets the output common mode near 1.8 V, clear of the input high level
CwDp div_p gnd 10f ; wire load estimate
CwDn div_n gnd 10f ; wire load estimate

* output buffer
* The pair's offset moves both output edges outside the ring, where it counts twice as much on the duty
* as an offset inside it. Three Nx=1 instances a side cut it by the square root of three.
XQOA1 out_n stage2_p bufO_tail gnd npn13G2 Nx=1 ; 0.25 mA, one of three emitters
XQOA2 out_n stage2_p bufO_tail gnd npn13G2 Nx=1 ; 0.25 mA, one of three emitters
XQOA3 out_n stage2_p bufO_tail gnd npn13G2 Nx=1 ; 0.25 mA, one of three emitters
XQOB1 out_p stage2_n bufO_tail gnd npn13G2 Nx=1 ; pair with XQOA1 to XQOA3
XQOB2 out_p stage2_n bufO_tail gnd npn13G2 Nx=1 ; as XQOB1
XQOB3 out_p stage2_n bufO_tail gnd npn13G2 Nx=1 ; as XQOB1
XMBO bufO_tail iref gnd gnd sg13_lv_nmos w=60u l=1u ng=12 as=17.4p ad=17.4p ps=67u pd=67u ; 0.75 mA from 10 uA, since the narrow XMI gives 20% more than the width ratio
XRLOA out_p bufO_top gnd rppd w=2u l=1.7u ; 270 ohm, about 0.27 V p-p per side
XRLOB out_n bufO_top gnd rppd w=2u l=1.7u ; as XRLOA
XRTO vdda bufO_top gnd rppd w=2u l=5.9u ; 790 ohm sets the output common mode near 1.8 V, clear of the input high level
CwOp out_p gnd 10f ; wire load estimate
CwOn out_n gnd 10f ; wire load estimate
.ends ring
