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
* 8u each hold VOUT within a few mV of VDD against 10 uA and charge 2.5 pF in well under a clock period.
XPRV PRESERIES PRESETN VDD WELL sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XPRO VOUT GATE PRESERIES WELL sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* Discharge switch
* 1u empties 2.5 pF from 1.8 V in well under 1 us
XINE ENN EN VDD VSS sg13g2_inv_1
XDIS VOUT ENN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Wire and well loads, estimated
CWW WELL VSS 10f
CWG GATE VSS 3f
CWN GATEN VSS 2f
CWS PRESERIES VSS 2f

.ends output_switch
