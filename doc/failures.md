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
between two branches 1.4 ns off. A short reference pulse at 0.2 ns now loads the preset at once,
so the ring's start no longer depends on where the reference is placed, and the marked edges of one
run with the code held place it.

**Behavioural stages slowed under wire loads.** The first behavioural stages drove 1 fF nodes, so
the 6 fF wire capacitor on CK in the analog top made the ring run at half its fitted frequency.
The stages now drive 200 fF internal nodes, so the loads of the top move them by a few percent.

**The transistor DCO ran away in PLL mode.** With the DCO on transistors and the divider
behavioural (loop bench, tt), the phase error grew by about 550 ps a reference cycle and wrapped
through ±10 ns, while the code sat near 455. The ring ran at 810 to 813 MHz whatever the code,
against 800 MHz at code 475 with REF held low (dco code search, band 26). In the mux, the REFB and
ADMIT pull-up stack sits in parallel with the ring's SEL device, so whenever REF is high the ring's
own CK rise is stronger. The fine DAC also settles slowly: a step from code 0 to 475 gave 778, 792,
799.5 and 800.2 MHz at 25, 50, 100 and 200 ns. REFB is now a NAND of REF and SEL, so
the injection pull-up is off outside the window. In the rerun the ring settled at 801.9 MHz at code
428 against 800.06 MHz found by the search (loop bench, tt, divider behavioural), but the loop still
did not lock: PLL mode limit-cycled by about 700 ps, and after injection was enabled the phase
error kept growing by about 70 ps a cycle. The slow fine DAC and the injection that does not take
hold stand open (`fine-dac-settling`, `injection-hold` in `signoff/pending`).

**The loop filter used each decision a reference period late.** Clocked on the reference's
rise, crisp_dlf took BB one period after the detector made it (BB changes 0.15 to 0.9 ns after the
rise), and with the 25 ns fine DAC the loop carried two to three cycles of latency. Every register
of the filter, and a capture flip-flop that holds BB for the other blocks, now take BB on the
reference's fall, and the DAC lines change on that fall, so a decision moves the code half a period
after it is made (crisp_dlf_tb checks it). INJ_EN also changes on the fall, away from the divider's
terminal count. In the loop bench's settling run at tt (ring and divider behavioural, fitted to
the transistors) PLL mode then brought a 200 ps phase error inside ±35 ps within eight cycles and
the loop held lock with injection (worst detector error -7.6 ps over 32 cycles).

**The placed phase error came out 10 ps short.** The reference was placed from the marked edges of
one run with the code held, but the time steps of the closed run moved the behavioural ring by
about 10 ps over 60 ns (189.7 ps instead of 200 ps, settling run, tt). A second placing run at the
computed place corrects it (200.5 ps).

**The single injection measured a natural edge.** The behavioural divider took INJ_EN at CKDIV's
fall, which comes about 1.2 ns before the reference's fall, where the logic now changes INJ_EN, so
the window opened a cycle after the one measured and the "injected" edge was the ring's own
(-0.9 ps, settling run, tt). The model takes INJ_EN at every CK fall, as the cell does on the step
into its terminal count, and the bench checks on SEL that each window opens in its own cycle. The
PLL's dither also moves the natural edge off its locked place by the detector's phase error of that
cycle, which is now added back: -1.7 ps measured with the ring 41.4 ps late gives 39.7 ps, against
52.9 ps with injection held (settling run, tt).

**The injected transistor ring ran about 1.7% slow.** In the loop bench's transistor run at tt
the fine code (452) came from two runs with the loop's loads that gave 799.56 and 800.56 MHz at
codes 448 and 456, but with injection on the ring's natural edge came about 340 ps after REFD in
every reference cycle (358 ps on average, drifting -9.5 ps a cycle against the limit of 4), so the
ring ran about 1.7% slow between injections. After injection was turned off and the reference
stepped by 100 ps, the phase error ran out to -1.21 ns within ten cycles, with the ring now fast,
while the fine DAC still settles in about 25 ns. At ss_hot the injected phase error was 798 ps,
drifting 18.9 ps a cycle. With the two-sided window and the fast fine DAC the same run holds injection at tt
(drift -1.97 ps a cycle, injected edge 6.1 ps from the ring's edges, CI sign-off run, loop bench).

**The detector's zero sat 258 ps from the injected edge.** In the loop bench's transistor run at
tt, with the new window the ring held injection (drift 0.28 ps a cycle, injected edge 11.4 ps from
the extrapolation of the ring's edges), but EDGED came 258 ps after REFD in every cycle. The EDGE
tap, a NAND latch on F with a minimum PMOS, took 335 ps from F's slow fall to EDGE (scratch run,
tt; 283 ps at ff_cold), against about 80 ps for F-to-CK minus REF-to-CK in the mux, which left the
difference for the DTC trim to cancel. The tap's EY pull-up is 6 µm wide and its EX pull-down and
output are larger, which gives 125 ps at tt and 99 ps at ff_cold (same scratch runs).

**The behavioural ring hung at ff_cold.** In the loop bench's settling run at ff_cold the model's
first free-running run gave no CK edge at all (CI sign-off run, loop bench, ff_cold). The transistor
latch came out of the operating point set, which holds CK low in the window, and the model's ADMIT
had no time-out, so nothing reset the latch. The model's ADMIT now rises again about a period after
the natural rise, as the transistor DCO's does, and its REFB is the NAND of REF and SEL as in the
cell. A first try without the NAND let a reference held high raise CK in every cycle, and the
settling run stopped on an admission lead outside half a period (loop bench, ff_cold).

**The transistor run's code crept at ff_cold.** At ff_cold the ring held injection (drift
0.31 ps a cycle) but the integral path moved the code 2 LSB over the eight measured cycles, against
1 LSB (CI sign-off run, loop bench, ff_cold). With injection on, the ring's edges after each
injected one ran 22.5 ps a reference period ahead of the reference, so the code that two
free-running runs put at 800 MHz is off the one that holds injection. Two more runs with injection
on and the integral path stopped, a few LSB either side, were tried for the code, but their
injected offset moved only 0.74 ps a code at tt, so the interpolation sent tt's code 12 LSB low
and PLL mode could not settle after the step (loop bench, tt). The transistor run now acquires as
the sequencer's INJECT state does, with gear 0 for 11 cycles, gear 2 for 3 and gear 3 for 2, and
the code must hold within 1 LSB over the eight measured cycles that follow. The acquired code lies
-9, -2 and +8 LSB from the free-running one at ff_cold, tt and ss_hot, and at ff_cold the run
locks with -7.1 ps of phase error and a -18.7 ps offset (loop bench, ff_cold).

**PLL mode did not settle after injection at ss_hot.** With injection off, the free-running ring
wanted a code 10 LSB below the one that held injection at ss_hot, and at half an LSB a cycle the
integral path was still slewing when the run ended, so the step never settled inside its 53 ps
band (loop bench, ss_hot). The run now has eight more PLL cycles after the step.

**The behavioural ring remembered held edges.** In the settling run at ff_cold the phase error
alternated between +77 and -48 ps from one reference cycle to the next while the fine code stood
still, so the run missed lock (CI sign-off run, loop bench, ff_cold). The model's stages were RC
sections that never reached their rails, so an edge held by the window started the next swing from
further away, and the period after a time-out 166 ps late came out 84 ps long (model deck,
ff_cold). With a late injection lengthening the next periods and an early one shortening them, the
injected offset came back with the opposite sign each cycle. The stages now slew at a fixed rate
from rail to rail, with a 60 ps tail. The period after a time-out 139 ps late is then 6 ps long,
and the one after a capture 102 ps early 30 ps short (model deck, ff_cold), against 84 and 82 ps
with the RC stages. The settling run then locks at ff_cold with 8.4 ps of largest phase error (loop bench,
ff_cold). The model costs about 13% more CPU for the same run.

**The untrimmed offset moves with the ratio (open).** The paths bench gives -121 to -171 ps at
N = 8 against -12 to +18 ps at N = 16 at ff_cold over ten mismatch samples, while the DTC reaches
only 128 ps below its reset code there, so the trim margin is -43 ps (paths bench, ff_cold). The
spread between the ratios is 117 ps at tt and about 120 ps at ss_hot too. The EDGE tap trips early
on F's fall, so its delay hardly changes with the band, while the mux's CK rise from F slows with
F's slope in the slow bands (F to CK 400 ps at N = 8 and 217 ps at N = 16 at tt, against 199 and
145 ps from REF to CK). A second attempt started the tap from a quarter-scale copy of the mux's
ring branch into a quarter of CK's load, with a latch behind it and no matched DTC. The offsets
then moved only 2 to 25 ps between the ratios, and the trim margin over ten samples was 60 to 87 ps
(tt), 97 to 135 ps (ss_hot) and 52 to 66 ps (ff_cold). It was not kept: in the glitch bench at
ss_hot one late sweep step at N = 8 left CK's rise 0.5% of T off the reference, which cut the
capture range's late end from 32% to 3.6% of T, and that was not explained in time. Its copy
also returned low as slowly as it rose, which fired the latch as CKDIV rose at ss_hot until ER was
held low while CKDIV was low.

**Mismatch runs drew one device for a whole multiplied one.** The kit scales its mismatch by the
instance's `mult`, which `m` does not set, so the 448-finger base source and every other `m` device
of the DCO took the spread of a single finger. Six seeds at one code gave 294 to 628 MHz with a
fixed 20 µA bias (scratch runs, tt). With `mult` beside every `m` the same seeds give 447 to 543
MHz, and the nominal frequency is unchanged (489.9 MHz).

**Error lines of ngspice went unseen.** The bench library looked for lines starting with "error"
with `\b`, which is a backspace in Tcl's regular expressions, not a word boundary, so only the exit
code and the analysis messages caught a failed deck. A session run of the paths bench then read a
missing table instead of stopping at its netlist error. The pattern now uses `\y`.

**The closed run with every block on transistors is too slow for CI.** With the 407-device
divider, a step cost about four times as much as with the behavioural divider (370 s against 85 s
for the same 108 ns search run). The closed loop of 92 reference cycles would take over an hour a
corner. The loop bench therefore makes two shorter runs: a settling run with the ring and divider
behavioural (0.11 s of CPU per simulated ns at tt) and a 26-cycle transistor run started in lock
(0.63 s per ns at tt, injection on for most of it). The whole loop from preset codes stays a make
target (`make lock`).

**The transistor run left its step unsettled at tt.** The first form of the shorter transistor run,
with the 100 ps step taken from the preset codes, did not lock at tt: the preset code ran 0.05% fast
in the loop deck (800.41 MHz), and the placing run's DTC delay had averaged in the first edge (240.6
against 334.5 ps), so the first phase error was 73.6 ps instead of 100 and the error reached -73.1 ps
against the 61.7 ps band in cycle 13. The placing run now leaves out the first edge, the preset moves
by the whole LSBs that the placing run shows, and the step keeps six cycles of margin (loop bench,
tt).

**The model step was scaled to one marked period.** Scaling the model's free ring to the placing
run's single period (799.02 MHz at code 464) made the model settle in 7.9 cycles against the
transistor run's 2.9, a model error of 176.4%. The model's frequency is now taken from the code at
which the transistor step settled, which gives 7.2% at tt (loop bench, tt).

**The model's ADMIT scale could not reach the transistor lead.** With the REF-to-CK path fitted, the
old first step of the fit, 1 - (1 - a) lead/model, left the model's lead at 126 ps or more up to an
ADMIT scale of 2.3, because SEL's opening sets it there. The fit now probes half a stage slower first
and then takes the secant, over 0.05 to 4, and lands at 1.30 at tt and 1.256 at ff_cold (loop bench).

**The model ran slow in the loop deck.** Scaled to 800.000 MHz in its frequency runs, the Verilog-A
ring ran at 799.52 MHz in the loop deck, so the model step scales its ring in its own placing runs
(loop bench, tt).

## 2. Ring DCO

**Band caps on one node did not tune.** With every band capacitor on CKN, that node swung only 0.7
to 1.0 V and the bank barely moved the ring. The bank sits on CKN and F, with half-size units on CK
and ADMIT.

**Floating bottom plates.** Switched-off MIM bottom plates fell to -0.7 V and the frequency drifted
for about 20 cycles. A keeper per bit ties the plates to their ring node while the bit is off.

**Starve devices at the rails.** With the starve devices next to the rails, charge sharing from the
internal node and triode operation gave about 4% of frequency for 20% more current. The starve
fingers sit next to the output, their diodes behind a copy of the switch drop, and the switches
carry about six times the starve current.

**Slow bands without full swing.** With load on CKN and F only, F swung from 0.4 to 1.3 V in the
slow bands and a larger bank made the ring faster. A half-size bank on CK restores the swing.

**A narrow injection path.** The 3-stack injection pull-up at 8 µm rose 450 ps after ADMIT. It is
20 µm wide.

**LSB steps backwards at the carries.** The LSB reference ran about 2% high, giving -1 LSB steps at
codes 63 to 64 and 511 to 512. A W 0.42 / L 6 µm PMOS mirror puts VL near VP, for about +0.7 LSB
of margin.

**A gap between bands at ss_hot.** The fine span at ss_hot was only 10%, leaving a -4% gap between
bands 23 and 24 because the switches were weak. The switches are 12 and 30 µm and the DAC ratio
1.29, which gives 28% overlap at ss_hot (dco bench).

**A fine DAC slower than a reference period.** A 1.7 pF hold capacitor on each mirror gate, fed by
a few microamperes, made a code step settle in about 25 ns (778, 792, 799.5 and 800.2 MHz at 25,
50, 100 and 200 ns after a step from 0 to 475, band 26, tt). The capacitors are gone. The base
current and the DAC cells are cascoded PMOS sources into the VN diode, each cell steers its current
into VN or into a long-L dump that holds its drain near VN, and the diodes carry eight and six
fingers' worth of current for a low impedance. A 64 or 512 LSB step now settles in 1.62 ns (dco
bench, tt).

**Kickback without the hold capacitors.** With one-finger diodes and no capacitors, VP swung
±85 mV and VN ±200 mV and the ring ran 20% slow (band 27, tt, scratch run). Multi-finger diodes
with proportionally more current and 50 fF on VP bring it to 123 and 80 mVpp, a ripple that is the
same every cycle and dies within it.

**A slow tail through IB.** The DAC's switch drains falling to 0 V kicked the NMOS mirror line by
6.4 mV, which recovered over 20 to 100 ns (697 to 680 MHz after a step, tt, scratch run). The
cascoded PMOS sources with current steering removed the path.

**The first cycle after a step went the wrong way.** A cell's source node charged from 0 V out of
VN, so after an up step the ring first slowed (760, 734.6, then 823 MHz, tt, scratch run). The dump
device holds that node near VN.

**Cascode out of saturation at ss_hot.** VN reached 1.35 V at code 1023, leaving the base cascode
0.06 V and a 3 ns settling tail. The sources and bias were resized for at least 0.15 V at ss_hot,
and 2 pF on the cascode bias PC stops VN from kicking it (it had moved 6.4 mV and crept 0.3% over
10 ns).

**The code fell at every segment carry.** The segment reference's cascodes ran at one eighth of a
cell's current density, so the segments came out weak (-2.7 LSB at the carries, dco bench, tt).
Matched densities and LSB devices trimmed to 1/66 of a unit give +1.3 to +1.6 LSB at every carry at
the three corners (DC check of VN).

**ADMIT did not scale with the period.** The first two-stage ADMIT chain gave 0.4% of T of lead at
N = 16 against 6.4% at N = 8, because the first stage's bank share was small next to its fixed gate
load. Larger units (3.9 µm) on the first stage, with more fingers, brought both near 7% (scratch
window runs, tt, old fine DAC).

**ADMIT never returned high at N = 16.** In the first two-stage ADMIT chain the first stage's fall
and ADMIT's rise were weak, so ADMIT peaked at 1.35 V at N = 16 and held the admission open from
0.137 T early (0.19 T at N = 8), which left a 31.8% pulse (scratch window runs, tt, old fine DAC).
The first stage's pull-down and ADMIT's pull-up are stronger.

**A time-out on ADMIT pulled against a late reference.** The time-out stage started from a partly
discharged level, and a reference arriving with it left a 6.2% pulse at N = 16. ADMIT's hold-low
leg sits in series with F, the time-out stage returns faster, and two starved stages square it;
the slope then stays at 1.00 out to +0.47 T (scratch window runs, tt).

**ADMIT's opening moves with the process corner.** ADMIT switches when the slow first-stage ramp
crosses an NMOS threshold, which follows Vt, while the ring's stages switch near mid-rail, so the
earliest capture is about 0.07 T at ss_hot and 0.12 T at ff_cold. With the old fine DAC and divider
this gave a capture of only -3.45% of T at ss_hot, N = 16, and a 39.20% pulse at ff_cold (glitch
bench). It stands open: the second stage must switch near mid-rail.

**An early sweep that walked the reference through the ring.** The glitch bench took each early
step from the previous reference, so once the ring stopped following, every reference period was
25 ps shorter than the last. With the old fine DAC the ring ran 0.4 to 1% fast, which hid it. With
the ring on its searched frequency the reference walked through a whole ring period, wrapped to the
late side before the window opened and left periods of N - 1 rises (count_errors 3, glitch bench,
tt). Every early step is now followed by a window that puts the reference back on the ring's grid,
and the capture range is the widest run about the locked point whose pairs all keep the slope
(count_errors 0, glitch bench, tt).

**A short time-out at ss_hot with the new fine DAC (open).** At ss_hot and N = 8 the time-out now
raises CK only 9.7% of T after the natural rise, against 25% or more, and the admission opens only
0.95% of T early, against 7 to 8% (glitch bench, ss_hot). CK stops following a late reference at
about +9.5%, and the late sweep leaves periods of N + 1 rises (count_errors 3). The ADMIT and
time-out chains are starved on VP and VN, which now carry the fine DAC's kickback ripple, and the
chains were sized with the old DAC. They must be resized with the new one.

**Fine DAC settling at ss_hot after the window's rework (open).** On its own the fast fine DAC
settled in 1.88 ns at ss_hot (dco bench, old window). With the ADMIT and time-out chains, which are
starved on the same VP and VN lines, and the wider EDGE tap on F, a 64 or 512 LSB step settles in
2.34 ns there, against 2 ns (1.50 ns at tt, 1.44 ns at ff_cold, CI sign-off run, dco bench). The
starve lines' impedance must be set again with the chains' load counted.

**Second and third attempts at the early capture and the DAC's settling (not kept).** ADMIT
switches where its first stage's slow ramp crosses the NMOS threshold of its 112-finger pull-down,
which follows the NMOS corner rather than the ring. Attempt 2 cut that pull-down to 32 fingers,
widened ac's pull-up to 37 fingers and its bank units to 4.1 µm, and attempt 3 went on to 39
fingers and 4.4 µm units. Attempt 3 met capture_early_8 at every corner (-4.89, -5.15 and -7.30% of
T) but left capture_early_16 at -3.12% at ss_hot, and the glitch row fell to 40.9% at ff_cold
(glitch bench, scratch copies). With the smaller ADMIT stage on VN and the base cascode drawn as
one 40-finger device, the fine DAC settled in 1.93 ns at ss_hot (dco bench). Neither was kept,
because the dco bench's step decks then stopped at ff_cold on a 4.5% drift that a four times finer
time step removes (0.1%), which is a beat between the ring period and the bench's time step, and
the divider, paths and loop benches were not rerun on it. An ADMIT stage copied from CKN with a
mux-input replica never returned high at N = 16, and an unstarved copy of the mux input on ac gave
an ADMIT edge of 10 to 13.5% of T.

**The glitch bench stopped on a ring that the held reference had stopped.** With the mux's ADMIT hold
removed (the planted circuit fault), the ring stopped under a reference held high, and the bench
left on an error instead of counting the missing edges, which the fault check cannot take as a
catch (glitch bench, tt). A stopped ring's held windows now take the ring's period before the stop,
so the missing edges count as errors: the fault gives pulses of 10.5% and 26.5% and 5 and 10 count
errors at tt and ss_hot.

**The fast code's slope came from a neighbour two or three codes away.** The glitch bench runs its
enable decks with the ring 0.5% fast, at the tuned code plus 0.5% of the target over the band's
slope, and the slope came from the measured code nearest the tuned one, so 0.1 to 0.3 ps of period
noise swung the gap between 27 and 32 codes at N = 8 (tt). The slope now comes from the measured
code furthest from the tuned one, over some 100 codes: the gaps are 28 to 35 codes at every corner,
and the shortest pulse moved from 44.80 to 44.62% at tt and from 43.02 to 43.12% at ff_cold (glitch
bench, five corners).

**A held-high edge could pair with the wrong F fall.** Under a reference held high ADMIT sets CK's
rise near F's own fall (7 ps after it at N = 8 at ff_cold_rchigh), and the bench paired the rise
with the last F fall before it, so a rise a few ps ahead of the fall would have read a whole period
late (held_high_pct_8 read 85.24% in one build for an admission of -14.76% of T). The rise is now
paired with the first F fall after CK's preceding fall, its own cycle's, and may read negative
(glitch bench, ff_cold_rchigh).

**The top band missed 800 MHz at ff_cold_rchigh once the ring carried its next stages.** The dco
bench loaded the ring with capacitors in place of its next stages (9 fF on CK, 2 fF on F, EDGE and
ADMIT) and read 812.5 MHz for band 31 at fine code 1023. Run inside crisp_mdll, with the divider,
latch, output buffer into 50 fF, matched DTC and the top's wires on the ring, the same DCO read
797.3 MHz (dco bench, ff_cold_rchigh), so no band held 800 MHz there and the model's sequencer
ended in ERROR at N = 16. The bias current is lowest at that corner, about 11 µA, and 3 fF more on
F, CKN and CK took 0.94, 1.4 and 0.33% off the top band (scratch runs, DCO and bias alone,
ff_cold_rchigh). The PMOS switches of stages 2 and 3, whose gates are the largest fixed load on CK
and CKN, went from 30 to 20 µm, 4x the starve current, with the VP diode's switch replica scaled to
match. The top band then read 843.2 MHz at ff_cold_rchigh and the lowest band 360.3 MHz at
ss_hot_rclow (dco bench). A 15 µm switch gave 856.0 MHz at ff_cold_rchigh with the top's loads, but
moved ADMIT's fall 5.0% of T further ahead of F's at tt (band 28), against 2.1% for 20 µm, which
shortens the pulse before a held reference, so it was not taken (scratch runs).

**A counting divider moved the ring's period.** With the ring in the analog top, CKDIV's square
wave switches the EDGE tap's load on F, and the period alternated between 1195.5 and 1197.3 ps
every eight cycles (tt, band 28), more than a tenth of a 64 LSB step, so no such step read as
settled. The dco bench holds the divider's count with RESTART, which leaves CKDIV low, the heavier
of the two loads (dco bench, tt).

**The time-step beat read as a step still settling.** At 50 points a cycle the ring's period swung
by 0.6 ps over some ten cycles after a 64 LSB step (13.5 ps) with the ring's next stages on it, and
the step read as unsettled. At 100 points the swing is 0.04 ps; the code steps run at 100 (dco
bench deck, tt, 50, 100 and 200 points a cycle).

**Every DAC cell switched on speeds the running ring by about five LSB.** In the oscillating ring VN
swings about 0.2 V peak to peak from the starved stages' kicks, and a cell whose switch is on hangs
its switch channel and its cascode node on VN, which damps that ripple and speeds the ring by some
1 ps a period at tt, about 4.4 LSB beside its own weight (about 6 for a thermometer cell). The
code's law in operation therefore steps back at every binary carry: codes 286, 287, 288 and 289 of
band 28 ran at 1200.54, 1199.44, 1202.80 and 1201.65 ps, a step of -17 LSB from 287 to 288, and 319
to 320 stepped back by about 20 LSB (scratch runs, DCO in the analog top, tt, 5 ps step, 100 ns a
code). On VN's DC point the same codes are monotonic (0.07 mV an LSB, 0.094 mV from 287 to 288),
which is all that the dco bench's carry check reads. A replica switch per cell, on while the cell
is off, with copies of the cascode drain and the dump source behind it, halved the step (+1.54 ps
from 287 to 288, about -8 LSB; a double replica +0.95 ps) and ran the ring about 8 ps a period
faster; it was not kept (section 12). The DAC stays non-monotonic in operation.

## 3. Detector

**Threshold followed the previous decision.** A plain TSPC flip-flop with a hold latch on its
output moved its threshold by 10 to 23 ps with the previous BB. The decision is taken on the
evaluation node and its sense inverter, which are reset at every precharge; 0.7 to 1.0 ps remains.

**Charge dumping in the keeper.** With the sense-gated device at the supply, the keeper's middle
node dumped charge onto a discharged evaluation node when EDGE rose late, lifting it to 0.35 to
0.47 V. The data_bar-gated device sits at the supply.

**A late threshold.** The threshold sat at +39 ps (tt) to +54 ps (ss_hot), because the evaluation
node needs about 50 ps after REFD's slow edge to reach its trip point. A skewed EDGE buffer centres
it.

**A slow falling output.** Clock to BB falling took 252 to 284 ps at tt while the weak third-stage
PMOS fought the hold NMOS. The hold pull-down returns through the third stage's middle node, and
the third stage and output inverter are larger.

## 4. Output buffer

**Twice-minimum length in the input stage.** At n 0.42 µm and p 0.84 µm with L = 0.30 µm, the
3 fF input limit left too little width: the internal node was slow and the falling delay reached
360 ps, a 116 ps duty skew at tt. Minimum length is used in both stages.

**Undersized first cut.** An n 0.42 / p 1.0 µm stage into n 2.0 / p 4.8 µm gave a 96 ps rise into
50 fF at tt because the fanout per stage was too high. The input stage now uses most of the 3 fF
budget (n 0.65 / p 1.5 µm) and the output stage is larger.

## 5. Bias generator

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

## 6. Delay trim

**Switched loads kept a quarter of their capacitance.** The first DTC had four inverters and PMOS
loads switched through their source and drain. At ss_hot code 0 came to 387 ps and code 64 to
620 ps. The loads now sit on the node by source and drain with the code on their gates, and the
chain has two inverters (143 and 383 ps at ss_hot).

**Bit weights from mixed finger counts.** The kit's width-dependent threshold and model bins read
the total width, so every bit uses the same single-finger unit repeated by `m`.

**A long output inverter.** L = 0.3 µm in the output inverter added 52 to 77 ps at ss_hot, so it
stays at minimum length.

## 7. Divider

**The first cut was too large for the closed loop.** The 407-transistor divider made three
quarters of the all-transistor loop's run time. The new one has 185: a three-flop thermometer
prescaler dividing by 2, 3 or 4, a Johnson pair counting four slow cycles, and the old output
latches. In the same closed ring run (DCO, divider, latch, 200 ns, tt) the CPU time fell from
62.5 s to 37.3 s, and the divider bench counts every band exactly at N = 8 and 16 at the three
corners.

**Flops too slow at the top band.** With the flops on a heavily loaded taper node, MARK rose 152 ps
and CKDIV 213 ps after CK's fall at 1.6 GHz, ff_cold (standalone, pulse-source CK), against a
313 ps half period. The slow clock moved off that node, the mark gate became a NOR after a NAND, and
the CKDIV latch got a second fast input.

**A two-stage clock taper overloaded the first clock node.** MARK came 128 ps (tt) and 158 ps
(ss_hot) after CK's fall at 800 MHz, against 117 and 143 ps for the old cell. The four-stage taper
is back (118 and 149 ps).

**False miscounts from a coarse time step.** With steps of a sixteenth of a period, up to 230 ps in
the slow bands, the divider bench counted 12 to 15 at N = 16 in bands 0 to 10, because the steps
misplaced a prescaler shift. Band 0 counts 16 exactly at 100 ps and 20 ps steps, and the bench caps
its step at 80 ps.

## 8. Logic

**A single trim decision at a rail.** At N = 8 the trim balanced at code 2.6 and one dither
decision at code 0 raised a calibration error. A rail error now needs four pushes in a row, and the
trim settles at code 5 to 6 (logic bench).

**A dead zone in FREQ for every code.** It left a -1% frequency error, after which ACQUIRE took
11 µs and a stop in FREQ relocked in 17.6 µs. The dead zone now applies only to a code that has
already locked, and the same stop relocks in 9.5 µs (logic bench).

**A lock count that allowed one count of error.** A 32-cycle window passed while the loop slipped,
and the trim then walked to a rail after a stop in BAND at N = 8. The count must now be exact.

**Gears on a timer.** The gears stepped down while the phase was still slewing after RESTART, and
ACQUIRE took 5.3 µs. The dwell now restarts after 8 equal decisions, and ACQUIRE takes 1.78 µs at
N = 16 (logic bench).

**Fine-code rails watched only under lock.** A railed loop never enabled the watch, so the band
could not step. The rails are watched in every state. A ring 7% slow takes one band step and
locks, and one 30% slow takes three steps and then a calibration error with the codes held.

**A flip-flop with two asynchronous controls.** Synthesis refused the reference-loss flag with both
an asynchronous set and reset. It is now the OR of the flag and its two-flop copy.

**Testbench faults.** An unknown code gave the model ring zero delay and hung the run, so an unknown
code now fails the case and the simulation runs under a time-out. A reset that started low gave no
edge and left the CKDIV handshake unknown, and the model divider stalled when the ratio fell
mid-count.

**The trim's probes met the PLL's limit cycle at one phase.** The shipped trim run on transistors
(trim bench, N = 16, logic as RTL through d_cosim, from the entry of TRIM in PLL lock with the DTC at
64) ended at code 94 at ss_hot (band 26, fine code 825) with the injected edge 32.3 ps early after
trim, against 30 ps: DTC codes 64, 80, 96, 88, 92, 96, 94, 92, 93 and 94, and at codes 92 to 94
every probe decided up although its injected edge came 22 to 29 ps early. At tt (band 27, fine
code 859) the trim walked up one code a probe from 83 to 90 and took 15 probes, 3.54 µs. In TRIM
the bang-bang PLL's limit cycle repeated every four reference cycles (fine codes 821, 821, 813 and
812 at ss_hot, 854, 863, 862 and 854 at tt), and a probe every 12 cycles met it at the same phase
each time, so the ring ran at the cycle's slow codes over every probe's injected cycle and the next,
and every successor edge came late beside the injected edge's offset. Three changes were tried:
- SELB as NAND(SEL, rn), raised two gates before SEL falls: the window's reset margin at ss_hot
  went from -4 to 47 ps and the trim ended at 92 with -22.2 ps, but SEL and SELB were then both
  high as F rose in the injected cycle, and the spur at ss_hot went from -36.6 to -32.6 dBc against
  the -35 dBc stretch row (glitch, capture and loop benches, ss_hot). Not kept.
- the proportional path dropped over the probe's injected cycle and the next, so the ring runs at
  the integral's code: -11.1 ps at tt (code 83), but -39.4 ps at ss_hot (code 96), because the
  integral's code 816 lies just above the binary carry from 815, where the running ring steps back
  (section 2). Not kept alone.
- probes 13 cycles apart, prime to the limit cycle: -28.3 ps at tt (code 90), -32.2 ps at ss_hot
  (code 94). Not kept alone; with the reset path of crisp_sel widened as well, -26.7 ps at ss_hot,
  but capture_early_pct_16 went from -2.76 to +0.77% and the spur to -32.7 dBc. Not kept.
The two logic changes together are kept: probes 13 cycles apart, each probe's injected cycle and
the next on the integral path alone. The trim ends at 84 with -11.3 ps at tt and at 93 with -27.0 ps
at ss_hot (trim bench), the logic bench's cold start takes 18.66 µs at N = 8, and the model bench's
cold start 24.43 µs at tt and 24.07 µs at ss_hot (22.87 and 21.67 before).

**The trim leans up at ss_hot by the ring's answer to the injected edge (open).** From a loop
started at fine code 807, 18 codes below the searched 825 (the static code of a band sweep for 800
MHz), the shipped trim at ss_hot ended at code 95 with the injected edge 35.9 ps early (35.3 ps by
the period measure), against 30 ps, while from 825 it ends at 93 with -27.0 ps (trim_low and trim
benches, ss_hot, band 26). In TRIM both loops sat at fine codes 816 to 817, and in INJECT at 811 to
812 and 816 to 817. The probes' decisions balance between codes 92 and 94. At codes 92 to 96 the 16
CK periods after the injected edge run 16 to 34 ps longer than the reference period, 9 to 26 ps of
that in the first of them, and probes whose injected edge came 125 to 149 ps late lengthened the
first period by 63 to 67 ps. So the ring's edges after an injected edge come late beside the
injected edge's own offset, and the trim balances that lateness with an early injected edge. Where
the run ends within 93 to 95 rests on its last one or two decisions, at about 4 ps a code. One
attempt:
- the proportional steps set on the falls in the probe's cycle and in the injected cycle steered up
  and then down, so the 16 periods that the decision reads run half at the integral's code plus kp
  and half minus it, as in the PLL's lock, and not at the integral's code (816, just above the
  binary carry from 815, where the running ring steps back, section 2). At codes 92 to 94 the other
  15 periods then ran -0.1 to 0.5 ps longer than a sixteenth of the reference period, against 0.3 to
  0.7 ps, but the first period grew by about as much (13 to 29 ps), the decisions still balanced at
  codes 92 to 94, and both ss_hot cases ended at 94, with -32.2 ps from 825 and -31.6 ps from 807.
  At tt the trim ended at 79 with +3.0 ps and, from 841, at 81 with -4.5 ps. Not kept, because the
  case from 825 at ss_hot then misses 30 ps as well.
The offset after the shipped trim at ss_hot stays open (`signoff/pending`, trim-offset). The probe
reads the ring's own edge after the injected one, so one detector cannot tell the ring's lateness
after an injected edge from the injected edge's offset; a candidate for that lateness is the
window's reset at ss_hot, where SELB rises after F's rise in the injected cycle (sel-load).

## 9. Crossings

**The fine DAC runs out of headroom with low resistors at ss_hot (open).** At ss_hot_rclow the
beta multiplier's current rises to 38.5 µA, about 1.8 times its tt value, VN sits at 1.52 to 1.57 V
on a 1.71 V supply, and the DAC's sources and the base cascode keep only 0.04 to 0.07 V. The fine
span falls to 2 to 3% and 600 to 800 MHz sit in no band (dco bench, ss_hot_rclow).

**ADMIT opens too early cold with high capacitors (open).** At ff_cold_rchigh a reference 15.9% of T
ahead of the natural rise still sets CK's rise at N = 8, and the shortest pulse is 37.9% (glitch
bench, ff_cold_rchigh). The bank-loaded ring period grows more than ADMIT's chain delay.

**Bench probes sized for tt (open).** The div bench's fixed 40 ns cost run and 30 ns probes give
too few edges at ss_cold and ff_cold_rchigh, where the bottom bands run near 150 MHz, and the dco
bench's step decks still see a 3.5 to 5% swing after 24 periods in band 31 there. A copy of the div
bench with longer runs counts every band at both crossings.

**The bias follows temperature.** The bias current moves from 15.8 to 28.0 µA between -40 and
125 °C, and the ring with it by -25% and +31%, about twice the fine span (drift bench, tt).

## 10. Jitter budget

**The noise analysis did not converge.** `.noise` on the bias cell failed with too many iterations,
because the cell needs source stepping. The noise decks set `itl1=1000 gminsteps=20` under
`.options sparse`.

**Noise spectra went missing without an error.** After `noise` the current plot is the integrated
one, so writing the spectrum failed with "no such vector" while ngspice still exited 0. The decks
go back to the spectrum's plot first, and the bench fails on any "Error:" in a noise log.

**Bias-line noise overstated.** Multiplying the noise current into each held line by its
current-step sensitivity ignored the IB line's own pole near 40 MHz, and gave 9.17 ps in total at
tt. Each line's noise voltage is now read with the line free and a sensitivity per volt: 6.72 ps
(model bench, tt).

**Frequency noise near the reference understated.** Holding frequency noise constant over a
reference period cancelled the components near 50 MHz. The budget now accumulates it exactly from
each injected edge, with the reference's aliases: 6.40 to 6.72 ps at tt and 5.68 to 5.97 ps at
ss_hot (model bench).

## 11. Bench run time

**The sign-off run took 95 minutes.** The CI's whole run of the previous build took 5720 s, 3055 s
of it in the spec check and 1412 s in the faults check, which reran the whole glitch bench at three
corners (CI sign-off run). Every bench was cut, as the notes below say, and the glitch bench was
split so that the fault reruns only its steady, enable and held cases.

**Band switches disturbed the DCO bench's chained runs.** Switching more than one band line upsets
two ring cycles, about -9% in the first and +0.4% in the next, so band 8's top read 351.59 MHz
against 342.36 MHz with no cycle skipped (dco bench, tt). One skipped cycle after every band switch
and two when more than one line flips put band 24's top within 0.03% of the single-band run.

**Warm-up sized in cycles alone.** The bias follows the fastest bands with a time constant of about
1 ns, so a two-cycle warm-up read band 30's top 0.19% low at ss_hot, and the kick of holding CK low
dies slowly in the slow bands, so fmin read 0.26% low at ff_cold (dco bench). The chains warm up
for at least four cycles and 5.5 ns.

**Nodesets from the free operating point failed at ff_cold.** Every transient at ff_cold fell back
to a gmin ramp (dco bench, ff_cold). Operating points with CK held low at fine codes 0, 512 and
1023 now seed the runs.

**A breakpoint stop failed the divider run.** With `stop when`, ngspice ended a transistor deck
with "Too many iterations without convergence" (div bench, band 31, tt). The chain decks take their
length from the probed periods instead.

**XSPICE parts tightened the step control.** Any XSPICE device sets trtol from 7 to 1, so the
divider chains with their band counter took far more steps than the single-band runs. The decks
set `xtrtol=7`.

**A digital node shadowed an analog one.** A counter node `done` beside the analog node `DONE` stayed
unknown after its first clock edge (band counter test deck). Digital and analog nodes never share a
name.

**Unreaped runs hid their CPU time.** The bench library starts ngspice in the background and polls
for its exit code, so the caller's CPU count missed the last batch (div bench, ff_cold: 41 s counted
against 765 s). The divider bench reaps its children before it exits, and the DCO bench prints the
summed CPU of its own decks (`spice_cpu_s`).

**The shortest sweep pulse was lost with a shorter sweep.** The first capture bench stopped the
early sweep at N = 16 after 6 steps of 25 ps and lost the 42.90% pulse at ff_cold, which comes
from a reference high before SEL's rise 200 ps early (capture bench, ff_cold). The sweep goes 8
steps early.

**The loop bench spent its first ten minutes on the code search.** Five probe bands ran for 92 ns
each, sized for the slowest band, then six band ends and three secant steps in turn, and each
candidate code of the bracket had its own admission run (CI sign-off run, loop bench, 9.4 to
12.7 minutes). The search now probes two bands for runs sized to each, measures the ends of the
two bands either side of the estimate, and brackets the target with two 32-cycle runs six codes
either side of the line between the ends. One admission run follows at the code found. The search
takes 2.3 to 2.9 minutes (loop bench, three corners).

**The benches ran one deck at a time in CI.** The bench library takes its number of parallel decks
from `nproc`, which follows OMP_NUM_THREADS, and signoff sets that to the one core it gives each
bench run. So every bench ran its decks in turn in CI, while the run times measured by hand with
two jobs were about half of CI's (glitch bench at ff_cold: the two enable decks ran one after the
other in the faults check, 145 and 123 s). The CI's time is now planned with one core a bench run
(37.9 minutes for the whole run, CI sign-off run); the loop bench's three runs share its slot.

**A clean-clone CI ran out of time at 117 minutes.** The loop bench ran its settling, model-step and
transistor runs side by side in its one signoff slot, and the paths bench its two sessions, so eight
slots kept 12 to 15 processes busy on eight cores. On this machine a deck's CPU time then grows about
twofold: the same 30 ns loop deck of 10,208 Newton iterations took 53 s of CPU at a load of 6 and
125 s at a load of 12 (scratch runs, tt). Every bench now keeps to one process at a time: the loop
bench runs its children in turn and the paths sessions take turns.

**XSPICE parts set the loop decks' truncation tolerance to 1.** A quarter of the time points of the
transistor loop were rejected (711 of 2592 in a 30 ns run at tt). With `xtrtol=7` none were, the
iterations fell by 45%, and the transistor run at tt cost 1.12 s of CPU a simulated ns against 2.03
(loop bench, tt, both under the same load). It still locked, with the spur at -38.9 against -39.1 dBc,
the power at 4.092 against 4.079 mW and the injected offset at -2.5 against 3.5 ps. A 40 or 50 ps
max step saved only 15% more iterations and moved a free ring's marked edge by 60 ps over 25 ns, so
the 25 ps step stays.

**The loop bench's code search simulated the whole analog top.** Each of its ten to fourteen decks
reloaded the models and ran every block for 30 to 90 ns, 12.9 minutes at tt (loop bench). The band
and fine code now come from the paths measurement's session search on the DCO with its loads, and
three short runs of the whole top (12 counted cycles, 25 ps max step as in the loop decks) bracket
N f_ref: the first at the paths code, the second a jump by the frequency error over the paths band's
LSB, the third on the secant (loop bench, ff_cold: codes 773, 717 and 714, preset 716).

**The loop's loads moved the ring out of the paths band at ss_hot.** The paths netlist's lumped
loads run the ring about 1.5% slower than the whole analog top, and at ss_hot its code for 800 MHz
was 68 in band 28, where the whole top runs at 801.9 MHz at code 0, so the bracket runs found no
code below the target and the loop bench stopped (CI sign-off run, loop bench, ss_hot). A band whose
fine range misses the target now gives way to its neighbour, entered at mid code, and the admission
run is made at the interpolated code of the band kept.

**Bracket runs one code apart disagreed by ten LSB.** Twelve counted cycles at the loop decks' 25 ps
step read 800.11 MHz at code 512 and 801.35 MHz at code 511 (loop bench, ss_hot, band 27), so the
secant turned back and the search left a band that held the target. Bracket runs now stand at
least 24 codes apart, and the gain and the settling run's ring come from the band's two ends.

**The dco bench stopped at the new corners.** At ss_hot_rclow no band holds 800 MHz, and at both new
corners some fine-code steps were still moving at the end of their runs, so the bench exited before
printing its rows (dco bench, ss_hot_rclow and ff_cold_rchigh). A target that no band holds is now
measured in the nearest band, and a step that has not settled prints the run's length after the step
as its settling time, a bound that fails the row, with the count of such steps.

**A second paths measurement in one script failed.** paths::measure used its namespace's bracket
width as a loop variable, so a second call read a list as the width (drift bench). The width has a
name of its own.

**The drift bench passed its 60-minute time-out.** It searched the codes with the loop's code search
on the whole analog top and ran 18 transients of the top one after another (drift bench, tt). It now
runs one ngspice session on the DCO with its loads, sets the temperature with `option temp` before
each run and checks every log's analysis temperature, and takes about 10 CPU minutes a corner.

**Kicks half a cycle apart read the ring's jitter low.** With kicks 11/20 of a cycle apart the
still-settling part of each phase shift was credited to the next kick, and the ring's share read
0.835 against 0.885 ps (model bench, tt). The kicks stay 21/20 of a cycle apart, over a shorter free
stretch before them.

**Device bypass broke the divider's periods.** With `bypass=1` a band's period read 23% wrong for 8%
fewer iterations (divider scratch runs, tt), so no bench uses it.

**Every whole-top deck paid for its operating point again.** At ff_cold the analog top's operating
point took about 4,000 Newton iterations (both gmin methods, about 27 s) in every loop deck, and the
window and paths passes spent about 13 s and 40% of a pass on theirs (loop, glitch and paths benches,
ff_cold). The loop, paths and drift decks now take the initial transient solution that an earlier run
of the same top printed as nodesets, which bring the operating point in 7 to 50 iterations to the same
point within 1 µV; 100 ns of the transistor loop came out bit-identical (loop bench, ff_cold). The
loop bench's admission deck at ff_cold does not converge from its nodeset and falls back to the full
ramp. Source stepping was tried on the paths decks and left, because a second run landed on another
solution 21 ps off in ring phase (paths bench, tt sample 1).

**The paths balance search widened its bracket to 12 ps.** Where the first bracket missed, the search
widened it and stopped there, so the balance at ff_cold stood within ±6 ps (paths bench, ff_cold:
80.8 and 110.3 ps at N = 8 and 16). It now steps 12 ps from the estimate and bisects to a 3 ps
bracket every time (85.1 and 105.8 ps), in four or five passes. The two ratios share one pair of
probes, because their sessions have the same netlist and seed.

**The paths bench's marked cycle may not be settled at ff_cold.** Marking cycle 4 instead of 6 moved
the N = 8 figures at ff_cold by up to 11 ps of trim margin (the DTC delay at code 127 by 4.1 ps, the
follow slope from 0.943 to 0.995), so cycle 6 stays, and whether it has settled is open (paths bench,
ff_cold, scratch runs).

**The drift bench's held trim ran every DTC code.** Away from 27 °C it now measures only the codes
either side of the held trim, and its ring runs start from the slowest probe's operating point
(drift bench, ff_cold: 6.7 against 9.7 CPU minutes under the same load, cover within 0.9 LSB).

**The divider chain ran two periods a band.** The band counter now steps at every MARK16 rise after
the first, and each band's counted periods open between the rise that stepped to it and the next one,
so the chain runs one N = 16 period a band and its time steps fell to 0.56 of the old count (div
bench, tt, 9.0 against 15.6 CPU minutes under the same load). Digital band lines named `b0` to `b4`
stuck the code at 0, because ngspice names are case-insensitive and `B0` to `B4` are the analog band
nodes; they are named `line0` to `line4`.

**The model bench ran its free ring on the whole deck and its cold starts to 55 µs.** The free run
now uses the ring-only deck of the kick runs, the noise analyses take 8 bias points a cycle instead of
16 (rj_ps within 0.3%), and a cold start with no lock 40 µs after release stops there (model bench,
ss_hot_rclow: 11.2 against 15.5 CPU minutes under the same load).

**The loop bench ran its single injection apart from the settling run.** Both now run as one transient
in an ngspice session that pauses at the DTC switch, changes the DTC lines and resumes. On the
settling run at ff_cold the figures moved by up to 0.7 ps against two separate runs (single phase
error 34.4 against 33.8 ps, held offset 1.7 against 2.4 ps, trim code 109 both ways), so the
settling figures carry ±1 ps (loop bench, ff_cold). An interactive session refuses `i(...)` names,
so the supply current is read by its branch name.

**The transistor loop run costs about 1 s of CPU a simulated ns, and no option lowered it.** At
ff_cold, 69% of its time goes to loading the device models, 18% to factoring and 7% to solving, at 42
time points a ns and 5.4 Newton iterations a point (loop bench, ff_cold, first 150 ns). A 50 ps step
cost 42% more iterations a ns, 20 ps cost 6% more, reltol 2e-3 saved 6% and `bypass=1` ran the ring
at half its frequency. Its 48 cycles are its placing, 8 measured cycles and the step's settling, so
none were cut. The glitch and capture benches have the same floor: ff_cold needs 1.9 times tt's
Newton iterations a time point, and coarser steps, trtol, itl4, gear and chgtol saved nothing
(glitch bench, tt and ff_cold, single passes).

**Savings measured on a lighter load shrank in CI.** The cuts above were measured with two to six
runs on the eight cores, and in the CI run, with eight, the same benches cost 10 to 20% more CPU a
run: the loop bench 36.2 against 31.8 CPU minutes at tt and 43.6 against 37.9 at ff_cold, the glitch
bench 15.6 against 13.5 at tt and 24.3 against 20.9 at ff_cold (CI sign-off run against single runs of
the same code). The bench runs cost 396.6 core-minutes in CI against 456.5 before, with the loop bench
at ss_hot now counted. A cut is compared with its baseline under the same load, best in a whole CI run.

**Short code-step runs moved the settling time.** Running the dco bench's code steps for 14 periods
after the step, and again at full length only where one had not settled, saved about 5% of the
bench's time points over the five corners, but a step accepted from a short run takes its final
frequency from cycles 10 to 14 instead of 20 to 24, and fine_settle_ns moved by up to 0.11 ns
(1.502 against 1.569 ns at tt, dco bench). It was not kept. The band chains, about 20,000 time
points a corner, are the bench's floor under the warm-up rule above.

**Window search runs measured over one span of N cycles.** Counting one span instead of the mean of
N/4 + 1 spans would have shortened the running decks, but the spans of one run differ by up to 1.1 ps
a cycle at ff_cold, N = 8, about three fine codes, and a replay of the stored runs took another code
path. The mean was kept, and the runs now stop 2% past the last rise they read (glitch and capture
benches, tt and ff_cold).

**The fast code's alignment scaled from the tuned code's.** At N = 16, tt, the fast code's F fall came
69 ps earlier against the 124 ps that a 0.5% detune predicts, a miss of 4% of T, so an alignment is
still measured for every code that no search run holds (glitch bench, tt).

**A grid balance search ended on another crossing.** Searching the paths balance in steps of its
final 3 ps width took 3.2 passes a ratio against 4.1, but at tt sample 6, N = 8, the decision is not
monotonic (0, 1, 0, 1 at 106.2, 109.1, 115.3 and 118.2 ps, because REFD less EDGED moved only 1.3 ps
for a 6.1 ps step of the reference). The search ended at 116.7 against 107.6 ps and the trim margin
read 94.2 against 85.1 ps, so the 12 ps steps stay (paths bench, tt sample 6).

**Band rounds from the probe's nodesets moved the N = 8 code.** Starting the paths search's band
rounds from the bottom probe's operating point cut their operating points from 2 to 0.5 s at ff_cold,
but fine_8 moved from 536 to 537 and the N = 8 trim margin from -43.6 to -39.0 ps. One fine LSB moves
the N = 8 figures there by about 5 ps. Not kept (paths bench, ff_cold).

**BB can move back late.** Near the balance, BB fell 0.27 ns after the later detector input and rose
again 0.53 ns later (tt sample 6, N = 16). The paths runs that now stop after their last read edge
keep a 1.2 ns tail past the later detector input, require BB to be quiet over the last 0.8 ns, and
run again longer when it is not (runs_redone).

**Cycle 6 of the paths runs has settled.** Marking cycle 8 instead of 6 moved the N = 8 trim margin
at ff_cold from -43.6 to -43.0 ps (follow slope 0.943 against 0.962) and the N = 16 figures by 0.2 ps
at most (paths bench, ff_cold, scratch run).

**The held trim on its rail read alike either way.** Measuring every DTC code at -40 and 125 °C gave
the same held offsets as the drift bench's codes either side of the held trim (-60.9 ps at 125 °C,
N = 8, ff_cold_rchigh, scratch runs). The -37.3 ps recorded before for the whole sweep was not
reproduced.

**A session read a half-written .spiceinit.** Every deck rewrote its folder's .spiceinit, so when
the paths measurement opened its N = 16 session just after the N = 8 one, the N = 8 ngspice came up
reading the file while it was empty. It ran without the kit's compatibility mode and model-check
setting, and stopped on a BSIM4 parameter check (Pclm of an nshort bin negative at -40 °C) in the
drift bench at ss_hot, in a clean-clone CI run whose other figures matched the run before to the last
digit. The file is now replaced whole by a rename and left alone when it is already right, and a run
whose output says that no compatibility mode was selected fails (tests/spice.test).

**Most model and loop decks ran on Sparse 1.3.** Only the window, DCO, divider-chain and paths decks
named KLU, so the transistor loop, the code search's bracket and admission runs, the model's ring
fits, cold starts, kicks and port steps, and the divider's probe runs fell back to Sparse 1.3. Over
the first 60 ns of the transistor loop at tt, KLU took 38.95 s against 44.68 s for the same 2473 time
points and 11,316 against 11,318 Newton iterations, with CK's rises within 1e-5 ps (scratch runs of
the loop bench's deck), and a placing run on the Verilog-A ring took 5.32 against 6.10 s. These decks
now name KLU. KLU cannot add the diagonal entry that a nodeset needs at a node loaded only by sources
and bridge inputs, and the transient stopped at once ("the needed element doesn't exist in the
matrix"): the logic's control lines and the code sum in the transistor loop, and in the model's loop
decks also the ring's code lines, INJ_EN and two supply nodes. The transistor loop drops the
nodesets of those lines; the loop bench's model decks keep Sparse 1.3 and their nodesets. On the
model's cold-start decks, with the Verilog-A ring and the XSPICE parts, KLU took 15% longer (23.3
against 20.3 s over 8 us at tt), so the model library's decks keep Sparse 1.3 too. The last digits
of the model fits moved (the settling run's ring at 800.000 against 800.007 MHz, tt), and with them
the figures that hang on a chaotic start: model_error_pct 7.2 to 11.9% at tt and 2.7 to 4.7% at
ff_cold (loop bench), lock_us 22.51 to 23.47 us and relock_us 4.02 to 4.39 us at tt (model bench).
Every row kept its verdict.

**Paths passes restart from the free ring's state.** Every pass after the free ring repeated the
ring's run up to the marked cycle. The paths and drift benches now start each later pass from the
free ring's node voltages a quarter period before the marked cycle, held through the operating
point, with the free ring's rows in front. On a machine lighter loaded than in CI, a paths run fell
from 1.40 to 0.84 CPU minutes at ff_cold, the tt samples took 0.67 to 0.91 (1.34 to 1.87 in the CI
run before), and the drift bench at tt took 3.33 against 5.41 together with the two cuts below. The restart moves REFD by up to 1.1 ps and F's fall by
0.4 ps, which turns balance decisions near the detector's metastable point: balance_ps_8 moved by
about one 3 ps bracket in samples 1, 3, 8 and 10 and at ff_cold, and by 8.8 and 9.4 ps in samples 6
and 7, whose decisions are not monotonic (trim margin 85.1 to 93.8 and 93.6 to 84.2 ps; paths bench,
tt samples). The balance therefore carries one bracket, and up to 9 ps where the decision is not
monotonic; every trim margin keeps 80 ps of room or misses by about 40 ps, so no verdict moves. The
drift bench's held trim at tt moved from 17.9 to 19.3 ps. Restarting only the DTC code and injection
passes saved almost nothing, because each restart costs its own parse.

**The drift bench's ring runs away from the corner's temperature ramped gmin.** They started Newton
from the corner temperature's operating point and fell back to gmin stepping 35 times at
ss_hot_rclow. The first run at each temperature now leaves its nodes as the nodesets of that
temperature's session (4 fallbacks; 28,090 time points either way, 164.6 against 184.8 s of CPU in a
replay). Away from the corner's temperature each ratio measures only the DTC codes either side of
its own held trim, not those of the other ratio.

**The loop bench ran cycles that no figure read.** The measured injected cycles now start with the
first whole cycle at gear 3, 14 cycles after injection starts instead of 16, and the transistor and
settling runs stop 3 ns after their last read rise, so the transistor run lost 6% of its time points
(40 against 42 cycles at tt). offset_ps moved from 1.5 to 2.8, 4.4 to 4.2 and 22.1 to 23.2 ps, and the
spur by up to 0.6 dB, inside the spread of sliding 8-cycle windows over the same run (tt -4.1 to -1.5
ps, ss_hot 4.2 to 5.7, ff_cold -24.4 to -22.1; loop bench). The model's placing now reuses a free run
that already met its frequency instead of repeating it.

**model_code_error_pct read zero at ss_hot.** The error was divided by the larger of a floor and an
integer code peak, so Tcl divided integers and 1/14 came out 0 (loop bench, ss_hot; 7.1% now).
model_error_pct did not move, because the settling error is the largest at every corner.

**A smaller step margin left the model unsettled at ss_hot.** With 4 cycles of margin past the
proportional path's correction instead of 6, the settled-code window moved the model's preset by 2.3
LSB and its step did not settle in the run (peak 120.9 ps); with 5 it settled 9.48 cycles in, one
cycle inside the window (loop bench, ss_hot, model step alone). The margin stays 6.

**The capture sweep's late steps past 12% of T move 4% at a time.** The late end reaches the end of
the sweep at every corner, so steps 2% apart past 12% only refined a lower bound. The late steps are
now 2 to 12% of T in steps of 2% and 16 to 36% in steps of 4%, and at N = 8 the early steps are 50 ps
apart past 200 ps, which cut the sweeps' time points by 17.8%. Early ends moved by up to 0.03% of T
and slopes by up to 0.04 (capture bench, three corners). Eight late steps, to 30%, moved
capture_early_pct_8 at tt from -4.27 to -4.17%, because the locked point is the median delay over
every step and at ss_hot nearly every early step lies outside the range. Not kept.

**Smaller cuts.** The window benches search one ratio after the other and align its codes at once,
so a run opens four sessions instead of six. The model's divider run stops after the last edge its
delays read (37 against 45 ns), and its kicks and free run start after four lead cycles instead of
five (CK's ISF RMS 0.07% higher). The divider bench's cost run takes 20 ns instead of 32, its top-band
probe 15 ns instead of 30 and its chain 1% of margin instead of 2% (fmax_counted_mhz 1123.2 to 1123.1
at tt). The DCO bench's second try at the extremes keeps the first one's operating points.

**Cuts that moved figures and were dropped.** Device bypass moved a search run's 25th CK rise by 4.1
ps, about one fine code (window library, tt). Saving a step run's state before the step crashed
ngspice 45 (snsave and snload). Refreshing the window session's stored operating point after a gmin
ramp left the N = 8 operating point in another state at ff_cold_rchigh, so tune_error_ps_8 read
-36.6 against -55.8 ps and r1_step_ps_8 66.7 against 79.7 ps: those N = 8 figures depend on the path
to the operating point by about 20 ps. One port-step run for VN, VP and IB read the IB sensitivity
0.546 against 0.533, because the DAC's steps leave a lasting change in IB (model bench, tt). Building
the logic at -O0 saved 6 s of compile and cost 3 to 4 s in each cold start.

**CI's load adds half again to a bench's CPU time.** The glitch bench at tt took 8.8 CPU minutes
alone on the machine against 13.7 in the clean-clone CI run, where eight bench runs shared the eight
cores, for the same decks and figures. Cuts are compared in time points and Newton iterations, and
their CPU saving is taken as that share of CI's figure.

**A landing CI failed on a step that its log did not name.** The clean-clone run of the build before
this one on an eight-core Xeon counted 291.7 core-minutes, within the 300 of the budget by 8.3, and
the same build was handed in with the ci-time item dropped from `signoff/pending`. Its landing CI
took 3354 s and ended "2 passed, 1 failed", with only the open items above that line, so which step
failed is not known; a cost a few percent over the budget on that machine would give exactly that.
`.ci/run` now prints each step's outcome, the sign-off's verdict and the budget's total again after
the open items, and ci-time stays listed until a CI run on the landing machine prints a total within
the budget. The same build's CI costs 2.1 to 3.1 times as much CPU on the Xeon as on an eight-core
EPYC (102.6 core-minutes there), so a budget met on one machine says little about another.

## 12. Model

**Port steps in one run read IB high.** Stepping VN, VP and then IB in one run with 12-cycle plateaus
(69 cycles against 105) read IB's sensitivity as 0.5413 against 0.5333 %/mV, and VN and VP up, both
down, then IB read 0.5445, because IB was stepped from a point that VN and VP had moved. IB now has a
run of its own, VN and VP a shorter one. In the old single run IB's slow tail reached the VP reading
(-0.0755 against -0.0859 %/mV now, tt).

**Nodesets in the model's code search moved its band law.** Node xdco.mpa, between the two PMOS of
the injection pull-up that are off, floats and settles 1.5 mV apart within the solver's tolerance.
That moved the band law's periods by 4.6e-6 at tt and up to 2.9e-4 at ff_cold, and the cold start's
relock from 4.39 to 5.11 µs at tt and lock from 21.67 to 22.75 µs at ff_cold (model bench). The
nodesets were kept, and the rj figures moved by less than 1%.

**The jitter budget's ring period came from 40 steps a cycle.** That read 1246.81 ps against 1243.57
ps at 200 steps (tt), so the kicks drifted across the cycle. The kicks, the ISF and noise phases and
the budget's period now take the free run's period at 200 steps a cycle. The port steps keep 40,
because the IB reading depends on its plateau windows (model bench, tt).

**Port steps too coarse.** At 50 points a cycle the port-step run read the ring's sensitivity to IB
6% low (0.5019 against 0.5333 %/mV, tt), which gave 2.64 ps of bias jitter instead of 2.81. The
steps run at 100 points a cycle (model bench, tt).

**Noise decks spent their iterations on a hopeless Newton solve.** The held circuit never converges
directly, so 1000 iterations before gmin stepping were wasted. With `itl1=100` three analyses take
1.35 s instead of 3.5 s and give the same spectra (model bench, tt).

**Kicks two cycles apart lost a CK rise at the end of the run.** The kicked run held 50 rises
against the free run's 49, which misaligned the comparison. Only the rises common to both runs are
compared (model bench, tt).

**A Verilog-A function argument shadowed a module variable.** With an analog function whose
argument had a module variable's name, OpenVAF's ring sat at a DC point (CK at 0.89 V). The helpers
are macros instead (model ring deck, tt).

**A wide d_cosim output came back scrambled.** A 49-bit output vector returned wrong bits, so the
status word read ERROR and locked at reset. Each vector stays at 32 bits or fewer, and the fine code
goes out in binary (model cold start, tt).

**The relock was timed from a frozen status word.** While the reference stops, the logic's status
does not update, so the lock flag stayed high through the stop. The relock is counted from the
flag's rise after it has fallen (model cold start, tt).

**The latch powered up set at ss_hot.** The latch delay run gave no set delay, because the latch
started set. The run clears it first (model bench, ss_hot).

**A 50 ps step at N = 8 moved the lock time by 2 µs.** The bridges place edges at the end of a time
step, and at ff_cold the N = 8 cold start ended in ERROR. Both ratios run at a 25 ps step (model
bench, ff_cold).

**The model's DTC was timed from the start of the reference's ramp.** That put it 50 ps early, so
the trims ended at codes 126 and 127 at ff_cold, the trim hit its rail and the sequencer went to
ERROR after 18.2 to 19.6 µs. Half the ramp is added, and both ratios lock at ff_cold (model bench,
ff_cold).

**The model's latch closed the window 150 ps after F's fall.** The XSPICE select latch of the model
bench reset once F had been low for a fixed 150 ps, while crisp_sel waits for CK's rise or for
ADMIT to rise again at the ring's time-out, which comes 1195 ps after F's fall at N = 16 (tt, F's
fall to ADMIT's rise with the window held open and no reference). With the model's natural CK rise
206 ps after F's fall, its window closed before the ring's own edge, so no reference later than
that could be admitted, and at ff_cold the N = 8 trim ran to code 0 and the sequencer ended in
ERROR. The latch now closes on the model ring's own ADMIT, and the model bench fits the ring's
time-out to the transistor ring's in the same window pass: 1195.4 against 1194.7 ps at tt. In that
run both ratios lock at ff_cold (20.83 µs), and the trims end at codes 38 and 110 at tt, against 29
and 103 before and the transistor paths' 34 and 78 (model bench, five corners).

**ADMIT's lead fitted at N = 16 moved the N = 8 trims away.** A fit of the model's admit_lead to the
transistor ring's earliest capture (CK's rise in a window that opens under a reference already
high, against the natural rise: 57.6 ps at tt, 31.1 ps at ss_hot, 98.6 ps at ff_cold, 154.0 ps at
ff_cold_rchigh) took turns with the EDGE and REF-to-CK fit, because each moves the other, and did
not settle: the model's lead ended at 72.4 ps against 57.6 at tt and 53.4 against 31.1 at ss_hot.
The N = 8 trims moved further from the transistor paths' (tt 67 against 34, ff_cold 89), and at
ss_hot_rclow CK's rise under a held reference comes 32.8 ps after the natural rise, which the
model's ADMIT stage cannot give, so the bench stopped there. The fit was not kept: ADMIT's lead
differs between the bands (the glitch bench gives 4.26% of T at N = 8 and 4.95% at N = 16 at tt),
so the model needs it per band, fitted together with the REF stage (model bench, five corners).

**A local name overwrote the jitter library's list of held nodes.** A first version of the window
pass with the reference held high kept its waveform in a variable named `held` inside
jitter::prepare, where `held` is the namespace's list of nodes that the noise decks hold, so the
free run's wrdata line was written with waveform data for vector names and free.txt never appeared
(model bench, tt). That pass was dropped with the ADMIT fit; the passes of the prepare session now
go through one procedure, jitter::window_pass, that takes its vectors as an argument.

**The band search returned one band with another's ends.** When the model bench's search ran out of
attempts it returned the band it had just moved to, with the ends measured in the band before, so
at ss_hot_rclow, where 800 MHz lies 1.2% above band 23's bottom and the bands leave gaps, it chose
band 24 at fine code 1023 (865.8 MHz) and gave no jitter estimate. A target that falls between two
bands' ends now takes the nearer end: band 23 at code 1023, where the estimate's free run gives
802.4 MHz (model bench, ss_hot_rclow).

**A fine code interpolated between the band's ends missed by 1.3%.** At ss_hot the fine curve of
band 27 bows, and the code interpolated between its ends gave 810.3 MHz for 800, outside the
jitter row's 1%. One pass at that code now corrects it against the end across the target, which
gave code 470, where the estimate's free run gives 804.1 MHz (model bench, ss_hot).

**The step comparison at tt moved with the preset code.** After the switch change the transistor
step at tt undershot to -69.8 ps, past the limit-cycle band of 64 ps, and settled in 5.5 cycles
against the model's 1.7, a 68.6% error (loop bench, tt, preset band 28, fine code 292, moved by its
placing run from 297). The codes of that step cross the binary carry at 287 to 288, where the
transistor ring steps back by about 17 LSB (section 2): codes 285 and 284 below the preset run
hardly slower than 292, so the step down brings almost no frequency, while the model's ring follows
the straight law between the band's ends. A scratch run that switched 292 to 302 and then to 285 ran
at 1202.63 ps against 1202.64 ps for 285 held (25 ps step), so the ring keeps no memory of the
switching; the first reading of these runs as a memory was wrong. Correcting the model's preset by
the phase that the transistor ring still gained over its band cycles gave 74.0% and was not kept
(loop bench, tt).

**The model's law with the cells switched on missed in the other direction.** The Verilog-A ring was
given a line_step, the LSBs that each switched-on cell adds, with its law scaled so that codes 0 and
1023 keep their frequencies, and the loop bench fitted it from two runs of the whole analog top at
the preset segment's carry (31 and 32): 4.10 LSB at tt, 3.36 at ss_hot and 3.53 at ff_cold. Placed
on the mean code of the transistor step's last six cycles, the model answered within 1.7% at ss_hot
but 60.2% at tt and 37.8% at ff_cold; placed on a fit of the whole transistor step (phase change
against the codes, each code acting from half a cycle late), 1.9%, 66.4% and 28.6%. Both times the
settling run lost its lock at tt and ff_cold (worst detector error -21.1 and 47.4 ps against 20
ps), because the model's injected loop now sat at carries that step back. Neither was kept (loop
bench, three corners).

**Replica loads on VN met the step at tt but lost the settling run's lock at ff_cold.** With the
replica switch per cell of section 2 and the model unchanged, the preset moved to 251 at tt and the
step compared within 19.7% (2.46 against 1.98 cycles), but at ff_cold the settling run's worst
detector error was 22.2 ps against 20, so the lock row failed there. With the replicas and the
fitted line_step (2.16 LSB at tt) the step compared within 40.8%. Not kept; after these three
attempts model_match at tt stays open at 68.6% (loop bench).
