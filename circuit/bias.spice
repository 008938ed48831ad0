* Bias generator

.subckt bias VDD VSS EN VBN VBP VCASC VBPRE

* enable inverse
XINV ENB EN VDD VSS sg13g2_inv_1

* beta multiplier core, 0.5 uA per branch
* unit diode w=1u l=2u defines VBN
XMN1 VBN VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* four units beside it give the ratio of 4
XMN2A VBP VBN NSRC VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2B VBP VBN NSRC VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2C VBP VBN NSRC VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2D VBP VBN NSRC VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* sets 0.5 uA from n Vt ln4
XRB NSRC VSS VSS rppd w=0.5u l=265u
* diode w=2u l=2u defines VBP
XMP1 VBP VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP2 VBN VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* start-up
* weak pull-up, about 0.1 uA once running
XMS1 START ENB VDD VDD sg13_lv_pmos w=0.15u l=50u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* pulls START low once VBN is up
XMS2 START VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* kicks the PMOS mirror on
XMS3 VBP START VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* VBPRE branch, 1 uA
XMN3 VBPRE VBN VSS VSS sg13_lv_nmos w=1.6u l=2u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMP3 VBPRE VBPRE VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* VCASC branch, 2 uA
XMN4 VCASC VBN VSS VSS sg13_lv_nmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* 0.15 V drop, same material as RB so the drop is a fixed multiple of n Vt ln4
XRC VDD CSRC VSS rppd w=0.5u l=139u
* cascode replica at the steering cascode's current density (w=40u at 10 uA)
XMP4 VCASC VCASC CSRC VDD sg13_lv_pmos w=9u l=0.5u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u

* VCASC decoupling, about 10 pF at the operating point
* Three fifths of it hang on ENB instead of VDD, so the falling ENB kicks VCASC from VDD to
* near its final level. Slewing 10 pF with the 2 uA branch alone would take 3 us.
XMC1 VDD VCASC VDD VDD sg13_lv_pmos w=60u l=10u ng=6 as=6.8p ad=6.8p ps=41.4u pd=41.4u
XMC2 ENB VCASC ENB ENB sg13_lv_pmos w=90u l=10u ng=9 as=10.2p ad=10.2p ps=61.4u pd=61.4u

* off levels while EN is low
XMO1 VBN ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMO2 START ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMO3 VBP EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMO4 VBPRE EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMO5 VCASC EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire loads
CW1 NSRC VSS 2f
CW2 START VSS 2f
CW3 CSRC VSS 2f
CW4 ENB VSS 3f

.ends bias
