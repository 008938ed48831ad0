# Low-ripple current-mode voltage doubler

This IP makes a pin-selected 1.5 V or 1.8 V rail from a 1.08 to 1.32 V supply on IHP SG13G2, for 1 to
10 uA of resistive load, with at most 25 mV of ripple on 2 pF of output capacitance. It is a current-mode
voltage doubler with parasitic precharge. A cascoded PMOS mirror pushes the regulated current Im through
one of two interleaved flying sections into the output. Before Im is steered onto the freshly recharged
section, a short gated current pulse lifts that section's parasitic nodes to their delivery voltages, so
the charge-sharing step never reaches the output. A calibration search in SystemVerilog sets the pulse
width at enable from comparator samples of the step, then holds it. The technique follows "Low Ripple
Current Mode Charge Pumps with Parasitics Precharge" (Grodzicki and Pleskacz), sections III to V.

Every block is a hand-written SPICE subcircuit of kit devices under `circuit/`. The search logic runs in
ngspice through d_cosim and Icarus Verilog, with kit standard cells at its boundary.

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
The whole-circuit figures come from the schematic, simulated with the gear method at reltol
3e-4. "CI run" is `.ci/run` on a clean clone of commit 0de482e (SIGNOFF OPEN, 53 minutes of wall time on
8 cores, 345 CPU-minutes of analysis); its table is `build/signoff/doubler/spec/table.md`. A range covers
the 14 of the 32 pump runs that finished: every typical and fast_hot condition except tt, 1.5 V, 10 uA at
both clocks. Every slow_cold run stops early (see below).

| Figure | Limit | Result | Run |
|---|---|---|---|
| Output error, tt, 2 MHz, 1.8 V, 10 uA | within 3 % | -0.057 %, met | CI run, pump bench (row `function_typical`) |
| Output error, finished runs | within 3 % | -0.065 to 0.141 % | CI run, pump bench |
| Ripple, finished runs | at most 25 mV | 3.6 to 20.2 mV (worst at tt, 2 MHz, 1.8 V, 10 uA) | CI run, pump bench |
| Start-up with the held code, finished runs | at most 5 us | 2.19 to 4.52 us | CI run, pump bench |
| Supply current at 1.5 V, 10 uA | at most 90 uA | 60.2 uA (2 MHz) and 70.5 uA (4 MHz) at fast_hot; the tt runs stopped | CI run, pump bench |
| Ripple reduction against PCEN low, tt, 10 uA, 1.8 V | at least 30 % | 82.5 % (2 MHz), 86.7 % (4 MHz); the 1.5 V runs stopped | CI run, reduction bench |
| Search time, finished runs | at most 40 periods | 36.5 to 36.6 periods | CI run, pump bench |
| Peak after the held-code enable, finished runs | at most 3 % above target | 1.0 % | CI run, pump bench |
| Mirror headroom, VCASC kick, window drift, off-state residue | own rows | at least 478 mV; at most 10.9 mV, 0.092 mV, 0.79 mV | CI run, pump bench |
| TOP above VOUT after the preset | own row, 300 mV | 634 to 1124 mV, unmet | CI run, pump bench |
| Lowest BOT | own row, -300 mV | -301.5 mV at tt, 2 MHz, 1.8 V, 10 uA, unmet; -295 mV or higher elsewhere | CI run, pump bench |
| Thin-oxide stress at an EN toggle | own row, 100 % of VDD | 129 % (tt), 123 % (fast_hot), unmet; slow_cold stopped | CI run, enable-toggle bench |
| Loop phase margin, worst | at least 50 deg | 56.7 deg (fast_hot, 1.5 V, 1 uA) | CI run, loop bench, 12 runs |
| Bias start-up, worst | at most 1 us | 0.55 us (slow_cold) | CI run, bias_startup bench |
| A to B coupling of the drawn flying pair, extracted | at most 10 fF | 0 fF at every corner; BOT load 390.1 fF and TOP load 257.8 fF against 400 fF | flying pair configuration, coupling bench |
| Calibration search, Icarus | within 1 LSB in 42 periods | 0 failures in 25 checks | CI run, `tests/cal_search_tb.sv` |

A whole pump run costs 14 to 17 s of one thread per switching period against the budget of 3 s at tt
and 4.5 s elsewhere. All 16 slow_cold runs (mismatch samples included) and the two tt runs at 1.5 V,
10 uA stop with "timestep too small" (the stops traced by hand sit where a slow node crosses an inverter
threshold), so their rows have no figure; `doc/design_notes.md` (simulation time, second round) records the measurements and the
diagnosis so far. `signoff/pending` lists every open row and every part not built yet, with its reason,
and `doc/design_review.rst` the review cases with the run that covers each.

## Set-up and use

The project needs ngspice 45 with d_cosim, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3
with NumPy and pytest, and `signoff`, the project's sign-off command (`signoff help`). Its last line is
the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the
pending list.

Two commands do all set-up and checking on a fresh machine:

```
make sim      # build the search logic, run the pump bench at the typical corner, print its figures
make check    # what CI runs: the tests of the project's own code, then signoff run
```

`make sim` runs one condition of the pump bench to the end (about 17 minutes of one thread at the typical
corner); choose it with `CORNER`, `FCLK`, `TARGET` and `ILOAD`, for example
`make sim CORNER=slow_cold FCLK=4e6`. `make check` runs about 40 whole-circuit runs; on 8 cores it takes
about an hour or more.

## Layout of the repository

| Folder | Content |
|---|---|
| `circuit/` | one SPICE subcircuit per block, and `doubler.spice`, the analog top |
| `layout/` | the Magic script that draws the flying pair (`make layout`), described in "Flying pair layout" under `doc/` |
| `rtl/` | the calibration search and its co-simulation wrapper |
| `benches/` | ngspice decks: pump, reduction, loop, bias_startup, en_toggle, and the block benches stage and sequence |
| `scripts/` | `lv_stress.py`, the thin-oxide stress measurement of the enable-toggle bench; `layout_rules.py`, the latch-up tie and wide-metal spacing rules on a GDS; `layout_png.py`, the layout picture |
| `tests/` | pytest tests of the scripts and the Icarus testbench of the search |
| `signoff/` | the locked limits, the configuration and the pending list |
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
