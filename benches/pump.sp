* Pump bench: search, calibrated window, enable with the held code
.include ../circuit/bias.spice
.include ../circuit/error_amp.spice
.include ../circuit/divider.spice
.include ../circuit/current_source.spice
.include ../circuit/flying_pair.spice
.include ../circuit/output_switch.spice
.include ../circuit/level_shifter.spice
.include ../circuit/clock_gen.spice
.include ../circuit/pulse_gen.spice
.include ../circuit/comparator.spice
.include ../circuit/doubler.spice
.include pins.spice

.param fclk=2e6 target=1.8 iload=1e-5 vdd=1.2 vref=0.6

* Timeline: search within 40 periods, window 2 us after done, 1 us off, held-code enable
* The window opens 2 us after the done that the run observes; t_win is its latest start, where a search
* of 40 periods puts it.
.param tper={1/fclk}
.param t_en=0.3u
.param t_win={t_en + 40*tper + 2u}
.param t_off={t_win + 4*tper}
.param t_en2={t_off + 1u}
.param t_stop={t_en2 + 5.5u}
.param t_pc={t_stop + 1u}
.csparam fclk={fclk}
.csparam target={target}
.csparam vdd={vdd}
.csparam tper={tper}
.csparam t_en={t_en}
.csparam t_win={t_win}
.csparam t_off={t_off}
.csparam t_en2={t_en2}
.csparam t_stop={t_stop}

.control
save v(vout) v(xdut.topa) v(xdut.topb) v(xdut.bota) v(xdut.botb) v(xdut.xpair.wella) v(xdut.xpair.wellb) v(xdut.vcasc) v(xdut.ctrl) v(xdut.vbpre) v(xdut.mid) v(xdut.xfera) v(xdut.xferb) v(vdd_ip) v(done) v(xdut.code5) v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0) i(vsup)
* Cap the step at 5 ns; the time-step guide of the pins holds it short after each CLK and EN edge, since
* a failed step over a self-timed edge (the trigger RC, the one-shot's trip, a comparator's decision)
* leaves its diverged iterate to every retry and stops the run
* Set the truncation-error factor trtol to 3: the co-simulation devices make ngspice lower it from 7 to 1,
* 3 takes about a fifth fewer Newton iterations, and 7 stopped at the one-shot's ramp (design notes,
* simulation time, fifth round)
set xtrtol=3
tran 0.5n $&t_stop 0 5n

* Write the hand-over nodes for inspection
write pump.raw v(vout) v(xdut.mid) v(xdut.bota) v(xdut.botb) v(xdut.topa) v(xdut.topb) v(xdut.xfera) v(xdut.xferb) v(xdut.xpair.wella) v(xdut.xpair.wellb) v(xdut.vcasc)

* Time the search
let half_vdd = vdd / 2
meas tran t_done when v(done)=$&half_vdd rise=1
let cal_us = (t_done - t_en) * 1e6
let cal_periods = (t_done - t_en) * fclk
print cal_us cal_periods

* Read the searched code at the window
let w_start = t_done + 2u
let code_v = (v(xdut.code5)*32 + v(xdut.code4)*16 + v(xdut.code3)*8 + v(xdut.code2)*4 + v(xdut.code1)*2 + v(xdut.code0)) / v(vdd_ip)
meas tran code find code_v at=$&w_start

* Measure the calibrated window
let w_end = w_start + 4 * tper
let w_first = w_start + tper
let w_last = w_end - tper
meas tran vout_pp pp v(vout) from=$&w_start to=$&w_end
meas tran vout_avg avg v(vout) from=$&w_start to=$&w_end
meas tran avg_first avg v(vout) from=$&w_start to=$&w_first
meas tran avg_last avg v(vout) from=$&w_last to=$&w_end
meas tran isup_avg avg i(vsup) from=$&w_start to=$&w_end
let ripple_mv = vout_pp * 1000
let vout_error_pct = 100 * (vout_avg - target) / target
let drift_mv = abs(avg_last - avg_first) * 1000
let idd_ua = -isup_avg * 1e6
print ripple_mv vout_error_pct drift_mv idd_ua

* Check the switch nodes once pumping has started
let top_over = v(xdut.topa) - v(vout)
let top_over_b = v(xdut.topb) - v(vout)
let bot_low = 0.5 * (v(xdut.bota) + v(xdut.botb) - abs(v(xdut.bota) - v(xdut.botb)))
let bot_high = 0.5 * (v(xdut.bota) + v(xdut.botb) + abs(v(xdut.bota) - v(xdut.botb)))
let headroom = v(vdd_ip) - bot_high
let t_run = t_en + 2.5 * tper
meas tran top_over_a max top_over from=$&t_run to=$&t_off
meas tran top_over_bb max top_over_b from=$&t_run to=$&t_off
meas tran bot_min min bot_low from=0 to=$&t_stop
meas tran headroom_min min headroom from=$&w_start to=$&w_end
meas tran vcasc_pp pp v(xdut.vcasc) from=$&w_start to=$&w_end
let top_over_mv = 1000 * 0.5 * (top_over_a + top_over_bb + abs(top_over_a - top_over_bb))
let bot_min_mv = 1000 * bot_min
let headroom_mv = 1000 * headroom_min
let vcasc_kick_mv = 1000 * vcasc_pp
print top_over_mv bot_min_mv headroom_mv vcasc_kick_mv

* Find the largest forward bias of the SW1 and SW4 well junctions over the whole run
let well_fwd_a = 0.5 * (v(xdut.topa) + v(vout) + abs(v(xdut.topa) - v(vout))) - v(xdut.xpair.wella)
let well_fwd_b = 0.5 * (v(xdut.topb) + v(vout) + abs(v(xdut.topb) - v(vout))) - v(xdut.xpair.wellb)
meas tran well_fwd_max_a max well_fwd_a from=0 to=$&t_stop
meas tran well_fwd_max_b max well_fwd_b from=0 to=$&t_stop
let well_fwd_mv = 1000 * 0.5 * (well_fwd_max_a + well_fwd_max_b + abs(well_fwd_max_a - well_fwd_max_b))
print well_fwd_mv

* Compare the state after the off time with the cold start
meas tran vcasc_cold find v(xdut.vcasc) at=0
meas tran vcasc_off find v(xdut.vcasc) at=$&t_en2
meas tran ctrl_cold find v(xdut.ctrl) at=0
meas tran ctrl_off find v(xdut.ctrl) at=$&t_en2
meas tran vbpre_cold find v(xdut.vbpre) at=0
meas tran vbpre_off find v(xdut.vbpre) at=$&t_en2
meas tran vout_off find v(vout) at=$&t_en2
let off_residue_mv = 1000 * (abs(vcasc_off - vcasc_cold) + abs(ctrl_off - ctrl_cold) + abs(vbpre_off - vbpre_cold) + abs(vout_off))
print off_residue_mv

* Time the held-code enable to the 2 % band
* The settle time is the last point outside the band, so a run that never enters the band still gives
* a figure (5.5 us, plus 100 us when the output is outside the band at the end). The end check sits
* 20 ns before the stop, where the last time point may fall short of it.
let band_err = abs(v(vout) - target) - 0.02 * target
let outside = time * (band_err gt 0)
meas tran t_band max outside from=$&t_en2 to=$&t_stop
let t_check = t_stop - 20n
meas tran err_end find band_err at=$&t_check
meas tran vout_peak max v(vout) from=$&t_en2 to=$&t_stop
let settle_us = (t_band - t_en2) * 1e6 + 100 * (err_end gt 0)
let peak_pct = 100 * (vout_peak - target) / target
print settle_us peak_pct

* Report the simulation time
rusage time traniter tranpoints
.endc
.end
