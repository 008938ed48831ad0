# Design notes

Each entry records a failure met while building the doubler: what failed, its cause and its fix. Figures
name the run that gave them; all come from schematic simulations in ngspice unless an entry says
otherwise.

## Divider tap switches did not conduct

A thick-oxide NMOS tap switch with its source at the 0.6 V tap and its gate at VDD is effectively off
(about 1.9 GOhm at the slow corner), and thick-oxide PMOS taps left FB floating near the start-up tap
voltage, where FB reached -0.39 V. The divider now has a fixed FB tap with six units above it and two
thick-oxide footers that pick three units (1/3, 1.8 V) or four units (2/5, 1.5 V) below it. No switch
sits between the string and FB. A 62 fF MIM from VOUT to FB restores the high-frequency ratio against
the 0.8 MOhm source impedance of the tap.

## VOUT sagged after the preset

With the amplifier released only when PRESET ends, CTRL needs about 0.4 us to reach the threshold of the
V-to-I converter, and a 10 uA load drains the 2.5 pF output meanwhile (to 0.62 V at the typical corner in
the loop blocks' own transient). The soft-start capacitor now gets a kick from the rising enable of the
amplifier, so the reference starts at about 0.43 VDD, just above FB while VOUT sits at its preset VDD.
The reference ramp still starts only when PRESET ends, so the integrator cannot wind up during the
preset.

## Level shifter output floated before its first edge

The bootstrapped level shifter makes its high output only after its input has toggled once. While EN is
low the XFER inputs never toggle, so at power-up the SW4 gates sat near 0 V and SW4 connected TOP (held
at VDD by SW1) to VOUT, against the discharge switch. A weak thick-oxide PMOS from VDD to OUT, with its
gate and well on the boosted plate, now holds OUT near VDD until the first boost, and is off whenever the
plate is boosted or recharged. In a single shifter at the typical corner, OUT sits at 0.99 V at the
operating point instead of 0 V.

## Co-simulation outputs stalled the operating point

Until its first clock edge the search logic drives unknown outputs, which the DAC bridges turned into a
mid-rail level on the code and strobe buffers, and the operating point of the whole circuit failed in
every corner. The bridges now map an unknown output to a low level. The kit's MIM model hides a node
behind 55 mOhm, which also made gmin stepping fail, so every simulation runs with rshunt = 1e12.

## Search logic lost its clock while EN was low

CLKD was derived from RECH_B only, which stays high while EN is low and during the preset. The search
logic then never saw EN fall, could not load a code while disabled, and missed the restart of a second
enable. CLKD now follows CLK until section B is released and follows RECH_B after that.

## A plain threshold in the one-shot stalled the simulator

To let the whole circuit run at a looser tolerance, the regenerative threshold of the one-shot was
replaced by a plain inverter, with the ramp reset by TRIG instead of PULSE. The slow reset edge then
stalled the time step at the end of a precharge pulse ("timestep too small" at 4.0 us in the pump bench at
the typical corner, reltol 1e-4), so the one-shot first kept its regenerative threshold with a weak
hysteresis device. The one-shot has since been rebuilt without a flip-flop or a hysteresis loop (see
"Simulation time of the whole circuit, second round"): TRIG gates both the ramp source and the reset,
and PULSE is TRIG and the threshold. That version runs the first 10 periods of the pump bench at the
typical corner at reltol 1e-4 and 3e-4, but whole runs at other conditions still stop at a threshold
crossing (same section).

## Unknown search inputs stalled the time step

With separate low and high thresholds, the ADC bridges into the search logic passed an unknown level
while EN and CLKD crossed between them, and the time step collapsed 0.6 ns into the enable edge. One
threshold at VDD/2 removes the unknown state.

## Simulation time of the whole circuit

The first whole-circuit run took about 62 s of one thread per 2 MHz period, far over the 4 s budget. The
clock generator held 392 of the 753 transistors, mostly in chains of delay cells and flip-flops. RC delays
of kit rhigh and MIM now replace the delay chains, the preset counter uses a latch, the bias decoupling is
two devices instead of fifteen, the supply decoupling is one short-finger device, and the logic-only pins
enter the search logic directly. The cost of a 2.5 us stretch from the cold start fell from 201 s to
about 85 s of one thread at reltol 1e-4. Looser settings (reltol 3e-4 with itl4 = 100, or 1e-3) stop with
"timestep too small" at the first transfers.

A whole pump run at the typical corner (2 MHz, 1.8 V, 10 uA, 64 periods) then took about 25 minutes of
one thread, about 23 s a period against the 4 s budget. CI runs about 40 whole-circuit runs, so the first
landing stopped each after 5 minutes and the rows that rest on them stayed open. Most of the remaining time goes into the
switching bursts after each clock edge, where every standard-cell transition forces short steps at
reltol 1e-4. A leaner clock generator and one-shot, and a cause for the failures at reltol 1e-3, are
the way to close this.

## Simulation time of the whole circuit, second round

Every figure below comes from the pump bench on the schematic at 2 MHz, 1.8 V, 10 uA, run by
`signoff sim` with one thread in a scratch copy whose deck stops 10 periods after EN and prints
`rusage all` (the first 10 periods hold the cold start and are the dearest part of a run).

| State | MOSFETs | Accepted points | Rejected | Newton iterations | Analysis time |
|---|---|---|---|---|---|
| first cut as landed, reltol 1e-4 (figures of the design review, DR17) | 551 | 1,800 to 2,400 a period | 30 % | 4.4 a point | 330 s |
| supply decap with about 5 Ohm of rppd in series, inverters instead of buffers at the co-simulation boundary, reltol 1e-4 | not counted | 19,311 | 7,731 | 90,921 | 270 s |
| one-shot of 21 devices instead of 57, and2 strobes and an o21ai logic clock in the clock generator, reltol 1e-4 | 483 | 17,662 | 6,973 | 81,906 | 224.5 s |
| same circuit, reltol 3e-4 | 483 | 12,448 | 4,887 | 59,442 | 154 to 169 s |

Over the 8 periods after the preset the last state takes about 1,260 accepted points a period, 4.8
Newton iterations a point and 2.5 ms an iteration (89 % of it device evaluation); the points sit in the
5 ns after each CLK edge and 15 to 30 ns after it (pulse end, transfer and recharge).

Whole runs at reltol 3e-4 (64 periods at 2 MHz, 84 at 4 MHz, with 6 to 8 such runs sharing the 8
cores):

| Run | Result | Analysis time | Per period |
|---|---|---|---|
| tt, 2 MHz, 1.8 V, 10 uA | finished: error -0.057 %, ripple 20.2 mV, code 10 in 36.5 periods | 986 s (16.5 min wall) | 15.4 s |
| fast_hot, 4 MHz, 1.8 V, 1 uA | finished: error 0.088 %, ripple 8.7 mV, code 13 in 36.6 periods | 1,161 s (19.4 min wall) | 13.8 s |
| slow_cold, 2 MHz, 1.8 V, 10 uA | stopped at 1.759 us, "timestep too small" | | |
| tt, 4 MHz, 1.5 V, 10 uA | stopped at 2.893 us, "timestep too small" | | |

The CI run of commit 0de482e (`.ci/run` on a clean clone, 8 runs at a time on 8 cores) confirms this:
the pump runs that finished took 950 to 1,352 s of analysis (14.8 to 17.0 s a period over 64 periods at 2 MHz,
13.7 to 16.1 s over 84 periods at 4 MHz), all 16 slow_cold runs stopped between 1.26 and 4.03 us, the tt runs at 1.5 V, 10 uA
stopped at 8.77 us (2 MHz) and 2.89 us (4 MHz), and the whole run took 345 CPU-minutes of analysis
and 53 minutes of wall time. The budget of 3 s a period at tt (4.5 s at the other corners) is missed by
about five times, and the whole CI is over its CPU budget even with 18 of its 32 pump runs stopping
early; `signoff/pending` keeps the budget open with these figures. The three recorded attempts on the
cost are the rows of the table above after the first; the fourth, a sharper threshold edge in the
one-shot, is among the diagnosis copies below and did not remove the stops.

Looser settings stop early. At reltol 3e-4 the first 10 periods stop with "timestep too small" with
`set xtrtol=2` (2.52 us), with `abstol=1e-10 vntol=1e-5` (4.50 us), with `vntol=1e-4 abstol=1e-9`
(3.77 us), with `chgtol=1e-13` (3.02 us) and without the bench's supply inductor (3.77 us). `itl4=30` and
`gmin=1e-11` change the count of iterations by less than 1 %. Gear of order 1 (`maxord=1`) ran the
slow_cold run past its stop (stopped by hand at 2.8 us), but took 1,143 s and 63,960 points over the
first 10 periods at tt, seven times order 2.

The stops were traced in hand runs of the signoff deck with every node saved:

- Each stop sits where a slow node crosses an inverter threshold: the one-shot's ramp at the weak
  threshold stage (slow_cold at 1.759 us, tt at 2.518 us with `xtrtol=2`, tt at 3.769 us without the
  supply inductor) or, once that one is moved, an RC delay of the clock generator at its output
  inverter. The step before the stop is 0.3 to 1.4 ns long.
- With the co-simulation and its bridges replaced by fixed levels (no XSPICE device, trtol 1 set by
  hand), the slow_cold run stops at the same instant, so the XSPICE devices are not the cause; with
  trtol 7 it stops 9 ns earlier, at the CLK edge.
- In diagnosis copies only: a behavioural source in place of the threshold stage, or in place of the
  and2 after it, lets that run reach 6 us; plain capacitors in place of the kit MIM bank move the stop
  to the RC delay of the transfer edge (4.76 us), and plain capacitors there too move it to the trigger
  delay (3.51 us); a 10 kOhm rppd between the ramp and the threshold stage moves it to 2.01 us; two
  restoring inverters between the threshold stage and the and2 let the run without co-simulation
  reach 6 us, but the run with the search stops at 3.53 us, again at the threshold. A kit inv_1 or a
  rhigh pull-up as the threshold stage stops at trtol 7 as well.

A step ceiling of 1 ns instead of the bench's 5 ns let both stopped runs reach 6 us (slow_cold, 2 MHz:
184 s; tt, 4 MHz, 1.5 V: 362 s), but a ceiling of 0.5 ns stops at slow_cold at the same 1.759 us, and
`itl4=100` does not help either, so no setting is shown to remove the stops. With the truncation
error left without effect (trtol 1000, without co-simulation), the slow_cold run stops at
1.258 us after steps of 0.3 to 1.4 ns across the trigger edge: Newton fails there and every shorter
retry fails too, which points at the iteration rather than at the truncation error. A reading of one
stored version of ngspice's OSDI interface (the kit's PSP and r3_cmc models load through it; the
version is not known to be ngspice 45's) fits this: it evaluates each device at the last Newton
iterate, with no predictor from the accepted time points, and has no device convergence test, so a
step that diverges leaves every shorter retry starting from the diverged iterate, and ngspice has no
device to name ("cause unrecorded"). This was read, not tested, and the cause is not confirmed. The rows that rest on a stopped run have no figure and stay in `signoff/pending`.

## Simulation stops, third round

The whole-circuit runs still stop with "timestep too small ... cause unrecorded". Hand runs of the
stopped signoff decks with every node saved put four stops (slow_cold at 1.26, 4.04 and 7.78 us, tt at
4.52 us) where the one-shot's slow ramp tripped its threshold stage, and one (slow_cold at 13.5 us) where
the clock generator's trigger RC node crossed its inverter. At each stop every rhigh and rppd of the
circuit, also those far from the edge, printed "V(i1,c) voltage is greater than specified by vmax" from
its compiled model. The Newton iterate of the failing step had therefore diverged over the whole
circuit, and each shorter retry failed as well until the step reached 6e-21 s.

In copies of the 4.04 us stop (slow_cold), run from 3.98 us:

| Change | Result |
|---|---|
| none | stops at 4.036 us |
| `.options klu`, `itl4=40` or `newtrunc` | stops at 4.036 us |
| trapezoidal method | stops at 4.286 us |
| `pivrel=0.1` | the operating point fails |
| reltol 1e-4 | passes 4.5 us |
| `rshunt=1e9` (1 nS from every node) | passes 4.5 us |
| every `cap_cmim` replaced by a plain capacitor of the same value | passes 4.5 us |
| every `cap_cmim` with 1 Ohm instead of the kit's 55 mOhm in series | passes 4.5 us |

In copies of the stop at 3.52 us (tt, 4 MHz, 1.5 V, 1 uA, circuit as landed, again at the one-shot's ramp),
the one-shot's bank of plain capacitors instead of MIM let the run pass 4 us, while 500 Ohm between the
ramp and the MIM bank moved the stop to 3.27 us, and switches that short the unused bank capacitors moved
it to 2.52 us.

The kit's MIM model puts its capacitance behind 55 mOhm, and each stop sat on a node that a MIM loads
(the one-shot's bank on its ramp, the MIM of the trigger RC) and that drives the gate of a stage of high
gain. This points at the stiff node behind the MIM together with models that have no limiting of their
own, but it is not proven. Neither of the two settings that are allowed in the product's simulation
removes the stops. With `rshunt=1e9` whole runs stopped at 3.52 us (tt) and 13.5 us (slow_cold), and
with `set xtrtol=7` the typical corner stopped at 1.75 us. reltol 1e-4 costs about 45 % more time,
which CI cannot afford. 20 fF of MIM on the one-shot's threshold node moved one stop from 1.26 us to
4.04 us.

The stops also depend on where EN falls in the clock period. A CI run of commit 55d409c, whose pump bench
raised EN at 1 us instead of 0.3 us, was stopped by hand after 24 minutes: each of the ten pump runs that
had ended by then had stopped, among them tt, 2 MHz, 1.8 V, 10 uA at 3.52 us, which finishes with EN at
0.3 us. The benches raise EN at 0.3 us again.

A step ceiling of 1 ns instead of the benches' 5 ns let four more stopped runs pass their stops (tt,
2 MHz, 1.5 V, 10 uA at 4.02 us; a reduction run at tt, 4 MHz, 1.8 V at 2.27 us; sf at 4.50 us; the
enable-toggle bench at tt at 3.52 us), as it did for two stops in the second round, but one run at
slow_cold stopped with it at 6.78 us. The ceiling adds steps in the quiet part of every half period.
With every whole-circuit run finishing, the CI runs would then need about 850 CPU-minutes, which on
8 cores is past the 120 minutes of wall time after which CI is refused, so the benches keep 5 ns. The
configuration keeps reltol 3e-4 and rshunt 1e12, and a stopped run gives no figure.

## Simulation stops, fourth round

The stops have one mechanism. ngspice evaluates the compiled models (PSP and r3_cmc through OSDI) at the
solution vector of the last Newton iteration, and after a failed time step it retries a shorter step
from that same vector. A failed step therefore hands its diverged iterate to every retry, and the
retries fail down to the smallest step, which is why every rhigh and rppd warned of vmax at each stop.
The first failure is a step that grew across a switching event. Every stop traced in this round came
after a run of growing steps over a linear ramp just before a threshold: the one-shot's ramp at tt
(steps of 0.8, 1.05 and 1.29 ns, then a failed step near 2.6 ns), the trigger RC of the clock generator
at slow_cold (0.25 and 0.32 ns, then a failed step near 0.6 ns, 5.3 ns after a CLK edge), and the 2 ns
CLK edge itself (0.13 and 0.26 ns, then a failed step, at tt, 4 MHz, 1.5 V, 10 uA). Each failed step also
costs about 100 Newton iterations: ngspice 45 ignores `itl4`, and runs with `itl4=3`, `10` and `30` were
identical to the last digit.

Reruns of stopped signoff decks (the CI run of commit 96f1910 and later hand runs, schematic blocks
with the extracted flying pair):

| Deck | As run | Change | Result |
|---|---|---|---|
| tt, 2 MHz, 1.5 V, 1 uA | stop at 3.016 us | 1 ns step ceiling | passes 4 us |
| slow_cold, 2 MHz, 1.8 V, 10 uA, sample 4 | stop at 6.755 us | 1 ns or 2 ns ceiling | passes 7.5 us |
| same | stop at 6.755 us | reltol 1e-4 | passes 7.5 us, 35 % more time than the 2 ns ceiling |
| same | stop at 6.755 us | `cshunt=1e-17` | stops at 6.755 us |
| tt, 4 MHz, 1.8 V, 10 uA | stop at 2.265 us | `cshunt=1e-17` | stops at 2.765 us |
| tt, 2 MHz, 1.5 V, 1 uA | stop at 3.016 us | `set xtrtol=7`, `3` or `2` with a 1 ns ceiling | stops at 0.36, 3.77 and 3.27 us |
| tt, 4 MHz, 1.5 V, 10 uA, 1 ns ceiling | stop at 0.626 us, on the CLK edge | corners along the CLK edge | passes 3 us |
| same | stop at 0.626 us | 0.5 ns ceiling | passes 3 us |
| slow_cold, 2 MHz, 1.8 V, 10 uA, 1 ns ceiling and edge corners | stop at 14.255 us, trigger RC | 0.5 ns ceiling | passes 15 us |
| same | stop at 14.255 us | 0.5 ns corners for 40 ns after each CLK edge | passes 15 us |
| slow_cold, 2 MHz, 1.8 V, 10 uA, 0.5 ns ceiling and edge corners | stop at 19.005 us, trigger RC | corners every 0.2 ns from 2 to 8 ns after each CLK edge | passes 19.5 us, 342,707 iterations against 645,714 to the stop |
| same | stop at 19.005 us | a second RC stage in the trigger path | stops at 9.009 us |

The whole-circuit benches (pump, reduction, enable toggle) now cap the step at 0.5 ns, and the CLK and
EN sources have a corner every 0.25 ns along their 2 ns edges, which restarts the step where the input
buffers switch. The edge waveform is that of the former pulse source to 1e-13 V. Over the first 4 us at
tt, 2 MHz, 1.5 V, 1 uA the 0.5 ns ceiling took 57,048 Newton iterations against 49,838 with 1 ns (14 %
more), and corners every 0.5 ns for 40 ns after each CLK edge cost the same (57,021), so the plain
ceiling was kept. At slow_cold the 0.5 ns ceiling cost about 4 % more than 1 ns, since it also removes
failed steps.

The 0.5 ns ceiling alone still stopped a slow_cold run at the trigger RC, where steps of 0.5 ns cross
the inverter while the level shifter of SW1 is still rising. The benches therefore also carry a
time-step guide, a source connected only to its load, with a corner every 0.2 ns from 2 to 8 ns after
each CLK edge, the window in which the trigger RC crosses its inverter at every corner.

## Simulation time, third round

The preset counter and both run flip-flops moved from the clock generator into the search logic, which
takes the clock generator from 230 to 166 MOSFETs and the schematic circuit from 483 to 427. The pump
rows now simulate the extracted flying pair, whose multi-finger switches extract as one device a
finger, so a whole-circuit run evaluates 498 MOSFETs. The pump run starts EN at 0.3 us instead of 1 us
and ends 5.5 us after the held-code enable instead of 6 us. A whole run of the circuit as landed at tt, 2 MHz, 1.8 V, 10 uA took
1,224 s of analysis over 61.6 periods, 19.9 s a period, with seven to nine runs sharing the 8 cores, against
15.4 s a period for the schematic core in the second round. A run at slow_cold, 4 MHz, 1.5 V, 1 uA took
1,525 s (25.4 minutes) over 79 periods. The budget of 3 s a period at tt stays
missed by more than six times, and `cpu_budget` stays on the pending list.

## Simulation time, fourth round

The flying pair is now drawn with few, wide fingers where the models allow it (see "Wide LV PMOS fingers
lost current"), so a whole-circuit run evaluates 468 MOSFETs instead of 498 (the clock generator's new break
stage replaces a buffer with two inverters, so its count is unchanged). The 0.5 ns step ceiling adds time points, but it also removes most failed steps,
each of which cost about 100 Newton iterations. Whole pump runs of this landing by `signoff sim`, seven to
nine runs sharing the 8 cores:

| Run | Periods | Analysis | Per period | Time points per period | Iterations per point |
|---|---|---|---|---|---|
| tt, 2 MHz, 1.8 V, 10 uA | 61.6 | 1,248 s | 20.3 s | 2,695 | 3.0 |
| tt, 4 MHz, 1.5 V, 10 uA | 79.2 | 1,335 s | 16.9 s | 2,134 | 3.2 |
| fast_hot, 2 MHz, 1.8 V, 1 uA | 61.6 | 1,165 s | 18.9 s | 2,569 | 3.0 |
| fast_hot, 4 MHz, 1.8 V, 10 uA | 79.2 | 1,240 s | 15.7 s | 2,019 | 3.2 |
| slow_cold, 4 MHz, 1.5 V, 1 uA | 79.2 | 1,383 s | 17.5 s | 2,225 | 3.3 |

The budget of 3 s a period at tt and 4.5 s elsewhere stays missed by four to seven times. In a CI run
of this circuit with trtol 1 (an earlier attempt at this landing, whose commits did not land), with every run finishing and nine runs sharing the 8 cores, the pump runs took 18.5 to
25.7 s a period (1,238 to 1,639 s each) and the whole CI ran past 120 minutes of wall time, so
`cpu_budget` stays on the pending list.

## Simulation time, fifth round

The time points of a pump run were counted by folding the time vector of the first 10 periods after EN
(tt, 2 MHz, 1.8 V, 10 uA, schematic blocks with the extracted flying pair, a `signoff sim` deck cut to
10 periods with `rusage all`) over the half period. Of 2,408 accepted points a period, about 1,530 sit in
the 30 ns after the two CLK edges (the edge, the trigger, the pulse's end, the transfer and the recharge),
about 750 in the quiet rest of the half periods, where the 0.5 ns step ceiling alone sets the step, and
about 240 are the corners of the time-step guide. Reruns of that deck with one change each, three to
ten runs sharing the 8 cores (so the Newton iterations, not the seconds, compare the changes):

| Change | Accepted points | Rejected | Newton iterations | Analysis time | Result |
|---|---|---|---|---|---|
| none (0.5 ns ceiling, trtol 1 as the co-simulation devices set it) | 29,481 | 5,151 | 88,079 | 232 s | finished |
| 1 ns ceiling | 24,790 | 5,183 | 78,770 | 187 s | finished |
| 5 ns ceiling | 21,444 | 5,240 | 72,141 | 177 s | finished |
| 5 ns ceiling, and a smooth source whose truncation error holds the step near 0.3 ns for 60 ns after each CLK edge and 300 ns after each EN edge | 33,100 | 8,840 | 96,610 | 232 s | finished |
| trtol 2 (`set xtrtol=2`) | 25,561 | 3,933 | 76,235 | 211 s | finished |
| trtol 3 | 23,451 | 3,223 | 69,887 | 191 s | finished |
| trtol 7 | 12,031 | 1,168 | 73,464 | 100 s | stopped at 3.268 us |
| trtol 3 and 1 ns ceiling | 10,889 | 1,765 | 72,708 | 93 s | stopped at 3.267 us |
| trtol 3, guide corners every 0.5 ns instead of 0.2 ns | 22,431 | 3,428 | 67,286 | 239 s | finished |
| trtol 3, guide corners every 1 ns | 22,288 | 3,610 | 67,232 | 232 s | finished |

Both stops sit 17 ns after a CLK edge, where the one-shot's ramp trips its threshold stage, the stop
site of the earlier rounds. The quiet part of the half period is cheap: removing nearly all its points
(5 ns ceiling) saved 18 % of the iterations, but the one-shot's ramp needs the short steps, and ngspice
has no step ceiling that holds only for part of the period; a breakpoint resets the step to a tenth of the
gap to the next one, so corners cost about four points each, and the smooth source raised the rejected
steps. The sparser guide corners saved only 4 %. The benches therefore keep the 0.5 ns ceiling and the
0.2 ns guide, and set trtol 3 (`set xtrtol=3` before `tran`), which took 21 % fewer iterations.

Trtol 3 was then run whole at slow_cold, where the runs had stopped most often (`signoff sim
signoff/doubler.toml pump --corner slow_cold --samples 0 -j 7`, seven to ten runs sharing the 8 cores).
The seven runs of the grid that ended all finished, with figures close to those of the CI run before
of the fourth round (ripple 20.9 mV at 2 MHz, 1.8 V, 10 uA, as there; 51.8 mV at 4 MHz, 1.5 V, 10 uA against 54.2 and
55.1 mV at 4 MHz and 10 uA there; lowest BOT -303 to -308 mV at 4 MHz against -309 mV there), in
1,268 to 1,300 s at 2 MHz (20.6 to 21.1 s a period) and 1,331 to 1,356 s at 4 MHz (16.8 to 17.1 s a
period), against up to 1,638 s for the slowest run at 4 MHz in that CI run. The eighth (4 MHz, 1.8 V,
10 uA) and the DR26 run were stopped by hand to free the cores for CI. The crossing run at ff, 1.08 V,
85 C also finished (1,189 s). The typical and fast corners ran whole with trtol 3 only in CI.

In the CI run of this landing (`.ci/run` on a clean clone of commit ddfdbda, eight runs of the main
configuration and one of the skewed-process one sharing the 8 cores) 41 of the 42 whole-circuit runs finished. The pump runs
took 13.9 to 20.6 s of one thread a period (1,055 to 1,336 s a run; at tt, 2 MHz, 1.8 V, 10 uA 415,147
Newton iterations and 139,410 points against about 498,000 and 166,000 in the fourth round), the
reduction runs 880 to 950 s and the enable-toggle runs 417 to 452 s. The analysis of every run came to
761 CPU-minutes and the whole CI to 104 minutes of wall time: under the 120 minutes after which CI is
refused, but over the 90 minutes aimed at and three times the 240 CPU-minutes of the budget, so
`cpu_budget` stays open. Under full load an iteration cost about 3.0 ms against 2.5 ms with fewer runs
sharing the cores, which is why the wall time fell less than the iterations.

The run that did not finish is mismatch sample 6 at slow_cold (2 MHz, 1.8 V, 10 uA): it stopped with
"timestep too small" at 8.526 us, 25.6 ns after a CLK edge, after steps that had grown from 0.05 to
0.18 ns. In a rerun of its deck with every node saved, the end of the pulse had just clocked the STATE
flip-flop, STRB had risen and comparator B's tail and comparator A's latch were switching: the stop
sits on the comparators' regenerative decision at the strobe; with trtol 1 the same sample had finished
in the CI run of the fourth round. So trtol 3 does not yet hold over every whole run, and the stop is a site for the next
round (a step restart at the strobe, or a decision that the step control can see coming). The rerun of
the same deck with trtol 1 is recorded below the table of open rows.

## Wide LV PMOS fingers lost current

A first cut of the few-finger flying pair drew the steering cascode in two fingers of 20 um and the
precharge source in one finger of 30 um. Whole pump runs then searched up to code 63, and a held-code run
at tt, 2 MHz, 1.8 V, 10 uA gave 106.5 mV of ripple at code 19 against 30.9 mV with the earlier extraction
in the same deck. At code 32 the precharge lifted TOP only to 285 mV below VOUT. The kit's PSP model of
sg13_lv_pmos stops scaling with the finger width above about 15 um: at L = 1 um, one finger of 30 um
carries 68 uA where two of 15 um carry 142 uA (DC operating point, tt, VSG 0.7 V, VSD 0.5 V). The hv PMOS
and the LV NMOS scale linearly up to at least 30 um. The LV PMOS devices of the layout keep fingers of at
most 15 um (cascode in four, precharge source in two), while SW1 (hv, 25 um) and SW2 (LV NMOS, 20 um)
keep their wide fingers. The block extracts as 46 MOSFETs instead of 76.

## Start-up from a closed loop

After PRESET ended, CTRL still sat near 0 V, and the 10 uA load pulled the 2.5 pF output from 1.18 V to
0.80 V within 0.5 us (DR18). The first transfers then met TOP far above VOUT and pulled BOT to -0.30 V.
The loop now runs during the preset, and the preset ends on readiness.

- The search logic starts section A at the first CLK edge after EN and B at the next falling edge, and
  the amplifier and the mirror start with A, so the integrator cannot wind up before Im reaches VOUT.
- The precharge stays off during the preset. The divider holds its 1.5 V ratio (2/5), and REF comes from
  a string of five rhigh units on VDD whose two bottom units are 7 % long, so the loop aims at VDD plus
  4 % whatever the target. The preset switch carries about 15 kOhm of rhigh, 20 to 45 kOhm in all, so
  VOUT rises past VDD once Im exceeds the load and the switch returns only the margin.
- During the preset both comparators decide at the end of their section's recharge, where TOP still sits
  at VDD, so their decisions say whether VOUT is above VDD. The search logic ends the preset at the first
  CLK edge, at least two periods after the pump started, at which both say so, and after eight periods
  in any case. The search's settle wait counts from there, and the reference then ramps from its preset
  level to VREF with a time constant of about 0.35 us.
- During the preset the amplifier's degeneration is shorted and its tail current tripled, and its
  output stage starts as before from CTRL at 0 V.

Four earlier versions of this hand-over failed and are recorded here. A capacitive kick of REF to 1.1 VDD
with a preset switch of about 100 kOhm let VOUT sag to 0.1 V at 10 uA, and BOT fell to -0.32 V at the
first transfers. REF from strings of the 1.8 V ratio (1/3) left the amplifier's input pair at 0.37 V at
slow_cold, too low for its tail, so CTRL took 3 us to reach the load. With the off state of the
amplifier changed to hold both plates of the Miller capacitor at 0 V, CTRL started at the output stage's
own level and Im overshot to the current limit, lifting VOUT to 1.76 V at fast_hot, 1 uA, above the
1.5 V target. With the amplifier enabled at EN rather than with the pump, it wound CTRL up to the rail
in the 0.5 us before the first transfer, and VOUT overshot by 7.4 % after the hand-over (fast_hot,
2 MHz, 1.8 V, 10 uA). The acquisition times of these versions come from a scratch bench that feeds a
copy of Im straight into VOUT (bias, amplifier, divider, V-to-I and output switch as transistors); with
the version above it crossed VDD 0.5 to 1.9 us after the enable over the three corners at 1 and 10 uA.

Whole pump runs outside CI of the circuit and pump bench as landed (`signoff sim`, schematic blocks with
the extracted flying pair, one thread each, four at a time), for the held-code enable:

| Run | Hand-over after EN | Start-up to 2 % | Peak | Lowest BOT | Search | Well forward bias |
|---|---|---|---|---|---|---|
| tt, 2 MHz, 1.8 V, 10 uA | 1.97 us | 3.51 us | 0.63 % | -202 mV | 38.9 periods | 449 mV |
| fast_hot, 2 MHz, 1.5 V, 10 uA | 1.46 us | 1.96 us | 0.65 % | -156 mV | 37.9 periods | 399 mV |
| slow_cold, 4 MHz, 1.5 V, 1 uA | 1.85 us | 4.49 us | 0.10 % | -316 mV | 43.4 periods | 598 mV |
| tt, 4 MHz, 1.5 V, 1 uA | stopped at 3.52 us ("timestep too small") | | | | | |

The sag is gone: after the hand-over VOUT dipped at most 18 mV below its level at the hand-over in these
runs (0.37 V before), and the start-up figures meet their limits in the runs that finished. Three figures remain open. At slow_cold, 4 MHz and
1 uA the comparators never saw VOUT above VDD at the first enable, so the preset ran to its eight-period
limit and the search took 43.4 periods against 40; there the light load gives the integrator little error
to act on. BOT reached -316 mV there. The well forward bias, the higher of TOP and VOUT less the well of
SW1 and SW4, reached 399 to 598 mV, against the 300 mV of its row: the well switch only follows TOP once
TOP is a PMOS threshold above VOUT, so each precharge that lifts TOP past VOUT leaves the junction
forward-biased by up to about that threshold until the well catches up.

## Ripple at the slow corner

The CI run of commit 96f1910 gave the first whole pump runs at slow_cold that finished, and their ripple
is over the limit: 33.4 mV (2 MHz, 1.8 V, 10 uA, code 31), 37.7 mV (2 MHz, 1.5 V, 10 uA, code 14) and
88.4 mV in mismatch sample 6 of the first, against 12.0 to 19.2 mV at 1 uA. The least mirror headroom
there was 232 mV, close to its 200 mV row, and the runs at 4 MHz and 10 uA showed about 74 mV in their
window before they stopped.

Held-code runs (HOLD and LOAD high with the code on CODE_IN, decks of that CI run, so with the earlier
extraction of the flying pair) traced it. At each transfer the clock generator let the old section's
XFER fall one buffer delay after the new section's XFER rose, before the new section's cascode and SW4
carried Im. For 7 to 8 ns Im had no path to VOUT: MID rose by 90 mV and the load pulled VOUT down at its
own rate, 3.4 mV/ns at 10 uA, which is why the ripple grows with the load. STATE_BREAK now follows
STATE_XFER by a whole RC stage, so the delivering section keeps its cascode and SW4 for about 2 ns after
the new one takes Im (the sequence bench at tt gives 2.85 ns of XFER overlap).

| Held-code run | Code | Before | With the overlap |
|---|---|---|---|
| tt, 4 MHz, 1.8 V, 10 uA | 13 | 61.1 mV | 44.7 mV |
| tt, 4 MHz, 1.8 V, 10 uA | 19 (the searched code) | 31.5 mV | 20.7 mV |
| tt, 4 MHz, 1.8 V, 10 uA | 25 | 25.8 mV | 24.8 mV |
| slow_cold, 2 MHz, 1.8 V, 10 uA | 31 (the searched code) | 45.6 mV | 31.1 mV |

The rest of the ripple at tt, 4 MHz comes from three steps of similar size: VOUT rises by about 7 mV
while the other section is precharged, through the junction of TOP to the shared well of SW1 and SW4 and
the well switch to VOUT; SW4's gate feedthrough takes about 5 mV when the new section connects; and MID
rises by 70 mV when the old cascode turns off, which costs about 12 mV. These are not mended yet. The
held-code runs end 2.5 to 6 us after the enable, so their figures include some settling. In the CI run with trtol 1 of the
fourth round (simulation time) the ripple was 5.5 to 24.5 mV in 22 of the 24 runs of the grid and 20.9 mV at slow_cold, 2 MHz, 1.8 V,
10 uA, but 54.2 and 55.1 mV at slow_cold, 4 MHz, 10 uA, where the search takes 43.5 periods and the
window opens 1.5 us after it, and 15.5 to 73.1 mV in the mismatch samples.

## Ripple at sf and at ff, 1.08 V, 85 C (traced, not mended)

The CI decks of the sf and fs runs (2 MHz, 1.8 V, 10 uA), the CI deck at tt at the same point and the
crossing deck at ff, 1.08 V, 85 C were rerun by hand up to the end of the window with every node saved
from 22.2 us, and VOUT was averaged over three half periods of the window from each CLK edge:

| Run | Ripple | VOUT rise during the other section's precharge (4 to 15 ns) | VOUT fall at the hand-over (15 to 30 ns) | MID rise at the hand-over | CASCG of the new section within 30 mV of VCASC |
|---|---|---|---|---|---|
| fs | 14.8 mV | 5.7 to 6.0 mV | 11 to 13 mV | 6 mV | about 20 ns after the edge |
| tt | 17.5 mV | 7.4 to 7.5 mV | about 14 mV | 12 mV | about 23 ns |
| sf | 31.8 mV | 9.6 to 10.6 mV | 29 to 31 mV | 110 mV | about 35 ns |
| ff, 1.08 V, 85 C | 36.9 mV | 19.7 mV | 36 to 37 mV | 1 to 4 mV | not read |

Two terms grow. At sf the new section's steering cascode turns on late: its gate CASCG is pulled from VDD
down to VCASC by the 4 um NMOS of the cascode driver, whose source sits at VCASC, so it has only VDD less
VCASC (about 0.51 V) of gate drive, near the slow NMOS threshold. CASCG_B took about 18 ns to settle at
sf against about 4 ns at fs, while the old section's cascode turned off 3 ns after the new one was told
to take over; for several ns neither carried Im, MID rose by 110 mV and the load pulled VOUT down. At
ff, 1.08 V, 85 C the larger term is the rise of VOUT while the idle section is precharged, where TOP
rises by VOUT less VDD (0.72 V there). In all four runs the shared well of that section's SW1 and SW4
stood 0.31 to 0.40 V above VOUT 12 ns after the edge, pushed up with TOP through SW1's large junction,
and VOUT rose with it; whether the charge reaches VOUT through the well switch or through the junctions
was not separated.
The precharge itself lands TOP within 15 mV of VOUT in all four runs, so the searched code is not the
cause. Neither term is mended yet; the likely mends are a cascode driver with more gate drive (or a
longer overlap that waits for the new cascode), and a well that the precharge does not drag or that
cannot hand its charge to VOUT.

A first try of the cascode mend ran in scratch copies only: the same sf and tt decks with the two
cascode-driver NMOS of the extracted netlist widened from 4 um to 12 um (edited in the run's netlist; the
layout was not redrawn). The ripple in the window fell from 31.8 to 18.5 mV at sf and from 17.5 to
14.9 mV at tt, with the same searched codes (17 and 18), the mean output unchanged within 1.5 mV, and
VCASC moving 10.0 and 11.5 mV peak to peak in the window against the 30 mV of its row. It has not landed:
the layout, its checks and a CI run over every corner are still to come.

## One-shot width spreads with the corner

The sequence bench (clock generator and one-shot, hand runs by `signoff sim` in a scratch copy) gave
pulses of 1.93, 6.68, 14.57, 15.27 and 29.45 ns at codes 0, 12, 31, 32 and 63 at the typical corner, and
0.89 to 13.2 ns at fast_hot. At slow_cold the pulse of code 63 did not end within the bench's window
(more than about 55 ns), so the bench reported no width there. The ramp current came from a rhigh
reference whose spread moved every width. The next section records the rebuilt one-shot.

## One-shot width follows one resistor

The one-shot of the first cut set its ramp current with a rhigh reference whose current followed VDD less
a PMOS source-gate voltage, and ended the pulse where a weak inverter on the ramp tripped near the NMOS
threshold. Resistor spread, supply and both thresholds therefore each moved every width, and at slow_cold
the pulse of code 63 outlasted the sequence bench's window of about 55 ns against a budget of 35 ns.

The rebuilt one-shot draws its reference through about 830 kOhm of rppd from a diode-connected PMOS, so the
current is VDD less that PMOS's source-gate voltage over R. A 1:7 mirror charges the capacitor bank from
VSS, and a PMOS sense device with its gate on the ramp ends the pulse where the ramp sits about the same
source-gate voltage below VDD. The voltage swing and the current then carry the same supply and threshold,
and the width is close to R C / 7, which rppd and MIM hold within about 20 % across the corners (rhigh
alone spreads 25 %). A MIM on the mirror output rests at VDD between pulses and shares its charge onto the
ramp at the trigger, which cancels most of the fixed ramp capacitance and keeps the code-0 pulse short.
The block has 21 MOSFETs, as before.

The first version of the new trip had a feedback device that fed the ramp from VDD once the threshold
began to fall. It stopped the sequence bench at slow_cold with "timestep too small" at the end of the
code-32 pulse, and without the feedback but with a restoring inverter the bench stopped at the end of a
pulse at tt (code 32) and at slow_cold (code 63). Hand runs of the signoff deck with every node saved put
each stop in the step where PULSE began to fall, after steps of 0.35 to 0.5 ns, the bench's step ceiling.
Within one such step the end of the pulse would run through the clock generator's inverter and
flip-flop, and no source schedules that instant to shorten the step. The trip now has no feedback, and
PULSE leaves the block through about 0.3 ns of rppd and MIM, so the step control sees the edge coming.
Both edges shift alike and the width does not change. The two runs that had stopped then finished. This
is shown for these runs only, and the mechanism is inferred from the waveforms, not proven.

Widths of the sequence bench (`signoff sim signoff/doubler.toml sequence`, schematic, gear at reltol
3e-4, 4 MHz), in ns:

| Corner | Code 0 | Code 12 | Code 31 | Code 32 | Code 63 |
|---|---|---|---|---|---|
| tt | 1.33 | 5.80 | 13.03 | 13.67 | 26.15 |
| slow_cold | 1.64 | 7.12 | 15.93 | 16.69 | 31.82 |
| fast_hot | 1.49 | 5.36 | 11.63 | 12.20 | 23.01 |
| ss, 1.32 V, 85 C, wcs passives (`--at vdd=1.32 --at temp=85`) | 1.56 | 7.21 | 16.39 | 17.17 | 33.10 |

None of the four runs stopped, and each took 4.1 to 4.4 minutes of one thread. The widths rise with the
code at every corner. The code-0 pulse stays below the 2.5 ns that delivers the least precharge need, and
the code-63 pulse stays below 35 ns, so the searched code can sit off both ends of the range. A scratch copy at slow_cold with the trapezoidal method, `.options reltol=3e-4` and
`set xtrtol=7` also finished, with the same widths within 0.1 ns, in 3.4 minutes. The same copy at tt
stopped with "timestep too small" at 1.393 us in the code-32 run, about 1.6 ns after the end of the
pulse, so the rounded edge does not remove the stops under the trapezoidal method.

Alone, with a trigger every 125 ns and the code stepping through 0 to 63, the one-shot draws 0.6 to
1.1 uA between pulses and 2.6 to 3.7 uA on average over the corners. Its reference runs whenever EN is
high, and the ramp and the sense load draw current only while TRIG is high.

## Thin-oxide stress inside a flip-flop

The enable-toggle bench at the typical corner (hand run, schematic) first found 1.58 V across a
thin-oxide device, 132 % of VDD, at the stack node net9 of the kit flip-flop in the one-shot, which the
falling reset coupled 0.3 V below VSS when EN fell. The one-shot no longer has a flip-flop, and the same
bench (hand runs by `signoff sim`, reltol 3e-4) now finds 1.551 V (129 %) at the typical corner and
1.619 V (123 %) at fast_hot, both in device xn5 of the clock generator's RUN_A flip-flop 2 ns after EN
falls; at slow_cold the run stops at 4.03 us with "timestep too small". No node of the power stage or
the divider came close.

The run flip-flops have since moved into the search logic. The same bench at fast_hot (`signoff sim`,
beside eleven other runs) now finds 121 % of VDD in device xn0 of the and4 that gates PRE_B, at
0.251 us, the first CLK edge, while EN is still low; that stress was not traced further. The typical run stopped with "timestep too small" at 3.52 us and the slow_cold run
was still going when its limit of 10.2 minutes stopped it. The row stays open.

The and4 stress is an edge followed by a leakage-held level, not the held case of DR7. In the enable-toggle
run at slow_cold of that CI run, READY is low at the bottom of the and4's NMOS stack and PULSE low at its
top before the enable, so the stack nodes float between two off devices. Each falling CLK_N couples them
down until their junctions clamp, at -0.34 V, and leakage keeps them between -0.05 and -0.34 V. The top
NMOS then has VDD on its drain (the NAND output) and sees 1.42 V from drain to source, while no gate
sees more than VDD against its channel. Any order of the four inputs leaves a floating stack node beside
a toggling gate in one state (before the enable, or during A's pulse with CLK low), so the figure is
recorded and the row stays open.

## Loop bench operating point

In CI the operating point of the loop bench at one corner converged only through ngspice's transient
fallback, and with the circuits of that time the fallback was reproduced at slow_cold, 1.5 V, 1 uA. gmin
stepping pulls the amplifier's gain node down until CTRL sits at its rail, and
bringing the loop back out near 5e-8 S took more than the default 50 Newton iterations a step. True gmin
and source stepping then failed as well, and the fallback's 1 us transient returned VOUT near 0.9 V,
because the 1 MH inductor across the flying capacitor carries almost no current in that time. The bench
now allows 400 iterations for each gmin step (`itl2`). With it, `signoff sim` of the loop bench on the
circuit as landed converged without the fallback at all 12 conditions of the row and at 587 of 588
points perturbed by up to 1 C and 6 mV, with the same figures (phase margin 55.0 to 101.5 degrees). The
one miss stalls near 2e-11 S on nodes that only leakage holds: the well of SW1A and SW4A, which sits
0.36 to 0.49 V below TOPA and VOUT, and the series node of the output switch's preset path while PRESET
is low. Those nodes need a DC path inside their own blocks, which is listed as open.

## Trapezoidal integration at the slow corner

The trapezoidal method ran the typical corner about a quarter faster than gear, but at the slow corner it
stopped the whole circuit with "timestep too small" 2.5 us into the pump bench, and one loop operating
point (1.5 V, 10 uA) did not finish within 5 minutes in CI. The configuration therefore simulates with
the gear method, which the slow-corner pump run passed beyond that point. The hand runs at the typical
corner in the README used the trapezoidal method.


## The search ran past 40 periods

In the CI run of commit ddfdbda the search took 41.4 periods at tt, 4 MHz, 1.8 V, 10 uA and 41.0 to 43.5
at slow_cold, against 40. Its 16-period settle wait counted from the end of the preset, and the preset
ends on the comparators' readiness after 2 to 8 periods, so every period of preset moved done later. The
pump bench opened its window 40 periods plus 2 us after EN, so where the search ran long the window
opened only 0.75 to 1.75 us after done. The first search after EN now waits until period 19 counted from
EN, whatever the preset took; a search restarted by SEL or PCEN still waits the whole 16 periods. The
pump and reduction benches open their windows 2 us after the done that each run observes, and the
timeline keeps its old length as the latest place for them.

The Icarus testbench now runs the search for ten codes after presets of 2 and 8 periods: every search
ends 38 clock edges after EN, where the former logic took 38 and 44. A pump run at tt, 4 MHz, 1.8 V,
10 uA (`signoff sim`, schematic blocks with the extracted flying pair, the earlier comparator and
cascode driver) gave 37.4 periods from EN to done, code 18 and 21.5 mV of ripple.

The held-code settle time came from the last falling crossing of the 2 % band, so a run whose output
never entered the band gave no figure (mismatch sample 8 in that CI run), and signoff dropped every figure
of that run. The bench now takes the last time point outside the band, so such a run reports 5.5 us, or
more than 100 us when the output is outside the band at the end.

## Simulation time, sixth round

The 10-period deck of the fifth round was cut from a pump deck at tt, 4 MHz, 1.8 V, 10 uA (schematic
blocks with the extracted flying pair, trtol 3, 0.5 ns ceiling, `rusage all`). Reruns with one change
each, two to six runs sharing the 8 cores with other simulations, so the Newton iterations compare
the changes better than the seconds:

| Change | Accepted points | Rejected | Newton iterations | Analysis time | Result |
|---|---|---|---|---|---|
| none (Sparse 1.3 solver) | 15,294 | 3,130 | 59,414 | 121.0 s | finished |
| KLU | 15,291 | 3,151 | 59,462 | 116.1 s | finished |
| KLU, vntol 10 uV, abstol 100 pA | 15,316 | 3,149 | 57,577 | 111.9 s | finished |
| KLU, abstol 100 pA | 15,288 | 3,155 | 58,385 | 115.6 s | finished |
| KLU, vntol 10 uV, abstol 100 pA, itl4 30 | 15,316 | 3,149 | 57,577 | 128.0 s | finished |
| KLU, vntol 10 uV, abstol 100 pA, chgtol 1e-13 | 13,024 | 2,102 | 48,858 | 112.1 s | finished |
| KLU, 5 ns ceiling, guide corners every 0.5 ns from 8 to 50 ns after each CLK edge | 18,334 | 2,693 | 65,004 | 123.4 s | finished |

Device evaluation took 87 % of the analysis time (105 s of 121 s in the first row); the matrix
factor and solve took 8 %, which KLU cuts by a third. A Newton limit of 30 iterations a point changed
nothing, so the rejected points are truncation-error rejections, not failed iterations. Guide corners
in place of the ceiling cost more than they save, since each restarts the step at a tenth of the gap to
the next corner. A charge tolerance of 1e-13 took 18 % fewer iterations on the short deck, but a whole
run with it at tt, 2 MHz, 1.8 V, 10 uA stopped with "timestep too small" at 3.018 us, so it is not used. The benches take KLU with absolute tolerances of 10 uV and 100 pA, 5 % fewer seconds and
3 % fewer iterations.

## Simulation time, seventh round

The circuit of this landing evaluates 528 MOSFETs in a whole-circuit run (clock generator 166, two
comparators of 45, extracted flying pair 52, error amplifier 32). The 10-period deck of the sixth round
(tt, 4 MHz, 1.8 V, 10 uA, schematic blocks with the extracted flying pair, KLU, trtol 3, 0.5 ns ceiling,
`rusage all`) took 59,855 Newton iterations, 15,481 accepted and 3,244 rejected points and 124.6 s alone on
the machine, 2.1 ms an iteration, 88 % of it in the device load. Each change below was run on a copy of
that deck by `signoff sim`; the 2 MHz decks (1.8 V, 10 uA) ran eight at a time, so their iterations,
not their seconds, compare the changes:

| Deck | Change | Newton iterations | Accepted / rejected points | Result |
|---|---|---|---|---|
| tt, 4 MHz | none | 59,855 | 15,481 / 3,244 | finished |
| tt, 4 MHz | 1 ns ceiling | | | stopped at 2.017 us |
| tt, 4 MHz | 2 ns ceiling | | | stopped at 1.766 us |
| tt, 4 MHz | 5 ns ceiling | 53,168 (-11 %) | 11,588 / 3,313 | finished |
| tt, 4 MHz | trtol 5 | 53,820 (-10 %) | 14,007 / 2,528 | finished |
| fast_hot, 2 MHz | none | 67,733 | 20,233 / 3,160 | finished |
| fast_hot, 2 MHz | 5 ns ceiling | 51,453 (-24 %) | 11,627 / 3,160 | finished |
| fast_hot, 2 MHz | trtol 5 | 62,284 (-8 %) | 18,860 / 2,500 | finished |
| fast_hot, 2 MHz | trtol 5 and 5 ns ceiling | 46,250 (-32 %) | 10,260 / 2,546 | finished |
| slow_cold, 2 MHz | none | 71,782 | 20,044 / 3,333 | finished |
| slow_cold, 2 MHz | 5 ns ceiling | | | stopped at 2.772 us |
| slow_cold, 2 MHz | trtol 5 | 64,930 (-10 %) | 18,587 / 2,529 | finished |
| slow_cold, 2 MHz | trtol 5 and 5 ns ceiling | | | stopped at 2.522 us |

A whole run at tt, 2 MHz, 1.8 V, 10 uA with reltol 1e-3 in place of 3e-4 stopped with "timestep too
small" at 11.5 us. The slow_cold deck with the 5 ns ceiling was rerun by hand with every node saved: it
stops at the same 2.772 us, 22 ns after a CLK edge, where THRESHOLD of the one-shot falls from 0.86 V to
0.37 V and ENDED rises to 0.44 V within the last 3 ns, after steps of 0.7 to 1.1 ns and then three of
0.18 to 0.37 ns. It is the one-shot's trip, the stop site of the earlier rounds. So the quiet part of the
half period holds a quarter of the iterations at 2 MHz, but a ceiling that frees it lets the step grow
into the trip at slow_cold, and no setting was found that removes the 0.5 ns ceiling. Trtol 5 alone takes
about a tenth off; it was not run whole, and since one stopped run loses every row that rests on it, the
benches keep trtol 3.

A CI run of commit ca95e0a (`.ci/run` on a clean clone, 0.5 ns ceiling) was stopped by hand after 53
minutes, once it was clear that it would pass 120 minutes: its pump runs took 1,529 to 1,677 s of analysis
each (404,000 to 435,000 Newton iterations), and two of its twelve finished runs had stopped with
"timestep too small", tt, 2 MHz, 1.5 V, 1 uA at 17.010 us and the skewed-process run at fs at 25.452 us,
152 ns after the held-code enable. Both decks were rerun by hand with every node saved from shortly
before: the first stops while comparator B's latch regenerates after its strobe, the second while
comparator A's hold latch (two kit nor2 cells) flips and its output inverter crosses the co-simulation
threshold. At each stop every kit resistor warns that its voltage exceeds its model's limit, so one Newton
step has diverged across the whole circuit, and each shorter retry starts from that point. The earlier
comparator stopped one CI run in 42 (fifth round); the auto-zeroed one with its hold latch stopped two in
twelve.

The analysis time that ngspice prints is the run's elapsed time, not its CPU time: one of those runs,
watched with `ps`, printed 1,529 s against 1,156 s of CPU time, since the CI ran ten to eleven
simulations on the 8 cores (the main configuration on all eight, and the skewed-process, least-need and
flying-pair configurations beside it). The CPU-minutes of earlier CI runs are therefore elapsed
minutes, about a third above the CPU time.

Two changes follow, neither of which drops what a bench covers:

- A smooth time-step guide in the bench pins replaces the 0.5 ns ceiling and the PWL guide corners: in a
  window of 49 ns after each CLK edge and 399 ns after each EN edge, two sin^2 waves of 7 ns on 1 pF
  hold the truncation-error step near 0.31 ns and below 0.57 ns (measured on a deck of the guide alone);
  outside them the step may grow to 5 ns. It adds no breakpoint. With waves of 8 ns (steps near 0.35 ns,
  below 0.65 ns), the 10-period decks at 2 MHz took 60,792 iterations at slow_cold against 71,782 and
  58,521 at fast_hot against 67,733, and about two dozen whole runs by `signoff sim` took about 332,000 iterations at
  2 MHz against 404,000 to 411,000 in the CI run above, and 388,000 to 405,000 at 4 MHz against 422,000
  to 435,000. One of them stopped: the typical run at 2 MHz, 1.8 V, 10 uA, 146 ns after EN, where
  comparator A's hold latch flipped; its reduction run stopped at the same instant. Copies of that run cut to
  1.5 us went past that point with waves of 6, 7 and 9 ns; the benches take 7 ns.
- `make check` runs the main configuration on all cores but one, and the flying-pair, skewed-process
  and least-need configurations one after the other on the last, so that no more simulations run than
  cores and each run's printed analysis time is close to its CPU time.

The CI run of commit 16d17cc (`.ci/run` on a clean clone, seven runs of the main configuration and one
of the others at a time on the 8 cores) ran all 42 whole-circuit runs to the end, with no stop. The pump
runs took 834 to 1,156 s of analysis each (331,000 to 419,000 Newton iterations; 13.3 to 16.0 s of one
thread per period), the reduction runs 681 to 835 s, and every run together 641 minutes of analysis; the
whole CI took 92 minutes of wall time. That is under 650 minutes, but over the architecture's 240
CPU-minutes and its 3 s a period, so `cpu_budget` stays open.

Two ways of rerunning a stopped run were tried and dropped. Reading the circuit anew in the same process
(`reset`) and running it again gave a run that never searched: the co-simulation does not start a second
time in one process, so DONE never rose (tt, 2 MHz, 1.8 V, 10 uA: settle figure 5.5 us, peak 4.0 %, no
code). Running a copy of the deck in a new process from the stopped deck (`shell ngspice`) reached the
end and printed every figure, but signoff voids a run whose log holds a stopped analysis, which is
right, since the stop is a simulator error. Each stop therefore still costs the rows of its run, and the
comparators' decisions, where the stops of this round sit, are the place to make the circuit simulate
better.

## The amplifier's offset filled the accuracy limit

A block Monte Carlo run of the error amplifier at tt had given a sigma of 7.1 mV at FB (1.18 % of
0.6 V, worst 3.0 %), 5.9 mV of it from the 1u/1u PMOS mirror load, since the degenerated pair refers
load mismatch to its input with a gain of about 2. The load is now 4u/2u with about 118 kOhm under each
side, shorted until READY so that the tripled preset tail keeps the pair in saturation, and the
degeneration resistors keep their 91 kOhm at 38 times the old area. Two drain-level resistors give both
pair drains and both load drains equal voltages. The input pair is unchanged, since its gate loads FB
and would cost loop phase margin.

The bench `amp_offset` closes the amplifier through the V-to-I converter into a resistor at FB and
prints FB less VREF. Runs by `signoff sim` with 20 samples at each corner and both loads (schematic):

| Corner | Load | Offset range | Mean | Sigma | Worst sample |
|---|---|---|---|---|---|
| tt | 1 uA | -3.02 to 3.98 mV | 0.45 mV | 1.98 mV | +3.98 mV (sample 6) |
| tt | 10 uA | -3.60 to 3.41 mV | -0.14 mV | 1.97 mV | -3.60 mV (sample 3) |
| slow_cold | 1 uA | -3.39 to 3.70 mV | 0.11 mV | 2.01 mV | +3.70 mV (sample 6) |
| slow_cold | 10 uA | -4.34 to 3.01 mV | -0.83 mV | 1.99 mV | -4.34 mV (sample 8) |
| fast_hot | 1 uA | -2.20 to 4.52 mV | 1.11 mV | 1.94 mV | +4.52 mV (sample 6) |
| fast_hot | 10 uA | -3.02 to 3.69 mV | 0.23 mV | 1.92 mV | +3.69 mV (sample 6) |

Every sample is within the row's 5 mV, but the sigma of about 2 mV puts 3 sigma at 5.8 to 6.0 mV,
over the 5 mV of the architecture's budget. The input pair alone sets most of it: the kit's mismatch
model gives the 4u/2u NMOS about 1.4 mV a device, 1.95 mV for the pair, and a scratch run with the
pair's mismatch switched off gave 0.93 to 1.25 mV. Two scratch tries on the REF-side device only
(whose gate does not load FB) did not help: an 8u/4u device moved the offset by 23 to 41 mV through
the kit's length dependence of the threshold, and four 4u/2u units in series-parallel gave 1.72 mV
sigma with a -3.0 mV shift and six samples outside 5 mV. The 3 sigma budget therefore needs a larger
pair and a matching look at the phase margin. The loop bench gave 55.9 deg worst (fast_hot, 1 uA,
1.5 V) against 55.2 deg before; the gain margin fell from 21.7 to 28.7 dB to 16.2 to 22.3 dB, since the
larger load lowers the mirror pole.

## Cascode hand-over and well bias

Two changes answer design review rows DR27, DR31, DR38 and DR39, in the schematic and the layout script
alike. The pull-down of each cascode gate driver is 12 um wide instead of 4 um, because it has only VDD
less VCASC of gate drive and at slow_cold it let the incoming steering cascode take Im about 25 ns late.
The wells of SW1 and SW4 now follow the SW1 driver. An hv PMOS from G1 to the well, whose gate is the
driver's other bootstrap plate (BOOSTB, a new port of `level_shifter`, brought to `flying_pair` as
BOOST1A and BOOST1B), ties the well to G1 at about 2 VDD from the fall of RECH through the hand-over.
The higher-of switch of TOP and VOUT now drives its own node (FLOOR), which reaches the well through two
series hv PMOS links gated by BOOST1 and G1. One of the two is off whenever the drivers run, so the
floor only sets the well before the first edge after a cold start. Each section extracts as 26 MOSFETs.

The runs below use the extracted flying pair and the schematics of the other blocks, one thread each.

| Run | Code | Search (periods) | Ripple | Well forward | Lowest BOT | Output error |
|---|---|---|---|---|---|---|
| pump, slow_cold, 4 MHz, 1.8 V, 10 uA | 31 | 43.46 | 13.2 mV | 191 mV | -195 mV | -0.135 % |
| pump, tt, 2 MHz, 1.8 V, 1 uA | 18 | 38.95 | 13.4 mV | 101 mV | -30 mV | 0.086 % |
| pump, slow devices, 1.32 V, 85 C, 4 MHz, 1.8 V, 10 uA | 7 | 42.39 | 15.7 mV | 100 mV | -263 mV | -0.124 % |

At slow_cold the ripple was 54.2 mV before (DR39). In the window the incoming XFER rises, the outgoing one
falls about 4 ns later, and the incoming BOT stops falling within 2.5 ns and then rises steadily. MID
moves by at most 35 mV for about 5 ns, where it rose by 63 mV and the hand-over took 25 ns before. VOUT
still falls by about 12 mV over the first 10 ns after the hand-over and climbs back over the rest of the
half period. That step is most of the remaining ripple, and its parts were not separated. The largest
well forward bias falls during the search (10.1 us) at slow_cold, and on the first edges of A and B at tt.

The stage bench at tt, run by hand on the same netlists (it sits in no configuration), gave 6.3 mV at the
best pulse width of 12.5 ns, 86.9 mV with the pulse off, and 92.7 % reduction. Its well forward bias
reached 213 mV on A's first edge and 320 to 372 mV on B's first edge over the 11 widths. This bench
starts B half a period after A without a preset that waits for the load, so VOUT has already risen to
1.36 V when B's drivers first run. B's well then stands at 1.08 V on the floor, because TOP and VOUT are within a
threshold of each other and the floor switch is in its dead band. At the RECHB fall the well bias device
also conducts for about a ns before G1B rises. The pump holds VOUT near VDD until the first transfers,
so this case does not arise there. A scratch copy at 12.5 ns with the well bias device at 2 um by 2 um
gave 232 mV on A and 305 mV on B, against 213 and 367 mV at 0.4 um. Neither length keeps this bench under
300 mV, and the pump runs above use 0.4 um.

## The comparator could not resolve the step

The first comparator was a StrongARM latch with an hv NMOS pair whose gates sat at TOP and VOUT (1.5 to
1.8 V) and whose drains reset to the 1.2 V supply. The pair started in triode with little gain, so the
0.5u/0.13u latch devices made the decision: block Monte Carlo runs gave an offset sigma of 166 mV at tt,
and at slow_cold 5 of 20 samples never changed their decision between -1 V and +1 V. One LSB of
precharge charge moves TOP by about 19 mV, so the search landed wherever the offset sent it.

TOP and VOUT now reach a thin-oxide pair through 5u x 5u MIM coupling capacitors. While its own section
delivers, TOP equals VOUT, and each pair device is diode-connected onto its coupling capacitor, so its
threshold and the latch's imbalance are stored there. The strobe then sees only the step of TOP against
VOUT. Two small NMOS switches hold the stored nodes at VSS outside calibration, since otherwise they
follow TOP and VOUT below VSS when EN falls and put about 1.7 V across the auto-zero switches. The
supply current after calibration is 0.002 to 0.06 uA.

The bench `comparator_offset` bisects the input difference over ten short strobes, with INP on a
floating 0.8 pF and INN on 3.3 pF behind 10 kOhm, so the kickback shows; it prints the worse of the
offsets at 1.8 V and 1.5 V. Runs by `signoff sim`, 20 samples each, schematic:

| Try | Corner | Offset range | Mean | Sigma | Result |
|---|---|---|---|---|---|
| coupling capacitors with a capacitor from each stored node to VSS | tt | -1.36 to 5.17 mV | 1.71 mV | 1.89 mV | every sample within 6 mV |
| the same | slow_cold | -1.17 to 4.33 mV | 1.41 mV | 1.60 mV | every sample within 6 mV |
| 1: no capacitor to VSS, idle clamps (committed) | tt | -0.29 to 5.67 mV | 2.14 mV | 1.41 mV | every sample within 6 mV |
| 1: the same | slow_cold | -0.35 to 4.67 mV | 1.86 mV | 1.15 mV | every sample within 6 mV |
| 1: the same | fast_hot | -2.26 to 8.08 mV | 1.77 mV | 2.45 mV | sample 2 outside |
| 2: idle clamps lengthened to 0.3u/1u | fast_hot | -6.98 to 9.27 mV | | 3.91 mV | two samples outside |
| 3: inverters between the latch and the hold latch | fast_hot | -2.20 to 8.08 mV | | | unchanged, so the hold latch is not the cause |

Sample 2 is the worst at every corner. Much of the mean comes from the unequal source capacitances:
with 3.3 pF on both inputs the nominal offset falls from 2.14 mV to 0.92 mV. A scratch try with the
latch and release devices doubled broke the comparator (18 of 20 samples outside, down to -16.0 mV),
because the latch could no longer decide before ZERO rose. Trimming the capacitance at one stored node
moves the offset by about 0.2 mV per fF, so cancelling the kickback would take about 10 fF of deliberate
imbalance, which was not used. The row stays open at fast_hot, and mean plus 3 sigma is 6.4 mV at tt and
9.1 mV at fast_hot, over the 6 mV of the architecture's budget. The comparator's kit cells (nor2b, and3,
nor2) have floating stack nodes that reach 107 to 122 % of VDD in the offset bench, the mechanism of the
open thin-oxide stress row.

## The held-code preset ran to its limit

The first pump run with the auto-zeroed comparators (tt, 2 MHz, 1.8 V, 10 uA, `signoff sim`, schematic
blocks with the extracted flying pair) searched as before (code 19, 37.95 periods, ripple 18.8 mV), but
after the held-code enable VOUT sat near 1.24 V for eight periods and never reached the 2 % band
(settle figure 105.5 us, peak 1.761 V). The preset ends on both comparators seeing VOUT above VDD, and
the comparators were enabled by STROBE_EN alone, which the search logic raises only while it searches.
With a held code their clamps held the stored nodes at VSS, no decision came, and the preset ran to its
eight-period limit. An or2 cell now enables them while STROBE_EN or PRESET is high. The same run then
gave 3.28 us to the band and a peak of 0.30 %; slow_cold, 2 MHz, 1.5 V, 10 uA gave 4.99 us, and
fast_hot, 2 MHz, 1.8 V, 1 uA 1.84 us with a peak of 1.95 %, where the CI run of commit ddfdbda had 3.71 %.

## The comparator's zero includes the SW4 drop

A pump run at slow_cold, 4 MHz, 1.8 V, 10 uA with the auto-zeroed comparators (before the preset fix,
which does not touch the search or the window) ended at code 33 with 24.1 mV of ripple, where the same
circuit with the earlier comparator ended at code 31 with 13.2 mV. The comparator stores its zero while
its section delivers, when TOP sits above VOUT by the drop of Im across SW4, so it then calls a TOP that
is higher by that drop equal to VOUT. This was read from the circuit and the two codes, and not yet
separated from the kickback term by a run. Storing the zero with no current in SW4, or a wider SW4,
would remove it.

## Loop bench operating point at slow_cold

In the CI run of commit 16d17cc, 3 of the 12 loop runs gave no phase margin: at slow_cold, 1.8 V, 1 uA and
at both targets at 10 uA, gmin stepping and source stepping failed, and ngspice's transient fallback
ended with VOUT at 0.02 to 0.39 V. That fallback cannot reach the bench's DC state, since the 1 MH
inductor that gives the delivering flying capacitor its DC path keeps its current through the ramp, so
the AC run then found no unity-gain crossing. The CI run of commit ddfdbda had all 12 runs (55.2 to
101.4 deg); since then the amplifier has its degenerated load and the flying pair its well bias and
cascode drivers, and the nine runs that converge give 55.7 to 91.9 deg. Three changes to the bench's
operating point were run at slow_cold by `signoff sim` and none reached the regulated state: 1,000
iterations a gmin step in place of 400 (the 1.5 V, 1 uA run converged as before, the other three did
not), 40 and 100 gmin and source steps (none converged), and a nodeset of VOUT at the target and FB at
VREF, with and without the wells at 2 VDD (none converged; the 10 uA runs still ended near 0.02 V); a
1 kH or 10 H inductor in place of 1 MH did not converge either. The cause is the first Newton iterations
of the operating point, which already drive the kit resistors past their voltage limits. A junction
conductance (gmin) of 100 pS in place of 1 pS, set in the loop deck, lets gmin stepping through: all 12
runs by `signoff sim` then reach the regulated point and give 55.7 to 99.8 deg, the tt and fast_hot runs
with the same figures as in the CI run to 0.01 deg, so the added conductance does not move the margin
where both converge; its share of the amplifier's output conductance was not computed.

## The offset rows ran at the typical corner only

In the CI run of commit 16d17cc the rows `amp_offset` and `comparator_offset` ran only at tt, since a row
with samples runs at the typical corner unless it lists its corners, so the comparator's pending row,
which named its miss at fast_hot, had nothing failing under it and signoff failed the configuration on
it. Both rows now list tt, slow_cold and fast_hot. `signoff sim` of the two benches at the three corners
(20 samples each) gives -4.34 to 4.52 mV for the amplifier, every sample within 5 mV, and -2.17 to 8.08
mV for the comparator, sample 2 at fast_hot outside 6 mV, as in the runs recorded above.

## Mismatch samples at slow_cold

The CI run of commit 16d17cc ran the locked mismatch rows, 8 samples of the whole circuit at slow_cold,
2 MHz, 1.8 V, 10 uA (schematic blocks with the extracted flying pair, kit mismatch models, fixed seeds).
Every sample ends the search within 38 periods and meets both rows:

| Sample | Code | Ripple | Output error | Held-code settling |
|---|---|---|---|---|
| nominal | 31 | 20.39 mV | -0.21 % | 5.03 us |
| 1 | 32 | 23.47 mV | -0.35 % | not in the band by 5.5 us |
| 2 | 32 | 16.69 mV | 0.34 % | 4.76 us |
| 3 | 25 | 18.33 mV | 0.02 % | 4.78 us |
| 4 | 31 | 21.49 mV | -0.59 % | not in the band by 5.5 us |
| 5 | 25 | 17.32 mV | 0.50 % | 4.55 us |
| 6 | 32 | 21.73 mV | 0.14 % | 5.01 us |
| 7 | 29 | 17.66 mV | -0.62 % | 5.50 us |
| 8 | 33 | 19.40 mV | -0.80 % | not in the band by 5.5 us |

In the CI run of commit ddfdbda, with the earlier comparator, the same samples gave 15.6 to 39.1 mV in
six, about 71 and 73 mV in the two others (one from a hand rerun), and up to 3.96 % of error. The codes now fall within 8 codes of one another, and no sample misses at a usual
code, so no waveform was needed to part the hand-over from other causes. Held-code settling, a row of
its own at the nominal corners, misses in four samples (`startup_time`).

## A held code after a change of supply or temperature

The search sets the code at the supply and temperature of its enable, and nothing follows a later
change. Three copies of the pump bench of commit aa726d5 were run with `signoff sim` at typical devices,
2 MHz, 1.8 or 1.5 V and 10 uA (schematic blocks with the extracted flying pair, outside CI, about 17
minutes of one thread each). Each searched at its first enable, reused a code at its second enable with
HOLD high, and measured four periods from 5.5 us after that enable. In the first two the supply was
1.2 V during the search and fell to 1.08 V during the off time, while the pin drivers swung to 1.08 V
throughout (their search gave the codes of the CI run at tt, with ripple within 0.03 mV of it). The third ran at 0 C and 1.2 V
throughout, since a run has one temperature. Its search found code 21, and code 19, the code of the
27 C search, was loaded through LOAD and CODE_IN while EN was low (off time lengthened to 3 us).

| Target | Search | Reused code and condition | Ripple | Mean error | Lowest VOUT in the window |
|---|---|---|---|---|---|
| 1.8 V | code 19 at 1.2 V, 27 C, ripple 18.8 mV | 19 at 1.08 V, 27 C | 54.2 mV | -0.16 % | 2.05 % below target |
| 1.5 V | code 4 at 1.2 V, 27 C, ripple 16.2 mV | 4 at 1.08 V, 27 C | 47.5 mV | -0.14 % | 2.19 % below target |
| 1.8 V | code 21 at 1.2 V, 0 C, ripple 20.6 mV | 19 at 1.2 V, 0 C | 28.6 mV | -0.15 % | 1.11 % below target |

Every reused code fails the 25 mV ripple limit, and at 1.08 V the dips leave the 2 % band of the start-up
time in the steady window while the mean stays within 0.16 % of target. The window waveforms, read by a
scratch script that is not part of the project, show the mechanism. 1 ns before each XFER edge the incoming
TOP sat 211 mV (1.8 V) and 168 mV (1.5 V) below VOUT at 1.08 V, against 22 mV and 6 mV after the search
at 1.2 V, and VOUT dipped by 52 mV and 46 mV within 100 ns of the edge. At 0 C, TOP sat 65 mV below VOUT
with code 19 and 29 mV with the searched code 21. As read from the circuit, and not parted by a run, the
precharge must lift the section by about VOUT less VDD, which grows as the supply falls, and the held
pulse was set for the charge needed at the search.

There is no circuit change. The specification runs the search at enable and then holds the code, and
takes each row at one corner with the code searched there. The user guide's opening paragraph and the
HOLD row of its pin table now say that the code is not tracked while the pump runs, and that HOLD must be
set low at the next enable after the supply or the temperature has moved.

## Rows still open

Each row below misses its limit in the CI run of commit 16d17cc (schematic blocks with the extracted
flying pair, time-step guide, trtol 3), or in the run named beside it; `signoff/pending` holds the same
rows. The attempts are those recorded in the sections above; a row with fewer than three attempts is open
work, not a row shown to be out of reach. Rows that the CI run of commit ddfdbda had open and that this
one meets: `ripple` (6.5 to 24.0 mV), `ripple_mismatch` (16.7 to 23.5 mV), `output_accuracy_mismatch`
(-0.80 to 0.50 %), `search_time` (37.4 to 38.0 periods), `startup_peak` (at most 1.95 %), `bot_min`
(-30 to -248 mV), `well_forward` (95 to 197 mV) and `ripple_skew` (20.6 mV at sf, 17.8 mV at fs).

| Row | Best figure against the limit | Attempts recorded | Cause as far as traced |
|---|---|---|---|
| `cpu_budget` | 13.3 to 16.0 s a period against 3 and 4.5 s; 641 minutes of analysis and 92 minutes of wall time for the whole CI | seven rounds (simulation time, rounds one to seven) | 528 MOSFETs evaluated at every Newton iteration, and the short steps after each CLK edge |
| `startup_time` | not in the band by 5.5 us at slow_cold, 4 MHz, 1.8 V, 10 uA, and 5.03 to 5.49 us in four more slow_cold runs, against 5 us | five versions of the hand-over (start-up from a closed loop) | not traced since the held-code preset fix |
| `comparator_offset` | 8.08 mV in one of 20 samples at fast_hot against 6 mV (`signoff sim`) | three (the comparator could not resolve the step) | kickback from the unequal source capacitances, and the latch |
| `lv_stress` | 121.2 to 138.4 % of VDD against 100 % | two: the one-shot without a flip-flop, and the run flip-flops moved into the search logic | a floating stack node of the and4 for PRE_B coupled below VSS by CLK_N before the enable |
| `precharge_floor_*` | code 0 at the DR26 point (ripple 9.6 mV, met) and at fast_hot, 1.5 V | one: the one-shot rebuilt on one rppd, with a MIM precharged to VDD that keeps the code-0 pulse short (one-shot width follows one resistor) | the code-0 pulse still delivers more than the least need |
| `ripple_low_hot` (crossings) | 52.8 mV at ff, 1.08 V, 85 C (code 16) in the pump run of `make crossings` on commit 7cfb958, the same as before the held-code preset fix and the time-step guide (36.9 mV before the wells were tied to the bootstrap) | none | traced in part, not mended: VOUT dips by about 48 mV at each CLK edge while MID rises only 7 mV, so the hand-over is not the cause, and peaks 17 mV above target while the idle section is precharged (window waveforms read by a scratch script; ripple at sf and at ff, 1.08 V, 85 C) |
