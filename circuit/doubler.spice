* Voltage doubler top level

* Calibration search in Icarus; ngspice links build/ by absolute path
.model search_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_search.vvp"]
* Unknown outputs read as low, since a mid-rail level stalls the operating point. One input threshold
* avoids unknown inputs, whose events stalled the time step at the enable edge.
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=0.5n t_fall=0.5n

.subckt doubler VDD VSS VOUT VREF CLK EN SEL PCEN RST_N HOLD LOAD
+ CODE_IN5 CODE_IN4 CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0 DONE

* Receive the pins
xbuf_clk clk_b CLK VDD VSS sg13g2_buf_2
xbuf_en en_b EN VDD VSS sg13g2_buf_2
xbuf_sel sel_b SEL VDD VSS sg13g2_buf_1
xbuf_pcen pcen_b PCEN VDD VSS sg13g2_buf_1

* Release the amplifier and the mirror when PRESET ends
xamp_en amp_en preset en_b VDD VSS sg13g2_nor2b_1

* Bias and regulation loop
xbias VDD VSS en_b vbn vbp vcasc vbpre bias
xdiv VOUT VSS en_b sel_b fb divider
xamp VDD VSS amp_en vbn VREF fb ctrl error_amp
xsrc VDD VSS amp_en ctrl vbn mid current_source

* Sequence and one-shot
xclk VDD VSS en_b pcen_b strobe_en clk_b pulse trig recha rechb xfera xferb prea preb stra strb preset clkd clock_gen
xpulse VDD VSS en_b trig code5 code4 code3 code2 code1 code0 pulse pulse_gen

* Switch drivers
xinv_ra recha_n recha VDD VSS sg13g2_inv_1
xinv_xa xfera_n xfera VDD VSS sg13g2_inv_1
xinv_rb rechb_n rechb VDD VSS sg13g2_inv_1
xinv_xb xferb_n xferb VDD VSS sg13g2_inv_1
xls_1a VDD VSS recha_n g1a level_shifter
xls_4a VDD VSS xfera_n g4a level_shifter
xls_1b VDD VSS rechb_n g1b level_shifter
xls_4b VDD VSS xferb_n g4b level_shifter

* Power stage
xpair VDD VSS VOUT mid vcasc vbpre g1a g4a g1b g4b recha rechb xfera xferb prea preb topa topb bota botb flying_pair
xout VDD VSS VOUT en_b preset output_switch

* Output capacitor, two MIM units of about 1 pF
xcout1 VOUT VSS cap_cmim w=25.7u l=25.7u
xcout2 VOUT VSS cap_cmim w=25.7u l=25.7u
* Estimated plate-to-substrate and wiring load of VOUT
cvout_wire VOUT VSS 60f

* Supply decoupling under the MIM array, about 50 pF
* Short fingers keep its channel resistance low, so it damps the supply feed at high frequency
xdecap VSS VDD VSS VSS sg13_lv_nmos w=1600u l=2u ng=160 as=272p ad=272p ps=3.5m pd=3.5m

* Comparators, TOP against VOUT
xcmp_a VDD VSS stra topa VOUT cmpa comparator
xcmp_b VDD VSS strb topb VOUT cmpb comparator
xbuf_ca cmpa_b cmpa VDD VSS sg13g2_buf_1
xbuf_cb cmpb_b cmpb VDD VSS sg13g2_buf_1

* Calibration search
* RST_N, HOLD, LOAD and CODE_IN reach only the search logic, so they enter it directly
aread [clkd RST_N en_b sel_b pcen_b HOLD LOAD CODE_IN5 CODE_IN4 CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0 cmpa_b cmpb_b]
+ [d_clk d_rst d_en d_sel d_pcen d_hold d_load d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_cmpa d_cmpb] logic_in
asearch [d_clk d_rst d_en d_sel d_pcen d_hold d_load d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_cmpa d_cmpb]
+ [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_strobe d_done] search_logic
adrive [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_strobe d_done]
+ [lc5 lc4 lc3 lc2 lc1 lc0 lstrobe ldone] logic_out

* Drive the analog blocks from kit cells
xbuf_c5 code5 lc5 VDD VSS sg13g2_buf_1
xbuf_c4 code4 lc4 VDD VSS sg13g2_buf_1
xbuf_c3 code3 lc3 VDD VSS sg13g2_buf_1
xbuf_c2 code2 lc2 VDD VSS sg13g2_buf_1
xbuf_c1 code1 lc1 VDD VSS sg13g2_buf_1
xbuf_c0 code0 lc0 VDD VSS sg13g2_buf_1
xbuf_str strobe_en lstrobe VDD VSS sg13g2_buf_1
xbuf_done DONE ldone VDD VSS sg13g2_buf_1

.ends doubler
