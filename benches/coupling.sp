* Flying pair coupling and plate parasitics

.param target=1.8

* Supplies and bias
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VVOUT VOUT 0 {target}
VMID MID 0 {vdd-0.3}
VVCASC VCASC 0 {vdd-0.6}
VVBPRE VBPRE 0 {vdd-0.55}

* Every switch open: SW1 and SW4 gates at the driver's high level, the SW1 drivers' other plates at VDD,
* recharge, transfer and precharge low
VG1A G1A 0 {2*vdd}
VG4A G4A 0 {2*vdd}
VG1B G1B 0 {2*vdd}
VG4B G4B 0 {2*vdd}
VBOOST1A BOOST1A 0 {vdd}
VBOOST1B BOOST1B 0 {vdd}
VRECHA RECHA 0 0
VRECHB RECHB 0 0
VXFERA XFERA 0 0
VXFERB XFERB 0 0
VPREA PREA 0 0
VPREB PREB 0 0

* Plates: the delivering section lifted above VDD, the other recharged
* Both plates of the driven section move together, so the flying capacitor carries no current.
VTA TOPA 0 dc {vdd+0.5} ac 1
VBA BOTA 0 dc 0.5 ac 1
VTB TOPB 0 dc {vdd} ac 0
VBB BOTB 0 dc 0 ac 0

XDUT VDD VSS VOUT MID VCASC VBPRE G1A G4A G1B G4B BOOST1A BOOST1B RECHA RECHB XFERA XFERB PREA PREB TOPA TOPB BOTA BOTB flying_pair

.control
set num_threads=1
let w = 2 * pi * 1e6

* Drive section A, hold section B
ac lin 1 1meg 1meg
let top_a_ff = abs(imag(i(vta))) / w * 1e15
let bot_a_ff = abs(imag(i(vba))) / w * 1e15
let a_to_b_ff = abs(imag(i(vtb) + i(vbb))) / w * 1e15

* Drive section B, hold section A
alter @vta[acmag] = 0
alter @vba[acmag] = 0
alter @vtb[acmag] = 1
alter @vbb[acmag] = 1
ac lin 1 1meg 1meg
let top_b_ff = abs(imag(i(vtb))) / w * 1e15
let bot_b_ff = abs(imag(i(vbb))) / w * 1e15
let b_to_a_ff = abs(imag(i(vta) + i(vba))) / w * 1e15

* Report the worse section and the worse direction
* Vectors of the first analysis stay in its own plot, ac1.
let top_a_ff = ac1.top_a_ff
let bot_a_ff = ac1.bot_a_ff
let a_to_b_ff = ac1.a_to_b_ff
let top_ff = top_a_ff * (top_a_ff ge top_b_ff) + top_b_ff * (top_a_ff lt top_b_ff)
let bot_ff = bot_a_ff * (bot_a_ff ge bot_b_ff) + bot_b_ff * (bot_a_ff lt bot_b_ff)
let coupling_ff = a_to_b_ff * (a_to_b_ff ge b_to_a_ff) + b_to_a_ff * (a_to_b_ff lt b_to_a_ff)
print top_a_ff bot_a_ff top_b_ff bot_b_ff a_to_b_ff b_to_a_ff
print top_ff bot_ff coupling_ff
.endc

.end
