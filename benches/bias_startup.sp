* Bias start-up time

.include ../circuit/bias.spice

.param vdd=1.2

* supplies, steady and ramped
VS1 SUP1 0 {vdd}
RS1 SUP1 SUP1L 2
LS1 SUP1L VDD1 1n
VS2 SUP2 0 PWL(0 0 50u {vdd})
RS2 SUP2 SUP2L 2
LS2 SUP2L VDD2 1n

* enable step at 2 us, and enable tied high during the ramp
VEN1 ENS1 0 PULSE(0 {vdd} 2u 2n 2n 1 2)
REN1 ENS1 EN1 1k
REN2 SUP2 EN2 1k

XB1 VDD1 0 EN1 VBN1 VBP1 VCASC1 VBPRE1 bias
XB2 VDD2 0 EN2 VBN2 VBP2 VCASC2 VBPRE2 bias

* gate loads: amplifier tail and sink, V-to-I limiter, reference copy
.subckt biasload VDD VBN VBP VCASC VBPRE IREF
XL1 0 VBN 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL2 0 VBN 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL3A 0 VBN 0 0 sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XL3B 0 VBN 0 0 sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XL4 IREF VBN 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* one-shot and comparator bias gates
XL5 VDD VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL6 VDD VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* precharge sources of both sections
XL7 VDD VBPRE VDD VDD sg13_lv_pmos w=30u l=1u ng=3 as=6.8p ad=6.8p ps=21.36u pd=21.36u
XL8 VDD VBPRE VDD VDD sg13_lv_pmos w=30u l=1u ng=3 as=6.8p ad=6.8p ps=21.36u pd=21.36u
* steering cascodes of both sections
XL9 VDD VCASC VDD VDD sg13_lv_pmos w=40u l=0.5u ng=4 as=10.2p ad=6.8p ps=22.04u pd=1.36u
XL10 VDD VCASC VDD VDD sg13_lv_pmos w=40u l=0.5u ng=4 as=10.2p ad=6.8p ps=22.04u pd=1.36u
.ends biasload

* reference current copies, unit device at full drain voltage
VI1 VDD1 IREF1 0
VI2 VDD2 IREF2 0
XLOAD1 VDD1 VBN1 VBP1 VCASC1 VBPRE1 IREF1 biasload
XLOAD2 VDD2 VBN2 VBP2 VCASC2 VBPRE2 IREF2 biasload

.options method=gear reltol=1e-4
.save i(VS1) i(VS2) i(VI1) i(VI2) v(EN1) v(VBN1) v(VBP1) v(VCASC1) v(VBPRE1) v(VBN2) v(VCASC2)

.control
echo "bias_startup: transient, enable step and supply ramp"
tran 10n 60u

* settle of the reference copy after the enable step
meas tran iref1_end avg i(VI1) from=55u to=60u
let err1 = abs(i(VI1)/iref1_end - 1)
meas tran ten when v(EN1)=0.6 rise=1
meas tran tset1 when err1=0.02 cross=last
let step_us = (tset1 - ten)*1e6

* settle of VCASC after the enable step
meas tran vcasc_end avg v(VCASC1) from=55u to=60u
let err3 = abs(v(VCASC1)/vcasc_end - 1)
meas tran tset3 when err3=0.02 cross=last
let vcasc_us = (tset3 - ten)*1e6

* settle after the supply ramp ends
meas tran iref2_end avg i(VI2) from=58u to=60u
let err2 = abs(i(VI2)/iref2_end - 1)
meas tran tset2 when err2=0.02 cross=last
let ramp_us = (tset2 - 50u)*1e6
if ramp_us < 0
  let ramp_us = 0
end
* flag a core that stayed off after the ramp
if iref2_end < 0.5*iref1_end
  echo "bias_startup: no current after the supply ramp"
  let ramp_us = 999
end

let start_us = step_us
if ramp_us > step_us
  let start_us = ramp_us
end

* supply current, off and on
meas tran ioff avg i(VS1) from=1u to=1.9u
meas tran ion avg i(VS1) from=55u to=60u
meas tran vbn avg v(VBN1) from=55u to=60u
meas tran vbp avg v(VBP1) from=55u to=60u
meas tran vcasc avg v(VCASC1) from=55u to=60u
meas tran vbpre avg v(VBPRE1) from=55u to=60u
let iref_ua = iref1_end*1e6
let iref_ramp_ua = iref2_end*1e6
let ibias_ua = -ion*1e6 - iref_ua
let ioff_ua = -ioff*1e6

print step_us ramp_us start_us vcasc_us iref_ua iref_ramp_ua ibias_ua ioff_ua vbn vbp vcasc vbpre

* Report the simulation time
rusage time
.endc
