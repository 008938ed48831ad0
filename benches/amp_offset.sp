* Error amplifier offset at FB
.include ../circuit/bias.spice
.include ../circuit/error_amp.spice
.include ../circuit/current_source.spice

.param target=1.8 iload=1e-5 vdd=1.2 vref=0.6
.csparam vref={vref}

* Supply through 2 Ohm and 1 nH
vsup vsup 0 {vdd}
rsup vsup vsup_r 2
lsup vsup_r vdd_ip 1n

* Amplifier supply through its own meter
vamp vdd_ip vdd_amp 0

* Reference through 10 kOhm
vref_src vref_s 0 {vref}
rref vref_s vref_pin 10k

* Enable at 0.2 us, with READY tied to it as in the loop bench
ven en_s 0 pulse(0 {vdd} 0.2u 2n 2n 1 2)
ren en_s en 1k

* Bias and amplifier as in the doubler
xbias vdd_ip 0 en vbn vbp vcasc vbpre bias
xamp vdd_amp 0 en en vbn vref_pin fb ctrl error_amp

* Close the loop through the pump's V-to-I
* MID drives FB straight into vref/iload, so CTRL settles where the regulation loop puts it at that load
* and the amplifier's input-referred offset appears as FB less VREF. The capacitor puts the output's
* pole (2.5 pF against target/iload) at FB; without it this loop rings at 1 uA.
xsrc vdd_ip 0 en ctrl vbn fb current_source
rfb fb 0 {vref/iload}
cfb fb 0 {2.5p*target/vref}

.save v(fb) v(ctrl) v(vref_pin) i(vamp)

.control
set num_threads=1

* Run from the enable
* FB is within 10 uV of its end value 12 us in at slow_cold and 10 uA, where the PI zero leaves a
* slow tail. The 40 ns step holds only a DC level, so it keeps the run short.
echo "amp_offset: transient from the enable"
tran 40n 15u

* Average FB over the last 3 us, and compare with the 3 us before
meas tran fb_end avg v(fb) from=12u to=15u
meas tran fb_before avg v(fb) from=9u to=12u
meas tran ctrl_v avg v(ctrl) from=12u to=15u
meas tran iamp avg i(vamp) from=12u to=15u
let offset_mv = (fb_end - vref)*1e3
let drift_uv = (fb_end - fb_before)*1e6
let idd_ua = iamp*1e6
print offset_mv drift_uv ctrl_v idd_ua

* Report the simulation time
rusage time
.endc
.end
