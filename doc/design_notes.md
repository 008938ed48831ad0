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
the typical corner, reltol 1e-4), so the one-shot keeps its regenerative threshold with a weak hysteresis
device. At reltol 1e-3 the whole circuit still stops at the end of the first precharge pulse; the cause
was not found, so every run keeps reltol 1e-4.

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
one thread, about 23 s a period against the 4 s budget. CI runs about 40 whole-circuit runs, so it stops
each after 5 minutes and the rows that rest on them stay open. Most of the remaining time goes into the
switching bursts after each clock edge, where every standard-cell transition forces short steps at
reltol 1e-4. A leaner clock generator and one-shot, and a cause for the failures at reltol 1e-3, are
the way to close this.

## Thin-oxide stress inside the one-shot's flip-flop

The enable-toggle bench at the typical corner (hand run, schematic) found 1.58 V across a thin-oxide
device, 132 % of VDD. It is the stack node net9 of the kit flip-flop in the one-shot, which the falling
reset couples 0.3 V below VSS when EN falls. No node of the power stage or the divider came close. The
row stays open.

## Loop bench operating point

In CI the operating point of the loop bench at one corner converged only through ngspice's transient
fallback. The frozen phase-A state leaves the idle section's TOP and well nodes held only by capacitance
and leakage, which is the likely cause. The phase margins are 56.7 to 102 degrees at all corners, but an
operating point with a settled node set is still to be shown.

## Trapezoidal integration at the slow corner

The trapezoidal method ran the typical corner about a quarter faster than gear, but at the slow corner it
stopped the whole circuit with "timestep too small" 2.5 us into the pump bench, and one loop operating
point (1.5 V, 10 uA) did not finish within 5 minutes in CI. The configuration therefore simulates with
the gear method, which the slow-corner pump run passed beyond that point. The hand runs at the typical
corner in the README used the trapezoidal method.

