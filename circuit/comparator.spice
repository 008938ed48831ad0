* Auto-zeroed calibration comparator

.subckt comparator VDD VSS EN ZERO CLK INP INN OUT

* Coupling capacitors
* TOP and VOUT stay far above the supply, so only their steps reach the thin-oxide front end. No divider
* capacitor to VSS is added, since every offset behind the coupling grows by the attenuation.
* about 41 fF each, three times the gate and wiring at XP, and 5 % of TOP's own parasitics
XCCP INP XP cap_cmim w=5u l=5u
XCCN INN XN cap_cmim w=5u l=5u

* Phase logic
* The latch evaluates from the strobe until ZERO rises and is reset for the whole auto-zero. The rise
* of ZERO comes through an RC delay of about 1.3 ns to the gate threshold, since XFER follows the strobe
* by only 1.8 ns at fast_hot. Its fall opens the switches at once, because the recharge starts 3 ns later.
* 24 kOhm and 79 fF
XZEROR ZERO ZERO_RC VSS rhigh w=0.5u l=9u
XZEROC ZERO_RC VSS cap_cmim w=7u l=7u
XEVAL EVAL ZERO_RC CLK VDD VSS sg13g2_nor2b_1
XEVALN EVAL_N EVAL VDD VSS sg13g2_inv_1
XZEROEN ZERO_EN ZERO ZERO_RC EN VDD VSS sg13g2_and3_1

* Input pair
* the auto-zero removes its threshold mismatch, and L of 0.5 um keeps the beta mismatch left over small
XM1 DP XP TAIL VSS sg13_lv_nmos w=4u l=0.5u
XM2 DN XN TAIL VSS sg13_lv_nmos w=4u l=0.5u
* short, so the decision is made well inside the gap from the strobe to ZERO
XMT TAIL EVAL VSS VSS sg13_lv_nmos w=1u l=0.13u
* about 16 uA during the auto-zero at tt, and only while calibration runs
XMZ TAIL ZERO_EN VSS VSS sg13_lv_nmos w=0.3u l=0.5u

* Pair loads
* They reset DP and DN to VDD before each strobe and set the pair current during the auto-zero.
* long and weak, so they hardly slow the evaluation
XMRP DP VSS VDD VDD sg13_lv_pmos w=1u l=5u
XMRN DN VSS VDD VDD sg13_lv_pmos w=1u l=5u

* Auto-zero switches
* Each device of the pair is diode-connected while its section delivers, so its own threshold is
* stored on the coupling capacitor.
* smallest device, for the least charge injection
XSZP XP ZERO_EN DP VSS sg13_lv_nmos w=0.3u l=0.13u
XSZN XN ZERO_EN DN VSS sg13_lv_nmos w=0.3u l=0.13u

* Idle clamps
* XP and XN are held at VSS outside calibration. Left floating, they follow TOP and VOUT below VSS when
* EN falls and the output discharges, and the auto-zero switches would then see more than VDD.
XENN EN_N EN VDD VSS sg13g2_inv_1
* smallest device, off and matched during calibration
XTP XP EN_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XTN XN EN_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* Latch
* Its offset reaches the input divided by the gain of the pair's integration. Twice this width could not
* decide before ZERO rose, so it is matched through L instead.
XMLNP OP ON VSS VSS sg13_lv_nmos w=2u l=0.5u
XMLNN ON OP VSS VSS sg13_lv_nmos w=2u l=0.5u
XMLPP OP ON LTAIL VDD sg13_lv_pmos w=2u l=0.5u
XMLPN ON OP LTAIL VDD sg13_lv_pmos w=2u l=0.5u
* supply switch, as wide as the latch devices
XMLT LTAIL EVAL_N VDD VDD sg13_lv_pmos w=2u l=0.13u

* Kick compensation
* MOS capacitors, equal on both drains
XKP EVAL_N DP EVAL_N VSS sg13_lv_nmos w=0.6u l=0.13u
XKN EVAL_N DN EVAL_N VSS sg13_lv_nmos w=0.6u l=0.13u

* Latch release
* hold OP and ON low until the pair pulls its drain down, and L of 1 um for matching
XMDP OP DP VSS VSS sg13_lv_nmos w=2u l=1u
XMDN ON DN VSS VSS sg13_lv_nmos w=2u l=1u

* Hold latch
XOUT OUT ON OUT_N VDD VSS sg13g2_nor2_1
XOUTN OUT_N OP OUT VDD VSS sg13g2_nor2_1

* Wire loads, estimated
C_XP XP VSS 2f
C_XN XN VSS 2f
C_DP DP VSS 1f
C_DN DN VSS 1f

.ends comparator
