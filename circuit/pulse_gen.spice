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
* twelve times the reference device gives 3 uA, switched in only while PULSE is high
XMSRC SOURCE BIASP VDD VDD sg13_lv_pmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMSW RAMP PULSE_N SOURCE VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
C_SOURCE SOURCE VSS 2f

* Ramp reset
* sized to empty the full bank well within the 100 ns re-arm time
XMRST RAMP PULSE_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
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
XTHRESHOLD THRESHOLD THRESHOLD_N VDD VSS sg13g2_inv_1
C_THRESHOLD_N THRESHOLD_N VSS 1f
C_THRESHOLD THRESHOLD VSS 1f

* Threshold hysteresis
* a second pull-down joins once THRESHOLD rises, so the reset edge snaps even on the slowest ramp;
* keep it weak: a minimum-length device here made ngspice stall at the snap
XMHYST1 THRESHOLD_N THRESHOLD HYSTERESIS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMHYST2 HYSTERESIS RAMP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Pulse flip-flop
XRESET RESET_B THRESHOLD_N EN VDD VSS sg13g2_and2_1
XPULSE PULSE PULSE_N TRIG VDD RESET_B VDD VSS sg13g2_dfrbp_1
C_PULSE_N PULSE_N VSS 2f

.ends pulse_gen
