* Pump current source

.subckt current_source VDD VSS EN CTRL VBN MID

* V-to-I, about 75 kOhm of degeneration
XM1 G CTRL S1 VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRD S1 S2 VSS rhigh w=0.5u l=23u

* current limit, 12 units of VBN, 6 uA and 24 uA at the output
* Drain voltage and the PTAT bias raise this by half at the fast hot corner, so the limit
* stays under 40 uA there.
XML1 S2 VBN S3 VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XML2 S2 VBN S3 VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XME S3 EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* mirror 1:4, short and wide for 0.15 V at 40 uA
XMP0 G G VDD VDD sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP1 MID G VDD VDD sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP2 MID G VDD VDD sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP3 MID G VDD VDD sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP4 MID G VDD VDD sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* off state
XMOFF G EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* estimated wire loads
CW1 G VSS 5f
CW2 S1 VSS 2f
CW3 S2 VSS 2f
CW4 S3 VSS 2f
CW5 MID VSS 5f

.ends current_source
