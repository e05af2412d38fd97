* CML output buffer into 100 ohm differential
.subckt outbuf vdda gnd iref en in_p in_n pad_p pad_n

* enable
XMinv enb en gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u ; pulls enb low against XRen from a 1.14 V gate
XRen vdda enb gnd rhigh w=1u l=130u ; 190 kohm, 13 uA while enabled
XMoff iref enb gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u ; shorts the tail gate, so the pads rise to vdda

* tail
XMI iref iref gnd gnd sg13_lv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=1.58u pd=1.58u ; takes the 10 uA bias
XMT tail iref gnd gnd sg13_lv_nmos w=280u l=0.5u ng=56 as=81.2p ad=81.2p ps=312u pd=312u ; 4.2 mA for margin over the 300 mV swing, since the short diode gives 1.5 times the width ratio

* output pair and pull-ups
XQA pad_n in_p tail gnd npn13G2 Nx=4 ; 4.2 mA, within the Nx=4 current range
XQB pad_p in_n tail gnd npn13G2 Nx=4 ; pair with XQA
XRA vdda pad_p gnd rppd w=20u l=15.2u ; 200 ohm, 20u wide for the 4 mA
XRB vdda pad_n gnd rppd w=20u l=15.2u ; as XRA

Cw_tail tail gnd 10f ; wire load estimate
Cw_pad_p pad_p gnd 15f ; wire load estimate, to the pad
Cw_pad_n pad_n gnd 15f ; wire load estimate, to the pad
.ends outbuf
