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

* Time-step guide, connected to nothing but its load
* Its corners every 0.2 ns from 2 to 8 ns after each CLK edge restart the time step where the trigger
* RC of the clock generator crosses its inverter. Without them runs at slow_cold stopped there with
* "timestep too small".
vguide guide_s 0 pwl(0 0 {tper/2} 0 {tper/2+2n} 0 {tper/2+2.2n} 0 {tper/2+2.4n} 0 {tper/2+2.6n} 0
+ {tper/2+2.8n} 0 {tper/2+3n} 0 {tper/2+3.2n} 0 {tper/2+3.4n} 0 {tper/2+3.6n} 0 {tper/2+3.8n} 0 {tper/2+4n} 0
+ {tper/2+4.2n} 0 {tper/2+4.4n} 0 {tper/2+4.6n} 0 {tper/2+4.8n} 0 {tper/2+5n} 0 {tper/2+5.2n} 0
+ {tper/2+5.4n} 0 {tper/2+5.6n} 0 {tper/2+5.8n} 0 {tper/2+6n} 0 {tper/2+6.2n} 0 {tper/2+6.4n} 0
+ {tper/2+6.6n} 0 {tper/2+6.8n} 0 {tper/2+7n} 0 {tper/2+7.2n} 0 {tper/2+7.4n} 0 {tper/2+7.6n} 0
+ {tper/2+7.8n} 0 {tper/2+8n} 0 {tper} 0 {tper+2n} 0 {tper+2.2n} 0 {tper+2.4n} 0 {tper+2.6n} 0 {tper+2.8n} 0
+ {tper+3n} 0 {tper+3.2n} 0 {tper+3.4n} 0 {tper+3.6n} 0 {tper+3.8n} 0 {tper+4n} 0 {tper+4.2n} 0 {tper+4.4n} 0
+ {tper+4.6n} 0 {tper+4.8n} 0 {tper+5n} 0 {tper+5.2n} 0 {tper+5.4n} 0 {tper+5.6n} 0 {tper+5.8n} 0 {tper+6n} 0
+ {tper+6.2n} 0 {tper+6.4n} 0 {tper+6.6n} 0 {tper+6.8n} 0 {tper+7n} 0 {tper+7.2n} 0 {tper+7.4n} 0
+ {tper+7.6n} 0 {tper+7.8n} 0 {tper+8n} 0 {1.5*tper} 0) r={tper/2}
rguide guide_s 0 1k

* Resistive load and the input that DONE drives
rload vout 0 {target/iload}
cdone done 0 10f
