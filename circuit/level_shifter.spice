* Bootstrapped level shifter

.subckt level_shifter VDD VSS IN OUT BOOSTB

* Plate drivers
* inv_1 is enough for the small plate and the pull-down gate
XI1 INB IN VDD VSS sg13g2_inv_1
* inv_4 swings the 5.5 pF plate in about 2 ns
XI2 DRIVE INB VDD VSS sg13g2_inv_4

* Bootstrap capacitors
* CA carries the switch gate charge (about 0.26 pF of SW1 gate), so it is 20 times that load
XCA BOOSTA DRIVE cap_cmim w=30u l=30u m=4
* CB lifts the gates of MN1 and MP1, and on the SW1 drivers the gate of the well bias device
XCB BOOSTB INB cap_cmim w=15u l=15u

* Cross-coupled recharge from VDD
* hv devices because both plates reach 2 VDD; small, since each has a whole half period
XMN1 VDD BOOSTB BOOSTA VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2 VDD BOOSTA BOOSTB VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Start-up diodes
* Diode-connected devices hold both plates near VDD - Vth at power-up, because the cross-coupled pair cannot start from 0 V.
XMN3 VDD VDD BOOSTA VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4 VDD VDD BOOSTB VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Output stage
* 6u charges 0.3 pF in about 1 ns
XMP1 OUT BOOSTB BOOSTA BOOSTA sg13_hv_pmos w=6u l=0.4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* 2u pulls the switch gate down in a few ns
XMN5 OUT INB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Floor keeper
* Holds OUT near VDD while IN has stayed high since power-up and BOOSTA has sagged to a diode below VDD, so a
* switch stays off without a boost. Its gate on BOOSTA turns it off whenever the plate is boosted or recharged.
XMF OUT BOOSTA VDD BOOSTA sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* Plate parasitics, estimated
* bottom plates at 0.01 fF/um2, top plates at 0.005 fF/um2
CPA DRIVE VSS 36f
CPB INB VSS 2.3f
CTA BOOSTA VSS 18f
CTB BOOSTB VSS 1.1f

* Wire and well loads, estimated
* BOOSTA includes the n-well of MP1
CWA BOOSTA VSS 15f
* BOOSTB includes the route to the flying pair's well bias device
CWB BOOSTB VSS 10f
CWO OUT VSS 10f

.ends level_shifter
