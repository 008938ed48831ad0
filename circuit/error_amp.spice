* Error amplifier

.subckt error_amp VDD VSS EN READY VBN INP INN OUT

* enable inverse
XINV ENB EN VDD VSS sg13g2_inv_1

* Reference during the preset
* While PRESET holds VOUT near VDD, the divider sits on its 1.5 V ratio (2/5) and REF on the same ratio
* of VDD, from a string of the divider's own unit, so the loop runs closed and sets Im to the load. The
* bottom units are 7 % long, which puts the target 4 % above VDD, so VOUT rises past VDD, which ends
* the preset, once Im has reached the load. The 2/5 ratio keeps the input pair at 0.44 V or more even
* at 1.08 V.
XPRE PRESET READY EN VDD VSS sg13g2_nor2b_1
XU1 VDD S1A VSS rhigh w=0.5u l=20u
XU2 S1A S1B VSS rhigh w=0.5u l=20u
XU3 S1B TAP VSS rhigh w=0.5u l=20u
XU4 TAP S1C VSS rhigh w=0.5u l=21.4u
XU5 S1C FOOT VSS rhigh w=0.5u l=21.4u
XFOOT FOOT PRESET VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTAP TAP PRESET REF VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* hold the ramp at zero until EN rises
XMSS REF ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Soft start
* About 240 kOhm and the switch against 1.4 pF of REF give 0.35 us, so the ramp stays within 0.5 us
* at slow_cold; the switch opens the path to VREF until READY
XRSS INP RAMP_IN VSS rhigh w=0.5u l=88u
XSWN RAMP_IN READY REF VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSWP RAMP_IN READY_N REF VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRDYINV READY_N READY VDD VSS sg13g2_inv_1
XCSS REF VSS cap_cmim w=30u l=30u

* input pair, 1 uA each, area for offset
* FB sits on the diode side, so a low FB raises OUT
XM1 D1 INN S1 VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2 D2 REF S2 VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Degeneration cuts gm to about a quarter, so the tail current, and with it the slew rate
* of CTRL, can be higher for the same integrator gain.
* 91 kOhm at 38 times the area of 0.5u/31u, because their mismatch reaches FB in full
XRS1 S1 TAIL VSS rhigh w=3u l=198u
XRS2 S2 TAIL VSS rhigh w=3u l=198u

* Fast acquisition during the preset
* CTRL starts at zero and must reach the level of the load before the preset ends. While PRESET holds,
* the degeneration is shorted and the tail current is tripled, so the integrator slews faster; the
* preset switch's load keeps that loop stable.
XDEGS S1 PRESET S2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM5P TAIL PRESET TAILP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM6P TAILP VBN VSS VSS sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* mirror load, degenerated
* The pair refers load mismatch to FB with a gain of about 2. About 118 kOhm under each side drops
* 0.15 V, which divides the devices' threshold mismatch by about 3 and still leaves 0.12 V across
* the pair at slow_cold. More than 8 um2 each lowers the mirror pole and costs loop phase margin.
XM3 D3 D1 P1 VDD sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM4 X D1 P2 VDD sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRP1 VDD P1 VSS rhigh w=2u l=170u
XRP2 VDD P2 VSS rhigh w=2u l=170u

* Drain levels
* X sits at the gate level of the output device, which has no source resistor so that the Miller
* stage keeps its gm, and so X sits about 0.16 V above D1. XRX and XRY move both pair drains and both
* load drains to nearly equal levels, because the pair's low intrinsic gain turns each 10 mV of
* difference into about 0.45 mV at FB. XRX is 14 kOhm above XRY, which centres the residue at
* -0.8 to 0.9 mV over the corners at 1 and 10 uA.
XRX X D2 VSS rhigh w=0.5u l=45u
XRY D3 D1 VSS rhigh w=0.5u l=39.9u

* Short the load resistors until READY
* With the tail tripled they would drop 0.5 V and take the pair out of saturation.
XSP1 P1 READY VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSP2 P2 READY VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSX X READY_N D2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSY D3 READY_N D1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tail, 2 uA
XM5 TAIL EN TAILS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM6 TAILS VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* output stage, 1 uA, matched to the load diode
* W/L of the load at about 1 um2 of gate, since gate area at X lowers the pole under Rz
XM7 OUT X VDD VDD sg13_lv_pmos w=1.4u l=0.7u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
XM8 OUT VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Miller compensation, zero near 250 kHz
XRZ X ZC VSS rhigh w=0.5u l=136u
XCC1 ZC OUT cap_cmim w=30u l=16u
XCC2 ZC OUT cap_cmim w=30u l=16u

* off state
XMX X EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMO OUT ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* plate parasitics, estimated
CPSS REF VSS 9f
CPR RAMP_IN VSS 2f
CPT TAP VSS 2f
CPZ ZC VSS 4f
CPO OUT VSS 8f

* estimated wire loads
CW1 D1 VSS 2f
CW2 X VSS 2f
CW3 TAIL VSS 2f
CW4 TAILS VSS 1f
CW5 ZC VSS 2f
CW6 OUT VSS 3f
CW7 ENB VSS 2f
CW8 S1 VSS 1f
CW9 S2 VSS 1f
CW10 TAILP VSS 1f
CW11 P1 VSS 1f
CW12 P2 VSS 1f
CW13 D2 VSS 1f
CW14 D3 VSS 1f

.ends error_amp
