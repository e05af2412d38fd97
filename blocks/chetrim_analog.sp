* chetrim analog top: every analog block of the loop, wired as in the block diagram
.subckt chetrim_analog vdda vddd gnd ref en tc0 tc1 tc2 tc3 tc4
+ tmc0 tmc1 tmc2 tmc3 tmc4 tmc5 tmc6 tmc7 tmc8 tmc9 tmc10 tmc11 tmc12 tmc13 tmc14
+ tmf0 tmf1 tmf2 tmf3 tmf4 tmf5 tmf6 tmf7 tmf8 tmf9 tmf10 tmf11 tmf12 tmf13 tmf14
+ l_it0 l_it1 l_it2 l_it3 l_it4 l_it5 l_it6 l_ib0 l_ib1 l_ib2 l_ib3 l_ib4 l_ib5 l_ib6
+ l_pg0 l_pg1 l_pg2 l_pg3 l_pg4 l_pg5 l_pg6 l_pg7
+ m0 m1 div_rst_n bb pad_p pad_n

* bias
Xbandgap vdda vddd gnd en tc0 tc1 tc2 tc3 tc4 i_cdac i_idac i_prop i_ring i_div i_c2c i_pd i_ob bandgap

* tuning currents into the ring's summing node
Xcoarse vdda gnd i_cdac sum tmc0 tmc1 tmc2 tmc3 tmc4 tmc5 tmc6 tmc7 tmc8 tmc9 tmc10 tmc11 tmc12 tmc13 tmc14 tmf0 tmf1 tmf2 tmf3 tmf4 tmf5 tmf6 tmf7 tmf8 tmf9 tmf10 tmf11 tmf12 tmf13 tmf14 coarse_dac
Xintegral vdda gnd i_idac sum it0 it1 it2 it3 it4 it5 it6 ib0 ib1 ib2 ib3 ib4 ib5 ib6 integral_dac
Xprop vdda gnd i_prop sum bb_p bb_n pg0 pg1 pg2 pg3 pg4 pg5 pg6 pg7 prop_switch
Xring vdda gnd sum i_ring div_p div_n out_p out_n ring

* feedback path
Xdiv4 vdda gnd i_div div_p div_n q_p q_n cml_div4
Xc2c vdda vddd gnd i_c2c q_p q_n clk4 cml2cmos
Xdivm vddd gnd clk4 m0 m1 div_rst_n fb tspc_divm

* detector
Xbbpd vdda vddd gnd i_pd ref fb bb_p bb_n bb bbpd

* output
Xoutbuf vdda gnd i_ob en out_p out_n pad_p pad_n outbuf

* kit buffers for the logic lines that switch while the loop runs
Xbuf_it0 it0 l_it0 vddd gnd sg13g2_buf_1
Xbuf_it1 it1 l_it1 vddd gnd sg13g2_buf_1
Xbuf_it2 it2 l_it2 vddd gnd sg13g2_buf_1
Xbuf_it3 it3 l_it3 vddd gnd sg13g2_buf_1
Xbuf_it4 it4 l_it4 vddd gnd sg13g2_buf_1
Xbuf_it5 it5 l_it5 vddd gnd sg13g2_buf_1
Xbuf_it6 it6 l_it6 vddd gnd sg13g2_buf_1
Xbuf_ib0 ib0 l_ib0 vddd gnd sg13g2_buf_1
Xbuf_ib1 ib1 l_ib1 vddd gnd sg13g2_buf_1
Xbuf_ib2 ib2 l_ib2 vddd gnd sg13g2_buf_1
Xbuf_ib3 ib3 l_ib3 vddd gnd sg13g2_buf_1
Xbuf_ib4 ib4 l_ib4 vddd gnd sg13g2_buf_1
Xbuf_ib5 ib5 l_ib5 vddd gnd sg13g2_buf_1
Xbuf_ib6 ib6 l_ib6 vddd gnd sg13g2_buf_1
Xbuf_pg0 pg0 l_pg0 vddd gnd sg13g2_buf_1
Xbuf_pg1 pg1 l_pg1 vddd gnd sg13g2_buf_1
Xbuf_pg2 pg2 l_pg2 vddd gnd sg13g2_buf_1
Xbuf_pg3 pg3 l_pg3 vddd gnd sg13g2_buf_1
Xbuf_pg4 pg4 l_pg4 vddd gnd sg13g2_buf_1
Xbuf_pg5 pg5 l_pg5 vddd gnd sg13g2_buf_1
Xbuf_pg6 pg6 l_pg6 vddd gnd sg13g2_buf_1
Xbuf_pg7 pg7 l_pg7 vddd gnd sg13g2_buf_1

* wire load estimates
Cw_sum sum gnd 30f ; summing node routed to three DACs and the switch
Cw_divp div_p gnd 8f ; ring buffer to divider
Cw_divn div_n gnd 8f ; ring buffer to divider
Cw_outp out_p gnd 10f ; ring buffer to output buffer
Cw_outn out_n gnd 10f ; ring buffer to output buffer
Cw_fb fb gnd 5f ; divider to detector
Cw_bbp bb_p gnd 5f ; detector to switch
Cw_bbn bb_n gnd 5f ; detector to switch
.ends chetrim_analog
