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
Each figure names the run that made it. All of them come from the schematic (no block is drawn yet).
The configuration simulates with the gear method at reltol 3e-4. "Hand run" means `signoff sim` of the
named bench and condition with one thread, outside CI, on the circuit as committed; CI prints the same
figures for every condition in `build/signoff/doubler/`.

| Figure | Limit | Result | Run |
|---|---|---|---|
| Output error, tt, 2 MHz, 1.8 V, 10 uA | within 3 % | -0.057 % | pump bench, hand run at tt (986 s of one thread) |
| Ripple, same condition | at most 25 mV | 20.2 mV | same run |
| Searched code and search time, same condition | 40 periods | code 10 in 36.5 periods | same run |
| Supply current, same condition | (90 uA at 1.5 V) | 42.6 uA | same run |
| Mirror headroom, VCASC kick, window drift | own rows | 478 mV, 8.4 mV, 0.005 mV | same run |
| TOP above VOUT after the preset, lowest BOT | own rows, 300 mV and -300 mV | 1073 mV and -301.5 mV, both unmet | same run |
| Output error, fast_hot, 4 MHz, 1.8 V, 1 uA | within 3 % | 0.088 % | pump bench, hand run at fast_hot (1161 s of one thread) |
| Ripple, same condition | at most 25 mV | 8.7 mV | same run |
| Pump bench, slow_cold, 2 MHz, 1.8 V, 10 uA | | no figure: the run stops at 1.759 us with "timestep too small" | hand run at slow_cold |
| Pump bench, tt, 4 MHz, 1.5 V, 10 uA | | no figure: the run stops at 2.893 us with "timestep too small" | hand run at tt |
| Loop phase margin, worst | at least 50 deg | 56.7 deg (fast_hot, 1.5 V, 1 uA) | loop bench in CI, all corners, 12 runs (first landing) |
| Bias start-up, worst | at most 1 us | 0.55 us (slow_cold) | bias_startup bench in CI, all corners (first landing) |
| Calibration search, Icarus | within 1 LSB in 42 periods | 0 failures in 25 checks | `tests/cal_search_tb.sv` in CI |

A whole pump run costs 13 to 15 s of one thread per switching period against the budget of 3 s, and
about half of the whole-circuit runs stop early with "timestep too small" at a slow node crossing an
inverter threshold; `doc/design_notes.md` (simulation time, second round) records the measurements and
the diagnosis so far. `signoff/pending` lists every open row and every part not built yet, with its
reason, and `doc/design_review.rst` the review cases with the run that covers each.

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
| `rtl/` | the calibration search and its co-simulation wrapper |
| `benches/` | ngspice decks: pump, reduction, loop, bias_startup, en_toggle, and the block benches stage and sequence |
| `scripts/` | `lv_stress.py`, the thin-oxide stress measurement of the enable-toggle bench |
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
