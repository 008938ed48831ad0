# Crossings of the operating ranges

The locked corners of the specification pair slow devices with low supply and cold, and fast devices with
high supply and hot. This page records the runs at the other crossings that the ranges allow (supply 1.08
to 1.32 V, 0 to 85 C, every process and passive corner of the kit), so that a block that works only at
the locked corners shows up. `make crossings` makes every run below from `sweeps/crossings.toml`; it runs
outside CI, and each figure here is from the schematic blocks (the flying pair extracted in the pump run).

| Corner | Transistors | Passives | Supply | Temperature |
|---|---|---|---|---|
| ss_cold | ss | wcs | 1.08 V | 0 C |
| ff_low_hot | ff | bcs | 1.08 V | 85 C |
| ss_bcs | ss | bcs | 1.2 V | 27 C |
| ff_wcs | ff | wcs | 1.2 V | 27 C |
| sf | slow NMOS, fast PMOS | typical | 1.2 V | 27 C |
| fs | fast NMOS, slow PMOS | typical | 1.2 V | 27 C |

## Block benches

Command: `signoff sim -j 8 sweeps/crossings.toml loop bias_startup sequence`, run on the circuit and
block benches of commit 084c23a (the amplifier with its degenerated load, the auto-zeroed comparators,
the loop bench with 100 pS of gmin). Every row was met at every crossing.

| Corner | Loop phase margin, worst of 4 loads and targets | Gain margin, least | Bias start | Pulse at code 0 | Pulse at code 63 | Trigger delay | Transfer overlap | Recharge gap |
|---|---|---|---|---|---|---|---|---|
| limit | at least 50 deg | | at most 1 us | at most 2.5 ns | at most 35 ns | | | |
| ss_cold | 74.9 deg (1 uA, 1.5 V) | 16.6 dB | 0.547 us | 1.65 ns | 31.8 ns | 4.79 ns | 4.53 ns | 4.42 ns |
| ff_low_hot | 54.6 deg (1 uA, 1.5 V) | 17.8 dB | 0.311 us | 1.49 ns | 23.4 ns | 1.99 ns | 1.77 ns | 1.65 ns |
| ss_bcs | 60.3 deg (1 uA, 1.5 V) | 16.6 dB | 0.462 us | 1.44 ns | 22.0 ns | 2.48 ns | 2.08 ns | 2.09 ns |
| ff_wcs | 73.5 deg (1 uA, 1.5 V) | 15.7 dB | 0.468 us | 1.33 ns | 31.8 ns | 3.54 ns | 3.63 ns | 3.46 ns |
| sf | 68.1 deg (1 uA, 1.5 V) | 15.9 dB | 0.471 us | 1.44 ns | 27.2 ns | 3.02 ns | 2.83 ns | 2.49 ns |
| fs | 67.7 deg (1 uA, 1.5 V) | 16.1 dB | 0.460 us | 1.26 ns | 25.4 ns | 2.99 ns | 2.58 ns | 2.93 ns |

The tightest figure is the loop's phase margin at ff, 1.08 V, 85 C with 1 uA of load, 54.6 deg against
the 50 deg limit: fast devices at low supply give the error amplifier's output stage its highest gain
with the least headroom, and the light load puts the output pole lowest. The gain margins, 15.7 to
17.8 dB, are about 5 dB below those of the earlier run on commit ddfdbda (21.2 to 24.5 dB), before the
amplifier's load was degenerated. At every crossing the sequence bench
integrated no time in which a section recharges while it delivers and no time after the preset in which
neither section delivers, and the transfers of the two sections overlap by 1.7 ns or more.

## Whole circuit where headroom is tightest

Command: `signoff sim sweeps/crossings.toml pump --corner ff_low_hot --samples 0 --at fclk=2e6 --at
target=1.8 --at iload=1e-5`, on the circuit and benches of commit ddfdbda (0.5 ns step ceiling, trtol 3).
The run finished in 1,189 s of analysis.

| Figure | ff, 1.08 V, 85 C, 2 MHz, 1.8 V, 10 uA | Limit |
|---|---|---|
| Output error in the window | -0.057 % | within 3 % (met) |
| Ripple in the window | 36.9 mV | at most 25 mV (missed) |
| Least VDD minus BOT of the delivering section | 226.7 mV | at least 200 mV (met) |
| Searched code, search time | 23, 37.9 periods | |
| Held-code start-up to 2 %, peak | 2.72 us, 2.03 % | 5 us, 3 % |
| Lowest BOT, well forward bias | -127 mV, 444 mV | |
| Supply current | 49.7 uA | |

The ripple misses its limit at this crossing, where the supply is lowest with fast, hot devices. A hand
rerun of this deck
with every node saved traced the larger part: VOUT rises by 19.7 mV while the idle section is
precharged, against 7.5 mV at tt, as that section's well is dragged above VOUT (design notes, ripple at
sf and at ff, 1.08 V, 85 C). It is not mended, so the row `crossings:spec:ripple_low_hot` stands in
`signoff/pending`.

The same command was run again on commit 7cfb958 (wells tied to the SW1 driver's bootstrap, 12 um
cascode gate pull-down, auto-zeroed comparators, time-step guide in place of the 0.5 ns ceiling), in 632 s
of analysis:

| Figure | ff, 1.08 V, 85 C, 2 MHz, 1.8 V, 10 uA | Limit |
|---|---|---|
| Output error in the window | -0.079 % | within 3 % (met) |
| Ripple in the window | 52.8 mV | at most 25 mV (missed) |
| Least VDD minus BOT of the delivering section | 252.4 mV | at least 200 mV (met) |
| Searched code, search time | 16, 37.9 periods | |
| Held-code start-up to 2 %, peak | 2.98 us, 0.95 % | 5 us, 3 % |
| Lowest BOT, well forward bias | -127 mV, 188 mV | |
| Supply current | 50.7 uA | |

The well no longer forward-biases, but the ripple is larger: in the window VOUT dips by about 48 mV at
each CLK edge while MID rises by only 7 mV, so the cascode hand-over is not the cause, and it peaks 17 mV
above the target while the idle section is precharged (read from the run's window waveforms by a script
that is not part of the project). The cause of the dip is not traced yet.
