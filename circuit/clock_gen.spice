* Switching sequence generator

.subckt clock_gen VDD VSS EN PCEN STROBE_EN CLK PULSE TRIG RUN_A RUN_B READY RECHA RECHB XFERA XFERB PREA PREB
+ STRA STRB PRESET CLKD

* Input inversion
XCLKINV CLK_N CLK VDD VSS sg13g2_inv_1
XPULSEINV PULSE_N PULSE VDD VSS sg13g2_inv_1

* Pump start and preset
* The search logic starts A at a CLK edge and B at the next falling edge, and ends the preset on
* readiness. EN gates both here as well, so the pump stops at once when EN falls.
XRUNAEN RUN_A_EN RUN_A EN VDD VSS sg13g2_and2_1
XRUNBEN RUN_B_EN RUN_B EN VDD VSS sg13g2_and2_1
XRUNBINV RUN_B_N RUN_B_EN VDD VSS sg13g2_inv_1
XPRESET PRESET READY EN VDD VSS sg13g2_nor2b_1

* Section state
* STATE takes CLK at the end of each pulse: high once A has been precharged, low once B has
XSTATE STATE STATE_N PULSE_N CLK EN VDD VSS sg13g2_dfrbp_1

* Delays
* RC stages of kit rhigh and MIM replace chains of delay cells, since each chained cell adds simulation
* time steps and supply current; 100 fF against 25 to 28 kOhm gives about 2 ns per stage
XTRIGD1 CLK_RC_N CLK VDD VSS sg13g2_inv_1
XTRIGR CLK_RC_N CLK_RC VSS rhigh w=0.5u l=9u
XTRIGC CLK_RC VSS cap_cmim w=8u l=8u
XTRIGD2 CLK_DELAYED CLK_RC VDD VSS sg13g2_inv_1
XXFERD1 STATE_RC_N STATE VDD VSS sg13g2_inv_1
XXFERR STATE_RC_N STATE_RC VSS rhigh w=0.5u l=10u
XXFERC STATE_RC VSS cap_cmim w=8u l=8u
XXFERD2 STATE_XFER STATE_RC VDD VSS sg13g2_inv_1
* STATE_BREAK lags STATE_XFER by a whole stage, so that the delivering section keeps its cascode and SW4
* until the new section carries Im. With only a buffer between them, Im had no path for several ns at
* each transfer and the load pulled VOUT down by up to 30 mV at 10 uA.
XBREAKD1 STATE_BREAK_RC_N STATE_XFER VDD VSS sg13g2_inv_1
XBREAKR STATE_BREAK_RC_N STATE_BREAK_RC VSS rhigh w=0.5u l=10u
XBREAKC STATE_BREAK_RC VSS cap_cmim w=8u l=8u
XBREAKD2 STATE_BREAK STATE_BREAK_RC VDD VSS sg13g2_inv_1
XRECHD1 BREAK_RC_N STATE_BREAK VDD VSS sg13g2_inv_1
XRECHR BREAK_RC_N BREAK_RC VSS rhigh w=0.5u l=10u
XRECHC BREAK_RC VSS cap_cmim w=8u l=8u
XRECHD2 STATE_RECH BREAK_RC VDD VSS sg13g2_inv_1

* Trigger
* TRIG stays high from the delayed edge until STATE follows CLK at the end of the pulse
XTRIGX TRIG_RAW CLK_DELAYED STATE VDD VSS sg13g2_xor2_1
XTRIG TRIG TRIG_RAW EN VDD VSS sg13g2_and2_1

* Transfer
* XFER_X rises with STATE_XFER and XFER_Y falls with STATE_BREAK, one delay stage later
XXFERAN XFERA_N STATE_XFER STATE_BREAK RUN_A_EN VDD VSS sg13g2_o21ai_1
XXFERA XFERA XFERA_N VDD VSS sg13g2_inv_1
XXFERB XFERB STATE_XFER STATE_BREAK RUN_B_N VDD VSS sg13g2_a21oi_1

* Recharge
XRECHA RECHA STATE_RECH CLK RUN_A_EN VDD VSS sg13g2_o21ai_1
XRECHBN RECHB_N STATE_RECH CLK VDD VSS sg13g2_nand2_1
XRECHB RECHB RECHB_N RUN_B_EN VDD VSS sg13g2_nand2_1

* Logic clock
* CLKD follows CLK until B is released, so the search logic keeps a clock while EN is low and until the
* pump starts; after that it rises with B's recharge, far from either pulse, and falls with CLK
XCLKDN CLKD_N STATE_RECH RUN_B_N CLK VDD VSS sg13g2_o21ai_1
XCLKD CLKD CLKD_N VDD VSS sg13g2_inv_1

* Precharge
* off until the preset ends, so the first transfers only carry Im
XPREA PREA PULSE CLK PCEN READY VDD VSS sg13g2_and4_1
XPREB PREB PULSE CLK_N PCEN READY VDD VSS sg13g2_and4_1

* Strobe
* Each comparator decides at the end of its own section's pulse and holds until the other's ends.
* During the preset it decides instead at the end of its section's recharge, where TOP is still at
* VDD, so the decision says whether VOUT has risen above VDD.
XSTRAN STRA_N STROBE_EN STATE PRESET CLK VDD VSS sg13g2_a22oi_1
XSTRA STRA STRA_N VDD VSS sg13g2_inv_1
XSTRBN STRB_N STROBE_EN STATE_N PRESET CLK_N VDD VSS sg13g2_a22oi_1
XSTRB STRB STRB_N VDD VSS sg13g2_inv_1

* Wire loads, estimated
C_CLK CLK VSS 3f
C_CLK_N CLK_N VSS 3f
C_PULSE PULSE VSS 2f
C_STATE STATE VSS 3f
C_STATE_XFER STATE_XFER VSS 2f
C_STATE_BREAK STATE_BREAK VSS 2f
C_RUN_A RUN_A_EN VSS 3f
C_RUN_B RUN_B_EN VSS 3f

.ends clock_gen
