* Power stage bench

.include ../circuit/flying_pair.spice
.include ../circuit/level_shifter.spice
.include ../circuit/output_switch.spice

.param fclk=2e6 target=1.8 iload=1e-5
.param pw=12n
.param period={1/fclk} half={0.5/fclk}
.param first=100n periods=14
.param tstop={first+periods*period}
.csparam tstop={tstop} period={period} supply={vdd}
.param vsgcasc=0.6

* Supply
VSUP SUPPLY 0 {vdd}
RSUP SUPPLY SUPPLYL 2
LSUP SUPPLYL VDD 1n

* Bias stand-ins
VCASC VCASC 0 {vdd-vsgcasc}
* VBPRE follows a 1u/1u diode at 1 uA through an ideal buffer, so the 30u/1u source gives about 30 uA at every corner
IBPRE BIASREF 0 1u
XBPRE BIASREF BIASREF VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
EBPRE VBPRE 0 BIASREF 0 1
* The ideal mirror has no compliance, so it starts with the first delivery.
IMAIN 0 MID pulse(0 {iload} {first+8n+pw} 2n 2n 1 2)

* Phase signals
* Both sections recharge until the first edge of A, as after an enable. Every edge after the
* precharge pulse moves with pw, as the clock generator would move it.
VRECHA RECHAS 0 pulse({vdd} 0 {first} 2n 2n {half+10n+pw} {period})
VRECHB RECHBS 0 pulse({vdd} 0 {first+half} 2n 2n {half+10n+pw} {period})
VXFERA XFERAS 0 pulse(0 {vdd} {first+8n+pw} 2n 2n {half-1n} {period})
VXFERB XFERBS 0 pulse(0 {vdd} {first+half+8n+pw} 2n 2n {half-1n} {period})
VPREA PREAS 0 pulse(0 {pw>0 ? vdd : 0} {first+3n} 2n 2n {max(pw-2n,0)} {period})
VPREB PREBS 0 pulse(0 {pw>0 ? vdd : 0} {first+half+3n} 2n 2n {max(pw-2n,0)} {period})
VEN ENS 0 {vdd}
VPRESET PRESETS 0 pulse({vdd} 0 {first-20n} 2n 2n 1 2)
RRECHA RECHAS RECHA 1k
RRECHB RECHBS RECHB 1k
RXFERA XFERAS XFERA 1k
RXFERB XFERBS XFERB 1k
RPREA PREAS PREA 1k
RPREB PREBS PREB 1k
REN ENS EN 1k
RPRESET PRESETS PRESET 1k

* Switch gate drivers
XIG1A G1AIN RECHA VDD 0 sg13g2_inv_1
XIG4A G4AIN XFERA VDD 0 sg13g2_inv_1
XIG1B G1BIN RECHB VDD 0 sg13g2_inv_1
XIG4B G4BIN XFERB VDD 0 sg13g2_inv_1
XLG1A VDD 0 G1AIN G1A BOOST1A level_shifter
XLG4A VDD 0 G4AIN G4A BOOST4A level_shifter
XLG1B VDD 0 G1BIN G1B BOOST1B level_shifter
XLG4B VDD 0 G4BIN G4B BOOST4B level_shifter

* Power stage
XPAIR VDD 0 VOUT MID VCASC VBPRE G1A G4A G1B G4B BOOST1A BOOST1B RECHA RECHB XFERA XFERB PREA PREB TOPA TOPB BOTA BOTB flying_pair
XOUT VDD 0 VOUT EN PRESET output_switch

* Output load
XCOUT VOUT 0 cap_cmim w=30u l=22u m=2
CPOUT VOUT 0 7f
RLOAD VOUT 0 {target/iload}

* Operating point
* The kit MIM model hides a node behind 55 mOhm, and gmin stepping then fails on every deck with MIM units.
* A 1 TOhm shunt on each node lets the operating point converge and costs about 2 pA per node.
.options method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save v(xpair.wella) v(xpair.wellb) v(vout) v(topa) v(topb) v(bota) v(botb) v(vdd) v(mid) v(g1a) v(g4a) v(g1b) v(g4b) v(xfera) v(xferb)
let size = 24
let widths = vector(size)
let ripples = vector(size)
let averages = vector(size)
let top_overs = vector(size)
let bot_mins = vector(size)
let headrooms = vector(size)
let ls_highs = vector(size)
let ls_overs = vector(size)
let mid_maxes = vector(size)
let drifts = vector(size)
let well_fwds = vector(size)

* Search plan
* Width 0 first, then 2 ns steps from 4 ns until the ripple turns up, then 1 ns and 0.5 ns either side of the best.
let mode = 0
let width = 0
let index = 0
let best = 0
let fine = 0
let center = 0

* Sweep precharge width
while mode < 4
  let widths[index] = width
  alterparam pw = $&width
  reset
  tran 4n $&tstop
  let pw_ns = width*1e9
  print pw_ns
  rusage trantime

  * Take the window of the last four periods
  let stop = tstop
  let start = tstop - 4*period
  meas tran ripple_pp pp v(vout) from=$&start to=$&stop
  meas tran vout_mean avg v(vout) from=$&start to=$&stop
  let first_end = start + period
  let last_start = stop - period
  meas tran vout_first avg v(vout) from=$&start to=$&first_end
  meas tran vout_last avg v(vout) from=$&last_start to=$&stop
  let top_over_a = v(topa) - v(vout)
  let top_over_b = v(topb) - v(vout)
  meas tran top_over_a_max max top_over_a from=$&start to=$&stop
  meas tran top_over_b_max max top_over_b from=$&start to=$&stop
  meas tran bot_a_min min v(bota) from=$&start to=$&stop
  meas tran bot_b_min min v(botb) from=$&start to=$&stop
  meas tran mid_peak max v(mid) from=$&start to=$&stop

  * Find the well forward bias over the whole run
  let well_fwd_a = 0.5*(v(topa) + v(vout) + abs(v(topa) - v(vout))) - v(xpair.wella)
  let well_fwd_b = 0.5*(v(topb) + v(vout) + abs(v(topb) - v(vout))) - v(xpair.wellb)
  meas tran well_fwd_a_max max well_fwd_a from=0 to=$&stop
  meas tran well_fwd_b_max max well_fwd_b from=0 to=$&stop

  * Headroom only while a section delivers
  let room_a = v(vdd) - v(bota) + 10*(v(xfera) lt supply/2)
  let room_b = v(vdd) - v(botb) + 10*(v(xferb) lt supply/2)
  meas tran room_a_min min room_a from=$&start to=$&stop
  meas tran room_b_min min room_b from=$&start to=$&stop

  * Sample each shifter just before its high half ends
  let edge = tstop - period
  let t_g1a = edge + period/2 + 10n + width
  let t_g4a = edge + 7n + width
  let t_g1b = edge + 10n + width
  let t_g4b = edge + period/2 + 7n + width
  meas tran g1a_end find v(g1a) at=$&t_g1a
  meas tran g4a_end find v(g4a) at=$&t_g4a
  meas tran g1b_end find v(g1b) at=$&t_g1b
  meas tran g4b_end find v(g4b) at=$&t_g4b
  meas tran vout_g1a find v(vout) at=$&t_g1a
  meas tran vout_g4a find v(vout) at=$&t_g4a
  meas tran vout_g1b find v(vout) at=$&t_g1b
  meas tran vout_g4b find v(vout) at=$&t_g4b

  * Keep this width's figures
  let ripples[index] = 1000*ripple_pp
  let averages[index] = vout_mean
  let top_overs[index] = 1000*max(top_over_a_max, top_over_b_max)
  let bot_mins[index] = 1000*min(bot_a_min, bot_b_min)
  let headrooms[index] = 1000*min(room_a_min, room_b_min)
  let ls_highs[index] = min(min(g1a_end, g4a_end), min(g1b_end, g4b_end))
  let ls_overs[index] = 1000*min(min(g1a_end - vout_g1a, g4a_end - vout_g4a), min(g1b_end - vout_g1b, g4b_end - vout_g4b))
  let mid_maxes[index] = mid_peak
  let drifts[index] = 1000*(vout_last - vout_first)
  let well_fwds[index] = 1000*max(well_fwd_a_max, well_fwd_b_max)
  let ripple_now_mv = ripples[index]
  print ripple_now_mv

  * Track the best nonzero width
  if index = 1
    let best = 1
  end
  if index > 1
    if ripples[index] < ripples[best]
      let best = index
    end
  end

  * Choose the next width
  if mode = 0
    let mode = 1
    let width = 4n
  else
    if mode = 1
      let width = width + 2n
      if index > 1
        if ripples[index] > ripples[index - 1]
          let mode = 2
        end
      end
      if width > 30n
        let mode = 2
      end
    end
    if mode = 2
      if fine = 0
        let center = widths[best]
        let width = center - 1n
        let fine = 1
      else
        if fine = 1
          let width = center + 1n
          let fine = 2
        else
          let mode = 3
          let fine = 0
        end
      end
    end
    if mode = 3
      if fine = 0
        let center = widths[best]
        let width = center - 0.5n
        let fine = 1
      else
        if fine = 1
          let width = center + 0.5n
          let fine = 2
        else
          let mode = 4
        end
      end
    end
  end
  let index = index + 1
end
let count = index

* Report
let ripple_off_mv = ripples[0]
let ripple_mv = ripples[best]
let best_pw_ns = widths[best]*1e9
let reduction_pct = 100*(1 - ripple_mv/ripple_off_mv)
let vout_avg = averages[best]
let vout_avg_off = averages[0]
let top_over_mv = top_overs[best]
let bot_min_mv = bot_mins[best]
let headroom_mv = headrooms[best]
let ls_high_min_v = ls_highs[best]
let ls_over_vout_mv = ls_overs[best]
let mid_max_v = mid_maxes[best]
let drift_mv = drifts[best]
let well_fwd_mv = vecmax(well_fwds)
let periods_run = tstop/period
let runs = count
print ripple_off_mv ripple_mv best_pw_ns reduction_pct vout_avg vout_avg_off drift_mv
print top_over_mv bot_min_mv headroom_mv ls_high_min_v ls_over_vout_mv mid_max_v periods_run runs
print well_fwd_mv
.endc
