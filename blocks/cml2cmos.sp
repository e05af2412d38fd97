* CML to CMOS converter

.subckt cml2cmos vdda vddd gnd iref in_p in_n clk4

* bias mirror, 10 uA per 2 um finger
XM1 iref iref gnd gnd sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 10 uA, l=1 um for matching

* input coupling
* The pair sits 0.5 V below vdda, which keeps VCE under 1.6 V with room for a 0.45 V swing.
XRb vdda vb gnd rppd w=0.5u l=38.5u ; 25 kOhm at 20 uA
XM2 vb iref gnd gnd sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 20 uA
XCd vb gnd cap_cmim w=10u l=10u ; 150 fF holds vb against input kickback
XC3 g_p in_p cap_cmim w=10u l=10u ; 150 fF against about 15 fF of base load
XC4 g_n in_n cap_cmim w=10u l=10u ; same as XC3
XR5 vb g_p gnd rhigh w=1u l=13u ; 19 kOhm, high-pass corner near 50 MHz
XR6 vb g_n gnd rhigh w=1u l=13u ; same as XR5

* gain stage
XR3 vdda o_p gnd rppd w=1u l=6.7u ; 1.8 kOhm, 0.45 V swing at 0.25 mA
XR4 vdda o_n gnd rppd w=1u l=6.7u ; same as XR3
XQ1 o_n g_p e gnd npn13G2 Nx=1 ; single emitter at 0.25 mA
XQ2 o_p g_n e gnd npn13G2 Nx=1 ; same as XQ1
XR7 e t gnd rppd w=1u l=7.5u ; 2 kOhm keeps the lv sink below 1 V
XM3 t iref gnd gnd sg13_lv_nmos w=50u l=1u ng=25 as=9.8p ad=9.8p ps=61.8u pd=61.8u ; 0.25 mA

* coupling into the 1.2 V domain
* Each side is AC-coupled into an inverter held at its own trip point, which centres the duty cycle.
XC1 x_p o_p cap_cmim w=10u l=10u ; 150 fF against about 10 fF of inverter input
XC2 x_n o_n cap_cmim w=10u l=10u ; same as XC1
XRf1 y_p x_p gnd rhigh w=0.5u l=50u ; 160 kOhm, high-pass corner near 60 MHz
XRf2 y_n x_n gnd rhigh w=0.5u l=50u ; same as XRf1

* inverter chains
XM4 y_p x_p vddd vddd sg13_lv_pmos w=3.4u l=0.13u ng=2 as=1.16p ad=0.646p ps=8.16u pd=4.16u ; pmos 2.4 times the nmos puts the trip point near vddd/2, sized for 3 GHz at the slow corner
XM5 y_p x_p gnd gnd sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
XM6 z_p y_p vddd vddd sg13_lv_pmos w=3.4u l=0.13u ng=2 as=1.16p ad=0.646p ps=8.16u pd=4.16u ; same as the first inverter, fanout 1
XM7 z_p y_p gnd gnd sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
XM8 w_p z_p vddd vddd sg13_lv_pmos w=3.4u l=0.13u ng=2 as=1.16p ad=0.646p ps=8.16u pd=4.16u ; same again, also drives the cross-coupled pair
XM9 w_p z_p gnd gnd sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
XM10 y_n x_n vddd vddd sg13_lv_pmos w=3.4u l=0.13u ng=2 as=1.16p ad=0.646p ps=8.16u pd=4.16u ; as on the p side
XM11 y_n x_n gnd gnd sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
XM12 z_n y_n vddd vddd sg13_lv_pmos w=3.4u l=0.13u ng=2 as=1.16p ad=0.646p ps=8.16u pd=4.16u ; as on the p side
XM13 z_n y_n gnd gnd sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
XM14 w_n z_n vddd vddd sg13_lv_pmos w=3.4u l=0.13u ng=2 as=1.16p ad=0.646p ps=8.16u pd=4.16u ; as on the p side
XM15 w_n z_n gnd gnd sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u

* cross-coupled pair, a fifth the strength of the chain, pulls the two sides into antiphase
XM16 z_n z_p vddd vddd sg13_lv_pmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u ; weak enough to follow the chain at 3 GHz
XM17 z_n z_p gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM18 z_p z_n vddd vddd sg13_lv_pmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u ; same as the other half
XM19 z_p z_n gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output driver; w_n carries the same load as a dummy
XM20 clk4 w_p vddd vddd sg13_lv_pmos w=7.2u l=0.13u ng=4 as=1.91p ad=1.37p ps=12.9u pd=8.72u ; fanout 2, drives about 40 fF of flip-flop clock and routing
XM21 clk4 w_p gnd gnd sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XM22 w_dummy w_n vddd vddd sg13_lv_pmos w=7.2u l=0.13u ng=4 as=1.91p ad=1.37p ps=12.9u pd=8.72u ; dummy, same as the driver
XM23 w_dummy w_n gnd gnd sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u

* wire loads
Cw_in_p in_p gnd 5f ; wire load estimate, with the cap bottom plate
Cw_in_n in_n gnd 5f ; wire load estimate, with the cap bottom plate
Cw_g_p g_p gnd 2f ; wire load estimate
Cw_g_n g_n gnd 2f ; wire load estimate
Cw_o_p o_p gnd 5f ; wire load estimate, with the cap bottom plate
Cw_o_n o_n gnd 5f ; wire load estimate, with the cap bottom plate
Cw_x_p x_p gnd 2f ; wire load estimate
Cw_x_n x_n gnd 2f ; wire load estimate
Cw_y_p y_p gnd 2f ; wire load estimate
Cw_y_n y_n gnd 2f ; wire load estimate
Cw_z_p z_p gnd 2f ; wire load estimate
Cw_z_n z_n gnd 2f ; wire load estimate
Cw_w_p w_p gnd 2f ; wire load estimate
Cw_w_n w_n gnd 2f ; wire load estimate
Cw_clk4 clk4 gnd 10f ; wire load estimate

* operating point guess
.nodeset v(e)=1.152 v(g_n)=1.951 v(g_p)=1.951 v(iref)=0.42 v(o_n)=2.261 v(o_p)=2.261 v(t)=0.618 v(vb)=1.954
.nodeset v(w_dummy)=1.104 v(w_n)=0.577 v(w_p)=0.577 v(x_n)=0.623 v(x_p)=0.623 v(y_n)=0.623 v(y_p)=0.623 v(z_n)=0.626
.nodeset v(z_p)=0.626

.ends cml2cmos
