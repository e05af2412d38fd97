* TSPC divide-by-M and the band-search counter

.subckt tspc_divm vddd gnd clk4 m0 m1 rst_n cnt_en cnt_clr fb cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 cnt10 ovf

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
* fb is buffered from q4 by a copy of the kit's buf_2, the reference's buffer in front of the
* detector, so both detector inputs rise with the same edge at every corner. Driven straight from
* qb4 through its three-high pull-down, fb rose in 69 ps against the reference's 40 ps, and the
* detector's input stages turned the difference into 6.6 ps of offset at tt.
XM83 fbb q4 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as the buf_2 input stage
XM84 fbb q4 gnd gnd sg13_lv_nmos w=0.64u l=0.13u ng=1 as=0.218p ad=0.218p ps=1.96u pd=1.96u ; as the buf_2 input stage
XM85 fb fbb vddd vddd sg13_lv_pmos w=2.24u l=0.13u ng=2 as=0.762p ad=0.426p ps=5.84u pd=3u ; as the buf_2 output stage
XM86 fb fbb gnd gnd sg13_lv_nmos w=1.48u l=0.13u ng=2 as=0.503p ad=0.281p ps=4.32u pd=2.24u ; as the buf_2 output stage

* count gate: cnt_en latched while clk4 is low, so gclk only ever carries whole clk4 pulses
XG1 clk4b clk4 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; drives the latch's pass and keeper gates
XG2 clk4b clk4 gnd gnd sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XG3 enb cnt_en vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; static input, minimum
XG4 enb cnt_en gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG5 enb clk4b enl gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; transparent while clk4 is low, minimum
XG6 enb clk4 enl vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG7 enq enl vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; one gate load
XG8 enq enl gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG9 gkp enq vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; keeper, clocked so it never fights the pass gate
XG10 enl clk4b gkp vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG11 enl clk4 gkn gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG12 gkn enq gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG13 gclkb clk4 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; nand of clk4 and the latched enable, a clk4 edge passes within two gates
XG14 gclkb enq vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XG15 gclkb clk4 ga gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG16 ga enq gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG17 gclk gclkb vddd vddd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; drives about 4 um of gate in bit 0
XG18 gclk gclkb gnd gnd sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* clear, buffered for twelve flip-flops
XG19 clrb cnt_clr vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; fanout 12 of small gates, a reference cycle to settle
XG20 clrb cnt_clr gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XG21 clr clrb vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same
XG22 clr clrb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* counter bit 0, static master-slave toggle flip-flop with clear
XC0_1 ckb0 gclk vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; both clock phases made locally, so their skew is one sharp inverter whatever the input edge
XC0_2 ckb0 gclk gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC0_3 ckd0 ckb0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC0_4 ckd0 ckb0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC0_5 cqb0 ckb0 cm0 gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; master pass gate, bit 0 sized for 1.75 GHz
XC0_6 cqb0 ckd0 cm0 vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XC0_7 cmx0 cm0 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; master inverter, one pass gate and one keeper load
XC0_8 cmx0 cm0 gnd gnd sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XC0_9 cm0 cmx0 vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper, long and narrow so that either pass gate overrides it by 5 to 1 or more
XC0_10 cm0 cmx0 gnd gnd sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC0_11 cm0 clr gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; clear pulls both storage nodes, so no keeper has to flip them, minimum
XC0_12 cmx0 ckd0 cs0 gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; slave pass gate, as the master's
XC0_13 cmx0 ckb0 cs0 vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XC0_14 cnt0 cs0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; slave inverter, also drives cnt0 to the logic
XC0_15 cnt0 cs0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC0_16 cs0 cnt0 vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC0_17 cs0 cnt0 gnd gnd sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC0_18 cs0 clrb vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC0_19 cqb0 cnt0 vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; drives the bit's own data input and one phase of the next bit's clock
XC0_20 cqb0 cnt0 gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* bit 1, sized for 875 MHz
* From here on each bit is clocked by the previous bit's output and its inverse, which are already the two
* phases with one inverter of skew, as the local pair of bit 0 has, so no bit needs clock inverters of its own.
XC1_5 cqb1 cnt0 cm1 gnd sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XC1_6 cqb1 cqb0 cm1 vddd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XC1_7 cmx1 cm1 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XC1_8 cmx1 cm1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC1_9 cm1 cmx1 vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC1_10 cm1 cmx1 gnd gnd sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC1_11 cm1 clr gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC1_12 cmx1 cqb0 cs1 gnd sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XC1_13 cmx1 cnt0 cs1 vddd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XC1_14 cnt1 cs1 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XC1_15 cnt1 cs1 gnd gnd sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XC1_16 cs1 cnt1 vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC1_17 cs1 cnt1 gnd gnd sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC1_18 cs1 clrb vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC1_19 cqb1 cnt1 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XC1_20 cqb1 cnt1 gnd gnd sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* bit 2, minimum sizes from here on, 440 MHz or less
XC2_5 cqb2 cnt1 cm2 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC2_6 cqb2 cqb1 cm2 vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC2_7 cmx2 cm2 vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC2_8 cmx2 cm2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC2_9 cm2 cmx2 vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC2_10 cm2 cmx2 gnd gnd sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC2_11 cm2 clr gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC2_12 cmx2 cqb1 cs2 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC2_13 cmx2 cnt1 cs2 vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC2_14 cnt2 cs2 vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC2_15 cnt2 cs2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC2_16 cs2 cnt2 vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC2_17 cs2 cnt2 gnd gnd sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC2_18 cs2 clrb vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC2_19 cqb2 cnt2 vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC2_20 cqb2 cnt2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bit 3
XC3_5 cqb3 cnt2 cm3 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC3_6 cqb3 cqb2 cm3 vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC3_7 cmx3 cm3 vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC3_8 cmx3 cm3 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC3_9 cm3 cmx3 vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC3_10 cm3 cmx3 gnd gnd sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC3_11 cm3 clr gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC3_12 cmx3 cqb2 cs3 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC3_13 cmx3 cnt2 cs3 vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC3_14 cnt3 cs3 vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC3_15 cnt3 cs3 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC3_16 cs3 cnt3 vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC3_17 cs3 cnt3 gnd gnd sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC3_18 cs3 clrb vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC3_19 cqb3 cnt3 vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC3_20 cqb3 cnt3 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bit 4
XC4_5 cqb4 cnt3 cm4 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC4_6 cqb4 cqb3 cm4 vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC4_7 cmx4 cm4 vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC4_8 cmx4 cm4 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC4_9 cm4 cmx4 vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC4_10 cm4 cmx4 gnd gnd sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC4_11 cm4 clr gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC4_12 cmx4 cqb3 cs4 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC4_13 cmx4 cnt3 cs4 vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC4_14 cnt4 cs4 vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC4_15 cnt4 cs4 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC4_16 cs4 cnt4 vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC4_17 cs4 cnt4 gnd gnd sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC4_18 cs4 clrb vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC4_19 cqb4 cnt4 vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC4_20 cqb4 cnt4 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bit 5
XC5_5 cqb5 cnt4 cm5 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC5_6 cqb5 cqb4 cm5 vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC5_7 cmx5 cm5 vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC5_8 cmx5 cm5 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC5_9 cm5 cmx5 vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC5_10 cm5 cmx5 gnd gnd sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC5_11 cm5 clr gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC5_12 cmx5 cqb4 cs5 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC5_13 cmx5 cnt4 cs5 vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC5_14 cnt5 cs5 vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC5_15 cnt5 cs5 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC5_16 cs5 cnt5 vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC5_17 cs5 cnt5 gnd gnd sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC5_18 cs5 clrb vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC5_19 cqb5 cnt5 vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC5_20 cqb5 cnt5 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bit 6
XC6_5 cqb6 cnt5 cm6 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC6_6 cqb6 cqb5 cm6 vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC6_7 cmx6 cm6 vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC6_8 cmx6 cm6 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC6_9 cm6 cmx6 vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC6_10 cm6 cmx6 gnd gnd sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC6_11 cm6 clr gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC6_12 cmx6 cqb5 cs6 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC6_13 cmx6 cnt5 cs6 vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC6_14 cnt6 cs6 vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC6_15 cnt6 cs6 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC6_16 cs6 cnt6 vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC6_17 cs6 cnt6 gnd gnd sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC6_18 cs6 clrb vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC6_19 cqb6 cnt6 vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC6_20 cqb6 cnt6 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bit 7
XC7_5 cqb7 cnt6 cm7 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC7_6 cqb7 cqb6 cm7 vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC7_7 cmx7 cm7 vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC7_8 cmx7 cm7 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC7_9 cm7 cmx7 vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC7_10 cm7 cmx7 gnd gnd sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC7_11 cm7 clr gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC7_12 cmx7 cqb6 cs7 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC7_13 cmx7 cnt6 cs7 vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC7_14 cnt7 cs7 vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC7_15 cnt7 cs7 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC7_16 cs7 cnt7 vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC7_17 cs7 cnt7 gnd gnd sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC7_18 cs7 clrb vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC7_19 cqb7 cnt7 vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC7_20 cqb7 cnt7 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bit 8
XC8_5 cqb8 cnt7 cm8 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC8_6 cqb8 cqb7 cm8 vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC8_7 cmx8 cm8 vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC8_8 cmx8 cm8 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC8_9 cm8 cmx8 vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC8_10 cm8 cmx8 gnd gnd sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC8_11 cm8 clr gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC8_12 cmx8 cqb7 cs8 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC8_13 cmx8 cnt7 cs8 vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC8_14 cnt8 cs8 vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC8_15 cnt8 cs8 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC8_16 cs8 cnt8 vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC8_17 cs8 cnt8 gnd gnd sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC8_18 cs8 clrb vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC8_19 cqb8 cnt8 vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC8_20 cqb8 cnt8 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bit 9
XC9_5 cqb9 cnt8 cm9 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC9_6 cqb9 cqb8 cm9 vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC9_7 cmx9 cm9 vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC9_8 cmx9 cm9 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC9_9 cm9 cmx9 vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC9_10 cm9 cmx9 gnd gnd sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC9_11 cm9 clr gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC9_12 cmx9 cqb8 cs9 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC9_13 cmx9 cnt8 cs9 vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC9_14 cnt9 cs9 vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC9_15 cnt9 cs9 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC9_16 cs9 cnt9 vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC9_17 cs9 cnt9 gnd gnd sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC9_18 cs9 clrb vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC9_19 cqb9 cnt9 vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC9_20 cqb9 cnt9 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bit 10
XC10_5 cqb10 cnt9 cm10 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC10_6 cqb10 cqb9 cm10 vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC10_7 cmx10 cm10 vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC10_8 cmx10 cm10 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC10_9 cm10 cmx10 vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC10_10 cm10 cmx10 gnd gnd sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC10_11 cm10 clr gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC10_12 cmx10 cqb9 cs10 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC10_13 cmx10 cnt9 cs10 vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC10_14 cnt10 cs10 vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC10_15 cnt10 cs10 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC10_16 cs10 cnt10 vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC10_17 cs10 cnt10 gnd gnd sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC10_18 cs10 clrb vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC10_19 cqb10 cnt10 vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC10_20 cqb10 cnt10 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* sticky overflow, set when bit 10 carries out
XC11_5 vddd cnt10 cm11 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; data tied high, so the first carry out of bit 10 sets it
XC11_6 vddd cqb10 cm11 vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC11_7 cmx11 cm11 vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC11_8 cmx11 cm11 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC11_9 cm11 cmx11 vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC11_10 cm11 cmx11 gnd gnd sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC11_11 cm11 clr gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC11_12 cmx11 cqb10 cs11 gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC11_13 cmx11 cnt10 cs11 vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC11_14 ovf cs11 vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC11_15 ovf cs11 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC11_16 cs11 ovf vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC11_17 cs11 ovf gnd gnd sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC11_18 cs11 clrb vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire loads
Cw_clk4 clk4 gnd 12f ; wire load estimate, divider and count gate
Cw_fb fb gnd 5f ; wire load estimate
Cw_q1 q1 gnd 1f ; wire load estimate
Cw_q1b q1b gnd 1f ; wire load estimate
Cw_q2 q2 gnd 1f ; wire load estimate
Cw_q3 q3 gnd 1f ; wire load estimate
Cw_q4 q4 gnd 1f ; wire load estimate
Cw_fbb fbb gnd 0.5f ; wire load estimate
Cw_g1 g1 gnd 1f ; wire load estimate
Cw_g2 g2 gnd 1f ; wire load estimate
Cw_gclk gclk gnd 2f ; wire load estimate
Cw_clr clr gnd 6f ; wire load estimate, runs along the twelve flip-flops
Cw_clrb clrb gnd 6f ; same
Cw_cqb0 cqb0 gnd 1f ; wire load estimate
Cw_cqb1 cqb1 gnd 1f ; wire load estimate
Cw_cqb2 cqb2 gnd 1f ; wire load estimate
Cw_cqb3 cqb3 gnd 1f ; wire load estimate
Cw_cqb4 cqb4 gnd 1f ; wire load estimate
Cw_cqb5 cqb5 gnd 1f ; wire load estimate
Cw_cqb6 cqb6 gnd 1f ; wire load estimate
Cw_cqb7 cqb7 gnd 1f ; wire load estimate
Cw_cqb8 cqb8 gnd 1f ; wire load estimate
Cw_cqb9 cqb9 gnd 1f ; wire load estimate
Cw_cqb10 cqb10 gnd 1f ; wire load estimate
Cw_cnt0 cnt0 gnd 5f ; wire load estimate, route to the logic
Cw_cnt1 cnt1 gnd 5f ; wire load estimate, route to the logic
Cw_cnt2 cnt2 gnd 5f ; wire load estimate, route to the logic
Cw_cnt3 cnt3 gnd 5f ; wire load estimate, route to the logic
Cw_cnt4 cnt4 gnd 5f ; wire load estimate, route to the logic
Cw_cnt5 cnt5 gnd 5f ; wire load estimate, route to the logic
Cw_cnt6 cnt6 gnd 5f ; wire load estimate, route to the logic
Cw_cnt7 cnt7 gnd 5f ; wire load estimate, route to the logic
Cw_cnt8 cnt8 gnd 5f ; wire load estimate, route to the logic
Cw_cnt9 cnt9 gnd 5f ; wire load estimate, route to the logic
Cw_cnt10 cnt10 gnd 5f ; wire load estimate, route to the logic
Cw_ovf ovf gnd 5f ; wire load estimate, route to the logic

* operating point guess, the reset state
.nodeset v(a1)=1.19 v(a2)=1.2 v(a3)=1.2 v(a4)=1.2 v(b1)=0 v(b2)=0 v(b3)=0 v(b4)=0
.nodeset v(clk4)=1.1 v(e1)=1.027 v(e2)=0.143 v(e3)=0.143 v(e4)=0.143 v(fb)=0 v(g1)=1.2 v(g2)=1.2
.nodeset v(h1)=0 v(ng1a)=1.032 v(ng1b)=1.032 v(ng2a)=0.05 v(ng2b)=1.012 v(ntap3)=0.05 v(pg1)=1.2 v(pg2a)=1.2
.nodeset v(pg2b)=1.2 v(ptap2)=1.2 v(q1)=0 v(q1b)=1.2 v(q2)=0 v(q3)=0 v(q4)=0 v(qb1)=1.2
.nodeset v(qb2)=1.2 v(qb3)=1.2 v(qb4)=1.2 v(r1)=0.937 v(r2)=0.143 v(r3)=0.143 v(r4)=0.143 v(tap2)=1.2
.nodeset v(tap3)=1.2 v(x1)=0 v(x2)=1.188 v(x3)=1.188 v(x4)=1.188 v(y1)=1.191 v(y2)=0 v(y3)=0
.nodeset v(y4)=0 v(fbb)=1.2

* counter cleared and gated off
.nodeset v(clk4b)=0 v(enb)=1.2 v(enl)=1.2 v(enq)=0 v(gclkb)=1.2 v(gclk)=0 v(clrb)=1.2 v(clr)=0
.nodeset v(cqb0)=1.2 v(cs0)=1.2 v(ckb0)=1.2 v(ckd0)=0 v(cmx0)=0 v(cm0)=1.2 v(cqb1)=1.2 v(cs1)=1.2
.nodeset v(cmx1)=1.2 v(cm1)=0 v(cqb2)=1.2 v(cs2)=1.2
.nodeset v(cmx2)=1.2 v(cm2)=0 v(cqb3)=1.2 v(cs3)=1.2 v(cmx3)=1.2 v(cm3)=0
.nodeset v(cqb4)=1.2 v(cs4)=1.2 v(cmx4)=1.2 v(cm4)=0 v(cqb5)=1.2 v(cs5)=1.2
.nodeset v(cmx5)=1.2 v(cm5)=0 v(cqb6)=1.2 v(cs6)=1.2
.nodeset v(cmx6)=1.2 v(cm6)=0 v(cqb7)=1.2 v(cs7)=1.2 v(cmx7)=1.2 v(cm7)=0
.nodeset v(cqb8)=1.2 v(cs8)=1.2 v(cmx8)=1.2 v(cm8)=0 v(cqb9)=1.2 v(cs9)=1.2
.nodeset v(cmx9)=1.2 v(cm9)=0 v(cqb10)=1.2 v(cs10)=1.2
.nodeset v(cmx10)=1.2 v(cm10)=0 v(cs11)=1.2 v(cmx11)=1.2 v(cm11)=0
.nodeset v(cnt0)=0 v(cnt1)=0 v(cnt2)=0 v(cnt3)=0 v(cnt4)=0 v(cnt5)=0 v(cnt6)=0 v(cnt7)=0
.nodeset v(cnt8)=0 v(cnt9)=0 v(cnt10)=0 v(ovf)=0

.ends tspc_divm
