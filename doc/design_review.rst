Design review
=============

The plan of the doubler was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through the plan by hand and reported only faults that they could show. A second round
read the plan and the specification again and found cases DR12 to DR16, and reviews of the first
whole-circuit landing found DR17 to DR27. Block Monte Carlo runs of the comparator and the amplifier,
a review of the plan's changes for mismatch and a waveform run at the slow corner found DR28 to DR39. Each row below gives the failing
case, its severity, the fix, and the test or run that covers it. A row marked "planned" names the part
of the work that will cover it and stands on the pending list until then.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 28 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A start-up run with a fixed code of 32 puts about 0.3 pC too much into every transfer at 1.5 V,
       a step of 60 to 130 mV each half period, so the output never stays in the 2 % band.
     - blocker
     - The pump bench runs the search first and times the second enable with the code that the search
       found at the same corner, target and clock.
     - ``startup_time`` rows (``pump.settle_us``) at every corner, open while whole-circuit runs stop
       early (DR17). The run with code 32 against the searched code is planned.
   * - DR2
     - Reading bit 5 after 8 periods, before VOUT has settled, ends the search several LSB low at 4 MHz.
     - blocker
     - The search waits 16 periods, waits two periods after bits 5 to 3 and one after the lower bits,
       then tracks one LSB a period for 6 periods (35 periods in all).
     - ``tests/cal_search_tb.sv`` (search within 1 LSB of the best code for ten codes, within 42
       periods); own row ``search_time`` (``pump.cal_periods``). The model bench comparison is planned.
   * - DR3
     - From enable, the 40 uA limit slews VOUT far past the target before a slow loop reacts, and the
       pump cannot sink current.
     - blocker
     - VOUT is preset to VDD, the amplifier's reference ramps up over about 1 us, and the loop crosses
       over near 1 MHz.
     - ``startup_time`` rows; own row ``startup_peak`` (``pump.peak_pct``).
   * - DR4
     - Headroom of mirror plus cascode at 1.08 V and 85 C was too small with 25 pF flying capacitors.
     - major
     - 40 pF flying capacitors and a 3.6 MOhm divider.
     - Own row ``mirror_headroom`` (``pump.headroom_mv``). The fast, hot, 1.08 V crossing is planned
       with the corner work.
   * - DR5
     - A code goes stale when SEL or PCEN changes with EN high.
     - major
     - SEL and PCEN are synchronised into the search; a SEL change restarts it and PCEN low holds it in
       reset.
     - ``tests/cal_search_tb.sv`` cases "sel change restarts" and "pcen low stops the strobe". The pump
       run with SEL toggled after done is planned.
   * - DR6
     - Enabled with VOUT at 0 V, TOP at VDD forward-biases the n-well of SW4, and the first transfers
       pull BOT below ground.
     - major
     - The n-wells of SW1 and SW4 sit on a well switch (the higher of TOP and VOUT), and VOUT is preset
       to VDD at enable.
     - Own rows ``well_forward`` (``pump.well_fwd_mv``, the higher of TOP and VOUT less the well, at
       most 300 mV over the whole run) and ``bot_min`` (``pump.bot_min_mv`` at least -300 mV); the pump
       bench starts from 0 V. ``pump.top_over_mv`` stays printed for information (DR23).
   * - DR7
     - After EN falls at 1.8 V, the divider taps, thin-oxide tap switches and the amplifier input follow
       VOUT above 1.2 V for microseconds.
     - major
     - VOUT is discharged while EN is low, the divider footer and tap switches are thick-oxide, and FB is
       held at VSS while EN is low.
     - Own row ``lv_stress`` (``en_toggle.lv_stress_pct`` at most 100 % of the corner's VDD), from every
       thin-oxide device of the whole circuit.
   * - DR8
     - The steering cascode gates switch between VDD and VCASC at every transfer and kick VCASC, so the
       mirror current collapses for tens of ns after the strobe.
     - major
     - VCASC is decoupled with at least 10 pF and fed from a branch of at least 2 uA.
     - ``pump.vcasc_kick_mv`` in the window, own row ``vcasc_kick``. The mirror current itself is not
       printed, since a probe source would put an ideal element between two blocks; the VCASC kick is the
       cause that the bench watches instead.
   * - DR9
     - A window that opens at done still sees the loop settling from the last trials.
     - major
     - The window starts at least 2 us after done, and the drift over the window is printed.
     - ``pump.drift_mv`` beside ``pump.ripple_mv``, own row ``window_drift``.
   * - DR10
     - Interleaved A and B MIM units put the two sections' plates edge to edge, 30 to 105 fF apart, so
       each swing of the idle section puts 6 to 27 mV on VOUT.
     - major
     - VSS Metal5 shields between A and B units, at most 10 fF after extraction, and a coupling term in
       the ripple budget.
     - ``coupling.coupling_ff`` on the extracted flying pair, row ``ab_coupling`` of its own
       configuration, at every corner; the ripple rows on the extracted core are still planned.
   * - DR11
     - The locked rows implied about 300 CPU-minutes of long runs.
     - major
     - One pump bench gives ripple, accuracy, supply current and start-up from the same run, and the
       mismatch rows share the slow corner runs.
     - ``.ci/run`` prints its wall time and the analysis time of every bench run.
   * - DR12
     - The locked pump rows simulate the schematic flying pair, so coupling that only the extracted
       layout has never reaches the ripple and accuracy figures.
     - major
     - The flying pair's own configuration runs the pump bench on the extracted core, with the other
       blocks as schematics, and holds ripple and output error to the specification's limits there.
     - Planned with the drawn flying pair; on the pending list.
   * - DR13
     - HOLD reuses a code that was calibrated for the other target, or a trial code left by a search that
       EN cut short, and VOUT settles about 5 % high.
     - major
     - The search stores SEL and a valid flag with the code. Only a finished search or LOAD sets the
       flag, and HOLD skips the search only when the flag is set and SEL matches.
     - ``tests/cal_search_tb.sv`` case "hold with another target searches".
   * - DR14
     - The start-up time was taken on a restart after 1 us off, when slow nodes may still hold charge;
       a real enable after a long off time could take longer.
     - major
     - Every bias line, the soft start and the output are driven to their off levels while EN is low.
       The pump bench compares the state at the end of the off time with the cold operating point and
       prints the difference. The second enable uses a code that the search finished, through HOLD.
     - ``pump.off_residue_mv``, own row ``off_state``. ngspice cannot restart a co-simulation after
       ``reset`` (it reports mismatched input counts), so the literal first enable with a loaded code in a
       second analysis was not run, and this case stays open.
   * - DR15
     - The soft start ran out during PRESET, the integrator wound up, and VOUT overshot at each enable.
     - major
     - The amplifier and the mirror start with the pump, and during the preset the loop regulates VOUT
       against a preset switch of 20 to 45 kOhm, so it cannot wind up; the reference ramp starts at the
       hand-over (DR20 to DR22).
     - Own row ``startup_peak`` (``pump.peak_pct``).
   * - DR16
     - The code changed at a CLK edge, about 3 ns before the pulse that it sets.
     - major
     - The search is clocked by CLKD, which rises with RECH_B in the middle of section A's delivery, at
       least 80 ns from any pulse.
     - ``clkd_to_pulse_ns`` of the sequence bench, 111 ns at the typical corner and 4 MHz (run by hand;
       the bench has no row). A constraint on the CODE path in the flow is planned with the flow.
   * - DR17
     - A pump run cost about 23 s of one thread per period, so CI stopped every whole-circuit run and no
       transient row had a figure; looser tolerances stopped the runs with "timestep too small".
     - blocker
     - Fewer devices (551 to 483 MOSFETs: a one-shot without flip-flop or hysteresis loop, smaller clock
       gates, inverters at the co-simulation boundary), a damped supply decoupling, reltol 3e-4, and a
       flying pair extracted as 46 MOSFETs instead of 76. The stops came from a failed step over a
       self-timed edge, whose diverged iterate ngspice hands to every retry; the benches cap the step
       at 0.5 ns, restart it along the pin edges and across the trigger RC, and set trtol 3, which took
       a fifth fewer Newton iterations. Still 14 to 21 s a period in CI, where one mismatch sample
       stopped at the comparators' strobe with trtol 3; the budget is open.
     - Design notes, "Simulation stops, fourth round" and "Simulation time, fifth round"; ``.ci/run`` prints the
       analysis time of every run; ``cpu_budget`` on the pending list.
   * - DR18
     - When PRESET ended, CTRL was still near 0 V, and the 10 uA load pulled VOUT from 1.18 V to 0.80 V
       within 0.5 us. The first transfers then met TOP far above VOUT and pulled BOT to -0.30 V.
     - blocker
     - The pump and the loop run during the preset, with the precharge off, and the preset ends on
       readiness (DR20 to DR22).
     - Rows ``bot_min``, ``startup_time`` and ``startup_peak`` at every corner.
   * - DR19
     - The loop bench's operating point converged only through ngspice's transient fallback.
     - major
     - The frozen phase-A state already had a DC path at every node that a port reaches; gmin stepping
       ran out of iterations, and the bench now allows 400 for each step. Two nodes held only by
       leakage inside the output switch and the flying pair are still open.
     - Row ``loop_phase_margin`` at every corner, without the fallback note in the log.
   * - DR20
     - A preset of two periods ended before the bias and the amplifier could deliver Im, so VOUT sagged.
     - blocker
     - The search logic ends the preset at the first CLK edge, at least two periods after the pump
       starts, at which both comparators saw VOUT above VDD at the end of their section's recharge, so
       the pump already carries the load; eight periods end it regardless. The search's settle wait
       counts from there.
     - Rows ``startup_time`` and ``bot_min`` at 4 MHz at every corner; ``tests/cal_search_tb.sv`` cases
       on the preset.
   * - DR21
     - A soft start of 1 us over the whole output range entered the 2 % band too late at slow_cold.
     - blocker
     - The reference ramps from the preset level (VDD plus 4 % at the 1.5 V ratio) to VREF with a time
       constant of about 0.35 us (0.5 us at slow_cold).
     - Rows ``startup_time`` and ``startup_peak``.
   * - DR22
     - Handing over at the largest load overshoots at 1 uA, since the pump cannot sink.
     - major
     - The loop closed during the preset sets Im to the actual load; the preset switch of 20 to
       45 kOhm returns the margin, and the hand-over comes as VOUT passes VDD, where Im equals the load.
     - Row ``startup_peak`` at 1 uA at every corner.
   * - DR23
     - TOP above VOUT by more than 300 mV is built into a mid-scale search, while the hazard of DR6 is
       junction forward bias.
     - major
     - The precharge is off during the preset. The row on TOP above VOUT is retired, since that figure
       does not measure the hazard; ``pump.top_over_mv`` stays printed for information, and the new row
       holds the forward bias of the SW1 and SW4 well junctions.
     - Rows ``well_forward`` and ``bot_min`` over the search, the window and the held-code enable.
   * - DR24
     - At 4 s a period at tt and 6 s at slow_cold, the whole-circuit runs alone took most of the CI
       budget.
     - major
     - 3 s a period at tt and 4.5 s elsewhere are the targets (DR17).
     - ``.ci/run`` prints the analysis time of every run; ``cpu_budget`` on the pending list.
   * - DR25
     - The pump bench never printed ``settle_us``: ngspice read the ``>`` in a ``let`` as output
       redirection.
     - blocker
     - ``gt`` in place of ``>``; no other bench has a comparison inside a ``let``.
     - ``startup_time`` rows (``pump.settle_us``) in every pump run that finishes.
   * - DR26
     - At slow devices, 1.32 V and 85 C (2 MHz, 1.5 V, 10 uA) the search ended at code 0 with 28.7 mV of
       ripple, where the precharge need is least.
     - blocker
     - The one-shot's width follows one rppd (code 0 at 1.3 to 1.6 ns at every corner). The search still
       ends at code 0 at fast_hot, 1.5 V in CI (ripple 16.6 to 19.0 mV there), so the range does not
       yet reach below the least need; open.
     - Own rows ``precharge_floor_ripple`` and ``precharge_floor_code`` (slow_cold corner at 1.32 V and
       85 C) and ``one_shot_floor`` on the sequence bench.
   * - DR27
     - At sf, 1.2 V, 27 C (2 MHz, 1.8 V, 10 uA) the search ended at code 7 with 30.7 mV of ripple.
     - blocker
     - Run at sf and fs in a configuration of their own. With slow NMOS the new section's cascode gate
       took about 18 ns to reach VCASC, so at the hand-over neither cascode carried Im for several ns
       and MID rose by 110 mV (design notes, ripple at sf and at ff, 1.08 V, 85 C). The cascode gate
       pull-down is now 12 um (DR39): in the CI run of commit 16d17cc the sf run gives 20.6 mV at code 18
       and the fs run 17.8 mV at code 20, and the sf run's hand-over raises MID by 52 mV.
     - Rows ``ripple_skew`` and ``accuracy_skew`` of the skewed-process configuration.
   * - DR28
     - The comparator could not resolve TOP against VOUT once devices mismatch. Its hv NMOS pair had its
       gates at 1.5 to 1.8 V and its drains reset to the 1.2 V supply, so it started in triode and the
       small latch devices set the decision: a block Monte Carlo run gave an offset sigma of 166 mV at tt,
       and at slow_cold 5 of 20 samples never changed their decision. One LSB of precharge charge is about
       19 mV of TOP, so the search landed codes away from the need.
     - blocker
     - TOP and VOUT reach a thin-oxide pair through fixed MIM coupling capacitors, whose low sides are
       reset inside the supply range with each pair device diode-connected while its section delivers
       and TOP equals VOUT, so the offset is stored there. The comparators are enabled through the preset
       as well, since it ends on their decisions after a held-code enable too. In block Monte Carlo runs
       every sample lies within 6 mV at tt and slow_cold, and one of 20 at fast_hot reads 8.08 mV (design
       notes, the comparator could not resolve the step); open at fast_hot.
     - Own row ``comparator_offset`` (``comparator_offset.offset_mv``, 20 samples at each corner, every
       sample within 6 mV); the locked rows ``ripple_mismatch`` and ``output_accuracy_mismatch``.
   * - DR29
     - The error amplifier's offset nearly filled the accuracy limit: a block Monte Carlo run gave a sigma
       of 7.1 mV at FB at tt, 5.9 mV of it from the 1u/1u mirror load.
     - major
     - A 4u/2u load with its own 118 kOhm degeneration, shorted until READY, and degeneration resistors of
       38 times the area. Every sample lies within 5 mV (sigma 1.92 to 2.01 mV, worst 4.52 mV at
       fast_hot). The 3 sigma of about 6 mV is still over the budget's 5 mV, and the input pair alone
       gives 1.95 mV of the sigma (design notes, the amplifier's offset).
     - Own row ``amp_offset`` (``amp_offset.offset_mv``, 20 samples at each corner and at 1 and 10 uA);
       ``output_accuracy_mismatch``.
   * - DR30
     - The pump bench opened its window 40 periods plus 2 us after EN, but the search ran up to 43.5
       periods at slow_cold, so the window opened 0.75 to 1.75 us after done.
     - major
     - The settle wait counts from EN (DR34), and the pump and reduction benches open their windows 2 us
       after the done that each run observes.
     - Row ``search_time`` (``pump.cal_periods``) at every point of the grid; ``ripple`` at slow_cold,
       4 MHz.
   * - DR31
     - The SW1 and SW4 well was forward-biased by 346 to 651 mV against the higher of TOP and VOUT in every
       run, since the well switch followed TOP only a PMOS threshold late.
     - major
     - See DR38.
     - Row ``well_forward`` (``pump.well_fwd_mv``) at every point of the grid; the ff, 1.08 V, 85 C
       crossing by ``make crossings``.
   * - DR32
     - CI took 104 of its 120 minutes (761 CPU-minutes of analysis), so every new bench risked the time
       limit.
     - major
     - The precharge-floor run moved into a configuration that runs beside the main one, the benches
       solve with KLU at absolute tolerances of 10 uV and 100 pA, and the new block benches take seconds
       a run. A smooth time-step guide after each CLK and EN edge replaced the 0.5 ns step ceiling,
       which took about a fifth of the Newton iterations off a 2 MHz run, and ``make check`` runs no more
       simulations than cores. The CI run of commit 16d17cc took 92 minutes of wall time and 641 minutes
       of analysis, all 42 whole-circuit runs reaching their end (design notes, simulation time, seventh
       round). The architecture's 240 CPU-minutes stay unmet.
     - ``.ci/run`` prints its wall time and the analysis time of each run; ``cpu_budget`` on the pending
       list.
   * - DR33
     - ``signoff/crossings.toml`` sat among the configurations that CI runs whole, but CI did not run it.
     - minor
     - The configuration of ``make crossings`` is ``sweeps/crossings.toml``; every configuration in
       ``signoff/`` runs in ``make check``.
     - ``make check`` and ``.ci/run``.
   * - DR34
     - Counted from the hand-over, the settle wait could not fit the search in 40 periods once the preset
       ran to its eight-period limit.
     - major
     - The first search after EN waits until period 19 counted from EN, whatever the preset takes, so
       every search from EN ends 38 clock edges after it.
     - ``tests/cal_search_tb.sv`` (ten codes after presets of 2 and 8 periods, each within 40 periods);
       row ``search_time`` at every point of the grid.
   * - DR35
     - A comparator offset of 15 mV is 0.8 LSB and can end the search two codes from the best.
     - major
     - Offset within 6 mV with its kickback, stored on the coupling capacitors at each delivery (DR28).
     - Own row ``comparator_offset`` at 6 mV.
   * - DR36
     - An hv pair kept in saturation and a sampling switch on TOP do not fit the rails, and a bench with
       equal sources hides the kickback, which reads TOP low since TOP floats on about 0.8 pF and VOUT
       carries about 3.3 pF.
     - major
     - Fixed coupling capacitors (DR28). The offset bench drives INP from a floating 0.8 pF and INN from
       3.3 pF behind 10 kOhm.
     - ``comparator_offset`` bench.
   * - DR37
     - The phase budget counted neither the divider string's substrate capacitance nor the amplifier's
       input at FB, so a larger input pair for DR29 would cut the margin.
     - minor
     - DR29 is met in the load and the degeneration, with the input pair unchanged; the loop bench gave
       55.9 deg worst (fast_hot, 1 uA, 1.5 V) against 55.2 deg before.
     - Row ``loop_phase_margin`` at every corner.
   * - DR38
     - The well fault of DR31 is a dead band, not a race: the higher-of switch conducts only once TOP
       exceeds VOUT by a PMOS threshold.
     - major
     - An hv PMOS from the SW1 gate to the well, gated by the SW1 driver's other bootstrap plate, ties
       the well to about 2 VDD from the fall of RECH through the hand-over. The higher-of switch drives a
       floor node that reaches the well through two series links, one of which is off whenever the
       drivers run, so the floor holds the well only at EN low and before the first edges. Drawn in the
       layout script; each section extracts as 26 MOSFETs (design notes, cascode hand-over and well
       bias).
     - Row ``well_forward`` over the whole run, search and held-code start-up included, at every point
       of the grid.
   * - DR39
     - At slow_cold, 4 MHz, 1.8 V, 10 uA the ripple of 54.2 mV repeated every half period: the incoming
       section's steering cascode took Im about 25 ns after the old one let go, and the load alone pulled
       VOUT down 52 mV.
     - blocker
     - The pull-down of each cascode gate driver is 12 um instead of 4 um, in the schematic and the
       layout script, so the incoming cascode takes Im within about 2.5 ns of the incoming XFER edge at
       slow_cold, checked on the MID and BOT waveforms of a pump run (design notes, cascode hand-over and
       well bias). In the CI run of commit 16d17cc the slow_cold, 4 MHz runs give 7.4 to 24.0 mV. The
       window waveforms of a ``signoff sim`` run at slow_cold, 4 MHz, 1.8 V, 10 uA (guide of 8 ns waves,
       code 33, 23.9 mV), read by a script that is not part of the project, still show MID rising by up to
       53 mV at a hand-over and VOUT dipping by up to 17 mV, so the incoming cascode still takes Im late
       there; at sf MID rises by up to 52 mV and at fs by 6 mV.
     - Row ``ripple`` at slow_cold, 4 MHz, 10 uA, and ``ripple_skew`` at sf and fs.
