# Low-ripple current-mode voltage doubler

This IP makes a pin-selected 1.5 V or 1.8 V rail from a 1.08 to 1.32 V supply on IHP SG13G2, for 1 to
10 uA of resistive load, with at most 25 mV of ripple on 2 pF of output capacitance. It is a current-mode
voltage doubler with parasitic precharge. A cascoded PMOS mirror pushes the regulated current Im through
one of two interleaved flying sections into the output. Before Im is steered onto the freshly recharged
section, a short gated current pulse lifts that section's parasitic nodes to their delivery voltages, so
the charge-sharing step never reaches the output. A calibration search in SystemVerilog sets the pulse
width at enable from comparator samples of the step, then holds it. The technique follows "Low Ripple
Current Mode Charge Pumps with Parasitics Precharge" (Grodzicki and Pleskacz), sections III to V.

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
"CI run" is `.ci/run` on a clean clone of commit ddfdbda (the landing that set trtol 3 in the
whole-circuit benches), whose table is `build/signoff/doubler/spec/table.md`; the later commits of that
landing changed only documents, comments, the reasons of the pending list and the run limits. The whole-circuit rows simulate the schematic
blocks with the extracted flying pair, with the gear method at reltol 3e-4, trtol 3 and a step ceiling
of 0.5 ns. One of the 42 whole-circuit runs stopped (mismatch sample 6); the design notes say where.

| Figure | Limit | Result | Run |
|---|---|---|---|
| Output error, tt, 2 MHz, 1.8 V, 10 uA | within 3 % | -0.057 %, met | CI run, pump bench (row `function_typical`), extracted core |
| Output error, 24 runs of the grid | within 3 % | -0.20 to 0.15 %, met | CI run, pump bench, extracted core |
| Output error, 8 mismatch samples at slow_cold | within 3 % | -1.39 to 0.75 % in five samples, 3.96 % in sample 5; sample 6 stopped and sample 8 gave no value (unmet) | CI run, pump bench, extracted core; sample 6 rerun by hand with trtol 1 gave 0.26 % |
| Ripple, 24 runs of the grid | at most 25 mV | 5.5 to 24.6 mV, except 51.8 and 54.2 mV at slow_cold, 4 MHz, 10 uA (unmet) | CI run, pump bench, extracted core |
| Ripple, 8 mismatch samples at slow_cold | at most 25 mV | 15.6 to 39.1 mV in six samples (unmet; nominal run 20.9 mV) | CI run, pump bench, extracted core; sample 6 rerun by hand with trtol 1 gave 73.1 mV |
| Start-up with the held code | at most 5 us | 1.46 to 4.95 us, except 5.01 to 5.45 us at slow_cold and not in the band at slow_cold, 2 MHz, 1.5 V, 10 uA (unmet) | CI run, pump bench, extracted core |
| Peak after the held-code enable | at most 3 % above target | at most 2.57 %, except 3.71 % at fast_hot, 2 MHz, 1.8 V, 1 uA (unmet) | CI run, pump bench, extracted core |
| Search time | at most 40 periods | 37.9 to 39.0 periods at tt, 2 MHz and at fast_hot; 41.4 at tt, 4 MHz and 41.0 to 43.5 at slow_cold (unmet), where the preset runs long | CI run, pump bench, extracted core |
| Lowest BOT | own row, at least -300 mV | -24 to -309 mV; unmet at tt and slow_cold, 4 MHz | CI run, pump bench, extracted core |
| Mirror headroom in the window | own row, at least 200 mV | 246 mV at least, met | CI run, pump bench, extracted core |
| VCASC kick, window drift, off state | own rows, at most 30 mV, 5 mV, 20 mV | at most 11.0 mV, 0.96 mV and 1.65 mV, met | CI run, pump bench, extracted core |
| Well forward bias of SW1 and SW4 | own row, at most 300 mV | 346 to 651 mV, unmet | CI run, pump bench, extracted core |
| Supply current at 1.5 V, 10 uA, tt | at most 90 uA | 42.7 uA (2 MHz) and 51.5 uA (4 MHz), met | CI run, pump bench, extracted core |
| Ripple reduction against PCEN low, tt | at least 30 % | 69.5 to 84.9 % over the four runs, met | CI run, reduction bench, extracted core |
| Least precharge need (slow devices, 1.32 V, 85 C, 2 MHz, 1.5 V, 10 uA) | own rows, ripple at most 25 mV, code 1 to 62 | 9.4 mV, met; code 0, unmet | CI run, pump bench, extracted core |
| Thin-oxide stress at an EN toggle | own row, 100 % of VDD | 121.2 % (fast_hot), 128.6 % (tt) and 131.4 % (slow_cold), from an and4 stack node coupled below VSS (unmet) | CI run, enable-toggle bench, extracted core |
| Loop phase margin, worst | at least 50 deg | 55.2 deg (fast_hot, 1.5 V, 1 uA); 12 runs, 55.2 to 101.4 deg | CI run, loop bench, schematic |
| Bias start-up, worst | at most 1 us | 0.55 us (slow_cold) | CI run, bias_startup bench, schematic |
| One-shot pulse at code 63 and code 0 | own rows, at most 35 ns and 2.5 ns | 23.0 to 31.8 ns and 1.33 to 1.65 ns, met | CI run, sequence bench, schematic |
| A to B coupling of the drawn flying pair | at most 10 fF | 0 fF at every corner; BOT 392 to 395 fF and TOP 261 to 265 fF against 400 fF | CI run, flying pair configuration, extracted |
| Ripple at sf and fs, 2 MHz, 1.8 V, 10 uA | own row, at most 25 mV | 31.8 mV at sf (unmet) and 14.8 mV at fs; output error -0.067 and -0.052 % | CI run, skewed-process configuration, extracted core |
| Crossings of the ranges (blocks, and the pump at ff, 1.08 V, 85 C) | as the rows | every block row met; pump ripple 36.9 mV at ff, 1.08 V, 85 C (unmet) | `make crossings`, outside CI: schematic blocks, and in the pump run schematic blocks with the extracted core (see "Crossings of the operating ranges") |
| Calibration search, Icarus | within 1 LSB in 42 periods | 0 failures | CI run, `tests/cal_search_tb.sv`, RTL |

The CI run gave SIGNOFF OPEN for the doubler and the skewed-process configuration and SIGNOFF PASS for
the flying pair, in 104 minutes of wall time on 8 cores and 761 CPU-minutes of simulation. A whole pump
run cost 13.9 to 20.6 s of one thread per switching period, against the budget of 3 s at tt and 4.5 s
elsewhere, so `cpu_budget` stays open. `signoff/pending` lists every open row and every part not built
yet, with its reason; the design notes (rows still open) give the attempts on each, and the design
review lists the review cases with the run that covers each.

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

`make sim` runs one condition of the pump bench to the end (20.9 minutes of one thread at the typical
corner, 2 MHz, 1.8 V, 10 uA in the CI run of commit ddfdbda); choose it with `CORNER`, `FCLK`, `TARGET` and `ILOAD`, for example
`make sim CORNER=slow_cold FCLK=4e6`. `make check` runs 40 whole-circuit runs of the main
configuration and two of the skewed-process one; on 8 cores the CI run of commit ddfdbda took 104
minutes. `make crossings` runs the block benches at the crossings of the specification's ranges, and the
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
| HOLD | input | high at enable reuses a stored code of the same SEL instead of searching |
| LOAD, CODE_IN[5:0] | input | load a code into the search register |
| DONE | output | high once the code is held |
