* Reduction bench: calibrated ripple against ripple with precharge disabled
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

* Timeline: search, calibrated window 2 us after done, PCEN low, disabled window 2 us later
* The calibrated window opens 2 us after the done that the run observes; t_win is its latest start,
* where a search of 40 periods puts it.
.param tper={1/fclk}
.param t_en=0.3u
.param t_win={t_en + 40*tper + 2u}
.param t_pc={t_win + 4*tper}
.param t_dis={t_pc + 2u}
.param t_stop={t_dis + 4*tper}
.param t_off={t_stop + 1u}
.param t_en2={t_stop + 2u}
.csparam tper={tper}
.csparam vdd={vdd}
.csparam t_win={t_win}
.csparam t_dis={t_dis}
.csparam t_stop={t_stop}

.control
save v(vout) v(done)
* Cap the step at 5 ns; the time-step guide of the pins holds it short after each CLK and EN edge, since
* a failed step over a self-timed edge (the trigger RC, the one-shot's trip, a comparator's decision)
* leaves its diverged iterate to every retry and stops the run
* Set the truncation-error factor trtol to 3: the co-simulation devices make ngspice lower it from 7 to 1,
* 3 takes about a fifth fewer Newton iterations, and 7 stopped at the one-shot's ramp (design notes,
* simulation time, fifth round)
set xtrtol=3
tran 0.5n $&t_stop 0 5n

* Find the end of the search
let half_vdd = vdd / 2
meas tran t_done when v(done)=$&half_vdd rise=1

* Compare the two windows
let w_start = t_done + 2u
let w_end = w_start + 4 * tper
meas tran cal_pp pp v(vout) from=$&w_start to=$&w_end
meas tran dis_pp pp v(vout) from=$&t_dis to=$&t_stop
let calibrated_mv = 1000 * cal_pp
let disabled_mv = 1000 * dis_pp
let reduction_pct = 100 * (1 - cal_pp / dis_pp)
print calibrated_mv disabled_mv reduction_pct

* Report the simulation time
rusage time traniter tranpoints
.endc
.end
