* Timing blocks sequence

.include ../circuit/clock_gen.spice
.include ../circuit/pulse_gen.spice
.include ../circuit/comparator.spice

.param vdd=1.2 fclk=4e6 code=12 vcm=1.8 tswitch=2.1u
.func bit(n) {floor(code/2**n) - 2*floor(code/2**(n+1))}

* Supplies
* the comparators get their own feed so the timing blocks' current is read alone;
* 10 pF of on-chip decoupling damps the 1 nH feed, which otherwise stalls the time step at the fast corner
VSUPPLY supply 0 {vdd}
RSUPPLY supply supply_l 2
LSUPPLY supply_l vdd 1n
CDECAP vdd 0 10p
VSUPPLYC supplyc 0 {vdd}
RSUPPLYC supplyc supplyc_l 2
LSUPPLYC supplyc_l vddc 1n
CDECAPC vddc 0 10p

* Clock and enables
VCLK clk_src 0 pulse(0 {vdd} 0 2n 2n {0.5/fclk-2n} {1/fclk})
RCLK clk_src clk 1k
VEN en_src 0 pulse(0 {vdd} 1u 2n 2n 1 2)
REN en_src en 1k

* Pump start and hand-over from the search logic
* A starts at the second rising CLK edge after EN, B at the next falling edge, and the preset ends one
* period later, as the logic does when the output is ready at once
VRUNA runa_src 0 pulse(0 {vdd} {1u + 2/fclk} 2n 2n 1 2)
RRUNA runa_src run_a 1k
VRUNB runb_src 0 pulse(0 {vdd} {1u + 2.5/fclk} 2n 2n 1 2)
RRUNB runb_src run_b 1k
VREADY ready_src 0 pulse(0 {vdd} {1u + 3/fclk} 2n 2n 1 2)
RREADY ready_src ready 1k
VPCEN pcen_src 0 {vdd}
RPCEN pcen_src pcen 1k
VSTROBE strobe_src 0 {vdd}
RSTROBE strobe_src strobe_en 1k

* Code bits
VCODE5 code5_src 0 {vdd*bit(5)}
VCODE4 code4_src 0 {vdd*bit(4)}
VCODE3 code3_src 0 {vdd*bit(3)}
VCODE2 code2_src 0 {vdd*bit(2)}
VCODE1 code1_src 0 {vdd*bit(1)}
VCODE0 code0_src 0 {vdd*bit(0)}
RCODE5 code5_src code5 1k
RCODE4 code4_src code4 1k
RCODE3 code3_src code3 1k
RCODE2 code2_src code2 1k
RCODE1 code1_src code1 1k
RCODE0 code0_src code0 1k

* Comparator inputs
* Each TOP equals VOUT while its section delivers, which the comparator stores as its zero. Otherwise A
* sits 2 mV above VOUT until tswitch and 2 mV below after it; B the reverse.
VVOUT vout 0 {vcm}
VSTEPA step_a 0 pwl(0 0.002 {tswitch} 0.002 {tswitch+2n} -0.002)
VSTEPB step_b 0 pwl(0 -0.002 {tswitch} -0.002 {tswitch+2n} 0.002)
BTOPA topa 0 v=v(vout) + v(step_a)*(1 - v(xfera)/v(supplyc))
BTOPB topb 0 v=v(vout) + v(step_b)*(1 - v(xferb)/v(supplyc))

* Blocks
XCLOCK vdd 0 en pcen strobe_en clk pulse trig run_a run_b ready recha rechb xfera xferb prea preb stra strb preset
+ clkd clock_gen
XPULSE vdd 0 en trig code5 code4 code3 code2 code1 code0 pulse pulse_gen
XCMPA vddc 0 strobe_en xfera stra topa vout cmpa comparator
XCMPB vddc 0 strobe_en xferb strb topb vout cmpb comparator

* Loads
* RECH: SW2 gate (lv NMOS 20u) and an inverter into the level shifter, 70 fF
* XFER: inverter into the level shifter and the steering-cascode driver, 60 fF
* PRE: precharge switch gate, 50 fF; CLKD: logic clock tree, 50 fF; PRESET: output switch driver, 50 fF
* STR: the comparator's phase gate plus 20 fF of wire; comparator OUT: logic input, 10 fF
CRECHA recha 0 70f
CRECHB rechb 0 70f
CXFERA xfera 0 60f
CXFERB xferb 0 60f
CPREA prea 0 50f
CPREB preb 0 50f
CCLKD clkd 0 50f
CPRESET preset 0 50f
CSTRA stra 0 20f
CSTRB strb 0 20f
CCMPA cmpa 0 10f
CCMPB cmpb 0 10f

.control
save v(clk) v(trig) v(pulse) v(recha) v(rechb) v(xfera) v(xferb) v(prea) v(preb) v(stra) v(strb) v(preset) v(clkd) v(cmpa) v(cmpb) v(vdd) i(vsupply) i(vsupplyc)

* Run the sequence
echo "sequence: running code 12 for 2.76 us"
tran 0.5n 2.76u
let half = 0.5*v(vdd)[0]
set half = $&half
let t0 = 2.0u

* Measure the trigger
meas tran trig_rise trig v(clk) val=$half td=$&t0 rise=1 targ v(trig) val=$half td=$&t0 rise=1
meas tran trig_fall trig v(clk) val=$half td=$&t0 fall=1 targ v(trig) val=$half td=$&t0 rise=2
meas tran pulse_main trig v(pulse) val=$half td=$&t0 rise=1 targ v(pulse) val=$half td=$&t0 fall=1

* Measure make before break
meas tran overlap_a trig v(xfera) val=$half td=$&t0 rise=1 targ v(xferb) val=$half td=$&t0 fall=1
meas tran overlap_b trig v(xferb) val=$half td=$&t0 rise=1 targ v(xfera) val=$half td=$&t0 fall=1
meas tran rech_gap_b trig v(xferb) val=$half td=$&t0 fall=1 targ v(rechb) val=$half td=$&t0 rise=1
meas tran rech_gap_a trig v(xfera) val=$half td=$&t0 fall=1 targ v(recha) val=$half td=$&t0 rise=1
meas tran xfer_late_a trig v(recha) val=$half td=$&t0 fall=1 targ v(xfera) val=$half td=$&t0 rise=1
meas tran xfer_late_b trig v(rechb) val=$half td=$&t0 fall=1 targ v(xferb) val=$half td=$&t0 rise=1

* Measure logic clock spacing
meas tran clkd_edge when v(clkd)=$half td=$&t0 rise=1
meas tran pulse_before when v(pulse)=$half td=$&t0 fall=1
meas tran pulse_after when v(pulse)=$half td=$&clkd_edge rise=1

* Integrate overlaps over the whole run
* A section recharging while it delivers, or no section delivering after preset, shows up here
let both_a = (v(recha) gt half) * (v(xfera) gt half)
let both_b = (v(rechb) gt half) * (v(xferb) gt half)
let none = (v(xfera) lt half) * (v(xferb) lt half) * (v(preset) lt half) * (time gt 1.6u)
meas tran overlap_time_a integ both_a from=0.9u to=2.76u
meas tran overlap_time_b integ both_b from=0.9u to=2.76u
meas tran float_time integ none from=0.9u to=2.76u

* Measure the comparators
meas tran cmpa_before find v(cmpa) at=2.05u
meas tran cmpb_before find v(cmpb) at=2.05u
meas tran cmpa_after find v(cmpa) at=2.75u
meas tran cmpb_after find v(cmpb) at=2.75u
meas tran cmpa_delay trig v(stra) val=$half td=2.1u rise=1 targ v(cmpa) val=$half td=2.1u fall=1
meas tran cmpb_delay trig v(strb) val=$half td=2.1u rise=1 targ v(cmpb) val=$half td=2.1u rise=1

* Measure supply current
meas tran idd_avg avg i(vsupply) from=2.0u to=2.75u
meas tran iddc_avg avg i(vsupplyc) from=2.0u to=2.75u

* Report the default run
let trig_delay_ns = 1e9*((trig_rise + trig_fall)/2 + abs(trig_rise - trig_fall)/2)
let pulse_ns_12 = pulse_main*1e9
let xfer_overlap_ns = 1e9*((overlap_a + overlap_b)/2 - abs(overlap_a - overlap_b)/2)
let rech_gap_ns = 1e9*((rech_gap_a + rech_gap_b)/2 - abs(rech_gap_a - rech_gap_b)/2)
let xfer_late = (xfer_late_a + xfer_late_b)/2 - abs(xfer_late_a - xfer_late_b)/2
let rech_xfer_min_ns = (xfer_late*1e9 + rech_gap_ns)/2 - abs(xfer_late*1e9 - rech_gap_ns)/2
let rech_xfer_overlap_ns = 1e9*(overlap_time_a + overlap_time_b)
let no_xfer_ns = 1e9*float_time
let clkd_to_pulse_ns = 1e9*(pulse_after - clkd_edge)
let pulse_to_clkd_ns = 1e9*(clkd_edge - pulse_before)
let cmp_ok = (cmpa_before gt half) * (cmpb_before lt half) * (cmpa_after lt half) * (cmpb_after gt half)
let cmp_delay_ns = 1e9*((cmpa_delay + cmpb_delay)/2 + abs(cmpa_delay - cmpb_delay)/2)
let idd_ua = -1e6*idd_avg
let idd_cmp_ua = -1e6*iddc_avg
print trig_delay_ns pulse_ns_12
print xfer_overlap_ns rech_gap_ns rech_xfer_min_ns rech_xfer_overlap_ns no_xfer_ns
print clkd_to_pulse_ns pulse_to_clkd_ns
print cmp_ok cmp_delay_ns idd_ua idd_cmp_ua

* Sweep the code for pulse widths
* the ramp bias settles during preset, so the first pulses after it are representative
set width_12 = $&pulse_ns_12
foreach value 0 31 32 63
  echo "sequence: running code $value for 1.56 us"
  alterparam code=$value
  reset
  tran 0.5n 1.56u
  meas tran pulse_width trig v(pulse) val=$half td=1.49u rise=1 targ v(pulse) val=$half td=1.49u fall=1
  let pulse_ns_$value = pulse_width*1e9
  print pulse_ns_$value
  let width_ns = pulse_width*1e9
  set width_$value = $&width_ns
end

* Check monotonicity and spread
let width = vector(5)
let width[0] = $width_0
let width[1] = $width_12
let width[2] = $width_31
let width[3] = $width_32
let width[4] = $width_63
let nominal = 2 + 0.5*vector(5)
let nominal[1] = 8
let nominal[2] = 17.5
let nominal[3] = 18
let nominal[4] = 33.5
let nominal[0] = 2
let pulse_monotonic = (width[1] gt width[0]) * (width[2] gt width[1]) * (width[3] gt width[2]) * (width[4] gt width[3])
let pulse_error_pct = 100*vecmax(abs(width/nominal - 1))
print pulse_monotonic pulse_error_pct
rusage time
.endc
