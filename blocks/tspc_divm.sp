* TSPC divide-by-M

.subckt tspc_divm vddd gnd clk4 m0 m1 rst_n fb

* ratio enables, static
XM1 ptap2 m0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; static line, small stack sizes
XM2 tap2 m1 ptap2 vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same
XM3 tap2 m0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; same
XM4 tap2 m1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; same
XM5 tap3 m0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same
XM6 tap3 m1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same
XM7 tap3 m0 ntap3 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same
XM8 ntap3 m1 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same

* feedback into the first flip-flop
* d1 = !(q1b & (q2 | q3) | tap2 & q2 | tap3 & q3 | m1 & q4) = g1 & g2, the AND being the first stage of flip-flop 1.
* Every ratio is self-correcting, so the counter returns to its cycle from any state within three clocks.
XM9 pg1 tap2 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; two in series, twice the nmos width
XM10 pg1 q2 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same
XM11 g1 tap3 pg1 vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same
XM12 g1 q3 pg1 vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same
XM13 g1 tap2 ng1a gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two in series, 1 um each
XM14 ng1a q2 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same
XM15 g1 tap3 ng1b gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same
XM16 ng1b q3 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same
XM17 pg2a m1 vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; up to three in series, three times the nmos width
XM18 pg2a q4 vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; same
XM19 g2 q1b pg2a vddd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; same
XM20 pg2b q2 pg2a vddd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; same
XM21 g2 q3 pg2b vddd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; same
XM22 g2 m1 ng2a gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two in series, 1 um each
XM23 ng2a q4 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same
XM24 g2 q1b ng2b gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same
XM25 ng2b q2 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same
XM26 ng2b q3 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same

* flip-flop 1
XM27 a1 clk4 vddd vddd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; in series with the pair below, so wider
XM28 x1 g1 a1 vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; parallel pair, 1 um each
XM29 x1 g2 a1 vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same
XM30 x1 g1 h1 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two in series, 1 um each
XM31 h1 g2 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same
* second and third stages, sized as in flip-flop 2
XM32 y1 clk4 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM33 y1 x1 b1 gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM34 b1 clk4 gnd gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM35 qb1 y1 vddd vddd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM36 qb1 rst_n vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM37 qb1 y1 e1 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM38 e1 clk4 r1 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM39 r1 rst_n gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM40 q1 qb1 vddd vddd sg13_lv_pmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XM41 q1 qb1 gnd gnd sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
XM42 q1b q1 vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; one gate load
XM43 q1b q1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* flip-flop 2
XM44 a2 q1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two in series, twice the nmos
XM45 x2 clk4 a2 vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as the data device
XM46 x2 q1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; x drives a single gate
XM47 y2 clk4 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; precharges y within a clock phase
XM48 y2 x2 b2 gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; y must fall before qb can dip, so wider than the third stage
XM49 b2 clk4 gnd gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; same as the x device
XM50 qb2 y2 vddd vddd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; restores qb within a phase
XM51 qb2 rst_n vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; reset only, speed does not matter
XM52 qb2 y2 e2 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; three in series, narrower than the second stage
XM53 e2 clk4 r2 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as the y device
XM54 r2 rst_n gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as the y device
XM55 q2 qb2 vddd vddd sg13_lv_pmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u ; drives the next flip-flop and the feedback gates
XM56 q2 qb2 gnd gnd sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u

* flip-flop 3, sized as flip-flop 2
XM57 a3 q2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM58 x3 clk4 a3 vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM59 x3 q2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM60 y3 clk4 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM61 y3 x3 b3 gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM62 b3 clk4 gnd gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM63 qb3 y3 vddd vddd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM64 qb3 rst_n vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM65 qb3 y3 e3 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM66 e3 clk4 r3 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM67 r3 rst_n gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM68 q3 qb3 vddd vddd sg13_lv_pmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XM69 q3 qb3 gnd gnd sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u

* flip-flop 4, sized as flip-flop 2
XM70 a4 q3 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM71 x4 clk4 a4 vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM72 x4 q3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM73 y4 clk4 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM74 y4 x4 b4 gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM75 b4 clk4 gnd gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM76 qb4 y4 vddd vddd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM77 qb4 rst_n vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM78 qb4 y4 e4 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM79 e4 clk4 r4 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM80 r4 rst_n gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM81 q4 qb4 vddd vddd sg13_lv_pmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XM82 q4 qb4 gnd gnd sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u

* output
XM83 fb qb4 vddd vddd sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u ; drives a kit inverter input and routing
XM84 fb qb4 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
Cw_clk4 clk4 gnd 10f ; wire load estimate
Cw_fb fb gnd 5f ; wire load estimate
Cw_q1 q1 gnd 1f ; wire load estimate
Cw_q1b q1b gnd 1f ; wire load estimate
Cw_q2 q2 gnd 1f ; wire load estimate
Cw_q3 q3 gnd 1f ; wire load estimate
Cw_q4 q4 gnd 1f ; wire load estimate
Cw_g1 g1 gnd 1f ; wire load estimate
Cw_g2 g2 gnd 1f ; wire load estimate

* operating point guess, the reset state
.nodeset v(a1)=1.19 v(a2)=1.2 v(a3)=1.2 v(a4)=1.2 v(b1)=0 v(b2)=0 v(b3)=0 v(b4)=0
.nodeset v(clk4)=1.1 v(e1)=1.027 v(e2)=0.143 v(e3)=0.143 v(e4)=0.143 v(fb)=0 v(g1)=1.2 v(g2)=1.2
.nodeset v(h1)=0 v(ng1a)=1.032 v(ng1b)=1.032 v(ng2a)=0.05 v(ng2b)=1.012 v(ntap3)=0.05 v(pg1)=1.2 v(pg2a)=1.2
.nodeset v(pg2b)=1.2 v(ptap2)=1.2 v(q1)=0 v(q1b)=1.2 v(q2)=0 v(q3)=0 v(q4)=0 v(qb1)=1.2
.nodeset v(qb2)=1.2 v(qb3)=1.2 v(qb4)=1.2 v(r1)=0.937 v(r2)=0.143 v(r3)=0.143 v(r4)=0.143 v(tap2)=1.2
.nodeset v(tap3)=1.2 v(x1)=0 v(x2)=1.188 v(x3)=1.188 v(x4)=1.188 v(y1)=1.191 v(y2)=0 v(y3)=0
.nodeset v(y4)=0

.ends tspc_divm
