* CML output buffer into 100 ohm differential
.subckt outbuf vdda gnd iref en in_p in_n pad_p pad_n

* enable
XMinv enb en gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u ; pulls enb low against XRen from a 1.14 V gate
XRen vdda enb gnd rhigh w=1u l=130u ; 190 kohm, 13 uA while enabled
XMoffi iref enb gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u ; removes the collector bias
XMoffa col_a enb gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u ; turns the followers off
XMoffb col_b enb gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u ; as XMoffa
XMofft tail_gate enb gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u ; tail off, so the pads rise to vdda

* collector bias from iref
* iref sets only the collector currents of XQA and XQB, so the tail moves with it by ln(iref), 0.6% for 20%.
XMI iref iref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u ; takes the 10 uA bias
XMI2 bias_p iref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u ; 10 uA into the pmos side
XMPB bias_p bias_p vdda vdda sg13_hv_pmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=4.58u pd=4.58u ; pmos diode
XMPA col_a bias_p vdda vdda sg13_hv_pmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=4.58u pd=4.58u ; 10 uA into XQA
XMPC col_b bias_p vdda vdda sg13_hv_pmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=4.58u pd=4.58u ; 10 uA into the XQB group
XMS base_b iref gnd gnd sg13_lv_nmos w=6u l=2u ng=3 as=1.74p ad=1.74p ps=7.74u pd=7.74u ; 30 uA, above the 19 uA that XR2 gives at 110 C

* local reference
* The tail current is made here and not taken from iref, because iref follows the TC trim. XMFA carries
* VBE/XR1 plus dVBE/XR2, both rppd, weighted for about +300 ppm/K so that the tail rises as the pair slows when hot.
XQA col_a base_a gnd gnd npn13G2 Nx=1 selft=0 ; unit emitter, self-heating off as in the bandgap
XQB1 col_b base_b gnd gnd npn13G2 Nx=1 selft=0 ; one of eight unit emitters
XQB2 col_b base_b gnd gnd npn13G2 Nx=1 selft=0 ; one of eight unit emitters
XQB3 col_b base_b gnd gnd npn13G2 Nx=1 selft=0 ; one of eight unit emitters
XQB4 col_b base_b gnd gnd npn13G2 Nx=1 selft=0 ; one of eight unit emitters
XQB5 col_b base_b gnd gnd npn13G2 Nx=1 selft=0 ; one of eight unit emitters
XQB6 col_b base_b gnd gnd npn13G2 Nx=1 selft=0 ; one of eight unit emitters
XQB7 col_b base_b gnd gnd npn13G2 Nx=1 selft=0 ; one of eight unit emitters
XQB8 col_b base_b gnd gnd npn13G2 Nx=1 selft=0 ; one of eight unit emitters
XMFA ref_d col_a base_a gnd sg13_lv_nmos w=8u l=0.5u ng=2 as=2.32p ad=2.32p ps=9.16u pd=9.16u ; follower closing the XQA loop
XMFB vdda col_b base_b gnd sg13_lv_nmos w=8u l=0.5u ng=2 as=2.32p ad=2.32p ps=9.16u pd=9.16u ; follower closing the XQB loop
XCA col_a gnd cap_cmim w=10u l=10u ; 150 fF, loop compensation
XCB col_b gnd cap_cmim w=10u l=10u ; as XCA
XR1 base_a gnd gnd rppd w=0.5u l=96u ; 50 kohm, 14.5 uA of VBE/R
XR2 base_a base_b gnd rppd w=0.5u l=9u ; 4.8 kohm, 11.5 uA of dVBE/R

* tail mirror
XMPD ref_d ref_d vdda vdda sg13_hv_pmos w=8u l=2u ng=2 as=2.32p ad=2.32p ps=9.16u pd=9.16u ; reference current, about 30 uA
XMPE tail_gate ref_d vdda vdda sg13_hv_pmos w=8u l=2u ng=2 as=2.32p ad=2.32p ps=9.16u pd=9.16u ; copy into the tail diode
XMND tail_gate tail_gate gnd gnd sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=4.58u pd=4.58u ; one tail finger
XMT tail tail_gate gnd gnd sg13_lv_nmos w=576u l=1u ng=144 as=167p ad=167p ps=660u pd=660u ; 144 fingers, 4.5 mA at tt and 4.1 mA at slow

* output pair and pull-ups
* Each side is six Nx=1 instances, because the kit draws one 10% area mismatch for each instance whatever its
* Nx, which gave up to 2.4% of duty error with one Nx=6 device a side. Six emitters give 3% more swing at slow
* than four.
XQOA1 pad_n in_p tail gnd npn13G2 Nx=1 ; 0.75 mA, one of six emitters
XQOA2 pad_n in_p tail gnd npn13G2 Nx=1 ; 0.75 mA, one of six emitters
XQOA3 pad_n in_p tail gnd npn13G2 Nx=1 ; 0.75 mA, one of six emitters
XQOA4 pad_n in_p tail gnd npn13G2 Nx=1 ; 0.75 mA, one of six emitters
XQOA5 pad_n in_p tail gnd npn13G2 Nx=1 ; 0.75 mA, one of six emitters
XQOA6 pad_n in_p tail gnd npn13G2 Nx=1 ; 0.75 mA, one of six emitters
XQOB1 pad_p in_n tail gnd npn13G2 Nx=1 ; 0.75 mA, one of six emitters
XQOB2 pad_p in_n tail gnd npn13G2 Nx=1 ; 0.75 mA, one of six emitters
XQOB3 pad_p in_n tail gnd npn13G2 Nx=1 ; 0.75 mA, one of six emitters
XQOB4 pad_p in_n tail gnd npn13G2 Nx=1 ; 0.75 mA, one of six emitters
XQOB5 pad_p in_n tail gnd npn13G2 Nx=1 ; 0.75 mA, one of six emitters
XQOB6 pad_p in_n tail gnd npn13G2 Nx=1 ; 0.75 mA, one of six emitters
XRA vdda pad_p gnd rppd w=20u l=15.2u ; 200 ohm, 20u wide for the 4.5 mA
XRB vdda pad_n gnd rppd w=20u l=15.2u ; as XRA

Cw_tail tail gnd 10f ; wire load estimate
Cw_gate tail_gate gnd 20f ; wire load estimate, along the tail fingers
Cw_ref_a base_a gnd 3f ; wire load estimate
Cw_ref_b base_b gnd 3f ; wire load estimate
Cw_pad_p pad_p gnd 15f ; wire load estimate, to the pad
Cw_pad_n pad_n gnd 15f ; wire load estimate, to the pad

.nodeset v(base_a)=0.72 v(base_b)=0.66 v(col_a)=1.15 v(col_b)=1.03 v(ref_d)=1.2 v(tail_gate)=0.43 v(tail)=1.05 v(bias_p)=1.6
.ends outbuf
