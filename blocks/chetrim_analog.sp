* chetrim analog top: every analog block of the loop, wired as in the block diagram
.subckt chetrim_analog vdda vddd gnd ref en tc0 tc1 tc2 tc3 tc4
+ tmc0 tmc1 tmc2 tmc3 tmc4 tmc5 tmc6 tmc7 tmc8 tmc9 tmc10 tmc11 tmc12 tmc13 tmc14
+ tmf0 tmf1 tmf2 tmf3 tmf4 tmf5 tmf6 tmf7 tmf8 tmf9 tmf10 tmf11 tmf12 tmf13 tmf14
+ l_it0 l_it1 l_it2 l_it3 l_it4 l_it5 l_it6 l_ib0 l_ib1 l_ib2 l_ib3 l_ib4 l_ib5 l_ib6 l_ib7
+ l_pg0 l_pg1 l_pg2 l_pg3 l_pg4 l_pg5 l_pg6 l_pg7
+ m0 m1 div_rst_n cnt_en cnt_clr bb cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 cnt10 ovf pad_p pad_n

* bias
Xbandgap vdda vddd gnd en tc0 tc1 tc2 tc3 tc4 i_cdac i_idac i_prop i_ring i_div i_c2c i_pd i_ob bandgap

* tuning currents into the ring's summing node
Xcoarse vdda vddd gnd i_cdac sum tmc0 tmc1 tmc2 tmc3 tmc4 tmc5 tmc6 tmc7 tmc8 tmc9 tmc10 tmc11 tmc12 tmc13 tmc14 tmf0 tmf1 tmf2 tmf3 tmf4 tmf5 tmf6 tmf7 tmf8 tmf9 tmf10 tmf11 tmf12 tmf13 tmf14 coarse_dac
Xintegral vdda vddd gnd i_idac sum it0 it1 it2 it3 it4 it5 it6 ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 integral_dac
Xprop vdda gnd i_prop sum bb_p bb_n pg0 pg1 pg2 pg3 pg4 pg5 pg6 pg7 prop_switch
Xring vdda gnd sum i_ring div_p div_n out_p out_n ring

* feedback path and band-search counter
Xdiv4 vdda gnd i_div div_p div_n q_p q_n cml_div4
Xc2c vdda vddd gnd i_c2c q_p q_n clk4 cml2cmos
Xdivm vddd gnd clk4 m0 m1 div_rst_n count_en count_clr fb cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 cnt10 ovf tspc_divm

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
Xbuf_ib7 ib7 l_ib7 vddd gnd sg13g2_buf_1
Xbuf_pg0 pg0 l_pg0 vddd gnd sg13g2_buf_1
Xbuf_pg1 pg1 l_pg1 vddd gnd sg13g2_buf_1
Xbuf_pg2 pg2 l_pg2 vddd gnd sg13g2_buf_1
Xbuf_pg3 pg3 l_pg3 vddd gnd sg13g2_buf_1
Xbuf_pg4 pg4 l_pg4 vddd gnd sg13g2_buf_1
Xbuf_pg5 pg5 l_pg5 vddd gnd sg13g2_buf_1
Xbuf_pg6 pg6 l_pg6 vddd gnd sg13g2_buf_1
Xbuf_pg7 pg7 l_pg7 vddd gnd sg13g2_buf_1
Xbuf_count_en count_en cnt_en vddd gnd sg13g2_buf_1
Xbuf_count_clr count_clr cnt_clr vddd gnd sg13g2_buf_1

* wire load estimates
Cw_sum sum gnd 30f ; summing node routed to three DACs and the switch
Cw_divp div_p gnd 8f ; ring buffer to divider
Cw_divn div_n gnd 8f ; ring buffer to divider
Cw_outp out_p gnd 10f ; ring buffer to output buffer
Cw_outn out_n gnd 10f ; ring buffer to output buffer
Cw_fb fb gnd 5f ; divider to detector
Cw_bbp bb_p gnd 5f ; detector to switch
Cw_bbn bb_n gnd 5f ; detector to switch
Cw_count_en count_en gnd 4f ; buffer to counter gate
Cw_count_clr count_clr gnd 6f ; buffer to twelve counter clears
Cw_cnt0 cnt0 gnd 3f ; counter bit to the logic's input pin
Cw_cnt1 cnt1 gnd 3f ; counter bit to the logic's input pin
Cw_cnt2 cnt2 gnd 3f ; counter bit to the logic's input pin
Cw_cnt3 cnt3 gnd 3f ; counter bit to the logic's input pin
Cw_cnt4 cnt4 gnd 3f ; counter bit to the logic's input pin
Cw_cnt5 cnt5 gnd 3f ; counter bit to the logic's input pin
Cw_cnt6 cnt6 gnd 3f ; counter bit to the logic's input pin
Cw_cnt7 cnt7 gnd 3f ; counter bit to the logic's input pin
Cw_cnt8 cnt8 gnd 3f ; counter bit to the logic's input pin
Cw_cnt9 cnt9 gnd 3f ; counter bit to the logic's input pin
Cw_cnt10 cnt10 gnd 3f ; counter bit to the logic's input pin
Cw_ovf ovf gnd 3f ; overflow bit to the logic's input pin
.ends chetrim_analog
