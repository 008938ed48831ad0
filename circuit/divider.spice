* Output divider

.subckt divider VOUT VSS EN SEL FB

* footer select
* The block has no VDD pin, so the select inverters run from EN, and both footers are off
* while EN is low.
XINV1 SELB SEL EN VSS sg13g2_inv_1
XINV2 SELBUF SELB EN VSS sg13g2_inv_1

* string of 10 units, 360 kOhm each
* FB is a fixed tap with 6 units above it. The footer picks 3 units below (1/3, 1.8 V) or
* 4 units below (2/5, 1.5 V), so no switch sits between the string and FB. A switched tap
* near 0.4 V barely conducts through an hv device and left FB floating during start-up.
XR1 N1 N0 VSS rhigh w=0.5u l=111u
XR2 N2 N1 VSS rhigh w=0.5u l=111u
XR3 N3 N2 VSS rhigh w=0.5u l=111u
XR4 FB N3 VSS rhigh w=0.5u l=111u
XR5 N5 FB VSS rhigh w=0.5u l=111u
XR6 N6 N5 VSS rhigh w=0.5u l=111u
XR7 N7 N6 VSS rhigh w=0.5u l=111u
XR8 N8 N7 VSS rhigh w=0.5u l=111u
XR9 N9 N8 VSS rhigh w=0.5u l=111u
XR10 VOUT N9 VSS rhigh w=0.5u l=111u

* footers, under 1 kOhm against 1.08 MOhm
XMF15 N0 SELB VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMF18 N1 SELBUF VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* FB hold while EN is low
* A PMOS is the only switch that EN alone can turn on here. It keeps FB within a threshold
* of VSS, which protects the amplifier's input gate.
XMH VSS EN FB FB sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* speed-up capacitor
* FB sees about 0.8 MOhm against the gate and resistor capacitance, a pole near 3 MHz.
* CFF from VOUT restores the high-frequency ratio.
XCFF FB VOUT cap_cmim w=6.2u l=6.2u

* plate parasitics, estimated
CPF FB VSS 0.2f
CPV VOUT VSS 0.4f

* estimated wire loads
CW1 N0 VSS 2f
CW2 N1 VSS 2f
CW3 FB VSS 3f

.ends divider
