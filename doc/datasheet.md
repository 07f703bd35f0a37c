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

`rtl/crisp_dlf.sv` runs on the reference clock. Its integral path holds ten integer and three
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

RESULTS_SECTION
