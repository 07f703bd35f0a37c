# crisp-inject design failures

Each entry is a first cut that did not work, with its cause and the fix that was kept. Figures name
the run that showed them; all are schematic runs unless stated.

## 1. Loop and detector paths

**Injection had no effect in the first closed loop.** With every block behavioural at tt, switching
injection on left the loop behaving as a plain PLL: the phase error at the detector kept
accumulating (404 ps after 60 cycles). The DTC at its reset code delays REFD by about 280 to 340 ps,
while the ring's EDGE tap adds only a gate or two, so at lock the reference reached the mux some
300 ps before the ring's natural edge. ADMIT then held CK low and released it at the natural time,
and the injected edge carried no reference timing. The ring's EDGE now passes through a second
crisp_dtc held at code 64 in the analog top, so both detector inputs carry the same delay at every
corner and the trim works about the middle of its range.

**The phase step could not be placed by shifting the reference alone.** The logic loads the preset
fine code on the first reference edge, so before it the ring runs at code 0. Moving the reference
by a few nanoseconds also moved the ring's marked edge by about 6% of the shift, and a reference
delay wrapped by a whole period moved it by more than a nanosecond, so the placing runs alternated
between two branches 1.4 ns off. The placing runs now take secant steps and keep the first
reference edge within two periods of the start.

**Behavioural stages slowed under wire loads.** The first behavioural stages drove 1 fF nodes, so
the 6 fF wire capacitor on CK in the analog top made the ring run at half its fitted frequency.
The stages now drive 200 fF internal nodes, so the loads of the top move them by a few percent.

## 2. Output buffer

**Twice-minimum length in the input stage.** At n 0.42 µm and p 0.84 µm with L = 0.30 µm, the
3 fF input limit left too little width: the internal node was slow and the falling delay reached
360 ps, a 116 ps duty skew at tt. Minimum length is used in both stages.

**Undersized first cut.** An n 0.42 / p 1.0 µm stage into n 2.0 / p 4.8 µm gave a 96 ps rise into
50 fF at tt because the fanout per stage was too high. The input stage now uses most of the 3 fF
budget (n 0.65 / p 1.5 µm) and the output stage is larger.

## 3. Bias generator

**Start-up latched on.** In a first core built on a gate-source voltage across a resistor, the
start-up device on the mirror gate was stronger than the loop and held it with the start-up on.
The core is now a beta multiplier whose start-up is released by a node that a pulled gate always
drives up.

**No headroom for the standard PMOS.** The standard pfet_01v8 needs about 1.3 V source-gate at
20 µA, which left no headroom at 1.71 V. The mirrors use pfet_01v8_lvt.

**A multiplier that did not multiply.** `mult=4` on the kit's nfet subcircuit scales only its
mismatch, so the core's K fell to 1 and the current to 0.5 µA. The device uses `nf=4`.

**Slow start behind the noise filter.** The filter capacitor on the core node made start-up take
over 2 µs. A 4x replica branch charges the filter until a timer runs out.

**Steps at the end of the precharge.** Cutting the replica's current before its switch opened
pulled the filter node up, a -6% step in IB. The switch now opens first. A timer capacitor tied to
VDD then ran out at once on a 100 ns supply ramp, and tied to VSS it ran out at 1.2 V on a 10 µs
ramp. The timer is VSS-referred and blocked until VDD is about 1.5 V.

## 4. Delay trim

**Switched loads kept a quarter of their capacitance.** The first DTC had four inverters and PMOS
loads switched through their source and drain. At ss_hot code 0 came to 387 ps and code 64 to
620 ps. The loads now sit on the node by source and drain with the code on their gates, and the
chain has two inverters (143 and 383 ps at ss_hot).

**Bit weights from mixed finger counts.** The kit's width-dependent threshold and model bins read
the total width, so every bit uses the same single-finger unit repeated by `m`.

**A long output inverter.** L = 0.3 µm in the output inverter added 52 to 77 ps at ss_hot, so it
stays at minimum length.
