* Loop bench: regulation loop gain with the pump frozen in phase A
.include ../circuit/bias.spice
.include ../circuit/error_amp.spice
.include ../circuit/divider.spice
.include ../circuit/current_source.spice
.include ../circuit/flying_pair.spice
.include ../circuit/output_switch.spice

.param target=1.8 iload=1e-5 vdd=1.2 vref=0.6

* Supply through 2 Ohm and 1 nH
vsup vsup 0 {vdd}
rsup vsup vsup_r 2
lsup vsup_r vdd_ip 1n

* Reference through 10 kOhm
vref_src vref_s 0 {vref}
rref vref_s vref_pin 10k

* Static controls of phase A
ven en 0 {vdd}
vsel sel 0 {target > 1.65 ? vdd : 0}
vpreset preset 0 0
vrecha recha 0 0
vrechb rechb 0 {vdd}
vxfera xfera 0 {vdd}
vxferb xferb 0 0
vprea prea 0 0
vpreb preb 0 0

* Frozen switch gates: SW1A and SW4B off, SW4A and SW1B on
vg1a g1a 0 {2*vdd}
vg4a g4a 0 0
vg1b g1b 0 0
vg4b g4b 0 {2*vdd}
* Other plates of the SW1 drivers, which bias the wells
vboost1a boost1a 0 {vdd}
vboost1b boost1b 0 {2*vdd}

* Blocks of the loop
xbias vdd_ip 0 en vbn vbp vcasc vbpre bias
xdiv vout 0 en sel fb divider
xamp vdd_ip 0 en en vbn vref_pin fb ctrl_amp error_amp
xsrc vdd_ip 0 en ctrl vbn mid current_source
xpair vdd_ip 0 vout mid vcasc vbpre g1a g4a g1b g4b boost1a boost1b recha rechb xfera xferb prea preb topa topb bota botb flying_pair
xout vdd_ip 0 vout en preset output_switch
xcout1 vout 0 cap_cmim w=25.7u l=25.7u
xcout2 vout 0 cap_cmim w=25.7u l=25.7u
cvout_wire vout 0 60f
rload vout 0 {target/iload}

* Bench-only DC path across the delivering flying capacitor
vfly topa_dc bota {vdd}
lfly topa topa_dc 1e6

* Loop break at CTRL, Tian double injection
vinj ctrl ctrl_amp dc 0 ac 1
iinj 0 ctrl dc 0 ac 0

* Operating point iteration limits
* Allow 400 Newton iterations for each gmin step. While gmin stepping loads every node, the amplifier's
* gain node holds CTRL at its rail, and at slow_cold the default 50 iterations a step did not always
* bring the loop back out, so the operating point fell to the transient fallback.
.option itl2=400
* Add 100 pS across each device junction in place of 1 pS: at slow_cold gmin and source stepping failed in
* three of four runs, and the transient fallback cannot ramp the 1 MH inductor, so the operating point
* ended with VOUT near 0 V. The tt and fast_hot runs give the same margins with 100 pS as with 1 pS.
.option gmin=1e-10

.control
save v(ctrl) i(vinj) v(vout) v(mid) v(bota)
op
print v(vout) v(ctrl) v(mid) v(bota)

* Inject a voltage, then a current
ac dec 40 1k 1g
let v_volt = v(ctrl)
let i_volt = i(vinj)
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 40 1k 1g
let v_curr = v(ctrl)
let i_curr = i(vinj)

* Combine the two runs into the loop gain
let loop_gain = -1 / (1 - 1 / (2 * (ac1.i_volt * v_curr - ac1.v_volt * i_curr) + ac1.v_volt + i_curr))
let gain_db = db(loop_gain)
let phase_deg = 180 / pi * cph(loop_gain)
meas ac ugf when gain_db=0 cross=last
meas ac phase_ugf find phase_deg at=ugf
meas ac f180 when phase_deg=-180 cross=last
meas ac gain180 find gain_db at=f180
let pm_deg = 180 + phase_ugf
let ugf_khz = ugf / 1e3
let gm_db = -gain180
print pm_deg ugf_khz gm_db

* Report the simulation time
rusage time
.endc
.end
