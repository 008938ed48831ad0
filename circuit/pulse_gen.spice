* Precharge one-shot

.subckt pulse_gen VDD VSS EN TRIG CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 PULSE

* Reference current
* rhigh of about 1.7 MOhm sets 0.25 uA through the diode; off with EN low
XMREF BIASP BIASP VDD VDD sg13_lv_pmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XRREF BIASP REFLOW VSS rhigh w=0.5u l=560u
XMENA REFLOW EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
C_BIASP BIASP VSS 3f
C_REFLOW REFLOW VSS 2f

* Ramp current source
* twelve times the reference device gives 3 uA, switched in while TRIG is high
XTRIGINV TRIG_N TRIG VDD VSS sg13g2_inv_1
XMSRC SOURCE BIASP VDD VDD sg13_lv_pmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMSW RAMP TRIG_N SOURCE VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
C_SOURCE SOURCE VSS 2f
C_TRIG_N TRIG_N VSS 2f

* Ramp reset
* holds the bank empty while TRIG is low; sized to empty the full bank well within the 100 ns re-arm time
XMRST RAMP TRIG_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
C_RAMP RAMP VSS 5f

* Binary capacitor bank
* 1.6 um units of about 5 fF add about 0.5 ns each at the ramp current;
* bottom plates sit on RAMP so each switched node carries only the lighter top-plate parasitic
XC0 TOP0 RAMP cap_cmim w=1.6u l=1.6u m=1
XC1 TOP1 RAMP cap_cmim w=1.6u l=1.6u m=2
XC2 TOP2 RAMP cap_cmim w=1.6u l=1.6u m=4
XC3 TOP3 RAMP cap_cmim w=1.6u l=1.6u m=8
XC4 TOP4 RAMP cap_cmim w=1.6u l=1.6u m=16
XC5 TOP5 RAMP cap_cmim w=1.6u l=1.6u m=32
* switch width grows with the bit so that no bit lags the ramp by more than a few ps
XS0 TOP0 CODE0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1 TOP1 CODE1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS2 TOP2 CODE2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS3 TOP3 CODE3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS4 TOP4 CODE4 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS5 TOP5 CODE5 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Plate parasitics, estimated
C_BANK_BOTTOM RAMP VSS 1.7f
C_TOP0 TOP0 VSS 0.5f
C_TOP1 TOP1 VSS 0.6f
C_TOP2 TOP2 VSS 0.7f
C_TOP3 TOP3 VSS 0.9f
C_TOP4 TOP4 VSS 1.2f
C_TOP5 TOP5 VSS 1.8f

* Threshold
* weak pull-up puts the trip point near the NMOS threshold and limits crossing current on slow ramps
XMTHP THRESHOLD_N RAMP VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMTHN THRESHOLD_N RAMP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
C_THRESHOLD_N THRESHOLD_N VSS 1f

* Pulse
* PULSE is TRIG until the ramp trips the threshold; TRIG falls once the clock generator has seen the
* pulse end, and only then does the reset lift THRESHOLD_N again, so the gate cannot glitch. No flip-flop
* and no hysteresis loop: every node is driven at all times.
XPULSE PULSE TRIG THRESHOLD_N VDD VSS sg13g2_and2_1

.ends pulse_gen
