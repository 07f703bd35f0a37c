# crisp-inject datasheet

## 1. Description

crisp-inject multiplies a 50 MHz reference by an integer N from 8 to 16 to clock the half-rate
serializer of a 1.6 Gb/s transmitter on SKY130 at 1.8 V. A three-stage ring DCO runs at N times the
reference, and every Nth rising edge of the ring is replaced by the reference edge, so the ring's
jitter is reset once a reference period. A TSPC bang-bang detector compares the ring's own Nth edge
with the reference, both through equal delay-trim cells, and a digital loop filter moves the fine
code until the two coincide. With injection off the same loop runs as a bang-bang PLL with a
proportional path, which is how it acquires.

This datasheet covers the transistor-level build with the two-sided injection window, the fast fine
DAC and the 185-transistor divider, simulated on the blocks' schematics at the five corners of
section 2, and the logic in RTL. The drift bench, which holds the calibrated codes and the DTC trim
over temperature, is part of the sign-off from this build on. The logic's flow and the layout are
not built yet, and the model's ADMIT lead is not yet fitted (section 6.7). Rows of
the specification that are not met yet are listed in `signoff/pending` with their reasons.

## 2. Operating conditions

The figures are given at the five corners below. The first three bound the ring's speed. The last
two set the passives against the transistors, because the bias current goes as 1/R² and the ring's
load with the MIM capacitors.

| corner         | process | supply | temperature | resistors, capacitors |
|----------------|---------|--------|-------------|-----------------------|
| tt             | tt      | 1.80 V | 27 °C       | nominal               |
| ss_hot         | ss      | 1.71 V | 125 °C      | high                  |
| ff_cold        | ff      | 1.89 V | -40 °C      | low                   |
| ss_hot_rclow   | ss      | 1.71 V | 125 °C      | low                   |
| ff_cold_rchigh | ff      | 1.89 V | -40 °C      | high                  |

The reference is a 50 MHz square wave with 100 ps edges from a 50 Ω source. The serializer's clock
input is 50 fF.

The dco, glitch, paths, drift and model benches run at every corner. The loop bench takes 38 to
48 minutes a corner in CI (section 7), so the loop and capture rows are judged at the first three.
The divider's count is judged at tt and at ss_hot_rclow, where the slow devices meet the fastest top
band. The corners of each bench in the sign-off are listed below.

| bench   | corners                                       | circuit                                                               |
|---------|-----------------------------------------------|-----------------------------------------------------------------------|
| dco     | all five                                      | transistors: DCO, bias                                                |
| glitch  | all five                                      | transistors: DCO, latch, divider, bias                                |
| paths   | all five, nominal; ten mismatch samples at tt | transistors: DCO, DTCs, detector, bias                                |
| drift   | all five                                      | transistors: DCO, DTCs, detector, bias                                |
| model   | all five                                      | Verilog-A ring, XSPICE blocks, RTL logic                              |
| loop    | tt, ss_hot, ff_cold                           | transistors, Verilog-A ring and XSPICE divider in two runs, RTL logic |
| capture | tt, ss_hot, ff_cold                           | transistors: DCO, latch, divider, bias                                |
| div     | tt and ss_hot_rclow (count), tt (size)        | transistors: divider, DCO, bias                                       |
| logic   | none                                          | RTL in Icarus, behavioural ring                                       |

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
(RTL in Icarus, closed around a behavioural ring with the tt band ends of the DCO bench). That ring
restarts its count at the reference's rise. The divider restarts from RESTART's fall, on the
reference's fall, about half a reference period from the edge that the detector compares, so
ACQUIRE takes longer on the circuit than listed.

| code | state | action | time |
|---|---|---|---|
| 0 | BIAS | waits 50 reference cycles | 1.02 µs |
| 1 | BAND | reference monitor (N·f_ref from 128 reference cycles in pclk, limits 398 and 802 MHz) and a 5-step band search (32, 32, 32, 128 and 128 cycles) | 7.96 µs |
| 2 | FREQ | fine code from 32- and 128-cycle counts, then RESTART | 3.60 µs |
| 3 | ACQUIRE | PLL mode, gears after 24 cycles with no run of 8, lock on a balanced 32-cycle window with an exact count | 1.78 µs |
| 4 | TRIM | one probe every 13 cycles, its injected cycle and the next on the integral path alone; step 16 halved on each sign change | 2.28 µs |
| 5 | INJECT | integral path alone, lock detector | 0.98 µs to lock |
| 6 | HOLD | reference lost: codes frozen, injection off, acknowledge | 0.2 µs after the return |
| 7 | ERROR | range or calibration error: flag set, codes held, injection off | - |

In the logic bench the cold start took 18.66, 17.85 and 17.62 µs at N = 8, 12 and 16, and the loop
relocked within 3.94 µs after a 2 µs stop in INJECT. These are times of the behavioural ring, which
restarts its count at the reference's rise. The divider restarts from RESTART's fall, on the
reference's fall, about half a reference period from the compared edge, so ACQUIRE, the cold start
and the relock take longer on the circuit than listed. A stop before the first lock relocks in up to
11.4 µs from FREQ, ACQUIRE or TRIM, and a stop in BIAS or BAND repeats the band search (16 to
18.5 µs). The range error was raised with the codes held at N·f_ref = 380, 396, 804, 840 and
1600 MHz within 2.0 to 4.0 µs, and the loop locked at 400 and 800 MHz with pclk and the reference
at opposite ±100 ppm. The FREQ preset lands within 0.36 to 0.87% of N·f_ref, against the plan's
0.5%, because a CKDIV count over 128 cycles carries a one-count error of 0.78%. No output is unknown
after reset in the Icarus reset test.

## 6. Results

Unless a section names another run, the figures below come from the sign-off run of this build
(`signoff run` in `.ci/run` on a clean clone), which simulates the blocks' hand-written schematics,
with estimated wire loads and no layout, at each corner where the bench runs. Where a bench printed
no figure at a corner, the cell says so and the text below the table gives the reason.

### 6.1 Ring DCO

The dco bench runs the ring inside the analog top crisp_mdll on transistors, so the divider, the
select latch, the output buffer into 50 fF, the matched DTC and the detector load it through the
top's wires. Injection is off, the reference is held low, the DTCs sit at their reset code and
RESTART holds the divider's count with CKDIV low, the heavier of the EDGE tap's two loads on F (a
counting divider alternates the period by 1.4 ps every eight cycles at tt). Each job runs its
transients in one ngspice session, switching the codes between runs, and the band ends are measured
in chains of
adjacent bands switched on the band lines, one counted cycle a code after a warm-up of at least four
cycles and 5.5 ns, with one or two cycles skipped after each band switch. A code step is 64 or
512 LSB about code 512 in the band holding 800 MHz, up and down at two ring phases, run at 100 time
steps a cycle, and its settling time is the slowest case, read where the cycle-by-cycle frequency enters 10% of the step for good. A
step that has not settled by the end of its run is given the run's length after the step, which is a
lower bound. Where no band holds 800 MHz, the 800 MHz figures are taken in the nearest band. The
window phases are taken at fine code 512 in the bands holding 400 and 800 MHz. The results are
listed below (dco bench).

| figure                                       | tt    | ss_hot | ff_cold | ss_hot_rclow | ff_cold_rchigh |
|----------------------------------------------|-------|--------|---------|--------------|----------------|
| lowest band at fine code 0 (MHz)             | 228.2 | 223.0  | 261.3   | 360.3        | 144.2          |
| highest band at fine code 1023 (MHz)         | 1166  | 1126   | 1215    | 1232         | 843.2          |
| least overlap of adjacent bands (%)          | 49.0  | 34.0   | 52.6    | -267.8       | 27.7           |
| largest band step over the fine span         | 0.57  | 0.66   | 0.53    | 3.72         | 0.80           |
| band holding 800 MHz                         | 28    | 27     | 27      | 23           | 31             |
| fine LSB at 800 MHz (kHz)                    | 148.3 | 113.7  | 141.1   | 16.9         | 130.0          |
| ring power at 800 MHz (mW)                   | 3.18  | 3.24   | 3.38    | 3.87         | 2.46           |
| fine code step settling to 10% (ns)          | 1.64  | 2.32   | 1.48    | ≥ 29.95      | 1.85           |
| code steps not settled by the end of the run | 0     | 0      | 0       | 5            | 0              |
| smallest step across a carry (LSB)           | 1.01  | 0.97   | 0.99    | -8.67        | 1.00           |
| CK natural low phase, N = 8 (%)              | 51.5  | 51.2   | 52.7    | 51.4         | 52.4           |
| CK natural low phase, N = 16 (%)             | 50.4  | 51.6   | 51.0    | 52.8         | 49.3           |
| ADMIT's fall ahead of F's, N = 8 (% of T)    | 0.93  | -0.50  | 2.09    | -4.39        | 10.10          |
| ADMIT's fall ahead of F's, N = 16 (% of T)   | 0.18  | -0.66  | 1.92    | -3.45        | 5.42           |

ADMIT reaches CK faster than F does, so its own fall against F's understates the admission. The
glitch bench's held-reference cases give the admission at CK itself (section 6.3).

### 6.2 Divider

The divider has 185 transistors: a thermometer prescaler that divides by 2, 3 or 4, a Johnson pair
that counts four slow cycles, and the two output latches. The div bench runs it with crisp_dco and
crisp_bias on transistors at the top fine code of every band, one divider at N = 8 and one at N = 16
on the same ring. The 32 bands run in two chains of 16, even and odd, in which a counter in the
testbench steps the band code at every rise of the N = 16 divider's MARK after the first. A band's
counted periods are those that open between the rise that stepped to it and the next one, so the
first one or two CK cycles after a step, which run between the two bands' frequencies, fall in a
period of the band below. The chains rise through the bands, and the top band is held for the
periods that close after the last step. Its cost
figure is the CPU time per simulated ns of the DCO with one divider at band 27 (fine code 512). The
results are listed below (div bench).

| figure                           | tt     | ss_hot_rclow |
|----------------------------------|--------|--------------|
| bands miscounted at N = 8 and 16 | 0      | 0            |
| top band counted (MHz)           | 1176.4 | 1241.9       |
| transistors                      | 185    | 185          |
| CPU time per simulated ns (s)    | 1.01   | 1.05         |

### 6.3 Injection window

The glitch and capture benches run crisp_dco, crisp_sel, crisp_div and crisp_bias on transistors at
N = 8 and 16. The glitch bench makes steady injection, injection enabled and disabled at eight
phases with the ring detuned 0.5%, and the reference held high or low from (k + 0.5)/8 of its
period. Its results are listed below (glitch bench).

| figure                                          | tt    | ss_hot | ff_cold | ss_hot_rclow | ff_cold_rchigh |
|-------------------------------------------------|-------|--------|---------|--------------|----------------|
| shortest CK pulse (% of period)                 | 42.7  | 44.8   | 41.0    | stopped      | 35.5           |
| shortest pulse, steady injection (%)            | 43.8  | 45.2   | 41.8    | stopped      | 41.0           |
| shortest pulse, enable and disable (%)          | 43.6  | 44.9   | 41.7    | stopped      | 40.4           |
| shortest pulse, reference held (%)              | 42.7  | 44.8   | 41.0    | stopped      | 35.5           |
| periods without exactly N CK rises              | 0     | 0      | 0       | stopped      | 0              |
| admission, reference held high, N = 8 (% of T)  | -8.19 | -5.71  | -10.06  | stopped      | -17.75         |
| admission, reference held high, N = 16 (% of T) | -7.23 | -5.05  | -9.08   | stopped      | -11.80         |
| time-out, reference held low, N = 8 (% of T)    | 74.9  | 87.0   | 73.2    | stopped      | 76.3           |
| time-out, reference held low, N = 16 (% of T)   | 113.8 | 130.4  | 104.3   | stopped      | 120.1          |
| latch set margin (ps)                           | 121   | 45     | 180     | stopped      | 174            |
| latch reset margin (ps)                         | 165   | -4     | 237     | stopped      | 277            |

At ss_hot_rclow the bench stopped in its code search, because with the fine span collapsed the band
that it chose does not reach 800 MHz (code 1705 of 1023). At ff_cold_rchigh ADMIT opens so early
that a reference held high sets CK's rise 17.8% of T ahead of the natural edge at N = 8, and the shortest pulse falls below the glitch row's 40%. That rise
comes 98 ps ahead of F's fall. The bench pairs each held-high rise with its own cycle's F fall, the
first after CK's preceding fall, so such a rise reads negative rather than a period late, as it once
did (85.24%, `doc/failures.md`, section 2). At ss_hot SELB rises 4 ps after F's rise in the injected
cycle (latch reset margin -4 ps, 23 ps with 30 µm PMOS stage switches), so F's path to CK opens a
little late there, and the pulse and edge-count rows still hold (44.8%, 0).

The capture bench steps the reference across the window in one deck a ratio. Early steps are 25 ps
apart to 200 ps, then 250 and 300 ps at N = 8. Late steps are 2% of T apart to 12% and 4% apart from
16% to 36%. The capture range is the widest run of reference steps
about the locked point over which every pair of steps at least 0.04 T apart moves CK's rise with a
slope of 1 ± 0.1, in parts of the ring period T. A late end read at the last step of the sweep is a
lower bound. The results are listed below (capture bench).

| figure                                           | tt    | ss_hot | ff_cold |
|--------------------------------------------------|-------|--------|---------|
| shortest CK pulse in the sweeps (% of period)    | 42.6  | 44.5   | 40.6    |
| periods without exactly N CK rises               | 0     | 0      | 0       |
| capture early end, N = 8 (% of T)                | -7.75 | -5.22  | -10.18  |
| capture late end, N = 8 (% of T)                 | 35.8  | 32.2   | 33.6    |
| capture early end, N = 16 (% of T)               | -5.86 | -2.76  | -6.95   |
| capture late end, N = 16 (% of T)                | 38.6  | 32.1   | 40.4    |
| least slope, N = 8                               | 0.95  | 0.93   | 0.94    |
| largest slope, N = 8                             | 1.02  | 1.01   | 1.03    |
| least slope, N = 16                              | 0.91  | 0.94   | 0.91    |
| largest slope, N = 16                            | 1.03  | 1.02   | 1.08    |
| ring memory after an injected cycle, N = 8 (ps)  | -93.3 | 108.8  | -161.6  |
| ring memory after an injected cycle, N = 16 (ps) | -37.9 | 76.8   | -49.0   |

### 6.4 Loop

The loop bench takes the band and fine code of the transistor DCO with the loop's loads from its
paths measurement at N = 16, which also gives the DTC code, and brackets N·f_ref with short runs of
the whole analog top. It then makes three runs one after the other. In the settling run and the
model's step run the DCO and divider are the model's Verilog-A ring (`model/crisp_ring.va`) and
XSPICE divider, fitted at the corner to the transistor frequency at the preset code, the band's fine
span from the bracket ends, the EDGE tap and REF-to-CK delays of the paths measurement, the admission
lead measured at CK with the reference held high, and the divider's MARK and CKDIV delays. Every
other block is on transistors.

The settling run starts from the model's own searched code with a 200 ps phase error and settles in
PLL mode. One injection at the DTC's reset code gives the untrimmed offset, and on the next reference
fall the DTC moves by that offset over its LSB, as the logic's trim would. The first part and the
rest are one transient in an ngspice session, paused at the DTC switch while its lines are changed.
Injection then turns on with the INJECT state's gears (gear 0 for 11 cycles, gear 2 for 3, then gear
3), and 32 cycles are held.

The transistor run has every block on transistors. It starts from the bracketed fine code, moved by
the whole LSBs that its placing run shows, with a 100 ps phase error in PLL mode at gear 1. It runs for the cycles
that the proportional path needs for the step with six to spare, and its last six cycles must lie
inside the limit-cycle band. Injection then turns on with the
INJECT gears for 16 cycles, because an injected ring holds at a code up to 10 LSB from its
free-running one, and eight injected cycles are measured. The model's step run starts from the same
code, phase error and gears, with its ring set to the frequency of the code at which the transistor
step settled. Settling time is interpolated within the cycle, and the peak is taken from the phase
error averaged over four cycles. The loop bench does not run the logic's trim: its transistor run
holds the DTC at the paths measurement's code, and the trim bench (section 6.8) runs the shipped
trim on transistors. The results are listed below (loop
bench, N = 16).

| figure                                                                        | tt    | ss_hot | ff_cold |
|-------------------------------------------------------------------------------|-------|--------|---------|
| lock, both runs (1 = yes)                                                     | 1     | 1      | 1       |
| searched band                                                                 | 28    | 27     | 27      |
| DTC code from the paths measurement                                           | 77    | 84     | 65      |
| untrimmed offset, paths measurement (ps)                                      | 36.1  | 77.5   | 1.3     |
| model's EDGE tap, fitted to the paths bench's (ps)                            | 113.3 | 125.0  | 90.9    |
| model's REF-to-CK delay, fitted (ps)                                          | 137.3 | 167.9  | 110.1   |
| settling run: untrimmed offset, model (ps)                                    | 37.2  | 82.8   | -21.5   |
| settling run: DTC code after the trim                                         | 78    | 86     | 53      |
| settling run: worst detector error, 32 cycles (ps)                            | 10.3  | 8.3    | 16.3    |
| settling run: offset with injection held (ps)                                 | -3.3  | -4.3   | -7.4    |
| transistor run: preset moved by its placing run (LSB)                         | -5    | -17    | -10     |
| transistor run: cycles to settle after the step                               | 5.54  | 6.99   | 3.08    |
| model step run: cycles to settle after the step                               | 1.74  | 5.19   | 2.67    |
| transistor run: step's peak phase error (ps)                                  | 63.5  | 100.3  | 87.8    |
| model step run: step's peak phase error (ps)                                  | 64.4  | 92.9   | 83.4    |
| model against transistors on the step (%)                                     | 68.6  | 25.8   | 13.2    |
| transistor run: code acquired with injection (LSB)                            | 1     | 14     | 0       |
| transistor run: detector error with injection (ps)                            | -6.2  | 9.7    | -9.0    |
| transistor run: phase drift (ps a cycle)                                      | 0.83  | 0.77   | -0.66   |
| transistor run: code movement while measured (LSB)                            | 1     | 0      | 1       |
| transistor run: injected edge offset at the paths measurement's DTC code (ps) | 7.0   | -7.4   | -18.1   |
| reference spur at CLKOUT (dBc)                                                | -40.2 | -36.6  | -35.5   |
| supply power (mW)                                                             | 4.05  | 4.05   | 4.29    |
| transistor run, CPU s per simulated ns                                        | 0.679 | 0.620  | 0.724   |

The spur meets the -35 dBc stretch row at all three corners, with 0.5 dB to spare at ff_cold.

With the EDGE and REF-to-CK delays fitted, the model's untrimmed offset and trim code follow the
transistor paths measurement within 5.3 ps and 2 codes at tt and ss_hot, and within 22.8 ps and 12
codes at ff_cold. The model answers the step within the 20% of model_match at ff_cold (13.2%). At
tt the transistor step undershoots to -69.8 ps, past its limit-cycle band of 64 ps, and settles in
5.55 cycles against the model's 1.74, a 68.6% error, and at ss_hot it settles in 6.99 cycles against
5.19, a 25.8% error, so the row stays open (loop bench). The step at tt crosses the binary carry
from code 287 to 288, where the running transistor ring steps back by about 17 LSB: every DAC cell
switched on loads VN, damps its ripple from the stages and speeds the ring by about 4.4 LSB beside
its own weight (scratch runs, DCO in the analog top, tt, 5 ps step), so the fine DAC is monotonic
on VN's DC point but not in operation, while the model's ring follows a straight law between the
band's ends (`doc/failures.md`, sections 2 and 12).

### 6.5 Detector paths and trim

The paths bench measures, at N = 8 and 16, the ring's delay from F's fall to CK's natural rise, the
reference's delay to an injected CK rise placed at the natural one, the EDGE path from F's fall
through the tap and the matched DTC to the detector, the DTC's delay at codes 0, 64 and 127, and the
reference's place at which the detector balances, found by 12 ps steps from an estimate and
bisection to a 3 ps bracket. From these it gives the offset that the loop would
hold at each DTC code, the code that cancels it and the range left at the DTC's ends. Each run is
one ngspice session, so every pass of a mismatch sample sees the same draw. The nominal results
(schematic transistors, no mismatch) are listed below (paths bench).

| figure                                     | tt                  | ss_hot              | ff_cold             | ss_hot_rclow        | ff_cold_rchigh      |
|--------------------------------------------|---------------------|---------------------|---------------------|---------------------|---------------------|
| F to CK, natural, N = 8 / 16 (ps)          | 389.5 / 211.8       | 387.4 / 212.8       | 390.6 / 219.0       | 367.1 / 198.0       | 351.9 / 209.8       |
| REF to CK, injected, N = 8 / 16 (ps)       | 196.1 / 136.4       | 225.1 / 167.9       | 157.1 / 110.9       | 265.6 / 178.3       | 128.6 / 100.0       |
| F to EDGED, N = 8 / 16 (ps)                | 423.3 / 412.9       | 528.7 / 531.9       | 313.3 / 324.0       | 531.1 / 529.0       | 301.8 / 324.8       |
| DTC delay at codes 0, 64, 127 (ps)         | 128.3, 299.9, 468.6 | 164.4, 406.8, 646.0 | 103.4, 233.1, 359.8 | 164.4, 406.1, 646.7 | 103.2, 233.2, 359.6 |
| DTC LSB (ps)                               | 2.68                | 3.79                | 2.02                | 3.80                | 2.02                |
| untrimmed offset, N = 8 / 16 (ps)          | -76.2 / 40.7        | -52.4 / 78.0        | -149.8 / -2.7       | 10.9 / 100.9        | -145.5 / -5.5       |
| trim code, N = 8 / 16                      | 36 / 79             | 50 / 85             | 0 / 63              | 67 / 90             | 0 / 61              |
| trim margin (ps)                           | 95.8                | 161.1               | -20.5               | 139.7               | -17.7               |
| slope of CK's rise against REF, N = 8 / 16 | 0.99 / 0.99         | 0.99 / 0.99         | 1.00 / 1.01         | 0.71 / 0.85         | 1.04 / 0.99         |

The EDGE tap trips early on F's fall, so its delay hardly changes with the band, while CK's rise
from F slows with F's slope in the slow bands. The untrimmed offset therefore differs by 117 to
147 ps between N = 8 and 16 at tt, ss_hot, ff_cold and ff_cold_rchigh, and at ff_cold and
ff_cold_rchigh the offset at N = 8 lies beyond the DTC's reach below its reset code. At ss_hot_rclow
the reference sets CK's rise only in part (slopes 0.71 and 0.85), so the offsets and the margin
there describe no working window. The trim_range row is judged on ten mismatch samples at tt, where
the margin is 76.1 to 110.9 ps, the untrimmed offset spreads over -94.8 to -57.5 ps at N = 8 and 31.3
to 54.9 ps at N = 16, and the DTC LSB is 2.63 to 2.70 ps (paths bench, tt, ten samples).

### 6.6 Random jitter

The model bench estimates the random jitter from 100 kHz to 25 MHz at 800 MHz from simulated
sensitivities and device noise, since ngspice has no periodic noise analysis. The ring's impulse
sensitivity comes from twenty 1 fC kicks a node, in one transient against an unkicked run, its
device noise from .noise at eight phases of the cycle with the nodes held, and the bias lines from
.noise with each line free and the ring's measured sensitivity to a current step on it. Every 16th
edge is replaced, so ring and bias errors add only within a reference period, and the DTC and
detector reach the output only through the loop (gain 0.13 a reference cycle). The estimates by
source are listed below (model bench).

| source (ps rms)                      | tt    | ss_hot | ff_cold | ss_hot_rclow | ff_cold_rchigh |
|--------------------------------------|-------|--------|---------|--------------|----------------|
| ring, own devices                    | 0.92  | 0.82   | 1.33    | 0.60         | 2.53           |
| bias generator on IB                 | 2.83  | 2.26   | 3.00    | 0.17         | 2.53           |
| fine DAC and mirror on VN and VP     | 6.15  | 4.58   | 6.69    | 0.43         | 7.68           |
| injection path                       | 0.04  | 0.04   | 0.03    | 0.05         | 0.03           |
| DTC, EDGE tap and detector           | 0.03  | 0.03   | 0.03    | 0.03         | 0.03           |
| buffer into 50 fF                    | 0.05  | 0.08   | 0.04    | 0.08         | 0.03           |
| total at 800 MHz                     | 6.83  | 5.17   | 7.45    | 0.76         | 8.47           |
| ring frequency of the estimate (MHz) | 802.9 | 804.1  | 801.9   | 802.4        | 802.5          |

At ss_hot_rclow, where the fine span has collapsed (section 6.1), the bias and DAC shares fall to
0.17 and 0.43 ps, and the bench's search passes put 800 MHz between bands 23 and 24, so the estimate
is taken at band 23's top code, 802.4 MHz, within the row's 1%. Elsewhere the fine DAC's mirror, whose reference is copied 28 times into the base
current, and the bias line set the total. The estimate leaves out the mirror poles beyond each line,
so the bias and DAC shares lean high.

### 6.7 Cold start on the model

The model bench also runs the whole loop as a model at the corner: the ring and its mux in Verilog-A
(`model/crisp_ring.va`, three continuous stages with the ADMIT stage, time-out and EDGE tap), its
band law taken from transistor frequency runs of the DCO at fine code 512, its stage delay scaled
by one model run, and its EDGE tap, REF-to-CK delay and time-out fitted to the transistor window
passes at N = 16 in short runs of the ring alone (the time-out is F's fall to ADMIT's rise in a
window held open with no reference); the divider, DTC and detector as XSPICE parts with delays from
transistor block runs in the same script, and the select latch as an XSPICE latch that closes, as
crisp_sel does, when F is low and CK has risen or the ring's ADMIT has risen again; and the whole
logic through d_cosim and Verilator (`rtl/crisp_digital_cosim.sv`). From reset, the ratio is written over the register bus and the lock
flag is read from the status register. One microsecond after the first lock the reference stops for
2 µs, held high at N = 8 and low at N = 16, and the relock is timed from its return. The results are
listed below (model bench).

| figure                                             | tt       | ss_hot   | ff_cold | ss_hot_rclow                   | ff_cold_rchigh        |
|----------------------------------------------------|----------|----------|---------|--------------------------------|-----------------------|
| lock from reset, N = 8 (µs)                        | 19.03    | 19.99    | 20.35   | none in 40 µs, held in ACQUIRE | 19.63                 |
| lock from reset, N = 16 (µs)                       | 24.43    | 24.07    | 19.75   | none in 40 µs, held in ACQUIRE | none, ERROR at 9.2 µs |
| relock after 2 µs, N = 8, high (µs)                | 4.15     | 3.79     | 4.03    | no first lock                  | 4.99                  |
| relock after 2 µs, N = 16, low (µs)                | 4.26     | 3.90     | 4.50    | no first lock                  | no first lock         |
| model ring against transistors, N = 16 (%)         | 0.64     | 0.73     | 0.61    | 1.14                           | 0.67                  |
| DTC code at the end, N = 8 / 16                    | 38 / 105 | 52 / 106 | 7 / 97  | 64 / 64                        | 4 / 64                |
| transistor EDGE tap delay (ps)                     | 128.7    | 140.2    | 106.8   | 139.1                          | 108.2                 |
| transistor time-out, F's fall to ADMIT's rise (ps) | 1144.6   | 1225.0   | 1141.7  | 1223.8                         | 1309.6                |
| model time-out after its fit (ps)                  | 1143.7   | 1224.3   | 1140.9  | 1223.1                         | 1309.1                |

At tt the cold start also runs at every ratio from 9 to 15, each up to its first lock (model bench,
tt; project row lock_every_ratio):

| N                    | 8     | 9     | 10    | 11    | 12    | 13    | 14    | 15    | 16    |
|----------------------|-------|-------|-------|-------|-------|-------|-------|-------|-------|
| lock from reset (µs) | 19.03 | 20.47 | 20.47 | 17.71 | 24.19 | 19.99 | 19.63 | 18.55 | 24.43 |
| DTC code at the end  | 38    | 47    | 65    | 75    | 82    | 85    | 93    | 102   | 105   |

At ss_hot_rclow both ratios stay in ACQUIRE to the end of the 40 µs run, with the fine span
collapsed. At ff_cold_rchigh 800 MHz lies in band 31 above its middle (fine code 759 in the bench's
search), and the sequencer's band search, which counts each band at mid code, ends at band 31 with
the count low and enters ERROR at N = 16. The model's select latch used to close the window once F had been low for a
fixed 150 ps, before the ring's own edge 206 ps after F's fall; with it the N = 8 trim ran to code 0
at ff_cold and ff_cold_rchigh and the sequencer entered ERROR there. The latch now closes on the
model ring's ADMIT at the transistor ring's time-out, and both ratios lock at ff_cold, and N = 8 at
ff_cold_rchigh, where its trim ends at code 4, near the rail that the paths bench's N = 8 trim
margins of -20.5 and -17.7 ps foretell (section 6.5). The model's trims still differ from the
transistor paths' (at tt 38 and 105 against 36 and 79): its ADMIT lead is not fitted, and its EDGE,
REF-to-CK and time-out fits are made at N = 16 alone. A fit of the ADMIT lead at N = 16 was tried and
not kept (`doc/failures.md`, section 12). The logic bench's RTL cold start (behavioural ring with
the tt bands, no corner) takes 18.7 µs at N = 8 in the same CI run.

### 6.8 Whole loop on transistors

`make lock` runs the whole loop with every block on transistors at tt, from the searched codes and a
200 ps phase error: PLL mode, one injection at the DTC's reset code, the DTC moved on the next
reference fall by the offset that injection showed, then 32 cycles held with injection. It runs from
`benches/long.toml`, outside CI. Its last run was made at tt before the loop bench's code search was
replaced and before the DCO's PMOS stage switches went from 30 to 20 µm, from band 28, fine code 458 (799.71 MHz), and moved the DTC from 64 to 77 against 78 from
the paths measurement. That run took 26.5 minutes, 20.4 of them in the closed runs (120,136 time
steps in the main run, 0.472 s of CPU per simulated ns). Its results are listed below (`make lock`,
tt, schematic transistors).

| figure                                          | value   |
|-------------------------------------------------|---------|
| initial phase error (ps)                        | 199.8   |
| lock with injection, last 32 cycles             | yes     |
| worst detector phase error, last 32 cycles (ps) | -11.1   |
| fine code, last 32 cycles                       | 458-459 |
| untrimmed offset, one injection (ps)            | 36.0    |
| DTC code after the trim                         | 77      |
| offset with injection held, after the trim (ps) | 6.5     |
| periods without exactly 16 CK rises             | 0       |
| reference spur at CLKOUT (dBc)                  | -38.7   |
| supply power (mW)                               | 4.08    |

The lock transient of this run (detector phase error and fine code) is drawn in
`doc/plots/lock_tt.png`, and the capture sweep of the capture bench at tt in
`doc/plots/capture_tt.png`. The target has not been run since the code search was replaced or the
switches changed.

`make trim-tt` and `make trim-ss_hot` run the shipped trim on transistors (trim bench, from
`benches/long.toml`, outside CI): the analog top with the whole logic (`crisp_digital` as RTL
through d_cosim) on its code lines at N = 16, REF at 50 MHz through 50 Ω, CLKOUT into 50 fF. The band
is the one that the sequencer's band search ends on (the highest whose mid code runs below N·f_ref)
and the fine code the band's code for 800 MHz. After reset a bench wrapper
(`benches/lib/crisp_trim_entry.sv`) puts the logic where ACQUIRE leaves it on a lock: TRIM, PLL
mode, the DTC at 64, with the reference placed by short runs where the detector balances. TRIM and
INJECT then run under the logic alone, and the offset is the injected CK edge against the line
through the 8 CK rises before it, over the cycles after the lock flag (project row trim_offset, at
most 30 ps). `make trim_low-tt` and `make trim_low-ss_hot` (trim_low bench) run the same from a
fine code 18 codes below the searched one, where a static band sweep puts 800 MHz at ss_hot (project
row trim_offset_low, at most 30 ps). The results are listed below (trim and trim_low benches,
schematic transistors; the four runs made two to five at a time on the machine).

| figure                                                  | tt, trim                | tt, trim_low | ss_hot, trim        | ss_hot, trim_low   |
|---------------------------------------------------------|-------------------------|--------------|---------------------|--------------------|
| band, searched fine code                                | 27, 859 (800.07 MHz)    | 27, 859      | 26, 825 (800.45 MHz)| 26, 825            |
| fine code at the entry of TRIM                          | 859                     | 841          | 825                 | 807                |
| DTC codes in TRIM                                       | 64, 80, 96, 88, 80, 84, 88, 86, 84, 82, 83, 84 | 64, 80, 96, 112, 127, 119, 111, 103, 95, 87, 79, 83, 81, 82 | 64, 80, 96, 88, 92, 96, 94, 92, 93 | 64, 80, 96, 88, 92, 96, 94, 95 |
| DTC code after the trim (paths measurement's code)      | 84 (77)                 | 82 (77) | 93 (84)            | 95 (84)            |
| TRIM's length, lock flag after the entry (µs)           | 3.06, 3.86              | 3.58, 4.38    | 2.28, 3.08          | 2.02, 3.62         |
| injected edge offset after the trim, locked cycles (ps) | -11.3                   | -9.7   | -27.0               | -35.9              |
| injected period less the mean of the other 15 (ps)      | -10.2                   | -8.4   | -27.7               | -35.3              |
| fine code in INJECT                                     | 856-857                 | 856-857     | 816-817             | 811-812            |
| run, CPU minutes                                        | 38.3                    | 37.1      | 37.7                | 36.6               |

The trim probes every 13 cycles, and each probe's injected cycle and the next run on the integral
path alone, so the probes do not meet the PLL's limit cycle, which repeats every four cycles, at
one phase (`doc/failures.md`, section 8). At ss_hot the trim ends at 93 to 95 codes, 9 to 11
above the paths measurement's 84, and the injected edge comes 27.0 to 35.9 ps early, so
trim_offset_low misses 30 ps (`signoff/pending`, trim-offset). The probe's decision reads the
ring's own edge one reference period after the injected edge: at DTC codes 92 to 96 the 16 CK
periods after the injected edge run 16 to 34 ps longer than the reference period, 9 to 26 ps of
that in the first of them, and the trim balances that lateness with an early injected edge. At tt
the loop from 841 was still pulling in towards 858 over the first five probes, whose decisions read
its phase error of up to 547 ps, so the trim ran up to 127 and back before it ended at 82.

### 6.9 Drift over temperature

The drift bench calibrates at the corner's own temperature as the sequencer should: for each ratio
from 8 to 16 it keeps, of the bands that hold N·f_ref, the one that puts the fine code nearest
mid-range. It then holds the band and fine code of N = 8, N = 16 and the ratio whose code lies
furthest from mid-range, and runs the ring at -40, 27 and 125 °C. The room is the distance from
N·f_ref to the nearer end of the held band's fine range, in that temperature's mean LSB, so a
negative room means that the loop rails before any band step. The temperature track row asks for a
room of 0 or more everywhere. The ring runs in one ngspice session on the DCO with the loop's loads,
and every log is checked for the temperature that ran. The results are listed below (drift bench).

| figure                                              | tt                  | ss_hot              | ff_cold            | ss_hot_rclow         | ff_cold_rchigh    |
|-----------------------------------------------------|---------------------|---------------------|--------------------|----------------------|-------------------|
| ratios that no band holds at calibration            | 0                   | 0                   | 0                  | 3                    | 0                 |
| band, fine code at N = 8                            | 16, 323             | 15, 714             | 13, 441            | 4, 330               | 24, 642           |
| band, fine code at N = 16                           | 28, 363             | 27, 531             | 27, 632            | 23, 1023             | 31, 767           |
| ratio furthest from mid-range                       | 8                   | 8                   | 16                 | 15                   | 16                |
| band, fine code at that ratio                       | as N = 8            | as N = 8            | as N = 16          | 22, 0                | as N = 16         |
| room at N = 8, -40 / 27 / 125 °C (LSB)              | -1263 / 323 / -1229 | -4925 / -2089 / 309 | 442 / -938 / -1343 | -3130 / -1409 / 330  | 381 / -616 / -506 |
| room at N = 16, -40 / 27 / 125 °C (LSB)             | -1137 / 363 / -1164 | -4329 / -1660 / 492 | 391 / -720 / -1143 | -3050 / -1495 / -1   | 256 / -431 / -153 |
| room at the furthest ratio, -40 / 27 / 125 °C (LSB) | as N = 8            | as N = 8            | as N = 16          | -2793 / -1158 / -289 | as N = 16         |
| least room, cover_min_lsb (LSB)                     | -1263               | -4925               | -1343              | -3130                | -616              |

Wherever calibration found a band, the room at the corner's own temperature is positive. Over the
rest of the range the held codes leave the band's fine range at every corner, by up to 4925 LSB at
ss_hot, because the bias current's temperature coefficient does not cancel the ring's, so the
temperature track row is missed at all five corners. At ss_hot_rclow three ratios (N = 10, 15 and
16) find no band at calibration, because the fine span has collapsed and leaves gaps between the
bands.

The same bench trims the DTC once at the corner's temperature, at N = 8 and 16 with the held codes,
and holds that code at -40, 27 and 125 °C while the ring runs at N·f_ref. The offset with the code
held must stay within the offset row's 30 ps. Where the held band no longer reaches N·f_ref, the
ring runs in a band that does, and a case in which no band reaches it is counted. The results are
listed below (drift bench).

| figure                                      | tt                 | ss_hot             | ff_cold              | ss_hot_rclow       | ff_cold_rchigh        |
|---------------------------------------------|--------------------|--------------------|----------------------|--------------------|-----------------------|
| DTC code trimmed at the corner, N = 8 / 16  | 32 / 77            | 53 / 84            | 0 / 61               | 67 / 89            | 0 / 62                |
| offset held, N = 8, -40 / 27 / 125 °C (ps)  | -3.3 / 0.1 / -5.8  | 65.4 / 18.6 / -0.7 | -15.5 / -1.6 / -22.0 | 53.0 / 61.6 / -1.4 | -16.4 / -18.5 / -37.9 |
| offset held, N = 16, -40 / 27 / 125 °C (ps) | 21.3 / 1.3 / -16.6 | 40.0 / 40.0 / 1.8  | 0.9 / -0.6 / -6.7    | 34.3 / 18.5 / -0.9 | 0.0 / -14.9 / -19.9   |
| largest offset held (ps)                    | 21.3               | 65.4               | 22.0                 | 61.6               | 37.9                  |
| cases with no band at N·f_ref               | 0                  | 1                  | 0                    | 0                  | 0                     |

The held offset stays within 30 ps at tt and ff_cold. At ss_hot it reaches 65.4 ps at -40 °C, and
one case found no band at N·f_ref and ran at the nearest code. At ff_cold and ff_cold_rchigh the trim
at N = 8 sits at code 0, so part of the offset there is the trim range miss of section 6.5, already
present at the corner's own temperature. Away from the corner's temperature the bench measures only
the DTC codes either side of the held one. At ss_hot_rclow the offset at N = 8 reaches 61.6 ps at
27 °C, where the reference sets CK's rise only in part (section 6.5). The offset held over
temperature is open in `signoff/pending` as trim_drift.

### 6.10 Crossings

Each block's shortest bench was run once at the two crossings of the specification's ranges that are
not sign-off corners, outside CI (`make crossings`, `benches/crossings.toml`): ss_cold (ss, 1.71 V,
-40 °C) and ff_hot (ff, 1.71 V, 125 °C). These runs were made before the benches were changed for
the five corners, when the glitch bench held the capture sweep too, the dco bench loaded the ring
with capacitors in place of its next stages and the DCO's PMOS stage switches were 30 µm wide. The
figures judged by rows are listed below (one run of each bench at each crossing, schematic
transistors, the paths bench without mismatch samples).

| crossing | dco bench                                            | div bench                                                                                         | paths bench         | glitch bench                                                          |
|----------|------------------------------------------------------|---------------------------------------------------------------------------------------------------|---------------------|-----------------------------------------------------------------------|
| ss_cold  | 165.4 to 841.5 MHz, overlap 43.8%, settling 1.78 ns  | stopped: its 40 ns probe gave no count (a copy with longer runs: 0 miscounted, 836.5 MHz counted) | trim margin 52.1 ps | pulse 43.3%, capture early +1.26% (N = 8) and -2.50% (N = 16), missed |
| ff_hot   | 234.0 to 1126.6 MHz, overlap 51.4%, settling 1.58 ns | 0 miscounted, 1109.9 MHz counted                                                                  | trim margin 24.7 ps | every row met, pulse 40.8%                                            |

## 7. CI run time and budget

The CI run of section 6 (`.ci/run` on a clean clone of this build's code, on an eight-core AMD EPYC
with one thread a core, alone on the machine) took 1633 s (27.2 minutes) in all, 1623 s of it in the
sign-off run, whose faults check reruns the glitch bench at tt under the planted ADMIT fault and the
logic bench under the reference monitor fault. Signoff gives each bench run one core, and every bench
keeps to one process at a time. The CPU minutes below are the `cpu_minutes` that every bench run
printed last, as `.ci/run`'s cost table sums them, beside those of the clean-clone run of the build
before on the same kind of machine, which other simulations shared.

| bench                          | runs in CI                                  | budget (core-min) | CPU, this run (min) | longest run, this run (min) | CPU, build before (min) |
|--------------------------------|---------------------------------------------|-------------------|---------------------|-----------------------------|-------------------------|
| dco                            | 5 corners                                   | 20                | 35.4                | 10.1                        | 87.6                    |
| glitch                         | 5 corners (ss_hot_rclow stopped)            | 60                | 22.6                | 6.9                         | 58.5                    |
| glitch under the planted fault | tt                                          | 12                | 4.5                 | 4.5                         | 9.0                     |
| capture                        | tt, ss_hot, ff_cold                         | 45                | 15.8                | 6.7                         | 39.0                    |
| div                            | tt, ss_hot_rclow                            | 19                | 6.0                 | 3.2                         | 15.5                    |
| paths                          | 5 corners nominal, 10 samples at tt         | 15                | 5.7                 | 0.6                         | 15.2                    |
| drift                          | 5 corners                                   | 20                | 8.7                 | 2.1                         | 22.1                    |
| model                          | 5 corners, and seven more ratios at tt      | 42                | 25.8                | 8.6                         | 45.3                    |
| loop                           | tt, ss_hot, ff_cold                         | 60                | 28.6                | 10.3                        | 63.1                    |
| logic                          | no corner, and once under the planted fault | 2                 | 0.8                 | 0.4                         | 1.6                     |
| tests                          | `make test`                                 | 1                 | not in the table    | -                           | not in the table        |
| margin                         |                                             | 4                 |                     |                             |                         |
| total                          |                                             | 300               | 153.7               |                             | 357.1                   |

The total is within the budget of 300 core-minutes here; the dco bench, which runs the ring inside
the analog top with its code steps at 100 points a cycle, is over its own share and sets, with the
loop bench, the longest run. The build before ran the same benches at 2.3 times the cost while other
simulations shared the machine, and earlier builds cost 2.1 to 3.1 times as much on the Xeon of a
landing, so the budget stays listed as ci-time in `signoff/pending` until a CI run on the landing
machine prints a total within it. A clean-clone run of this build, of the same benches with the
same figures, alone on the same machine, took 2010 s and 184.9 core-minutes (dco 45.1, loop 35.9). `.ci/run` repeats each step's outcome, the
sign-off verdict and the budget's total at the end of its log, where a short tail shows them.

## 8. Open items

Every row that is not met yet, and every part not built, is listed with its reason in
`signoff/pending`. The rows that the CI run of section 6 missed, or could not judge because a bench
printed no figure at a corner, are listed below.

| row                                       | corners                                  | figure in this run                                                                                         |
|-------------------------------------------|------------------------------------------|------------------------------------------------------------------------------------------------------------|
| band_overlap                              | ss_hot_rclow                             | -267.8% against at least 10%                                                                               |
| fine_settle                               | ss_hot, ss_hot_rclow                     | 2.32 ns and ≥ 29.95 ns against at most 2 ns                                                                |
| glitch                                    | ff_cold_rchigh, ss_hot_rclow (no figure) | 35.5% against at least 40%, bench stopped at ss_hot_rclow                                               |
| edge_count                                | ss_hot_rclow (no figure)                 | bench stopped                                                                                              |
| capture_early_16                          | ss_hot                                   | -2.76% of T against at most -4%                                                                           |
| trim_range_corners                        | ff_cold, ff_cold_rchigh                  | -20.5 and -17.7 ps against at least 0                                                                      |
| temp_track                                | all five                                 | -616 to -4925 LSB against at least 0                                                                       |
| trim_drift                                | ss_hot, ss_hot_rclow, ff_cold_rchigh     | 65.4, 61.6 and 37.9 ps against at most 30 ps                                                               |
| lock_time, relock                         | ss_hot_rclow, ff_cold_rchigh (no figure) | no lock within 40 µs at ss_hot_rclow, ERROR at N = 16 at ff_cold_rchigh (800 MHz above band 31's mid code) |
| model_match                               | tt, ss_hot                               | 68.6 and 25.8% against at most 20% (13.2% at ff_cold)                                                      |
| setup_slack, hold_slack, route_violations | no corner                                | the logic's flow is not built                                                                              |

The same file lists the misses of the project's own checks and the parts not built. The checks cover
the admission lead, the ring's memory and mismatch, the fine DAC's steps at binary carries in
operation, the latch margins at ss_hot, the top band before
layout, the sequencer's FREQ preset and band choice, the loop filter's second BB flip-flop, the
tracking bandwidth, the loop bench at N = 8, the margin of capture_early_16 at tt, the model's IB
sensitivity and lock-time sensitivity, the divider bench's top band, the trim benches outside CI, the offset after the shipped trim at ss_hot (trim-offset), the glitch bench's N = 8
operating point at ff_cold_rchigh, the crossings and the CI budget on the landing machine (ci-time). The parts not built are the rest of the model (its ADMIT fit, its fits at
every ratio, RESTART, the cold start at every ratio beyond tt, and the time-out in the loop bench's
settling run), the drawn DCO, the characterisation at the serializer input, and faults for the model
and the layout.

`make lock`, the detector bench and the trim and trim_low benches take longer than CI allows and run from
`benches/long.toml`, and `make crossings` runs section 6.10 from `benches/crossings.toml`. The last run
of `make lock` took 26.5 minutes at tt, and the trim and trim_low benches 36.6 to 38.3 CPU minutes
a corner at tt and ss_hot, two to five runs at a time (section 6.8). The detector bench (row detector_sign) took 67.5 minutes and 56.6
CPU minutes in its one run at tt, made with 30 µm PMOS stage switches in the DCO, and gave 4
decisions of the wrong sign of 63, with a widest error of 9.63 ns (detector bench, tt).
