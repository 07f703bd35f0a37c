# crisp-inject datasheet

## 1. Description

crisp-inject multiplies a 50 MHz reference by an integer N from 8 to 16 to clock the half-rate
serializer of a 1.6 Gb/s transmitter on SKY130 at 1.8 V. A three-stage ring DCO runs at N times the
reference, and every Nth rising edge of the ring is replaced by the reference edge, so the ring's
jitter is reset once a reference period. A TSPC bang-bang detector compares the ring's own Nth edge
with the reference, both through equal delay-trim cells, and a digital loop filter moves the fine
code until the two coincide. With injection off the same loop runs as a bang-bang PLL with a
proportional path, which is how it acquires.

This issue of the datasheet covers the transistor-level build with the two-sided injection window,
the fast fine DAC and the 185-transistor divider, simulated on the blocks' schematics at five
corners, and the logic in RTL. The logic's flow and the layout are not built yet. Rows of the
specification that are not met yet are listed in `signoff/pending` with their reasons.

## 2. Operating conditions

The figures are given at the five corners below. The first three bound the ring's speed, and the
last two set the passives against the transistors, because the bias current goes as 1/R² and the
ring's load with the MIM capacitors.

| corner         | process | supply | temperature | resistors, capacitors |
|----------------|---------|--------|-------------|-----------------------|
| tt             | tt      | 1.80 V | 27 °C       | nominal               |
| ss_hot         | ss      | 1.71 V | 125 °C      | high                  |
| ff_cold        | ff      | 1.89 V | -40 °C      | low                   |
| ss_hot_rclow   | ss      | 1.71 V | 125 °C      | low                   |
| ff_cold_rchigh | ff      | 1.89 V | -40 °C      | high                  |

The reference is a 50 MHz square wave with 100 ps edges from a 50 Ω source. The serializer's clock
input is 50 fF.

## 3. Blocks

Each block is one hand-written SPICE subcircuit in `cells/`, and `cells/top/crisp_mdll.spice`
connects them. The blocks and their ports are listed below; buses are single pins, least
significant bit first.

| block      | ports (in -> out)                                      | function                                              |
|------------|--------------------------------------------------------|-------------------------------------------------------|
| crisp_dco  | REF SEL SELB B[4:0] T[15:1] L[5:0] IB CKDIV -> CK F EDGE ADMIT | mux stage, two starved stages, MIM band bank, fine DAC |
| crisp_div  | CK N[4:0] INJ_EN RESTART -> MARK CKDIV                 | TSPC divide-by-N, marks the edge to be replaced        |
| crisp_sel  | MARK CK F ADMIT -> SEL SELB                            | NAND SR latch that opens the mux for the marked edge   |
| crisp_dtc  | REF D[6:0] -> REFD                                     | two inverters with 127 switched gate loads             |
| crisp_bbpd | REFD EDGE -> BB                                        | TSPC flip-flop, BB = 1 when the ring is early          |
| crisp_bias | EN -> IB                                               | beta-multiplier current with start-up and filter       |
| crisp_buf  | CK -> CLKOUT                                           | two tapered inverters into 50 fF                       |

The fine code reaches the DCO as fifteen thermometer lines for its four MSBs (T1..T15, each a
64-LSB current cell) and six binary lines (L0..L5); the decoder is in the loop filter. Each cell is
a cascoded PMOS source that steers its current into the VN diode or into a dump held near VN, and
the diodes carry enough current that a code step settles within a ring cycle or two, with no hold
capacitor on the starve lines.

The mux is CK = NOT(F·SELB + REFB·SEL) with REFB = NAND(REF, SEL). The ring's pull-up (SEL, F) and
the injection pull-up (ADMIT, REFB) are separate 2-stacks of one size, and SELB sits only in the
pull-down. In the marked cycle the latch opens after CK's fall while F is still high. ADMIT, two
starved stages from CK with a share of the band bank, holds CK low until shortly before the ring's
natural rise, so a reference that comes early or late moves CK's rise with it. A slow copy of
ADMIT's first stage raises ADMIT again as the time-out, and the latch closes when F falls with CK
high or ADMIT high, so F's own rise ends the high phase.

The EDGE tap of the DCO is set by the ring's F falling while CKDIV is high and holds until CKDIV
falls, so the detector sees only the marked cycle and tells early from late over half a reference
period. EDGE reaches the detector through a second crisp_dtc held at code 64, the reset code of the
reference path's DTC, so both detector inputs carry the same delay at every corner, and the DTC's
code is trimmed so that the detector balances where the injected edge meets the ring's own.

## 4. Loop filter

`rtl/crisp_dlf.sv` runs on the reference's falling edge. BB changes 0.15 to 0.9 ns after the
reference rises, so it is taken at the fall, and the fine code and the DAC lines change on that same
fall: a decision moves the ring half a reference period after it is made. A capture flip-flop on the
same edge (`decision`) holds BB for the other blocks of the logic, and INJ_EN also changes on the
fall, away from the divider's terminal count. The integral path holds ten integer and three
fractional bits, and its proportional path is dropped in injection mode. BB = 1 moves the code down.
The gains and their units are listed below; each gear step halves both.

| input  | width | unit         | function                                  |
|--------|-------|--------------|-------------------------------------------|
| kp     | 5     | fine LSB     | proportional step, PLL mode only          |
| ki     | 6     | 1/8 fine LSB | integral step                             |
| gear   | 2     | halvings     | divides kp and ki by 2^gear               |
| inject | 1     | -            | 1: injection mode, integral path only     |
| load   | 1     | -            | loads preset into the integral path       |

The code clamps at 0 and 1023, and rail_low and rail_high flag an integral path at a rail.

## 5. Logic

The logic is synthesisable SystemVerilog in `rtl/`, with crisp_digital as its top. It runs in three
clock domains: the reference (sequencer, loop filter, trim, lock detector), CKDIV (reference-loss
detector, ring-cycle counts) and pclk (registers, reference monitor). Reset is asserted at once and
released through a synchroniser in each domain, single bits cross through two flip-flops, and codes
and counts through a request and acknowledge handshake. The ports are listed below.

| port | direction | domain | function |
|---|---|---|---|
| clk_ref | in | reference | sequencer, loop filter, trim, lock detector |
| ckdiv | in | CKDIV | reference-loss detector, ring-cycle counts |
| pclk | in | host | registers, reference monitor (200 MHz or more) |
| rst_n | in | async | asserted at once, released through a synchroniser per domain |
| bb | in | reference | detector decision, captured on the reference's fall |
| psel penable pwrite paddr[4:0] pwdata[31:0] | in | pclk | APB-style bus |
| prdata[31:0] pready pslverr | out | pclk | read data, always ready, refused write |
| band[4:0] | out | reference | B[4:0] |
| therm[15:1] lsb[5:0] | out | reference fall | T[15:1], L[5:0] |
| code[6:0] | out | reference fall | D[6:0], reset 64 |
| inj_en | out | reference fall | INJ_EN, forced low while the reference is lost |
| restart | out | reference fall | RESTART |
| ratio[4:0] | out | reference | N[4:0] |

The registers are listed below with their reset values.

| address | name | fields (reset) | access |
|---|---|---|---|
| 0x00 | RATIO | [4:0] N (16) | RW. A value outside 8..16 is refused with PSLVERR, the old value is kept and the ratio error is set. An accepted write clears band_valid, stops injection and restarts at BAND. |
| 0x04 | LOOP | [4:0] KP (16 LSB), [10:5] KI_PLL (16, in 1/8 LSB), [16:11] KI_INJECT (2, in 1/8 LSB), [18:17] final gear (2), [26:19] FREQ_GAIN (45 LSB per count at 128 cycles) | RW |
| 0x08 | MANUAL | [4:0] band (16), [14:5] fine (512), [21:15] trim (64), [22] inject (0), [31] enable (0) | RW. Enable holds the sequencer in BIAS with these codes, and clearing it restarts. |
| 0x0C | PCLK_KHZ | [17:0] pclk frequency in kHz (200000) | RW |
| 0x10 | STATUS | [2:0] state, [3] locked, [4] band_valid, [5] range error, [6] calibration error, [7] ratio error (write 1 to clear), [8] reference lost | RO |
| 0x14 | CODES | [4:0] band, [14:5] fine, [21:15] trim | RO |

The sequencer runs the states below. The times are those of the logic bench's cold start at N = 16
(RTL in Icarus, closed around a behavioural ring with the tt band ends of the DCO bench).

| code | state | action | time |
|---|---|---|---|
| 0 | BIAS | waits 50 reference cycles | 1.02 µs |
| 1 | BAND | reference monitor (N·f_ref from 128 reference cycles in pclk, limits 398 and 802 MHz) and a 5-step band search (32, 32, 32, 128 and 128 cycles) | 7.96 µs |
| 2 | FREQ | fine code from 32- and 128-cycle counts, then RESTART | 3.60 µs |
| 3 | ACQUIRE | PLL mode, gears after 24 cycles with no run of 8, lock on a balanced 32-cycle window with an exact count | 1.78 µs |
| 4 | TRIM | one probe every 12 cycles, step 16 halved on each sign change | 2.82 µs |
| 5 | INJECT | integral path alone, lock detector | 0.90 µs to lock |
| 6 | HOLD | reference lost: codes frozen, injection off, acknowledge | 0.2 µs after the return |
| 7 | ERROR | range or calibration error: flag set, codes held, injection off | - |

In the logic bench the cold start took 18.31, 17.74 and 18.08 µs at N = 8, 12 and 16, and the loop
relocked within 3.65 µs after a 2 µs stop in INJECT. A stop before the first lock relocks in 5.5 to
10.6 µs from FREQ, ACQUIRE or TRIM, and a stop in BIAS or BAND repeats the band search (16 to
18.5 µs). The range error was raised with the codes held at N·f_ref = 380, 396, 804, 840 and
1600 MHz within 2.0 to 4.0 µs, and the loop locked at 400 and 800 MHz with pclk and the reference
at opposite ±100 ppm. The FREQ preset lands within 0.36 to 0.87% of N·f_ref, against the plan's
0.5%, because a CKDIV count over 128 cycles carries a one-count error of 0.78%. No output is unknown
after reset in the Icarus reset test.

## 6. Results

Unless a section names another run, the figures below come from the sign-off run of this build
(`signoff run` in CI), which simulates the blocks' hand-written schematics, with estimated wire
loads and no layout, at each corner.

### 6.1 Ring DCO

The dco bench runs crisp_dco with crisp_bias on transistors. Each job runs its transients in one
ngspice session, switching the codes between runs, and the band ends are measured in chains of
adjacent bands switched on the band lines, one counted cycle a code after a warm-up of at least four
cycles and 5.5 ns, with one or two cycles skipped after each band switch. Its frequencies are good
to about 0.05% (0.09% at ff_cold). A code step is 64 or 512 LSB about code 512 in the band holding
800 MHz, up and down at two ring phases, and its settling time is the slowest case, read where the
cycle-by-cycle frequency enters 10% of the step for good. The window phases are taken at fine code
512 in the bands holding 400 and 800 MHz. The results are listed below.

| figure                                     | tt | ss_hot | ff_cold | ss_hot_rclow | ff_cold_rchigh |
|--------------------------------------------|----|--------|---------|--------------|----------------|
| lowest band at fine code 0 (MHz)           | 233.1 | 229.0 | 268.3 | 373.7 | 148.9 |
| highest band at fine code 1023 (MHz)       | 1135 | 1119 | 1181 | 1240 | 812 |
| least overlap of adjacent bands (%)        | 51.7 | 43.7 | 56.1 | -147.5 | 32.7 |
| largest band step over the fine span       | 0.54 | 0.59 | 0.49 | 2.50 | 0.73 |
| band holding 800 MHz (-1: none)            | 28 | 27 | 27 | -1 | 31 |
| fine LSB at 800 MHz (kHz)                  | 145.7 | 122.9 | 140.4 | 19.1 | 128.5 |
| ring power at 800 MHz (mW)                 | 3.17 | 3.24 | 3.38 | 3.92 | 2.51 |
| fine code step settling to 10% (ns)        | 1.50 | 2.34 | 1.44 | 29.95 | 29.95 |
| steps not settled by the end of their run  | 0 | 0 | 0 | 3 | 2 |
| smallest step across a carry (LSB)         | 1.01 | 0.97 | 0.99 | -8.67 | 1.00 |
| CK natural low phase, N = 8 (%)            | 51.7 | 51.1 | 53.2 | 51.5 | 53.0 |
| CK natural low phase, N = 16 (%)           | 50.2 | 51.5 | 51.2 | 53.0 | 49.9 |
| ADMIT's fall ahead of F's, N = 8 (% of T)  | -3.15 | -4.94 | -2.14 | -8.95 | 7.35 |
| ADMIT's fall ahead of F's, N = 16 (% of T) | -1.97 | -3.49 | -0.01 | -7.00 | 5.96 |

ADMIT reaches CK faster than F does, so its own fall against F's understates the admission. The
glitch bench's held-reference cases give the admission at CK itself (section 6.3).

### 6.2 Divider

The divider has 185 transistors: a thermometer prescaler that divides by 2, 3 or 4, a Johnson pair
that counts four slow cycles, and the two output latches. The div bench runs it with crisp_dco and
crisp_bias on transistors at the top fine code of every band, one divider at N = 8 and one at N = 16
on the same ring. The 32 bands run in two chains of 16, even and odd, in which a counter in the
testbench steps the band code every two N = 16 periods. The first period lets the band settle and
the second is counted, together with the N = 8 periods that start after it has settled. Its cost
figure is the CPU time per simulated ns of the DCO with one divider at band 27 (fine code 512); with
the first cut of the divider (407 transistors) the same run took 0.596 s a simulated ns at tt. The
results are listed below.

| figure                           | tt | ss_hot_rclow |
|----------------------------------|----|--------------|
| bands miscounted at N = 8 and 16 | 0 | 0 |
| top band counted (MHz)           | 1124 | 1228 |
| transistors                      | 185 | 185 |
| CPU time per simulated ns (s)    | 1.54 | 1.46 |

### 6.3 Injection window

The glitch and capture benches run crisp_dco, crisp_sel, crisp_div and crisp_bias on transistors at
N = 8 and 16. The glitch bench makes steady injection, injection enabled and disabled at eight phases
with the ring detuned 0.5%, and the reference held high or low from (k + 0.5)/8 of its period. The
capture bench steps the reference across the window, 25 ps a step on the early side and 2% of T a
step on the late side, in one deck a ratio. The capture range is the widest run of reference steps
about the locked point over which every pair of steps at least 0.04 T apart moves CK's rise with a
slope of 1 ± 0.1, in parts of the ring period T. A late end read at the last step of the sweep is a
lower bound. The results are listed below.

| figure                                                  | tt | ss_hot | ff_cold | ss_hot_rclow | ff_cold_rchigh |
|---------------------------------------------------------|----|--------|---------|--------------|----------------|
| shortest CK pulse (% of period)                         | 44.8 | 47.5 | 43.2 | stopped | 38.2 |
| periods without exactly N CK rises                      | 0 | 0 | 0 | stopped | 0 |
| admission with the reference held high, N = 8 (% of T)  | -4.22 | -1.61 | -6.95 | stopped | -14.76 |
| admission with the reference held high, N = 16 (% of T) | -4.95 | -2.28 | -7.36 | stopped | -11.66 |
| time-out with the reference held low, N = 8 (% of T)    | 82.5 | 95.5 | 80.3 | stopped | 80.8 |
| time-out with the reference held low, N = 16 (% of T)   | 118.7 | 137.2 | 107.7 | stopped | 117.8 |
| latch set margin (ps)                                   | 118 | 36 | 177 | stopped | 185 |
| latch reset margin (ps)                                 | 165 | 23 | 242 | stopped | 280 |

The capture bench runs at the three loop corners, where the capture range bears on lock.

| figure                                        | tt | ss_hot | ff_cold |
|-----------------------------------------------|----|--------|---------|
| shortest CK pulse in the sweeps (% of period) | 44.9 | 47.8 | 42.9 |
| periods without exactly N CK rises            | 0 | 0 | 0 |
| capture early end, N = 8 (% of T)             | -4.33 | -0.28 | -6.26 |
| capture late end, N = 8 (% of T)              | 34.9 | 33.0 | 32.4 |
| capture early end, N = 16 (% of T)            | -4.93 | 0.76 | -6.40 |
| capture late end, N = 16 (% of T)             | 39.3 | 32.1 | 40.9 |
| least slope, N = 8                            | 0.94 | 0.95 | 0.93 |
| largest slope, N = 8                          | 1.03 | 1.02 | 1.03 |
| least slope, N = 16                           | 0.91 | 0.95 | 0.91 |
| largest slope, N = 16                         | 1.04 | 1.02 | 1.07 |

### 6.4 Loop

The loop bench makes the paths measurement at N = 16, whose session search gives the band and a
first fine code on the DCO with its loads and whose detector balance gives the DTC code. Short runs
of the whole analog top then bracket 800 MHz with the loop's own loads, moving to the next band
where the paths band's fine range misses the target, and the fine code is interpolated between them.
The two runs follow one after the other, so that the bench keeps to its one core. The settling run
has the ring and divider behavioural, fitted from the band's ends run on the whole top, a transistor
divider run and the admission lead measured at CK with the reference held high, and every other
block on transistors. It starts from the model's own searched code with a 200 ps phase error and
settles in PLL mode. One injection at the DTC's reset code gives the untrimmed offset, a first run
that stops there measures it, and on the next reference fall the DTC moves by that offset over its
LSB, as the logic's trim would. Injection then turns on with the INJECT state's gears (gear 0 for 11
cycles, gear 2 for 3, then gear 3), and 32 cycles are held. The transistor run has every block on
transistors and starts with injection from the fine code interpolated between two transistor runs
that bracket 800 MHz and the DTC code of the paths measurement. It acquires with the same gears for
16 cycles, because an injected ring holds at a code up to 10 LSB from its free-running one, then
measures eight injected cycles, turns injection off, steps the reference by 100 ps and runs PLL mode
until the phase error stays inside its limit-cycle band. The results are listed below.

| figure                                              | tt | ss_hot | ff_cold |
|-----------------------------------------------------|----|--------|---------|
| lock, both runs (1 = yes)                           | 1 | — | 1 |
| band                                                | 28 | — | 27 |
| fine code from the bracket runs                     | 467 | — | 723 |
| DTC code from the paths measurement                 | 78 | 86 | 63 |
| untrimmed offset at N = 16, paths measurement (ps)  | 38.1 | 83.1 | -1.2 |
| settling run: untrimmed offset, model ring (ps)     | 122.7 | — | 92.1 |
| settling run: worst detector error, 32 cycles (ps)  | -16.7 | — | -6.9 |
| transistor run: code acquired from the preset (LSB) | 0 | — | -9 |
| transistor run: phase drift (ps a cycle)            | -0.31 | — | -1.19 |
| transistor run: injected edge offset (ps)           | 5.8 | — | -22.0 |
| reference spur at CLKOUT (dBc)                      | -38.2 | — | -34.3 |
| supply power (mW)                                   | 4.10 | — | 4.34 |
| cycles to settle after the 100 ps step              | 3 | — | 9 |
| model against transistors on the step (%)           | 71.9 | — | 62.4 |
| transistor run, CPU s per simulated ns              | 1.02 | — | 1.28 |

The loop bench stopped at ss_hot in this run, in its bracket runs: with the loop's loads the ring
ran above 800 MHz over the whole fine range of the band that the paths search chose, and the search
did not move to the next band (`doc/failures.md`, section 11). The bench now moves the band and
brackets 800 MHz in band 27 at code 511 there, and its transistor run at ss_hot then held lock
with an injected offset of 4.4 ps, a spur of -31.4 dBc and 4.11 mW (loop bench, ss_hot, transistor
run after the fix; the settling run of that bench run is not given here).

The settling run's untrimmed offset is the model ring's, whose mux lacks the delay that F's slow fall
adds to CK's rise, so it reads well above the transistor paths measurement. The trim takes it up
either way. The model's step response differs from the transistor run's by more than the 20% that
model_match allows, because its ring is the settling run's behavioural one, not the model bench's
fitted Verilog-A ring.

### 6.5 Detector paths and trim

The paths bench measures, at N = 8 and 16, the ring's delay from F's fall to CK's natural rise,
the reference's delay to an injected CK rise placed at the natural one, the EDGE path from F's
fall through the tap and the matched DTC to the detector, the DTC's delay at codes 0, 64 and 127,
and the reference's place at which the detector balances. From these it gives the offset that the
loop would hold at each DTC code, the code that cancels it and the range left at the DTC's ends.
Each run is one ngspice session, so every pass of a mismatch sample sees the same draw. The nominal
results (schematic transistors, no mismatch) are listed below.

| figure                               | tt | ss_hot | ff_cold | ss_hot_rclow | ff_cold_rchigh |
|--------------------------------------|----|--------|---------|--------------|----------------|
| least trim margin, N = 8 and 16 (ps) | 93.6 | 157.7 | -48.0 | 80.7 | -44.0 |
| trim margin, N = 8 (ps)              | 93.6 | 193.0 | -48.0 | 80.7 | -44.0 |
| trim margin, N = 16 (ps)             | 130.7 | 157.7 | 127.6 | 122.4 | 127.5 |
| untrimmed offset, N = 8 (ps)         | -80.7 | -49.2 | -176.6 | 159.1 | -173.8 |
| untrimmed offset, N = 16 (ps)        | 38.1 | 81.6 | -1.2 | 116.9 | -2.8 |
| trim code, N = 8                     | 34 | 51 | 0 | 106 | 0 |
| trim code, N = 16                    | 78 | 85 | 63 | 95 | 63 |
| DTC LSB (ps)                         | 2.68 | 3.79 | 2.02 | 3.79 | 2.02 |

The EDGE tap trips early on F's fall, so its delay hardly changes with the band, while CK's rise
from F slows with F's slope in the slow bands. The untrimmed offset therefore moves by 120 to
180 ps between N = 8 and 16, and at ff_cold the offset at N = 8 lies beyond the DTC's reach below
its reset code. The trim_range row is judged on ten mismatch samples at tt, where the margin is
80.0 to 109.3 ps and the untrimmed offset spreads over -92.2 to -50.2 ps at N = 8 and 36.4 to
58.6 ps at N = 16 (sign-off run). With ten samples at ff_cold the margin is -43.2 to 12.5 ps
(paths bench, ff_cold). A tap that started from a copy of the mux's ring branch held the two ratios
within 25 ps and met the row at every corner, but it was not kept (see `doc/failures.md`).

### 6.6 Random jitter

The model bench estimates the random jitter from 100 kHz to 25 MHz at 800 MHz from simulated
sensitivities and device noise, since ngspice has no periodic noise analysis. The ring's impulse
sensitivity comes from twenty 1 fC kicks a node, two cycles apart, in one transient against an
unkicked run, its device noise from .noise at sixteen phases of the cycle with the nodes held, and
the bias lines from .noise with each line free and the ring's measured sensitivity to a current step
on it. Every 16th edge is replaced, so ring and bias errors add only within a reference period, and
the DTC and detector reach the output only through the loop (gain 0.13 a reference cycle). The
estimates by source are listed below (model bench, schematic transistors).

| figure                                    | tt | ss_hot | ff_cold | ss_hot_rclow | ff_cold_rchigh |
|-------------------------------------------|----|--------|---------|--------------|----------------|
| ring, own devices (ps rms)                | 0.89 | 0.82 | 1.27 | 0.59 | 2.32 |
| bias generator on IB (ps rms)             | 2.81 | 2.52 | 3.00 | 0.28 | 2.69 |
| fine DAC and mirror on VN and VP (ps rms) | 6.03 | 5.31 | 6.66 | 0.63 | 7.71 |
| injection path (ps rms)                   | 0.04 | 0.04 | 0.03 | 0.05 | 0.03 |
| DTC, EDGE tap and detector (ps rms)       | 0.03 | 0.03 | 0.03 | 0.03 | 0.03 |
| buffer into 50 fF (ps rms)                | 0.05 | 0.08 | 0.04 | 0.08 | 0.03 |
| total (ps rms)                            | 6.71 | 5.93 | 7.42 | 0.91 | no 800 MHz |

The ring's own share stays within the plan's 2 ps, but the fine DAC's mirror, whose reference is
copied 28 times into the base current, and the bias line set the total. The estimate leaves out
the mirror poles beyond each line, so the bias and DAC shares lean high.

### 6.7 Cold start on the model

The model bench also runs the whole loop as a model at the corner: the ring and its mux in
Verilog-A (`model/crisp_ring.va`, three continuous stages with the ADMIT stage, time-out and EDGE
tap), its band law taken from transistor frequency runs of the DCO at fine code 512 and its stage
delay scaled by one model run; the divider, select latch, DTC and detector as XSPICE parts with
delays from transistor block runs in the same script; and the whole logic through d_cosim and
Verilator (`rtl/crisp_digital_cosim.sv`). From reset, the ratio is written over the register bus
and the lock flag is read from the status register. One microsecond after the first lock the
reference stops for 2 µs, held high at N = 8 and low at N = 16, and the relock is timed from its
return. The results are listed below (model bench).

| figure                                     | tt | ss_hot | ff_cold | ss_hot_rclow | ff_cold_rchigh |
|--------------------------------------------|----|--------|---------|--------------|----------------|
| lock from reset, N = 8 (µs)                | 18.4 | 20.2 | 20.7 | no lock | 20.1 |
| lock from reset, N = 16 (µs)               | 22.1 | 23.6 | 21.7 | no lock | no lock |
| relock after 2 µs, N = 8, high (µs)        | 4.39 | 5.11 | 5.35 | no lock | 4.75 |
| relock after 2 µs, N = 16, low (µs)        | 3.06 | 4.26 | 5.34 | no lock | no lock |
| model ring against transistors, N = 16 (%) | 0.76 | 1.40 | 0.85 | 0.89 | 0.70 |

The model's EDGE tap keeps its default delay of about 48 ps against a transistor tap of 106 to
140 ps, and its reference path to CK is not fitted, so the trims end at codes 87 to 111 of 127 and
the lock times carry that error. The logic bench's RTL cold start (behavioural ring with the tt
bands) takes 18.3 µs at N = 8.

### 6.8 Whole loop on transistors

`make lock` runs the whole loop with every block on transistors at tt, from the searched codes (band
28, fine code 458, 799.71 MHz) and a 200 ps phase error: PLL mode, one injection at the DTC's reset
code, the DTC moved on the next reference fall by the offset that injection showed (from 64 to 77,
against 78 from the paths measurement), then 32 cycles held with injection. It is outside CI
because it takes 26.5 minutes, 20.4 of them in the closed runs (120,136 time steps in the main run,
0.472 s of CPU per simulated ns). The results at tt are listed below.

| figure                                             | value |
|----------------------------------------------------|-------|
| initial phase error (ps)                           | 199.8 |
| lock with injection, last 32 cycles                | yes   |
| worst detector phase error, last 32 cycles (ps)    | -11.1 |
| fine code, last 32 cycles                          | 458-459 |
| untrimmed offset, one injection (ps)               | 36.0  |
| DTC code after the trim                            | 77    |
| offset with injection held, after the trim (ps)    | 6.5   |
| periods without exactly 16 CK rises                | 0     |
| reference spur at CLKOUT (dBc)                     | -38.7 |
| supply power (mW)                                  | 4.08  |

The lock transient of this run (detector phase error and fine code) is drawn in
`doc/plots/lock_tt.png`, and the capture sweep of the capture bench at tt in
`doc/plots/capture_tt.png`. Before the trim was added to the run, the same loop held an offset of
39.6 ps and a spur of -30.1 dBc. That run acquired injection for 28 cycles in gear 0 before its
held cycles; the target now acquires with the settling run's shorter gears and has not been run
again.

### 6.9 Crossings and drift over temperature

Each block's shortest bench was run once at the crossings of the specification's ranges, outside CI
(`make crossings`, `benches/crossings.toml`): ss_cold (ss, 1.71 V, -40 °C) and ff_hot (ff, 1.71 V,
125 °C). The passive corners ss_hot_rclow and ff_cold_rchigh, run here before as crossings, are
sign-off corners now. The figures judged by rows are listed below (schematic transistors, the
build before the window and model benches moved to sessions; the paths bench without mismatch
samples).

| crossing | dco bench | div bench | paths bench | glitch bench |
|---|---|---|---|---|
| ss_cold | 165.4 to 841.5 MHz, overlap 43.8%, settling 1.78 ns | stopped: its 40 ns probe gave no count (a copy with longer runs: 0 miscounted, 836.5 MHz counted) | trim margin 52.1 ps | pulse 43.3%, capture early +1.26% (N = 8) and -2.50% (N = 16), missed |
| ff_hot | 234.0 to 1126.6 MHz, overlap 51.4%, settling 1.58 ns | 0 miscounted, 1109.9 MHz counted | trim margin 24.7 ps | every row met, pulse 40.8% |

At ss_hot_rclow the low resistors raise the bias current to about 38 µA, the fine DAC's sources and
cascodes leave the saturation region and the fine span collapses to 2 to 3%, so no band holds
800 MHz in its fine range and the glitch bench stops in its code search. At ff_cold_rchigh ADMIT
opens so early that the held-reference case cuts CK's low phase below 40%. These misses are open in
`signoff/pending`.

The drift bench calibrates the DCO with its loads at the corner's own temperature for every ratio
from 8 to 16, keeping of the bands that hold N·f_ref the one that puts the fine code nearest
mid-range, and holds band and fine code while the temperature moves to -40, 27 and 125 °C at
N = 8, 16 and the ratio whose code lies furthest from mid-range. The room is the distance from
N·f_ref to the nearer end of the band's fine range, in that temperature's mean fine LSB, and a
negative room means the loop would rail. The bench also trims the DTC once at the corner (paths
measurement at N = 8 and 16) and gives the path offset with that code held at the three
temperatures, the ring running at N·f_ref as the locked loop holds it. The results are listed
below (drift bench, schematic transistors).

| figure                                                | tt | ss_hot | ff_cold | ss_hot_rclow | ff_cold_rchigh |
|-------------------------------------------------------|----|--------|---------|--------------|----------------|
| least room of the held codes over -40 to 125 °C (LSB) | -1714 | -4841 | -1376 | -3098 | -577 |
| ratio whose code lies furthest from mid-range         | 15 | 10 | 16 | 12 | 16 |
| ratios whose target no band holds                     | 0 | 0 | 0 | 3 | 1 |
| held-trim offset, largest magnitude (ps)              | 17.9 | 45.2 | 40.0 | 129.9 | 44.4 |

The bias current's temperature coefficient follows the ring's instead of cancelling it, so the held
codes leave their band at every corner. The temp_track row and the project row trim_drift are open
in `signoff/pending`.

## 7. CI run time and budget

CI (`.ci/run` on a clean clone) runs every bench of `signoff/crisp-inject.toml` at its corners,
then the faults check, and prints the run and CPU minutes of every bench run and their totals. The
budget is 300 core-minutes with all five corners, which ends within 45 minutes on eight cores. Every
bench keeps to one process at a time, because on this machine a deck costs about twice the CPU time
when more processes than cores run. The budget and the CPU minutes of the CI run of this build are
listed below.

| bench | runs in CI | budget (core-minutes) | measured (CPU minutes) | longest run (minutes) |
|---|---|---|---|---|
| dco | 5 corners | 25 | 24.9 | 6.2 |
| glitch | 5 corners | 30 | 83.6 | 27.8 |
| glitch under the planted ADMIT fault | tt | 20 | FAULT_GLITCH | FAULT_GLITCH_WALL |
| capture | 3 corners | 15 | 59.9 | 27.2 |
| div | tt, ss_hot_rclow | 15 | 32.2 | 18.0 |
| paths | 5 corners and 10 samples at tt | 25 | 46.1 | 4.1 |
| drift | 5 corners | 35 | 55.0 | 12.0 |
| model | 5 corners | 40 | 57.6 | 13.6 |
| loop | 3 corners | 75 | 83.8, tt and ff_cold only | 48.0 |
| logic, and under the planted logic fault | no corner | 4 | 2.0 | 1.1 |
| tests (make test) and margin | | 6 | | |
| total | | 300 | TOTAL_MEASURED | |

The glitch bench stopped at ss_hot_rclow and the loop bench at ss_hot, so those two runs printed
no figures and are not counted; a whole loop corner costs 37 to 48 CPU minutes (tt and ff_cold).
The whole CI run took WHOLE_MIN minutes and WHOLE_CPU CPU minutes: SPEC_MIN minutes in the spec
check and FAULTS_MIN in the faults check. The budget is not met. The glitch bench (about 15 CPU
minutes a corner at tt and ss_hot, 27 at ff_cold and ff_cold_rchigh, of which the case decks take
most at 40 time steps a ring cycle over 1400 ns of windows), the capture bench (16 to 27 a corner),
the loop bench (37 to 48 a corner, of which the transistor run takes about 20 at 1.0 to 1.3 s of
CPU a simulated ns for 48 reference cycles) and the model and drift benches (10 to 14 a corner)
are over their lines. The spec check ends with the capture and divider runs, which start last
because their rows are the project's own and follow the locked file's.

## 8. Open items

Every row that is not met yet, and every part not built, is listed with its reason in
`signoff/pending`. The benches that take longer than CI allows run by make from
`benches/long.toml` and `benches/crossings.toml` (`make crossings`). `make lock` took 26.5 minutes
at tt in its last run, made before the loop bench's code search was replaced by the paths
measurement and the bracket runs (section 6.8). The detector bench took 67.5 minutes and 56.6 CPU
minutes in its one run at tt with the present DCO and divider, and gave 4 decisions of the wrong
sign out of 63, with the widest error at 9.63 ns (detector bench, tt).
