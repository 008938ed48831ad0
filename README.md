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
"CI run" is `.ci/run` on a clean clone of commit 96f1910 (SIGNOFF PASS for the flying pair, SIGNOFF OPEN for the doubler and the skewed-process configuration, 73 minutes of wall time on 8 cores, 499 CPU-minutes of analysis); its table is
`build/signoff/doubler/spec/table.md`. The whole-circuit rows simulate the schematic blocks with the
extracted flying pair, with the gear method at reltol 3e-4. Many whole-circuit runs stop with "timestep
too small" and give no figure (see below), so a range covers only the runs that finished.

| Figure | Limit | Result | Run |
|---|---|---|---|
| Output error, tt, 2 MHz, 1.8 V, 10 uA | within 3 % | -0.058 %, met | CI run, pump bench (row `function_typical`), extracted core |
| Output error, finished runs | within 3 % | -0.16 to 0.27 % in the 14 of 32 pump runs that finished (all 8 at fast_hot, 2 at tt, 3 at slow_cold, 1 mismatch sample) | CI run, pump bench, extracted core |
| Ripple, finished runs | at most 25 mV | 11.5 to 19.9 mV at tt and fast_hot, 26.2 mV at fast_hot, 4 MHz, 1.8 V, 10 uA; 33.4 and 37.7 mV at slow_cold, 2 MHz, 10 uA, and 88.4 mV in one mismatch sample; unmet | CI run, pump bench, extracted core |
| Start-up with the held code, finished runs | at most 5 us | 1.46 to 4.49 us; unmet at slow_cold, 2 MHz, 10 uA (5.35 us at 1.8 V, not in the band at 1.5 V) | CI run, pump bench, extracted core |
| Peak after the held-code enable, finished runs | at most 3 % above target | at most 2.36 %, except 3.67 % at fast_hot, 2 MHz, 1.8 V, 1 uA (unmet) | CI run, pump bench, extracted core |
| Search time, finished runs | at most 40 periods | 37.9 to 38.9 periods at tt and fast_hot; 40.9 to 43.4 at slow_cold (unmet), where the preset runs long | CI run, pump bench, extracted core |
| Lowest BOT, every run | own row, at least -300 mV | -24 to -325 mV; unmet at tt and slow_cold, 4 MHz | CI run, pump bench, extracted core |
| Well forward bias of SW1 and SW4, every run | own row, at most 300 mV | 244 to 598 mV, unmet | CI run, pump bench, extracted core |
| Supply current at 1.5 V, 10 uA, tt | at most 90 uA | both runs stopped; 60.1 uA at fast_hot, 2 MHz | CI run, pump bench, extracted core |
| Ripple reduction against PCEN low, tt | at least 30 % | 86.7 % at 2 MHz, 1.8 V; the other three runs stopped | CI run, reduction bench, extracted core |
| Thin-oxide stress at an EN toggle | own row, 100 % of VDD | 121 % (fast_hot) and 131 % (slow_cold) at the first CLK edge, unmet; the tt run stopped | CI run, enable-toggle bench, extracted core |
| Loop phase margin, worst | at least 50 deg | 55.0 deg (fast_hot, 1.5 V, 1 uA); 12 runs, 55.0 to 101.5 deg | CI run, loop bench, schematic |
| Bias start-up, worst | at most 1 us | 0.55 us (slow_cold) | CI run, bias_startup bench, schematic |
| One-shot pulse at code 63 and code 0 | own rows, at most 35 ns and 2.5 ns | 23.0 to 31.8 ns and 1.33 to 1.65 ns, met | CI run, sequence bench, schematic |
| A to B coupling of the drawn flying pair | at most 10 fF | 0 fF at every corner; BOT 390 fF and TOP 258 fF against 400 fF | CI run, flying pair configuration, extracted |
| Ripple at sf and fs, 2 MHz, 1.8 V, 10 uA | own row, at most 25 mV | 20.8 mV at fs; the sf run stopped at 4.50 us | CI run, skewed-process configuration, extracted core |
| Calibration search, Icarus | within 1 LSB in 42 periods | 0 failures | CI run, `tests/cal_search_tb.sv`, RTL |

A whole pump run costs 17 to 20 s of one thread per switching period against the budget of 3 s at tt
and 4.5 s elsewhere. In the CI run 19 of the 33 pump runs stopped with "timestep too small", among them six of the eight typical runs, 7 of the 8 mismatch samples and the sf run, so their rows have no figure there. The design notes (simulation stops, third round) record the diagnosis so
far, and `signoff/pending` lists every open row and every part not built yet, with its reason;
`doc/design_review.rst` lists the review cases with the run that covers each.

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

`make sim` runs one condition of the pump bench to the end (about 22 minutes of one thread at the typical
corner); choose it with `CORNER`, `FCLK`, `TARGET` and `ILOAD`, for example
`make sim CORNER=slow_cold FCLK=4e6`. `make check` runs about 40 whole-circuit runs of the main
configuration and two of the skewed-process one; on 8 cores it took 73 minutes in the CI run of commit 96f1910.

## Layout of the repository

| Folder | Content |
|---|---|
| `circuit/` | one SPICE subcircuit per block, and `doubler.spice`, the analog top |
| `layout/` | the Magic script that draws the flying pair (`make layout`), described in "Flying pair layout" under `doc/` |
| `rtl/` | the calibration search and its co-simulation wrapper |
| `benches/` | ngspice decks: pump, reduction, loop, bias_startup, en_toggle, sequence, coupling, and the block bench stage |
| `scripts/` | `lv_stress.py`, the thin-oxide stress measurement of the enable-toggle bench; `layout_rules.py`, the latch-up tie and wide-metal spacing rules on a GDS; `layout_png.py`, the layout picture |
| `tests/` | pytest tests of the scripts, the Icarus testbench of the search, and the planted faults under `tests/faults/` |
| `signoff/` | the locked limits, the configurations (`doubler.toml`, `flying_pair.toml` for the drawn core, `skew.toml` for the skewed process corners) and the pending list |
| `doc/` | design notes and the design review |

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
