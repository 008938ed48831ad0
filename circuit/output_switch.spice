* Output preset and discharge

.subckt output_switch VDD VSS VOUT EN PRESET

* Well switch, higher of VDD and VOUT
XWS1 WELL VOUT VDD WELL sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWS2 WELL VDD VOUT WELL sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Tie WELL to VDD during the preset, when VOUT sits at VDD and both devices above are off
XWS3 WELL GATE VDD WELL sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Gate level shifter on the well
* A static latch supplied from WELL keeps the preset gate exactly at the higher rail for as long as PRESET stays low.
* A bootstrapped gate would leak below VOUT within microseconds. It draws gate charge from VOUT only once, at the end of the preset.
XINP PRESETN PRESET VDD VSS sg13g2_inv_1
XLP1 GATE GATEN WELL WELL sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XLP2 GATEN GATE WELL WELL sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XLN1 GATE PRESET VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLN2 GATEN PRESETN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Preset switch
* Two devices in series, because WELL and GATE float while VOUT is within a threshold of VDD. The VDD-side device
* is then held off by PRESETN, and the VOUT-side device by GATE once VOUT is more than a threshold above VDD.
* The narrow devices and 15 kOhm of rhigh give 20 to 45 kOhm, so the loop, closed during the preset,
* can lift VOUT past VDD, and the switch returns only the excess of Im over the load to VDD. A stiff
* switch would let the loop wind up against it, and a softer one lets VOUT sag so far below VDD before
* Im flows that the first transfers pull BOT below ground.
XPRV PRESET_VDD PRESETN VDD WELL sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPRR PRESET_VDD PRESERIES VSS rhigh w=0.5u l=5.5u
XPRO VOUT GATE PRESERIES WELL sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Discharge switch
* 1u empties 2.5 pF from 1.8 V in well under 1 us
XINE ENN EN VDD VSS sg13g2_inv_1
XDIS VOUT ENN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Wire and well loads, estimated
CWW WELL VSS 10f
CWG GATE VSS 3f
CWN GATEN VSS 2f
CWS PRESERIES VSS 2f
CWV PRESET_VDD VSS 2f

.ends output_switch
