* Flying capacitor pair

.subckt flying_pair VDD VSS VOUT MID VCASC VBPRE G1A G4A G1B G4B RECHA RECHB XFERA XFERB PREA PREB TOPA TOPB BOTA BOTB

* Section A

* Flying capacitor, 30 units of 30 x 30 um
XCA TOPA BOTA cap_cmim w=30u l=30u m=30

* Recharge switches
* SW1 sits with its n-well at VOUT during recharge; 200u keeps it near 550 Ohm at slow_cold with that back bias
XSW1A TOPA G1A VDD WELLA sg13_hv_pmos w=200u l=0.4u ng=20 as=41p ad=38p ps=228.2u pd=207.6u
* 20u adds about 40 Ohm
XSW2A BOTA RECHA VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* Delivery switch
* carries at most 40 uA; 8u keeps its drop near 10 mV at 10 uA and its gate feedthrough small
XSW4A VOUT G4A TOPA WELLA sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* Well switch, higher of TOP and VOUT
* 4u lets the well settle within a few periods after start-up
XWS1A WELLA VOUT TOPA WELLA sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XWS2A WELLA TOPA VOUT WELLA sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Hold the well against the SW1 gate swing while TOP and VOUT are within a threshold of each other,
* when both well switch devices are off and the well would drop below the p+ diffusions.
XCWA WELLA VSS cap_cmim w=15u l=15u

* Steering cascode
XCASA BOTA CASCGA MID VDD sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* Cascode gate driver
* The pull-up is weaker than the pull-down, so the incoming cascode turns on before the outgoing one lets go.
XCGNA CASCGA XFERA VCASC VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCGPA CASCGA XFERA VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* Precharge source and switch
* 30 times the 1u/1u bias diode, about 30 uA
XPRSA PRESRCA VBPRE VDD VDD sg13_lv_pmos w=30u l=1u ng=2 as=10.2p ad=5.7p ps=61.36u pd=30.76u
XPRIA PRENA PREA VDD VSS sg13g2_inv_1
XPRWA BOTA PRENA PRESRCA VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Section B, a copy of section A

* Flying capacitor, 30 units of 30 x 30 um
XCB TOPB BOTB cap_cmim w=30u l=30u m=30

* Recharge switches
XSW1B TOPB G1B VDD WELLB sg13_hv_pmos w=200u l=0.4u ng=20 as=41p ad=38p ps=228.2u pd=207.6u
XSW2B BOTB RECHB VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* Delivery switch
XSW4B VOUT G4B TOPB WELLB sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* Well switch, higher of TOP and VOUT
XWS1B WELLB VOUT TOPB WELLB sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XWS2B WELLB TOPB VOUT WELLB sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCWB WELLB VSS cap_cmim w=15u l=15u

* Steering cascode
XCASB BOTB CASCGB MID VDD sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* Cascode gate driver
XCGNB CASCGB XFERB VCASC VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCGPB CASCGB XFERB VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* Precharge source and switch
XPRSB PRESRCB VBPRE VDD VDD sg13_lv_pmos w=30u l=1u ng=2 as=10.2p ad=5.7p ps=61.36u pd=30.76u
XPRIB PRENB PREB VDD VSS sg13g2_inv_1
XPRWB BOTB PRENB PRESRCB VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends flying_pair
