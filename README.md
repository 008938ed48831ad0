# Low-ripple current-mode voltage doubler

This IP makes a pin-selected 1.5 V or 1.8 V rail from a 1.08 to 1.32 V supply on IHP SG13G2, for 1 to
10 uA of resistive load. Its ripple on 2 pF of output capacitance is at most 25 mV at the corners of the
results table below, except at the crossing of fast devices, 1.08 V and 85 C, which fails that limit. It
is a current-mode voltage doubler with parasitic precharge. A cascoded PMOS mirror pushes the regulated
current Im through one of two interleaved flying sections into the output. Before Im is steered onto the
freshly recharged section, a short gated current pulse lifts that section's parasitic nodes to their
delivery voltages, so the charge-sharing step never reaches the output. A calibration search in
SystemVerilog sets the pulse width at enable from comparator samples of the step, then holds it. The code
is searched at enable and is not tracked while the pump runs. A code that is reused through HOLD, or kept
running, after the supply or the temperature has moved since its search can fail the 25 mV ripple limit
and the 2 % band of the start-up time. A code searched at 1.2 V failed both at 1.08 V in a scratch pump
run at typical devices with schematic blocks and the extracted core (design notes, a held code after a
change of supply or temperature), so set HOLD low at the next enable after such a change. The technique
follows "Low Ripple Current Mode Charge Pumps with Parasitics Precharge" (Grodzicki and Pleskacz),
sections III to V.

Every block is a hand-written SPICE subcircuit of kit devices under `circuit/`. The flying pair, both
sections with their switches and precharge sources, is also drawn by a Magic script from the kit's device
generators, and the whole-circuit runs simulate its extracted netlist. The search logic runs in ngspice
through d_cosim and Icarus Verilog, with kit standard cells at its boundary. It also starts the pump and
ends the output preset once both comparators see VOUT above VDD, so the regulation loop already carries
the load when the reference ramp begins.

```
 CLK ──► clock_gen ──► RECH_A/B, XFER_A/B, PRE_A/B, STR_A/B, PRESET ─────────┐
            ▲   │ TRIG                                                       │
            │   └──► pulse_gen (CODE[5:0]) ──► PULSE ─┘                      ▼
            │                                         ┌──────────── flying_pair ─────────────────────┐
 VREF ─► error_amp ◄── divider ◄──────────── VOUT ◄──┤ SW4  TOP_A/B  Cfly  BOT_A/B  SW2, steer, pre   │◄─ level_shifter x4
  (soft start)  │ CTRL                        ▲       └────────────────────────────────────────────────┘
                ▼                             │ 2 pF MIM, output_switch (preset, discharge), load R
     current_source (V-to-I, mirror) ── MID ──┘
 bias (beta multiplier, start-up) ──► VBN, VBP, VCASC, VBPRE
 comparator x2 (TOP_x against VOUT) ──► CMP_A/B ──► cal_search (RTL) ──► CODE[5:0], STROBE_EN, DONE
```

## Results

Only `SIGNOFF PASS` from `signoff run` signs the design off; the table shows where the design stands.
"CI run" is `.ci/run` on a clean clone of commit bffe5eb with an empty HOME, whose table is
`build/signoff/doubler/spec/table.md`. It repeated the whole-circuit figures of the CI run of commit
16d17cc, which some lines of `signoff/pending` cite, to the digits shown below. The whole-circuit rows simulate
the schematic blocks with the extracted flying pair, with the gear method at reltol 3e-4, trtol 3, a 5 ns
step ceiling and the time-step guide of the bench pins. All 42 whole-circuit runs reached their end.

| Figure | Limit | Result | Run |
|---|---|---|---|
| Output error, tt, 2 MHz, 1.8 V, 10 uA | within 3 % | -0.096 %, met | CI run, pump bench (row `function_typical`), extracted core |
| Output error, 24 runs of the grid | within 3 % | -0.27 to 0.11 %, met | CI run, pump bench, extracted core |
| Output error, 8 mismatch samples at slow_cold | within 3 % | -0.80 to 0.50 %, met | CI run, pump bench, extracted core |
| Ripple, 24 runs of the grid | at most 25 mV | 6.5 to 24.0 mV, met (24.0 mV at slow_cold, 4 MHz, 1.8 V, 10 uA) | CI run, pump bench, extracted core |
| Ripple, 8 mismatch samples at slow_cold | at most 25 mV | 16.7 to 23.5 mV, met | CI run, pump bench, extracted core |
| Start-up with the held code | at most 5 us | 1.46 to 4.96 us, except 5.03 to 5.49 us in four slow_cold runs and not in the band by 5.5 us at slow_cold, 4 MHz, 1.8 V, 10 uA (unmet) | CI run, pump bench, extracted core |
| Peak after the held-code enable | at most 3 % above target | at most 1.95 %, met | CI run, pump bench, extracted core |
| Search time | at most 40 periods | 37.4 to 38.0 periods, met | CI run, pump bench, extracted core |
| Lowest BOT | own row, at least -300 mV | -30 to -248 mV, met | CI run, pump bench, extracted core |
| Mirror headroom in the window | own row, at least 200 mV | 253 mV at least, met | CI run, pump bench, extracted core |
| VCASC kick, window drift, off state | own rows, at most 30 mV, 5 mV, 20 mV | at most 11.9 mV, 0.61 mV and 1.83 mV, met | CI run, pump bench, extracted core |
| Well forward bias of SW1 and SW4 | own row, at most 300 mV | 95 to 197 mV, met | CI run, pump bench, extracted core |
| Supply current at 1.5 V, 10 uA, tt | at most 90 uA | 43.4 uA (2 MHz) and 53.0 uA (4 MHz), met | CI run, pump bench, extracted core |
| Ripple reduction against PCEN low, tt | at least 30 % | 70.2 to 83.5 % over the four runs, met | CI run, reduction bench, extracted core |
| Least precharge need (slow devices, 1.32 V, 85 C, 2 MHz, 1.5 V, 10 uA) | own rows, ripple at most 25 mV, code 1 to 62 | 9.6 mV, met; code 0, unmet | CI run, pump bench, extracted core |
| Thin-oxide stress at an EN toggle | own row, 100 % of VDD | 121.2 % (fast_hot) to 138.4 % (slow_cold), from an and4 stack node coupled below VSS (unmet) | CI run, enable-toggle bench, extracted core |
| Loop phase margin, worst | at least 50 deg | 55.7 deg (fast_hot, 1.5 V, 1 uA); 12 runs, 55.7 to 99.8 deg | CI run, loop bench with 100 pS of gmin, schematic |
| Bias start-up, worst | at most 1 us | 0.55 us (slow_cold) | CI run, bias_startup bench, schematic |
| One-shot pulse at code 63 and code 0 | own rows, at most 35 ns and 2.5 ns | 23.0 to 31.8 ns and 1.33 to 1.65 ns, met | CI run, sequence bench, schematic |
| Amplifier offset at FB, 20 samples, 1 and 10 uA | own row, within 5 mV | -4.34 to 4.52 mV over tt, slow_cold and fast_hot, met | CI run, amp_offset bench, schematic |
| Comparator offset, 20 samples | own row, within 6 mV | -0.29 to 5.73 mV at tt and -0.35 to 4.70 mV at slow_cold, met; 8.08 mV in one sample at fast_hot (unmet) | CI run, comparator_offset bench, schematic |
| A to B coupling of the drawn flying pair | at most 10 fF | 0 fF at every corner; BOT 392 to 394 fF and TOP 255 to 261 fF against 400 fF | CI run, flying pair configuration, extracted |
| Ripple at sf and fs, 2 MHz, 1.8 V, 10 uA | own row, at most 25 mV | 20.6 mV at sf and 17.8 mV at fs, met; output error -0.092 and -0.097 % | CI run, skewed-process configuration, extracted core |
| Crossings of the ranges (blocks, and the pump at ff, 1.08 V, 85 C) | as the rows | every block row met in the block run of commit 084c23a; pump ripple 52.8 mV at ff, 1.08 V, 85 C (unmet), output error -0.079 %, headroom 252 mV | `make crossings`, outside CI: schematic blocks, and in the pump run (commit 7cfb958) schematic blocks with the extracted core (see "Crossings of the operating ranges") |
| Calibration search, Icarus | within 1 LSB in 42 periods | 0 failures | CI run, `tests/cal_search_tb.sv`, RTL |

The CI run gave SIGNOFF OPEN for the main and the least-need configurations and SIGNOFF PASS for the
flying pair and the skewed-process configuration, in 93 minutes of wall time on 8 cores and 631.5 minutes
of analysis. A whole pump run cost 13.3
to 16.0 s of one thread per switching period, against the budget of 3 s at tt and 4.5 s elsewhere, so
`cpu_budget` stays open. ngspice prints each run's elapsed time as its analysis time, so CI runs no more
simulations than cores. `signoff/pending` lists every open row and every part not built yet, with its
reason; the design notes (rows still open) give the attempts on each, and the design review lists the
review cases with the run that covers each.

## Set-up and use

The project needs ngspice 45 with d_cosim, Icarus Verilog, Magic, the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3 with NumPy, pytest and the klayout module, and `signoff`, the project's sign-off command
(`signoff help`). Its last line is
the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the
pending list.

Two commands do all set-up and checking on a fresh machine:

```
make sim      # build the search logic and the layout, run the pump bench at the typical corner
make check    # what CI runs: the tests, the layout rules, then signoff run on every configuration
```

`make sim` runs one condition of the pump bench to the end (15.2 minutes of one thread at the typical
corner, 2 MHz, 1.8 V, 10 uA in the CI run of commit bffe5eb); choose it with `CORNER`, `FCLK`, `TARGET` and `ILOAD`, for example
`make sim CORNER=slow_cold FCLK=4e6`. `make check` runs 39 whole-circuit runs of the main
configuration on all cores but one, and the flying pair's, the skewed-process and the least-need
configurations one after the other on the last (three more whole-circuit runs); on 8 cores the CI run of
commit bffe5eb took 93 minutes of wall time and 631.5 minutes of analysis (`CORES=N` sets the count). `make crossings` runs the block benches at the crossings of the specification's ranges, and the
pump at ff, 1.08 V, 85 C, outside CI (configuration `sweeps/crossings.toml`).

## Layout of the repository

| Folder | Content |
|---|---|
| `circuit/` | one SPICE subcircuit per block, and `doubler.spice`, the analog top |
| `layout/` | the Magic script that draws the flying pair (`make layout`), described in "Flying pair layout" under `doc/` |
| `rtl/` | the calibration search and its co-simulation wrapper |
| `benches/` | ngspice decks: pump, reduction, loop, bias_startup, amp_offset, en_toggle, sequence, comparator_offset, coupling, and the block bench stage |
| `scripts/` | `lv_stress.py`, the thin-oxide stress measurement of the enable-toggle bench; `layout_rules.py`, the latch-up tie and wide-metal spacing rules on a GDS; `layout_png.py`, the layout picture |
| `tests/` | pytest tests of the scripts, the Icarus testbench of the search, and the planted faults under `tests/faults/` |
| `signoff/` | the locked limits, the configurations (`doubler.toml`, `flying_pair.toml` for the drawn core, `skew.toml` for the skewed process corners, `least_need.toml` for slow devices at the highest supply and temperature) and the pending list |
| `sweeps/` | `crossings.toml`, the configuration of `make crossings`, which runs outside CI |
| `doc/` | design notes, the design review, the flying pair layout with its picture, and the crossings of the ranges |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VOUT | output | regulated rail, 2 pF on chip |
| VREF | input | 0.6 V reference |
| CLK | input | 2 to 4 MHz pump clock |
| EN | input | high runs the pump; low discharges VOUT and keeps the code |
| SEL | input | high for 1.8 V, low for 1.5 V |
| PCEN | input | low disables the precharge (reference mode) and holds the search in reset |
| RST_N | input | resets the search logic |
| HOLD | input | high at enable reuses a stored code of the same SEL instead of searching. The code is searched at enable and is not tracked while the pump runs. A code reused or kept running after the supply or the temperature has moved since its search can fail the 25 mV ripple limit and the 2 % band of the start-up time (a code searched at 1.2 V failed both at 1.08 V in a scratch pump run, schematic blocks with the extracted core), so set HOLD low at the next enable after such a change. |
| LOAD, CODE_IN[5:0] | input | load a code into the search register |
| DONE | output | high once the code is held |
