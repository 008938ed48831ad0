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
Each figure names the run that made it. All of them come from the schematic (no block is drawn yet). The
configuration simulates with the gear method at reltol 1e-4; the hand runs at the typical corner used the
trapezoidal method at the same tolerance, which is faster there but hung one loop operating point at the
slow corner.

| Figure | Limit | Result | Run |
|---|---|---|---|
| Output error, tt, 2 MHz, 1.8 V, 10 uA | within 3 % | -0.056 % | pump bench by hand at tt (one run, 25 CPU-minutes) |
| Ripple, same condition | at most 25 mV | 16.1 mV | same run |
| Start-up with the held code, same condition | at most 5 us | 4.4 us | same run, from the time VOUT last entered the 2 % band |
| Supply current, same condition | (90 uA at 1.5 V) | 43.0 uA | same run |
| Ripple reduction against PCEN low, same condition | at least 30 % | 86 % (16.1 mV against 115.6 mV) | reduction bench by hand at tt (21 CPU-minutes) |
| Searched code and search time, same condition | 40 periods | code 9 in 35.5 periods | same run |
| Mirror headroom, VCASC kick, window drift | own rows | 480 mV, 7.9 mV, 0.003 mV | same run |
| Output error, tt, 4 MHz, 1.5 V, 10 uA | within 3 % | -0.054 % | pump bench by hand at tt (27 CPU-minutes) |
| Ripple, same condition | at most 25 mV | 13.0 mV | same run |
| Supply current, same condition | at most 90 uA | 51.0 uA | same run |
| Start-up with the held code, same condition | at most 5 us | 5.0 us, at the limit | same run, from the time VOUT last entered the 2 % band |
| Searched code, lowest BOT, same condition | own row, -300 mV | code 0, -303 mV, unmet | same run |
| TOP above VOUT after the preset | own row, 300 mV | 1191 mV, unmet | same run |
| Lowest BOT | own row, -300 mV | -297 mV | same run |
| Thin-oxide stress at an EN toggle | own row, 100 % of VDD | 132 %, unmet | enable-toggle bench by hand at tt, gear method (14 CPU-minutes) |
| Loop phase margin, worst | at least 50 deg | 56.7 deg (fast_hot, 1.5 V, 1 uA) | loop bench in CI, all corners, 12 runs |
| Loop unity-gain frequency | | 0.66 to 1.78 MHz | same runs |
| Bias start-up, worst | at most 1 us | 0.55 us (slow_cold) | bias_startup bench in CI, all corners |
| Calibration search, Icarus | within 1 LSB in 42 periods | 0 failures in 25 checks | `tests/cal_search_tb.sv` in CI |

The whole-circuit rows are open. A run of the pump bench costs about 25 minutes of one thread, so CI
stops each one after 5 minutes and those rows carry no CI figure. `signoff/pending` lists every open row
and every part not built yet, with its reason. `doc/design_notes.md` records each design failure and
`doc/design_review.rst` the review cases with the run that covers each.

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

`make sim` runs one condition of the pump bench to the end (about half an hour of one thread); choose it
with `CORNER`, `FCLK`, `TARGET` and `ILOAD`, for example `make sim CORNER=slow_cold FCLK=4e6`. The
configuration itself stops a whole-circuit run after 5 minutes, so `make sim` runs a copy of it with a
longer limit.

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
