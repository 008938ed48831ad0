* Voltage doubler top level

* Calibration search in Icarus; ngspice links build/ by absolute path
.model search_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_search.vvp"]
* Unknown outputs drive the boundary inverters high, so the blocks read them as low, since a mid-rail
* level stalls the operating point. One input threshold avoids unknown inputs, whose events stalled the
* time step at the enable edge.
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd} t_rise=0.5n t_fall=0.5n

.subckt doubler VDD VSS VOUT VREF CLK EN SEL PCEN RST_N HOLD LOAD
+ CODE_IN5 CODE_IN4 CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0 DONE

* Receive the pins
xbuf_clk clk_b CLK VDD VSS sg13g2_buf_2
xbuf_en en_b EN VDD VSS sg13g2_buf_2
xbuf_sel sel_b SEL VDD VSS sg13g2_buf_1
xbuf_pcen pcen_b PCEN VDD VSS sg13g2_buf_1

* Bias and regulation loop
xbias VDD VSS en_b vbn vbp vcasc vbpre bias
* Start the amplifier and the mirror with the pump, so the loop cannot wind up before Im reaches VOUT
xamp_en amp_en run_a en_b VDD VSS sg13g2_and2_1

* The divider holds its 1.5 V ratio during the preset, where the amplifier compares VOUT with VDD
xsel_div sel_div preset sel_b VDD VSS sg13g2_nor2b_1
xdiv VOUT VSS en_b sel_div fb divider
xamp VDD VSS amp_en ready vbn VREF fb ctrl error_amp
xsrc VDD VSS amp_en ctrl vbn mid current_source

* Sequence and one-shot
xclk VDD VSS en_b pcen_b strobe_en clk_b pulse trig run_a run_b ready recha rechb xfera xferb prea preb
+ stra strb preset clkd clock_gen
xpulse VDD VSS en_b trig code5 code4 code3 code2 code1 code0 pulse pulse_gen

* Switch drivers
xinv_ra recha_n recha VDD VSS sg13g2_inv_1
xinv_xa xfera_n xfera VDD VSS sg13g2_inv_1
xinv_rb rechb_n rechb VDD VSS sg13g2_inv_1
xinv_xb xferb_n xferb VDD VSS sg13g2_inv_1
xls_1a VDD VSS recha_n g1a boost1a level_shifter
xls_4a VDD VSS xfera_n g4a boost4a level_shifter
xls_1b VDD VSS rechb_n g1b boost1b level_shifter
xls_4b VDD VSS xferb_n g4b boost4b level_shifter

* Power stage
xpair VDD VSS VOUT mid vcasc vbpre g1a g4a g1b g4b boost1a boost1b recha rechb xfera xferb prea preb topa topb bota botb flying_pair
xout VDD VSS VOUT en_b preset output_switch

* Output capacitor, two MIM units of about 1 pF
xcout1 VOUT VSS cap_cmim w=25.7u l=25.7u
xcout2 VOUT VSS cap_cmim w=25.7u l=25.7u
* Estimated plate-to-substrate and wiring load of VOUT
cvout_wire VOUT VSS 60f

* Supply decoupling under the MIM array, about 50 pF
* About 5 Ohm of rppd in series damps the ring of the 1 nH feed against the 50 pF (near 700 MHz), which
* otherwise forces short time steps after every edge; the decap still holds VDD against edges of 1 ns
* (5 Ohm times 50 pF is 0.25 ns). The device's own channel adds roughly 1 Ohm (estimate).
xdecap_r VDD vdd_decap VSS rppd w=60u l=1u
xdecap VSS vdd_decap VSS VSS sg13_lv_nmos w=1600u l=2u ng=160 as=272p ad=272p ps=3.5m pd=3.5m

* Comparators, TOP against VOUT
* Enable them through the preset as well, since the preset ends on their decisions after a held-code
* enable too, when the search does not run
xcmp_en cmp_en strobe_en preset VDD VSS sg13g2_or2_1
xcmp_a VDD VSS cmp_en xfera stra topa VOUT cmpa comparator
xcmp_b VDD VSS cmp_en xferb strb topb VOUT cmpb comparator
xinv_ca cmpa_n cmpa VDD VSS sg13g2_inv_1
xinv_cb cmpb_n cmpb VDD VSS sg13g2_inv_1

* Calibration search
* RST_N, HOLD, LOAD and CODE_IN reach only the search logic, so they enter it directly
aread [clkd RST_N en_b sel_b pcen_b HOLD LOAD CODE_IN5 CODE_IN4 CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0 cmpa_n cmpb_n]
+ [d_clk d_rst d_en d_sel d_pcen d_hold d_load d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_cmpa d_cmpb] logic_in
asearch [d_clk d_rst d_en d_sel d_pcen d_hold d_load d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_cmpa d_cmpb]
+ [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_strobe d_done d_runa d_runb d_ready] search_logic
adrive [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_strobe d_done d_runa d_runb d_ready]
+ [lc5_n lc4_n lc3_n lc2_n lc1_n lc0_n lstrobe_n ldone_n lruna_n lrunb_n lready_n] logic_out

* Drive the analog blocks from kit cells
* Inverters take the inverted levels of the co-simulation, which halves their devices against buffers
xinv_c5 code5 lc5_n VDD VSS sg13g2_inv_1
xinv_c4 code4 lc4_n VDD VSS sg13g2_inv_1
xinv_c3 code3 lc3_n VDD VSS sg13g2_inv_1
xinv_c2 code2 lc2_n VDD VSS sg13g2_inv_1
xinv_c1 code1 lc1_n VDD VSS sg13g2_inv_1
xinv_c0 code0 lc0_n VDD VSS sg13g2_inv_1
xinv_str strobe_en lstrobe_n VDD VSS sg13g2_inv_1
xinv_done DONE ldone_n VDD VSS sg13g2_inv_1
xinv_runa run_a lruna_n VDD VSS sg13g2_inv_1
xinv_runb run_b lrunb_n VDD VSS sg13g2_inv_1
xinv_ready ready lready_n VDD VSS sg13g2_inv_1

.ends doubler
