# crisp-inject datasheet

## 1. Description

crisp-inject multiplies a 50 MHz reference by an integer N from 8 to 16 to clock the half-rate
serializer of a 1.6 Gb/s transmitter on SKY130 at 1.8 V. A three-stage ring DCO runs at N times the
reference, and every Nth rising edge of the ring is replaced by the reference edge, so the ring's
jitter is reset once a reference period. A TSPC bang-bang detector compares the ring's own Nth edge
with the reference, both through equal delay-trim cells, and a digital loop filter moves the fine
code until the two coincide. With injection off the same loop runs as a bang-bang PLL with a
proportional path, which is how it acquires.

This issue of the datasheet covers the first transistor-level build at the typical corner. Rows of
the specification that are not met yet are listed in `signoff/pending` with their reasons.

## 2. Operating conditions

The figures are given at the three corners below.

| corner  | process | supply | temperature | resistors, capacitors |
|---------|---------|--------|-------------|-----------------------|
| tt      | tt      | 1.80 V | 27 °C       | nominal               |
| ss_hot  | ss      | 1.71 V | 125 °C      | high                  |
| ff_cold | ff      | 1.89 V | -40 °C      | low                   |

The reference is a 50 MHz square wave with 100 ps edges from a 50 Ω source. The serializer's clock
input is 50 fF.

## 3. Blocks

Each block is one hand-written SPICE subcircuit in `cells/`, and `cells/top/crisp_mdll.spice`
connects them. The blocks and their ports are listed below; buses are single pins, least
significant bit first.

| block      | ports (in -> out)                                      | function                                              |
|------------|--------------------------------------------------------|-------------------------------------------------------|
| crisp_dco  | REF SEL SELB B[4:0] F[9:0] IB CKDIV -> CK F EDGE ADMIT | mux stage, two starved stages, MIM band bank, fine DAC |
| crisp_div  | CK N[4:0] INJ_EN RESTART -> MARK CKDIV                 | TSPC divide-by-N, marks the edge to be replaced        |
| crisp_sel  | MARK CK F ADMIT -> SEL SELB                            | NAND SR latch that opens the mux for the marked edge   |
| crisp_dtc  | REF D[6:0] -> REFD                                     | two inverters with 127 switched gate loads             |
| crisp_bbpd | REFD EDGE -> BB                                        | TSPC flip-flop, BB = 1 when the ring is early          |
| crisp_bias | EN -> IB                                               | beta-multiplier current with start-up and filter       |
| crisp_buf  | CK -> CLKOUT                                           | two tapered inverters into 50 fF                       |

The EDGE tap of the DCO is set by the ring's F falling while CKDIV is high and holds until CKDIV
falls, so the detector sees only the marked cycle and tells early from late over half a reference
period. EDGE reaches the detector through a second crisp_dtc held at code 64, the reset code of the
reference path's DTC, so both detector inputs carry the same delay at every corner.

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

## 5. Results

The DCO's tuning range was measured at every corner by the dco bench, which runs crisp_dco with
crisp_bias on transistors (schematic, no layout). A code step is 64 or 512 LSB about code 512 in
the band holding 800 MHz, up and down at two ring phases, and its settling time is the slowest
case, read where the cycle-by-cycle frequency (placed at each cycle's midpoint) enters 10% of the
step for good. The window phases are taken at fine code 512 in the bands holding 400 and 800 MHz.
The results are listed below.

| figure                                   | tt    | ss_hot | ff_cold |
|------------------------------------------|-------|--------|---------|
| lowest band at fine code 0 (MHz)         | 235.8 | 232.6  | 274.0   |
| highest band at fine code 1023 (MHz)     | 1171  | 1140   | 1239    |
| least overlap of adjacent bands (%)      | 46.6  | 40.1   | 52.5    |
| largest band step over the fine span     | 0.58  | 0.65   | 0.52    |
| band holding 800 MHz                     | 27    | 26     | 26      |
| fine LSB at 800 MHz (kHz)                | 130.8 | 117.5  | 135.2   |
| ring power at 800 MHz (mW)               | 2.61  | 2.67   | 2.68    |
| ADMIT lead over F at 800 MHz (ps)        | 41    | 30     | 64      |
| fine code step settling to 10% (ns)      | 1.47  | 1.88   | 1.65    |
| CK natural low phase, N = 8 and 16 (%)   | 51.2, 51.4 | 51.4, 52.5 | 51.3, 51.2 |
| ADMIT lead, N = 8 and 16 (% of T)        | 4.6, 3.2 | 3.6, 2.4 | 5.8, 5.0 |
| smallest step across a carry (LSB)       | 1.01  | 0.97   | 1.00    |

The divider has 185 transistors: a thermometer prescaler that divides by 2, 3 or 4, a Johnson
pair that counts four slow cycles, and the two output latches. The div bench runs it with
crisp_dco and crisp_bias on transistors at the top fine code of every band, one divider at N = 8
and one at N = 16 on the same ring, and counts the CK rises in each CKDIV and MARK period. Its
cost figure is the CPU time per simulated ns of the DCO with one divider at band 27 (fine code
512). In one session at tt that run took 0.596 s a simulated ns with the first cut of the
divider (407 transistors), 0.361 s with this one and 0.135 s with the DCO alone. The bench's
results are listed below.

| figure                                     | tt     | ss_hot | ff_cold |
|--------------------------------------------|--------|--------|---------|
| bands miscounted at N = 8 and 16           | 0      | 0      | 0       |
| fastest band counted exactly (MHz)         | 1186.7 | 1124.2 | 1288    |
| CPU time per simulated ns (s)              | 0.345  | 0.395  | 0.309   |
| bench run time, two runs at once (minutes) | 5.2    | 4.6    | 12.2    |

The loop was closed at tt in the loop bench, first with every block behavioural and then with
blocks on transistors one at a time. With bias, buffer, DTCs, detector and latch on transistors
and the DCO and divider behavioural, the loop locked with injection: over the last 32 reference
cycles the worst detector phase error was -8.9 ps and the fine code stayed at 588 to 589. With
the DCO also on transistors the loop did not lock, first because the mux ran the ring 1.4% fast
while REF was high and, after REFB was gated by SEL, because the fine DAC settles slowly and the
injection did not take hold (section 1 of `doc/failures.md`). The fine DAC has since been
rebuilt to settle within a ring cycle, and the loop has not been rerun with it. The
specification's offset, spur and power rows therefore have no locked figure yet; the supply power
of that unlocked run was 2.39 mW, 1.86 mW of it in the DCO.
The loop bench makes two runs at each corner, side by side, after a band and code search of the
transistor DCO with the loop's loads. The settling run has the ring and divider behavioural, fitted
from the search's band ends, a transistor divider run and ADMIT's lead, and every other block on
transistors. It starts from the model's own searched code with a 200 ps phase error, settles in PLL
mode, takes one injection for the untrimmed offset and then holds 32 cycles with injection. The
transistor run has every block on transistors, starts in lock with injection from the fine code
interpolated between two runs that bracket 800 MHz, measures eight injected cycles, then turns
injection off and steps the reference by 100 ps. The results at tt are listed below; the trim is
not built, so the DTC stays at code 64 in both runs.

| figure                                             | value   | run                          |
|----------------------------------------------------|---------|------------------------------|
| searched band and fine code                        | 27, 452 | search, transistors          |
| fine LSB at 800 MHz (kHz)                          | 122.4   | search, transistors          |
| lock with injection, last 32 cycles                | yes     | settling run                 |
| worst detector phase error, last 32 cycles (ps)    | -8.3    | settling run                 |
| fine code, last 32 cycles                          | 504-505 | settling run                 |
| untrimmed offset, one injection (ps)               | 39.7    | settling run                 |
| offset with injection held (ps)                    | 52.9    | settling run                 |
| detector phase error with injection (ps)           | 358     | transistor run               |
| phase drift with injection (ps a cycle)            | -9.5    | transistor run, limit 4      |
| periods without exactly 16 CK rises                | 0       | transistor run               |
| spur at CLKOUT (dBc)                               | -32.5   | transistor run, not locked   |
| supply power (mW)                                  | 2.96    | transistor run, not locked   |
| settled after the 100 ps step                      | no      | transistor run               |

The transistor run does not hold lock. With injection on, the ring's natural edge came about 340 ps
after REFD in every cycle, and after the step PLL mode ran the phase error out to -1.2 ns, because
the fine DAC settles in about 25 ns and the injection does not take hold (section 1 of
`doc/failures.md`). Of the 2.96 mW, the DCO took 1.88 mW and the divider 0.51 mW. The settling run
took 5.2 minutes at 0.10 s of CPU per simulated nanosecond, the transistor run 9.2 minutes at
0.70 s per nanosecond, and the whole bench 18.4 minutes at tt with no other corner beside it. At
ff_cold the settling run also held lock (worst -8.5 ps, untrimmed offset 50.0 ps) and the
transistor run did not (injected phase error 257 ps, drifting 7.3 ps a cycle), in 20.4 minutes.

The glitch bench at tt, run with an earlier sizing of the DCO, gave a shortest CK pulse of 47.45%
of the period and one reference period without exactly 16 CK rises. The detector bench, with the
DCO and divider behavioural, found no decision of the wrong sign over 63 decisions with the marked
edge up to 9.9 ns from REFD.

## 6. Open items

Every row that is not met yet, and every part not built, is listed with its reason in
`signoff/pending`. The benches that take longer than CI allows are run by make from
`benches/long.toml` (`make lock`, `make glitch-tt` and the like).

