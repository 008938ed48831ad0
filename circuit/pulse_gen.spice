* Precharge one-shot

.subckt pulse_gen VDD VSS EN TRIG CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 PULSE

* Reference current
* The rppd carries VDD less the source-gate voltage of XMREF, and the ramp ends about that same voltage
* below VDD, so the width is close to R C / 7 whatever the supply and the PMOS threshold. The resistor is
* rppd because it spreads 10 % against 25 % for rhigh. About 830 kOhm gives 0.6 to 1.1 uA over the corners.
* XMREF is long and wide enough for the 1:7 mirror to match within a few percent.
XMREF BIASP BIASP VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRREF BIASP REFLOW VSS rppd w=0.5u l=1600u
XMENA REFLOW EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
C_REFLOW REFLOW VSS 2f

* Hold the mirror gate
* the source node swings at every trigger and would kick BIASP through XMSRC otherwise
XCBIAS BIASP VDD cap_cmim w=8u l=8u
C_BIASP BIASP VSS 3f

* Ramp current source
* seven times the reference sets about 0.4 ns per code step at the typical corner
XTRIGINV TRIG_N TRIG VDD VSS sg13g2_inv_1
XMSRC SOURCE BIASP VDD VDD sg13_lv_pmos w=7u l=2u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XMSW RAMP TRIG_N SOURCE VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
C_SOURCE SOURCE VSS 2f
C_TRIG_N TRIG_N VSS 2f

* Offset charge
* SOURCE rests at VDD between pulses and shares its charge onto RAMP at the trigger. This cancels most of
* the fixed ramp capacitance, which would otherwise hold the code-0 pulse above 2.5 ns at slow_cold.
XCSHARE SOURCE VSS cap_cmim w=2.3u l=2.3u

* Ramp reset
XMRST RAMP TRIG_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
C_RAMP RAMP VSS 5f

* Binary capacitor bank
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
* XMSENSE has the threshold of XMREF and holds THRESHOLD up until RAMP comes within about one source-gate
* voltage of VDD, where the 3 to 5 uA of XMLOAD takes over. It is short to keep its gate off the ramp
* capacitance. The load returns to TRIG_N, so it draws current only while TRIG is high.
XMSENSE THRESHOLD RAMP VDD VDD sg13_lv_pmos w=1.2u l=0.5u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMLOAD THRESHOLD VDD TRIG_N VSS sg13_lv_nmos w=0.15u l=3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
C_THRESHOLD THRESHOLD VSS 1f

* Restore the threshold edge
* A small inverter is the only gate on THRESHOLD. It turns the slow fall at code 63 (about 5 ns from 80 %
* to 20 % at slow_cold) into an edge of about 1.4 ns. The trip has no feedback on purpose, since a
* regenerative snap at an instant that no source schedules stopped the sequence bench.
XMENDP ENDED THRESHOLD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMENDN ENDED THRESHOLD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
C_ENDED ENDED VSS 1f

* Pulse
* Round both edges of PULSE through about 0.3 ns of rppd and MIM, so that the time step is already short
* when the end of the pulse reaches the clock generator's flip-flop. A sharp edge from an internal trip
* into that flip-flop stopped the sequence bench with "timestep too small". Both edges shift alike, so the
* width stays.
XPULSE PULSE_GATE TRIG_N ENDED VDD VSS sg13g2_nor2_1
XRPULSE PULSE_GATE PULSE VSS rppd w=0.5u l=40u
XCPULSE PULSE VSS cap_cmim w=2.3u l=2.3u

.ends pulse_gen
