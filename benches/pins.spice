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
vclk clk_s 0 pulse(0 {vdd} {tper/2} 2n 2n {tper/2-2n} {tper})
rclk clk_s clk_pin 1k
ven en_s 0 pwl(0 0 {t_en} 0 {t_en+2n} {vdd} {t_off} {vdd} {t_off+2n} 0 {t_en2} 0 {t_en2+2n} {vdd})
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

* Resistive load and the input that DONE drives
rload vout 0 {target/iload}
cdone done 0 10f
