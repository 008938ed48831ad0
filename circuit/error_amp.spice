* Error amplifier

.subckt error_amp VDD VSS EN VBN INP INN OUT

* enable inverse
XINV ENB EN VDD VSS sg13g2_inv_1

* reference soft start, about 1 us
XRSS INP REF VSS rhigh w=0.5u l=145u
XCSS REF VSS cap_cmim w=30u l=30u
* The rising EN kicks REF to about 0.43 VDD, just above FB while VOUT sits at its preset VDD.
* A ramp from VSS leaves the pump off for the first microsecond while VOUT sags under load.
XCK REF EN cap_cmim w=26u l=26u
* hold the ramp at zero until EN rises
XMSS REF ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* input pair, 1 uA each, area for offset
* FB sits on the diode side, so a low FB raises OUT
XM1 D1 INN S1 VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2 X REF S2 VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Degeneration cuts gm to about a quarter, so the tail current, and with it the slew rate
* of CTRL, can be higher for the same integrator gain.
XRS1 S1 TAIL VSS rhigh w=0.5u l=31u
XRS2 S2 TAIL VSS rhigh w=0.5u l=31u

* mirror load
XM3 D1 D1 VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4 X D1 VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tail, 2 uA
XM5 TAIL EN TAILS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM6 TAILS VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* output stage, 1 uA, matched to the load diode
XM7 OUT X VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM8 OUT VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Miller compensation, zero near 250 kHz
XRZ X ZC VSS rhigh w=0.5u l=136u
XCC1 ZC OUT cap_cmim w=30u l=16u
XCC2 ZC OUT cap_cmim w=30u l=16u

* off state
XMX X EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMO OUT ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* plate parasitics, estimated
CPSS REF VSS 7f
CPK EN VSS 7f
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

.ends error_amp
