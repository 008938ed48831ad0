* Comparator offset with kickback

.include ../circuit/comparator.spice

.param vdd=1.2 vcm=1.8 span=16m trials=10 period=200n tstart=200n
.param tcal={tstart + trials*period}
.param tbad={tcal + period}
.param tstop={tbad + 3*period}
.csparam tstart={tstart}
.csparam tcal={tcal}
.csparam tbad={tbad}
.csparam tstop={tstop}
.csparam period={period}

* Supply
VVDD supply 0 {vdd}
RVDD supply supply_l 2
LVDD supply_l vdd 1n
CVDD vdd 0 10p

* Strobe and auto-zero
* CLK rises at every trial boundary and ZERO 1.8 ns later, the shortest gap from STR to XFER in the
* clock generator (fast_hot; about 3 ns at tt and 5 ns at slow_cold).
VCLKRAW clk_raw 0 pulse(0 {vdd} {tstart - period - 1n} 2n 2n 96n {period})
VSTROBE strobe_window 0 pwl(0 1 {tbad + period/2} 1 {tbad + period/2 + 2n} 0)
BCLK clk_src 0 v=v(clk_raw)*v(strobe_window)
RCLK clk_src clk 1k
VZERO zero_src 0 pulse(0 {vdd} 0.8n 2n 2n 98.2n {period})
RZERO zero_src zero 1k
VEN en_src 0 pwl(0 {vdd} {tbad + period/2} {vdd} {tbad + period/2 + 2n} 0)
REN en_src en 1k

* INN: VOUT on its 3.3 pF
VVOUT vout_src 0 {vcm}
RVOUT vout_src inn 10k
CVOUT inn 0 3.3p

* INP: TOP on its 0.8 pF of plate parasitics
* TOP follows VOUT while the section delivers, falls to VDD at recharge, and the precharge lifts it to
* VOUT plus the trial step; it floats from 4 ns before the strobe until SW4 closes after ZERO.
VRECH rech 0 pulse(0 1 104n 2n 30n 54n {period})
VTRIAL trial 0 pulse(0 1 160n 30n 2n 14n {period})
* The trial after the search is 0.5 V high, an overdrive for the stress check.
VBAD bad 0 pwl(0 0 {tbad - 60n} 0 {tbad - 55n} 1 {tbad + 10n} 1 {tbad + 15n} 0)
BTOP top_src 0 v=v(vout_src) + (v(dv) + 0.5*v(bad))*v(trial) - (v(vout_src) - v(supply))*v(rech)
VFLOAT float 0 pulse(1 0 196n 0.1n 0.1n 7.7n {period})
STOP top_src inp float 0 switch_top
.model switch_top sw vt=0.5 vh=0.1 ron=500 roff=1e13
CTOP inp 0 0.8p

* Device under test
XDUT vdd 0 en zero clk inp inn out comparator
COUT out 0 10f

* Trial step, bisected
* After each decision the step halves and moves against it: OUT high reads INP above INN, so the
* next trial lowers INP.
VUPDATE update 0 pulse(0 1 {tstart + 40n} 0.1n 0.1n 20n {period})
BSTEP 0 dv i=v(update)*(time < {tcal} ? 1 : 0)*(v(out) > {vdd/2} ? -1 : 1)*{span}*pow(0.5, floor((time - {tstart})/{period}) + 1)/20.1n
CSTEP dv 0 1
RSTEP dv 0 1e15

.control
set num_threads=1
save all

* Bisect at 1.8 V
echo "comparator_offset: bisecting at 1.8 V"
tran 0.05n $&tstop 0 0.5n
let t_probe = tcal - period - 1n
meas tran offset_18 find v(dv) at=$&tcal
meas tran step_18 find v(inp) at=$&t_probe
meas tran ref_18 find v(inn) at=$&t_probe
let offset_18_mv = 1e3*offset_18
let input_18_mv = 1e3*(step_18 - ref_18)
print offset_18_mv input_18_mv
set offset_18 = $&offset_18_mv

* Bisect at 1.5 V
echo "comparator_offset: bisecting at 1.5 V"
alterparam vcm=1.5
reset
tran 0.05n $&tstop 0 0.5n
write comparator_offset.raw
let t_probe = tcal - period - 1n
meas tran offset_15 find v(dv) at=$&tcal
meas tran step_15 find v(inp) at=$&t_probe
meas tran ref_15 find v(inn) at=$&t_probe
let offset_15_mv = 1e3*offset_15
let input_15_mv = 1e3*(step_15 - ref_15)
print offset_15_mv input_15_mv

* Measure supply current after calibration
let t_idle = tbad + 2*period
meas tran idd_idle avg i(vvdd) from=$&t_idle to=$&tstop
meas tran idd_cal avg i(vvdd) from=$&tstart to=$&tcal
let idd_idle_ua = -1e6*idd_idle
let idd_cal_ua = -1e6*idd_cal
print idd_idle_ua idd_cal_ua

* Report the worse level
* A comparator that never flips walks the step to the end of the span, outside the limit.
let offset_18_mv = $offset_18
let worse = abs(offset_18_mv) ge abs(offset_15_mv)
let offset_mv = offset_18_mv*worse + offset_15_mv*(1 - worse)
print offset_mv
rusage time
.endc

.end
