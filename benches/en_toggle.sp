* Enable toggle bench: stress on thin-oxide devices at the 1.8 V target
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

.param fclk=2e6 target=1.8 iload=1e-6 vdd=1.2 vref=0.6

* Timeline: enable from 0 V, disable at the target, enable again
.param tper={1/fclk}
.param t_en=1u
.param t_off=9u
.param t_en2=12u
.param t_stop=15u
.param t_pc={t_stop + 1u}
.csparam t_off={t_off}
.csparam t_stop={t_stop}

.control
save all
* Cap the step at 5 ns; the time-step guide of the pins holds it short after each CLK and EN edge, since
* a failed step over a self-timed edge (the trigger RC, the one-shot's trip, a comparator's decision)
* leaves its diverged iterate to every retry and stops the run
* Set the truncation-error factor trtol to 3: the co-simulation devices make ngspice lower it from 7 to 1,
* 3 takes about a fifth fewer Newton iterations, and 7 stopped at the one-shot's ramp (design notes,
* simulation time, fifth round)
set xtrtol=3
tran 0.5n $&t_stop 0 5n
meas tran vout_at_off find v(vout) at=$&t_off
write en_toggle.raw
rusage time traniter tranpoints
.endc
.end
