* Flying capacitor pair

.subckt flying_pair VDD VSS VOUT MID VCASC VBPRE G1A G4A G1B G4B BOOST1A BOOST1B RECHA RECHB XFERA XFERB PREA PREB TOPA TOPB BOTA BOTB

* Section A

* Flying capacitor, 30 units of 30 x 30 um
XCA TOPA BOTA cap_cmim w=30u l=30u m=30

* Recharge switches
* SW1's own gate swing pulls the floating well about 0.4 V below 2 VDD during recharge, which keeps its back
* bias near that of a well at VOUT. 200u gives 274 Ohm at slow_cold with the well at 1.62 V (1.83 kOhm if the
* well stayed at 2 VDD), so the hold capacitor must not grow.
XSW1A TOPA G1A VDD WELLA sg13_hv_pmos w=200u l=0.4u ng=20 as=41p ad=38p ps=228.2u pd=207.6u
* 20u adds about 40 Ohm
XSW2A BOTA RECHA VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* Delivery switch
* carries at most 40 uA; 8u keeps its drop near 10 mV at 10 uA and its gate feedthrough small
XSW4A VOUT G4A TOPA WELLA sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* Well bias from the SW1 driver
* Shares its gate with the driver's output device, so it ties the well to G1A at about 2 VDD from the fall
* of RECHA through the delivery. During recharge it is off and the well floats.
* At the fall of RECHA it conducts for about a ns before G1A rises and takes charge from the well.
* 2u refills the well within a few ns
XWBA WELLA BOOST1A G1A WELLA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Well floor, higher of TOP and VOUT
* Sets the well only before the drivers first run, while BOOST1A is still low
XWS1A FLOORA VOUT TOPA FLOORA sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XWS2A FLOORA TOPA VOUT FLOORA sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Two links in series, one always off while the drivers run, since a well at 2 VDD would otherwise
* discharge through the floor switch into TOP and VOUT. Long, so that the short overlap at each RECHA
* edge, when both conduct, passes little charge.
XFL1A LINKA BOOST1A FLOORA WELLA sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XFL2A WELLA G1A LINKA WELLA sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Hold the floating well against the SW1 gate swing during recharge
XCWA WELLA VSS cap_cmim w=15u l=15u

* Steering cascode
XCASA BOTA CASCGA MID VDD sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* Cascode gate driver
* The pull-up is weaker than the pull-down, so the incoming cascode turns on before the outgoing one lets go.
* The pull-down has only VDD less VCASC of gate drive, near the threshold of a slow NMOS. At 4u the incoming
* cascode took Im about 25 ns late at slow_cold, so it is 12u.
XCGNA CASCGA XFERA VCASC VSS sg13_lv_nmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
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

* Well bias from the SW1 driver
XWBB WELLB BOOST1B G1B WELLB sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Well floor, higher of TOP and VOUT
XWS1B FLOORB VOUT TOPB FLOORB sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XWS2B FLOORB TOPB VOUT FLOORB sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XFL1B LINKB BOOST1B FLOORB WELLB sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XFL2B WELLB G1B LINKB WELLB sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCWB WELLB VSS cap_cmim w=15u l=15u

* Steering cascode
XCASB BOTB CASCGB MID VDD sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* Cascode gate driver
XCGNB CASCGB XFERB VCASC VSS sg13_lv_nmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XCGPB CASCGB XFERB VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* Precharge source and switch
XPRSB PRESRCB VBPRE VDD VDD sg13_lv_pmos w=30u l=1u ng=2 as=10.2p ad=5.7p ps=61.36u pd=30.76u
XPRIB PRENB PREB VDD VSS sg13g2_inv_1
XPRWB BOTB PRENB PRESRCB VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends flying_pair
