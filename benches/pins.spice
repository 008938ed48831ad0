* Doubler pins for the whole-circuit benches

* Device under test
xdut vdd_ip 0 vout vref_pin clk_pin en_pin sel_pin pcen_pin rst_pin hold_pin load_pin
+ ci5 ci4 ci3 ci2 ci1 ci0 done doubler

* Supply through 2 Ohm and 1 nH
vsup vsup 0 {vdd}
rsup vsup vsup_r 2
lsup vsup_r vdd_ip 1n

* Reference through 10 kOhm
vref_src vref_s 0 {vref}
rref vref_s vref_pin 10k

* Clock and pins through 1 kOhm with 2 ns edges
* Corners every 0.25 ns along each 2 ns edge restart the time step where the input buffers switch. A
* step that grew across the threshold stopped whole runs with "timestep too small".
vclk clk_s 0 pwl(0 0 {tper/2} 0 {tper/2+0.25n} {0.125*vdd} {tper/2+0.5n} {0.25*vdd}
+ {tper/2+0.75n} {0.375*vdd} {tper/2+1n} {0.5*vdd} {tper/2+1.25n} {0.625*vdd} {tper/2+1.5n} {0.75*vdd}
+ {tper/2+1.75n} {0.875*vdd} {tper/2+2n} {vdd} {tper} {vdd} {tper+0.25n} {0.875*vdd} {tper+0.5n} {0.75*vdd}
+ {tper+0.75n} {0.625*vdd} {tper+1n} {0.5*vdd} {tper+1.25n} {0.375*vdd} {tper+1.5n} {0.25*vdd}
+ {tper+1.75n} {0.125*vdd} {tper+2n} 0 {1.5*tper} 0) r={tper/2}
rclk clk_s clk_pin 1k

ven en_s 0 pwl(0 0 {t_en} 0 {t_en+0.25n} {0.125*vdd} {t_en+0.5n} {0.25*vdd} {t_en+0.75n} {0.375*vdd}
+ {t_en+1n} {0.5*vdd} {t_en+1.25n} {0.625*vdd} {t_en+1.5n} {0.75*vdd} {t_en+1.75n} {0.875*vdd}
+ {t_en+2n} {vdd} {t_off} {vdd} {t_off+0.25n} {0.875*vdd} {t_off+0.5n} {0.75*vdd} {t_off+0.75n} {0.625*vdd}
+ {t_off+1n} {0.5*vdd} {t_off+1.25n} {0.375*vdd} {t_off+1.5n} {0.25*vdd} {t_off+1.75n} {0.125*vdd}
+ {t_off+2n} 0 {t_en2} 0 {t_en2+0.25n} {0.125*vdd} {t_en2+0.5n} {0.25*vdd} {t_en2+0.75n} {0.375*vdd}
+ {t_en2+1n} {0.5*vdd} {t_en2+1.25n} {0.625*vdd} {t_en2+1.5n} {0.75*vdd} {t_en2+1.75n} {0.875*vdd}
+ {t_en2+2n} {vdd})
ren en_s en_pin 1k
vhold hold_s 0 pwl(0 0 {t_off} 0 {t_off+2n} {vdd})
rhold hold_s hold_pin 1k
vrst rst_s 0 pwl(0 0 0.1u 0 0.102u {vdd})
rrst rst_s rst_pin 1k
vsel sel_s 0 {target > 1.65 ? vdd : 0}
rsel sel_s sel_pin 1k
vpcen pcen_s 0 pwl(0 {vdd} {t_pc} {vdd} {t_pc+2n} 0)
rpcen pcen_s pcen_pin 1k
rload_pin load_pin 0 1k
rci5 ci5 0 1k
rci4 ci4 0 1k
rci3 ci3 0 1k
rci2 ci2 0 1k
rci1 ci1 0 1k
rci0 ci0 0 1k

* Time-step guide, connected to nothing but its capacitors
* Each CLK edge and each EN edge opens a window (49 ns and 399 ns, whole periods of the waves) in which two
* sin^2 waves of 7 ns, 45 degrees apart, hold the truncation-error step near 0.31 ns and below 0.57 ns,
* where the one-shot trips, the comparators decide and the delay stages cross their inverters. Outside the
* windows the step may grow to the 5 ns ceiling. A ceiling of 1 to 5 ns on its own stopped runs at the
* one-shot's trip, and PWL corners cost about four points each, so the guide is smooth and adds no
* breakpoint. Waves of 8 ns stopped the typical run at 2 MHz, 1.8 V, 10 uA 146 ns after EN.
.param gts=7n gw=49n gwe=399n
.func gph() {time - floor(time/(tper/2))*(tper/2)}
.func gwin(x) {(x > 0 && x < gwe) ? pow(sin(3.14159265*x/gts),2) : 0}
.func gwin2(x) {(x > 0 && x < gwe) ? pow(sin(3.14159265*x/gts + 0.785398)*sin(3.14159265*x/gwe),2) : 0}
bguide1 guide1 0 v = { gph() < gw ? pow(sin(3.14159265*gph()/gts),2) : 0 }
bguide2 guide2 0 v = { gph() < gw ? pow(sin(3.14159265*gph()/gts + 0.785398)*sin(3.14159265*gph()/gw),2) : 0 }
bguide3 guide3 0 v = { gwin(time - t_en) + gwin(time - t_off) + gwin(time - t_en2) }
bguide4 guide4 0 v = { gwin2(time - t_en) + gwin2(time - t_off) + gwin2(time - t_en2) }
* 1 pF gives each wave a peak current of about 0.45 mA, far above abstol, so the step follows its shape
cguide1 guide1 0 1p
cguide2 guide2 0 1p
cguide3 guide3 0 1p
cguide4 guide4 0 1p

* Resistive load and the input that DONE drives
rload vout 0 {target/iload}
cdone done 0 10f
