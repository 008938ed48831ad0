# Flying pair layout

The flying pair is the only drawn block of the doubler. A Magic Tcl script draws it from the kit's device
generators, and its own sign-off configuration checks it and simulates its extracted netlist.

![Flying pair layout](flying_pair_layout.png)

The picture is made by `scripts/layout_png.py` with `make layout-png`. Section A is at the top.

## Building and checking

You need Magic, Netgen, KLayout with its Python module, ngspice and the IHP SG13G2 kit under `$PDK_ROOT`.

```
make layout          # writes build/layout/flying_pair.gds in about 3 s
make layout-check    # the layout rule script, then signoff run signoff/flying_pair.toml
```

While you change the script, `signoff extract signoff/flying_pair.toml flying_pair` runs the match and
writes the extracted netlist in about 2 s. A whole `signoff run signoff/flying_pair.toml` takes about 15 s
of wall time on two cores, with DRC, LVS, extraction, the coupling bench at the three corners and the
planted fault.

## Floor plan

The 60 units of 30 x 30 um form an array of 12 columns and 5 rows. Section A owns columns 0, 2, 6, 7, 8
and 10, and section B the rest, so both sections have their centroid at the array's center. Section B is
section A turned by 180 degrees about that center, devices and wiring included, so both sections see the
same parasitics. Their extracted wiring loads are equal, and their simulated plate loads differ by at most
2.4 %, which comes from the different bias of their device junctions in the bench.

Each column's units are joined on Metal5 (BOT) and TopMetal1 (TOP). The columns of A meet in two spines
above the array, and those of B in two spines below it. A VSS shield runs in every gap between an A
column and a B column, and between each spine and the column ends of the other section. The shield has a
Metal5 and a TopMetal1 layer tied through TopVia1, because a Metal5 shield alone leaves the top plates of
neighbouring units facing each other across the gap.

Each section's devices sit in one row beside its spines: the well-hold MIM, SW1, SW4, the well bias
device and the two floor links in their n-wells on WELL, the two devices of the floor switch in their
n-wells on FLOOR, SW2 and the cascode gate pull-down, the kit inverter, then the PMOS devices on VDD (the
cascode gate pull-up, the precharge source and switch, the steering cascode).
Every transistor has its own guard ring, so each N+ area outside an n-well lies within a few um of a
substrate tie. The terminals come out on Metal3 and Metal2, drop on Metal4 to one Metal3 track per net
below the row, and the shared nets reach the other section through Metal4 buses along both sides of the
array. The ports are labelled on the tracks and spines of the top cell.

Magic extracts every drawn gate finger as a device of its own, and the whole-circuit simulations spend most
of their time in the MOSFET models. SW1 and SW2 are therefore drawn with few, wide fingers, with the
total W and L of the schematic. The LV PMOS devices keep fingers of at most 15 um, because the kit's PSP
model of sg13_lv_pmos stops scaling with the finger width above about 15 um: at L = 1 um, 30 um in one
finger carries 68 uA where two fingers of 15 um carry 142 uA, and 25 um carries less than 20 um. The hv
PMOS and LV NMOS scale linearly up to at least 30 um a finger. Each section extracts as 26 MOSFETs, the
kit inverter's two included, so the block has 52.

| Device | Type | W / L (um) | Fingers |
|---|---|---|---|
| SW1 | hv PMOS | 200 / 0.4 | 8 |
| SW4 | hv PMOS | 8 / 0.4 | 1 |
| Well bias | hv PMOS | 2 / 0.4 | 1 |
| Floor link, each of two | hv PMOS | 2 / 2 | 1 |
| Floor switch, each of two | hv PMOS | 4 / 0.4 | 1 |
| SW2 | LV NMOS | 20 / 0.13 | 1 |
| Cascode gate pull-down | LV NMOS | 12 / 0.13 | 1 |
| Cascode gate pull-up | LV PMOS | 0.3 / 0.5 | 1 |
| Precharge source | LV PMOS | 30 / 1.0 | 2 |
| Precharge switch | LV PMOS | 4 / 0.13 | 1 |
| Steering cascode | LV PMOS | 40 / 0.5 | 4 |

Every transistor stands on one foot line above the tracks and grows upward, so the 25 um fingers of SW1
set the height of the row.

## Schematic

The schematic keeps every device of the flying pair. Its estimated plate, wire and well capacitors are
gone, since an ideal capacitor has no layout to match, and the extracted netlist now carries those loads.
Simulations of the whole doubler keep their estimates only until the flying pair gets its `layout` key in
the doubler's configuration.

## Figures

The coupling bench holds every switch open, drives both plates of one section with the same small signal,
and holds the other section's plates and every port. The current into the held plates gives the coupling,
and the current out of each driven plate gives its load, without the flying capacitor itself. The figures
below come from a `make layout-check` run of the layout with the well bias and the 12 um cascode gate
pull-down (`signoff run signoff/flying_pair.toml`, extracted layout with the finger counts above). The
bench holds the SW1 drivers' other plates (BOOST1A, BOOST1B) at VDD, as with every switch open.

| Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| A to B coupling | at most 10 fF | 0 fF | 0 fF | 0 fF |
| TOP plate load, worse section | at most 400 fF | 257.8 fF | 261.1 fF | 255.4 fF |
| BOT plate load, worse section | at most 400 fF | 393.0 fF | 394.4 fF | 391.8 fF |

Magic finds no capacitance between an A net and a B net, so the coupling reads zero. With the TopMetal1
layer of the shields left out (the planted fault), it reads 22.7 fF. The BOT load is within 1.5 % of its
limit. Most of it is the Metal5 bottom plates over the substrate, about 330 fF to VSS.

## Layout rule script

`scripts/layout_rules.py` measures two kit rules on the GDS that `make layout` writes. LU.b asks that every
part of an N+ area outside an n-well lies within 20 um of a contacted P+ substrate tie. The wide-metal
spacing asks for 0.22 um on Metal1 beside a line wider than 0.3 um, 0.24 um on Metal2 to Metal5 beside a
line wider than 0.39 um, both over a parallel run above 1 um, 0.6 um where width and run pass 10 um, and
5 um on TopMetal2 beside a line wider than 5 um over a run above 50 um. The script prints a count for each
rule and exits with 1 on a violation and 2 on a missing or unreadable GDS.
